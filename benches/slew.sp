slew: 0.75 V steps between 0.2 V and 0.95 V on channel 0, into 22, 68 and 220 pF, and a ramp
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

* light and heavy tester loads, each on a path of its own
rch0_light ch0_source ch0_light 10k
rmid_light mid_source mid_light 10k
rhv_light hv_source hv_light 10k
xlight vdd vddh 0 ch0_light mid_light mid_light mid_light mid_light mid_light hv_light hv_light
+ sel0 sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle en aout_light tap_path
caout_light aout_light 0 22p

rch0_heavy ch0_source ch0_heavy 10k
rmid_heavy mid_source mid_heavy 10k
rhv_heavy hv_source hv_heavy 10k
xheavy vdd vddh 0 ch0_heavy mid_heavy mid_heavy mid_heavy mid_heavy mid_heavy hv_heavy hv_heavy
+ sel0 sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle en aout_heavy tap_path
caout_heavy aout_heavy 0 220p

* the push gate's recovery on a path of its own, into 68 pF
rch0_medium ch0_source ch0_medium 10k
rmid_medium mid_source mid_medium 10k
rhv_medium hv_source hv_medium 10k
xmedium vdd vddh 0 ch0_medium mid_medium mid_medium mid_medium mid_medium mid_medium hv_medium hv_medium
+ sel0 sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle en aout_medium tap_path
caout_medium aout_medium 0 68p

* The ramp path follows a parabola from 0.3 V to 0.9 V over 6 us, so the current into its
* load grows by 2.4 uA every 0.5 us, up to where the floor engages.
vramp ramp_source 0 pwl(0 0 0.5u 0.3 6u 0.3 6.5u 0.3042 7u 0.3167 7.5u 0.3375 8u 0.3667
+ 8.5u 0.4042 9u 0.45 9.5u 0.5042 10u 0.5667 10.5u 0.6375 11u 0.7167 11.5u 0.8042 12u 0.9)
rch0_ramp ramp_source ch0_ramp 10k
rmid_ramp mid_source mid_ramp 10k
rhv_ramp hv_source hv_ramp 10k
xramp vdd vddh 0 ch0_ramp mid_ramp mid_ramp mid_ramp mid_ramp mid_ramp hv_ramp hv_ramp
+ sel0 sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle en aout_ramp tap_path
caout_ramp aout_ramp 0 220p

.control
set num_threads=1
save v(xlight.bout) v(aout_heavy) v(xheavy.xbuf.floor) v(xheavy.xbuf.push) v(aout_ramp) v(xramp.xbuf.floor) v(xramp.xbuf.stage1) v(xmedium.bout) v(xmedium.xbuf.floor)
tran 10n 36u 0 20n

* Slew of the buffer output into the light load, between 30 % and 60 % of each step,
* after the Miller zero's jump and before the loop leaves the slew limit.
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

* The floor pulls the push gate down while the output stage must source more than its
* quiescent current. After the step lands the push gate recovers, quickly at first and
* then slowly, and the output lags its final level while it does.
let engage = -1
let release = -2
let push_rest = -1e9
let push_low = 1e9
meas tran engage when v(xheavy.xbuf.floor)=0.75 rise=1 from=6u
meas tran release when v(xheavy.xbuf.floor)=0.75 fall=1 from=6u
meas tran push_rest find v(xheavy.xbuf.push) at=$&engage
meas tran push_low min v(xheavy.xbuf.push) from=$&engage to=$&release
let push_mark = push_rest - 0.632 * (push_rest - push_low)
let push_pulled = -1
meas tran push_pulled when v(xheavy.xbuf.push)=$&push_mark fall=1 from=$&engage
let push_pull_us = (push_pulled - engage) * 1e6

* the output's lag behind its final level into 68 pF, 3, 4, 6 and 12 us after the
* floor releases
let medium_release = -1
meas tran medium_release when v(xmedium.xbuf.floor)=0.75 fall=1 from=6u
let medium_final = 1e9
meas tran medium_final find v(xmedium.bout) at=25.9u
let lag_3 = -1e9
let lag_4 = -1e9
let lag_6 = -1e9
let lag_12 = -1e9
let lag_time = medium_release + 3u
meas tran lag_3 find v(xmedium.bout) at=$&lag_time
let lag_time = medium_release + 4u
meas tran lag_4 find v(xmedium.bout) at=$&lag_time
let lag_time = medium_release + 6u
meas tran lag_6 find v(xmedium.bout) at=$&lag_time
let lag_time = medium_release + 12u
meas tran lag_12 find v(xmedium.bout) at=$&lag_time
let lag_3_uv = (medium_final - lag_3) * 1e6
let lag_4_uv = (medium_final - lag_4) * 1e6
let lag_6_uv = (medium_final - lag_6) * 1e6
let lag_12_uv = (medium_final - lag_12) * 1e6

* On the ramp, the output current against stage1 a microsecond before and after the
* floor engages gives the output stage's gain without and with the push.
let ramp_engage = -1
meas tran ramp_engage when v(xramp.xbuf.floor)=0.75 rise=1 from=6u
let floor_ua = -1
let push_gain = -1
let ramp_time = ramp_engage - 1u
let stage_before = 1e9
meas tran stage_before find v(xramp.xbuf.stage1) at=$&ramp_time
let ramp_time = ramp_engage
let stage_engage = 1e9
meas tran stage_engage find v(xramp.xbuf.stage1) at=$&ramp_time
let ramp_time = ramp_engage + 1u
let stage_after = 1e9
meas tran stage_after find v(xramp.xbuf.stage1) at=$&ramp_time
let currents = vector(3)
let index = 0
while index < 3
  let ramp_time = ramp_engage + (index - 1) * 1u
  let early_time = ramp_time - 0.1u
  let late_time = ramp_time + 0.1u
  let ramp_early = 1e9
  let ramp_late = -1e9
  meas tran ramp_early find v(aout_ramp) at=$&early_time
  meas tran ramp_late find v(aout_ramp) at=$&late_time
  let currents[index] = 220e-12 * (ramp_late - ramp_early) / 0.2u
  let index = index + 1
end
let floor_ua = currents[1] * 1e6
let gain_without = (currents[1] - currents[0]) / (stage_before - stage_engage)
let gain_with = (currents[2] - currents[1]) / (stage_engage - stage_after)
let push_gain = gain_with / gain_without

let slews = vector(2)
let slews[0] = slew_rise_v_per_us
let slews[1] = slew_fall_v_per_us
let slew_v_per_us = vecmin(slews)
print slew_v_per_us slew_rise_v_per_us slew_fall_v_per_us source_ua sink_ua floor_ua push_gain push_pull_us lag_3_uv lag_4_uv lag_6_uv lag_12_uv
.endc
.end
