# woodlark-tap

woodlark-tap is an analog test-access macro for an IHP SG13G2 image-sensor chip. In
production test it routes any two of eight internal nodes to the analog pads AOUT and
AOUTB, so a tester reads one node, or two at the same instant and takes their
difference, and in normal operation it sleeps and draws only leakage. Channels 0 to 5
are 1.2 V nodes and enter the muxes directly. Channels 6 and 7 are 3.3 V nodes, each
divided by three in its own rhigh attenuator, which serves both paths. Each path (A to
AOUT, B to AOUTB) has an 8:1 lv transmission-gate mux, a unity-gain hv Miller buffer on
VDDH, and an hv switch and a series rppd resistor to its pad. The idle mux gates of each
path are guarded by tap_guard, a follower of the buffer output whose output stage sits
on VDD, so that no lv device of the mux sees more than VDD while a direct channel is
selected. While channel 6 or 7 is selected, tap_guard switches guard to the buffer
output, which follows the tap, so that a tap above VDD (at most VDDH/3) does not leak
into the guard. A serial test port on its own supply holds a channel code and an enable
for each path, and both paths share the attenuators and the bias.

```
    ch0..ch5 (VDD) ---------------------------------------------+ in0..in5 of both muxes
    hv0 (VDDH) -- tap_atten (on while A or B selects 6) -- att0 -+ in6 of both muxes
    hv1 (VDDH) -- tap_atten (on while A or B selects 7) -- att1 -+ in7 of both muxes

    path A   tap_mux -- bus --+ inp
                              tap_buf -- bout --+-- tap_pad -- AOUT
                              + inn ------------+
             guard <---------- tap_guard (VDD) <-- bout

    path B   tap_mux -- bus_b -- tap_buf -- bout_b -- tap_pad -- AOUTB, guarded as path A

    sclk sdi csn rst_n -- tap_ctrl (VDDD) -- sel_a[7:0], sel_b[7:0], att_en[1:0]
                             +-- en --- tap_ls -- tap_bias -- ibias (A), ibias_b (B)
                             +-- en_a -- tap_ls -- path A buffer, guard and pad switch
                             +-- en_b -- tap_ls -- path B buffer, guard and pad switch
```

## Results

Worst figure of each row over the four locked corners (tt; slow_vddh_low: ss, 0 C,
VDD 1.32 V, VDDH 3.0 V; slow_vdd_low: ss, 0 C, 1.08 V, 3.6 V; fast_hot: ff, 70 C,
1.32 V, 3.6 V), from `signoff run signoff/woodlark_tap.toml` in a run of `.ci/run` on a
clean clone of commit 1d2be72, with the kit's corner models. Every figure covers both
paths: a bench either drives both paths and reports the worse, or, for the offset rows,
reports each path and the difference as rows of their own. The source column names the
netlist of each bench: "extracted" means both attenuators from their extracted layout
(capacitance only) with every other block as its schematic, "schematic" means a bench
that holds no attenuator. The rows with samples use 30 fixed-seed mismatch samples at
tt and the 3-sigma statistic about the mean, judged on both sides. Rows marked open are
in signoff/pending and end the run SIGNOFF OPEN.

