* a source returning through three sub-ohm pieces of VSS metal with a loop of tap diffusion beside
* them, a body tied through tap diffusion alone, and a dummy on VSS only
.subckt supply IN OUT VSS
X0 OUT IN VSS__3 VSS__4 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 VSS__1 VSS__1 VSS__3 VSS__4 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 VSS VSS__1 0.4
Rw1 VSS__1 VSS__2 0.4
Rw2 VSS__2 VSS__3 0.4
Rw3 VSS__1 VSS__3 600
Rw4 VSS__3 VSS__4 700
Cw0 OUT VSS 2e-15
Cw1 IN OUT 1e-15
.ends supply
