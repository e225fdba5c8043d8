woodlark-tap level shifters with VDD absent and VDDH present
.include $ROOT/spice/woodlark_tap.spice

* case a, test mode until VDD is ramped away at 150 us
vvdd_a vdd_a 0 pwl(0 0 10u {vdd} 150u {vdd} 160u 0)
vvddh_a vddh_a 0 pwl(0 0 10u {vddh})

* case b, VDDH ramped over 1 ms with VDD at 0
vvdd_b vdd_b 0 0
vvddh_b vddh_b 0 pwl(0 0 1m {vddh})

* en and sel6 from VDD-domain gates, so they fall with VDD
venable_a enable_drive_a 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 60u 0 60.01u {vdd} 80u {vdd} 80.01u 0)
renable_a enable_drive_a enable_b_a 10k
xenable_a en_a enable_b_a vdd_a 0 sg13g2_inv_1
xselect_a sel6_a enable_b_a vdd_a 0 sg13g2_inv_1
xenable_b en_b enable_drive_b vdd_b 0 sg13g2_inv_1
xselect_b sel6_b enable_drive_b vdd_b 0 sg13g2_inv_1
renable_b enable_drive_b vdd_b 10k

* hv channels at VDDH, the highest tap
rhv0_a vddh_a hv0_a 10k
rhv1_a vddh_a hv1_a 10k
rhv0_b vddh_b hv0_b 10k
rhv1_b vddh_b hv1_b 10k

xpath_a vdd_a vddh_a 0 ch0_a ch1_a ch2_a ch3_a ch4_a ch5_a hv0_a hv1_a
+ sel0_a sel1_a sel2_a sel3_a sel4_a sel5_a sel6_a sel7_a en_a aout_a
+ sel0_a sel1_a sel2_a sel3_a sel4_a sel5_a sel6_a sel7_a en_a aoutb_a
+ sel6_a sel7_a en_a tap_path
xpath_b vdd_b vddh_b 0 ch0_b ch1_b ch2_b ch3_b ch4_b ch5_b hv0_b hv1_b
+ sel0_b sel1_b sel2_b sel3_b sel4_b sel5_b sel6_b sel7_b en_b aout_b
+ sel0_b sel1_b sel2_b sel3_b sel4_b sel5_b sel6_b sel7_b en_b aoutb_b
+ sel6_b sel7_b en_b tap_path

* idle channels and selects
rch0_a ch0_a 0 10k
rch1_a ch1_a 0 10k
rch2_a ch2_a 0 10k
rch3_a ch3_a 0 10k
rch4_a ch4_a 0 10k
rch5_a ch5_a 0 10k
rsel0_a sel0_a 0 10k
rsel1_a sel1_a 0 10k
rsel2_a sel2_a 0 10k
rsel3_a sel3_a 0 10k
rsel4_a sel4_a 0 10k
rsel5_a sel5_a 0 10k
rsel7_a sel7_a 0 10k
rch0_b ch0_b 0 10k
rch1_b ch1_b 0 10k
rch2_b ch2_b 0 10k
rch3_b ch3_b 0 10k
rch4_b ch4_b 0 10k
rch5_b ch5_b 0 10k
rsel0_b sel0_b 0 10k
rsel1_b sel1_b 0 10k
rsel2_b sel2_b 0 10k
rsel3_b sel3_b 0 10k
rsel4_b sel4_b 0 10k
rsel5_b sel5_b 0 10k
rsel7_b sel7_b 0 10k

* tester load
caout_a aout_a 0 50p
caout_b aout_b 0 50p
caoutb_a aoutb_a 0 50p
caoutb_b aoutb_b 0 50p

* With VDD gone, the default truncation error limit stalled at slow_vdd_low (node
* enable_b_a at 183 us), so the step control is held tighter.
.option trtol=1

.control
set num_threads=1
save v(vdd_a) v(vddh_a) v(vddh_b) v(en_a) v(sel6_a)
+ v(xpath_a.en_h) v(xpath_a.en_hb) v(xpath_a.xatt0.enable_h) v(xpath_a.xatt0.enable_hb)
+ v(xpath_a.xatt1.enable_h) v(xpath_a.xatt1.enable_hb)
+ v(xpath_b.en_h) v(xpath_b.en_hb) v(xpath_b.xatt0.enable_h) v(xpath_b.xatt0.enable_hb)
+ v(xpath_b.xatt1.enable_h) v(xpath_b.xatt1.enable_hb)
+ v(xpath_a.ena_h) v(xpath_a.ena_hb) v(xpath_a.enb_h) v(xpath_a.enb_hb)
+ v(xpath_b.ena_h) v(xpath_b.ena_hb) v(xpath_b.enb_h) v(xpath_b.enb_hb)
+ v(xpath_a.att0) v(xpath_a.att1) v(xpath_b.att0) v(xpath_b.att1)
tran 10n 1.2m 0 1u uic

