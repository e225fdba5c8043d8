* supplies, enable and channel 0 selected, behind 1 kOhm
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddh vddh 0 pwl(0 0 0.5u {vddh})
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_source en 1k
vsel0 sel0_source 0 pwl(0 0 1u 0 1.002u {vdd})
rsel0 sel0_source sel0 1k
vsel_off sel_off 0 0
rsel_off sel_off sel_idle 1k

* one transistor path per tester load
.subckt wide_path ch0_source mid_source hv_source sel0 sel_idle en vdd vddh aout
rch0 ch0_source ch0 10k
rmid mid_source mid 10k
rhv hv_source hv 10k
xpath vdd vddh 0 ch0 mid mid mid mid mid hv hv
+ sel0 sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle en aout tap_path
.ends wide_path
x10 ch0_source mid_source hv_source sel0 sel_idle en vdd vddh aout10 wide_path
c10 aout10 0 10p
x50 ch0_source mid_source hv_source sel0 sel_idle en vdd vddh aout50 wide_path
c50 aout50 0 50p
x100 ch0_source mid_source hv_source sel0 sel_idle en vdd vddh aout100 wide_path
c100 aout100 0 100p
