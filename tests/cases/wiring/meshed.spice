* blk, with wiring resistance: OUTP meshed over two nodes
.subckt blk OUTP OUTN VSS
X0 OUTP__1 OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 OUTP OUTP__1 12.5
C0 OUTP VSS 6e-15
C1 OUTP__1 VSS 7e-15
C2 OUTP__1 OUTN 1e-15
C3 OUTN VSS 9e-15
.ends blk
