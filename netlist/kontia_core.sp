* gm-boosted inverter cascode
.subckt kontia_core in x gcn gcp sn sp vdd vss

* INPUT PAIR
* Trip point near 0.65 V at tt with 23 uA. Table point nfet_01v8 tt L = 4 um, gm/ID 15: 0.44 uA/um,
* 63 nV/rtHz flicker at 1 kHz on 208 um2. The width centres out at the crossing of slow, hot, 1.98 V
* and low resistors, where out sits highest. pfet_01v8 tt L = 1 to 2 um, gm/ID 13: 0.26 to 0.52 uA/um,
* 44 nV/rtHz on 96 um2.
XMN1 sn in vss vss sky130_fd_pr__nfet_01v8 W=52 L=4 nf=1 ad=15.08 as=15.08 pd=104.58 ps=104.58
XMP1 sp in vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=1.6 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* CASCODES
* nfet_01v8_lvt tt L = 1 um, gm/ID 19: 0.68 uA/um. Wide for a low Vgs at the ff_hot current (98 uA),
* and lvt to take another 0.12 V off it, so gcn stays 0.1 V under the boost_n output ceiling at the
* hot skew corners with 1.98 V.
XMN2 x gcn sn vss sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* pfet_01v8_lvt at L = 0.35 um, under the tables' shortest length: Vsg is 0.13 V below that of
* L = 0.5 um at the same current, which leaves gcp 0.15 V above the boost_p output floor at the hot
* skew corners. The boosted gain covers the lower gm*ro of the short device.
XMP2 x gcp sp vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=0.35 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* DOMINANT POLE
* 18.4 pF puts the main crossover at 5.3 MHz at ff_hot, under the follower pole
XCC x vss sky130_fd_pr__cap_mim_m3_1 w=96 l=96
.ends kontia_core
