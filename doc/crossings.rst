Crossings
=========

The locked corners of signoff/woodlark_tap.limits.toml put the slow process with the
low temperature and the fast process with the high one. Each block's shortest bench was
also run once at the crossings that the ranges allow, outside CI, by ``make crossings``
(scripts/crossings.sh with crossings/crossings.toml, which includes
signoff/woodlark_tap.toml and adds the corners below). CI never runs these corners.
Unless a table says otherwise, the attenuator is the extracted layout (parasitics "c")
and every other block is its schematic, and rows with samples use their 30 fixed-seed
mismatch samples.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - temperature
     - VDD
     - VDDH
     - rhigh, rppd, MIM
     - benches
   * - ss_hot
     - ss
     - 70 C
     - 1.08 V
     - 3.0 V
     - wcs
     - every block
   * - ff_cold
     - ff
     - 0 C
     - 1.32 V
     - 3.6 V
     - bcs
     - every block
   * - ff_hot_rwcs
     - ff
     - 70 C
     - 1.08 V
     - 3.6 V
     - wcs
     - every block
   * - ss_cold_rbcs
     - ss
     - 0 C
     - 1.32 V
     - 3.0 V
     - bcs
     - every block
   * - sf_cold, sf_hot
     - sf
     - 0 C, 70 C
     - 1.08 V
     - 3.6 V
     - typical
     - ratio, ctrl, shifter, tap_high, idle
   * - fs_cold, fs_hot
     - fs
     - 0 C, 70 C
     - 1.08 V
     - 3.6 V
     - typical
     - ratio, ctrl, shifter, tap_high, idle

The benches are those of the locked rows, with one more, tap_high, which selects channel
7 with hv1 at VDDH so that the tap sits above VDD, and reads the tap against hv1, the
drop across the mux and the pad against hv1/3.

Attenuator ratio records
------------------------

The ratio row is held to its 30 fixed samples. Its spread was also measured once at tt
with 300 samples, before and after each arm went from two to three parallel strings.

.. list-table::
   :header-rows: 1

   * - attenuator
     - netlist
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
     - extreme draws
   * - two strings per arm
     - schematic
     - -0.023 %
     - 0.126 %
     - -0.401 %
     - +0.356 %
     - -0.503 % and +0.350 %
   * - three strings per arm
     - schematic
     - -0.008 %
     - 0.104 %
     - -0.318 %
     - +0.303 %
     - -0.270 % and +0.276 %
   * - three strings per arm
     - extracted
     - -0.011 %
     - 0.094 %
     - -0.293 %
     - +0.271 %
     - -0.293 % and +0.275 %

The runs were ``signoff sim signoff/woodlark_tap.toml ratio --corner tt --samples 300``.
The two-string run is of the tree before the change, whose bench still took a second,
nominal transient of each sample. The three-string schematic run has the mux guard
driven by an ideal follower of bus, as the bench then had. The extracted run has the
real shifter, bias, buffer and pad behind the mux.

The nominal ratio, without mismatch, comes from ``--samples 0`` runs of the same bench:

.. list-table::
   :header-rows: 1

   * - corner
     - schematic
     - extracted
   * - tt
     - -0.0106 %
     - -0.0106 %
   * - slow_vddh_low
     - -0.0106 %
     - -0.0106 %
   * - slow_vdd_low
     - -0.0145 %
     - -0.0145 %
   * - fast_hot
     - -0.0144 %
     - -0.0144 %

The extraction holds capacitance only, so it leaves the DC ratio as drawn. The
systematic error is about a tenth of the limit, and the mismatch spread takes the rest.

Figures at the crossings
------------------------

Every bench ran through at every crossing it was given, and every row held. The ratio
bench ran every one of its 30 samples at all eight crossings.

.. list-table::
   :header-rows: 1

   * - crossing
     - ratio, 3 sigma about the mean
     - off current
     - tap above VDD
     - pad error on channel 7
   * - ss_hot
     - -0.307 % to +0.268 %
     - 0.11 nA
     - -82 mV
     - -0.12 mV
   * - ff_cold
     - -0.309 % to +0.266 %
     - 1.07 nA
     - -124 mV
     - -0.13 mV
   * - ff_hot_rwcs
     - -0.310 % to +0.265 %
     - 5.81 nA
     - +117 mV
     - -0.20 mV
   * - ss_cold_rbcs
     - -0.313 % to +0.262 %
     - 0.02 nA
     - -323 mV
     - -0.19 mV
   * - sf_cold
     - -0.307 % to +0.268 %
     - 0.24 nA
     - +117 mV
     - -0.10 mV
   * - sf_hot
     - -0.307 % to +0.267 %
     - 1.19 nA
     - +117 mV
     - -0.11 mV
   * - fs_cold
     - -0.312 % to +0.263 %
     - 0.06 nA
     - +117 mV
     - -0.15 mV
   * - fs_hot
     - -0.315 % to +0.260 %
     - 1.29 nA
     - +117 mV
     - -0.18 mV