| row | limit | worst figure | at | bench | source |
|---|---|---|---|---|---|
| off_current | at most 100 nA | 9.10 nA, both paths asleep (test port apart) | fast_hot | idle | extracted |
| test_current | at most 40 uA, tt | 24.17 uA, A on channel 6 and B on channel 7, both attenuators on | tt | active | extracted |
| offset (path A, 0.7 V) | within ±12 mV | -4.86 mV to +4.28 mV (1) | tt | offset | extracted |
| offset_low (path A, 0.1 V) | within ±12 mV | -4.87 mV to +4.33 mV | tt | offset | extracted |
| offset_high (path A, VDD) | within ±12 mV | -4.86 mV to +4.25 mV | tt | offset | extracted |
| offset_b (path B, 0.7 V) | within ±12 mV | -5.90 mV to +5.01 mV | tt | offset | extracted |
| offset_low_b (path B, 0.1 V) | within ±12 mV | -5.91 mV to +5.07 mV | tt | offset | extracted |
| offset_high_b (path B, VDD) | within ±12 mV | -5.88 mV to +4.97 mV | tt | offset | extracted |
| diff_offset (AOUT - AOUTB, 0.7 V) | within ±12 mV | -6.83 mV to +7.14 mV | tt | offset | extracted |
| diff_offset_low (0.1 V) | within ±12 mV | -6.88 mV to +7.18 mV | tt | offset | extracted |
| diff_offset_high (VDD) | within ±12 mV | -6.80 mV to +7.11 mV | tt | offset | extracted |
| ratio | within ±0.5 % | -0.234 % to +0.239 % (2) | tt | ratio | extracted |
| settling | at most 20 us | 9.57 us (path A onto channel 6 and path B onto channel 7 from park, one path a tap) | slow_vdd_low | settle | extracted |
| phase_margin | at least 55 deg | 98.0 deg at 100 pF | fast_hot | loop | schematic |
| isolation (stretch) | at least 60 dB | 129.9 dB (3) | tt | isolation | extracted |
| path_isolation | at least 60 dB | 144.7 dB (3) | slow_vddh_low | isolation | extracted |
| scan_typical | 8 channels at tt | 8 at both pads | tt | scan | extracted |
| scan | 8 channels | 8 at both pads at every corner | all | scan | extracted |
| bias_startup | at most 10 us | 0.60 us | slow_vddh_low | startup | schematic |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknowns after reset | Icarus | logic | RTL and netlist |
| lv_peak | at most 1.32 V | 1.205 V | slow_vdd_low | wake | extracted |
| bout_peak | at most 1.32 V | 1.31984 V, the settled level of a step to VDD 1.32 V (4) | slow_vddh_low | overshoot | extracted |
| guard_break_peak | at most 1.32 V | 1.283 V | slow_vddh_low | overshoot | extracted |
| guard_step_peak | at most 1.32 V | 1.277 V | slow_vddh_low | overshoot | extracted |
| guard_small_step_peak | at most 1.32 V | 1.273 V | slow_vddh_low | overshoot | extracted |
| guard_wake_peak | at most 1.32 V | 1.301 V | slow_vddh_low | overshoot | extracted |
| guard_high | at most 1.32 V | 1.153 V, the higher guard | tt | offset | extracted |
| bus_break_peak | at most 1.32 V | 1.319997 V, the channel's own level (4) | slow_vddh_low | overshoot | extracted |
| bus_step_peak (open) | at most 1.32 V | 1.3244 V, missed also at slow_vddh_low (1.3212 V) (5) | fast_hot | overshoot | extracted |
| bus_small_step_peak (open) | at most 1.32 V | 1.3202 V, missed also at slow_vddh_low (1.3202 V) (5) | fast_hot | overshoot | extracted |
| bus_wake_peak (open) | at most 1.32 V | 1.3247 V, missed also at slow_vddh_low (1.3211 V) (5) | fast_hot | overshoot | extracted |
| tap_high | within ±0.1 % | -0.069 %, VDD at 1.08 V, one path on channel 7 and the other off (6) | fast_hot | tap_high | extracted |
| guard_phase_margin | at least 55 deg | 85.5 deg, 0.1 V in a break | slow_vddh_low | guard_loop | schematic |
| break_before_make | at most 1.1 | 1.005 | slow_vdd_low | ctrl | schematic |
| second_select_peak | at most 0.25 | 0.030 | slow_vdd_low | ctrl | schematic |
| break_to_make | at least 0 ns | 850.9 ns | fast_hot | ctrl | schematic |
| shifter_off | at most 0.3 V | 1 uV | fast_hot | shifter | extracted |
| slew_rate | at least 0.26 V/us | 0.483 V/us | slow_vddh_low | slew | extracted |
| model_settling | at most 15 % | 5.20 % (path B) | slow_vdd_low | model | model against extracted |
| model_settling_wide | at most 15 % | 13.07 % | fast_hot | model | model against extracted |
| flow_setup_slack | at least 0 ns | 6.350 ns | slow, routed | flow | routed layout |
| flow_hold_slack | at least 0 ns | 0.122 ns | fast, routed | flow | routed layout |
| flow_violations | 0 | 0 | routed | flow | routed layout |

