guard_loop: tap_guard loop gain of both paths broken at inn, loaded by the mux in a break and with one gate selected

* level of in and channel 0, and whether channel 0 is selected; the control block
* steps them through every case
.param at_vdd=0 fixed=0.1 select=0
.param level={at_vdd > 0.5 ? vdd : fixed}

* supplies and enable
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
ven en_source 0 {vdd}
ren en_source en 1k
xls en en_h en_hb vdd vddh 0 tap_ls
xbias en_h en_hb ibias ibias_b vddh 0 tap_bias

* in is held at the level, as bout holds it, so that the slower loop through the hold
* chain, bus and the buffer stays open
vin in 0 {level}
xguard in inn guard sel6 sel7 en en_hb ibias vdd vddh 0 tap_guard
vbreak guard inn dc 0 ac 1
xguard_b in inn_b guard_b sel6 sel7 en en_hb ibias_b vdd vddh 0 tap_guard
vbreak_b guard_b inn_b dc 0 ac 0

* channel 0 at the level, selected or not; the other inputs idle
vch0 ch0_source 0 {level}
rch0 ch0_source in0 10k
vidle idle_source 0 0.6
rin1 idle_source in1 10k
rin2 idle_source in2 10k
rin3 idle_source in3 10k
rin4 idle_source in4 10k
rin5 idle_source in5 10k
rin6 in6 0 10k
rin7 in7 0 10k
vsel0 sel0_source 0 {select * vdd}
rsel0 sel0_source sel0 1k
vsel_off sel_off 0 0
rsel1 sel_off sel1 1k
rsel2 sel_off sel2 1k
rsel3 sel_off sel3 1k
rsel4 sel_off sel4 1k
rsel5 sel_off sel5 1k
rsel6 sel_off sel6 1k
rsel7 sel_off sel7 1k
xmux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bus guard vdd 0 tap_mux
xmux_b in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bus_b guard_b vdd 0 tap_mux

* bus into the buffer and pad, which here load bus only
xbuf bus bout bout ibias en_h en_hb vddh 0 tap_buf
xpad bout aout en_h en_hb vddh 0 tap_pad
caout aout 0 50p
xbuf_b bus_b bout_b bout_b ibias_b en_h en_hb vddh 0 tap_buf
xpad_b bout_b aoutb en_h en_hb vddh 0 tap_pad
caoutb aoutb 0 50p

* wire loads as in tap_path
cbus bus 0 200f
cbout bout 0 100f
cguard guard 0 100f
cibias ibias 0 100f
cbus_b bus_b 0 200f
cbout_b bout_b 0 100f
cguard_b guard_b 0 100f
cibias_b ibias_b 0 100f
cenh en_h 0 100f
cenhb en_hb 0 100f

.control
set num_threads=1

* cases: 0.1 V, 0.7 V and VDD, each in a break and with channel 0 selected; both paths
* meet each case together, and each loop is excited on its own
setplot const
let case_at_vdd = vector(6)
let case_at_vdd[4] = 1
let case_at_vdd[5] = 1
let case_fixed = vector(6)
let case_fixed[0] = 0.1
let case_fixed[1] = 0.1
let case_fixed[2] = 0.7
let case_fixed[3] = 0.7
let case_select = vector(6)
let case_select[1] = 1
let case_select[3] = 1
let case_select[5] = 1
let case_level = vector(12)
let case_gap_mv = vector(12)
let case_dc_db = vector(12)
let case_fu_khz = vector(12)
let case_margin = vector(12)

