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
* nfet_01v8 tt L = 1 um, gm/ID 20: 0.45 uA/um. Wide for a low Vgs at the ff_hot current (98 uA),
* which keeps gcn under the boost_n output ceiling.
XMN2 x gcn sn vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* pfet_01v8_lvt tt L = 0.5 um, gm/ID 16: 0.16 uA/um. Wide and lvt so its Vsg stays small up to the
* ff_hot current, leaving gcp above the boost_p output floor.
XMP2 x gcp sp vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* DOMINANT POLE
* 18.4 pF puts the main crossover at 5.3 MHz at ff_hot, under the follower pole
XCC x vss sky130_fd_pr__cap_mim_m3_1 w=96 l=96

* WIRE LOADS
cw_sn sn vss 10f
cw_sp sp vss 10f
cw_x x vss 15f
.ends kontia_core
