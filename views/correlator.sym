v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
P 4 5 -120 -140 120 -140 120 180 -120 180 -120 -140 {}
L 4 -140 -110 -120 -110 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=RFP dir=in}
T {RFP} -115 -116 0 0 0.2 0.2 {}
L 4 -140 -90 -120 -90 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=RFN dir=in}
T {RFN} -115 -96 0 0 0.2 0.2 {}
L 4 -140 -50 -120 -50 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=LOP dir=in}
T {LOP} -115 -56 0 0 0.2 0.2 {}
L 4 -140 -30 -120 -30 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=LON dir=in}
T {LON} -115 -36 0 0 0.2 0.2 {}
L 4 120 -110 140 -110 {}
B 5 137.5 -112.5 142.5 -107.5 {name=LOCM dir=out}
T {LOCM} 115 -116 0 1 0.2 0.2 {}
L 4 120 -70 140 -70 {}
B 5 137.5 -72.5 142.5 -67.5 {name=OUTP dir=out}
T {OUTP} 115 -76 0 1 0.2 0.2 {}
L 4 120 -50 140 -50 {}
B 5 137.5 -52.5 142.5 -47.5 {name=OUTN dir=out}
T {OUTN} 115 -56 0 1 0.2 0.2 {}
L 4 120 -10 140 -10 {}
B 5 137.5 -12.5 142.5 -7.5 {name=INTP dir=out}
T {INTP} 115 -16 0 1 0.2 0.2 {}
L 4 120 10 140 10 {}
B 5 137.5 7.5 142.5 12.5 {name=INTN dir=out}
T {INTN} 115 4 0 1 0.2 0.2 {}
L 4 -140 10 -120 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=DUMP dir=in}
T {DUMP} -115 4 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=TRIM5 dir=in}
T {TRIM5} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=TRIM4 dir=in}
T {TRIM4} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=TRIM3 dir=in}
T {TRIM3} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=TRIM2 dir=in}
T {TRIM2} -115 94 0 0 0.2 0.2 {}
L 4 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=TRIM1 dir=in}
T {TRIM1} -115 114 0 0 0.2 0.2 {}
L 4 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=TRIM0 dir=in}
T {TRIM0} -115 134 0 0 0.2 0.2 {}
L 4 -140 170 -120 170 {}
B 5 -142.5 167.5 -137.5 172.5 {name=IBIAS dir=in}
T {IBIAS} -115 164 0 0 0.2 0.2 {}
L 4 0 -160 0 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
T {VDD} -10 -136 0 0 0.2 0.2 {}
L 4 0 180 0 200 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {VSS} -10 164 0 0 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} 120 -160 0 1 0.2 0.2 {}
