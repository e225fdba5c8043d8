scan: power-up from sleep, then channels 0 to 7 read at both pads
.include $ROOT/spice/woodlark_tap.spice
.include $ROOT/benches/tester_rtl.inc

* The serial port runs as RTL in Icarus here, because the synthesised port's
* transistors took most of the run time at every corner. The ctrl bench keeps them,
* with both paths' selects on transistor muxes.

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

.control
set num_threads=1
save v(aout) v(aoutb) v(xdut.xpath.att0) v(xdut.xpath.att1) v(xdut.xpath.bus) v(xdut.xpath.bus_b)
save v(s_ch0) v(s_ch1) v(s_ch2) v(s_ch3) v(s_ch4) v(s_ch5) v(s_hv0) v(s_hv1)
tran 20n 186u 0 200n

* Frame k puts A on channel k and B on channel k + 4 modulo 8, and each reading
* is taken at the end of its wait, 40 us after waking and 20 us after each change.
* A failed meas keeps its old value, so each reading starts from a value that fails.
let channels_ok = 0
let k = 0
echo "scan_table channel pad node_V expected_V pad_V error_mV"
while k < 8
  let both_ok = 1
  let path = 0
  while path le 1
    let frame = k + path * (4 - 8 * (k ge 4))
    let at = 44.9e-6 + 20e-6 * frame
    let reading = 1e9
    let node = -1e9
    if path eq 0
      set pad = aout
    else
      set pad = aoutb
    end
    meas tran reading find v($pad) at=$&at
    if k < 6
      meas tran node find v(s_ch$&k) at=$&at
      let expected = node
    else
      let j = k - 6
      meas tran node find v(s_hv$&j) at=$&at
      let expected = node / 3
    end
    let error_mv = (reading - expected) * 1000
    if abs(error_mv) gt 15
      let both_ok = 0
    end
    echo "scan_table $&k $pad $&node $&expected $&reading $&error_mv"
    let path = path + 1
  end
  let channels_ok = channels_ok + both_ok
  let k = k + 1
end
print channels_ok

meas tran att0_peak_v max v(xdut.xpath.att0)
meas tran att1_peak_v max v(xdut.xpath.att1)
meas tran bus_peak_v max v(xdut.xpath.bus)
meas tran bus_b_peak_v max v(xdut.xpath.bus_b)
.endc
.end
