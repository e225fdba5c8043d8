startup: bias start-up on an enable edge and on a VDDH ramp, against a bias without start-up devices
.include $ROOT/build/cells/tap_bias_nostart.spice

* supplies
vvdd vdd 0 {vdd}
vvddh_edge vddh_edge 0 pwl(0 0 10u {vddh})
vvddh_ramp vddh_ramp 0 pwl(0 0 1m {vddh})
vvddh_ref vddh_ref 0 {vddh}

* enable
ven_edge en_edge_source 0 pwl(0 0 50u 0 50.01u {vdd})
ren_edge en_edge_source en_edge 1k
ven_high en_high_source 0 {vdd}
ren_high en_high_source en_high 1k

* enable case; each bias's second leg sinks from VDDH, since its load never reaches the core
xls_edge en_edge en_h_edge en_hb_edge vdd vddh_edge 0 tap_ls
xbias_edge en_h_edge en_hb_edge bias_edge vddh_edge vddh_edge 0 tap_bias
vibias_edge ibias_edge bias_edge 0
xbuf_edge inp_edge bout_edge bout_edge ibias_edge en_h_edge en_hb_edge vddh_edge 0 tap_buf
vin_edge in_edge 0 0.7
rin_edge in_edge inp_edge 10k
cbout_edge bout_edge 0 100f
cibias_edge ibias_edge 0 100f
cenh_edge en_h_edge 0 100f
cenhb_edge en_hb_edge 0 100f

* ramp case
xls_ramp en_high en_h_ramp en_hb_ramp vdd vddh_ramp 0 tap_ls
xbias_ramp en_h_ramp en_hb_ramp bias_ramp vddh_ramp vddh_ramp 0 tap_bias
vibias_ramp ibias_ramp bias_ramp 0
xbuf_ramp inp_ramp bout_ramp bout_ramp ibias_ramp en_h_ramp en_hb_ramp vddh_ramp 0 tap_buf
vin_ramp in_ramp 0 0.7
rin_ramp in_ramp inp_ramp 10k
cbout_ramp bout_ramp 0 100f
cibias_ramp ibias_ramp 0 100f
cenh_ramp en_h_ramp 0 100f
cenhb_ramp en_hb_ramp 0 100f

* reference without start-up, set in its working state by the operating point
ven_h_ref en_h_ref_source 0 {vddh}
ren_h_ref en_h_ref_source en_h_ref 1k
ven_hb_ref en_hb_ref_source 0 0
ren_hb_ref en_hb_ref_source en_hb_ref 1k
xbias_ref en_h_ref en_hb_ref bias_ref vddh_ref vddh_ref 0 tap_bias_nostart
vibias_ref ibias_ref bias_ref 0
xbuf_ref inp_ref bout_ref bout_ref ibias_ref en_h_ref en_hb_ref vddh_ref 0 tap_buf
vin_ref in_ref 0 0.7
rin_ref in_ref inp_ref 10k
cbout_ref bout_ref 0 100f
cibias_ref ibias_ref 0 100f
cenh_ref en_h_ref 0 100f
cenhb_ref en_hb_ref 0 100f
.nodeset v(xbias_ref.nbias)=0.6 v(xbias_ref.pbias)={vddh-1.2} v(ibias_ref)={vddh-1.2}

.control
set num_threads=1
save i(vibias_edge) i(vibias_ramp) i(vibias_ref)

* both cases start with their VDDH at 0, so every node of theirs starts at 0
tran 20n 1.05m

* reference current at the end
let reference = -1
meas tran reference find i(vibias_ref) at=1.05m
if reference < 0.2u
  echo "error: the reference bias is not in its working state"
  quit 1
end

* error against the reference, in parts of one
let error_edge = abs(i(vibias_edge) / reference - 1)
let error_ramp = abs(i(vibias_ramp) / reference - 1)
let final_error_edge = 99
let final_error_ramp = 99
meas tran final_error_edge find error_edge at=1.05m
meas tran final_error_ramp find error_ramp at=1.05m

* A bias that ends outside the 2 % band has not started within the run. Its start
* time is then at least the time from its start event to the end of the run, and
* that lower bound is printed, which fails the 10 us limit.
let start_edge_us = (1.05m - 50u) * 1e6
let start_ramp_us = (1.05m - 1m) * 1e6
let started_edge = 0
let started_ramp = 0

* last entry into the 2 % band
if final_error_edge le 0.02
  let enter_edge = -1
  meas tran enter_edge when error_edge=0.02 fall=last
  if enter_edge < 50u
    echo "error: no entry into the 2 % band after the enable"
    quit 1
  end
  let start_edge_us = (enter_edge - 50u) * 1e6
  let started_edge = 1
else
  echo "the enable-edge bias ends outside 2 % of the reference; start_edge_us is a lower bound"
end
if final_error_ramp le 0.02
  let enter_ramp = -1
  meas tran enter_ramp when error_ramp=0.02 fall=last
  if enter_ramp < 0
    echo "error: no entry into the 2 % band on the VDDH ramp"
    quit 1
  end
  let start_ramp_us = (enter_ramp - 1m) * 1e6
  let started_ramp = 1
else
  echo "the VDDH-ramp bias ends outside 2 % of the reference; start_ramp_us is a lower bound"
end

let start_us = start_edge_us
if start_ramp_us > start_edge_us
  let start_us = start_ramp_us
end
let reference_ua = reference * 1e6
print start_us start_edge_us start_ramp_us started_edge started_ramp reference_ua
.endc
.end
