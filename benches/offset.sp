offset: offset of both paths and of their difference on direct channel 0
.include $ROOT/spice/woodlark_tap.spice

* supplies ramp from 0
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddh vddh 0 pwl(0 0 10u {vddh})

* channel 0 steps 0.7 V, 0.1 V, VDD after the wake-up wait
vch0 ch0_source 0 pwl(0 0 10u 0.7 30u 0.7 30.1u 0.1 50u 0.1 50.1u {vdd})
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

* enable and select at 12 us, 18 us before the first reading
ven en_source 0 pwl(0 0 12u 0 12.01u {vdd})
ren en_source en 1k
vsel0 sel0_source 0 pwl(0 0 12u 0 12.01u {vdd})
rsel0 sel0_source sel0 1k
vsel_off sel_off 0 0
rsel1 sel_off sel1 1k
rsel2 sel_off sel2 1k
rsel3 sel_off sel3 1k
rsel4 sel_off sel4 1k
rsel5 sel_off sel5 1k
rsel6 sel_off sel6 1k
rsel7 sel_off sel7 1k

* both paths on channel 0, as for the zero reading
xpath vdd vddh 0 ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en aout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en aoutb
+ sel6 sel7 en tap_path
caout aout 0 50p
caoutb aoutb 0 50p

.control
set num_threads=1
save v(aout) v(aoutb) v(ch0) v(xpath.guard) v(xpath.guard_b) v(xpath.ibias) v(xpath.ibias_b) v(vddh)
tran 20n 70u

* levels are read over the last microsecond of each step
let aout_mid = -1
let ch0_mid = -1
let aout_low = -1
let ch0_low = -1
let aout_high = -1
let ch0_high = -1
let aoutb_mid = -1
let aoutb_low = -1
let aoutb_high = -1
let guard_high = 1e3
let guard_high_b = 1e3
meas tran aout_mid avg v(aout) from=29u to=30u
meas tran ch0_mid avg v(ch0) from=29u to=30u
meas tran aout_low avg v(aout) from=49u to=50u
meas tran ch0_low avg v(ch0) from=49u to=50u
meas tran aout_high avg v(aout) from=69u to=70u
meas tran ch0_high avg v(ch0) from=69u to=70u
meas tran aoutb_mid avg v(aoutb) from=29u to=30u
meas tran aoutb_low avg v(aoutb) from=49u to=50u
meas tran aoutb_high avg v(aoutb) from=69u to=70u
meas tran guard_high avg v(xpath.guard) from=69u to=70u
meas tran guard_high_b avg v(xpath.guard_b) from=69u to=70u

let levels = vector(9)
let levels[0] = aout_mid
let levels[1] = ch0_mid
let levels[2] = aout_low
let levels[3] = ch0_low
let levels[4] = aout_high
let levels[5] = ch0_high
let levels[6] = aoutb_mid
let levels[7] = aoutb_low
let levels[8] = aoutb_high
if vecmin(levels) < 0
  echo "error: a level was not measured"
  quit 1
end

* each buffer's mirror gate sits at VDDH while its bias leg is off
let headroom = v(vddh) - v(xpath.ibias)
let headroom_b = v(vddh) - v(xpath.ibias_b)
let bias_headroom = -1
let bias_headroom_b = -1
meas tran bias_headroom min headroom from=25u to=70u
meas tran bias_headroom_b min headroom_b from=25u to=70u
if bias_headroom < 0.5 | bias_headroom_b < 0.5
  echo "error: the bias is not running in test mode"
  quit 1
end

let offset_mv = (aout_mid - ch0_mid) * 1e3
let offset_low_mv = (aout_low - ch0_low) * 1e3
let offset_high_mv = (aout_high - ch0_high) * 1e3
let offset_b_mv = (aoutb_mid - ch0_mid) * 1e3
let offset_low_b_mv = (aoutb_low - ch0_low) * 1e3
let offset_high_b_mv = (aoutb_high - ch0_high) * 1e3
let diff_offset_mv = (aout_mid - aoutb_mid) * 1e3
let diff_offset_low_mv = (aout_low - aoutb_low) * 1e3
let diff_offset_high_mv = (aout_high - aoutb_high) * 1e3
let guard_high_v = guard_high
if guard_high_b gt guard_high_v
  let guard_high_v = guard_high_b
end
print offset_mv offset_low_mv offset_high_mv offset_b_mv offset_low_b_mv offset_high_b_mv
print diff_offset_mv diff_offset_low_mv diff_offset_high_mv guard_high_v
.endc
.end
