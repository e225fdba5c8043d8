loop: loop gain of both paths' buffers with pad stage and tester load, broken at inn

* supplies and enable
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
ven en_source 0 {vdd}
ren en_source en 1k

* input at 0.1 V, path A on the bias's first leg and path B on its second
vin_low in_low 0 0.1
rin_low in_low inp_low 10k
cinp_low inp_low 0 200f
xls_low en en_h_low en_hb_low vdd vddh 0 tap_ls
xbias_low en_h_low en_hb_low bias_low bias_b_low vddh 0 tap_bias
vibias_low ibias_low bias_low 0
xbuf_low inp_low inn_low bout_low ibias_low en_h_low en_hb_low vddh 0 tap_buf
vbreak_low bout_low inn_low dc 0 ac 1
xpad_low bout_low aout_low en_h_low en_hb_low vddh 0 tap_pad
cbout_low bout_low 0 100f
cibias_low ibias_low 0 100f
cenh_low en_h_low 0 100f
cenhb_low en_hb_low 0 100f
caout_low aout_low 0 {cload}
vibias_b_low ibias_b_low bias_b_low 0
xbuf_b_low inp_low inn_b_low bout_b_low ibias_b_low en_h_low en_hb_low vddh 0 tap_buf
vbreak_b_low bout_b_low inn_b_low dc 0 ac 1
xpad_b_low bout_b_low aoutb_low en_h_low en_hb_low vddh 0 tap_pad
cbout_b_low bout_b_low 0 100f
cibias_b_low ibias_b_low 0 100f
caoutb_low aoutb_low 0 {cload}

* input at 0.7 V
vin_mid in_mid 0 0.7
rin_mid in_mid inp_mid 10k
cinp_mid inp_mid 0 200f
xls_mid en en_h_mid en_hb_mid vdd vddh 0 tap_ls
xbias_mid en_h_mid en_hb_mid bias_mid bias_b_mid vddh 0 tap_bias
vibias_mid ibias_mid bias_mid 0
xbuf_mid inp_mid inn_mid bout_mid ibias_mid en_h_mid en_hb_mid vddh 0 tap_buf
vbreak_mid bout_mid inn_mid dc 0 ac 1
xpad_mid bout_mid aout_mid en_h_mid en_hb_mid vddh 0 tap_pad
cbout_mid bout_mid 0 100f
cibias_mid ibias_mid 0 100f
cenh_mid en_h_mid 0 100f
cenhb_mid en_hb_mid 0 100f
caout_mid aout_mid 0 {cload}
vibias_b_mid ibias_b_mid bias_b_mid 0
xbuf_b_mid inp_mid inn_b_mid bout_b_mid ibias_b_mid en_h_mid en_hb_mid vddh 0 tap_buf
vbreak_b_mid bout_b_mid inn_b_mid dc 0 ac 1
xpad_b_mid bout_b_mid aoutb_mid en_h_mid en_hb_mid vddh 0 tap_pad
cbout_b_mid bout_b_mid 0 100f
cibias_b_mid ibias_b_mid 0 100f
caoutb_mid aoutb_mid 0 {cload}

* input at VDD
vin_high in_high 0 {vdd}
rin_high in_high inp_high 10k
cinp_high inp_high 0 200f
xls_high en en_h_high en_hb_high vdd vddh 0 tap_ls
xbias_high en_h_high en_hb_high bias_high bias_b_high vddh 0 tap_bias
vibias_high ibias_high bias_high 0
xbuf_high inp_high inn_high bout_high ibias_high en_h_high en_hb_high vddh 0 tap_buf
vbreak_high bout_high inn_high dc 0 ac 1
xpad_high bout_high aout_high en_h_high en_hb_high vddh 0 tap_pad
cbout_high bout_high 0 100f
cibias_high ibias_high 0 100f
cenh_high en_h_high 0 100f
cenhb_high en_hb_high 0 100f
caout_high aout_high 0 {cload}
vibias_b_high ibias_b_high bias_b_high 0
xbuf_b_high inp_high inn_b_high bout_b_high ibias_b_high en_h_high en_hb_high vddh 0 tap_buf
vbreak_b_high bout_b_high inn_b_high dc 0 ac 1
xpad_b_high bout_b_high aoutb_high en_h_high en_hb_high vddh 0 tap_pad
cbout_b_high bout_b_high 0 100f
cibias_b_high ibias_b_high 0 100f
caoutb_high aoutb_high 0 {cload}

