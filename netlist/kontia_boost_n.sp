* NMOS cascode booster, PMOS input
.subckt kontia_boost_n sense ref out bias vdd vss

* TAIL
* Twice the 0.5 uA bias unit, mirrored from MB4 of the bias cell. MB4 is two W = 2 units, and W = 2
* falls in another model bin than W = 8, so the tail is four of that unit, drawn and listed apart.
XMTA tail bias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB tail bias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTC tail bias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTD tail bias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* pfet_01v8 tt L = 1 um, gm/ID 17: 0.09 uA/um, gm*ro 360
* sense drives the output side, so out rises when sense falls below ref
XMA dref ref tail tail sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB out sense tail tail sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MIRROR LOAD
* nfet_01v8 tt L = 2 um, gm/ID 20: 0.26 uA/um, gm*ro 170
XMC dref dref vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD out dref vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNITY-GAIN FREQUENCY
* 0.29 pF sets the booster loop crossover near 3 MHz at tt
XCB out vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends kontia_boost_n
