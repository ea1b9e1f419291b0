* kontia supply rejection at 1 kHz
.include ../netlist/kontia.sp
.include photodiode.sp
.include fixture.sp

* ripple on vdd only, the photodiode cathode and the code stay clean
vdd vdd 0 dc {vdd} ac 1
vlogic vlogic 0 {vdd}
vpd vpd 0 {vdd}
iph vpd junction dc 0.3u
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia

.control
op
ac dec 10 100 10k
meas ac gain_vdd find vdb(out) at=1k
let psrr_1k_db = -gain_vdd
print psrr_1k_db
.endc
.end
