slew: 0.75 V steps between 0.2 V and 0.95 V on channel 0, into 22 and 220 pF
.include $ROOT/spice/woodlark_tap.spice

* supplies and enable, ramped from a stated zero state
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddh vddh 0 pwl(0 0 0.5u {vddh})
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_source en 1k

* channel 0 selected from 1 us, every other select off, all behind 1 kOhm
vsel0 sel0_source 0 pwl(0 0 1u 0 1.002u {vdd})
rsel0 sel0_source sel0 1k
vsel_off sel_off 0 0
rsel_off sel_off sel_idle 1k

* channel 0 steps up at 6 us and down at 26 us, the other channels at mid-range
vch0 ch0_source 0 pwl(0 0 0.5u 0.2 6u 0.2 6.002u 0.95 26u 0.95 26.002u 0.2)
vmid mid_source 0 pwl(0 0 0.5u 0.6)
vhv hv_source 0 0

* light and heavy tester loads, each on a path A of its own with path B off
rch0_light ch0_source ch0_light 10k
rmid_light mid_source mid_light 10k
rhv_light hv_source hv_light 10k
xlight vdd vddh 0 ch0_light mid_light mid_light mid_light mid_light mid_light hv_light hv_light
+ sel0 sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle en aout_light
+ 0 0 0 0 0 0 0 0 0 aoutb_light sel_idle sel_idle en tap_path
caout_light aout_light 0 22p

rch0_heavy ch0_source ch0_heavy 10k
rmid_heavy mid_source mid_heavy 10k
rhv_heavy hv_source hv_heavy 10k
xheavy vdd vddh 0 ch0_heavy mid_heavy mid_heavy mid_heavy mid_heavy mid_heavy hv_heavy hv_heavy
+ sel0 sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle en aout_heavy
+ 0 0 0 0 0 0 0 0 0 aoutb_heavy sel_idle sel_idle en tap_path
caout_heavy aout_heavy 0 220p

.control
set num_threads=1
save v(xlight.bout) v(aout_heavy)
tran 10n 36u 0 20n

* slew of the buffer output into the light load, 30 % to 60 % of each step
let rise_start = -1
let rise_middle = -2
let fall_start = -1
let fall_middle = -2
meas tran rise_start when v(xlight.bout)=0.425 rise=1 from=6u
meas tran rise_middle when v(xlight.bout)=0.65 rise=1 from=6u
meas tran fall_start when v(xlight.bout)=0.725 fall=1 from=26u
meas tran fall_middle when v(xlight.bout)=0.5 fall=1 from=26u
let slew_rise_v_per_us = 0.225e-6 / (rise_middle - rise_start)
let slew_fall_v_per_us = 0.225e-6 / (fall_middle - fall_start)

* current into the heavy load over the same part of each step
let source_start = -1
let source_middle = -2
let sink_start = -1
let sink_middle = -2
meas tran source_start when v(aout_heavy)=0.425 rise=1 from=6u
meas tran source_middle when v(aout_heavy)=0.65 rise=1 from=6u
meas tran sink_start when v(aout_heavy)=0.725 fall=1 from=26u
meas tran sink_middle when v(aout_heavy)=0.5 fall=1 from=26u
let source_ua = 220e-12 * 0.225 / (source_middle - source_start) * 1e6
let sink_ua = 220e-12 * 0.225 / (sink_middle - sink_start) * 1e6

let slews = vector(2)
let slews[0] = slew_rise_v_per_us
let slews[1] = slew_fall_v_per_us
let slew_v_per_us = vecmin(slews)
print slew_v_per_us slew_rise_v_per_us slew_fall_v_per_us source_ua sink_ua
.endc
.end
