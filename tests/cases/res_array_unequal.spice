* res_y: res_xhigh_po array of 1.41 um by 2.68 um units, A 1s2p, B 1s1p
.subckt res_y A1 A2 B1 B2 B
XD0 B B B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
XA0 A1 A2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
XB0 B1 B2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
XA1 A1 A2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
XD1 B B B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
.ends res_y
