* inverter_x3: inverter, nfet 3 x 1 um, pfet 3 x 2 um, 0.18 um long
.subckt inverter_x3 A Y VDD VSS
XN0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18
XN2 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18
XP0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18
XP2 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18
.ends inverter_x3