(1) The 30 samples use the same fixed seeds as before, but the draws that each device
gets depend on its place in the netlist, so the second path gave path A other draws.
The CI run of 8a59ce3, with one path, read -7.99 mV to +6.89 mV for path A, a wider
band. A run of 300 samples of the lean buffer with one path reads a sigma of 1.97 mV
(doc/datasheet.rst, run B), between the 30-sample sigmas of 2.48 mV then and 1.53 mV
(path A) and 1.82 mV (path B) here. Two independent paths of that sigma give a
difference of about 2.8 mV sigma, 8.4 mV at 3 sigma, and their systematic offset cancels.
(2) The ratio was run at tt only in CI. The crossings are in doc/crossings.rst. The
strips take their draws by their place in the extracted netlist, which moved when the
shifter's devices were placed beside its inverter, so the same seeds gave other draws.
The CI run of 56320f9 read -0.310 % to +0.265 % (sigma 0.096 %), this one a sigma of
0.079 %. The nominal ratio of the attenuator alone did not move (Layout below).
(3) In every idle window each pad moved by less than 0.4 uV, so both figures are the
floor of the simulation and no coupling was found. The 66 dB of earlier runs was the
integration error of the pad's own level (doc/design_notes.rst, isolation read at the
integration floor).
(4) The channel ends at VDD, so at VDD 1.32 V the settled buffer output and bus are
themselves at the limit. These rows hold because neither rises past the channel level.
(5) As bout lands, the input device Min_pos of tap_buf turns back on and returns its
gate charge to bus, and at a channel at VDD only the PMOS halves of the selected gate
(about 310 kOhm) and the 10 kOhm source hold bus, so it rises a few millivolts above the
channel level. Three changes to the input stage are recorded in doc/design_notes.rst
(lean buffer). The overshoot bench now puts both paths on channel 0 and reads the
higher of the two buses, which gives the single path's figures within 0.1 mV. On that
bench the guards stay at least 18 mV below VDD.
(6) A tap that one path selects is an idle input of the other path's mux, whose guard
sits at VSS while that path is off. The single path read -0.027 % here (CI run of
8a59ce3).

The flow rows are timed by OpenSTA at the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) standard-cell corners, with a 5 % derate.

signoff labels the rows of this configuration "on the schematic" because the mux,
buffer and other blocks are schematics, although its runs take the attenuator from the
extracted netlist (build/signoff/woodlark_tap/netlists/tap_atten.spice). The serial port
runs as its RTL in Icarus through ngspice's d_cosim in every whole-path bench. Only the
ctrl bench simulates the synthesised port's transistors, with both paths' selects on
transistor muxes, because they took about 80 % of each time step
(doc/design_notes.rst, two paths on the synthesised port over the CI time).

The scan at tt (the scan bench in the CI run above, extracted) reads the same at both
pads to the printed 0.1 uV. Each frame puts path A on channel k and path B on channel
k + 4 (mod 8).

| channel | node (V) | expected (V) | AOUT (V) | AOUTB (V) | error (mV) |
|---|---|---|---|---|---|
| 0 | 0.10 | 0.1000 | 0.099823 | 0.099823 | -0.177 |
| 1 | 0.30 | 0.3000 | 0.299803 | 0.299803 | -0.197 |
| 2 | 0.50 | 0.5000 | 0.499799 | 0.499799 | -0.201 |
| 3 | 0.70 | 0.7000 | 0.699795 | 0.699795 | -0.205 |
| 4 | 0.90 | 0.9000 | 0.899786 | 0.899786 | -0.214 |
| 5 | 1.05 | 1.0500 | 1.049780 | 1.049780 | -0.222 |
| 6 | 1.20 | 0.4000 | 0.398836 | 0.398836 | -1.164 |
| 7 | 2.40 | 0.8000 | 0.797775 | 0.797775 | -2.225 |

The direct channels read about 0.2 mV low, the systematic offset of the lean buffer,
whose first-stage output sits 62 to 90 mV below its mirror node. Channels 6 and 7 read
lower mostly because the attenuator's current drops across the bench's 10 kOhm source
resistance ahead of the node: 2.4 V over the 4.37 MOhm of its three strings at tt (from
the rhigh fit, r = 3238 Ohm/um) is about 0.55 uA, 5.5 mV at the node and 1.8 mV at the
tap.

CI time: `.ci/run` on a clean clone of commit 1d2be72 with an empty HOME and ../shared
beside it took 2068 s (34.5 min) on this 8-core machine, and ended with 194 passed,
0 failed. Each bench runs one ngspice thread, and signoff spreads the benches and
corners over the cores. The times below are from that run, the per-run ones from the
run folders' file times.

