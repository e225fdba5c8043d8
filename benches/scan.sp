scan: power-up from sleep, then channels 0 to 7 read at the pad
.include $ROOT/spice/woodlark_tap.spice
.include $ROOT/build/logic/tap_ctrl.spice
.include $ROOT/benches/tester.inc

* The frames take nearly all of this run. A truncation error limit of 3, as on
* the ctrl bench, takes about a quarter fewer solver iterations on them than
* the tester's trtol=1, and still runs through at every corner. The default
* limit stalls on an sclk edge (timestep too small).
.option trtol=3

.include $ROOT/build/vectors/scan.inc

* hv nodes rise with VDDH
* expected pad levels differ by at least 100 mV
vch0 s_ch0 0 0.10
vch1 s_ch1 0 0.30
vch2 s_ch2 0 0.50
vch3 s_ch3 0 0.70
vch4 s_ch4 0 0.90
vch5 s_ch5 0 1.05
vhv0 s_hv0 0 pwl(0 0 0.5u 1.20)
vhv1 s_hv1 0 pwl(0 0 0.5u 2.40)

* tester load
caout aout 0 50p

.control
set num_threads=1
save v(aout) v(xdut.xpath.att0) v(xdut.xpath.att1) v(xdut.xpath.bus)
save v(s_ch0) v(s_ch1) v(s_ch2) v(s_ch3) v(s_ch4) v(s_ch5) v(s_hv0) v(s_hv1)
tran 20n 186u 0 200n

* readings at the end of each wait: 40 us after waking, 20 us after each change
* a failed meas keeps its old value, so each reading starts from a value that fails
let channels_ok = 0
let k = 0
echo "scan_table channel node_V expected_V pad_V error_mV"
while k < 8
  let at = 44.9e-6 + 20e-6 * k
  let pad = 1e9
  let node = -1e9
  meas tran pad find v(aout) at=$&at
  if k < 6
    meas tran node find v(s_ch$&k) at=$&at
    let expected = node
  else
    let j = k - 6
    meas tran node find v(s_hv$&j) at=$&at
    let expected = node / 3
  end
  let error_mv = (pad - expected) * 1000
  if abs(error_mv) le 15
    let channels_ok = channels_ok + 1
  end
  echo "scan_table $&k $&node $&expected $&pad $&error_mv"
  let k = k + 1
end
print channels_ok

meas tran att0_peak_v max v(xdut.xpath.att0)
meas tran att1_peak_v max v(xdut.xpath.att1)
meas tran bus_peak_v max v(xdut.xpath.bus)
.endc
.end
