* RF pair inside its ring, as the correlator netlist nests it
.subckt corr_rf DA GA DB GB S B
XD0 S B S B sky130_fd_pr__nfet_01v8 w=3.65 l=0.15
XA0 DA GA S B sky130_fd_pr__nfet_01v8 w=3.65 l=0.15
XB0 DB GB S B sky130_fd_pr__nfet_01v8 w=3.65 l=0.15
XB1 DB GB S B sky130_fd_pr__nfet_01v8 w=3.65 l=0.15
XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=3.65 l=0.15
XD1 S B S B sky130_fd_pr__nfet_01v8 w=3.65 l=0.15
.ends corr_rf
.subckt corr_rf_ring DA GA DB GB S B
X0 DA GA DB GB S B corr_rf
.ends corr_rf_ring
.subckt correlator RFP RFN OUTP OUTN VSS
XRF SP GRP SN GRN TAIL VSS corr_rf_ring
XQP OUTP GP OUTN GN SP VSS corr_quad_ring
.ends correlator
