* feedback network, 1 Mohm || 8.7 pF
.subckt kontia_feedback out in vss

* 1.000 Mohm at 27 C, 995 ohm per um at w = 0.35
XRF out in vss sky130_fd_pr__res_high_po w=0.35 l=1004.1

* 4 x 2.175 pF, corner of 18 kHz
XCF1 in out sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
XCF2 in out sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
XCF3 in out sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
XCF4 in out sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
.ends kontia_feedback
