ctrl: break before make of the synthesised test port driving the mux selects
.include $ROOT/build/logic/tap_ctrl.spice

* supplies from a stated zero state
vvddd vddd 0 pwl(0 0 100n {vdd})
vvdd vdd 0 pwl(0 0 100n {vdd})

vvddh vddh 0 pwl(0 0 100n {vddh})

* reset, released once the supply is up
vrst rst_source 0 pwl(0 0 500n 0 502n {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 100f

* frames every 1.2 us from 1 us, csn low for 850 ns
vcsn csn_source 0 pulse({vdd} 0 1u 2n 2n 848n 1.2u)
rcsn csn_source csn 1k
ccsn csn 0 100f

* sclk at 10 MHz, eight rising edges a frame and stopped at csn rising
vclock clock 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
vburst burst 0 pulse(0 1 1.025u 1n 1n 800n 1.2u)
bsclk sclk_source 0 v=v(clock)*v(burst)
rsclk sclk_source sclk 1k
csclk sclk 0 100f

* sdi changes on sclk falling, frames for codes 0 1 6 7 0 3 4 3 with en set
vsdi sdi_source 0 pwl(0 0
+ 1000n 0 1002n {vdd} 1100n {vdd} 1102n 0
+ 2200n 0 2202n {vdd} 2300n {vdd} 2302n 0 2500n 0 2502n {vdd} 2600n {vdd} 2602n 0
+ 3400n 0 3402n {vdd} 3700n {vdd} 3702n 0
+ 4600n 0 4602n {vdd} 5000n {vdd} 5002n 0
+ 5800n 0 5802n {vdd} 5900n {vdd} 5902n 0
+ 7000n 0 7002n {vdd} 7100n {vdd} 7102n 0 7200n 0 7202n {vdd} 7400n {vdd} 7402n 0
+ 8200n 0 8202n {vdd} 8400n {vdd} 8402n 0
+ 9400n 0 9402n {vdd} 9500n {vdd} 9502n 0 9600n 0 9602n {vdd} 9800n {vdd} 9802n 0)
rsdi sdi_source sdi 1k
csdi sdi 0 100f

xctrl sclk sdi csn rst_n en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sdo vddd 0 tap_ctrl
cen en 0 100f
csdo sdo 0 100f

* the mux as load, with wire loads on the selects and the bus
xmux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bus guard vdd 0 tap_mux

* the buffer and the guard of the idle gates, on their own shifter and bias
xls en en_h en_hb vdd vddh 0 tap_ls
xbias en_h en_hb ibias vddh 0 tap_bias
xbuf bus bout bout ibias en_h en_hb vddh 0 tap_buf
xpad bout aout en_h en_hb vddh 0 tap_pad
xguard bout guard guard sel6 sel7 en en_hb ibias vdd vddh 0 tap_guard
cbout bout 0 100f
cguard guard 0 100f
caout aout 0 50p
csel0 sel0 0 100f
csel1 sel1 0 100f
csel2 sel2 0 100f
csel3 sel3 0 100f
csel4 sel4 0 100f
csel5 sel5 0 100f
csel6 sel6 0 100f
csel7 sel7 0 100f
cbus bus 0 300f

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
* fast_hot (timestep too small). A tighter truncation error limit avoids it.
.option trtol=3

.control
set num_threads=1
save v(vddd) v(csn) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+ v(xctrl.decoded_0) v(xctrl.decoded_1) v(xctrl.decoded_2) v(xctrl.decoded_3)
+ v(xctrl.decoded_4) v(xctrl.decoded_5) v(xctrl.decoded_6) v(xctrl.decoded_7)
+ v(xctrl.csn_chain_4)
tran 1n 10.6u 0 5n uic

* The figures come from the waveforms, so a run that stopped early must fail
* here rather than print figures over part of the frames.
let last = vecmax(time)
if last lt 10.59u
  echo "error: the transient stopped at $&last s"
  quit 1
end
let level = vecmax(v(vddd))
let half = level / 2

* summed select levels over the run
let total = (v(sel0) + v(sel1) + v(sel2) + v(sel3) + v(sel4) + v(sel5) + v(sel6) + v(sel7)) / level
let peak = vecmax(total)

* each frame: last decode change after csn rising, and the first select to rise
compose codes values 0 1 6 7 0 3 4 3
let high = (v(sel0) gt half) + (v(sel1) gt half) + (v(sel2) gt half) + (v(sel3) gt half)
+ + (v(sel4) gt half) + (v(sel5) gt half) + (v(sel6) gt half) + (v(sel7) gt half)
let margin = 1
let chain = 1
let frames = 0
let k = 0
while k lt 8
  let code = codes[$&k]
  let start = 1u + k * 1.2u

  let low = (time gt start) * (v(csn) lt half)
  let csn_fall = vecmin(low * time + (1 - low))
  let opened = (time gt csn_fall) * (high eq 0)
  let break_time = vecmin(opened * time + (1 - opened))
  let rising = (time gt start + 400n) * (v(csn) gt half)
  let csn_rise = vecmin(rising * time + (1 - rising))
  let delayed_high = (time gt csn_rise) * (v(xctrl.csn_chain_4) gt half)
  let delayed = vecmin(delayed_high * time + (1 - delayed_high))
  if delayed gt last
    echo "error: no csn frame edges in frame $&k"
    quit 1
  end

  let settled = csn_rise + 100n
  let wrong = 0 * time
  let done = 0
  foreach d 0 1 2 3 4 5 6 7
    let expected = code eq $d
    let wrong = wrong + (abs(v(xctrl.decoded_$d) / level - expected) gt 0.5)
    let held = (time gt settled) * (time lt settled + 200n)
    let done = done + (vecmax(held * (abs(v(sel$d) / level - expected) gt 0.1)) eq 0)
  end
  if done ne 8
    echo "error: the selects do not show code $&code after frame $&k"
    quit 1
  end

  let window = (time gt csn_rise) * (time lt settled)
  let change = vecmax(window * (wrong gt 0) * time)
  if change le csn_rise
    echo "error: the decode did not change after csn rising in frame $&k"
    quit 1
  end
  let rose = (time gt csn_rise) * (high gt 0)
  let first = vecmin(rose * time + (1 - rose))
  if first gt last
    echo "error: no select rose after csn rising in frame $&k"
    quit 1
  end

  if first - change lt margin
    let margin = first - change
  end
  if delayed - csn_rise lt chain
    let chain = delayed - csn_rise
  end
  let break_ns = (break_time - csn_fall) * 1e9
  let settle_ns = (change - csn_rise) * 1e9
  let make_ns = (first - csn_rise) * 1e9
  echo "frame $&k to code $&code: gates open $&break_ns ns after csn falling, decode settled $&settle_ns ns and a select rose $&make_ns ns after csn rising"
  let frames = frames + 1
  let k = k + 1
end

if frames ne 8
  echo "error: $&frames of 8 frames measured"
  quit 1
end

* second-highest select over the run, the larger of each pair's lower level
let second = 0 * time
foreach a 0 1 2 3 4 5 6
  foreach b 1 2 3 4 5 6 7
    if $b gt $a
      let lower = (v(sel$a) + v(sel$b) - abs(v(sel$a) - v(sel$b))) / 2
      let second = (second + lower + abs(second - lower)) / 2
    end
  end
end
let second_select_peak = vecmax(second) / level
let second_peak_us = vecmax((second eq vecmax(second)) * time) * 1e6

* A select counts as off only below a tenth of VDD, where the pass NMOS
* conducts more than two decades under its threshold current even at fast_hot.
* A quarter of VDD would sit within 40 mV of that threshold there. Each change
* is timed from the old select's last fall through the level to the new
* select's first rise through it, both taken in the same frame.
let threshold = level / 10
let break_to_make = 1
let changes = 0
let k = 1
while k lt 8
  let code = codes[$&k]
  let previous = k - 1
  let old_code = codes[$&previous]
  let start = 1u + k * 1.2u
  let stop = start + 1u
  let old_off = 1
  let new_on = -1
  meas tran old_off when v(sel$&old_code)=$&threshold fall=last from=$&start to=$&stop
  meas tran new_on when v(sel$&code)=$&threshold rise=1 from=$&start to=$&stop
  let gap = new_on - old_off
  let gap_ns = gap * 1e9
  echo "frame $&k from code $&old_code to code $&code: old select under the threshold $&gap_ns ns before the new one rose through it"
  if gap lt break_to_make
    let break_to_make = gap
  end
  let changes = changes + 1
  let k = k + 1
end
if changes ne 7
  echo "error: $&changes of 7 channel changes measured"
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
