* Time plan: channel 6 on path A from 1 us, with path B on channel 0, at four hv levels
* held 16 us, then channel 7 on path A from t_tap7. Path B joins channel 7 from park for
* 16 us, so channel 7's time constant is read with both buses on its tap, and then goes
* back to channel 0 for the four levels, so both taps' ratios are read alike.
.param t_tap7=66u level_park=2.7 level_high={vddh - 0.1} level_middle=1.8 level_low=0.6

* supplies and enable, ramped from a stated zero state
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddh vddh 0 pwl(0 0 0.5u {vddh})
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_source en 1k

* select drivers behind 1 kOhm, one attenuator at a time with a 0.5 us break, and path B
* on channel 0, on channel 7 with path A from park, and on channel 0 again
vsel6 sel6_source 0 pwl(0 0 1u 0 1.002u {vdd} {t_tap7 - 0.5u} {vdd} {t_tap7 - 0.498u} 0)
rsel6 sel6_source sel6 1k
vsel7 sel7_source 0 pwl(0 0 {t_tap7} 0 {t_tap7 + 2n} {vdd})
rsel7 sel7_source sel7 1k
vselb0 selb0_source 0 pwl(0 0 1u 0 1.002u {vdd} {t_tap7 - 0.5u} {vdd} {t_tap7 - 0.498u} 0
+ {t_tap7 + 16.45u} 0 {t_tap7 + 16.452u} {vdd})
rselb0 selb0_source selb0 1k
vselb7 selb7_source 0 pwl(0 0 {t_tap7} 0 {t_tap7 + 2n} {vdd} {t_tap7 + 15.95u} {vdd} {t_tap7 + 15.952u} 0)
rselb7 selb7_source selb7 1k
vsel_off sel_off 0 0
rsel0 sel_off sel0 1k
rsel1 sel_off sel1 1k
rsel2 sel_off sel2 1k
rsel3 sel_off sel3 1k
rsel4 sel_off sel4 1k
rsel5 sel_off sel5 1k
rselb_off sel_off selb_idle 1k

* Each hv channel is selected from park at 2.7 V, then moves to just below VDDH, to
* 1.8 V and to 0.6 V, so the last move is the one with the smallest tap. At the top
* the tap of a slow_vdd_low run sits above VDD.
vhv0 hv0_source 0 pwl(0 0 0.5u {level_park} 17u {level_park} 17.1u {level_high}
+ 33u {level_high} 33.1u {level_middle} 49u {level_middle} 49.1u {level_low})
rhv0 hv0_source hv0 10k
vhv1 hv1_source 0 pwl(0 0 0.5u {level_park} {t_tap7 + 32u} {level_park} {t_tap7 + 32.1u} {level_high}
+ {t_tap7 + 48u} {level_high} {t_tap7 + 48.1u} {level_middle} {t_tap7 + 64u} {level_middle}
+ {t_tap7 + 64.1u} {level_low})
rhv1 hv1_source hv1 10k
vmid mid_source 0 pwl(0 0 0.5u 0.6)
rch0 mid_source ch0 10k
rch1 mid_source ch1 10k
rch2 mid_source ch2 10k
rch3 mid_source ch3 10k
rch4 mid_source ch4 10k
rch5 mid_source ch5 10k

xs vdd vddh 0 ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en aout
+ selb0 selb_idle selb_idle selb_idle selb_idle selb_idle selb_idle selb7 en aoutb
+ sel6 sel7 en tap_path
caout aout 0 22p
caoutb aoutb 0 22p

.control
set num_threads=1
save v(hv0) v(hv0_source) v(hv1) v(hv1_source) v(xs.att0) v(xs.att1)
tran 10n 146u 0 20n

foreach channel 6 7
  if $channel = 6
    let start = 1u
    let ratio_start = 1u
  else
    let start = 66u
    let ratio_start = 82u
  end

  * tap from park, its time constant from its 10 % and 0.1 % crossings, and the
  * input resistance from the drop across the 10 kOhm source
  let read_time = start + 15.9u
  let tap = -1e9
  let pin = -1e9
  let source = 1e9
  let coarse = -1
  let fine = -2
  if $channel = 6
    meas tran tap find v(xs.att0) at=$&read_time
    meas tran pin find v(hv0) at=$&read_time
    meas tran source find v(hv0_source) at=$&read_time
  else
    meas tran tap find v(xs.att1) at=$&read_time
    meas tran pin find v(hv1) at=$&read_time
    meas tran source find v(hv1_source) at=$&read_time
  end
  let coarse_level = 0.9 * tap
  let fine_level = 0.999 * tap
  if $channel = 6
    meas tran coarse when v(xs.att0)=$&coarse_level rise=1 from=$&start
    meas tran fine when v(xs.att0)=$&fine_level rise=1 from=$&start
  else
    meas tran coarse when v(xs.att1)=$&coarse_level rise=1 from=$&start
    meas tran fine when v(xs.att1)=$&fine_level rise=1 from=$&start
  end
  let tau_tap = (fine - coarse) / ln(100)
  let rin = pin * 10e3 / (source - pin)
  echo "tau_tap{$channel} = $&tau_tap"
  echo "rin_att{$channel} = $&rin"

  * ratio error in ppm against a third of the pin, at the end of each level
  let level = 1
  while level le 4
    let read_time = ratio_start + level * 16u - 0.1u
    let tap = -1e9
    let pin = 1e9
    if $channel = 6
      meas tran tap find v(xs.att0) at=$&read_time
      meas tran pin find v(hv0) at=$&read_time
    else
      meas tran tap find v(xs.att1) at=$&read_time
      meas tran pin find v(hv1) at=$&read_time
    end
    let error_ppm = (3 * tap / pin - 1) * 1e6
    echo "ratio{$channel}_pin_$&level = $&pin"
    echo "ratio{$channel}_ppm_$&level = $&error_ppm"
    let level = level + 1
  end
end
echo "tap runs finished"
.endc
