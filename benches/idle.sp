idle: sleep current from VDD and VDDH with both paths asleep, test port apart
.include $ROOT/spice/woodlark_tap.spice
.include $ROOT/benches/tester_rtl.inc

* The serial port runs as RTL in Icarus here, because the synthesised port's
* transistors took most of the run time. The ctrl bench keeps them, with both
* paths' selects on transistor muxes.

.include $ROOT/build/vectors/idle.inc

* hv nodes at VDDH and direct nodes at VDD, the worst leakage
vch0 s_ch0 0 pwl(0 0 0.5u {vdd})
vch1 s_ch1 0 pwl(0 0 0.5u {vdd})
vch2 s_ch2 0 pwl(0 0 0.5u {vdd})
vch3 s_ch3 0 pwl(0 0 0.5u {vdd})
vch4 s_ch4 0 pwl(0 0 0.5u {vdd})
vch5 s_ch5 0 pwl(0 0 0.5u {vdd})
vhv0 s_hv0 0 pwl(0 0 0.5u {vddh})
vhv1 s_hv1 0 pwl(0 0 0.5u {vddh})

* tester holds both pads at 0 V
vpad aout 0 0
vpadb aoutb 0 0

.control
set num_threads=1
save i(vvdd) i(vvddh)
tran 20n 60u 0 200n
meas tran ivdd avg i(vvdd) from=40u to=60u
meas tran ivddh avg i(vvddh) from=40u to=60u
let off_current_na = -(ivdd + ivddh) * 1e9
let vdd_current_na = -ivdd * 1e9
let vddh_current_na = -ivddh * 1e9
print off_current_na vdd_current_na vddh_current_na
.endc
.end
