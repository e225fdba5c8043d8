overshoot: buffer output peak on a rising step of direct channel 0 from 0.1 V to VDD
.include $ROOT/spice/woodlark_tap.spice

* supplies ramp from 0
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddh vddh 0 pwl(0 0 10u {vddh})

* channel 0 rises to VDD in 10 ns once the path has settled at 0.1 V
vch0 ch0_source 0 pwl(0 0 10u 0.1 40u 0.1 40.01u {vdd})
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

* enable and select at 20 us
ven en_source 0 pwl(0 0 20u 0 20.01u {vdd})
ren en_source en 1k
vsel0 sel0_source 0 pwl(0 0 20u 0 20.01u {vdd})
rsel0 sel0_source sel0 1k
vsel_off sel_off 0 0
rsel1 sel_off sel1 1k
rsel2 sel_off sel2 1k
rsel3 sel_off sel3 1k
rsel4 sel_off sel4 1k
rsel5 sel_off sel5 1k
rsel6 sel_off sel6 1k
rsel7 sel_off sel7 1k

xpath vdd vddh 0 ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en aout tap_path
caout aout 0 {cload}

.control
set num_threads=1
save v(xpath.bout) v(ch0) v(aout) v(vddh) v(xpath.ibias)
tran 5n 70u 0 20n

* bias running before the step
let headroom = v(vddh) - v(xpath.ibias)
let bias_headroom = -1
meas tran bias_headroom min headroom from=30u to=70u
if bias_headroom < 0.5
  echo "error: the bias is not running in test mode"
  quit 1
end

* a failed meas keeps these, which fail the row
let bout_start = -1
let bout_peak = 1e3
let bout_final = -1
let ch0_final = -1
meas tran bout_start avg v(xpath.bout) from=39u to=40u
meas tran bout_peak max v(xpath.bout) from=40u to=70u
meas tran bout_final avg v(xpath.bout) from=69u to=70u
meas tran ch0_final avg v(ch0) from=69u to=70u

* the step must have started at 0.1 V and ended at the channel level
if abs(bout_start - 0.1) > 0.02 | abs(bout_final - ch0_final) > 0.02
  echo "error: the buffer output did not follow the step"
  quit 1
end

let bout_peak_v = bout_peak
let overshoot_mv = (bout_peak - bout_final) * 1e3
let bout_final_v = bout_final
print bout_peak_v overshoot_mv bout_final_v
.endc
.end
