shifter_edge: stress on the attenuator's lv inverter, en driven by the port's and2_1

* KLU, because the extracted coupling capacitors fill the default solver's factors
.option klu

* supplies from zero
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddh vddh 0 pwl(0 0 1u {vddh})
vvss vss 0 0

* hv channel behind its source impedance, tap loaded by a mux input and its wire
vchannel channel 0 pwl(0 0 1u 3.0)
rchannel channel hv 10k
ctap tap vss 300f

* make into the and2_1 through a kit inverter, as the port drives att_en; en rises
* at 2 us and 3 us and falls at 2.5 us and 3.5 us
vmake make_drive 0 pwl(0 0 1u {vdd} 2u {vdd} 2.0002u 0 2.5u 0 2.5002u {vdd} 3u {vdd} 3.0002u 0 3.5u 0 3.5002u {vdd})
rmake make_drive make_b 2k
xmake make make_b vdd vss sg13g2_inv_1
xgate en make vdd vdd vss sg13g2_and2_1
cen en vss 100f

xatt hv tap en vdd vddh vss tap_atten

* ordinary kit logic for scale: an inv_1 straight on an and2_1, from the same make
rreference make_drive reference_make_b 2k
xreference_make reference_make reference_make_b vdd vss sg13g2_inv_1
xreference_gate reference_en reference_make vdd vdd vss sg13g2_and2_1
xreference reference_out reference_en vdd vss sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(vddh) v(en) v(xatt.xls1.inb) v(reference_en) v(reference_out) v(xatt.enable_h)
* a 10 ps step limit read the inverter peaks within 0.2 mV of this 50 ps one
tran 2p 4u 0 50p

* every terminal pair of Minv_n and Minv_p (en, inb, VDD, VSS), and of the kit inverter
let inb = v(xatt.xls1.inb)
let en_vss = abs(v(en))
let inb_vss = abs(inb)
let en_vdd = abs(v(vdd) - v(en))
let inb_vdd = abs(v(vdd) - inb)
let en_inb = abs(v(en) - inb)
let reference_in_vss = abs(v(reference_en))
let reference_out_vss = abs(v(reference_out))
let reference_in_vdd = abs(v(vdd) - v(reference_en))
let reference_out_vdd = abs(v(vdd) - v(reference_out))
let reference_in_out = abs(v(reference_en) - v(reference_out))
meas tran vdd_peak max v(vdd) from=1.5u to=4u
meas tran en_vss_peak max en_vss from=1.5u to=4u
meas tran inb_vss_peak max inb_vss from=1.5u to=4u
meas tran en_vdd_peak max en_vdd from=1.5u to=4u
meas tran inb_vdd_peak max inb_vdd from=1.5u to=4u
meas tran en_inb_peak max en_inb from=1.5u to=4u
meas tran reference_in_vss_peak max reference_in_vss from=1.5u to=4u
meas tran reference_out_vss_peak max reference_out_vss from=1.5u to=4u
meas tran reference_in_vdd_peak max reference_in_vdd from=1.5u to=4u
meas tran reference_out_vdd_peak max reference_out_vdd from=1.5u to=4u
meas tran reference_in_out_peak max reference_in_out from=1.5u to=4u

let pairs = unitvec(6)
let pairs[0] = vdd_peak
let pairs[1] = en_vss_peak
let pairs[2] = inb_vss_peak
let pairs[3] = en_vdd_peak
let pairs[4] = inb_vdd_peak
let pairs[5] = en_inb_peak
let lv_stress_v = vecmax(pairs)
let reference_pairs = unitvec(6)
let reference_pairs[0] = vdd_peak
let reference_pairs[1] = reference_in_vss_peak
let reference_pairs[2] = reference_out_vss_peak
let reference_pairs[3] = reference_in_vdd_peak
let reference_pairs[4] = reference_out_vdd_peak
let reference_pairs[5] = reference_in_out_peak
let reference_stress_v = vecmax(reference_pairs)

* the bar is 1.32 V, or the kit inverter's own level where that is higher
let bar = unitvec(2)
let bar[0] = 1.32
let bar[1] = reference_stress_v
let bar_v = vecmax(bar)
let stress_ratio = lv_stress_v / bar_v

* a shifter that never followed en proves nothing, so it prints no figure
meas tran vddh_level find v(vddh) at=1.9u
meas tran enable_on find v(xatt.enable_h) at=2.45u
meas tran enable_off find v(xatt.enable_h) at=2.95u
if (enable_on > 0.9 * vddh_level) & (enable_off < 0.1 * vddh_level)
  print stress_ratio
else
  echo "the attenuator's shifter did not follow en"
end
print lv_stress_v
print reference_stress_v
print bar_v
.endc
.end
