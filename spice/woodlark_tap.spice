* woodlark_tap top level with estimated wire loads

* analog path: attenuators, mux, bias, buffer and pad stage
.subckt tap_path VDD VDDH VSS ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en aout

* attenuators, each on while its own channel is selected
xatt0 hv0 att0 sel6 VDD VDDH VSS tap_atten
xatt1 hv1 att1 sel7 VDD VDDH VSS tap_atten

* idle gates hold their middle node at guard, which follows bus and never passes 1.32 V
xmux ch0 ch1 ch2 ch3 ch4 ch5 att0 att1 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bus guard VDD VSS tap_mux

* power-down for bias, buffer and pad switch
xls en en_h en_hb VDD VDDH VSS tap_ls
xbias en_h en_hb ibias VDDH VSS tap_bias

* the loop is closed here, ahead of the pad switch
xbuf bus bout bout ibias en_h en_hb VDDH VSS tap_buf
xpad bout aout en_h en_hb VDDH VSS tap_pad

* guard of the idle mux gates, its loop closed here, and bout while an attenuator is on
xguard bout guard guard sel6 sel7 en en_hb ibias VDD VDDH VSS tap_guard

* wire loads until drawn
cbus bus VSS 200f
catt0 att0 VSS 100f
catt1 att1 VSS 100f
cbout bout VSS 100f
cguard guard VSS 100f
cibias ibias VSS 100f
cenh en_h VSS 100f
cenhb en_hb VSS 100f
csel0 sel0 VSS 100f
csel1 sel1 VSS 100f
csel2 sel2 VSS 100f
csel3 sel3 VSS 100f
csel4 sel4 VSS 100f
csel5 sel5 VSS 100f
csel6 sel6 VSS 100f
csel7 sel7 VSS 100f
cen en VSS 100f
.ends tap_path

* whole macro with the serial test port on its own supply
.subckt woodlark_tap VDD VDDH VDDD VSS ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sclk sdi csn rst_n sdo aout
* path B's selects and the attenuator enables drive nothing yet, and the
* attenuators still follow path A's sel6 and sel7
xctrl sclk sdi csn rst_n en en_a en_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 att_en0 att_en1 sdo VDDD VSS tap_ctrl
xpath VDD VDDH VSS ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en aout tap_path
csclk sclk VSS 100f
csdi sdi VSS 100f
ccsn csn VSS 100f
crstn rst_n VSS 100f
csdo sdo VSS 100f
.ends woodlark_tap