let k = 0
while k < 6
  let at_vdd_now = case_at_vdd[k]
  let fixed_now = case_fixed[k]
  let select_now = case_select[k]
  alterparam at_vdd = $&at_vdd_now
  alterparam fixed = $&fixed_now
  alterparam select = $&select_now
  reset

  * operating point: each guard in its loop below its input
  op
  let const.case_level[2 * k] = v(in)
  let const.case_level[2 * k + 1] = v(in)
  let const.case_gap_mv[2 * k] = (v(in) - v(guard)) * 1e3
  let const.case_gap_mv[2 * k + 1] = (v(in) - v(guard_b)) * 1e3
  let gap_a = const.case_gap_mv[2 * k]
  let gap_b = const.case_gap_mv[2 * k + 1]
  let bias_headroom = v(vddh) - v(ibias)
  let bias_headroom_b = v(vddh) - v(ibias_b)
  if bias_headroom < 0.5 | bias_headroom_b < 0.5
    echo "error: case $&k is not at its working point (bias)"
    quit 1
  end
  if gap_a < 5 | gap_a > 150 | gap_b < 5 | gap_b > 150
    echo "error: case $&k is not at its working point (guard)"
    quit 1
  end

  * negative feedback near 0 degrees with gain at 10 mHz, then the last 0 dB crossing;
  * a failed meas keeps its sentinel
  * path A excited alone
  alter @vbreak[acmag] = 1
  alter @vbreak_b[acmag] = 0
  ac dec 50 0.01 100meg
  let gain = -v(guard) / v(inn)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  let const.case_dc_db[2 * k] = gain_db[0]
  if abs(phase[0]) > 30 | gain_db[0] < 0
    echo "error: case $&k path A loop gain at 10 mHz is not a negative feedback with gain"
    quit 1
  end
  let fu = -1
  let phase_at_fu = 999
  meas ac fu when gain_db=0 cross=last
  meas ac phase_at_fu find phase when gain_db=0 cross=last
  if fu <= 0 | phase_at_fu > 900
    echo "error: case $&k path A loop gain has no 0 dB crossing"
    quit 1
  end
  let const.case_fu_khz[2 * k] = fu / 1e3
  let const.case_margin[2 * k] = 180 + phase_at_fu

  * path B excited alone
  alter @vbreak_b[acmag] = 1
  alter @vbreak[acmag] = 0
  ac dec 50 0.01 100meg
  let gain = -v(guard_b) / v(inn_b)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  let const.case_dc_db[2 * k + 1] = gain_db[0]
  if abs(phase[0]) > 30 | gain_db[0] < 0
    echo "error: case $&k path B loop gain at 10 mHz is not a negative feedback with gain"
    quit 1
  end
  let fu = -1
  let phase_at_fu = 999
  meas ac fu when gain_db=0 cross=last
  meas ac phase_at_fu find phase when gain_db=0 cross=last
  if fu <= 0 | phase_at_fu > 900
    echo "error: case $&k path B loop gain has no 0 dB crossing"
    quit 1
  end
  let const.case_fu_khz[2 * k + 1] = fu / 1e3
  let const.case_margin[2 * k + 1] = 180 + phase_at_fu

  let k = k + 1
end

* worst margin over the cases and paths; entry 2 k is path A and 2 k + 1 path B
setplot const
let worst = 0
let k = 1
while k < 12
  if case_margin[k] < case_margin[worst]
    let worst = k
  end
  let k = k + 1
end
let guard_phase_margin_deg = case_margin[worst]
let guard_unity_gain_khz = case_fu_khz[worst]
let worst_level_v = case_level[worst]
let worst_case = floor(worst / 2)
let worst_selected = case_select[worst_case]
let worst_path_b = worst - 2 * worst_case
let margin_low_break_deg = case_margin[0]
let margin_low_on_deg = case_margin[2]
let margin_mid_break_deg = case_margin[4]
let margin_mid_on_deg = case_margin[6]
let margin_high_break_deg = case_margin[8]
let margin_high_on_deg = case_margin[10]
let margins_b = vector(6)
let k = 0
while k < 6
  let margins_b[k] = case_margin[2 * k + 1]
  let k = k + 1
end
let margin_b_least_deg = vecmin(margins_b)
let dc_gain_least_db = vecmin(case_dc_db)
let gap_least_mv = vecmin(case_gap_mv)
let gap_most_mv = vecmax(case_gap_mv)
print guard_phase_margin_deg guard_unity_gain_khz worst_level_v worst_selected worst_path_b margin_b_least_deg
print margin_low_break_deg margin_low_on_deg margin_mid_break_deg margin_mid_on_deg margin_high_break_deg margin_high_on_deg
print dc_gain_least_db gap_least_mv gap_most_mv
.endc
.end
