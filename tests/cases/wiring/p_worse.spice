* blk, extracted
.subckt blk OUTP OUTN VSS
X0 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 OUTP VSS 9.999999999999998e-15
C1 OUTP OUTN 2e-15
C2 OUTN VSS 6.0000000000000005e-15
.ends blk
