* kontia input level under overload, 10 uA against code 31 and 2 uA at code 0
.include ../netlist/kontia.sp
.include photodiode.sp

.param grange=0 start=200u length=2m
vdd vdd 0 {vdd}
vss vss 0 0
vpd vpd 0 {vdd}
egsel gsel 0 vdd 0 {grange}

* CHANNEL WITH ITS FIXTURE
.subckt channel pd out code vpd junction gsel vdd vss
xpd pd vpd junction photodiode
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia
rg g gsel 1k
ren en vdd 1k
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74
rd0 d0 code 1k
rd1 d1 code 1k
rd2 d2 code 1k
rd3 d3 code 1k
rd4 d4 code 1k
.ends channel

* CASES
* The photocurrent steps in 1 us from what the code cancels and stays for 2 ms.
ifull vpd jfull pwl(0 3.1u {start} 3.1u {start + 1u} 10u {start + length} 10u {start + length + 1u} 3.1u)
xfull pd_full out_full vdd vpd jfull gsel vdd vss channel
izero vpd jzero pwl(0 0 {start} 0 {start + 1u} 2u {start + length} 2u {start + length + 1u} 0)
xzero pd_zero out_zero vss vpd jzero gsel vdd vss channel

vstop stop 0 {start + length + 100u}

.control
op
let stop = v(stop)
tran 1u $&stop 0 2u
meas tran pd_full_v max v(pd_full)
meas tran pd_zero_v max v(pd_zero)
meas tran out_full_min_v min v(out_full)
meas tran out_zero_min_v min v(out_zero)
let pd_peak_v = max(pd_full_v, pd_zero_v)
print pd_peak_v
.endc
.end
