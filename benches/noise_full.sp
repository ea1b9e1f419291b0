* kontia input-referred noise at a high code against its nominal photocurrent
.include ../netlist/kontia.sp
.include photodiode.sp

* The ideal photocurrent source is noiseless, so its shot noise stays out of the figure.
vss vss 0 0
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
iph vpd junction dc {code * 100n} ac 1
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia
rg g vss 1k
ren en vdd 1k
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74
xpd pd vpd junction photodiode

* CODE
* Code 20 (2 uA) unless the run sets code. Bit b of the code is floor(code / 2^b) mod 2.
.param code=20
vd0 dsrc0 0 {vdd * (floor(code) - 2 * floor(code / 2))}
vd1 dsrc1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vd2 dsrc2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vd3 dsrc3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vd4 dsrc4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
rd0 dsrc0 d0 1k
rd1 dsrc1 d1 1k
rd2 dsrc2 d2 1k
rd3 dsrc3 d3 1k
rd4 dsrc4 d4 1k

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
