* tgate_dump: transmission gate, nfet 1 x 2 um, pfet 1 x 4 um, 0.15 um long
.subckt tgate_dump A Z GN GP VDD VSS
XN0 Z GN A VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XP0 Z GP A VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends tgate_dump
