# A matching file with a garbled line
[nfet]
a_vt_mv_um = = 5
