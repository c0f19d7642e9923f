* mirror_pair_out: NMOS mirror, fingers 2, 2, 2 (input first) of 3 um by 0.25 um
.subckt mirror_pair_out IN OUT1 OUT2 S B
XD_0 S B S B sky130_fd_pr__nfet_01v8 w=3 l=0.25
XD_1 S B S B sky130_fd_pr__nfet_01v8 w=3 l=0.25
X1_0 OUT1 IN S B sky130_fd_pr__nfet_01v8 w=3 l=0.25
X1_1 OUT1 IN S B sky130_fd_pr__nfet_01v8 w=3 l=0.25
XI_0 IN IN S B sky130_fd_pr__nfet_01v8 w=3 l=0.25
XI_1 IN IN S B sky130_fd_pr__nfet_01v8 w=3 l=0.25
X2_0 OUT2 IN S B sky130_fd_pr__nfet_01v8 w=3 l=0.25
X2_1 OUT2 IN S B sky130_fd_pr__nfet_01v8 w=3 l=0.25
XD_2 S B S B sky130_fd_pr__nfet_01v8 w=3 l=0.25
XD_3 S B S B sky130_fd_pr__nfet_01v8 w=3 l=0.25
.ends mirror_pair_out
