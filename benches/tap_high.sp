tap_high: channel 7 selected with hv1 at VDDH, so the tap sits above VDD, on each path alone
.include $ROOT/spice/woodlark_tap.spice

* supplies ramp from 0
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddh vddh 0 pwl(0 0 10u {vddh})

* both hv channels at VDDH, the idle one parked
vhv1 hv1_source 0 pwl(0 0 10u {vddh})
rhv1 hv1_source hv1 10k
vhv0 hv0_source 0 pwl(0 0 10u {vddh})
rhv0 hv0_source hv0 10k

* idle direct channels low, where their gates leak most from bus
vch ch_source 0 pwl(0 0 10u 0.1)
rch0 ch_source ch0 10k
rch1 ch_source ch1 10k
rch2 ch_source ch2 10k
rch3 ch_source ch3 10k
rch4 ch_source ch4 10k
rch5 ch_source ch5 10k

* enable and select at 20 us, on path A or on path B; the other path is off, since its
* idle gate then holds its middle node at VSS, the largest leak from the tap
.param on_b=0
ven en_source 0 pwl(0 0 20u 0 20.01u {vdd})
ren en_source en 1k
vena ena_source 0 pwl(0 0 20u 0 20.01u {(1 - on_b) * vdd})
rena ena_source ena 1k
venb enb_source 0 pwl(0 0 20u 0 20.01u {on_b * vdd})
renb enb_source enb 1k
vsel7 sel7_source 0 pwl(0 0 20u 0 20.01u {(1 - on_b) * vdd})
rsel7 sel7_source sel7 1k
vselb7 selb7_source 0 pwl(0 0 20u 0 20.01u {on_b * vdd})
rselb7 selb7_source selb7 1k
vsel_off sel_off 0 0
rsel0 sel_off sel0 1k
rsel1 sel_off sel1 1k
rsel2 sel_off sel2 1k
rsel3 sel_off sel3 1k
rsel4 sel_off sel4 1k
rsel5 sel_off sel5 1k
rsel6 sel_off sel6 1k

xpath vdd vddh 0 ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ena aout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 selb7 enb aoutb
+ sel6 en en tap_path
caout aout 0 50p
caoutb aoutb 0 50p

.control
set num_threads=1
save v(aout) v(aoutb) v(hv1) v(xpath.att1) v(xpath.att0) v(xpath.bus) v(xpath.bus_b) v(vdd)
setplot const
let case_ratio_pct = vector(2)
let case_error_mv = vector(2)
let case_drop_mv = vector(2)
let case_above_mv = vector(2)
let case_idle_peak = vector(2)

let k = 0
while k < 2
  alterparam on_b = $&k
  reset
  tran 20n 80u

  let tap_v = -1
  let hv1_v = -1
  let bus_v = -1
  let aout_v = -1
  let vdd_v = -1
  meas tran tap_v avg v(xpath.att1) from=75u to=80u
  meas tran hv1_v avg v(hv1) from=75u to=80u
  meas tran vdd_v avg v(vdd) from=75u to=80u
  if k eq 0
    meas tran bus_v avg v(xpath.bus) from=75u to=80u
    meas tran aout_v avg v(aout) from=75u to=80u
  else
    meas tran bus_v avg v(xpath.bus_b) from=75u to=80u
    meas tran aout_v avg v(aoutb) from=75u to=80u
  end
  let levels = vector(5)
  let levels[0] = tap_v
  let levels[1] = hv1_v
  let levels[2] = bus_v
  let levels[3] = aout_v
  let levels[4] = vdd_v
  if vecmin(levels) < 0
    echo "error: a level was not measured"
    quit 1
  end
  let idle_tap_peak = 1e3
  meas tran idle_tap_peak max v(xpath.att0) from=20u to=80u

  let const.case_ratio_pct[k] = 100 * (3 * tap_v / hv1_v - 1)
  let const.case_error_mv[k] = (aout_v - hv1_v / 3) * 1e3
  let const.case_drop_mv[k] = (tap_v - bus_v) * 1e3
  let const.case_above_mv[k] = (tap_v - vdd_v) * 1e3
  let const.case_idle_peak[k] = idle_tap_peak
  let k = k + 1
end

* the path whose tap error is larger in size, with its sign
setplot const
let worst = 0
if abs(case_ratio_pct[1]) > abs(case_ratio_pct[0])
  let worst = 1
end
let ratio_high_pct = case_ratio_pct[worst]
let worst_path_b = worst
let ratio_high_a_pct = case_ratio_pct[0]
let ratio_high_b_pct = case_ratio_pct[1]
let tap_above_vdd_mv = vecmin(case_above_mv)
let mux_drop_mv = vecmax(case_drop_mv)
let aout_error_mv = case_error_mv[0]
let aoutb_error_mv = case_error_mv[1]
let idle_tap_peak_v = vecmax(case_idle_peak)
print ratio_high_pct worst_path_b ratio_high_a_pct ratio_high_b_pct
print tap_above_vdd_mv mux_drop_mv aout_error_mv aoutb_error_mv idle_tap_peak_v
.endc
.end
