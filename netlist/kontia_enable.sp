* power-down: supply header, its driver and the input pull-down
.subckt kontia_enable en pd vdd vdda vss

* HEADER DRIVER
* A strong pull-up turns the header off within nanoseconds. On wake-up the weak pull-down discharges
* the header's gate against XCM, from the gate to vdda, so vdda rises at about I(XMIN)/XCM: some
* 1 us at tt for 2 uA into 1 pF, which keeps the in-rush under twice the running current.
XMIP hg en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN1 hg en mn vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIN2 mn en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCM hg vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22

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
.ends kontia_enable
