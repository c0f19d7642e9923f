* a chain of two wiring pieces between a device and the port, and a shorted dummy
.subckt chain IN OUT VSS
X0 OUT__2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 OUT OUT__1 100
Rw1 OUT__1 OUT__2 300
Cw0 OUT__1 VSS 1e-15
Cw1 OUT__1 IN 3e-15
Cw2 OUT VSS 2e-15
.ends chain
