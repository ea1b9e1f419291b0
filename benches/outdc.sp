* kontia output DC level and sink current
.include ../netlist/kontia.sp
.include photodiode.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vpd vpd 0 {vdd}
iph vpd junction dc 0.3u
xdut pd out d4 d3 d2 d1 d0 g vdd vss kontia

.control
save v(out) v(pd) @m.xdut.xsink.xmsi0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsink.xmsi1.msky130_fd_pr__nfet_01v8[id]
tran 10u 20m
meas tran out_v avg v(out) from=18m to=20m
meas tran in_v avg v(pd) from=18m to=20m
let isink = @m.xdut.xsink.xmsi0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsink.xmsi1.msky130_fd_pr__nfet_01v8[id]
meas tran isink_avg avg isink from=18m to=20m
let sink_na = isink_avg * 1e9
print sink_na
.endc
.end
