active: test-mode current with both paths on, A on channel 6 and B on channel 7, sclk stopped
.include $ROOT/spice/woodlark_tap.spice
.include $ROOT/build/logic/tap_ctrl.spice
.include $ROOT/benches/tester.inc

.include $ROOT/build/vectors/active.inc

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
save i(vvdd) i(vvddh) i(vvddd) i(vhv0) i(vhv1)
tran 20n 55u 0 200n
meas tran ivdd avg i(vvdd) from=45u to=55u
meas tran ivddh avg i(vvddh) from=45u to=55u
meas tran ivddd avg i(vvddd) from=45u to=55u
meas tran ihv0 avg i(vhv0) from=45u to=55u
meas tran ihv1 avg i(vhv1) from=45u to=55u
let test_current_ua = -(ivdd + ivddh) * 1e6
let logic_current_ua = -ivddd * 1e6
* the dividers draw from the measured nodes, not from a supply
let hv0_node_current_ua = -ihv0 * 1e6
let hv1_node_current_ua = -ihv1 * 1e6
print test_current_ua logic_current_ua hv0_node_current_ua hv1_node_current_ua
.endc
.end
