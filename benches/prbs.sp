* kontia eye of a 127-bit PRBS at 3 kbit/s
.include ../netlist/kontia.sp
.include photodiode.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vpd vpd 0 {vdd}
* 0.3 uA to 0.4 uA with 1 us edges from 2 ms on
.include prbs7.inc
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia

.control
set wr_singlescale
set wr_vecnames
tran 4u 44.4m
wrdata eye.dat v(out)
.endc
.end
