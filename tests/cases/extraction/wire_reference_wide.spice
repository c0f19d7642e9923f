* wire, a wider device, ports in the schematic's order
.subckt wire IN OUT VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
Cw0 IN OUT 7.91e-18
Cw1 OUT VSS 4.35235e-15
Cw2 IN VSS 2.5892e-16
.ends wire
