* supplies, ramped from a stated zero state
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddh vddh 0 pwl(0 0 0.5u {vddh})
vvddd vddd 0 pwl(0 0 0.5u {vdd})

* tester drivers: 2 ns edges behind 1 kOhm
rsclk t_sclk sclk 1k
rsdi t_sdi sdi 1k
rcsn t_csn csn 1k
rrstn t_rst_n rst_n 1k
csdo sdo 0 5p

* internal nodes behind 10 kOhm
rch0 s_ch0 ch0 10k
rch1 s_ch1 ch1 10k
rch2 s_ch2 ch2 10k
rch3 s_ch3 ch3 10k
rch4 s_ch4 ch4 10k
rch5 s_ch5 ch5 10k
rhv0 s_hv0 hv0 10k
rhv1 s_hv1 hv1 10k

xdut vdd vddh vddd 0 ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1 sclk sdi csn rst_n sdo aout aoutb woodlark_tap

* tester load on both pads
caout aout 0 50p
caoutb aoutb 0 50p

* serial test port as RTL in Icarus, with the pins of the synthesised tap_ctrl
* The kit's cell models carry no delays, so the selects and enables follow csn
* rising within the bridges' 1 ns edges, without the synthesised port's make delay.
.subckt tap_ctrl sclk sdi csn rst_n en en_a en_b
+ sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 att_en0 att_en1 sdo VDDD VSS
apins [sclk sdi csn rst_n] [d_sclk d_sdi d_csn d_rst_n] tap_ctrl_pin_in
actrl [d_sclk d_sdi d_csn d_rst_n]
+ [d_en d_en_a d_en_b d_sel_a7 d_sel_a6 d_sel_a5 d_sel_a4 d_sel_a3 d_sel_a2 d_sel_a1 d_sel_a0
+ d_sel_b7 d_sel_b6 d_sel_b5 d_sel_b4 d_sel_b3 d_sel_b2 d_sel_b1 d_sel_b0 d_att_en1 d_att_en0 d_sdo] tap_ctrl_rtl
alevels [d_en d_en_a d_en_b d_sel_a7 d_sel_a6 d_sel_a5 d_sel_a4 d_sel_a3 d_sel_a2 d_sel_a1 d_sel_a0
+ d_sel_b7 d_sel_b6 d_sel_b5 d_sel_b4 d_sel_b3 d_sel_b2 d_sel_b1 d_sel_b0 d_att_en1 d_att_en0 d_sdo]
+ [o_en o_en_a o_en_b o_sel_a7 o_sel_a6 o_sel_a5 o_sel_a4 o_sel_a3 o_sel_a2 o_sel_a1 o_sel_a0
+ o_sel_b7 o_sel_b6 o_sel_b5 o_sel_b4 o_sel_b3 o_sel_b2 o_sel_b1 o_sel_b0 o_att_en1 o_att_en0 o_sdo] tap_ctrl_pin_out

* drive of a kit and2_1 cell, from its delay against load
ren o_en en 3k
ren_a o_en_a en_a 3k
ren_b o_en_b en_b 3k
rsel_a0 o_sel_a0 sel_a0 3k
rsel_a1 o_sel_a1 sel_a1 3k
rsel_a2 o_sel_a2 sel_a2 3k
rsel_a3 o_sel_a3 sel_a3 3k
rsel_a4 o_sel_a4 sel_a4 3k
rsel_a5 o_sel_a5 sel_a5 3k
rsel_a6 o_sel_a6 sel_a6 3k
rsel_a7 o_sel_a7 sel_a7 3k
rsel_b0 o_sel_b0 sel_b0 3k
rsel_b1 o_sel_b1 sel_b1 3k
rsel_b2 o_sel_b2 sel_b2 3k
rsel_b3 o_sel_b3 sel_b3 3k
rsel_b4 o_sel_b4 sel_b4 3k
rsel_b5 o_sel_b5 sel_b5 3k
rsel_b6 o_sel_b6 sel_b6 3k
rsel_b7 o_sel_b7 sel_b7 3k
ratt_en0 o_att_en0 att_en0 3k
ratt_en1 o_att_en1 att_en1 3k
rsdo o_sdo sdo 3k
.ends tap_ctrl

.model tap_ctrl_pin_in adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
.model tap_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tap_ctrl.vvp"]
.model tap_ctrl_pin_out dac_bridge out_low=0 out_high={vdd}
