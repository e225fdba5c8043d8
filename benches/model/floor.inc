* supplies, enable and channel 0 selected, behind 1 kOhm
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddh vddh 0 pwl(0 0 0.5u {vddh})
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_source en 1k
vsel0 sel0_source 0 pwl(0 0 1u 0 1.002u {vdd})
rsel0 sel0_source sel0 1k
vsel_off sel_off 0 0
rsel_off sel_off sel_idle 1k

* Channel 0 follows a parabola from 0.3 V to 0.9 V over 6 us, so the current into the
* load grows by 2.4 uA every 0.5 us, up to where the floor engages.
vramp ramp_source 0 pwl(0 0 0.5u 0.3 6u 0.3 6.5u 0.3042 7u 0.3167 7.5u 0.3375 8u 0.3667
+ 8.5u 0.4042 9u 0.45 9.5u 0.5042 10u 0.5667 10.5u 0.6375 11u 0.7167 11.5u 0.8042 12u 0.9)
vmid mid_source 0 pwl(0 0 0.5u 0.6)
vhv hv_source 0 0
rch0 ramp_source ch0 10k
rmid mid_source mid 10k
rhv hv_source hv 10k
xramp vdd vddh 0 ch0 mid mid mid mid mid hv hv
+ sel0 sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle sel_idle en aout
+ 0 0 0 0 0 0 0 0 0 aoutb sel_idle sel_idle en tap_path
caout aout 0 220p

.control
set num_threads=1
save v(aout) v(xramp.xbuf.floor)
tran 10n 13u 0 20n

* load current where the floor engages, from the slope 0.1 us either side
let engage = -1
meas tran engage when v(xramp.xbuf.floor)=0.75 rise=1 from=6u
let early_time = engage - 0.1u
let late_time = engage + 0.1u
let early = 1e9
let late = -1e9
meas tran early find v(aout) at=$&early_time
meas tran late find v(aout) at=$&late_time
let floor_ua = 220e-12 * (late - early) / 0.2u * 1e6
echo "floor_ua = $&floor_ua"
echo "floor runs finished"
.endc
