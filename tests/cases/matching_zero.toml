# A matching file whose pfet coefficient is 0
[nfet]
a_vt_mv_um = 5.0
[pfet]
a_vt_mv_um = 0
[resistor]
a_r_pct_um = 2.5
