* inverter_dac: inverter, nfet 1 x 0.42 um, pfet 1 x 0.84 um, 0.15 um long
.subckt inverter_dac A Y VDD VSS
XN0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends inverter_dac
