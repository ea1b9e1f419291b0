* gm-boosted inverter cascode
.subckt kontia_core in x gcn gcp sn sp vdd vss

* INPUT PAIR
* W/L ratio sets the trip point near 0.65 V at tt with 20 uA; gate areas of 144 and 96 um2 keep flicker low
XMN1 sn in vss vss sky130_fd_pr__nfet_01v8 W=36 L=4 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMP1 sp in vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=1.6 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* CASCODES
* wide for a low Vgs at the ff_hot current, keeping gcn under the boost_n output ceiling
XMN2 x gcn sn vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* lvt and wide so its Vsg stays in weak inversion up to the ff_hot current, leaving gcp above the boost_p floor
XMP2 x gcp sp vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* DOMINANT POLE
XCC x vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* WIRE LOADS
cw_sn sn vss 10f
cw_sp sp vss 10f
cw_x x vss 15f
.ends kontia_core