| part | time |
|---|---|
| build and project tests | about 50 s |
| `signoff run signoff/tap_atten.toml` | 102 s, of which its rows 97 s and the fault tap_via_missing 5 s |
| `signoff run signoff/woodlark_tap.toml` | 1917 s |
| its rows | 1745 s, 13080 s of one core in all |
| its faults, run side by side | 170 s: no_startup_device 169 s, buf_tail_width 131 s, buf_source_count 31 s, code_b_shifted 2 s |
| ctrl | 1169 to 1272 s a corner |
| model | 528 to 608 s a corner |
| scan | 155 to 190 s a corner |
| shifter | 115 to 195 s a corner |
| tap_high | 93 to 105 s a corner |
| settle | 81 to 91 s a corner |
| overshoot | 86 to 111 s a corner and load |
| offset, 30 samples at tt | 35 to 50 s a sample |
| flow | 82 s |
| every other run | under 85 s (idle 13 to 17 s, active 33 s) |

The ctrl bench, the only one that simulates the synthesised port's transistors, sets
the length of the run: it starts once every run of the locked rows has been started,
about 8 minutes into `signoff run signoff/woodlark_tap.toml`, and ends about 29 minutes
into it. The rows took 1362 s in the CI run of 56320f9 and 1537 s in that of ba98106,
with the ctrl bench at 891 to 944 s and 986 to 1061 s a corner, against 1745 s and
1169 to 1272 s here, so the margin to 30 minutes depends on the machine's speed
of the day, and this run missed it. Two earlier runs of the two-path sign-off, with the
scan, idle and active benches still on the synthesised port, took 2217 s (on 700b142,
where the model bench stopped at fast_hot) and 1906 s (on a929846, 194 passed,
0 failed); doc/design_notes.rst (two paths on the synthesised port over the CI time)
has their figures. On a machine with two cores the rows would take about 6500 s,
within the 120 minutes that a CI run may take.

A last run of `.ci/run` on a clean clone of commit 300885c, with no ../shared beside it,
whose changes after 1d2be72 are documents, comments and the shifter_edge deck's
arithmetic, read every figure of both configurations the same and ended with 194 passed,
0 failed in 1973 s (rows 1655 s).

## Use

```
make scan        # the eight channels at tt, read at both pads
make production  # the tester's production sequence on the path model at tt
make linearity   # pad error over each channel's input range on the path model at tt
make plots       # the datasheet's plots, into doc/plots
make flow        # tap_ctrl through the stock OpenROAD flow, into build/flow
make layout      # the drawn attenuator, build/gds/tap_atten.gds
make rule-check  # LU.b and wide-line spacing on the drawn attenuator
make crossings   # each block's shortest bench at the crossings, outside CI
make test        # build from source, project tests, signoff run, pending list
```

`make scan` builds the cells and the serial port's RTL for d_cosim and prints one line
per channel and pad (node level, expected pad level, pad level, error), path A on
channel k and path B on channel k + 4 (mod 8) in each frame. `make production` sends its own frames
(benches/frames/production.frames) to tap_ctrl's RTL in Icarus, which ngspice runs
through d_cosim to drive two instances of the path model, one per pad, and prints the
single-ended readings of both pads, the zero reading and the differences of four channel
pairs with the zero subtracted. `make layout` runs layout/tap_atten.py in KLayout
with the kit's PCells, and `make layout-png` writes doc/tap_atten.png from the same
script. `make crossings` writes its records to build/crossings/, and doc/crossings.rst
keeps them. `make test` ends with a line `N passed, N failed`; `.ci/run` checks the
tools, runs it and prints the CI time. The datasheet is doc/datasheet.rst.

## Layout

tap_atten is drawn by layout/tap_atten.py with no general router. The 135 strips and
four edge dummies form one row at a 1.32 um pitch, the upper and lower strips interleaved
so that each of the six strings has its centroid at the centre of the row. The series
links run in Metal2 tracks above and below the strips, and the three strings of an arm
meet only on the top, tap and bottom trunks. A ptap ring surrounds the array. The
switches and the level shifter sit in one row beneath it, each within 20 um of a
substrate tie, with the lv inverter in its own NWell on VDD and Msense in an NWell of its
own on chain_2. The shifter's pull-downs sit beside its lv inverter, so en and inb are
short, and each has a free or quiet track on both sides, away from the other and from the
latch nets enable_h and enable_hb.