* start the solver from the working state of each bias and loop
.nodeset v(xbias_low.nbias)=0.6 v(xbias_low.pbias)={vddh-1.2}
.nodeset v(bout_low)=0.1 v(xbuf_low.stage1)=0.7 v(xbuf_low.mirror)=0.7 v(xbuf_low.split)=0.04
.nodeset v(bout_b_low)=0.1 v(xbuf_b_low.stage1)=0.7 v(xbuf_b_low.mirror)=0.7 v(xbuf_b_low.split)=0.04
.nodeset v(xbias_mid.nbias)=0.6 v(xbias_mid.pbias)={vddh-1.2}
.nodeset v(bout_mid)=0.7 v(xbuf_mid.stage1)=0.7 v(xbuf_mid.mirror)=0.7 v(xbuf_mid.split)=0.04
.nodeset v(bout_b_mid)=0.7 v(xbuf_b_mid.stage1)=0.7 v(xbuf_b_mid.mirror)=0.7 v(xbuf_b_mid.split)=0.04
.nodeset v(xbias_high.nbias)=0.6 v(xbias_high.pbias)={vddh-1.2}
.nodeset v(bout_high)={vdd} v(xbuf_high.stage1)=0.7 v(xbuf_high.mirror)=0.7 v(xbuf_high.split)=0.04
.nodeset v(bout_b_high)={vdd} v(xbuf_b_high.stage1)=0.7 v(xbuf_b_high.mirror)=0.7 v(xbuf_b_high.split)=0.04

.control
set num_threads=1

* operating point check
op
let bias_ua = vector(6)
let bias_ua[0] = i(vibias_low) * 1e6
let bias_ua[1] = i(vibias_mid) * 1e6
let bias_ua[2] = i(vibias_high) * 1e6
let bias_ua[3] = i(vibias_b_low) * 1e6
let bias_ua[4] = i(vibias_b_mid) * 1e6
let bias_ua[5] = i(vibias_b_high) * 1e6
let bias_lowest = vecmin(bias_ua)
let bias_highest = vecmax(bias_ua)
set bias_lowest = "$&bias_lowest"
set bias_highest = "$&bias_highest"
let bias_mid_ua = bias_ua[1]
set bias_mid = "$&bias_mid_ua"
set input_high = "$&v(in_high)"
* a dead or latched bias still gives a loop gain, so the run stops here
if bias_lowest < 0.3 | bias_highest > 3
  echo "error: bias current $bias_lowest to $bias_highest uA is not the working point"
  quit 1
end

ac dec 50 0.01 100meg

* loop gain per path and input
let gain_low = -v(bout_low) / v(inn_low)
let gain_mid = -v(bout_mid) / v(inn_mid)
let gain_high = -v(bout_high) / v(inn_high)
let gain_b_low = -v(bout_b_low) / v(inn_b_low)
let gain_b_mid = -v(bout_b_mid) / v(inn_b_mid)
let gain_b_high = -v(bout_b_high) / v(inn_b_high)
let db_low = db(gain_low)
let db_mid = db(gain_mid)
let db_high = db(gain_high)
let db_b_low = db(gain_b_low)
let db_b_mid = db(gain_b_mid)
let db_b_high = db(gain_b_high)
let phase_low = 180 / pi * cph(gain_low)
let phase_mid = 180 / pi * cph(gain_mid)
let phase_high = 180 / pi * cph(gain_high)
let phase_b_low = 180 / pi * cph(gain_b_low)
let phase_b_mid = 180 / pi * cph(gain_b_mid)
let phase_b_high = 180 / pi * cph(gain_b_high)

* loop gain for the datasheet plots, into the run folder
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt db_low phase_low db_mid phase_mid db_high phase_high

* negative feedback starts near 0 degrees
let start_phase = vector(6)
let start_phase[0] = abs(phase_low[0])
let start_phase[1] = abs(phase_mid[0])
let start_phase[2] = abs(phase_high[0])
let start_phase[3] = abs(phase_b_low[0])
let start_phase[4] = abs(phase_b_mid[0])
let start_phase[5] = abs(phase_b_high[0])
if vecmax(start_phase) > 30
  echo "error: loop gain phase at 10 mHz is not near 0 degrees"
  quit 1
end

