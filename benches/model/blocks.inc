* time plan and resistances, which params.sh passes on to measure.py
.param t_rise=10u t_fall=20u t_tap6=30u t_tap7=44u t_end=58u
.param r_source=10k r_load=60k

* supplies and enable, ramped from a stated zero state
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddh vddh 0 pwl(0 0 0.5u {vddh})
ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})
ren en_source en 1k

* select drivers behind 1 kOhm, one channel at a time with a 0.5 us break
vsel0 sel0_source 0 pwl(0 0 2u 0 2.002u {vdd} {t_tap6 - 0.5u} {vdd} {t_tap6 - 0.498u} 0)
rsel0 sel0_source sel0 1k
vsel6 sel6_source 0 pwl(0 0 {t_tap6} 0 {t_tap6 + 2n} {vdd} {t_tap7 - 0.5u} {vdd} {t_tap7 - 0.498u} 0)
rsel6 sel6_source sel6 1k
vsel7 sel7_source 0 pwl(0 0 {t_tap7} 0 {t_tap7 + 2n} {vdd})
rsel7 sel7_source sel7 1k
vsel_off sel_off 0 0
rsel1 sel_off sel1 1k
rsel2 sel_off sel2 1k
rsel3 sel_off sel3 1k
rsel4 sel_off sel4 1k
rsel5 sel_off sel5 1k

* channel 0 steps 1 V up and down
vch0 ch0_source 0 pwl(0 0 0.5u 0.1 {t_rise} 0.1 {t_rise + 2n} 1.1 {t_fall} 1.1 {t_fall + 2n} 0.1)
rch0 ch0_source ch0 10k
vmid mid_source 0 pwl(0 0 0.5u 0.6)
rch1 mid_source ch1 10k
rch2 mid_source ch2 10k
rch3 mid_source ch3 10k
rch4 mid_source ch4 10k
rch5 mid_source ch5 10k

* both attenuators see the settle bench's top level on channel 6
vhv0 hv0_source 0 pwl(0 0 0.5u {min(3.3, vddh)})
rhv0 hv0_source hv0 {r_source}
vhv1 hv1_source 0 pwl(0 0 0.5u {min(3.3, vddh)})
rhv1 hv1_source hv1 {r_source}

xs vdd vddh 0 ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en aout tap_path
caout aout 0 50p

* a second path at mid-range under a DC load, for the pad resistance
rload_ch0 mid_source load_ch0 10k
rload_hv mid_source load_hv 10k
xl vdd vddh 0 load_ch0 ch1 ch2 ch3 ch4 ch5 load_hv load_hv
+ sel0 sel_off sel_off sel_off sel_off sel_off sel_off sel_off en load_aout tap_path
cload_aout load_aout 0 50p
rload_aout load_aout 0 {r_load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ch0) v(xs.bout) v(xl.bout) v(load_aout) v(hv0) v(hv0_source) v(hv1) v(hv1_source) v(xs.att0) v(xs.att1)
tran 10n 58u 0 50n
wrdata blocks.txt v(ch0) v(xs.bout) v(xl.bout) v(load_aout) v(hv0) v(hv0_source) v(hv1) v(hv1_source) v(xs.att0) v(xs.att1)
echo "block runs finished"
.endc
