* pair_small: ABBA pair, 4 fingers of 2.5 um by 0.15 um per half
.subckt pair_small DA GA DB GB S B
XD0 S B S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XD1 S B S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XA0 DA GA S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XB0 DB GB S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XB1 DB GB S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XB2 DB GB S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XB3 DB GB S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XA2 DA GA S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XA3 DA GA S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XD2 S B S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XD3 S B S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
.ends pair_small
* pair_small_ring: pair_small inside a p-tap ring
.subckt pair_small_ring DA GA DB GB S B
X0 DA GA DB GB S B pair_small
.ends pair_small_ring
