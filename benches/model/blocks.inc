* the bus staircase on channel 0
.param r_source=10k r_load=60k

* supplies and enable, ramped from a stated zero state
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddh vddh 0 pwl(0 0 0.5u {vddh})
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_source en 1k

* select drivers behind 1 kOhm, channel 0 only
vsel0 sel0_source 0 pwl(0 0 1u 0 1.002u {vdd})
rsel0 sel0_source sel0 1k
vsel_off sel_off 0 0
rsel1 sel_off sel1 1k
rsel2 sel_off sel2 1k
rsel3 sel_off sel3 1k
rsel4 sel_off sel4 1k
rsel5 sel_off sel5 1k
rsel6 sel_off sel6 1k
rsel7 sel_off sel7 1k

* Channel 0 climbs through the bus levels and steps 20 mV up after 3 us at each,
* so that the bus time constant is read at every level away from the judged ones.
vch0 ch0_source 0 pwl(0 0 0.5u 0.2 6u 0.2 6.002u 0.22 8u 0.22 8.002u 0.3 11u 0.3 11.002u
+ 0.32 13u 0.32 13.002u 0.4 16u 0.4 16.002u 0.42 18u 0.42 18.002u 0.45 21u 0.45 21.002u
+ 0.47 23u 0.47 23.002u 0.55 26u 0.55 26.002u 0.57 28u 0.57 28.002u 0.6 31u 0.6 31.002u
+ 0.62 33u 0.62 33.002u 0.65 36u 0.65 36.002u 0.67 38u 0.67 38.002u 0.75 41u 0.75
+ 41.002u 0.77 43u 0.77 43.002u 0.8 46u 0.8 46.002u 0.82 48u 0.82 48.002u 0.9 51u 0.9
+ 51.002u 0.92 53u 0.92 53.002u 1.2 56u 1.2 56.002u 1.22)
rch0 ch0_source ch0 10k
vmid mid_source 0 pwl(0 0 0.5u 0.6)
rch1 mid_source ch1 10k
rch2 mid_source ch2 10k
rch3 mid_source ch3 10k
rch4 mid_source ch4 10k
rch5 mid_source ch5 10k

* both attenuators parked, their channels at 2.7 V
vhv0 hv0_source 0 pwl(0 0 0.5u 2.7)
rhv0 hv0_source hv0 {r_source}
vhv1 hv1_source 0 pwl(0 0 0.5u 2.7)
rhv1 hv1_source hv1 {r_source}

xs vdd vddh 0 ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en aout
+ 0 0 0 0 0 0 0 0 0 aoutb sel6 sel7 en tap_path
caout aout 0 22p

* a second path on the same staircase under a DC load, for the pad resistance
rload_ch0 ch0_source load_ch0 10k
xl vdd vddh 0 load_ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sel0 sel_off sel_off sel_off sel_off sel_off sel_off sel_off en load_aout
+ 0 0 0 0 0 0 0 0 0 load_aoutb sel_off sel_off en tap_path
cload_aout load_aout 0 22p
rload_aout load_aout 0 {r_load}

.control
set num_threads=1
save v(ch0) v(xs.bus) v(xs.bout) v(xl.bout) v(load_aout)
tran 10n 58u 0 20n

* bus time constant at each level, from its 20 mV step to 63.2 % of the step
let step_time = 6u
foreach level 200 300 400 450 550 600 650 750 800 900 1200
  let before = -1e9
  let after = 1e9
  let reached = -1
  let settled_time = step_time + 1.9u
  meas tran before find v(xs.bus) at=$&step_time
  meas tran after find v(xs.bus) at=$&settled_time
  let target = before + 0.632 * (after - before)
  meas tran reached when v(xs.bus)=$&target rise=1 from=$&step_time
  let tau_bus = reached - step_time
  echo "tau_bus_$level = $&tau_bus"
  let step_time = step_time + 5u
end

* offset at 0.3 V and 0.9 V, and the pad resistance at 0.9 V under the load
let input_low = -1e9
let bout_low = 1e9
let input_high = -1e9
let bout_high = 1e9
let loaded_bout = -1e9
let loaded_aout = -1e9
meas tran input_low find v(ch0) at=10.9u
meas tran bout_low find v(xs.bout) at=10.9u
meas tran input_high find v(ch0) at=50.9u
meas tran bout_high find v(xs.bout) at=50.9u
meas tran loaded_bout find v(xl.bout) at=50.9u
meas tran loaded_aout find v(load_aout) at=50.9u
let offset = 0.5 * (bout_low - input_low + bout_high - input_high)
let rout = (loaded_bout - loaded_aout) * 60e3 / loaded_aout
echo "offset = $&offset"
echo "rout = $&rout"

echo "block runs finished"
.endc
