* blk, extracted without OUTN
.subckt blk OUTP VSS
X0 OUTP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 OUTP VSS 5e-15
.ends blk
