* PMOS cascode booster, NMOS input
.subckt kontia_boost_p sense ref out bias vdd vss

* TAIL
* twice the 0.5 uA bias unit, mirrored from MB1 of the bias cell
XMT tail bias vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* INPUT PAIR
* nfet_01v8 tt L = 4 um, gm/ID 14: 0.5 uA/um. The long channel's higher threshold (with body effect)
* lowers the tail, and so the output floor, below gcp.
XMA dref ref tail vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB out sense tail vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR LOAD
* pfet_01v8_lvt tt L = 2 um, gm/ID 10.6: 0.33 uA/um. lvt keeps the diode node near vdd - 0.6 V,
* so the ref-side pair device stays saturated.
XMC dref dref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD out dref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNITY-GAIN FREQUENCY
XCB out vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends kontia_boost_p
