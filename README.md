# woodlark-tap

woodlark-tap is an analog test-access macro for an IHP SG13G2 image-sensor chip. In
production test it routes any of eight internal nodes to the analog pad AOUT for a
tester to measure, and in normal operation it sleeps and draws only leakage. Channels 0
to 5 are 1.2 V nodes and enter the mux directly. Channels 6 and 7 are 3.3 V nodes, each
divided by three in its own rhigh attenuator. The selected node passes an 8:1 lv
transmission-gate mux and a unity-gain hv Miller buffer on VDDH, and reaches the pad
through an hv switch and a series rppd resistor. A serial test port on its own supply
sets the channel code and the enable.

```
 ch0..ch5 (VDD domain) ---------------------------------+ in0..in5
 hv0 (VDDH domain) -- tap_atten (on while ch6) -- att0 -+ in6
 hv1 (VDDH domain) -- tap_atten (on while ch7) -- att1 -+ in7
                                                   tap_mux -- bus --+ inp
                                                                    tap_buf -- bout --+-- tap_pad -- AOUT
                                                                    + inn ------------+
 sclk sdi csn rst_n -- tap_ctrl (VDDD) -- sel[7:0] -----+
                          |
                          +-- en -- tap_ls -- en_h, en_hb -- tap_bias -- ibias -- tap_buf
```

## Results

Worst figure of each row over the four locked corners (tt; slow_vddh_low: ss, 0 C,
VDD 1.32 V, VDDH 3.0 V; slow_vdd_low: ss, 0 C, 1.08 V, 3.6 V; fast_hot: ff, 70 C,
1.32 V, 3.6 V), from `signoff run signoff/woodlark_tap.toml` in a run of `.ci/run`
on a clean clone of commit 4431846, with the kit's corner models. Every transistor
figure of that run equals the one of the run before the model and the flow were added.
The attenuators are their extracted layout (capacitance only) and every other block is
its schematic, in every bench. In
that run the rows with samples use 30 fixed-seed mismatch samples at tt and the
3-sigma statistic about the mean, judged on both sides. Their figures at the other
corners come from `signoff sim signoff/woodlark_tap.toml BENCH --corner CORNER` with the
same 30 samples, as the notes under the table say.

| row | limit | worst figure | at | bench |
|---|---|---|---|---|
| off_current | at most 100 nA | 6.20 nA (test port apart) | fast_hot | idle |
| test_current | at most 40 uA, tt | 29.9 uA | tt | active |
| offset (0.7 V) | within ±12 mV | -5.42 mV to +5.07 mV; other corners -4.99 to +5.06 mV (1) | tt | offset |
| offset_low (0.1 V) | within ±12 mV | -5.42 mV to +5.12 mV; other corners -4.94 to +5.14 mV (1) | tt | offset |
| offset_high (VDD) | within ±12 mV | -5.43 mV to +5.04 mV; other corners -5.02 to +5.01 mV (1) | tt | offset |
| ratio | within ±0.5 % | -0.307 % to +0.268 %; fast_hot -0.311 % to +0.264 % (2) | tt | ratio |
| settling | at most 20 us | 9.09 us (onto channel 6 from park) | slow_vddh_low | settle |
| phase_margin | at least 55 deg | 82.0 deg at 100 pF | slow_vddh_low | loop |
| isolation (stretch) | at least 60 dB | 65.7 dB | slow_vdd_low | isolation |
| scan_typical | 8 channels at tt | 8 | tt | scan |
| scan | 8 channels | 8 at every corner | all | scan |
| bias_startup | at most 10 us | 0.64 us | slow_vddh_low | startup |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknowns after reset | Icarus, RTL and netlist | logic |
| lv_peak | at most 1.32 V | 1.212 V (buffer output) | fast_hot | wake |
| bout_peak | at most 1.32 V | 1.31999 V, the settled level of a step to VDD 1.32 V (3) | slow_vddh_low | overshoot |
| break_before_make | at most 1.1 | 1.006 | slow_vdd_low | ctrl |
| shifter_off | at most 0.3 V | 1 uV | fast_hot | shifter |
| model_settling | at most 15 % | 2.44 % (model 8.84 us, transistors 9.06 us, onto channel 6) (4) | slow_vdd_low | model |
| flow_setup_slack | at least 0 ns | 6.488 ns (frame-clear bound) | slow, routed | flow |
| flow_hold_slack | at least 0 ns | 0.115 ns (sclk) | fast, routed | flow |
| flow_violations | 0 | 0 | routed | flow |

(1) `signoff sim ... offset --corner CORNER` at slow_vddh_low, slow_vdd_low and
fast_hot, with the attenuators as schematics. The extracted netlist is numbered
otherwise, so the fixed seeds reach the devices in another order.
(2) `signoff sim ... ratio --corner fast_hot`, extracted. The eight crossings read
-0.315 % to +0.268 % (doc/crossings.rst).
(3) The step ends at VDD, so at VDD 1.32 V the settled buffer output is itself at the
limit, and the row holds because the step lands with no overshoot. The settle bench's
rising steps also read no overshoot at the pad or at the buffer output.
(4) The model bench measures the model's parameters on the transistor path at each
corner, then runs the model and the transistors on the settle bench's frames and steps.
It reads 1.26 % at tt, 2.19 % at slow_vddh_low and 2.04 % at fast_hot. The flow rows
are timed by OpenSTA at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
standard-cell corners, with a 5 % derate.

