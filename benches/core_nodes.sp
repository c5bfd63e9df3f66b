rf_core RF node and LO line capacitance at 433.92 MHz
.include $ROOT/benches/core.inc

* LO LEVELS
* Each line is a copy of vdd or ground (gain 1 or 0) behind its own probe,
* lo0 high as a running LO's average nearly is.
elo0 lo0_level 0 vdd 0 1
elo90 lo90_level 0 vdd 0 0
elo180 lo180_level 0 vdd 0 0
elo270 lo270_level 0 vdd 0 0
vlo0 lo0 lo0_level dc 0 ac 0
vlo90 lo90 lo90_level dc 0 ac 0
vlo180 lo180 lo180_level dc 0 ac 0
vlo270 lo270 lo270_level dc 0 ac 0

vant ant_s 0 dc 0 ac 0

.control
set num_threads=1
op

* RF NODE
* the current through the source is the current into the pad and the core
alter vant acmag = 1
ac lin 1 433.92e6 433.92e6
let rf_node_pf = 1e12 * imag((v(ant_s) - v(ant)) / 50 / v(rf)) / (2 * pi * 433.92e6)
print rf_node_pf
alter vant acmag = 0

* LO0
alter vlo0 acmag = 1
alter elo0 gain = 1
op
ac lin 1 433.92e6 433.92e6
let lo0_on_ff = -1e15 * imag(i(vlo0)) / (2 * pi * 433.92e6)
print lo0_on_ff
alter elo0 gain = 0
op
ac lin 1 433.92e6 433.92e6
let lo0_off_ff = -1e15 * imag(i(vlo0)) / (2 * pi * 433.92e6)
print lo0_off_ff
alter vlo0 acmag = 0

* LO90
alter vlo90 acmag = 1
alter elo90 gain = 1
op
ac lin 1 433.92e6 433.92e6
let lo90_on_ff = -1e15 * imag(i(vlo90)) / (2 * pi * 433.92e6)
print lo90_on_ff
alter elo90 gain = 0
op
ac lin 1 433.92e6 433.92e6
let lo90_off_ff = -1e15 * imag(i(vlo90)) / (2 * pi * 433.92e6)
print lo90_off_ff
alter vlo90 acmag = 0

* LO180
alter vlo180 acmag = 1
alter elo180 gain = 1
op
ac lin 1 433.92e6 433.92e6
let lo180_on_ff = -1e15 * imag(i(vlo180)) / (2 * pi * 433.92e6)
print lo180_on_ff
alter elo180 gain = 0
op
ac lin 1 433.92e6 433.92e6
let lo180_off_ff = -1e15 * imag(i(vlo180)) / (2 * pi * 433.92e6)
print lo180_off_ff
alter vlo180 acmag = 0

* LO270
alter vlo270 acmag = 1
alter elo270 gain = 1
op
ac lin 1 433.92e6 433.92e6
let lo270_on_ff = -1e15 * imag(i(vlo270)) / (2 * pi * 433.92e6)
print lo270_on_ff
alter elo270 gain = 0
op
ac lin 1 433.92e6 433.92e6
let lo270_off_ff = -1e15 * imag(i(vlo270)) / (2 * pi * 433.92e6)
print lo270_off_ff
alter vlo270 acmag = 0

.endc
.end
