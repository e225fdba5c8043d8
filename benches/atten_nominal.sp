atten_nominal: ratio of the drawn attenuator alone into one mux input, no mismatch
.include $ROOT/build/cells/tap_mux.spice

* supplies from zero
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddh vddh 0 pwl(0 0 10u {vddh})
vvss vss 0 0

* hv channel behind its source impedance
vchannel channel 0 pwl(0 0 10u 3.0)
rchannel channel hv 10k

* enable and select from a VDD-domain gate
venable enable_drive 0 pwl(0 0 10u {vdd} 20u {vdd} 20.5u 0)
renable enable_drive enable_b 10k
xenable sel6 enable_b vdd vss sg13g2_inv_1

xatt hv tap sel6 vdd vddh vss tap_atten

* one selected mux input with the guard of the idle gates tied to bus. In the path guard
* is bout while an attenuator is selected, so the idle gates' leakage, drawn here from
* the tap, comes from the buffer there.
rin0 in0 vss 10k
rin1 in1 vss 10k
rin2 in2 vss 10k
rin3 in3 vss 10k
rin4 in4 vss 10k
rin5 in5 vss 10k
rin7 in7 vss 10k
rsel0 sel0 vss 10k
rsel1 sel1 vss 10k
rsel2 sel2 vss 10k
rsel3 sel3 vss 10k
rsel4 sel4 vss 10k
rsel5 sel5 vss 10k
rsel7 sel7 vss 10k
xmux in0 in1 in2 in3 in4 in5 tap in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bus bus vdd vss tap_mux
cbus bus vss 200f

.control
set num_threads=1
save v(tap) v(hv)
tran 20n 160u 0 100n uic

meas tran tap_settled avg v(tap) from=150u to=160u
meas tran hv_settled avg v(hv) from=150u to=160u
let ratio_error_pct = 100 * (3 * tap_settled / hv_settled - 1)
print ratio_error_pct

.endc
.end
