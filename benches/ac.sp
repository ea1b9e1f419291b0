* kontia transimpedance and bandwidth
.include ../netlist/kontia.sp
.include photodiode.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vpd vpd 0 {vdd}
iph vpd junction dc 0.3u ac 1
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia

.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 1 100meg
let zmag = mag(v(out))
wrdata ac.dat zmag
.endc
.end
