* blk, extracted, one capacitor cut short
.subckt blk OUTP OUTN VSS
C0 OUTP VSS 5e-15
C1 OUTN VSS
.ends blk
