* kontia supply power
.include ../netlist/kontia.sp
.include photodiode.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vpd vpd 0 {vdd}
iph vpd junction dc 0.3u
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia

.control
tran 10u 20m
meas tran ivdd avg i(vdd) from=18m to=20m
meas tran vsupply avg v(vdd) from=18m to=20m
let power_uw = -ivdd * vsupply * 1e6
print power_uw
.endc
.end
