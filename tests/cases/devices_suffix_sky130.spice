* Test cell: model names one suffix apart, refused before and after allowed (test input, not a design)
.subckt suffixes a b vss
xlvt a b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xstandard a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xhigh a b vss sky130_fd_pr__res_high_po_2p85 l=4
xxhigh a b vss sky130_fd_pr__res_xhigh_po_2p85 l=4
.ends
