* tgate_x3: transmission gate, nfet 3 x 0.42 um, pfet 3 x 0.84 um, 0.18 um long
.subckt tgate_x3 A Z GN GP VDD VSS
XN0 Z GN A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN1 Z GN A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN2 Z GN A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP0 Z GP A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XP1 Z GP A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XP2 Z GP A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
.ends tgate_x3
