* internal nodes behind 10 kOhm, the direct channels on one sweep and the hv channels on another
vdirect s_direct 0 0.1
vhigh s_high 0 0
rch0 s_direct ch0 10k
rch1 s_direct ch1 10k
rch2 s_direct ch2 10k
rch3 s_direct ch3 10k
rch4 s_direct ch4 10k
rch5 s_direct ch5 10k
rhv0 s_high hv0 10k
rhv1 s_high hv1 10k

* channel index in volts, select level (index + 1) sel_step, enable held, and each
* attenuator on while its channel is selected
vindex index 0 0
bsel sel 0 v = 0.1 * (v(index) + 1)
ven en 0 {vdd}
batt_en0 att_en0 0 v = {vdd} * (abs(v(index) - 6) < 0.5)
batt_en1 att_en1 0 v = {vdd} * (abs(v(index) - 7) < 0.5)
vvddh vddh 0 {vddh}

npath ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1 sel en att_en0 att_en1 att0 att1 aout path
caout aout 0 50p

* A DC sweep loads every node with gmin, and an internal node of the path model
* that carries its equation as a small current would read low by the ratio of
* gmin to that current's scale. gmin is lowered to keep this out of the error.
.option gmin=1e-18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let top = v(vddh)
set top = "$&top"

foreach index 0 1 2 3 4 5
  alter vindex dc = $index
  dc vdirect 0.1 1.32 0.005
  wrdata linearity_ch{$index}.txt v(s_direct) v(aout)
end

foreach index 6 7
  alter vindex dc = $index
  dc vhigh 0 $top 0.0125
  wrdata linearity_ch{$index}.txt v(s_high) v(aout)
end
.endc
.end
