* supplies, enables, and channel 0 on path A and channel 1 on path B, behind 1 kOhm
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddh vddh 0 pwl(0 0 0.5u {vddh})
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_source en 1k
rena en_source ena 1k
renb en_source enb 1k
vsel_on sel_on_source 0 pwl(0 0 1u 0 1.002u {vdd})
rsel_on sel_on_source sel_on 1k
rselb_on sel_on_source selb_on 1k
vsel_off sel_off 0 0
rsel_off sel_off sel_idle 1k

* one transistor path per tester load, both pads loaded alike
.subckt wide_path ch0_source ch1_source mid_source hv_source sel_on selb_on sel_idle ena enb en vdd vddh aout aoutb
rch0 ch0_source ch0 10k
rch1 ch1_source ch1 10k
rmid mid_source mid 10k
rhv hv_source hv 10k
xpath vdd vddh 0 ch0 ch1 mid mid mid mid hv hv
+ sel_on sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle ena aout
+ sel_idle selb_on sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle enb aoutb
+ sel_idle sel_idle en tap_path
.ends wide_path
x10 ch0_source ch1_source mid_source hv_source sel_on selb_on sel_idle ena enb en vdd vddh aout10 aoutb10 wide_path
c10 aout10 0 10p
cb10 aoutb10 0 10p
x50 ch0_source ch1_source mid_source hv_source sel_on selb_on sel_idle ena enb en vdd vddh aout50 aoutb50 wide_path
c50 aout50 0 50p
cb50 aoutb50 0 50p
x100 ch0_source ch1_source mid_source hv_source sel_on selb_on sel_idle ena enb en vdd vddh aout100 aoutb100 wide_path
c100 aout100 0 100p
cb100 aoutb100 0 100p
