active: test-mode current with both paths on, A on channel 6 and B on channel 7, sclk stopped
.include $ROOT/spice/woodlark_tap.spice
.include $ROOT/benches/tester_rtl.inc

* The serial port runs as RTL in Icarus here, because the synthesised port's
* transistors took most of the run time. The ctrl bench keeps them, with both
* paths' selects on transistor muxes.

.include $ROOT/build/vectors/active.inc

vch0 s_ch0 0 0.6
vch1 s_ch1 0 0.6
vch2 s_ch2 0 0.6
vch3 s_ch3 0 0.6
vch4 s_ch4 0 0.6
vch5 s_ch5 0 0.6
vhv0 s_hv0 0 pwl(0 0 0.5u {vddh})
* hv1 apart from hv0, so each pad shows it reads its own path's channel
vhv1 s_hv1 0 pwl(0 0 0.5u 1.5)

.control
set num_threads=1
save i(vvdd) i(vvddh) i(vhv0) i(vhv1) v(aout) v(aoutb) v(hv0) v(hv1)
tran 20n 55u 0 200n
meas tran ivdd avg i(vvdd) from=45u to=55u
meas tran ivddh avg i(vvddh) from=45u to=55u
meas tran ihv0 avg i(vhv0) from=45u to=55u
meas tran ihv1 avg i(vhv1) from=45u to=55u

* both pads on their channels, else the current is not that of test mode
let aout_level = -1
let aoutb_level = -1
let hv0_level = -1
let hv1_level = -1
meas tran aout_level avg v(aout) from=45u to=55u
meas tran aoutb_level avg v(aoutb) from=45u to=55u
meas tran hv0_level avg v(hv0) from=45u to=55u
meas tran hv1_level avg v(hv1) from=45u to=55u
let aout_error_mv = (aout_level - hv0_level / 3) * 1e3
let aoutb_error_mv = (aoutb_level - hv1_level / 3) * 1e3
print aout_error_mv aoutb_error_mv
if abs(aout_error_mv) > 15 | abs(aoutb_error_mv) > 15
  echo "error: a pad does not read its path's channel"
  quit 1
end

let test_current_ua = -(ivdd + ivddh) * 1e6
* the dividers draw from the measured nodes, not from a supply
let hv0_node_current_ua = -ihv0 * 1e6
let hv1_node_current_ua = -ihv1 * 1e6
print test_current_ua hv0_node_current_ua hv1_node_current_ua
.endc
.end
