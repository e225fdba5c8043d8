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

FIGURES
