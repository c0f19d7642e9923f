* blk, capacitance only
.subckt blk A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
+ m=1
C0 A VSS 1e-14
C1 A B 2e-15
C2 B VSS 5e-14
C3 VSS D 1.0e-13
.ends blk
