.param sel_step=0.1

* enables, and channel 0 on path A and channel 1 on path B, at 1 us
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vsel_a sel_a 0 pwl(0 0 1u 0 1.002u {sel_step})
vsel_b sel_b 0 pwl(0 0 1u 0 1.002u {2 * sel_step})

* one model path per tester load, an instance a pad on shared taps
.subckt wide_path ch0_source ch1_source mid_source hv_source sel_a sel_b en aout aoutb
rch0 ch0_source ch0 10k
rch1 ch1_source ch1 10k
rmid mid_source mid 10k
rhv hv_source hv 10k
npath ch0 ch1 mid mid mid mid hv hv sel_a en 0 0 att0 att1 aout tap_path_model
+ sel_step={sel_step} en_threshold={vdd / 2} $PARAMETERS
npath_b ch0 ch1 mid mid mid mid hv hv sel_b en 0 0 att0 att1 aoutb tap_path_model
+ sel_step={sel_step} en_threshold={vdd / 2} att_load=0 $PARAMETERS
.ends wide_path
.model tap_path_model tap_path
x10 ch0_source ch1_source mid_source hv_source sel_a sel_b en aout10 aoutb10 wide_path
c10 aout10 0 10p
cb10 aoutb10 0 10p
x50 ch0_source ch1_source mid_source hv_source sel_a sel_b en aout50 aoutb50 wide_path
c50 aout50 0 50p
cb50 aoutb50 0 50p
x100 ch0_source ch1_source mid_source hv_source sel_a sel_b en aout100 aoutb100 wide_path
c100 aout100 0 100p
cb100 aoutb100 0 100p
