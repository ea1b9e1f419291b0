* lvt source follower
.subckt kontia_follower x out nbias vdd vss

* nfet_01v8_lvt tt L = 0.5 um, gm/ID 25: 0.08 uA/um. Its body is tied to out (isolated p-well in a
* deep n-well), and with the low density this keeps Vgs, and so x, low enough for MP2 to keep
* 0.1 V of swing at ss_hot and 1.98 V with low resistors, where out sits highest.
XMF vdd x out out sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* 10 uA, 20 times MB1 of the bias cell
XMS out nbias vss vss sky130_fd_pr__nfet_01v8 W=160 L=1 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* WIRE LOADS
cw_out out vss 10f
.ends kontia_follower
