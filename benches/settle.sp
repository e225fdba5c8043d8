settle: 1 V steps on direct channels and onto channels 6 and 7 from park, both pads into 50 pF
.include $ROOT/spice/woodlark_tap.spice
.include $ROOT/benches/tester_rtl.inc

* The serial port runs as RTL in Icarus here, because the synthesised port's
* transistors took most of the run time. The ctrl bench keeps them.

.include $ROOT/build/vectors/settle.inc

* Channel 6 gets 3.3 V where VDDH allows it, else VDDH (0.9 V step at VDDH 3.0 V).
* Channel 7 sits at 0.1 V, so path B falls 1 V onto it while its tap leaves park.
vch0 s_ch0 0 0.1
vch1 s_ch1 0 1.1
vch2 s_ch2 0 0.6
vch3 s_ch3 0 0.6
vch4 s_ch4 0 0.6
vch5 s_ch5 0 0.6
vhv0 s_hv0 0 pwl(0 0 0.5u {min(3.3, vddh)})
vhv1 s_hv1 0 pwl(0 0 0.5u 0.3)

.control
set num_threads=1
save v(aout) v(aoutb) v(csn) v(xdut.xpath.bout) v(xdut.xpath.bout_b)
tran 20n 135u 0 200n

* each step from csn rising to the last exit from 0.1 % of the step about the final value
let settle_us = 0
let overshoot_mv = -1e9
let bout_overshoot_mv = -1e9
let step = 1
while step le 3
  let rise = step + 1
  let tcs = 1
  meas tran tcs when v(csn)=0.6 rise=$&rise
  let tend = tcs + 29e-6
  let tstart = tcs - 0.9e-6

  let path = 0
  while path le 1
    if path eq 0
      let out = v(aout)
      let bout = v(xdut.xpath.bout)
    else
      let out = v(aoutb)
      let bout = v(xdut.xpath.bout_b)
    end
    let final = 1e9
    let initial = -1e9
    meas tran final find out at=$&tend
    meas tran initial find out at=$&tstart
    let tol = 1e-3 * abs(final - initial)
    let band = (time le tcs) + (time gt tcs) * (time le tend) * (abs(out - final) - tol) - (time gt tend)
    let tlast = 1
    meas tran tlast when band=0 cross=LAST
    let step_us = (tlast - tcs) * 1e6
    let step_v = final - initial

    * overshoot past the final value in the direction of the step, at the pad and at bout
    let bout_final = 1e9
    meas tran bout_final find bout at=$&tend
    if step_v gt 0
      let peak = 1e9
      let bout_peak = 1e9
      meas tran peak max out from=$&tcs to=$&tend
      meas tran bout_peak max bout from=$&tcs to=$&tend
      let step_overshoot_mv = (peak - final) * 1e3
      let step_bout_mv = (bout_peak - bout_final) * 1e3
    else
      let peak = -1e9
      let bout_peak = -1e9
      meas tran peak min out from=$&tcs to=$&tend
      meas tran bout_peak min bout from=$&tcs to=$&tend
      let step_overshoot_mv = (final - peak) * 1e3
      let step_bout_mv = (bout_final - bout_peak) * 1e3
    end
    if path eq 0
      echo "settle_step $&step pad aout from_V $&initial to_V $&final us $&step_us overshoot_mv $&step_overshoot_mv bout_overshoot_mv $&step_bout_mv"
    else
      echo "settle_step $&step pad aoutb from_V $&initial to_V $&final us $&step_us overshoot_mv $&step_overshoot_mv bout_overshoot_mv $&step_bout_mv"
    end
    if step_us gt settle_us
      let settle_us = step_us
    end
    if step_v gt 0 & step_overshoot_mv gt overshoot_mv
      let overshoot_mv = step_overshoot_mv
    end
    if step_v gt 0 & step_bout_mv gt bout_overshoot_mv
      let bout_overshoot_mv = step_bout_mv
    end
    let path = path + 1
  end
  let step = step + 1
end
print settle_us overshoot_mv bout_overshoot_mv
.endc
.end
