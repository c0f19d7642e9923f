* diode_replica: diode-connected NMOS, 2 fingers of 0.5 um by 0.15 um
.subckt diode_replica IN S B
XD_0 S B S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XD_1 S B S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI_0 IN IN S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI_1 IN IN S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XD_2 S B S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XD_3 S B S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends diode_replica
