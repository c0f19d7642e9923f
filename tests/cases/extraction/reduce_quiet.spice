* two sources on VSS and a body node between them, nearer the first
.subckt quiet IN OUT VSS
X0 OUT IN VSS__1 VSS__3 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 OUT IN VSS__2 VSS__3 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 VSS VSS__1 1
Rw1 VSS VSS__2 1
Rw2 VSS__3 VSS__1 10
Rw3 VSS__3 VSS__2 20
.ends quiet
