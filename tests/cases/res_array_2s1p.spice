* res_x: res_xhigh_po array of 0.69 um by 6.34 um units, A 2s1p, B 2s1p
.subckt res_x A1 A2 B1 B2 B
XD0 B B B sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XA0 A1 A_0_0 B sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XB1 B_0_0 B2 B sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XA1 A2 A_0_0 B sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XB0 B_0_0 B1 B sky130_fd_pr__res_xhigh_po_0p69 l=6.34
XD1 B B B sky130_fd_pr__res_xhigh_po_0p69 l=6.34
.ends res_x
