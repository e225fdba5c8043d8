woodlark-tap analog test-access macro
=====================================

woodlark-tap connects any two of eight internal nodes of an IHP SG13G2 image-sensor chip
to the analog pads AOUT and AOUTB, where a production tester measures them singly or as
a difference. Channels 0 to 5 are nodes of the 1.2 V domain and enter two 8:1
transmission-gate muxes directly, one for each path. Channels 6 and 7 are nodes of the
3.3 V domain, and each is divided by three in its own rhigh attenuator first, which
serves both paths. On each path the selected node passes a unity-gain two-stage Miller
buffer on VDDH and reaches its pad through an hv switch and a series rppd resistor. A
serial test port on its own supply VDDD holds a channel code and an enable for each
path. With both enables low every block is powered down, both attenuators are cut off
and parked at VSS, and the macro draws only leakage. There is no trim, so every error in
this document is untrimmed.

Block diagram
-------------

::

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

Path B repeats path A's tap_mux, tap_guard, tap_buf and tap_pad, and its guard stage is
wired as path A's.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - block
     - contents
   * - tap_atten
     - rhigh divider of 135 equal strips (three parallel strings per arm), hv input
       transmission gate, hv ground switch, hv park switch and its own level shifter
   * - tap_mux
     - eight guarded lv T gates with their select inverters; an idle gate holds its middle
       node at guard; an hv balance PMOS per gate and a PMOS chain that holds bus at guard
       while no gate is selected
   * - tap_guard
     - follower of the buffer output on 0.1 uA of the shared bias, whose only pull-up is an
       lv PMOS on VDD, so guard stays below VDD on a direct channel and in a break; while
       channel 6 or 7 is selected, an lv switch ties guard to the buffer output, which
       follows the tap (at most VDDH/3)
   * - tap_ls
     - lv input inverter and hv cross-coupled level shifter, off state set without VDD;
       one for the bias and one for each path
   * - tap_bias
     - hv beta multiplier with rhigh degeneration, start-up and power-down, and two equal
       output legs, one for each path's buffer
   * - tap_buf
     - hv two-stage Miller amplifier with a PMOS input pair, a split-length load mirror
       that takes the Miller current, an output PMOS mirrored from a biased push diode and
       an output floor, closed to unity gain at the top level (bout to inn)
   * - tap_pad
     - hv output switch, rppd series resistor and gate-grounded hv clamps on AOUT
   * - tap_ctrl
     - serial test port and break-before-make decode (SystemVerilog, kit standard cells)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 12 61

   * - pin
     - domain
     - direction
     - function
   * - VDD
     -
     - supply
     - core supply, 1.08 to 1.32 V (mux, level-shifter inputs)
   * - VDDH
     -
     - supply
     - 3.3 V domain, 3.0 to 3.6 V (bias, buffer, pad stage, hv switches)
   * - VDDD
     -
     - supply
     - serial test port, equal to VDD
   * - VSS
     -
     - ground
     -
   * - ch0 .. ch5
     - VDD
     - analog in
     - direct channels, codes 0 to 5, 0.1 to 1.32 V and at most 50 mV above VDD
   * - hv0, hv1
     - VDDH
     - analog in
     - attenuated channels, codes 6 and 7, 0 V to VDDH
   * - sclk
     - VDDD
     - in
     - serial clock, at most 10 MHz
   * - sdi
     - VDDD
     - in
     - serial data, taken on sclk rising
   * - csn
     - VDDD
     - in
     - frame select, active low
   * - rst_n
     - VDDD
     - in
     - asynchronous reset, active low, clears every output
   * - sdo
     - VDDD
     - out
     - readback of the frame held, during the next frame
   * - aout
     - pad
     - analog out
     - path A test output into a tester load of 10 to 100 pF
   * - aoutb
     - pad
     - analog out
     - path B test output into a tester load of 10 to 100 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - quantity
     - range
     - note
   * - VDD, VDDD
     - 1.08 to 1.32 V
     -
   * - VDDH
     - 3.0 to 3.6 V
     -
   * - temperature
     - 0 to 70 C
     -
   * - tester load on AOUT and AOUTB
     - 10 to 100 pF
     - 50 pF for settling
   * - channel source impedance
     - 10 kOhm
     - as simulated

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - mode
     - en_a
     - en_b
     - state
   * - sleep
     - 0
     - 0
     - bias, buffers and pad switches off, both attenuators cut off and parked at VSS,
       every mux gate open
   * - single
     - 1
     - 0
     - bias and path A on, one channel at AOUT, its attenuator on for codes 6 and 7; path B
       off and AOUTB open
   * - differential
     - 1
     - 1
     - both paths on, each on its own channel or both on the same one (the zero reading);
       an attenuator is on while either path selects it
   * - path B alone
     - 0
     - 1
     - as single, on path B and AOUTB

After reset the port holds en_a = en_b = 0, so the macro sleeps. Each path has its own
enable shifter, so a path that is off draws no current and leaves its pad switch open.
Entering a test mode, the bias starts within 10 us and the buffers follow. A tester
waits 40 us before the first reading and 20 us after each channel change.

A tester takes a difference as AOUT minus AOUTB, both read at the same instant, and
subtracts the zero reading, both paths on the same direct channel, which holds the
pair's own offset.

Serial test port
----------------

A frame is eight bits, shifted MSB first on sclk rising while csn is low. The high
nibble sets path A and the low nibble path B, so a frame whose low nibble is zero is a
single-ended frame on path A.

.. list-table::
   :header-rows: 1
   :widths: 12 15 73

   * - bit
     - name
     - meaning
   * - 7
     - en_a
     - 1 turns path A on, 0 off
   * - 6 .. 4
     - code_a[2:0]
     - path A channel, 0 to 7
   * - 3
     - en_b
     - 1 turns path B on, 0 off
   * - 2 .. 0
     - code_b[2:0]
     - path B channel, 0 to 7