signoff labels the rows of this configuration "on the schematic" because the mux,
buffer and other blocks are schematics, although its runs take the attenuator from the
extracted netlist (build/signoff/woodlark_tap/netlists/tap_atten.spice).

The scan at tt (`make scan`; the same bench in the CI run above) reads at the pad:

| channel | node (V) | expected (V) | pad (V) | error (mV) |
|---|---|---|---|---|
| 0 | 0.10 | 0.1000 | 0.100014 | 0.014 |
| 1 | 0.30 | 0.3000 | 0.299986 | -0.014 |
| 2 | 0.50 | 0.5000 | 0.499982 | -0.019 |
| 3 | 0.70 | 0.7000 | 0.699977 | -0.023 |
| 4 | 0.90 | 0.9000 | 0.899973 | -0.028 |
| 5 | 1.05 | 1.0500 | 1.049970 | -0.029 |
| 6 | 1.20 | 0.4000 | 0.399024 | -0.976 |
| 7 | 2.40 | 0.8000 | 0.797975 | -2.025 |

Channels 6 and 7 read low mostly because the attenuator's current drops across the
bench's 10 kOhm source resistance ahead of the node: 2.4 V over the 4.37 MOhm of its
three strings at tt (from the rhigh fit, r = 3238 Ohm/um) is about 0.55 uA, 5.5 mV at
the node and 1.8 mV at the tap.

CI time: `.ci/run` on a clean clone of commit ed7d6ff with an empty HOME took 1671 s
(28 min) on this 8-core machine with nothing else running, and ended with 168 passed,
0 failed. Each bench runs one ngspice thread, and signoff spreads the benches and
corners over the cores. The times below are from that run, the per-run ones from the
run folders' file times.

| part | time |
|---|---|
| build and project tests | about 27 s |
| `signoff run signoff/tap_atten.toml` | 10 s, of which the fault tap_via_missing 4 s |
| `signoff run signoff/woodlark_tap.toml` | 1634 s |
| its rows | 1525 s |
| its faults, run side by side | 109 s: buf_source_count 108 s, no_startup_device 103 s, reserved_bits_misread about 1 s |
| longest single runs | scan 725 to 790 s a corner, ctrl 453 to 471 s, model 403 to 430 s, settle 340 to 379 s, wake 287 to 331 s, flow 174 s |

signoff starts the benches in the order of the rows, the locked ones first. The four
scan runs hold four cores from about 340 s to 1140 s while the model runs and then the
ctrl runs hold the other four, and these set the length of the run.

## Use

```
make scan        # the eight channels at tt, read at the pad
make production  # the tester's production sequence on the path model at tt
make linearity   # pad error over each channel's input range on the path model at tt
make plots       # the datasheet's plots, into doc/plots
make flow        # tap_ctrl through the stock OpenROAD flow, into build/flow
make layout      # the drawn attenuator, build/gds/tap_atten.gds
make rule-check  # LU.b and wide-line spacing on the drawn attenuator
make crossings   # each block's shortest bench at the crossings, outside CI
make test        # build from source, project tests, signoff run, pending list
```

`make scan` netlists the cells, synthesises the serial port and prints one line per
channel (node level, expected pad level, pad level, error). `make production` sends the
same frames to tap_ctrl's RTL in Icarus, which ngspice runs through d_cosim to drive the
path model, and prints the same table. `make layout` runs layout/tap_atten.py in KLayout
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
| nominal ratio error, alone into one mux input, 3.0 V in | -0.0128 % (tt) to -0.0651 % (fast_hot), limit of the row ±0.1 % |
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
eight select gates carry dont_touch, and the script checks that each is in the final
netlist with its cell type.

Three paths are asynchronous by design. rst_n and frame_clear_n (csn through the four
delay cells, combined with rst_n) clear the flip-flops asynchronously. The SDC replaces
their recovery checks with a 10 ns `set_max_delay -ignore_clock_latency`, from rst_n and
from csn through `delay[3].stage/X`, and removes their removal checks with
`set_false_path -hold`. The make path from csn through the delay cells, make_gate and
the select gates ends at en and sel, which drive the level shifter and the mux rather
than a register, so those outputs get only a 10 ns `set_max_delay`. The race between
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
| production/ | production sequence and linearity sweep on the model |
| plots/ | gnuplot scripts of the datasheet plots |
| scripts/ | rhigh fit, attenuator array, frame, synthesis and crossing scripts |
| crossings/ | configuration of the crossing corners |
| tests/ | project tests, their cases and the planted faults |
| doc/ | datasheet and its plots, design review, design notes, crossing records, layout picture |
