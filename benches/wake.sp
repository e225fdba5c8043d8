wake: lv peaks waking from sleep straight onto channels 6 and 7 with hv0 and hv1 at VDDH
.include $ROOT/spice/woodlark_tap.spice
.include $ROOT/build/logic/tap_ctrl.spice
.include $ROOT/benches/tester.inc

.include $ROOT/build/vectors/wake.inc

vch0 s_ch0 0 0.6
vch1 s_ch1 0 0.6
vch2 s_ch2 0 0.6
vch3 s_ch3 0 0.6
vch4 s_ch4 0 0.6
vch5 s_ch5 0 0.6
vhv0 s_hv0 0 pwl(0 0 0.5u {vddh})
vhv1 s_hv1 0 pwl(0 0 0.5u {vddh})

caout aout 0 50p

.control
set num_threads=1
save v(xdut.xpath.att0) v(xdut.xpath.att1) v(xdut.xpath.bus) v(xdut.xpath.bout) v(xdut.xpath.guard) v(aout)
tran 20n 95u 0 200n

* a failed meas keeps these, which fail the row
let att0_peak_v = 1e3
let att1_peak_v = 1e3
let bus_peak_v = 1e3
let bout_peak_v = 1e3
let guard_peak_v = 1e3
meas tran att0_peak_v max v(xdut.xpath.att0)
meas tran att1_peak_v max v(xdut.xpath.att1)
meas tran bus_peak_v max v(xdut.xpath.bus)
meas tran bout_peak_v max v(xdut.xpath.bout)
meas tran guard_peak_v max v(xdut.xpath.guard)
let lv_peak_v = att0_peak_v
if att1_peak_v gt lv_peak_v
  let lv_peak_v = att1_peak_v
end
if bus_peak_v gt lv_peak_v
  let lv_peak_v = bus_peak_v
end
if bout_peak_v gt lv_peak_v
  let lv_peak_v = bout_peak_v
end
if guard_peak_v gt lv_peak_v
  let lv_peak_v = guard_peak_v
end
meas tran pad_on6 find v(aout) at=44.9u
meas tran pad_on7 find v(aout) at=94.9u
print lv_peak_v bout_peak_v guard_peak_v pad_on6 pad_on7
.endc
.end
