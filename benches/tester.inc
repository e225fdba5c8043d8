* The kit's standard-cell flip-flops can stall the step control partway up an
* sclk edge (timestep too small). A tighter truncation error limit avoids it.
.option trtol=1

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
