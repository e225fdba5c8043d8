woodlark-tap attenuator ratio at 3.0 V into the mux of path A, path B off

* supplies from zero
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddh vddh 0 pwl(0 0 10u {vddh})
vvss vss 0 0

* hv channel behind its source impedance, never above VDDH
vchannel channel 0 pwl(0 0 10u 3.0)
rchannel channel hv 10k

* enable and select from a VDD-domain gate
* a 10 ns edge, and with tap_guard's switch on sel6 a 0.5 us edge, stalled the step
* control at node hv in some mismatch draws (timestep too small); the ratio is read
* 130 us later, so the edge is 1 us
venable enable_drive 0 pwl(0 0 10u {vdd} 20u {vdd} 21u 0)
renable enable_drive enable_b 10k
xenable sel6 enable_b vdd vss sg13g2_inv_1

xatt hv tap sel6 vdd vddh vss tap_atten

* mux load with the other channels idle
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
xmux in0 in1 in2 in3 in4 in5 tap in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bus guard vdd vss tap_mux

* path B's mux with every gate idle; with path B off its guard stage holds guard_b at
* VSS, the largest leak from the tap
xmux_b in0 in1 in2 in3 in4 in5 tap in7 sel0 sel1 sel2 sel3 sel4 sel5 vss sel7 bus_b vss vdd vss tap_mux
cbus_b bus_b vss 200f

* the buffer and the guard of the idle gates, enabled with the channel
xls sel6 en_h en_hb vdd vddh vss tap_ls
xbias en_h en_hb ibias vddh vddh vss tap_bias
xbuf bus bout bout ibias en_h en_hb vddh vss tap_buf
xpad bout aout en_h en_hb vddh vss tap_pad
xguard bout guard guard sel6 sel7 sel6 en_hb ibias vdd vddh vss tap_guard
caout aout vss 50p

* wire loads as in tap_path
ctap tap vss 100f
cbus bus vss 200f
cbout bout vss 100f
cguard guard vss 100f
csel6 sel6 vss 100f

.control
set num_threads=1
save v(tap) v(hv) v(sel6)
tran 20n 160u 0 100n uic

* settled long after en, tap time constant is near 1 us
meas tran tap_settled avg v(tap) from=150u to=160u
meas tran hv_settled avg v(hv) from=150u to=160u
meas tran tap_early avg v(tap) from=110u to=120u
meas tran tap_peak max v(tap)

let ratio_error_pct = 100 * (3 * tap_settled / hv_settled - 1)
let settle_drift_pct = 100 * 3 * (tap_settled - tap_early) / hv_settled
let tap_peak_v = tap_peak
print ratio_error_pct settle_drift_pct tap_peak_v

.endc
.end
