v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {correlator.sym} 0 0 0 0 {name=X1}
C {ipin.sym} -140 -110 0 0 {name=p0 lab=net_rfp}
C {ipin.sym} -140 -90 0 0 {name=p1 lab=net_rfn}
C {ipin.sym} -140 -50 0 0 {name=p2 lab=net_lop}
C {ipin.sym} -140 -30 0 0 {name=p3 lab=net_lon}
C {opin.sym} 140 -110 0 0 {name=p4 lab=net_locm}
C {opin.sym} 140 -70 0 0 {name=p5 lab=net_outp}
C {opin.sym} 140 -50 0 0 {name=p6 lab=net_outn}
C {opin.sym} 140 -10 0 0 {name=p7 lab=net_intp}
C {opin.sym} 140 10 0 0 {name=p8 lab=net_intn}
C {ipin.sym} -140 10 0 0 {name=p9 lab=net_dump}
C {ipin.sym} -140 40 0 0 {name=p10 lab=net_trim5}
C {ipin.sym} -140 60 0 0 {name=p11 lab=net_trim4}
C {ipin.sym} -140 80 0 0 {name=p12 lab=net_trim3}
C {ipin.sym} -140 100 0 0 {name=p13 lab=net_trim2}
C {ipin.sym} -140 120 0 0 {name=p14 lab=net_trim1}
C {ipin.sym} -140 140 0 0 {name=p15 lab=net_trim0}
C {ipin.sym} -140 170 0 0 {name=p16 lab=net_ibias}
C {iopin.sym} 0 -160 0 0 {name=p17 lab=net_vdd}
C {iopin.sym} 0 200 0 0 {name=p18 lab=net_vss}
