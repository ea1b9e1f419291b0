* lvt source follower
.subckt kontia_follower x out nbias vdd vss

* nfet_01v8_lvt tt L = 0.5 um, gm/ID 25: 0.08 uA/um. Its body is tied to out (isolated p-well in a
* deep n-well), and with the low density this keeps Vgs, and so x, low enough for MP2 to keep
* 0.1 V of swing at ss_hot and 1.98 V with low resistors, where out sits highest. Drawn as eight
* fingers of 15 um, with the junction areas of that drawing.
XMF vdd x out out sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=1 ad=17.4 as=21.75 pd=122.32 ps=152.9

* 10 uA, 20 times MB1 of the bias cell, drawn as eight fingers of 20 um
XMS out nbias vss vss sky130_fd_pr__nfet_01v8 W=160 L=1 nf=1 ad=23.2 as=29.0 pd=162.32 ps=202.9
.ends kontia_follower
