* diode_x3: diode-connected NMOS, 6 fingers of 1 um by 0.3 um
.subckt diode_x3 IN S B
XD_0 S B S B sky130_fd_pr__nfet_01v8 w=1 l=0.3
XD_1 S B S B sky130_fd_pr__nfet_01v8 w=1 l=0.3
XD_2 S B S B sky130_fd_pr__nfet_01v8 w=1 l=0.3
XD_3 S B S B sky130_fd_pr__nfet_01v8 w=1 l=0.3
XI_0 IN IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.3
XI_1 IN IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.3
XI_2 IN IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.3
XI_3 IN IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.3
XI_4 IN IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.3
XI_5 IN IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.3
XD_4 S B S B sky130_fd_pr__nfet_01v8 w=1 l=0.3
XD_5 S B S B sky130_fd_pr__nfet_01v8 w=1 l=0.3
XD_6 S B S B sky130_fd_pr__nfet_01v8 w=1 l=0.3
XD_7 S B S B sky130_fd_pr__nfet_01v8 w=1 l=0.3
.ends diode_x3
