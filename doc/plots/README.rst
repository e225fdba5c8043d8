Plots
=====

The pictures in this folder are generated files. ``make plots`` (plots/make_plots.sh)
draws them with gnuplot from the gnuplot files in plots/, reading the run folders named
below, and never starts a simulation itself. A run folder that is missing, or a settle
run without v(aoutb), makes the target fail with the command that makes it. The histograms take their samples from the
run logs through plots/samples.py, which also prints the mean, sigma, minimum and
maximum.

.. list-table::
   :header-rows: 1

   * - picture
     - what it shows
     - generator
     - run that made its data
   * - settling.png
     - v(aout) and v(aoutb) through the first settle step of the model bench, path A from channel 0 to channel 1 and path B from channel 1 to channel 0, on the transistor path with its selects decoded from the frames and on the path model, one instance a pad, slow_vddh_low
     - plots/settling.gp
     - ``signoff sim signoff/woodlark_tap.toml model --corner slow_vddh_low --out build/runs/model_slow_vddh_low``
   * - loop_gain.png
     - buffer loop gain, magnitude and phase, with 10 pF and 100 pF tester loads at 0.1 V in, tt
     - plots/loop_gain.gp
     - ``signoff sim signoff/woodlark_tap.toml loop --corner tt --out build/runs/loop_tt``
   * - ratio_spread.png
     - histogram of ratio_error_pct over 300 mismatch samples on the extracted attenuator, tt
     - plots/spread.gp, plots/samples.py
     - ``signoff sim signoff/woodlark_tap.toml ratio --corner tt --samples 300 --out build/runs/ratio_300 -j 2``
   * - offset_spread.png
     - histogram of offset_mv over 300 mismatch samples, tt
     - plots/spread.gp, plots/samples.py
     - ``signoff sim signoff/woodlark_tap.toml offset --corner tt --samples 300 --out build/runs/offset_300 -j 2``
   * - linearity.png
     - pad error against the ideal level over each channel's input range on the path model, tt
     - plots/linearity.gp
     - ``make linearity``

The loop gain comes from the 0.1 V input of benches/loop.sp, where the phase margin is
lowest at tt. The linearity sweep holds the channel select, the enable and the selected
channel's attenuator enable at DC and sweeps the direct channels from 0.1 to 1.32 V and the
hv channels from 0 V to VDDH, each behind 10 kOhm. Its ideal level is the channel level, or one third of it for channels 6 and 7.

settling.png, loop_gain.png and linearity.png were drawn from runs on commit 27c9c58,
whose circuits and benches are those of 56320f9, with both paths. The loop bench breaks
both paths' loops, and the plot shows path A's, which path B's equals. ratio_spread.png
was drawn in commit 36579fb from a 300-sample run before the mux guard was added, and
offset_spread.png in commit 2f49327 from a 300-sample run on the lean buffer (run B of
the datasheet's electrical characteristics), both with one path. Neither was redrawn,
since no 300-sample run of the present circuits was made, and `make plots` reports both
as missing.
