* kontia 1 kHz conversion in transient
.include ../netlist/kontia.sp
.include photodiode.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vpd vpd 0 {vdd}
* 0.1 uA peak on the 0.3 uA that the sink cancels, starting after 2 ms of settling; the post reads
* the same peak from the run's parameters
.param peak=0.1u
iph vpd junction dc 0.3u sin(0.3u {peak} 1k 2m)
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia

.control
set wr_singlescale
set wr_vecnames
tran 2u 10m
linearize v(out)
wrdata sine.dat v(out)
.endc
.end
