* power-down: supply header, its driver and the input pull-down
.subckt kontia_enable en pd hold vdd vdda vss

* HEADER DRIVER
* A strong pull-up turns the header off within nanoseconds. On wake-up the weak pull-down discharges
* the header's gate against XCM, from the gate to vdda, so vdda rises at about I(XMIN)/XCM: some
* 1 us at tt for 2 uA into 1 pF, which keeps the in-rush under twice the running current.
* XMIQ holds the pull-up back until holdb has fallen, so vdda stays up until the sink's gate line is
* held. XMBN is the weak side of that inverter, so holdb falls only with hold near vdd.
XMIP hq en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIQ hg holdb hq vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN1 hg en mn vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIN2 mn en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCM hg vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMBP holdb hold vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN holdb hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HEADER
* pfet_01v8 rather than lvt, since its leakage is the off current. At L = 0.15 um a 40 um header
* leaked 0.6 uA at ff_hot, and at L = 0.25 um this one leaks under 0.1 nA. 120 um keeps the drop
* near 5 mV at the ff_hot current of about 140 uA, half the 10 mV budget. It is drawn as twelve
* fingers of 10 um, with the junction areas of that drawing.
XMH vdda hg vdd vdd sky130_fd_pr__pfet_01v8 W=120 L=0.25 nf=1 ad=17.4 as=20.3 pd=123.48 ps=144.06

* INPUT PULL-DOWN
* Takes the whole photocurrent while the sink is off. W/L = 0.71 keeps pd under 0.1 V at 10 uA at
* ss_cold, and its off leakage into in while running is about 0.1 nA.
XMPD pd hg vss vss sky130_fd_pr__nfet_01v8 W=1 L=1.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD OUTPUT
* en low pulls hold up at once through XMHU, whatever the delay node holds. XMHE is long so that
* XMHU wins early on the falling edge of en, and it also blocks the Schmitt trigger's pull-down.
XMHU hold en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHE hold en hn vss sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SCHMITT TRIGGER
* The pull-down through XMHE is a few uA, so hold falls only once the input pfets are nearly off,
* with dl about one pfet threshold below vdd. XMSN3 is long to keep the feedback current through
* XMSN1 small while dl ramps slowly through the thresholds.
XMSP1 sp dl vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSP2 hold dl sp vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN2 hn dl sn vss sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN1 sn dl vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSP3 vss hold sp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN3 vdd hold sn vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DELAY REFERENCE
* Conducts only from the end of the vdda ramp until hold falls, so it draws nothing when settled.
* About 5 uA at tt, (vdd - Vsg)/R. hgb rises only once hg is low, which keeps the reference off the
* in-rush peak, and the long pull-up keeps the inverter's own crowbar current well under 1 uA.
XMGP hgb hg vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGN hgb hg vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR0 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR1 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR2 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR3 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR4 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR5 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR6 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR7 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR8 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR9 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR10 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR11 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR12 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR13 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR14 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMR15 rb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XRD rb rx vss sky130_fd_pr__res_high_po w=0.35 l=200
XMRE rx hgb ry vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRH ry hold vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DELAY
* Sixteen units in series mirror the sixteen of XMR in parallel, so dl charges at I/256 through the
* same unit in the same model bin. The pfet capacitor to vdd stays inverted until dl is about a pfet
* threshold below vdd, which is also where the trigger trips. The charge to the trip and the current
* then both scale with vdd less a threshold, and the delay follows R and the gate oxide rather than
* vdd and mobility: 30 to 43 us over the five corners, extracted. The keeper XMDK takes dl to vdd
* once hold falls, and XMDD empties dl while the header is off.
XMDC0 dc1 rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.15 as=0.29 pd=1.3 ps=2.58
XMDC1 dc2 rb dc1 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.15 as=0.15 pd=1.3 ps=1.3
XMDC2 dc3 rb dc2 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.15 as=0.15 pd=1.3 ps=1.3
XMDC3 dc4 rb dc3 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.15 as=0.15 pd=1.3 ps=1.3
XMDC4 dc5 rb dc4 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.15 as=0.15 pd=1.3 ps=1.3
XMDC5 dc6 rb dc5 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.15 as=0.15 pd=1.3 ps=1.3
XMDC6 dc7 rb dc6 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.15 as=0.15 pd=1.3 ps=1.3
XMDC7 dc8 rb dc7 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.15 as=0.15 pd=1.3 ps=1.3
XMDC8 dc9 rb dc8 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.15 as=0.15 pd=1.3 ps=1.3
XMDC9 dc10 rb dc9 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.15 as=0.15 pd=1.3 ps=1.3
XMDC10 dc11 rb dc10 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.15 as=0.15 pd=1.3 ps=1.3
XMDC11 dc12 rb dc11 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.15 as=0.15 pd=1.3 ps=1.3
XMDC12 dc13 rb dc12 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.15 as=0.15 pd=1.3 ps=1.3
XMDC13 dc14 rb dc13 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.15 as=0.15 pd=1.3 ps=1.3
XMDC14 dc15 rb dc14 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.15 as=0.15 pd=1.3 ps=1.3
XMDC15 dl rb dc15 vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.15 pd=2.58 ps=1.3
XCD vdd dl vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=8.7 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMDK dl hold vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDD dl hg vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends kontia_enable
