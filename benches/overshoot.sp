overshoot: buffer output, guard and bus peaks of both paths on direct channel 0 at VDD
.include $ROOT/spice/woodlark_tap.spice

* supplies ramp from 0
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddh vddh 0 pwl(0 0 10u {vddh})

* channel 0 at VDD for the wake, then from 0.1 V and from 0.1 V below to VDD in 10 ns
vch0 ch0_source 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0.1 60u 0.1 60.01u {vdd}
+ 90u {vdd} 90.01u {vdd - 0.1} 110u {vdd - 0.1} 110.01u {vdd})
rch0 ch0_source ch0 10k

* idle channels
vch1 ch1_source 0 pwl(0 0 10u 0.3)
rch1 ch1_source ch1 10k
vch2 ch2_source 0 pwl(0 0 10u 0.5)
rch2 ch2_source ch2 10k
vch3 ch3_source 0 pwl(0 0 10u 0.9)
rch3 ch3_source ch3 10k
vch4 ch4_source 0 pwl(0 0 10u 1.1)
rch4 ch4_source ch4 10k
vch5 ch5_source 0 pwl(0 0 10u 0.2)
rch5 ch5_source ch5 10k
vhv0 hv0_source 0 pwl(0 0 10u {vddh / 2})
rhv0 hv0_source hv0 10k
vhv1 hv1_source 0 pwl(0 0 10u {vddh / 3})
rhv1 hv1_source hv1 10k

* wake onto channel 0 at 20 us, then a change to channel 1 with a 0.8 us break at 140 us
ven en_source 0 pwl(0 0 20u 0 20.002u {vdd})
ren en_source en 1k
vsel0 sel0_source 0 pwl(0 0 20u 0 20.002u {vdd} 140u {vdd} 140.002u 0)
rsel0 sel0_source sel0 1k
vsel1 sel1_source 0 pwl(0 0 140.8u 0 140.802u {vdd})
rsel1 sel1_source sel1 1k
vsel_off sel_off 0 0
rsel2 sel_off sel2 1k
rsel3 sel_off sel3 1k
rsel4 sel_off sel4 1k
rsel5 sel_off sel5 1k
rsel6 sel_off sel6 1k
rsel7 sel_off sel7 1k

* path B follows the same selects, so both paths meet each case together
xpath vdd vddh 0 ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en aout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en aoutb
+ sel6 sel7 en tap_path
caout aout 0 {cload}
caoutb aoutb 0 {cload}

.control
set num_threads=1
save v(xpath.bout) v(xpath.guard) v(xpath.bus) v(xpath.ibias)
save v(xpath.bout_b) v(xpath.guard_b) v(xpath.bus_b) v(xpath.ibias_b) v(ch0) v(vdd) v(vddh)
tran 5n 150u 0 20n

* both bias legs running before the first step
let headroom = v(vddh) - (v(xpath.ibias) + v(xpath.ibias_b) + abs(v(xpath.ibias) - v(xpath.ibias_b))) / 2
let bias_headroom = -1
meas tran bias_headroom min headroom from=30u to=150u
if bias_headroom < 0.5
  echo "error: the bias is not running in test mode"
  quit 1
end

* the higher of the two paths at each time point, and their spread
let bout_top = (v(xpath.bout) + v(xpath.bout_b) + abs(v(xpath.bout) - v(xpath.bout_b))) / 2
let guard_top = (v(xpath.guard) + v(xpath.guard_b) + abs(v(xpath.guard) - v(xpath.guard_b))) / 2
let bus_top = (v(xpath.bus) + v(xpath.bus_b) + abs(v(xpath.bus) - v(xpath.bus_b))) / 2
let bout_spread = abs(v(xpath.bout) - v(xpath.bout_b))
let guard_spread = abs(v(xpath.guard) - v(xpath.guard_b))
let bus_spread = abs(v(xpath.bus) - v(xpath.bus_b))

* a failed meas keeps these, which fail the rows
let bout_start = -1
let bout_peak = 1e3
let bout_final = -1
let ch0_final = -1
let small_start = -1
let vdd_level = -1
let guard_settled = -1
let bus_after = -1
let guard_wake = 1e3
let bus_wake = 1e3
let guard_step = 1e3
let bus_step = 1e3
let guard_small_step = 1e3
let bus_small_step = 1e3
let guard_break = 1e3
let bus_break = 1e3
let bout_apart = 1e3
let guard_apart = 1e3
let bus_apart = 1e3

* levels that show each case ran
meas tran bout_start avg v(xpath.bout) from=59u to=60u
meas tran bout_final avg v(xpath.bout) from=89u to=90u
meas tran ch0_final avg v(ch0) from=89u to=90u
meas tran small_start avg v(xpath.bout) from=109u to=110u
meas tran vdd_level avg v(vdd) from=109u to=110u
meas tran guard_settled avg v(xpath.guard) from=139u to=140u
meas tran bus_after avg v(xpath.bus) from=149u to=150u

* peaks: wake, step from 0.1 V, step from 0.1 V below VDD, break and make
meas tran guard_wake max guard_top from=20u to=40u
meas tran bus_wake max bus_top from=20u to=40u
meas tran bout_peak max bout_top from=60u to=90u
meas tran guard_step max guard_top from=60u to=90u
meas tran bus_step max bus_top from=60u to=90u
meas tran guard_small_step max guard_top from=110u to=140u
meas tran bus_small_step max bus_top from=110u to=140u
meas tran guard_break max guard_top from=140u to=150u
meas tran bus_break max bus_top from=140u to=150u

* both paths settled to the same levels
meas tran bout_apart avg bout_spread from=89u to=90u
meas tran guard_apart avg guard_spread from=139u to=140u
meas tran bus_apart avg bus_spread from=149u to=150u

if abs(bout_start - 0.1) > 0.02 | abs(bout_final - ch0_final) > 0.02
  echo "error: the buffer output did not follow the step"
  quit 1
end
if abs(small_start - (vdd_level - 0.1)) > 0.02
  echo "error: the small step did not start 0.1 V below VDD"
  quit 1
end
if abs(guard_settled - bout_final) > 0.1
  echo "error: the guard does not follow the buffer output"
  quit 1
end
if abs(bus_after - 0.3) > 0.02
  echo "error: bus did not reach channel 1 after the break"
  quit 1
end
if bout_apart > 0.02 | guard_apart > 0.02 | bus_apart > 0.02
  echo "error: path B did not follow the same cases as path A"
  quit 1
end

let bout_peak_v = bout_peak
let overshoot_mv = (bout_peak - bout_final) * 1e3
let bout_final_v = bout_final
let guard_wake_v = guard_wake
let bus_wake_v = bus_wake
let guard_step_v = guard_step
let bus_step_v = bus_step
let guard_small_step_v = guard_small_step
let bus_small_step_v = bus_small_step
let guard_break_v = guard_break
let bus_break_v = bus_break
let guard_below_mv = (bout_final - guard_settled) * 1e3
print bout_peak_v overshoot_mv bout_final_v guard_below_mv
print guard_wake_v bus_wake_v guard_step_v bus_step_v
print guard_small_step_v bus_small_step_v guard_break_v bus_break_v
.endc
.end