![tap_atten layout](doc/tap_atten.png)

doc/tap_atten.png is written by `make layout-png`. The figures below are from
`signoff run signoff/tap_atten.toml` in the CI run of 1d2be72, on the extracted layout
(capacitance only).

| figure | value |
|---|---|
| DRC (kit KLayout deck), LVS (Magic and Netgen) | clean, match |
| area | 22197 um² (188.7 um by 117.6 um); about 19000 um² was budgeted for each attenuator |
| wiring capacitance | 1790 fF over all nets |
| nominal ratio error, alone into one mux input, 3.0 V in | -0.0120 % (slow_vddh_low) to -0.0705 % (fast_hot), limit of the row ±0.1 % |
| largest voltage across the shifter's lv inverter, en edges from an and2_1 with 100 fF (shifter_lv_stress) | 1.337 V at slow_vddh_low and 1.332 V at fast_hot, against 1.419 V and 1.368 V for a kit inv_1 on an and2_1; 1.214 V at tt and 1.101 V at slow_vdd_low, against 1.32 V |
| own rule script (`make rule-check`) | 0 violations |

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, and the IHP
SG13G2 kit under `$PDK_ROOT`. The specification's limits are locked in
signoff/woodlark_tap.limits.toml, which signoff/woodlark_tap.toml includes together with
the project's own rows. signoff/tap_atten.toml signs off the drawn attenuator alone
(DRC, LVS, extraction, area, its nominal ratio and the stress on its shifter's lv
inverter), and in signoff/woodlark_tap.toml the
attenuator's layout key makes every whole-path bench simulate its extracted netlist.
crossings/crossings.toml adds the crossing corners and is run only by `make crossings`.
production/production.toml adds the production and linearity benches on the path model
and is run only by `make production` and `make linearity`.
Only a `signoff run` that ends in SIGNOFF PASS is signed off. Every row, cell or fault
that is not met or not built yet is listed in signoff/pending, which CI prints.

## Logic flow

flow/run.sh runs the kit's stock OpenROAD flow ($FLOW_HOME) on tap_ctrl for ihp-sg13g2
with flow/config.mk and flow/constraint.sdc, on one core, and the command bench `flow`
prints the worst setup and hold slack over the slow and fast corners, with a 5 % derate,
and the detailed-routing violations. sclk is a 100 ns clock. The frame capture
registers are clocked by csn rising, so csn is a second clock of the same period that
rises 15 ns after the last sclk rise of a frame. The four delay cells, make_gate and the
sixteen select gates and the two attenuator-enable gates carry dont_touch, and the
script checks that each is in the final netlist with its cell type.

Three paths are asynchronous by design. rst_n and frame_clear_n (csn through the four
delay cells, combined with rst_n) clear the flip-flops asynchronously. The SDC replaces
their recovery checks with a 10 ns `set_max_delay -ignore_clock_latency`, from rst_n and
from csn through `delay[3].stage/X`, and removes their removal checks with
`set_false_path -hold`. The make path from csn through the delay cells, make_gate and
the select gates ends at the enables, selects and attenuator enables, which drive the
level shifters, the muxes and the attenuators rather than a register, so those outputs
get only a 10 ns `set_max_delay`. The race between
make and decode is measured on transistors by the ctrl bench (row break_before_make).

## Contents

| path | contents |
|---|---|
| cells/ | xschem schematics of the analog leaf cells |
| layout/ | attenuator layout script and the own rule script |
| spice/woodlark_tap.spice | hand-written top level with estimated wire loads |
| rtl/tap_ctrl.sv | serial test port |
| model/tap_path.va | Verilog-A model of the path |
| benches/ | ngspice benches, the model bench, tester frame lists and the Icarus bench |
| flow/ | ORFS design configuration, SDC and flow script of tap_ctrl |
| production/ | production sequence on both pads and linearity sweep on the model |
| plots/ | gnuplot scripts of the datasheet plots |
| scripts/ | rhigh fit, attenuator array, frame, synthesis and crossing scripts |
| crossings/ | configuration of the crossing corners |
| tests/ | project tests, their cases and the planted faults |
| doc/ | datasheet and its plots, design review, design notes, crossing records, layout picture |