csn falling opens every mux gate of both paths and both attenuator enables (break).
csn rising takes the frame if exactly eight sclk rising edges came, and then closes the
selected gate of each path that is on (make). Any other frame is dropped and the held
channels are made again, so a short or long frame never selects a wrong node. The make
follows csn rising through four kit delay cells, and each select and attenuator enable
is the AND of the make and its decoded bit, so only the new gates close, once the codes
have settled. The break therefore lasts the whole frame, 0.85 us at 10 MHz, and needs no
trailing clock. Each path holds a 3-bit code and an enable, so no state can close two
gates of one mux. An attenuator enable is the OR of both paths' decoded bits for its
channel, so an attenuator is on while either path selects it. The bias enable en is
held in its own flip-flop as en_a OR en_b, so a frame that moves the enable from one
path to the other leaves the bias running. The summed select levels through channel
changes, measured on the synthesised port's transistors, are in the electrical
characteristics (summed mux select levels).

During a frame, sdo shifts out the frame held before it: en_a while csn is low ahead of
the first sclk edge, then code_a[2], code_a[1], code_a[0], en_b, code_b[2], code_b[1] and
code_b[0] after the first seven sclk falling edges, and 0 after the eighth. A tester
reads sdo on sclk rising.

The tester timing used in every bench (scripts/frames.tcl) is shown below for one frame
at 10 MHz, in ns from csn falling.

::

               0   10  60  110 160 210        760 810 850
    csn   ‾‾‾‾‾\__________________________ ... ___________/‾‾‾‾‾‾‾‾‾‾‾‾
    sclk  _____________/‾‾‾\____/‾‾‾\____ ... ___/‾‾‾\________________
    sdi   ---------X b7          X b6     ...     X b0     X------------
    sdo   ---------X en_a           X a2  ...  b0          X------------
    sel   =====\_______________________________ ... ________/‾‾ new channel
                 break                                        make

The sel line stands for every select of both paths and both attenuator enables.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - timing
     - value
     - note
   * - sclk period
     - 100 ns (10 MHz)
     - at most
   * - sdi change after the start of its bit slot
     - 10 ns
     - 50 ns ahead of sclk rising
   * - csn falling to the first sclk rising
     - 60 ns
     -
   * - last sclk falling to csn rising
     - 40 ns
     - the port is timed for csn rising 15 ns or more after the last sclk rising
   * - csn high between frames
     - 100 ns
     - at least
   * - csn rising to make
     - four dlygate4sd3 stages, then and3 and and2
     - the overlap of the selects is under electrical characteristics

Electrical characteristics
--------------------------

Each figure is the least, typical and greatest value over the four locked corners, or,
where mismatch matters, the mean and the mean less and plus 3-sigma of 30 fixed-seed
mismatch samples at tt. The corners are:

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 30

   * - corner
     - process
     - VDD
     - VDDH
     - temp
     - rhigh, rppd, MIM
   * - tt
     - tt
     - 1.2 V
     - 3.3 V
     - 27 C
     - typical
   * - slow_vddh_low
     - ss
     - 1.32 V
     - 3.0 V
     - 0 C
     - wcs (high R)
   * - slow_vdd_low
     - ss
     - 1.08 V
     - 3.6 V
     - 0 C
     - wcs (high R)
   * - fast_hot
     - ff
     - 1.32 V
     - 3.6 V
     - 70 C
     - bcs (low R)

The source column says what was simulated. Extracted means a bench that holds the
attenuators, taken from their extracted layout (capacitance only), with every other
block from its schematic and estimated wire loads. Schematic means a bench that holds no
attenuator, so every block in it is its schematic. Min and max are over the four
corners, typ is the tt figure, and rows with samples give the 3-sigma band about the
mean of 30 samples at tt. Runs are listed under the table.

