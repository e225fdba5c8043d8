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
1.32 V, 3.6 V), all on the schematics, from
`signoff sim signoff/woodlark_tap.toml BENCH --corner CORNER` with the kit's corner
models. Rows with samples use 30 fixed-seed mismatch samples and the 3-sigma statistic.

| row | limit | worst figure | at | bench |
|---|---|---|---|---|
| off_current | at most 100 nA | 4.68 nA (test port apart: 429 nA from VDDD) | fast_hot | idle |
| test_current | at most 40 uA, tt | 28.7 uA | tt | active |
| offset (0.7 V) | at most 12 mV | 5.06 mV | fast_hot | offset |
| offset_low (0.1 V) | at most 12 mV | 5.14 mV | fast_hot | offset |
| offset_high (VDD) | at most 12 mV | 5.01 mV | fast_hot | offset |
| ratio | at most 0.5 % | 0.431 % | slow_vddh_low | ratio |
| settling | at most 20 us | 9.88 us | slow_vddh_low | settle |
| phase_margin | at least 55 deg | 70.4 deg at 100 pF | slow_vddh_low | loop |
| isolation | at least 60 dB | 65.9 dB | tt | isolation |
| scan_typical | 8 channels at tt | 8 | tt | scan |
| scan | 8 channels | 8 at every corner | all | scan |
| bias_startup | at most 10 us | 0.64 us | slow_vddh_low | startup |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknowns after reset | Icarus, RTL and netlist | logic |
| lv_peak | at most 1.32 V | 1.226 V (buffer output) | fast_hot | wake |
| break_before_make | at most 1.1 | 1.006 (the first select rises 1.07 ns or more after the decode settles, least at fast_hot) | slow_vdd_low | ctrl |
| shifter_off | at most 0.3 V | 1 uV | fast_hot | shifter |
| model_settling | at most 15 % | not built yet | | |
| flow_setup_slack, flow_hold_slack, flow_violations | | not built yet | | |

The scan at tt (`make scan`, schematic) reads at the pad:

| channel | node (V) | expected (V) | pad (V) | error (mV) |
|---|---|---|---|---|
| 0 | 0.10 | 0.1000 | 0.100016 | 0.016 |
| 1 | 0.30 | 0.3000 | 0.299994 | -0.006 |
| 2 | 0.50 | 0.5000 | 0.499990 | -0.010 |
| 3 | 0.70 | 0.7000 | 0.699986 | -0.014 |
| 4 | 0.90 | 0.9000 | 0.899980 | -0.020 |
| 5 | 1.05 | 1.0500 | 1.049980 | -0.023 |
| 6 | 1.20 | 0.4000 | 0.399330 | -0.670 |
| 7 | 2.40 | 0.8000 | 0.798594 | -1.406 |

Channels 6 and 7 read low mostly because the attenuator's current drops across the
bench's 10 kOhm source resistance ahead of the node: 2.4 V over the 6.6 MOhm of its two
strings at tt (from the rhigh fit, r = 3238 Ohm/um) is about 0.36 uA, 3.6 mV at the
node and 1.2 mV at the tap.

CI time: `.ci/run` on a clean clone with an empty HOME took 1332 s (22 min) on this
8-core machine, of which the rows of `signoff run` took 1298 s; each bench runs one
ngspice thread, and signoff spreads the benches and corners over the cores.

## Use

```
make scan    # the eight channels at tt, read at the pad
make test    # build from source, project tests, signoff run, pending list
```

`make scan` netlists the cells, synthesises the serial port and prints one line per
channel (node level, expected pad level, pad level, error). `make test` ends with a line
`N passed, N failed`; `.ci/run` checks the tools, runs it and prints the CI time.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, and the IHP
SG13G2 kit under `$PDK_ROOT`. The specification's limits are locked in
signoff/woodlark_tap.limits.toml, which signoff/woodlark_tap.toml includes together with
the project's own rows. Only a `signoff run` that ends in SIGNOFF PASS is signed off.
Every row, cell or fault that is not met or not built yet is listed in signoff/pending,
which CI prints.

## Contents

| path | contents |
|---|---|
| cells/ | xschem schematics of the analog leaf cells |
| spice/woodlark_tap.spice | hand-written top level with estimated wire loads |
| rtl/tap_ctrl.sv | serial test port |
| benches/ | ngspice benches, tester frame lists and the Icarus bench |
| scripts/ | rhigh fit, attenuator array, frame and synthesis scripts |
| tests/ | project tests, their cases and the planted faults |
| doc/ | design review and design notes |