* switching delays in case a
meas tran vdd_level find v(vdd_a) at=30u
meas tran vddh_level find v(vddh_a) at=30u
let vdd_half = vdd_level / 2
let vddh_half = vddh_level / 2
meas tran en_rise when v(en_a)=vdd_half rise=1
meas tran en_fall when v(en_a)=vdd_half fall=1
meas tran path_rise when v(xpath_a.en_h)=vddh_half rise=1
meas tran path_fall when v(xpath_a.en_h)=vddh_half fall=1
meas tran sel_rise when v(sel6_a)=vdd_half rise=1
meas tran sel_fall when v(sel6_a)=vdd_half fall=1
meas tran atten_rise when v(xpath_a.xatt0.enable_h)=vddh_half rise=1
meas tran atten_fall when v(xpath_a.xatt0.enable_h)=vddh_half fall=1
let path_rise_ns = 1e9 * (path_rise - en_rise)
let path_fall_ns = 1e9 * (path_fall - en_fall)
let atten_rise_ns = 1e9 * (atten_rise - sel_rise)
let atten_fall_ns = 1e9 * (atten_fall - sel_fall)
* an entry left unset by a failed measure reads as a failure
let delay_ns = 1e6 * unitvec(4)
let delay_ns[0] = path_rise_ns
let delay_ns[1] = path_fall_ns
let delay_ns[2] = atten_rise_ns
let delay_ns[3] = atten_fall_ns
let shifter_delay_ns = vecmax(delay_ns)

* every shifter at the end of both cases
meas tran vddh_end_a find v(vddh_a) at=1.2m
meas tran vddh_end_b find v(vddh_b) at=1.2m
meas tran path_out_a find v(xpath_a.en_h) at=1.2m
meas tran path_outb_a find v(xpath_a.en_hb) at=1.2m
meas tran att0_out_a find v(xpath_a.xatt0.enable_h) at=1.2m
meas tran att0_outb_a find v(xpath_a.xatt0.enable_hb) at=1.2m
meas tran att1_out_a find v(xpath_a.xatt1.enable_h) at=1.2m
meas tran att1_outb_a find v(xpath_a.xatt1.enable_hb) at=1.2m
meas tran path_out_b find v(xpath_b.en_h) at=1.2m
meas tran path_outb_b find v(xpath_b.en_hb) at=1.2m
meas tran att0_out_b find v(xpath_b.xatt0.enable_h) at=1.2m
meas tran att0_outb_b find v(xpath_b.xatt0.enable_hb) at=1.2m
meas tran att1_out_b find v(xpath_b.xatt1.enable_h) at=1.2m
meas tran att1_outb_b find v(xpath_b.xatt1.enable_hb) at=1.2m
meas tran patha_out_a find v(xpath_a.ena_h) at=1.2m
meas tran patha_outb_a find v(xpath_a.ena_hb) at=1.2m
meas tran pathb_out_a find v(xpath_a.enb_h) at=1.2m
meas tran pathb_outb_a find v(xpath_a.enb_hb) at=1.2m
meas tran patha_out_b find v(xpath_b.ena_h) at=1.2m
meas tran patha_outb_b find v(xpath_b.ena_hb) at=1.2m
meas tran pathb_out_b find v(xpath_b.enb_h) at=1.2m
meas tran pathb_outb_b find v(xpath_b.enb_hb) at=1.2m
let wrong = 1e3 * unitvec(20)
let wrong[0] = path_out_a
let wrong[1] = vddh_end_a - path_outb_a
let wrong[2] = att0_out_a
let wrong[3] = vddh_end_a - att0_outb_a
let wrong[4] = att1_out_a
let wrong[5] = vddh_end_a - att1_outb_a
let wrong[6] = path_out_b
let wrong[7] = vddh_end_b - path_outb_b
let wrong[8] = att0_out_b
let wrong[9] = vddh_end_b - att0_outb_b
let wrong[10] = att1_out_b
let wrong[11] = vddh_end_b - att1_outb_b
let wrong[12] = patha_out_a
let wrong[13] = vddh_end_a - patha_outb_a
let wrong[14] = pathb_out_a
let wrong[15] = vddh_end_a - pathb_outb_a
let wrong[16] = patha_out_b
let wrong[17] = vddh_end_b - patha_outb_b
let wrong[18] = pathb_out_b
let wrong[19] = vddh_end_b - pathb_outb_b
let wrong_state_v = vecmax(wrong)

* time from VDD gone to the off state in case a
meas tran path_off when v(xpath_a.en_h)=vddh_half fall=last
meas tran att0_off when v(xpath_a.xatt0.enable_h)=vddh_half fall=last
let release = 1e3 * unitvec(2)
let release[0] = path_off
let release[1] = att0_off
let release_us = 1e6 * (vecmax(release) - 160e-6)

* taps through both cases
meas tran tap0_peak_a max v(xpath_a.att0)
meas tran tap1_peak_a max v(xpath_a.att1)
meas tran tap0_peak_b max v(xpath_b.att0)
meas tran tap1_peak_b max v(xpath_b.att1)
let taps = 1e3 * unitvec(4)
let taps[0] = tap0_peak_a
let taps[1] = tap1_peak_a
let taps[2] = tap0_peak_b
let taps[3] = tap1_peak_b
let tap_peak_v = vecmax(taps)

* a case a that never reached test mode proves nothing, so it prints no figure
meas tran path_on_a find v(xpath_a.en_h) at=149u
meas tran att0_on_a find v(xpath_a.xatt0.enable_h) at=149u
if (path_on_a > vddh_half) & (att0_on_a > vddh_half)
  print wrong_state_v
else
  echo "case a never reached test mode"
end
print shifter_delay_ns
print path_rise_ns
print path_fall_ns
print atten_rise_ns
print atten_fall_ns
print release_us
print tap_peak_v
.endc
.end
