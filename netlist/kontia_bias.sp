* beta-multiplier bias, sink reference and cascode references
.subckt kontia_bias in pbias nbias vrefn vrefp isink vdd vss

* BETA MULTIPLIER
* 0.5 uA unit with K = 8. nfet_01v8 tt L = 1 um, gm/ID 23 to 25: 0.01 to 0.08 uA/um, so both nfets
* stay in weak inversion down to ss_cold and Rb carries n Ut ln 8 (n = 1.31 at tt).
XMB1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 pbias nbias rb vss sky130_fd_pr__nfet_01v8 W=64 L=1 nf=1 ad=18.56 as=18.56 pd=129.16 ps=129.16
XRB rb vss vss sky130_fd_pr__res_high_po w=0.35 l=140
* pfet_01v8 tt L = 2 um, gm/ID 15: 0.14 uA/um. Each is drawn as two W = 2 units interleaved with
* the other's, and listed so here, because W = 2 falls in another model bin than W = 4.
XMB3A nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3B nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4A pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4B pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP
* MS3 pulls pbias into nbias while the multiplier is off, until MS2 pulls st low.
* Three long pfets in series keep the pull-up under the MS2 sink at ff_cold.
XMS1A st vss ms1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1B ms1 vss ms2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1C ms2 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 st nbias vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMS3 pbias st nbias vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SINK REFERENCE
* isink = Vgs(MC1)/RC = 1.6 uA at tt. MC1 takes its bias from MC5, a copy of the reference itself, so
* the beta multiplier's flicker reaches the sink only through MC0. MC0 carries a tenth of MC1's current
* and keeps the loop out of its zero-current state. MC5 closes a positive loop of gain nUt/Vgs(MC1),
* about 0.07, which RC's length already allows for.
XMC0 vgd pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=4 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMC5 vgd vcd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=9 L=20 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 128 um2 of gate for flicker. The larger gate on vg needs 0.8 pF at vgd to keep the Vgs loop stable.
XMC1 vgd vg vss vss sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2 vcd vgd vg vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRC vg vss vss sky130_fd_pr__res_high_po w=0.35 l=383
XCC vgd vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* lvt leaves room for Vgs(MC2) + Vgs(MC1) under vdd at ss_cold. The mirror's noise is mostly channel
* thermal noise, which a wider device raises, so the width only follows the current (0.05 uA/um).
XMC3 vcd vcd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMC4 isink vcd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* CASCODE REFERENCES
* MN1 and MP1 replicas at 1/40 of W carry a copy of the core current. The followers run at a much
* lower density (nfet_01v8_lvt gm/ID 29, pfet_01v8 gm/ID 18 at tt), which places vrefn 0.15 V above
* Vdsat(MN1) and vrefp 0.13 V below vdd - Vsdsat(MP1) at tt, tracking the core current over corners.
XMR1 vrefn in vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=4 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMF1 vdd in vrefn vss sky130_fd_pr__nfet_01v8_lvt W=60 L=2 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMR2 vrefp in vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.6 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMF2 vss in vrefp vrefp sky130_fd_pr__pfet_01v8 W=200 L=1.6 nf=1 ad=58 as=58 pd=400.58 ps=400.58

.ends kontia_bias
