* pair_wide: ABBA pair, 8 fingers of 2.5 um by 0.3 um per half
.subckt pair_wide DA GA DB GB S B
XD0 S B S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XD1 S B S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XA0 DA GA S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XB0 DB GB S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XB1 DB GB S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XB2 DB GB S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XB3 DB GB S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XA2 DA GA S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XA3 DA GA S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XB4 DB GB S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XB5 DB GB S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XA4 DA GA S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XA5 DA GA S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XA6 DA GA S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XA7 DA GA S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XB6 DB GB S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XB7 DB GB S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XD2 S B S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
XD3 S B S B sky130_fd_pr__nfet_01v8 w=2.5 l=0.3
.ends pair_wide
