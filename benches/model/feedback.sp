* kontia model block: feedback network
* grange = 1 drives g high for the 100 kohm range.

vss vss 0 0
vout out 0 dc {trip_v} ac 1
vin in 0 dc {trip_v} ac 0
xfeedback out in g vss kontia_feedback
vgsel gsel 0 {grange * vdd}
rg g gsel 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* out driven, in held: the network alone
ac dec 20 1 100meg
let through = i(vin)
let through_re = real(through)
let through_im = imag(through)
wrdata feedback_through.dat through_re through_im

* in driven, out held: the network and its parasitics at in
alter @vout[acmag] = 0
alter @vin[acmag] = 1
ac dec 20 1 100meg
let total = -i(vin)
let total_re = real(total)
let total_im = imag(total)
wrdata feedback_total.dat total_re total_im
.endc
.end
