* feedback network, 1 Mohm || 8.7 pF, with a 100 kohm range and the input clamp
.subckt kontia_feedback out in g vss

* 1.000 Mohm at 27 C, 995 ohm per um at w = 0.35
XRF out in vss sky130_fd_pr__res_high_po w=0.35 l=1004.1

* 6 x 1.388 pF. The extraction adds 0.37 pF from in to out at the plates' edges and straps, which
* brings Cf to 8.70 pF and the corner to 18.3 kHz. Each unit stays under the generator's 30 um.
XCF1 in out sky130_fd_pr__cap_mim_m3_1 w=26.18 l=26.18
XCF2 in out sky130_fd_pr__cap_mim_m3_1 w=26.18 l=26.18
XCF3 in out sky130_fd_pr__cap_mim_m3_1 w=26.18 l=26.18
XCF4 in out sky130_fd_pr__cap_mim_m3_1 w=26.18 l=26.18
XCF5 in out sky130_fd_pr__cap_mim_m3_1 w=26.18 l=26.18
XCF6 in out sky130_fd_pr__cap_mim_m3_1 w=26.18 l=26.18

* 100 KOHM RANGE
* 111 kohm in parallel with Rf when g is high. The switch sits at the out end, so its charge lands
* on the driven node and, when open, Rf2 floats at the level of in and adds only its body capacitance.
* nfet_01v8_lvt at 0.1 V of overdrive at ss_cold with out at 0.85 V: 25 um for about 220 ohm, drawn
* as two fingers with rs on the shared middle strip.
XRF2 rs in vss sky130_fd_pr__res_high_po w=0.35 l=111.5
XMG rs g out vss sky130_fd_pr__nfet_01v8_lvt W=25 L=0.15 nf=1 ad=4.13 as=7.75 pd=25.66 ps=51.24

* INPUT CLAMP
* Two p+ to n-well junctions in series from in to out carry an overload into the follower's sink once
* out has run low. Each is a pfet with gate, source and drain on the anode, so its channel stays off
* and only the junction conducts: 5.2 uA at 1.72 V across both at ss_cold, 0.5 nA at 0.45 V at ff_hot.
XDC1 in in in cm sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDC2 cm cm cm out sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kontia_feedback