The last two columns are from tap_high, with hv1 at VDDH (3.6 V, or 3.0 V at ss_hot and
ss_cold_rbcs). Where the tap sits 117 mV above VDD, the mux drops at most 0.023 mV and
the pad reads at most 0.20 mV below hv1/3, and the parked tap of channel 6 stays under
5 uV. The off current is from VDD and VDDH in sleep, with the test port apart.

.. list-table::
   :header-rows: 1

   * - crossing
     - phase margin (worst of 10 to 100 pF)
     - settling
     - bout peak, step to VDD
   * - ss_hot
     - 86.7 deg
     - 7.92 us
     - 1.07998 V (VDD 1.08 V)
   * - ff_cold
     - 86.2 deg
     - 5.40 us
     - 1.31995 V (VDD 1.32 V)
   * - ff_hot_rwcs
     - 88.7 deg
     - 7.78 us
     - 1.07997 V (VDD 1.08 V)
   * - ss_cold_rbcs
     - 84.2 deg
     - 5.53 us
     - 1.31997 V (VDD 1.32 V)

No step of the settle bench overshot its final value by more than 0.08 mV at the pad or
at the buffer output, and those were falling steps.

.. list-table::
   :header-rows: 1

   * - crossing
     - break before make (summed selects over VDD)
     - least make margin
     - shifter, furthest from off without VDD
     - highest tap in the shifter bench
     - bias start-up
   * - ss_hot
     - 1.0054
     - 1.69 ns
     - 1 uV
     - 1.001 V
     - 0.82 us
   * - ff_cold
     - 1.0038
     - 0.93 ns
     - 0.08 uV
     - 1.204 V
     - 0.43 us
   * - ff_hot_rwcs
     - 1.0042
     - 1.36 ns
     - 1 uV
     - 1.206 V
     - 0.58 us
   * - ss_cold_rbcs
     - 1.0049
     - 1.10 ns
     - 0.001 uV
     - 1.001 V
     - 0.66 us
   * - sf_cold
     - 1.0061
     - 1.36 ns
     - 0.02 uV
     - 1.205 V
     -
   * - sf_hot
     - 1.0052
     - 1.55 ns
     - 0.18 uV
     - 1.205 V
     -
   * - fs_cold
     - 1.0055
     - 1.33 ns
     - 0.0005 uV
     - 1.203 V
     -
   * - fs_hot
     - 1.0046
     - 1.52 ns
     - 1 uV
     - 1.203 V
     -

The ctrl bench runs the synthesised port as kit transistors with the mux, shifter, bias,
buffer and pad behind it, and the make margin is the time from the decode's last change
to the first select rising. The start-up bench was run at the four crossings that move
the bias, and the sf and fs crossings leave it at its typical resistors.

With the mux guard
------------------

The mux guard (tap_guard, with balance devices and a hold chain in tap_mux) changes the
mux and the buffer's load, so the ratio, idle, tap_high and overshoot benches were run
again at their crossings on commit 92d9585 (``JOBS=7 sh scripts/crossings.sh overshoot
tap_high idle ratio``, extracted attenuator, every other block its schematic). Every run
went through. The ratio row held at every crossing (-0.319 % at ff_hot_rwcs to +0.266 %
at ss_hot, 30 samples each), and the off current reads 5.86 nA at ff_hot_rwcs. The
overshoot bench reads the guard and bus peaks below. The bus rows are missed at the two
crossings with VDD at 1.32 V, as at slow_vddh_low and fast_hot, and stand in
signoff/pending.

.. list-table::
   :header-rows: 1

   * - crossing
     - guard peak, break, steps and wake
     - bus peak, break
     - bus peak, steps and wake
   * - ss_hot (VDD 1.08 V)
     - 1.049 V
     - 1.08000 V
     - 1.0823 V
   * - ff_cold (VDD 1.32 V)
     - 1.300 V
     - 1.31998 V
     - 1.3227 V
   * - ff_hot_rwcs (VDD 1.08 V)
     - 1.044 V
     - 1.07992 V
     - 1.0822 V
   * - ss_cold_rbcs (VDD 1.32 V)
     - 1.303 V
     - 1.32000 V
     - 1.3224 V

That guard could not follow a tap that sits above VDD, so the idle gates leaked from bus
towards guard, and the selected tap read low. tap_high, with hv1 at VDDH, read:

.. list-table::
   :header-rows: 1

   * - crossing
     - tap above VDD
     - tap ratio error
     - drop across the mux
     - pad error on channel 7
   * - ss_hot
     - -82 mV
     - -0.012 %
     - 0.008 mV
     - -0.14 mV
   * - ff_cold
     - -124 mV
     - -0.015 %
     - 0.038 mV
     - -0.25 mV
   * - ff_hot_rwcs
     - +109 mV
     - -0.747 %
     - 1.80 mV
     - -10.77 mV
   * - ss_cold_rbcs
     - -323 mV
     - -0.017 %
     - 0.005 mV
     - -0.21 mV
   * - sf_cold
     - +117 mV
     - -0.030 %
     - 0.062 mV
     - -0.44 mV
   * - sf_hot
     - +114 mV
     - -0.220 %
     - 0.70 mV
     - -3.37 mV
   * - fs_cold
     - +117 mV
     - -0.015 %
     - 0.015 mV
     - -0.21 mV
   * - fs_hot
     - +117 mV
     - -0.037 %
     - 0.104 mV
     - -0.58 mV

With the guard at the buffer output the pad read at most 0.20 mV low at every crossing
(table above). At ff_hot_rwcs the pad then read channel 7 10.8 mV low, inside the scan's
15 mV but with the tap 0.75 % below a third of hv1. The ratio row holds the tap at 1.0 V,
below VDD, so it did not see this case. The cause and the repair are in
doc/design_notes.rst (mux guard).

Tap above VDD with guard switched to bout
-----------------------------------------

tap_guard now switches guard to bout while channel 6 or 7 is selected (doc/design_notes.rst,
mux guard), so a tap above VDD is followed with no gap. The row tap_high holds the tap
within 0.1 % of hv1/3 at every locked corner with VDD at 1.08 V. Its bench was run with
30 fixed-seed samples at ff_hot_rwcs, where the tap sits furthest above VDD, by
``signoff sim crossings/crossings.toml tap_high --corner ff_hot_rwcs --samples 30``
(row tap_high_spread of crossings/crossings.toml, extracted attenuator, every other block
its schematic). Every sample ran through. The nominal figures of the guard below VDD are
those of the table above (commit 92d9585).

.. list-table::
   :header-rows: 1

   * - tap_high at ff_hot_rwcs
     - guard below VDD
     - guard switched to bout
   * - tap above VDD, nominal
     - +109 mV
     - +117 mV
   * - tap ratio error, nominal
     - -0.747 %
     - -0.036 %
   * - pad error on channel 7, nominal
     - -10.77 mV
     - -0.54 mV
   * - tap ratio error, lowest and highest of 30 samples
     -
     - -0.198 % and +0.134 %
   * - tap ratio error, mean and sigma of 30 samples
     -
     - -0.031 % and 0.088 %
   * - tap ratio error, mean minus and plus 3 sigma
     -
     - -0.294 % and +0.231 %
   * - pad error on channel 7, lowest and highest of 30 samples
     -
     - -4.19 mV and +4.39 mV

Both tails lie within the 0.5 % of the ratio row. The spread of the pad error is now the
path offset, which the offset rows hold.

The guard loop bench and the nominal tap_high bench were run at every crossing
(``signoff sim crossings/crossings.toml guard_loop --corner CROSSING`` and
``signoff sim crossings/crossings.toml tap_high --corner CROSSING --samples 0``, the
latter with VDD at 1.08 V as its row asks). The guard loop's worst case is 0.1 V in a
break at every crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - guard phase margin
     - guard unity gain
     - tap above VDD
     - tap ratio error
     - pad error on channel 7
   * - ss_hot
     - 99.1 deg
     - 234 kHz
     - -82 mV
     - -0.012 %
     - -0.14 mV
   * - ff_cold
     - 88.3 deg
     - 432 kHz
     - +116 mV
     - -0.015 %
     - -0.25 mV
   * - ff_hot_rwcs
     - 98.1 deg
     - 254 kHz
     - +117 mV
     - -0.036 %
     - -0.54 mV
   * - ss_cold_rbcs
     - 89.7 deg
     - 399 kHz
     - -83 mV
     - -0.017 %
     - -0.21 mV
   * - sf_cold
     - 86.1 deg
     - 326 kHz
     - +117 mV
     - -0.013 %
     - -0.20 mV
   * - sf_hot
     - 101.8 deg
     - 305 kHz
     - +117 mV
     - -0.015 %
     - -0.26 mV
   * - fs_cold
     - 86.7 deg
     - 319 kHz
     - +117 mV
     - -0.014 %
     - -0.19 mV
   * - fs_hot
     - 103.0 deg
     - 297 kHz
     - +117 mV
     - -0.015 %
     - -0.24 mV

The switch also moves sel6 in the ratio bench, whose enable edge is now 1 us (design
notes, mux guard). The ratio bench ran every one of its 30 samples again at fs_cold, the
crossing where it first stalled, and at ff_hot_rwcs, and read -0.314 % to +0.261 % and
-0.318 % to +0.257 % (3 sigma about the mean). The off current at ff_hot_rwcs reads
6.40 nA. The other crossings were not run again with the switch.

