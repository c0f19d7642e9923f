* a resistor with one value too many

.subckt blk_flat A B
+ VSS
X0 A.t0 B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5
+ ps=3 w=1 l=0.15
R0 A A.t0 12.5 7
C0 A B 2f
C1 A VSS 4.1f
C2 A.t0 VSS 0.1f $ **FLOATING
.ends
