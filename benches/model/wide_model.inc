.param sel_step=0.1

* enable and channel 0 selected at 1 us
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vsel sel 0 pwl(0 0 1u 0 1.002u {sel_step})

* one model path per tester load
.subckt wide_path ch0_source mid_source hv_source sel en aout
rch0 ch0_source ch0 10k
rmid mid_source mid 10k
rhv hv_source hv 10k
npath ch0 mid mid mid mid mid hv hv sel en aout tap_path_model
+ sel_step={sel_step} en_threshold={vdd / 2} $PARAMETERS
.ends wide_path
.model tap_path_model tap_path
x10 ch0_source mid_source hv_source sel en aout10 wide_path
c10 aout10 0 10p
x50 ch0_source mid_source hv_source sel en aout50 wide_path
c50 aout50 0 50p
x100 ch0_source mid_source hv_source sel en aout100 wide_path
c100 aout100 0 100p
