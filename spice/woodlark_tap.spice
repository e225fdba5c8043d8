* woodlark_tap top level with estimated wire loads

* analog paths A and B: shared attenuators and bias, a mux, buffer and pad stage each
.subckt tap_path VDD VDDH VSS ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ena aout
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 enb aoutb
+ att_en0 att_en1 en

* attenuators, each on while either path selects its channel
xatt0 hv0 att0 att_en0 VDD VDDH VSS tap_atten
xatt1 hv1 att1 att_en1 VDD VDDH VSS tap_atten

* shared bias, on while either path is, with one output leg a buffer
xls en en_h en_hb VDD VDDH VSS tap_ls
xbias en_h en_hb ibias ibias_b VDDH VSS tap_bias

* Each path has its own enable shifter, so a path that is off draws no current
* and leaves its pad switch open.
xlsa ena ena_h ena_hb VDD VDDH VSS tap_ls
xlsb enb enb_h enb_hb VDD VDDH VSS tap_ls

* path A
* idle gates hold their middle node at guard, which follows bus and never passes 1.32 V
xmux ch0 ch1 ch2 ch3 ch4 ch5 att0 att1 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bus guard VDD VSS tap_mux

* the loop is closed here, ahead of the pad switch
xbuf bus bout bout ibias ena_h ena_hb VDDH VSS tap_buf
xpad bout aout ena_h ena_hb VDDH VSS tap_pad

* guard of the idle mux gates, its loop closed here, and bout while an attenuator is on
xguard bout guard guard sel6 sel7 ena ena_hb ibias VDD VDDH VSS tap_guard

* path B
xmux_b ch0 ch1 ch2 ch3 ch4 ch5 att0 att1 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 bus_b guard_b VDD VSS tap_mux
xbuf_b bus_b bout_b bout_b ibias_b enb_h enb_hb VDDH VSS tap_buf
xpad_b bout_b aoutb enb_h enb_hb VDDH VSS tap_pad
xguard_b bout_b guard_b guard_b selb6 selb7 enb enb_hb ibias_b VDD VDDH VSS tap_guard

* wire loads until drawn
cbus bus VSS 200f
cbus_b bus_b VSS 200f
catt0 att0 VSS 100f
catt1 att1 VSS 100f
cbout bout VSS 100f
cbout_b bout_b VSS 100f
cguard guard VSS 100f
cguard_b guard_b VSS 100f
cibias ibias VSS 100f
cibias_b ibias_b VSS 100f
cenh en_h VSS 100f
cenhb en_hb VSS 100f
cenah ena_h VSS 100f
cenahb ena_hb VSS 100f
cenbh enb_h VSS 100f
cenbhb enb_hb VSS 100f
csel0 sel0 VSS 100f
csel1 sel1 VSS 100f
csel2 sel2 VSS 100f
csel3 sel3 VSS 100f
csel4 sel4 VSS 100f
csel5 sel5 VSS 100f
csel6 sel6 VSS 100f
csel7 sel7 VSS 100f
cselb0 selb0 VSS 100f
cselb1 selb1 VSS 100f
cselb2 selb2 VSS 100f
cselb3 selb3 VSS 100f
cselb4 selb4 VSS 100f
cselb5 selb5 VSS 100f
cselb6 selb6 VSS 100f
cselb7 selb7 VSS 100f
catten0 att_en0 VSS 100f
catten1 att_en1 VSS 100f
cen en VSS 100f
cena ena VSS 100f
cenb enb VSS 100f
.ends tap_path

* whole macro with the serial test port on its own supply
.subckt woodlark_tap VDD VDDH VDDD VSS ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sclk sdi csn rst_n sdo aout aoutb
xctrl sclk sdi csn rst_n en ena enb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 att_en0 att_en1 sdo VDDD VSS tap_ctrl
xpath VDD VDDH VSS ch0 ch1 ch2 ch3 ch4 ch5 hv0 hv1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ena aout
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 enb aoutb
+ att_en0 att_en1 en tap_path
csclk sclk VSS 100f
csdi sdi VSS 100f
ccsn csn VSS 100f
crstn rst_n VSS 100f
csdo sdo VSS 100f
.ends woodlark_tap
