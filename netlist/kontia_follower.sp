* lvt source follower
.subckt kontia_follower x out nbias vdd vss

* nfet_01v8_lvt tt L = 0.5 um, gm/ID 24: 0.16 uA/um. The low density keeps Vgs, and so x, low
* enough for MP2 to stay saturated at ss_cold.
XMF vdd x out vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* 10 uA, 20 times MB1 of the bias cell
XMS out nbias vss vss sky130_fd_pr__nfet_01v8 W=160 L=1 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* WIRE LOADS
cw_out out vss 10f
.ends kontia_follower