.. list-table::
   :header-rows: 1
   :widths: 24 20 9 9 9 11 10 8

   * - parameter
     - conditions
     - min
     - typ
     - max
     - limit
     - source
     - run
   * - sleep current, VDD and VDDH
     - en_a = en_b = 0, both pads at 0 V, test port apart
     - 0.0377 nA
     - 0.217 nA
     - 9.10 nA
     - at most 100 nA
     - extracted
     - A, idle
   * - test-mode current, VDD and VDDH
     - A on channel 6 and B on channel 7, both attenuators on, sclk stopped
     -
     - 24.17 uA
     -
     - at most 40 uA at tt
     - extracted
     - A, active
   * - offset of path A, referred to the buffer input
     - direct channel at 0.7 V
     - -4.86 mV
     - -0.29 mV
     - +4.28 mV
     - within ±12 mV
     - extracted
     - A, offset
   * - path A offset at the low end
     - direct channel at 0.1 V
     - -4.87 mV
     - -0.27 mV
     - +4.33 mV
     - within ±12 mV
     - extracted
     - A, offset
   * - path A offset at the high end
     - direct channel at VDD
     - -4.86 mV
     - -0.30 mV
     - +4.25 mV
     - within ±12 mV
     - extracted
     - A, offset
   * - offset of path B, referred to the buffer input
     - direct channel at 0.7 V
     - -5.90 mV
     - -0.45 mV
     - +5.01 mV
     - within ±12 mV
     - extracted
     - A, offset
   * - path B offset at the low end
     - direct channel at 0.1 V
     - -5.91 mV
     - -0.42 mV
     - +5.07 mV
     - within ±12 mV
     - extracted
     - A, offset
   * - path B offset at the high end
     - direct channel at VDD
     - -5.88 mV
     - -0.46 mV
     - +4.97 mV
     - within ±12 mV
     - extracted
     - A, offset
   * - AOUT minus AOUTB (zero reading)
     - both paths on one direct channel at 0.7 V
     - -6.83 mV
     - +0.16 mV
     - +7.14 mV
     - within ±12 mV
     - extracted
     - A, offset
   * - AOUT minus AOUTB at the low end
     - both paths on one direct channel at 0.1 V
     - -6.88 mV
     - +0.15 mV
     - +7.18 mV
     - within ±12 mV
     - extracted
     - A, offset
   * - AOUT minus AOUTB at the high end
     - both paths on one direct channel at VDD
     - -6.80 mV
     - +0.16 mV
     - +7.11 mV
     - within ±12 mV
     - extracted
     - A, offset
   * - attenuator ratio error against 1/3
     - hv channel at 3.0 V, into the mux of path A, path B off
     - -0.234 %
     - +0.002 %
     - +0.239 %
     - within ±0.5 %
     - extracted
     - A, ratio
   * - settling to 0.1 % of a 1 V step
     - 50 pF on each pad, from csn rising, worst over both pads of direct steps and steps onto channels 6 and 7 from park, one path on each tap. Both paths switched onto one tap in the same frame settle later.
     - 5.00 us
     - 7.26 us
     - 9.57 us
     - at most 20 us
     - extracted
     - A, settle
   * - buffer slew rate
     - 30 % to 60 % of a 0.75 V step, 22 pF, slower direction
     - 0.483 V/us
     - 0.786 V/us
     - 1.460 V/us
     - at least 0.26 V/us
     - extracted
     - A, slew
   * - buffer phase margin
     - both paths, 10 to 100 pF, inputs 0.1 V, 0.7 V and VDD
     - 98.0 deg
     - 101.7 deg (100 pF)
     -
     - at least 55 deg
     - schematic
     - A, loop
   * - off-channel isolation
     - 100 kHz, idle direct and hv channels, both pads
     - 129.9 dB
     - 129.9 dB
     - 132.4 dB
     - at least 60 dB (stretch)
     - extracted
     - A, isolation
   * - isolation between the paths
     - 100 kHz on one path's selected channel, seen at the other pad
     - 144.7 dB
     - 145.4 dB
     - 148.0 dB
     - at least 60 dB
     - extracted
     - A, isolation
   * - bias start-up
     - from en and from a 1 ms VDDH ramp, to 2 % of final
     - 0.47 us
     - 0.58 us
     - 0.60 us
     - at most 10 us
     - schematic
     - A, startup
   * - highest tap, bus or guard voltage
     - waking onto channels 6 and 7 (A on 6 and B on 7, then A on 7 and B on 6) with hv0 and hv1 at VDDH
     - 1.005 V
     - 1.104 V
     - 1.205 V
     - at most 1.32 V
     - extracted
     - A, wake
   * - buffer output peak
     - both paths, direct channel from 0.1 V to VDD, 10 and 100 pF
     - 1.07984 V
     - 1.19978 V
     - 1.31984 V
     - at most 1.32 V
     - extracted
     - A, overshoot
   * - guard peak
     - both paths, break away from a channel at VDD, steps to VDD from 0.1 V and from 0.1 V below it, waking onto a channel at VDD, 10 and 100 pF
     - 1.033 V
     - 1.174 V
     - 1.301 V
     - at most 1.32 V
     - extracted
     - A, overshoot
   * - guard settled with a channel at VDD
     - higher guard of both paths, mean plus 3 sigma, 30 samples
     -
     - 1.147 V
     - 1.153 V
     - at most 1.32 V
     - extracted
     - A, offset
   * - bus peak through a break
     - both paths, away from a channel at VDD, 10 and 100 pF
     - 1.079998 V
     - 1.199992 V
     - 1.319997 V
     - at most 1.32 V
     - extracted
     - A, overshoot
   * - bus peak on steps to VDD and on waking
     - as for the guard peak
     - 1.080 V
     - 1.202 V
     - 1.3247 V
     - at most 1.32 V, missed
     - extracted
     - A, overshoot
   * - tap error against hv1/3 above VDD
     - channel 7 on one path with the other off, hv1 at VDDH, VDD at 1.08 V, nominal
     - -0.069 %
     - -0.012 %
     - -0.012 %
     - within ±0.1 %
     - extracted
     - A, tap_high
   * - guard loop phase margin
     - tap_guard of each path broken at inn, mux in a break and with a gate selected, 0.1 V, 0.7 V and VDD
     - 85.5 deg
     - 91.4 deg
     - 108.3 deg
     - at least 55 deg
     - schematic
     - A, guard_loop
   * - summed mux select levels over VDD
     - channel changes of both paths on the synthesised port, worst mux
     - 1.0033
     - 1.0045
     - 1.0054
     - at most 1.1
     - schematic
     - A, ctrl
   * - second-highest select over VDD
     - whole run on the synthesised port, worst mux
     - 0.020
     - 0.025
     - 0.030
     - at most 0.25
     - schematic
     - A, ctrl
   * - old select below VDD/10 to new select above it
     - every channel change of both paths on the synthesised port
     - 850.9 ns
     - 851.1 ns
     - 851.4 ns
     - at least 0 ns
     - schematic
     - A, ctrl
   * - level-shifter outputs from the off state
     - VDD absent, VDDH present
     -
     -
     - 1 uV
     - at most 0.3 V
     - extracted
     - A, shifter
   * - largest voltage across the attenuator shifter's lv inverter
     - two en edges each way from an and2_1 with 100 fF on en
     - 1.101 V
     - 1.214 V
     - 1.337 V
     - at most 1.32 V, or the level of a kit inv_1 on an and2_1 where higher (1.419 V at
       slow_vddh_low, 1.368 V at fast_hot, where the inverter reads 1.332 V)
     - extracted
     - A, shifter_edge
   * - channels read within 15 mV at both pads
     - power-up from sleep, then eight frames, A on channel k and B on channel k + 4 (mod 8)
     - 8
     - 8
     - 8
     - 8
     - extracted
     - A, scan
   * - model against transistors, settling time
     - settle steps and frames on both pads, 50 pF, worst step
     - 1.72 %
     - 1.72 %
     - 5.20 %
     - at most 15 %
     - model, extracted
     - A, model
   * - model against transistors, unfitted steps
     - 1 V and 0.2 V up and down on both pads, 10, 50 and 100 pF, worst step
     - 11.50 %
     - 11.50 %
     - 13.07 %
     - at most 15 %
     - model, extracted
     - A, model
   * - serial port setup slack
     - 10 MHz, slow and fast corners, 5 % derate, routed
     - 6.35 ns
     -
     -
     - at least 0 ns
     - routed layout
     - A, flow
   * - serial port hold slack
     - as above
     - 0.122 ns
     -
     -
     - at least 0 ns
     - routed layout
     - A, flow
   * - detailed-routing violations
     - routed tap_ctrl
     -
     -
     - 0
     - 0
     - routed layout
     - A, flow
   * - logic bench failures, outputs unknown after reset
     - RTL and synthesised netlist in Icarus
     -
     -
     - 0, 0
     - 0, 0
     - RTL, netlist
     - A, logic

