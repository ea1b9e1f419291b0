* beta multiplier reference: design current and a bench copy of MB1
* The deck instantiates the channel as xdut.

* DESIGN REFERENCE CURRENT
* n Ut ln 8 / Rb, with n = 1.306 fitted at tt and Rb read from a copy of the bias resistor
vrb rbcopy 0 1
xrb rbcopy 0 0 sky130_fd_pr__res_high_po w=0.35 l=140
bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)

* REFERENCE CURRENT
* Extraction renumbers MB1, so its current comes from a bench copy whose gate and drain follow nbias.
emb1 mb1_g 0 xdut.nbias 0 1
vmb1 mb1_g mb1_d 0
xmb1 mb1_d mb1_g vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ON STATE
.nodeset v(xdut.nbias)=0.52 v(xdut.pbias)=0.73 v(xdut.xbias.st)=0
