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
clean clone of commit 8a59ce3, with the kit's corner models. The source column names the
netlist of each bench: "extracted" means both attenuators from their extracted layout
(capacitance only) with every other block as its schematic, "schematic" means a bench
that holds no attenuator. The rows with samples use 30 fixed-seed mismatch samples at
tt and the 3-sigma statistic about the mean, judged on both sides. Rows marked open are
in signoff/pending and end the run SIGNOFF OPEN.

| row | limit | worst figure | at | bench | source |
|---|---|---|---|---|---|
| off_current | at most 100 nA | 4.79 nA (test port apart) | fast_hot | idle | extracted |
| test_current | at most 40 uA, tt | 13.04 uA | tt | active | extracted |
| offset (0.7 V) | within ±12 mV | -7.99 mV to +6.89 mV; fast_hot -8.27 to +6.94 mV, slow_vddh_low -7.89 to +6.95 mV (1) | tt | offset | extracted |
| offset_low (0.1 V) | within ±12 mV | -8.00 mV to +6.95 mV (1) | tt | offset | extracted |
| offset_high (VDD) | within ±12 mV | -7.97 mV to +6.85 mV (1) | tt | offset | extracted |
| ratio | within ±0.5 % | -0.309 % to +0.265 % (2) | tt | ratio | extracted |
| settling | at most 20 us | 9.56 us (onto channel 6 from park) | slow_vdd_low | settle | extracted |
| phase_margin | at least 55 deg | 98.1 deg at 100 pF | fast_hot | loop | schematic |
| isolation (stretch) | at least 60 dB | 66.0 dB | fast_hot | isolation | extracted |
| scan_typical | 8 channels at tt | 8 | tt | scan | extracted |
| scan | 8 channels | 8 at every corner | all | scan | extracted |
| bias_startup | at most 10 us | 0.63 us | slow_vddh_low | startup | schematic |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknowns after reset | Icarus | logic | RTL and netlist |
| lv_peak | at most 1.32 V | 1.203 V | slow_vdd_low | wake | extracted |
| bout_peak | at most 1.32 V | 1.31984 V, the settled level of a step to VDD 1.32 V (3) | slow_vddh_low | overshoot | extracted |
| guard_break_peak | at most 1.32 V | 1.283 V | slow_vddh_low | overshoot | extracted |
| guard_step_peak | at most 1.32 V | 1.277 V | slow_vddh_low | overshoot | extracted |
| guard_small_step_peak | at most 1.32 V | 1.273 V | slow_vddh_low | overshoot | extracted |
| guard_wake_peak | at most 1.32 V | 1.301 V | slow_vddh_low | overshoot | extracted |
| guard_high | at most 1.32 V | 1.155 V at tt; 1.282 V at slow_vddh_low (1) | tt | offset | extracted |
| bus_break_peak | at most 1.32 V | 1.319997 V, the channel's own level (3) | slow_vddh_low | overshoot | extracted |
| bus_step_peak (open) | at most 1.32 V | 1.3244 V, missed also at slow_vddh_low (1.3211 V) (4) | fast_hot | overshoot | extracted |
| bus_small_step_peak (open) | at most 1.32 V | 1.3202 V, missed also at slow_vddh_low (1.3202 V) (4) | fast_hot | overshoot | extracted |
| bus_wake_peak (open) | at most 1.32 V | 1.3246 V, missed also at slow_vddh_low (1.3211 V) (4) | fast_hot | overshoot | extracted |
| tap_high | within ±0.1 % | -0.027 %, VDD at 1.08 V, the tap 116 mV above VDD | fast_hot | tap_high | extracted |
| guard_phase_margin | at least 55 deg | 85.5 deg, 0.1 V in a break | slow_vddh_low | guard_loop | schematic |
| break_before_make | at most 1.1 | 1.006 | slow_vdd_low | ctrl | schematic |
| second_select_peak | at most 0.25 | 0.029 | slow_vdd_low | ctrl | schematic |
| break_to_make | at least 0 ns | 850.9 ns | fast_hot | ctrl | schematic |
| shifter_off | at most 0.3 V | 1 uV (5) | fast_hot | shifter | extracted |
| slew_rate | at least 0.26 V/us | 0.483 V/us | slow_vddh_low | slew | extracted |
| model_settling | at most 15 % | 5.42 % | fast_hot | model | model against extracted |
| model_settling_wide | at most 15 % | 13.04 % | fast_hot | model | model against extracted |
| flow_setup_slack | at least 0 ns | 6.488 ns (frame-clear bound) | slow, routed | flow | routed layout |
| flow_hold_slack | at least 0 ns | 0.115 ns (sclk) | fast, routed | flow | routed layout |
| flow_violations | 0 | 0 | routed | flow | routed layout |

(1) `signoff sim signoff/woodlark_tap.toml offset --corner CORNER` at fast_hot and
slow_vddh_low, 30 samples, extracted, on commit ebb0d6b, whose tap_buf is that of
8a59ce3 (its tap_guard is the one before the switch to bout, which stays open on a
direct channel). slow_vdd_low was not run with samples.
(2) The ratio was run at tt only in CI. The crossings are in doc/crossings.rst.
(3) The channel ends at VDD, so at VDD 1.32 V the settled buffer output and bus are
themselves at the limit. These rows hold because neither rises past the channel level.
(4) As bout lands, the input device Min_pos of tap_buf turns back on and returns its
gate charge to bus, and at a channel at VDD only the PMOS halves of the selected gate
(about 310 kOhm) and the 10 kOhm source hold bus, so it rises a few millivolts above the
channel level. Three changes to the input stage are recorded in doc/design_notes.rst
(lean buffer). On the overshoot bench the guard itself stays at least 18 mV below VDD.
(5) In the CI run of 8a59ce3 the shifter bench stopped at slow_vdd_low with "timestep
too small" after VDD was removed, so the row was not measured there and the run ended
SIGNOFF FAIL. The bench now holds the step control at trtol=1, and
`signoff sim signoff/woodlark_tap.toml shifter --corner CORNER` reads at most 1 uV at
all four corners (fast_hot the worst). The flow rows are timed by OpenSTA at the kit's
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners, with a 5 % derate.

