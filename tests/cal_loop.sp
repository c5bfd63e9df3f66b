Calibration loop: CDS sampler, StrongARM and controller around a behavioural plant
.include corner.spice
.include $ROOT/build/cells/cds_sampler.spice
.include $ROOT/build/cells/strongarm.spice
.include $ROOT/benches/controller.inc

.param fclk=13.56meg
.param k=5m
.param window=10u
.param first=0.3u

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6
rref vref vcm 10k
cref vcm 0 5p

* CLOCK, RESET AND START
vclk clk 0 pulse(0 {vdd} 0 50p 50p {0.5/fclk-50p} {1/fclk})
vrst rst_n 0 pwl(0 0 100n 0 100.05n {vdd})
vstart start 0 pulse(0 {vdd} {first} 50p 50p 200n {window})

* PLANT
* Each window sets a new null and offset while the controller is idle, before start rises.
vnull null 0 pwl(0 3.4
+ 10.1u 3.4 10.11u 20.6 20.1u 20.6 20.11u 41.2
+ 30.1u 41.2 30.11u 60.7 40.1u 60.7 40.11u 3.4
+ 50.1u 3.4 50.11u 20.6 60.1u 20.6 60.11u 41.2
+ 70.1u 41.2 70.11u 60.7)
voffset offset 0 pwl(0 50m
+ 10.1u 50m 10.11u -50m 20.1u -50m 20.11u 50m
+ 30.1u 50m 30.11u -50m 40.1u -50m 40.11u -50m
+ 50.1u -50m 50.11u 50m 60.1u 50m 60.11u -50m
+ 70.1u -50m 70.11u 50m)
bcode code_value 0 v = 32*u(v(code5)-{vdd/2}) + 16*u(v(code4)-{vdd/2}) + 8*u(v(code3)-{vdd/2})
+ + 4*u(v(code2)-{vdd/2}) + 2*u(v(code1)-{vdd/2}) + u(v(code0)-{vdd/2})
btarget target 0 v = {k}*(v(null)-v(code_value))*u(v(test_en)-{vdd/2})*(2*u(v(test_pol)-{vdd/2})-1)
* One pole of 35 ns stands in for the two 4.5 MHz baseband poles.
rplant target settled 35k
cplant settled 0 1p
bout_p out_p 0 v = 0.6 + 0.5*v(settled) + 0.5*v(offset)
bout_n out_n 0 v = 0.6 - 0.5*v(settled) - 0.5*v(offset)
rout_p out_p inp 100
rout_n out_n inn 100

* LOADS
* Gate and wire estimates for the nets that leave this bench.
ccode5 code5 0 50f
ccode4 code4 0 50f
ccode3 code3 0 50f
ccode2 code2 0 50f
ccode1 code1 0 50f
ccode0 code0 0 50f
ctest_en test_en 0 50f
ctest_pol test_pol 0 50f
cdone done 0 20f
ccmp cmp 0 20f

* DEVICES UNDER TEST
xcds inp inn outp outn track vcm vdd vss cds_sampler
xsa outp outn strobe cmp vdd vss strongarm

.control
set num_threads=1
save vdd null offset code5 code4 code3 code2 code1 code0 done test_en
tran 0.5n 80.3u

* CHECKS
meas tran supply find v(vdd) at=1u
let high = supply/2
let misses = 0
let failures = 0
foreach run 0 1 2 3 4 5 6 7
  let sample_time = 0.3u + $run*10u + 9.8u
  let start_time = 0.3u + $run*10u
  meas tran bit5 find v(code5) at=$&sample_time
  meas tran bit4 find v(code4) at=$&sample_time
  meas tran bit3 find v(code3) at=$&sample_time
  meas tran bit2 find v(code2) at=$&sample_time
  meas tran bit1 find v(code1) at=$&sample_time
  meas tran bit0 find v(code0) at=$&sample_time
  meas tran done_level find v(done) at=$&sample_time
  meas tran enable_level find v(test_en) at=$&sample_time
  let done_time = -1
  meas tran done_time when v(done)=$&high rise=1 from=$&start_time
  let final_code = 32*(bit5 gt high) + 16*(bit4 gt high) + 8*(bit3 gt high) + 4*(bit2 gt high) + 2*(bit1 gt high) + (bit0 gt high)
  meas tran null_code find v(null) at=$&sample_time
  meas tran offset_value find v(offset) at=$&sample_time
  let error = final_code - null_code
  let search_time = done_time - start_time
  echo "search $run null $&null_code offset $&offset_value code $&final_code time $&search_time"
  if abs(error) gt 1
    let misses = misses + 1
  end
  if done_level lt high
    let failures = failures + 1
  end
  if search_time lt 0
    let failures = failures + 1
  end
  if enable_level gt high
    let failures = failures + 1
  end
end
echo "cal_loop_misses = $&misses"
echo "cal_loop_failures = $&failures"
.endc
.end
