* Judged steps on channel 0 behind 10 kOhm: 1 V up and down between 0.1 V and 1.1 V,
* then a move to 0.5 V and 0.2 V up and down between 0.5 V and 0.7 V. Channel 1, read on
* path B, steps the other way at the same edges. No block run of the model's parameters
* uses these levels, these steps or these loads.
vch0 ch0_source 0 pwl(0 0 0.5u 0.1 10u 0.1 10.002u 1.1 30u 1.1 30.002u 0.1 50u 0.1 50.002u 0.5
+ 60u 0.5 60.002u 0.7 80u 0.7 80.002u 0.5)
vch1 ch1_source 0 pwl(0 0 0.5u 1.1 10u 1.1 10.002u 0.1 30u 0.1 30.002u 1.1 50u 1.1 50.002u 0.7
+ 60u 0.7 60.002u 0.5 80u 0.5 80.002u 0.7)
vmid mid_source 0 pwl(0 0 0.5u 0.6)
vhv hv_source 0 0