signoff labels the rows of this configuration "on the schematic" because the mux,
buffer and other blocks are schematics, although its runs take the attenuator from the
extracted netlist (build/signoff/woodlark_tap/netlists/tap_atten.spice).

The scan at tt (the scan bench in the CI run above, extracted) reads at the pad:

| channel | node (V) | expected (V) | pad (V) | error (mV) |
|---|---|---|---|---|
| 0 | 0.10 | 0.1000 | 0.099823 | -0.177 |
| 1 | 0.30 | 0.3000 | 0.299803 | -0.197 |
| 2 | 0.50 | 0.5000 | 0.499799 | -0.201 |
| 3 | 0.70 | 0.7000 | 0.699795 | -0.205 |
| 4 | 0.90 | 0.9000 | 0.899786 | -0.214 |
| 5 | 1.05 | 1.0500 | 1.049780 | -0.222 |
| 6 | 1.20 | 0.4000 | 0.398838 | -1.163 |
| 7 | 2.40 | 0.8000 | 0.797777 | -2.223 |

The direct channels read about 0.2 mV low, the systematic offset of the lean buffer,
whose first-stage output sits 62 to 90 mV below its mirror node. Channels 6 and 7 read
lower mostly because the attenuator's current drops across the bench's 10 kOhm source
resistance ahead of the node: 2.4 V over the 4.37 MOhm of its three strings at tt (from
the rhigh fit, r = 3238 Ohm/um) is about 0.55 uA, 5.5 mV at the node and 1.8 mV at the
tap.

CI time: `.ci/run` on a clean clone of commit 8a59ce3 with an empty HOME and ../shared
beside it took 1903 s (32 min) on this 8-core machine, and ended with 182 passed,
1 failed (the shifter stall of note 5). Each bench runs one ngspice thread, and signoff
spreads the benches and corners over the cores. The times below are from that run, the
per-run ones from the run folders' file times.

| part | time |
|---|---|
| build and project tests | about 30 s |
| `signoff run signoff/tap_atten.toml` | 10 s, of which the fault tap_via_missing 4 s |
| `signoff run signoff/woodlark_tap.toml` | 1863 s |
| its rows | 1732 s, 13402 s of one core in all |
| its faults, run side by side | 130 s: buf_source_count 129 s, no_startup_device 110 s, buf_tail_width 57 s, reserved_bits_misread 1 s |
| scan | 670 to 708 s a corner |
| ctrl | 574 to 612 s a corner |
| settle | 467 to 509 s a corner |
| wake | 378 to 407 s a corner |
| isolation | 252 to 278 s a corner |
| model | 244 to 267 s a corner |
| idle | 111 to 122 s a corner |
| offset, 30 samples at tt | 20 to 36 s a sample |
| flow | 171 s |
| every other run | under 60 s (tap_high 20 to 24 s, guard_loop 8 to 16 s) |

The rows took 13402 s of one core, against 11460 s in the CI run of commit 92d9585. The
two new rows add about 130 s. Most of the rest is this machine: the scan bench of
commit 42ddd43, whose circuits are those of 92d9585, took 686 s at tt here with one
other run beside it (`signoff sim signoff/woodlark_tap.toml scan --corner tt`), against
621 to 654 s a corner in that CI run, and the same bench on 8a59ce3 took 709 s beside
it. On a machine with two cores the rows would take about 6700 s, close to the
120 minutes that a CI run may take.

A second run of `.ci/run` on a clean clone of commit 5da1990, whose only change to a
bench is the shifter's trtol=1, ended with 183 passed, 0 failed, and SIGNOFF OPEN with
only the three bus rows open. It took 2361 s, of which `signoff run
signoff/woodlark_tap.toml` took 2300 s (rows 2154 s, faults 146 s). Its rows took
17048 s of one core, with scan 3390 s, ctrl 2812 s, settle 2415 s and wake 1893 s over
the four corners, each bench about a quarter slower than in the run of 8a59ce3 on the
same circuits, so the speed of this machine moved between the two runs. At that speed
the rows would not finish within 120 minutes on two cores, and the whole-path benches
must be shortened before a second path is added.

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
own on chain_2.

![tap_atten layout](doc/tap_atten.png)

doc/tap_atten.png is written by `make layout-png`. The figures below are from
`signoff run signoff/tap_atten.toml`, on the extracted layout (capacitance only).

| figure | value |
|---|---|
| DRC (kit KLayout deck), LVS (Magic and Netgen) | clean, match |
| area | 22197 um² (188.7 um by 117.6 um); about 19000 um² was budgeted for each attenuator |
| wiring capacitance | 1824 fF over all nets |
| nominal ratio error, alone into one mux input, 3.0 V in | -0.0120 % (slow_vddh_low) to -0.0705 % (fast_hot), limit of the row ±0.1 % |
| own rule script (`make rule-check`) | 0 violations |

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, and the IHP
SG13G2 kit under `$PDK_ROOT`. The specification's limits are locked in
signoff/woodlark_tap.limits.toml, which signoff/woodlark_tap.toml includes together with
the project's own rows. signoff/tap_atten.toml signs off the drawn attenuator alone
(DRC, LVS, extraction, area and its nominal ratio), and in signoff/woodlark_tap.toml the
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
