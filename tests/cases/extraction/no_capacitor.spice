* blk with no capacitor
.subckt blk A B VSS
X0 A__1 B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
+ m=1
Rw0 A A__1 12.5
.ends blk
