tap_high: channel 7 selected with hv1 at VDDH, so the tap sits above VDD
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

* enable and select at 20 us
ven en_source 0 pwl(0 0 20u 0 20.01u {vdd})
ren en_source en 1k
vsel7 sel7_source 0 pwl(0 0 20u 0 20.01u {vdd})
rsel7 sel7_source sel7 1k
vsel_off sel_off 0 0
rsel0 sel_off sel0 1k
rsel1 sel_off sel1 1k
rsel2 sel_off sel2 1k
rsel3 sel_off sel3 1k
rsel4 sel_off sel4 1k
rsel5 sel_off sel5 1k
rsel6 sel_off sel6 1k

xpath vdd vddh 0 ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en aout tap_path
caout aout 0 50p

.control
set num_threads=1
save v(aout) v(hv1) v(xpath.att1) v(xpath.att0) v(xpath.bus) v(vdd)
tran 20n 80u

let tap_v = -1
let hv1_v = -1
let bus_v = -1
let aout_v = -1
let vdd_v = -1
meas tran tap_v avg v(xpath.att1) from=75u to=80u
meas tran hv1_v avg v(hv1) from=75u to=80u
meas tran bus_v avg v(xpath.bus) from=75u to=80u
meas tran aout_v avg v(aout) from=75u to=80u
meas tran vdd_v avg v(vdd) from=75u to=80u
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

let tap_above_vdd_mv = (tap_v - vdd_v) * 1e3
let ratio_high_pct = 100 * (3 * tap_v / hv1_v - 1)
let mux_drop_mv = (tap_v - bus_v) * 1e3
let aout_error_mv = (aout_v - hv1_v / 3) * 1e3
let idle_tap_peak = 0
meas tran idle_tap_peak max v(xpath.att0) from=20u to=80u
let idle_tap_peak_v = idle_tap_peak
print tap_above_vdd_mv ratio_high_pct mux_drop_mv aout_error_mv idle_tap_peak_v
.endc
.end
