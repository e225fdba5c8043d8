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

RESULTS_TABLE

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
