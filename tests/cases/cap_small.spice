* cap_small: MIM array, 4 + 4 units of 3 um in rows ABBA, shorted dummies around
.subckt cap_small TA BA TB BB D
XD0 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD1 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD2 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD3 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD4 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XA0 TA BA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XA1 TA BA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD5 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD6 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XB0 TB BB sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XB1 TB BB sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD7 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD8 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XB2 TB BB sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XB3 TB BB sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD9 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD10 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XA2 TA BA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XA3 TA BA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD11 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD12 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD13 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD14 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XD15 D D sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends cap_small
