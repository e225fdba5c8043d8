wake: lv peaks waking from sleep onto channels 6 and 7 on both paths with hv0 and hv1 at VDDH
.include $ROOT/spice/woodlark_tap.spice
.include $ROOT/benches/tester_rtl.inc

* The serial port runs as RTL in Icarus here, because the synthesised port's
* transistors took most of the run time. The ctrl bench keeps them.

.include $ROOT/build/vectors/wake.inc

vch0 s_ch0 0 0.6
vch1 s_ch1 0 0.6
vch2 s_ch2 0 0.6
vch3 s_ch3 0 0.6
vch4 s_ch4 0 0.6
vch5 s_ch5 0 0.6
vhv0 s_hv0 0 pwl(0 0 0.5u {vddh})
vhv1 s_hv1 0 pwl(0 0 0.5u {vddh})

.control
set num_threads=1
save v(xdut.xpath.att0) v(xdut.xpath.att1) v(aout) v(aoutb)
save v(xdut.xpath.bus) v(xdut.xpath.bout) v(xdut.xpath.guard)
save v(xdut.xpath.bus_b) v(xdut.xpath.bout_b) v(xdut.xpath.guard_b)
tran 20n 95u 0 200n

* a failed meas keeps these, which fail the row
let att0_peak_v = 1e3
let att1_peak_v = 1e3
let bus_peak_v = 1e3
let bout_peak_v = 1e3
let guard_peak_v = 1e3
let bus_b_peak_v = 1e3
let bout_b_peak_v = 1e3
let guard_b_peak_v = 1e3
meas tran att0_peak_v max v(xdut.xpath.att0)
meas tran att1_peak_v max v(xdut.xpath.att1)
meas tran bus_peak_v max v(xdut.xpath.bus)
meas tran bout_peak_v max v(xdut.xpath.bout)
meas tran guard_peak_v max v(xdut.xpath.guard)
meas tran bus_b_peak_v max v(xdut.xpath.bus_b)
meas tran bout_b_peak_v max v(xdut.xpath.bout_b)
meas tran guard_b_peak_v max v(xdut.xpath.guard_b)
let peaks = vector(8)
let peaks[0] = att0_peak_v
let peaks[1] = att1_peak_v
let peaks[2] = bus_peak_v
let peaks[3] = bout_peak_v
let peaks[4] = guard_peak_v
let peaks[5] = bus_b_peak_v
let peaks[6] = bout_b_peak_v
let peaks[7] = guard_b_peak_v
let lv_peak_v = vecmax(peaks)

* pads at the end of each wait, A on 6 and B on 7, then A on 7 and B on 6
meas tran aout_on6 find v(aout) at=44.9u
meas tran aoutb_on7 find v(aoutb) at=44.9u
meas tran aout_on7 find v(aout) at=94.9u
meas tran aoutb_on6 find v(aoutb) at=94.9u
print lv_peak_v aout_on6 aoutb_on7 aout_on7 aoutb_on6
.endc
.end
