* mirror_small: NMOS mirror, fingers 4, 8 (input first) of 2 um by 0.5 um
.subckt mirror_small IN OUT S B
XD_0 S B S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD_1 S B S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1_0 OUT IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1_1 OUT IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XI_0 IN IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XI_1 IN IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1_2 OUT IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1_3 OUT IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1_4 OUT IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1_5 OUT IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XI_2 IN IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XI_3 IN IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1_6 OUT IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1_7 OUT IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD_2 S B S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD_3 S B S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends mirror_small