Every row covers both paths. A bench either drives both paths and gives the worse, or,
for the offset rows, gives each path and the difference as rows of their own. The
buffer output peak and the bus peak through a break sit at the limit by construction,
because the channel ends at VDD and at VDD 1.32 V the settled buffer output and bus are
themselves 1.31999 V. Those rows hold because neither rises past the channel level. The
bus peak on steps to VDD and on waking reads up to 4.7 mV above it at slow_vddh_low and
fast_hot, because the buffer's input device Min_pos returns its gate charge to bus as it
turns back on while the output lands, and the rows bus_step_peak, bus_small_step_peak
and bus_wake_peak are open and stand in signoff/pending. In every idle window of the
isolation bench each pad moved by less than 0.4 uV, so both isolation figures are the
floor of the simulation, and no coupling was found.

The offset bands come from 30 samples, which leave the 3-sigma band uncertain by about
a quarter. The 300-sample offset run (run B) reads a sigma of 1.97 mV for one path, so
the difference of two independent paths has a sigma of about 2.8 mV, about 8.4 mV at 3
sigma, and the pair's systematic offset cancels in it.
The ratio band is as uncertain. The strips take their draws by their place in the
extracted netlist, which moved when the shifter's devices were placed beside its
inverter, and with the same seeds the CI run of 56320f9 read -0.310 % to +0.265 %
(sigma 0.096 %) against -0.234 % to +0.239 % (sigma 0.079 %) in run A. The 300-sample
run B reads a sigma of 0.094 %.

Runs:

A. `.ci/run` on a clean clone of commit 1d2be72: `signoff run
   signoff/woodlark_tap.toml` and `signoff run signoff/tap_atten.toml`, with the kit's
   corner models. The rows with samples ran at tt only (30 samples). The serial port
   runs as its RTL in Icarus through d_cosim in every whole-path bench, and the ctrl
   bench simulates the synthesised port's transistors. The flow bench runs the stock
   OpenROAD flow on tap_ctrl (flow/run.sh) and times it with OpenSTA at the kit's slow
   (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners.
B. `signoff sim signoff/woodlark_tap.toml ratio --corner tt --samples 300 --out
   build/runs/ratio_300 -j 2` on the extracted attenuator, on commit 55d48b1, with the
   mux guard and before the lean buffer was merged, and `signoff sim
   signoff/woodlark_tap.toml offset --corner tt --samples 300 --out build/runs/offset_300
   -j 2` on commit 749b49a, with the lean buffer and one path, for the histograms below.

The 300-sample runs (B) read a ratio error of mean -0.013 % and sigma 0.094 % (-0.295 %
to +0.272 % over the samples) and an offset of mean -0.107 mV and sigma 1.971 mV
(-5.56 mV to +4.71 mV). The buffer loop gain at 0.1 V in is from the loop bench at tt
(`signoff sim signoff/woodlark_tap.toml loop --corner tt --out build/runs/loop_tt` on
commit 144cceb, lean buffer, one path), which reads a phase margin of 113.4 degrees at
10 pF and 101.8 degrees at 100 pF. Path B's buffer is the same cell on the bias's second
leg, and the loop bench of run A reads both paths alike.

.. image:: plots/ratio_spread.png
   :alt: ratio error over 300 samples

.. image:: plots/offset_spread.png
   :alt: offset over 300 samples

.. image:: plots/loop_gain.png
   :alt: buffer loop gain at 10 pF and 100 pF

Path model
----------

model/tap_path.va is a Verilog-A model of one path from the channel inputs to its pad,
compiled by OpenVAF (`make model`) and simulated in ngspice. The macro is modelled as two
instances, one for each pad. Path A's instance drives AOUT from path A's select level and
en_a, and path B's instance drives AOUTB from path B's select level and en_b. Both take
the same channel nodes and the port's two attenuator enables, and both connect to the
same two tap nodes, so a tap that both paths select is one node in the model as it is on
the chip. The divider and the load that it puts on its channel belong to the instance
with att_load = 1, which is path A's, and path B's instance has att_load = 0. Every
parameter is an instance parameter, and the model bench measures the path's parameters on
transistors at each corner, from block runs that share no load and no pad level with the
steps on which the model is judged. Both instances carry the same parameters, read on
path A.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - port
     - function
   * - ch0 .. ch5
     - direct channels
   * - ch6, ch7
     - hv channels, loaded by rin_att while their attenuator is enabled
   * - sel
     - the path's channel select as one voltage (sel_a or sel_b in the benches)
   * - en
     - the path's enable (en_a or en_b)
   * - att_en0, att_en1
     - attenuator enables of channels 6 and 7, asserted while either path selects the
       channel
   * - tap6, tap7
     - attenuator taps, shared by both instances (att0 and att1 in the benches)
   * - aout
     - the path's pad (AOUT or AOUTB)

Channel k is selected while sel sits near (k + 1) times sel_step (0.1 V), and near 0 V no
channel is selected, as during a break, so the output holds. With s = sel_step, the
channel windows, the path enable and the attenuator enables are

::

    w_k = 1/2 [tanh((V(sel) - (k + 1/2) s) / (s/50)) - tanh((V(sel) - (k + 3/2) s) / (s/50))]
    e   = 1/2 [1 + tanh((V(en) - en_threshold) / 20 mV)]
    a_6 = 1/2 [1 + tanh((V(att_en0) - en_threshold) / 20 mV)]      (a_7 from att_en1)

Each attenuator tap follows its divided input while its attenuator is enabled and falls
to 0 V otherwise. The divider's ratio moves along the input range, most where the hv
input switch is weakest, so each tap's ratio is given at ratio_level (2.7 V) and a
parabola shared by both taps carries it over the range. The tap settles with tau_tap
while one path selects it, and a second path that selects it adds tau_tap_bus for its
own bus and mux gate. Each instance draws a current i_6 from tap6:

::

    k_6 = ratio6 + ratio_slope (V(ch6) - ratio_level) + ratio_curve (V(ch6) - ratio_level)^2
    i_6 = att_load [(tau_tap - tau_tap_bus) dV(tap6)/dt + V(tap6) - a_6 k_6 V(ch6)]
          + w_6 tau_tap_bus dV(tap6)/dt                              (channel 7 alike)

The currents of both instances sum to zero on the shared node. With w_6A and w_6B the
windows of path A's instance (att_load = 1) and path B's (att_load = 0), the tap follows

::

    (tau_tap + (w_6A + w_6B - 1) tau_tap_bus) dV(tap6)/dt = a_6 k_6 V(ch6) - V(tap6)

A tap that one path selects therefore settles with tau_tap, and a tap that both paths
select with tau_tap + tau_tap_bus. The selected level u charges the bus b through the
selected transmission gate, whose NMOS conducts below bus_edge_n and whose PMOS conducts
above bus_edge_p, each in proportion to its overdrive and exponentially within bus_knee
of its edge:

::

    u = w_0 V(ch0) + ... + w_5 V(ch5) + w_6 V(tap6) + w_7 V(tap7),   W = w_0 + ... + w_7
    g(b) = bus_rate_n bus_knee ln(1 + exp((bus_edge_n - b) / bus_knee))
         + bus_rate_p bus_knee ln(1 + exp((b - bus_edge_p) / bus_knee))
    db/dt = g(b) (u - W b)

The buffer is a two-stage Miller amplifier. Its first stage integrates the error on the
Miller capacitor behind a tanh slew limit. The Miller current enters the load mirror at
split, a low-impedance node, which puts a left-half-plane zero in the loop, and the model
adds it as a lead of tau_zero times the first stage's slope, delayed by tau_lead. The
second stage is a follower of stage1 into the buffer output y, with its own current
limits. It can always source i_floor, the current at which the floor engages. Beyond it
the floor routes the first stage's current through the push diode, and Mpush multiplies
it, so the source limit grows with the first stage's slope up to i_source at full slew:

::

    err   = e (W b + W offset - W y) - (1 - e) x
    tau_p = max(tau + tau_slope (y - tau_level) + tau_curve (y - tau_level)^2, tau / 10)
    SR    = slew_rise where err > 0, slew_fall where err < 0 (blended over 0.1 mV)
    r     = SR tanh(err / (SR tau_p))
    dx/dt = H r                                   (x: stage1)
    tau_lead dz/dt = tau_zero r - z               (z: phase lead from the split node)
    d     = gm_out (x + z - y)
    i_up  = i_floor + (i_source - i_floor) max(r, 0) / slew_rise
    i     = d / (1 + (d / i_max)^4)^(1/4),  i_max = i_up for d > 0, i_sink otherwise
    c_bout dy/dt = e i - (y - V(aout)) / rout

H is 1 and falls to 0 over a fifth of the limit where the output stage demands more than
it, as stage1 rails. The pad is y behind rout while the path is enabled and behind roff
otherwise. Channel 6 draws att_load a_6 V(ch6) / rin_att, and channel 7 alike, so a
channel is loaded once while its attenuator is on, whichever path selects it. max(r, 0)
is taken smoothly over 1 mV/us. The model holds no state of the push diode, because the
diode carries a standing current from the bias and follows the first stage within the
loop's own response.

Block runs
~~~~~~~~~~

The model bench (`model`, benches/model/model.sh) takes the parameters from five block
runs of the transistor path at each corner (tap_path with both attenuators extracted,
channel sources behind 10 kOhm, selects driven directly). Path B is off in every block
run except the tap run, where it selects channel 0 while path A reads channel 6, joins
path A on channel 7 for the 16 us from park, and returns to channel 0 for channel 7's
four levels. None of the runs holds a load of 10, 50 or 100 pF, a level of
0.1 V, 0.5 V, 0.7 V, 1.0 V or 1.1 V at the pad, an hv level of 1.5 V, 3.0 V or 3.3 V,
or a step of 0.2 V or 1 V, all of which the judged steps use (1.0 V and 3.0 V are the
top of the step onto channel 6 at VDDH 3.0 V). The tap run's last hv move, from 1.8 V to
0.6 V, takes the pad 0.4 V down through the tap into 22 pF, which is the size of path
B's rising step onto channel 2 in the judged settle steps.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - parameters
     - block run
     - levels, steps, loads
   * - bus_rate_n, bus_edge_n, bus_rate_p, bus_edge_p, bus_knee
     - benches/model/blocks.inc: channel 0 on path A, the bus time constant to 63.2 %
       of a 20 mV step at each level, fitted by g(b)
     - 0.2, 0.3, 0.4, 0.45, 0.55, 0.6, 0.65, 0.75, 0.8, 0.9 and 1.2 V, 22 pF
   * - offset, rout
     - the same run at DC, the buffer output against the channel at two levels, and a
       second path under a DC load for rout
     - 0.3 V and 0.9 V, and 0.9 V into 60 kOhm
   * - ratio6, ratio7, ratio_slope, ratio_curve
     - benches/model/taps.inc: each tap against a third of its pin at four hv levels,
       on path A with path B on channel 0, fitted by k_6 and k_7 with one shared
       parabola
     - hv at 2.7 V, VDDH - 0.1 V, 1.8 V and 0.6 V, 16 us each, 22 pF on each pad
   * - tau_tap, tau_tap_bus, rin_att
     - the same run, each tap from park with its pin at 2.7 V, its time constant from its
       10 % and 0.1 % crossings. tau_tap is channel 6's, with one bus on the tap, and
       tau_tap_bus is channel 7's, with both buses on the tap, less tau_tap. rin_att is
       the mean of both attenuators, from the drop across each 10 kOhm source
     - hv at 2.7 V, 22 pF on each pad
   * - tau, tau_slope, tau_curve, tau_zero, tau_lead, gm_out, c_bout
     - benches/model/loop.inc: the bias, buffer and pad stage broken at inn, loop gain
       from 20 kHz to 20 MHz fitted by the model's loop gain at each level
     - 0.15, 0.3 and 0.9 V, 22 pF and 220 pF
   * - slew_rise, slew_fall
     - benches/slew.sp: the slope of the buffer output between 30 % and 60 % of each step
     - 0.75 V steps between 0.2 V and 0.95 V, 22 pF
   * - i_source, i_sink
     - benches/slew.sp: the load current over the same part of each step
     - the same steps, 220 pF
   * - i_floor
     - benches/model/floor.inc: the load current on a parabolic ramp where the floor
       engages
     - 0.3 V to 0.9 V in 6 us, 220 pF

The bench stops if tau_tap_bus is not positive or not shorter than tau_tap. At
VDDH - 0.1 V the taps of a slow_vdd_low run sit about 84 mV above VDD, so the ratio fit
covers a tap above VDD at the corner where the ranges allow one.

Judged steps
~~~~~~~~~~~~

The bench then runs both instances and the transistor path, both paths on, through two
sets of steps and compares their settling times to 0.1 % of each step on each pad. The
first set is the frames of benches/frames/model_settle.frames into 50 pF on each pad,
each step timed from csn rising to the last exit from 0.1 % of the step about the level
29 us later. Path A takes the settle bench's frames, and path B steps the other way on
another channel before both paths move onto channel 6 from park. The model's select
levels and enables and the transistor path's selects are decoded from the frames as
tap_ctrl decodes them, with the tester's csn timing (benches/model/select.py), and each
attenuator is enabled while either path selects its channel. The worst error over both
pads is the locked row model_settling.

.. list-table::
   :header-rows: 1
   :widths: 16 16 34 34

   * - frame at (us)
     - bits 7 to 0
     - path A, AOUT
     - path B, AOUTB
   * - 5
     - 1000 1001
     - wakes on channel 0 (0.1 V)
     - wakes on channel 1 (1.1 V)
   * - 45 (step 1)
     - 1001 1000
     - channel 1, 0.1 V to 1.1 V
     - channel 0, 1.1 V to 0.1 V
   * - 75 (step 2)
     - 1000 1010
     - channel 0, 1.1 V to 0.1 V
     - channel 2, 0.1 V to 0.5 V
   * - 105 (step 3)
     - 1110 1110
     - channel 6 from park, 0.1 V to hv0/3
     - channel 6 from park, 0.5 V to hv0/3

hv0 is held at 3.3 V, or at VDDH where that is lower, hv1 at 1.5 V and channels 3 to 5
at 0.6 V. The second set steps channel 0, read on path A, by 1 V up and down between
0.1 V and 1.1 V and by 0.2 V up and down between 0.5 V and 0.7 V, while channel 1, read
on path B, steps the other way at the same edges. Both pads carry 10, 50 or 100 pF, each
load on a pair of model instances and a transistor path of its own, and each step is
timed from its edge to the last exit from 0.1 % of the step about the level 19.5 us
later. The worst error over both pads is the row model_settling_wide.

The worst errors on each pad, from the model bench in run A of the electrical
characteristics (the CI run of 1d2be72, schematic blocks, both attenuators extracted),
are:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - settling error (%)
     - tt, AOUT
     - tt, AOUTB
     - slow_vdd_low, AOUT
     - slow_vdd_low, AOUTB
   * - settle steps
     - -1.41 (step 3)
     - +1.72 (step 2)
     - -4.26 (step 3)
     - +5.20 (step 2)
   * - unfitted steps
     - +11.50 (1 V up, 10 pF)
     - +11.50 (1 V up, 10 pF)
     - +12.31 (0.2 V down, 10 pF)
     - +12.25 (0.2 V down, 10 pF)

model_settling reads 1.72 % at tt and 5.20 % at slow_vdd_low, and model_settling_wide
11.50 % and 12.31 %. At slow_vddh_low the settle steps read 4.56 % on AOUT and 4.65 % on
AOUTB and the unfitted steps 12.17 % on both pads, and at fast_hot 4.11 % and 4.17 %, and
13.06 % and 13.07 %, so both rows are met at every corner. A negative error means that
the model settles sooner than the transistors.

The step onto channel 6, with both paths on the tap, reads -1.41 % on AOUT and -1.45 % on
AOUTB at tt, with the tap slowed by tau_tap_bus (doc/design_notes.rst, path model on two
pads). The worst unfitted step at tt is the 1 V rising step into 10 pF on both pads,
which the model lands 0.27 us late (2.58 us against 2.31 us). The buffer's rising slew
grows as the load lightens, because the push lends the output the part of the first
stage's current that the Miller capacitor does not take, while the model's first stage
slews at the rate read into 22 pF (doc/design_notes.rst, path model on the lean buffer).
At slow_vdd_low the 0.2 V steps into 10 pF settle 10.8 % to 12.3 % late on both pads, in
the range where the bus time constant peaks (0.37 us near 0.6 V in the block run).

Parameters
~~~~~~~~~~

The parameters from the same run at two corners:

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - parameter
     - tt
     - slow_vdd_low
   * - offset (mV)
     - -0.2055
     - -0.1815
   * - ratio6, ratio7 error against 1/3 at 2.7 V (%)
     - -0.0172, -0.0172
     - -0.0164, -0.0162
   * - ratio error slope (ppm/V), curvature (ppm/V²)
     - 73, 79
     - -6, 36
   * - slew_rise, slew_fall (V/us)
     - 0.786, 1.128
     - 0.513, 0.712
   * - tau (us) at tau_level 0.3 V
     - 0.1975
     - 0.2623
   * - tau_slope (us/V)
     - -0.0067
     - -0.0075
   * - tau_curve (us/V²)
     - 0.0052
     - 0.0043
   * - tau_zero (us)
     - 0.102
     - 0.148
   * - tau_lead (ns)
     - 42.5
     - 53.5
   * - gm_out (uS)
     - 2026
     - 1704
   * - c_bout (pF)
     - 15.8
     - 18.1
   * - i_source, i_sink (uA)
     - 49.1, 187.8
     - 33.6, 139.0
   * - i_floor (uA)
     - 4.86
     - 3.59
   * - bus_edge_n, bus_edge_p (V)
     - 0.679, 0.180
     - 0.501, 0.444
   * - bus_rate_n, bus_rate_p (1/(us V))
     - 437.6, 10.9
     - 513.8, 17.2
   * - bus_knee (mV)
     - 27.7
     - 23.6
   * - tau_tap (us)
     - 0.956
     - 1.247
   * - tau_tap_bus (us)
     - 0.300
     - 0.366
   * - rout (Ohm)
     - 1156
     - 1220
   * - rin_att (MOhm)
     - 4.378
     - 5.819

Each attenuator's ratio error over the hv range, from the tap run of the same run, with
path A on the channel and path B on channel 0:

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - hv level
     - tt, channel 6
     - tt, channel 7
     - slow_vdd_low, channel 6
     - slow_vdd_low, channel 7
   * - 0.6 V (ppm)
     - +21
     - +24
     - +2
     - +6
   * - 1.8 V (ppm)
     - -176
     - -176
     - -103
     - -103
   * - 2.7 V (ppm)
     - -169
     - -170
     - -195
     - -191
   * - VDDH - 0.1 V (ppm)
     - -116
     - -120
     - -132
     - -135

The two channels agree within 5 ppm here and within 12 ppm at fast_hot, where the
readings span -250 ppm to +336 ppm. A first version of the tap run read channel 7's four
levels with both paths on it, and at fast_hot that tap read up to 399 ppm away from
channel 6 (+734 ppm against +335 ppm at 0.6 V), more than the shared parabola could fit
(doc/design_notes.rst, ratio fit with both buses on channel 7). Both paths on one
attenuated channel therefore move its ratio by up to 0.04 % at fast_hot, which the model
leaves out. At slow_vdd_low the top level puts each tap about 84 mV above VDD. It reads
-132 ppm on channel 6 and -135 ppm on channel 7, above the 2.7 V reading of each, so a
leak into guard, which would pull the tap low, does not show in this nominal run.

The plot is from the model bench at slow_vddh_low on commit 27c9c58, whose circuits and
benches are those of 56320f9 (`signoff sim signoff/woodlark_tap.toml model --corner
slow_vddh_low --out build/runs/model_slow_vddh_low`), and shows both pads through the
first settle step, path A from channel 0 to channel 1 and path B the other way. AOUTB
starts to fall at 45 us, in the frame's 0.85 us break, where the hold chain draws its
floating bus toward the guard below it.

.. image:: plots/settling.png
   :alt: settling of transistors against the model

The model's DC path is linear apart from the ratio parabola, so the linearity record
below shows its offset, ratio and source loading. Nonlinearity of the buffer and of the
mux switches is not modelled.

Production sequence
-------------------

A tester measures every channel on each pad and four channel pairs in one sequence from
sleep (benches/frames/production.frames). It releases rst_n, sends a frame with path A on
channel 0, and waits 40 us for the bias and the buffer. It then reads channels 0 to 7 on
path A alone at AOUT and on path B alone at AOUTB, one frame a channel. The frame that
turns path B on (0000 1000) also turns path A off, and the bias runs on through it, since
its enable is en_a OR en_b. With both paths on channel 3 the tester takes the zero
reading, AOUT minus AOUTB. It then reads the pairs (0, 1), (2, 3), (4, 5) and (6, 7),
path A on the lower channel and path B on the higher, each as AOUT minus AOUTB less the
zero. After the first, frames follow each other every 20 us, and each reading is taken
0.1 us before the next frame starts, or 19.9 us after the last one.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - time (us)
     - frame (bits 7 to 0)
     - action
   * - 1
     -
     - rst_n released
   * - 5
     - 1000 0000
     - path A on, channel 0
   * - 45, 65, ... 165
     - 1001 0000 to 1111 0000
     - path A, channels 1 to 7
   * - 44.9, 64.9, ... 184.9
     -
     - read AOUT, channels 0 to 7
   * - 185
     - 0000 1000
     - path A off, path B on, channel 0
   * - 205, 225, ... 325
     - 0000 1001 to 0000 1111
     - path B, channels 1 to 7
   * - 204.9, 224.9, ... 344.9
     -
     - read AOUTB, channels 0 to 7
   * - 345
     - 1011 1011
     - both paths on channel 3
   * - 364.9
     -
     - zero reading
   * - 365, 385, 405, 425
     - 1000 1001, 1010 1011, 1100 1101, 1110 1111
     - pairs (0, 1), (2, 3), (4, 5) and (6, 7)
   * - 384.9, 404.9, 424.9, 444.9
     -
     - read each pair

`make production` runs this sequence on the path model at tt. The tester's PWL pins drive
tap_ctrl's RTL in Icarus through ngspice's d_cosim (production/production.inc, with the
wrapper production/tap_ctrl_cosim.sv). Path A's selects form the select level of the
AOUT instance and en_a drives its enable, path B's selects and en_b drive the AOUTB
instance, and att_en[1:0] drive the attenuator enables of both, so the model sees exactly
the frames that a tester sends. The two instances share the taps, and the AOUTB
instance has att_load = 0. Both carry the parameters from the model bench's block runs
at tt in the same run. The channel levels are those of the table below, behind 10 kOhm,
with 50 pF on each pad.

production/readings.py takes the readings at the times that follow from the frame list.
A single-ended reading passes within 15 mV of its channel level, or of one third of it
for channels 6 and 7, the zero reading passes within 15 mV of zero, and a pair passes
within 15 mV of the difference of its channels' levels once the zero is subtracted. A
reading counts only while both paths' select levels sit where its frame puts them, and a
pair counts only against a zero reading that passed. `make production` prints the three
tables and fails unless channels_ok_aout and channels_ok_aoutb are 8, zero_ok is 1 and
pairs_ok is 4.

The figures below are from `make production` at tt on commit 27c9c58, whose circuits and
benches are those of 56320f9 (path model, its parameters from schematic blocks with both
attenuators extracted), which met all four checks in 235 s beside other runs. Each channel reads the same on both pads:

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 16 24

   * - channel
     - node (V)
     - expected (V)
     - AOUT (V)
     - AOUTB (V)
     - error on each pad (mV)
   * - 0
     - 0.10
     - 0.1000
     - 0.0998
     - 0.0998
     - -0.21
   * - 1
     - 0.30
     - 0.3000
     - 0.2998
     - 0.2998
     - -0.21
   * - 2
     - 0.50
     - 0.5000
     - 0.4998
     - 0.4998
     - -0.21
   * - 3
     - 0.70
     - 0.7000
     - 0.6998
     - 0.6998
     - -0.21
   * - 4
     - 0.90
     - 0.9000
     - 0.8998
     - 0.8998
     - -0.21
   * - 5
     - 1.05
     - 1.0500
     - 1.0498
     - 1.0498
     - -0.21
   * - 6
     - 1.20
     - 0.4000
     - 0.3988
     - 0.3988
     - -1.16
   * - 7
     - 2.40
     - 0.8000
     - 0.7978
     - 0.7978
     - -2.18

Both pads read the buffer offset of about -0.2 mV on channels 0 to 5. Channels 6 and 7
read lower mostly because the attenuator's current, 0.27 uA at 1.2 V and 0.55 uA at
2.4 V, drops across the 10 kOhm source ahead of the node. The zero reading on channel 3
gives 0.6998 V on both pads, a zero of 0.00 mV, and the pairs read:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - channels (A, B)
     - expected (mV)
     - AOUT - AOUTB (mV)
     - error after the zero (mV)
   * - 0, 1
     - -200.00
     - -200.00
     - 0.00
   * - 2, 3
     - -200.00
     - -200.00
     - 0.00
   * - 4, 5
     - -150.00
     - -150.00
     - 0.00
   * - 6, 7
     - -400.00
     - -398.98
     - +1.02

The offset cancels in every pair, and the pair (6, 7) keeps the difference of the two
attenuator channels' errors. The zero is exactly zero because both instances carry the
same parameters, fitted on path A's block runs, so the model shows no offset between
the paths. The offset between the transistor paths is given by the diff_offset rows of
the electrical characteristics.

Linearity
---------

`make linearity` sweeps each channel at DC on one instance of the path model, path A's
(att_load = 1), at tt. Its parameters come from the model bench's block runs in the same
run. The direct channels are swept from 0.1 V to 1.32 V and the hv channels from 0 V to
VDDH, each behind 10 kOhm, into 50 pF (production/linearity.inc). The select level and
the enable are held, and each attenuator enable is asserted while its channel is
selected. The error is the pad level against the channel level, or one third of it for
channels 6 and 7. `make linearity` fails unless every channel stays within 15 mV over
its range. No instance for path B is swept, because it would carry the same parameters.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - channels
     - largest error
     - at
   * - 0 to 5
     - -0.206 mV
     - every level (the offset)
   * - 6
     - -2.822 mV
     - 3.3 V in
   * - 7
     - -2.823 mV
     - 3.3 V in

The figures are from `make linearity` at tt on commit 27c9c58 (path model, its parameters
from schematic blocks with both attenuators extracted), which took 236 s beside other
runs. The error of
channels 6 and 7 grows nearly in proportion to the input, from the load of rin_att on the
10 kOhm source (2.51 mV at the pad at 3.3 V) and the ratio error, which the model carries
as a parabola over the input range (-98 ppm on channel 6 and -99 ppm on channel 7 at
3.3 V, 0.11 mV at the pad), above the offset.

The plot is drawn from this run by `make plots`.

.. image:: plots/linearity.png
   :alt: pad error over each channel's input range on the model

Area and layout
---------------

Each attenuator is drawn by layout/tap_atten.py with the kit's PCells and no general
router. The 135 strips and four edge dummies, all 0.5 um by 90 um, form one row at a
1.32 um pitch, with the upper and lower strips interleaved so that each of the six
strings has its centroid at the centre of the row. The series links run in Metal2 tracks
above and below the strips, and the three strings of an arm meet only on the top, tap and
bottom trunks. A ptap ring surrounds the array, and the switches and the level shifter
sit in one row beneath it. The shifter's pull-downs sit beside its lv inverter, so en and
inb are short, and each has a free or quiet track on both sides, away from the other and
from the latch nets enable_h and enable_hb.

.. image:: tap_atten.png
   :alt: tap_atten layout

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - tap_atten area
     - 22197 um² (188.7 um by 117.6 um), two instances
   * - wiring capacitance
     - 1790 fF over all nets
   * - DRC (kit KLayout deck), LVS (Magic and Netgen)
     - clean, match
   * - LU.b and wide-line spacing (`make rule-check`)
     - 0 violations
   * - nominal ratio error of one attenuator alone, 3.0 V in
     - -0.0120 % (slow_vddh_low) to -0.0705 % (fast_hot)

The figures are from `signoff run signoff/tap_atten.toml` in run A and
from `make rule-check`. doc/tap_atten.png is written by `make layout-png`. The other
blocks are not drawn yet.
