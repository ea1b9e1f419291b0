* kontia input-referred noise
.include ../netlist/kontia.sp
.include photodiode.sp
.include fixture.sp

* The ideal photocurrent source is noiseless, so its shot noise stays out of the figure.
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vpd vpd 0 {vdd}
iph vpd junction dc 0.3u ac 1
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
op

* SPECTRUM
noise v(out) iph dec 50 100 100k
setplot noise1
wrdata noise.dat inoise_spectrum

* PER-DEVICE SHARES OVER THE BAND
noise v(out) iph dec 50 500 10k 1
setplot noise4
write noise_devices.raw
.endc
.end
