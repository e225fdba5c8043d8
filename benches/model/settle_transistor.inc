* supplies
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddh vddh 0 pwl(0 0 0.5u {vddh})

* the tester's frames, decoded as tap_ctrl decodes them, with its csn timing
.include $ROOT/build/vectors/model_settle.inc
.include $GATES
rcsn t_csn csn 1k
ccsn csn 0 100f

* channels as in the settle bench, with channel 2 at 0.5 V for path B, behind 10 kOhm
vch0 s_ch0 0 0.1
vch1 s_ch1 0 1.1
vch2 s_ch2 0 0.5
vch3 s_ch3 0 0.6
vch4 s_ch4 0 0.6
vch5 s_ch5 0 0.6
vhv0 s_hv0 0 pwl(0 0 0.5u {min(3.3, vddh)})
vhv1 s_hv1 0 pwl(0 0 0.5u 1.5)
rch0 s_ch0 ch0 10k
rch1 s_ch1 ch1 10k
rch2 s_ch2 ch2 10k
rch3 s_ch3 ch3 10k
rch4 s_ch4 ch4 10k
rch5 s_ch5 ch5 10k
rhv0 s_hv0 hv0 10k
rhv1 s_hv1 hv1 10k

xpath vdd vddh 0 ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ena aout
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 enb aoutb
+ att_en0 att_en1 en tap_path
caout aout 0 50p
caoutb aoutb 0 50p
