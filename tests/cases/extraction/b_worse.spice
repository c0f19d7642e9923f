* blk with B 0.8 percent low and A 0.5 percent high, B first
.subckt blk A B VSS
X0 A__1 B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
Cw0 B VSS 49.584f
Cw1 A B 2f
Cw2 A VSS 10.06f
Cw3 VSS D 100f
.ends blk
