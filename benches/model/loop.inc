* supplies and enable
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
ven en_source 0 {vdd}
ren en_source en 1k

* buffer and pad broken at inn, input behind 10 kOhm
.subckt open_loop in_source en vdd vddh aout bout inn
rin in_source inp 10k
cinp inp 0 200f
xls en en_h en_hb vdd vddh 0 tap_ls
* path B's leg sits at VDDH, where its own buffer's off switch holds it while path B is off
xbias en_h en_hb ibias vddh vddh 0 tap_bias
xbuf inp inn bout ibias en_h en_hb vddh 0 tap_buf
vbreak bout inn dc 0 ac 1
xpad bout aout en_h en_hb vddh 0 tap_pad
cbout bout 0 100f
cibias ibias 0 100f
cenh en_h 0 100f
cenhb en_hb 0 100f
.ends open_loop

* 0.15 V, 0.3 V and 0.9 V in, 22 pF and 220 pF on AOUT
vbottom bottom 0 0.15
vlow low 0 0.3
vhigh high 0 0.9
xbottom_light bottom en vdd vddh aout_bottom_light bout_bottom_light inn_bottom_light open_loop
cbottom_light aout_bottom_light 0 22p
xbottom_heavy bottom en vdd vddh aout_bottom_heavy bout_bottom_heavy inn_bottom_heavy open_loop
cbottom_heavy aout_bottom_heavy 0 220p
xlow_light low en vdd vddh aout_low_light bout_low_light inn_low_light open_loop
clow_light aout_low_light 0 22p
xlow_heavy low en vdd vddh aout_low_heavy bout_low_heavy inn_low_heavy open_loop
clow_heavy aout_low_heavy 0 220p
xhigh_light high en vdd vddh aout_high_light bout_high_light inn_high_light open_loop
chigh_light aout_high_light 0 22p
xhigh_heavy high en vdd vddh aout_high_heavy bout_high_heavy inn_high_heavy open_loop
chigh_heavy aout_high_heavy 0 220p

* start the solver from the working state of each bias and loop
.nodeset v(xbottom_light.xbias.nbias)=0.6 v(xbottom_light.xbias.pbias)={vddh-1.2} v(bout_bottom_light)=0.15 v(xbottom_light.xbuf.stage1)=0.7
.nodeset v(xbottom_heavy.xbias.nbias)=0.6 v(xbottom_heavy.xbias.pbias)={vddh-1.2} v(bout_bottom_heavy)=0.15 v(xbottom_heavy.xbuf.stage1)=0.7
.nodeset v(xlow_light.xbias.nbias)=0.6 v(xlow_light.xbias.pbias)={vddh-1.2} v(bout_low_light)=0.3 v(xlow_light.xbuf.stage1)=0.7
.nodeset v(xlow_heavy.xbias.nbias)=0.6 v(xlow_heavy.xbias.pbias)={vddh-1.2} v(bout_low_heavy)=0.3 v(xlow_heavy.xbuf.stage1)=0.7
.nodeset v(xhigh_light.xbias.nbias)=0.6 v(xhigh_light.xbias.pbias)={vddh-1.2} v(bout_high_light)=0.9 v(xhigh_light.xbuf.stage1)=0.7
.nodeset v(xhigh_heavy.xbias.nbias)=0.6 v(xhigh_heavy.xbias.pbias)={vddh-1.2} v(bout_high_heavy)=0.9 v(xhigh_heavy.xbuf.stage1)=0.7

.control
set num_threads=1
set wr_singlescale
op

* a dead or latched bias still gives a loop gain, so the run stops here
if v(bout_bottom_heavy) < 0.1 | v(bout_bottom_heavy) > 0.2 | v(bout_low_light) < 0.25 | v(bout_low_light) > 0.35 | v(bout_high_heavy) < 0.85 | v(bout_high_heavy) > 0.95
  echo "error: an open loop does not sit at its input level"
  quit 1
end
ac dec 50 10k 30meg

* loop gain and pad transfer of each lane, for the fit
let gain_bottom_light = -v(bout_bottom_light) / v(inn_bottom_light)
let pad_bottom_light = v(aout_bottom_light) / v(bout_bottom_light)
wrdata loop_bottom_light.txt gain_bottom_light pad_bottom_light
let gain_bottom_heavy = -v(bout_bottom_heavy) / v(inn_bottom_heavy)
let pad_bottom_heavy = v(aout_bottom_heavy) / v(bout_bottom_heavy)
wrdata loop_bottom_heavy.txt gain_bottom_heavy pad_bottom_heavy
let gain_low_light = -v(bout_low_light) / v(inn_low_light)
let pad_low_light = v(aout_low_light) / v(bout_low_light)
wrdata loop_low_light.txt gain_low_light pad_low_light
let gain_low_heavy = -v(bout_low_heavy) / v(inn_low_heavy)
let pad_low_heavy = v(aout_low_heavy) / v(bout_low_heavy)
wrdata loop_low_heavy.txt gain_low_heavy pad_low_heavy
let gain_high_light = -v(bout_high_light) / v(inn_high_light)
let pad_high_light = v(aout_high_light) / v(bout_high_light)
wrdata loop_high_light.txt gain_high_light pad_high_light
let gain_high_heavy = -v(bout_high_heavy) / v(inn_high_heavy)
let pad_high_heavy = v(aout_high_heavy) / v(bout_high_heavy)
wrdata loop_high_heavy.txt gain_high_heavy pad_high_heavy
echo "loop runs finished"
.endc