With the lean buffer
--------------------

The lean buffer (tap_buf with a biased push diode and split-length compensation) and the
guard switched to bout move the loop, the settling, the overshoot, the idle current, the
ratio and the tap above VDD, so those benches and the guard loop were run again at their
crossings on commit 44700bd, whose circuits and benches are those of the landing
(``JOBS=3 sh scripts/crossings.sh ratio idle tap_high`` and ``JOBS=3 sh
scripts/crossings.sh settle overshoot loop guard_loop``, extracted attenuator, every other
block its schematic). Every run went through, and every row held except the three bus
rows, which are missed at the two crossings with VDD at 1.32 V, as at slow_vddh_low and
fast_hot, and stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - crossing
     - phase margin, worst load
     - settling
     - guard peak
     - bus peak, break
     - bus peak, steps and wake
   * - ss_hot (VDD 1.08 V)
     - 104.3 deg
     - 8.34 us
     - 1.0445 V
     - 1.0800 V
     - 1.0824 V
   * - ff_cold (VDD 1.32 V)
     - 98.7 deg
     - 5.74 us
     - 1.2971 V
     - 1.3200 V
     - 1.3231 V
   * - ff_hot_rwcs (VDD 1.08 V)
     - 103.7 deg
     - 8.25 us
     - 1.0401 V
     - 1.0799 V
     - 1.0825 V
   * - ss_cold_rbcs (VDD 1.32 V)
     - 99.4 deg
     - 5.76 us
     - 1.3007 V
     - 1.3200 V
     - 1.3227 V

The settle bench's steps overshot their final value by at most 0.021 mV at the pad. The
guard loop's worst case is 0.1 V in a break at every crossing, from 86.1 deg at sf_cold to
103.0 deg at fs_hot, as before the buffer changed.

The ratio row held at every crossing, from -0.318 % at ff_hot_rwcs to +0.267 % (mean and
3 sigma of 30 samples), with the lowest and highest single samples at -0.198 % and
+0.163 %. The off current is at most 4.31 nA, at ff_hot_rwcs (test port apart, which
draws 341 nA there).

tap_high held the tap within 0.1 % of hv1/3 with VDD at 1.08 V at every crossing (nominal,
-0.012 % to -0.042 %, the worst at ff_hot_rwcs). Each crossing also ran its 30 samples
with VDD at the crossing's own level (row tap_high_spread of crossings/crossings.toml). At
ff_hot_rwcs, where the tap sits 115 to 119 mV above VDD, the samples read -0.181 % to
+0.123 % (sigma 0.093 %) and the pad from 7.17 mV below to 4.49 mV above hv1/3, which
is the path offset. At the other crossings every sample lies between -0.153 % and
+0.173 %.

With two paths
--------------

The crossings above were recorded with one path and were not run again after path B was
added. The tap_high row runs at every locked corner with VDD at 1.08 V, so its fast_hot
run is the ff, 70 C crossing with VDD 1.08 V and VDDH 3.6 V, and there it reads -0.069 %
with one path on channel 7 and the other off (CI runs of 56320f9 and 1d2be72), against
-0.042 % at ff_hot_rwcs with one path. None of them was run again after the shifter's
devices were placed beside its inverter in the attenuator layout.

Shifter edge
------------

The shifter_edge bench of signoff/tap_atten.toml was run on commit 1d2be72 at every
crossing (``signoff sim build/atten_crossings.toml shifter_edge --corner C``, a
configuration that includes signoff/tap_atten.toml and the corners of
crossings/crossings.toml, extracted attenuator). The bar is 1.32 V, or the level of a kit
inv_1 on an and2_1 where that is higher.

.. list-table::
   :header-rows: 1

   * - crossing
     - lv inverter
     - kit inv_1
     - over the bar
   * - ss_hot
     - 1.097 V
     - 1.169 V
     - 0.831
   * - ff_cold
     - 1.333 V
     - 1.389 V
     - 0.959
   * - ff_hot_rwcs
     - 1.090 V
     - 1.138 V
     - 0.826
   * - ss_cold_rbcs
     - 1.337 V
     - 1.419 V
     - 0.942
   * - sf_cold
     - 1.096 V
     - 1.172 V
     - 0.830
   * - sf_hot
     - 1.093 V
     - 1.146 V
     - 0.828
   * - fs_cold
     - 1.094 V
     - 1.174 V
     - 0.828
   * - fs_hot
     - 1.091 V
     - 1.156 V
     - 0.827

The row holds at every crossing. ff_cold, with the fastest edges at VDD 1.32 V, comes
closest.
