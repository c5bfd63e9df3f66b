rf_core input match at 400, 435.92, 439.92 and 470 MHz with the LO at 433.92 MHz
.include $ROOT/benches/core.inc

* LO DRIVERS
* the receiver frame's 25 % tanh pulses, about 50 ps from 10 to 90 %
.param tlo={1/flo} rdrive=20 lo_sharp=23 lo_on=0.70711
blo0 lo0_drive 0 v = {vdd}*0.5*(1+tanh(lo_sharp*(cos(2*pi*flo*time)-lo_on)))
blo90 lo90_drive 0 v = {vdd}*0.5*(1+tanh(lo_sharp*(cos(2*pi*flo*(time-0.25*tlo))-lo_on)))
blo180 lo180_drive 0 v = {vdd}*0.5*(1+tanh(lo_sharp*(cos(2*pi*flo*(time-0.5*tlo))-lo_on)))
blo270 lo270_drive 0 v = {vdd}*0.5*(1+tanh(lo_sharp*(cos(2*pi*flo*(time-0.75*tlo))-lo_on)))
rlo0 lo0_drive lo0 {rdrive}
rlo90 lo90_drive lo90 {rdrive}
rlo180 lo180_drive lo180 {rdrive}
rlo270 lo270_drive lo270 {rdrive}

* FOUR TONES
* -40 dBm each, as in the receiver's s11 deck
vtone400 ant_s tone1 sin(0 6.325m 400e6)
vtone436 tone1 tone2 sin(0 6.325m 435.92e6)
vtone440 tone2 tone3 sin(0 6.325m 439.92e6)
vtone470 tone3 0 sin(0 6.325m 470e6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ant_s) v(ant)
option reltol=2e-3
tran 10p 1.4u 0 100p
wrdata s11.txt v(ant_s) v(ant)
.endc
.end
