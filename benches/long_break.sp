long_break: bus walk through a 100 us break, and the next channel's settling against a 0.8 us break
.include $ROOT/spice/woodlark_tap.spice

* supplies ramp from 0
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddh vddh 0 pwl(0 0 10u {vddh})

* channel 0 at 0.7 V and channel 1 at VDD, above where bus walks; the others idle
vch0 ch0_source 0 pwl(0 0 10u 0.7)
rch0 ch0_source ch0 10k
vch1 ch1_source 0 pwl(0 0 10u {vdd})
rch1 ch1_source ch1 10k
vch_idle idle_source 0 pwl(0 0 10u 0.3)
rch2 idle_source ch2 10k
rch3 idle_source ch3 10k
rch4 idle_source ch4 10k
rch5 idle_source ch5 10k
vhv0 hv0_source 0 pwl(0 0 10u {vddh / 2})
rhv0 hv0_source hv0 10k
vhv1 hv1_source 0 pwl(0 0 10u {vddh / 3})
rhv1 hv1_source hv1 10k

* wake onto channel 0 at 20 us; channel 1 after a 0.8 us break at 60 us; channel 0 after
* a 0.8 us break at 100 us; channel 1 after a 100 us break at 140 us
ven en_source 0 pwl(0 0 20u 0 20.002u {vdd})
ren en_source en 1k
vsel0 sel0_source 0 pwl(0 0 20u 0 20.002u {vdd} 60u {vdd} 60.002u 0 100.8u 0 100.802u {vdd}
+ 140u {vdd} 140.002u 0)
rsel0 sel0_source sel0 1k
vsel1 sel1_source 0 pwl(0 0 60.8u 0 60.802u {vdd} 100u {vdd} 100.002u 0 240u 0 240.002u {vdd})
rsel1 sel1_source sel1 1k
vsel_off sel_off 0 0
rsel2 sel_off sel2 1k
rsel3 sel_off sel3 1k
rsel4 sel_off sel4 1k
rsel5 sel_off sel5 1k
rsel6 sel_off sel6 1k
rsel7 sel_off sel7 1k

xpath vdd vddh 0 ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en aout
+ 0 0 0 0 0 0 0 0 0 aoutb sel6 sel7 en tap_path
caout aout 0 50p
caoutb aoutb 0 50p

.control
set num_threads=1
save v(aout) v(xpath.bus) v(xpath.guard) v(xpath.bout) v(ch1)
tran 5n 280u 0 20n

* a failed meas keeps these, which fail the figures
let bus_before = -1
let bus_halfway = -1
let bus_after = -1
let bus_lowest = -1
let bus_highest = 1e3
let guard_lowest = -1
let short_final = -1
let long_final = -1
meas tran bus_before avg v(xpath.bus) from=139u to=140u
meas tran bus_halfway avg v(xpath.bus) from=189u to=190u
meas tran bus_after avg v(xpath.bus) from=239u to=240u
meas tran bus_lowest min v(xpath.bus) from=140u to=240u
meas tran bus_highest max v(xpath.bus) from=140u to=240u
meas tran guard_lowest min v(xpath.guard) from=140u to=240u
if bus_lowest < 0 | guard_lowest < 0 | bus_highest > 10
  echo "error: the break was not measured"
  quit 1
end
meas tran short_final avg v(aout) from=99u to=100u
meas tran long_final avg v(aout) from=279u to=280u
if abs(bus_before - 0.7) > 0.02 | short_final < 1 | long_final < 1 | bus_after < 0 | bus_halfway < 0
  echo "error: the path did not reach its channel levels"
  quit 1
end

* settling to within 0.5 mV from the make, the last crossing out of the band
let error_short = abs(v(aout) - short_final)
let error_long = abs(v(aout) - long_final)
let settle_short = -1
let settle_long = -1
meas tran settle_short when error_short=0.5m fall=last from=60.8u to=100u
meas tran settle_long when error_long=0.5m fall=last from=240u to=280u
if settle_short < 0 | settle_long < 0
  echo "error: the pad did not settle within 0.5 mV"
  quit 1
end

let bus_walk_mv = (bus_after - bus_before) * 1e3
let bus_last_half_mv = (bus_after - bus_halfway) * 1e3
let bus_lowest_v = bus_lowest
let bus_highest_v = bus_highest
let guard_lowest_v = guard_lowest
let settle_short_us = (settle_short - 60.8u) * 1e6
let settle_long_us = (settle_long - 240u) * 1e6
print bus_walk_mv bus_last_half_mv bus_lowest_v bus_highest_v guard_lowest_v settle_short_us settle_long_us
.endc
.end
