settle: 1 V steps on a direct channel and onto channel 6 from park, into 50 pF
.include $ROOT/spice/woodlark_tap.spice
.include $ROOT/build/logic/tap_ctrl.spice
.include $ROOT/benches/tester.inc

.include $ROOT/build/vectors/settle.inc

* channel 6 gets 3.3 V where VDDH allows it, else VDDH (0.9 V step at VDDH 3.0 V)
vch0 s_ch0 0 0.1
vch1 s_ch1 0 1.1
vch2 s_ch2 0 0.6
vch3 s_ch3 0 0.6
vch4 s_ch4 0 0.6
vch5 s_ch5 0 0.6
vhv0 s_hv0 0 pwl(0 0 0.5u {min(3.3, vddh)})
vhv1 s_hv1 0 pwl(0 0 0.5u 1.5)

caout aout 0 50p

.control
set num_threads=1
save v(aout) v(csn) v(xdut.xpath.bout)
tran 20n 135u 0 200n

* each step from csn rising to the last exit from 0.1 % of the step about the final value
let settle_us = 0
let overshoot_mv = -1e9
let guard_overshoot_mv = -1e9
let step = 1
while step le 3
  let rise = step + 1
  let tcs = 1
  meas tran tcs when v(csn)=0.6 rise=$&rise
  let tend = tcs + 29e-6
  let tstart = tcs - 0.9e-6
  let final = 1e9
  let initial = -1e9
  meas tran final find v(aout) at=$&tend
  meas tran initial find v(aout) at=$&tstart
  let tol = 1e-3 * abs(final - initial)
  let band = (time le tcs) + (time gt tcs) * (time le tend) * (abs(v(aout) - final) - tol) - (time gt tend)
  let tlast = 1
  meas tran tlast when band=0 cross=LAST
  let step_us = (tlast - tcs) * 1e6
  let step_v = final - initial

  * overshoot past the final value in the direction of the step, at the pad and at the guard
  let guard_final = 1e9
  meas tran guard_final find v(xdut.xpath.bout) at=$&tend
  if step_v gt 0
    let peak = 1e9
    let guard_peak = 1e9
    meas tran peak max v(aout) from=$&tcs to=$&tend
    meas tran guard_peak max v(xdut.xpath.bout) from=$&tcs to=$&tend
    let step_overshoot_mv = (peak - final) * 1e3
    let step_guard_mv = (guard_peak - guard_final) * 1e3
  else
    let peak = -1e9
    let guard_peak = -1e9
    meas tran peak min v(aout) from=$&tcs to=$&tend
    meas tran guard_peak min v(xdut.xpath.bout) from=$&tcs to=$&tend
    let step_overshoot_mv = (final - peak) * 1e3
    let step_guard_mv = (guard_final - guard_peak) * 1e3
  end
  echo "settle_step $&step from_V $&initial to_V $&final us $&step_us overshoot_mv $&step_overshoot_mv guard_overshoot_mv $&step_guard_mv"
  if step_us gt settle_us
    let settle_us = step_us
  end
  if step_v gt 0 & step_overshoot_mv gt overshoot_mv
    let overshoot_mv = step_overshoot_mv
  end
  if step_v gt 0 & step_guard_mv gt guard_overshoot_mv
    let guard_overshoot_mv = step_guard_mv
  end
  let step = step + 1
end
print settle_us overshoot_mv guard_overshoot_mv
.endc
.end