* crossings of 0 dB
let fu_first_low = -1
let fu_last_low = -1
let fu_first_mid = -1
let fu_last_mid = -1
let fu_first_high = -1
let fu_last_high = -1
let fu_first_b_low = -1
let fu_last_b_low = -1
let fu_first_b_mid = -1
let fu_last_b_mid = -1
let fu_first_b_high = -1
let fu_last_b_high = -1
let ph_first_low = 999
let ph_last_low = 999
let ph_first_mid = 999
let ph_last_mid = 999
let ph_first_high = 999
let ph_last_high = 999
let ph_first_b_low = 999
let ph_last_b_low = 999
let ph_first_b_mid = 999
let ph_last_b_mid = 999
let ph_first_b_high = 999
let ph_last_b_high = 999
meas ac fu_first_low when db_low=0 cross=1
meas ac fu_last_low when db_low=0 cross=last
meas ac ph_first_low find phase_low when db_low=0 cross=1
meas ac ph_last_low find phase_low when db_low=0 cross=last
meas ac fu_first_mid when db_mid=0 cross=1
meas ac fu_last_mid when db_mid=0 cross=last
meas ac ph_first_mid find phase_mid when db_mid=0 cross=1
meas ac ph_last_mid find phase_mid when db_mid=0 cross=last
meas ac fu_first_high when db_high=0 cross=1
meas ac fu_last_high when db_high=0 cross=last
meas ac ph_first_high find phase_high when db_high=0 cross=1
meas ac ph_last_high find phase_high when db_high=0 cross=last
meas ac fu_first_b_low when db_b_low=0 cross=1
meas ac fu_last_b_low when db_b_low=0 cross=last
meas ac ph_first_b_low find phase_b_low when db_b_low=0 cross=1
meas ac ph_last_b_low find phase_b_low when db_b_low=0 cross=last
meas ac fu_first_b_mid when db_b_mid=0 cross=1
meas ac fu_last_b_mid when db_b_mid=0 cross=last
meas ac ph_first_b_mid find phase_b_mid when db_b_mid=0 cross=1
meas ac ph_last_b_mid find phase_b_mid when db_b_mid=0 cross=last
meas ac fu_first_b_high when db_b_high=0 cross=1
meas ac fu_last_b_high when db_b_high=0 cross=last
meas ac ph_first_b_high find phase_b_high when db_b_high=0 cross=1
meas ac ph_last_b_high find phase_b_high when db_b_high=0 cross=last

* a failed meas keeps its sentinel
let crossings = vector(12)
let crossings[0] = fu_first_low
let crossings[1] = fu_last_low
let crossings[2] = fu_first_mid
let crossings[3] = fu_last_mid
let crossings[4] = fu_first_high
let crossings[5] = fu_last_high
let crossings[6] = fu_first_b_low
let crossings[7] = fu_last_b_low
let crossings[8] = fu_first_b_mid
let crossings[9] = fu_last_b_mid
let crossings[10] = fu_first_b_high
let crossings[11] = fu_last_b_high
let phases = vector(12)
let phases[0] = ph_first_low
let phases[1] = ph_last_low
let phases[2] = ph_first_mid
let phases[3] = ph_last_mid
let phases[4] = ph_first_high
let phases[5] = ph_last_high
let phases[6] = ph_first_b_low
let phases[7] = ph_last_b_low
let phases[8] = ph_first_b_mid
let phases[9] = ph_last_b_mid
let phases[10] = ph_first_b_high
let phases[11] = ph_last_b_high
if vecmin(crossings) <= 0 | vecmax(phases) > 900
  echo "error: a loop gain has no 0 dB crossing"
  quit 1
end

* worst margin over both paths and the inputs
let margin = vector(6)
let margin[0] = 180 + vecmin(phases[0,1])
let margin[1] = 180 + vecmin(phases[2,3])
let margin[2] = 180 + vecmin(phases[4,5])
let margin[3] = 180 + vecmin(phases[6,7])
let margin[4] = 180 + vecmin(phases[8,9])
let margin[5] = 180 + vecmin(phases[10,11])
let inputs = vector(6)
let inputs[0] = 0.1
let inputs[1] = 0.7
let inputs[2] = $input_high
let inputs[3] = 0.1
let inputs[4] = 0.7
let inputs[5] = $input_high
let worst = 0
let case = 1
while case < 6
  if margin[case] < margin[worst]
    let worst = case
  end
  let case = case + 1
end

let phase_margin_deg = margin[worst]
let unity_gain_khz = crossings[2 * worst + 1] / 1e3
let worst_input_v = inputs[worst]
let worst_path_b = worst ge 3
let margin_low_deg = margin[0]
let margin_mid_deg = margin[1]
let margin_high_deg = margin[2]
let margin_b_low_deg = margin[3]
let margin_b_mid_deg = margin[4]
let margin_b_high_deg = margin[5]
let bias_ua = $bias_mid
print phase_margin_deg unity_gain_khz worst_input_v worst_path_b margin_low_deg margin_mid_deg margin_high_deg
print margin_b_low_deg margin_b_mid_deg margin_b_high_deg bias_ua
.endc
.end
