.include $ROOT/build/vectors/production.inc

* tester drivers behind 1 kOhm into the port pins
rsclk t_sclk sclk 1k
rsdi t_sdi sdi 1k
rcsn t_csn csn 1k
rrstn t_rst_n rst_n 1k
csclk sclk 0 100f
csdi sdi 0 100f
ccsn csn 0 100f
crstn rst_n 0 100f

* serial test port in Icarus
apins [sclk sdi csn rst_n] [d_sclk d_sdi d_csn d_rst_n] pin_in
.model pin_in adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
actrl [d_sclk d_sdi d_csn d_rst_n]
+ [d_en d_ena d_enb d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_selb7 d_selb6 d_selb5 d_selb4 d_selb3 d_selb2 d_selb1 d_selb0 d_att_en1 d_att_en0 d_sdo] port
.model port d_cosim simulation="ivlng" sim_args=["tap_ctrl.vvp"]
alevels [d_en d_ena d_enb d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_selb7 d_selb6 d_selb5 d_selb4 d_selb3 d_selb2 d_selb1 d_selb0 d_att_en1 d_att_en0 d_sdo]
+ [en ena enb sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0 att_en1 att_en0 sdo] pin_out
.model pin_out dac_bridge out_low=0 out_high={vdd}
csdo sdo 0 5p

* select levels of the path model, channel k at (k + 1) sel_step
bsel_a sel_a 0 v = 0.1 * (v(sel0) + 2 * v(sel1) + 3 * v(sel2) + 4 * v(sel3)
+ + 5 * v(sel4) + 6 * v(sel5) + 7 * v(sel6) + 8 * v(sel7)) / {vdd}
bsel_b sel_b 0 v = 0.1 * (v(selb0) + 2 * v(selb1) + 3 * v(selb2) + 4 * v(selb3)
+ + 5 * v(selb4) + 6 * v(selb5) + 7 * v(selb6) + 8 * v(selb7)) / {vdd}

* internal nodes behind 10 kOhm, levels as in the scan bench
vch0 s_ch0 0 0.10
vch1 s_ch1 0 0.30
vch2 s_ch2 0 0.50
vch3 s_ch3 0 0.70
vch4 s_ch4 0 0.90
vch5 s_ch5 0 1.05
vhv0 s_hv0 0 pwl(0 0 0.5u 1.20)
vhv1 s_hv1 0 pwl(0 0 0.5u 2.40)
rch0 s_ch0 ch0 10k
rch1 s_ch1 ch1 10k
rch2 s_ch2 ch2 10k
rch3 s_ch3 ch3 10k
rch4 s_ch4 ch4 10k
rch5 s_ch5 ch5 10k
rhv0 s_hv0 hv0 10k
rhv1 s_hv1 hv1 10k

* path model, an instance a pad on shared taps
npath ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1 sel_a ena att_en0 att_en1 att0 att1 aout path
npath_b ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1 sel_b enb att_en0 att_en1 att0 att1 aoutb path att_load=0

* tester loads
caout aout 0 50p
caoutb aoutb 0 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(aout) v(aoutb) v(sel_a) v(sel_b) v(s_ch0) v(s_ch1) v(s_ch2) v(s_ch3) v(s_ch4) v(s_ch5) v(s_hv0) v(s_hv1)
tran 20n 446u 0 200n
wrdata production_wave.txt v(aout) v(aoutb) v(sel_a) v(sel_b) v(s_ch0) v(s_ch1) v(s_ch2) v(s_ch3) v(s_ch4) v(s_ch5) v(s_hv0) v(s_hv1)
.endc
.end
