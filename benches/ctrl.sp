ctrl: break before make of the synthesised test port driving both paths' mux selects
.include $ROOT/build/logic/tap_ctrl.spice

* supplies from a stated zero state
vvddd vddd 0 pwl(0 0 100n {vdd})
vvdd vdd 0 pwl(0 0 100n {vdd})

* reset, released once the supply is up
vrst rst_source 0 pwl(0 0 300n 0 302n {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 100f

* frames every 1 us from 0.6 us, csn low for 850 ns
vcsn csn_source 0 pulse({vdd} 0 0.6u 2n 2n 848n 1u)
rcsn csn_source csn 1k
ccsn csn 0 100f

* sclk at 10 MHz, eight rising edges a frame and stopped at csn rising
* The burst is one frame's edges repeated, so that no source edge falls
* between frames.
vsclk sclk_source 0 pwl(0 0
+ 50n 0 52n {vdd} 100n {vdd} 102n 0 150n 0 152n {vdd} 200n {vdd} 202n 0 250n 0 252n {vdd} 300n {vdd} 302n 0 350n 0 352n {vdd} 400n {vdd} 402n 0 450n 0 452n {vdd} 500n {vdd} 502n 0 550n 0 552n {vdd} 600n {vdd} 602n 0 650n 0 652n {vdd} 700n {vdd} 702n 0 750n 0 752n {vdd} 800n {vdd} 802n 0
+ 1u 0) r=0 td=0.6u
rsclk sclk_source sclk 1k
csclk sclk 0 100f

* sdi changes on sclk falling, both paths enabled in every frame
* path A through codes 0 1 6 7 0 3 4 3, path B through codes 5 0 7 6 0 2 3 5
vsdi sdi_source 0 pwl(0 0
+ 600n 0 602n {vdd} 700n {vdd} 702n 0 1000n 0 1002n {vdd} 1200n {vdd} 1202n 0 1300n 0 1302n {vdd} 1400n {vdd} 1402n 0
+ 1600n 0 1602n {vdd} 1700n {vdd} 1702n 0 1900n 0 1902n {vdd} 2100n {vdd} 2102n 0
+ 2600n 0 2602n {vdd} 2900n {vdd} 2902n 0 3000n 0 3002n {vdd} 3400n {vdd} 3402n 0
+ 3600n 0 3602n {vdd} 4300n {vdd} 4302n 0
+ 4600n 0 4602n {vdd} 4700n {vdd} 4702n 0 5000n 0 5002n {vdd} 5100n {vdd} 5102n 0
+ 5600n 0 5602n {vdd} 5700n {vdd} 5702n 0 5800n 0 5802n {vdd} 6100n {vdd} 6102n 0 6200n 0 6202n {vdd} 6300n {vdd} 6302n 0
+ 6600n 0 6602n {vdd} 6800n {vdd} 6802n 0 7000n 0 7002n {vdd} 7100n {vdd} 7102n 0 7200n 0 7202n {vdd} 7400n {vdd} 7402n 0
+ 7600n 0 7602n {vdd} 7700n {vdd} 7702n 0 7800n 0 7802n {vdd} 8200n {vdd} 8202n 0 8300n 0 8302n {vdd} 8400n {vdd} 8402n 0)
rsdi sdi_source sdi 1k
csdi sdi 0 100f

xctrl sclk sdi csn rst_n en en_a en_b sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 att_en0 att_en1 sdo vddd 0 tap_ctrl
cen en 0 100f
cen_a en_a 0 100f
cen_b en_b 0 100f
catt_en0 att_en0 0 100f
catt_en1 att_en1 0 100f
csdo sdo 0 100f

* both muxes on the same channels, with wire loads on the selects and the buses
xmux_a in0 in1 in2 in3 in4 in5 in6 in7 sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 bus_a guard_a vdd 0 tap_mux
xmux_b in0 in1 in2 in3 in4 in5 in6 in7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 bus_b guard_b vdd 0 tap_mux
csel_a0 sel_a0 0 100f
csel_a1 sel_a1 0 100f
csel_a2 sel_a2 0 100f
csel_a3 sel_a3 0 100f
csel_a4 sel_a4 0 100f
csel_a5 sel_a5 0 100f
csel_a6 sel_a6 0 100f
csel_a7 sel_a7 0 100f
csel_b0 sel_b0 0 100f
csel_b1 sel_b1 0 100f
csel_b2 sel_b2 0 100f
csel_b3 sel_b3 0 100f
csel_b4 sel_b4 0 100f
csel_b5 sel_b5 0 100f
csel_b6 sel_b6 0 100f
csel_b7 sel_b7 0 100f
cbus_a bus_a 0 300f
cbus_b bus_b 0 300f

* The buffers, guard stages, bias and pads are left out to keep the run short,
* since the figures are select levels, which see the mux gates as their load
* at any analog level. Each guard is held mid-range by a source behind 10 kOhm,
* and each bus by its own mux.
vguard guard_source 0 0.6
rguard_a guard_source guard_a 10k
rguard_b guard_source guard_b 10k
cguard_a guard_a 0 100f
cguard_b guard_b 0 100f

* channel levels 120 mV apart, each behind 10 kOhm
vch0 ch0 0 0.15
vch1 ch1 0 0.27
vch2 ch2 0 0.39
vch3 ch3 0 0.51
vch4 ch4 0 0.63
vch5 ch5 0 0.75
vch6 ch6 0 0.87
vch7 ch7 0 0.99
rch0 ch0 in0 10k
rch1 ch1 in1 10k
rch2 ch2 in2 10k
rch3 ch3 in3 10k
rch4 ch4 in4 10k
rch5 ch5 in5 10k
rch6 ch6 in6 10k
rch7 ch7 in7 10k

* The kit's lv devices can stall the step control halfway up an sclk edge at
* fast_hot (timestep too small). A tighter truncation error limit avoids it,
* and itl4 lets a time point iterate longer before its step is cut.
.option trtol=3 itl4=30

.control
set num_threads=1
save v(vddd) v(csn) v(xctrl.csn_chain_4) v(att_en0) v(att_en1)
+ v(sel_a0) v(sel_a1) v(sel_a2) v(sel_a3) v(sel_a4) v(sel_a5) v(sel_a6) v(sel_a7)
+ v(sel_b0) v(sel_b1) v(sel_b2) v(sel_b3) v(sel_b4) v(sel_b5) v(sel_b6) v(sel_b7)
+ v(xctrl.decoded_a_0) v(xctrl.decoded_a_1) v(xctrl.decoded_a_2) v(xctrl.decoded_a_3)
+ v(xctrl.decoded_a_4) v(xctrl.decoded_a_5) v(xctrl.decoded_a_6) v(xctrl.decoded_a_7)
+ v(xctrl.decoded_b_0) v(xctrl.decoded_b_1) v(xctrl.decoded_b_2) v(xctrl.decoded_b_3)
+ v(xctrl.decoded_b_4) v(xctrl.decoded_b_5) v(xctrl.decoded_b_6) v(xctrl.decoded_b_7)
tran 1n 8.6u 0 5n uic

* The figures come from the waveforms, so a run that stopped early must fail
* here rather than print figures over part of the frames.
let last = vecmax(time)
if last lt 8.59u
  echo "error: the transient stopped at $&last s"
  quit 1
end
let level = vecmax(v(vddd))
let half = level / 2
compose codes_a values 0 1 6 7 0 3 4 3
compose codes_b values 5 0 7 6 0 2 3 5

* summed select levels of each mux over the run
let peak = 0
foreach p a b
  let total = (v(sel_{$p}0) + v(sel_{$p}1) + v(sel_{$p}2) + v(sel_{$p}3)
+ + v(sel_{$p}4) + v(sel_{$p}5) + v(sel_{$p}6) + v(sel_{$p}7)) / level
  if vecmax(total) gt peak
    let peak = vecmax(total)
  end
end

* each frame and path: last decode change after csn rising, and the first select to rise
let margin = 1
let chain = 1
let frames = 0
let k = 0
while k lt 8
  let start = 0.6u + k * 1u
  let low = (time gt start) * (v(csn) lt half)
  let csn_fall = vecmin(low * time + (1 - low))
  let rising = (time gt start + 400n) * (v(csn) gt half)
  let csn_rise = vecmin(rising * time + (1 - rising))
  let delayed_high = (time gt csn_rise) * (v(xctrl.csn_chain_4) gt half)
  let delayed = vecmin(delayed_high * time + (1 - delayed_high))
  if delayed gt last
    echo "error: no csn frame edges in frame $&k"
    quit 1
  end
  if delayed - csn_rise lt chain
    let chain = delayed - csn_rise
  end
  let settled = csn_rise + 20n
  let held = (time gt settled) * (time lt settled + 100n)
  let window = (time gt csn_rise) * (time lt settled)

  foreach p a b
    let code = codes_{$p}[$&k]
    let high = (v(sel_{$p}0) gt half) + (v(sel_{$p}1) gt half) + (v(sel_{$p}2) gt half)
+ + (v(sel_{$p}3) gt half) + (v(sel_{$p}4) gt half) + (v(sel_{$p}5) gt half)
+ + (v(sel_{$p}6) gt half) + (v(sel_{$p}7) gt half)
    let opened = (time gt csn_fall) * (high eq 0)
    let break_time = vecmin(opened * time + (1 - opened))
    let wrong = 0 * time
    let done = 0
    foreach d 0 1 2 3 4 5 6 7
      let expected = code eq $d
      let wrong = wrong + (abs(v(xctrl.decoded_{$p}_$d) / level - expected) gt 0.5)
      let done = done + (vecmax(held * (abs(v(sel_$p$d) / level - expected) gt 0.1)) eq 0)
    end
    if done ne 8
      echo "error: the selects of path $p do not show code $&code after frame $&k"
      quit 1
    end
    let change = vecmax(window * (wrong gt 0) * time)
    if change le csn_rise
      echo "error: the decode of path $p did not change after csn rising in frame $&k"
      quit 1
    end
    let rose = (time gt csn_rise) * (high gt 0)
    let first = vecmin(rose * time + (1 - rose))
    if first gt last
      echo "error: no select of path $p rose after csn rising in frame $&k"
      quit 1
    end
    if first - change lt margin
      let margin = first - change
    end
    let break_ns = (break_time - csn_fall) * 1e9
    let settle_ns = (change - csn_rise) * 1e9
    let make_ns = (first - csn_rise) * 1e9
    echo "frame $&k, path $p to code $&code: gates open $&break_ns ns after csn falling, decode settled $&settle_ns ns and a select rose $&make_ns ns after csn rising"
  end

  * an attenuator is on while either path selects it
  let code_a = codes_a[$&k]
  let code_b = codes_b[$&k]
  foreach n 0 1
    let expected = ((code_a eq (6 + $n)) + (code_b eq (6 + $n))) gt 0
    if vecmax(held * (abs(v(att_en$n) / level - expected) gt 0.1)) ne 0
      echo "error: att_en$n is not $&expected after frame $&k"
      quit 1
    end
  end
  let frames = frames + 1
  let k = k + 1
end

if frames ne 8
  echo "error: $&frames of 8 frames measured"
  quit 1
end

* second-highest select of each mux over the run, the larger of each pair's lower level
let second_peak = 0
let second_peak_us = 0
foreach p a b
  let second = 0 * time
  foreach i 0 1 2 3 4 5 6
    foreach j 1 2 3 4 5 6 7
      if $j gt $i
        let lower = (v(sel_$p$i) + v(sel_$p$j) - abs(v(sel_$p$i) - v(sel_$p$j))) / 2
        let second = (second + lower + abs(second - lower)) / 2
      end
    end
  end
  if vecmax(second) gt second_peak
    let second_peak = vecmax(second)
    let second_peak_us = vecmax((second eq second_peak) * time) * 1e6
  end
end
let second_select_peak = second_peak / level

* A select counts as off only below a tenth of VDD, where the pass NMOS
* conducts more than two decades under its threshold current even at fast_hot.
* A quarter of VDD would sit within 40 mV of that threshold there. Each change
* is timed from the old select's last fall through the level to the new
* select's first rise through it, both taken in the same frame of one path.
let threshold = level / 10
let break_to_make = 1
let changes = 0
foreach p a b
  let k = 1
  while k lt 8
    let code = codes_{$p}[$&k]
    let previous = k - 1
    let old_code = codes_{$p}[$&previous]
    let start = 0.6u + k * 1u
    let stop = start + 950n
    let old_off = 1
    let new_on = -1
    meas tran old_off when v(sel_$p$&old_code)=$&threshold fall=last from=$&start to=$&stop
    meas tran new_on when v(sel_$p$&code)=$&threshold rise=1 from=$&start to=$&stop
    let gap = new_on - old_off
    let gap_ns = gap * 1e9
    echo "frame $&k, path $p from code $&old_code to code $&code: old select under the threshold $&gap_ns ns before the new one rose through it"
    if gap lt break_to_make
      let break_to_make = gap
    end
    let changes = changes + 1
    let k = k + 1
  end
end
if changes ne 14
  echo "error: $&changes of 14 channel changes measured"
  quit 1
end

let make_margin_ns = margin * 1e9
let chain_delay_ns = chain * 1e9
let break_to_make_ns = break_to_make * 1e9
echo "gates_closed_peak = $&peak"
echo "second_select_peak = $&second_select_peak"
echo "second-highest select peaks at $&second_peak_us us"
echo "make_margin_ns = $&make_margin_ns"
echo "break_to_make_ns = $&break_to_make_ns"
echo "chain_delay_ns = $&chain_delay_ns"
.endc

.end
