* res_load stand-in for the temperature study: two groups of 3 units in series, 12 in parallel,
* 1.41 um by 2.68 um, and two dummy units shorted to D, as Magic names them
.subckt res_load A1 A2 B1 B2 D B
X0 A1 a0_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X1 a0_1 a0_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X2 a0_2 A2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X3 A1 a1_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X4 a1_1 a1_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X5 a1_2 A2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X6 A1 a2_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X7 a2_1 a2_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X8 a2_2 A2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X9 A1 a3_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X10 a3_1 a3_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X11 a3_2 A2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X12 A1 a4_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X13 a4_1 a4_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X14 a4_2 A2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X15 A1 a5_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X16 a5_1 a5_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X17 a5_2 A2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X18 A1 a6_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X19 a6_1 a6_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X20 a6_2 A2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X21 A1 a7_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X22 a7_1 a7_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X23 a7_2 A2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X24 A1 a8_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X25 a8_1 a8_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X26 a8_2 A2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X27 A1 a9_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X28 a9_1 a9_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X29 a9_2 A2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X30 A1 a10_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X31 a10_1 a10_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X32 a10_2 A2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X33 A1 a11_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X34 a11_1 a11_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X35 a11_2 A2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X36 B1 b0_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X37 b0_1 b0_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X38 b0_2 B2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X39 B1 b1_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X40 b1_1 b1_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X41 b1_2 B2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X42 B1 b2_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X43 b2_1 b2_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X44 b2_2 B2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X45 B1 b3_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X46 b3_1 b3_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X47 b3_2 B2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X48 B1 b4_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X49 b4_1 b4_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X50 b4_2 B2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X51 B1 b5_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X52 b5_1 b5_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X53 b5_2 B2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X54 B1 b6_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X55 b6_1 b6_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X56 b6_2 B2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X57 B1 b7_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X58 b7_1 b7_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X59 b7_2 B2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X60 B1 b8_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X61 b8_1 b8_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X62 b8_2 B2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X63 B1 b9_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X64 b9_1 b9_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X65 b9_2 B2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X66 B1 b10_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X67 b10_1 b10_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X68 b10_2 B2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X69 B1 b11_1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X70 b11_1 b11_2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X71 b11_2 B2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X72 D D B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
X73 D D B sky130_fd_pr__res_xhigh_po_1p41 l=2.68
.ends res_load
