* programmable DC photocurrent sink, 100 nA per code step
.subckt kontia_sink in iref d0 d1 d2 d3 d4 hold vdd vss

* REPLICA
* Sixteen units at iref = 1.6 uA over R/16. Unit nfet_01v8 W = 3 um, L = 10 um at gm/ID 21 (tt table at
* L = 8 um: 0.04 uA/um), with 30 um2 of gate so its flicker stays under the thermal floor of the bits.
* The replica carries 16 units rather than 4 because its thermal noise and that of the reference, relative
* to the sink current, fall with the square root of the reference current.
XMR0 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR1 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR2 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR3 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR4 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR5 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR6 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR7 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR8 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR9 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR10 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR11 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR12 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR13 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR14 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR15 iref iref sr vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRR sr vss vss sky130_fd_pr__res_high_po w=0.35 l=188.1

* GATE-LINE FILTER
* 3.4 Mohm with 136 pF of nfet gate and 8 pF of unit gates puts the corner near 320 Hz, so the reference
* and replica noise is cut across the 0.5 to 10 kHz band. Start-up settling holds the time constant, and
* at a given time constant the resistor's own noise at gl falls as the capacitance grows.
XRG gf gl vss sky130_fd_pr__res_high_po w=0.35 l=3420
XCG1 vss gl vss vss sky130_fd_pr__nfet_01v8 W=100 L=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XCG2 vss gl vss vss sky130_fd_pr__nfet_01v8 W=100 L=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XCG3 vss gl vss vss sky130_fd_pr__nfet_01v8 W=100 L=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XCG4 vss gl vss vss sky130_fd_pr__nfet_01v8 W=100 L=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XCG5 vss gl vss vss sky130_fd_pr__nfet_01v8 W=100 L=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XCG6 vss gl vss vss sky130_fd_pr__nfet_01v8 W=100 L=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XCG7 vss gl vss vss sky130_fd_pr__nfet_01v8 W=100 L=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XCG8 vss gl vss vss sky130_fd_pr__nfet_01v8 W=100 L=20 nf=1 ad=29 as=29 pd=200.58 ps=200.58
* start-up bypass: the diode pair conducts while the line is far from the replica, and is off once settled
XMBP1 gf gf gl vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP2 gl gl gf vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* HOLD SWITCH
* Open while hold is high, so gl, XRG and the bypass keep their charge through a power-down. It sits
* at the iref end of XRG, where it always passes the replica's level and 2/0.5 um is 6 to 13 kohm
* closed. Between XRG and gl it would have to pass the line's low levels at start-up with its gate at
* 0 V, and even 16/0.5 um there slowed the code-20 start-up at ss_cold by 64 us.
* The well is on gf: on the always-on vdd it would lift the threshold to about the line's level.
XMHS iref hold gf gf sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIT 0
* Each bit keeps its gates on gl at every code and steers its drain current: the nfet switch
* sends it to in when the code bit is high, the pfet switch to vdd when it is low. The pfet switches
* are 0.5 um long because the subthreshold leakage of an off switch at 0.15 um added 0.09 pA/rtHz at ff_hot.
* A Schmitt trigger and an inverter drive both switches, so a slow pin edge reaches them as a 1 ns edge
* and in is tied to vdd only that long.
* 1 unit over 3 Mohm
XMU0_0 db0 gl s0 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRS0 s0 vss vss sky130_fd_pr__res_high_po w=0.35 l=3011
* Both stacks are 0.84/0.15 and both feedback devices 0.42/0.5, so each threshold is set by a ratio
* of like devices and the two sides follow the corners together: 105 to 328 mV of hysteresis, centred
* within 32 mV of vdd/2. Weaker feedback loses to the stack at ff_hot (L = 1 and 3 um gave 0.6 mV),
* and stronger feedback delays each bit further past the middle of a slow pin edge.
XMTP1_0 tp0 d0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTP2_0 cb0 d0 tp0 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTN2_0 cb0 d0 tn0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTN1_0 tn0 d0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTP3_0 vss cb0 tp0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTN3_0 vdd cb0 tn0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN0 c0 cb0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP0 c0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSI0 db0 c0 in vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSD0 db0 c0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 1
* 2 units over 1.5 Mohm
XMU1_0 db1 gl s1 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU1_1 db1 gl s1 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRS1 s1 vss vss sky130_fd_pr__res_high_po w=0.35 l=1505
XMTP1_1 tp1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTP2_1 cb1 d1 tp1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTN2_1 cb1 d1 tn1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTN1_1 tn1 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTP3_1 vss cb1 tp1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTN3_1 vdd cb1 tn1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN1 c1 cb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP1 c1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSI1 db1 c1 in vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSD1 db1 c1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 2
* 4 units over 0.75 Mohm
XMU2_0 db2 gl s2 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU2_1 db2 gl s2 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU2_2 db2 gl s2 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU2_3 db2 gl s2 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRS2 s2 vss vss sky130_fd_pr__res_high_po w=0.35 l=752.5
XMTP1_2 tp2 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTP2_2 cb2 d2 tp2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTN2_2 cb2 d2 tn2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTN1_2 tn2 d2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTP3_2 vss cb2 tp2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTN3_2 vdd cb2 tn2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN2 c2 cb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP2 c2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSI2 db2 c2 in vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSD2 db2 c2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 3
* 8 units over 0.375 Mohm
XMU3_0 db3 gl s3 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU3_1 db3 gl s3 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU3_2 db3 gl s3 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU3_3 db3 gl s3 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU3_4 db3 gl s3 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU3_5 db3 gl s3 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU3_6 db3 gl s3 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU3_7 db3 gl s3 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRS3 s3 vss vss sky130_fd_pr__res_high_po w=0.35 l=376.3
XMTP1_3 tp3 d3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTP2_3 cb3 d3 tp3 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTN2_3 cb3 d3 tn3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTN1_3 tn3 d3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTP3_3 vss cb3 tp3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTN3_3 vdd cb3 tn3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN3 c3 cb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP3 c3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSI3 db3 c3 in vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD3 db3 c3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 4
* 16 units over 0.1875 Mohm
XMU4_0 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4_1 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4_2 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4_3 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4_4 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4_5 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4_6 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4_7 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4_8 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4_9 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4_10 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4_11 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4_12 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4_13 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4_14 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU4_15 db4 gl s4 vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRS4 s4 vss vss sky130_fd_pr__res_high_po w=0.35 l=188.1
XMTP1_4 tp4 d4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTP2_4 cb4 d4 tp4 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTN2_4 cb4 d4 tn4 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTN1_4 tn4 d4 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTP3_4 vss cb4 tp4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTN3_4 vdd cb4 tn4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN4 c4 cb4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP4 c4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSI4 db4 c4 in vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD4 db4 c4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT CLAMP
* The drain junction of an off pfet clamps in to vdd. The kit's pd2nw diode was tried first, but its
* 0.6 nohm internal series resistance makes the solver lose about 0.1 uA of KCL at in.
XMCL in vdd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=4 as=1.16 pd=10 ps=8.58

* INPUT KEEPER
* With the light lost while the sink is set, Rf cannot carry the sink current and in would fall
* until the bit units leave saturation; their gate charge then kicks gl, which takes 0.5 ms to settle.
* The keeper sources the shortfall from vdd once in falls some 0.25 V, so the units stay near
* saturation. Its gate on gl and the units' device type make its turn-on track the units' Vgs over
* the corners; at W/L = 64 it holds in above 0.37 V and passes under 2 nA while in sits at its level.
XMK_0 vdd gl in vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMK_1 vdd gl in vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMK_2 vdd gl in vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMK_3 vdd gl in vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends kontia_sink
