* code 3 and the 1 Mohm range through 1 kohm, ADC load
* The deck defines vdd, vlogic (the pins' high level), vpd and the photocurrent source.
* grange = 1 drives g high for the 100 kohm range.
.param grange=0
vss vss 0 0
rd0 d0 vlogic 1k
rd1 d1 vlogic 1k
rd2 d2 vss 1k
rd3 d3 vss 1k
rd4 d4 vss 1k
egsel gsel 0 vlogic 0 {grange}
rg g gsel 1k
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74
xpd pd vpd junction photodiode
