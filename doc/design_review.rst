Design review
=============

The plan of woodlark-tap was reviewed by reading and by hand calculation before any
circuit was drawn, and a second reading of the plan added three cases (S1 to S3). Each
row gives the failing case, its severity, the change made, and the bench, test or run
that covers it. Bench names are those of signoff/woodlark_tap.toml.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The feedback net sat inside tap_buf, so no bench could open the loop, and no input
       level was set for the lowest-gain point at 0.1 V out.
     - fatal
     - tap_buf has an inn port and the top ties bout to inn. The loop is broken at inn and
       the worst margin is taken over inputs of 0.1 V, 0.7 V and VDD at each load.
     - loop bench, row phase_margin at 10, 22, 47 and 100 pF
   * - R2
     - A single string per arm gives the tap 5 to 5.7 MOhm at the slow corners, and 0.1 %
       settling onto an attenuated channel then takes 17 to 22 us. Only a direct step was
       simulated.
     - serious
     - Each arm is parallel strings of equal strips (two at first, three since L2), with
       the hv switches widened to match. The settling figure is the
       worse of a direct step and a step onto channel 6 from park.
     - settle bench, row settling
   * - R3
     - Measured on one VDD, the sleep current included the leakage of the serial port's
       flip-flops, which the specification excludes.
     - serious
     - tap_ctrl has its own supply pin VDDD. The idle bench sums VDD and VDDH and prints the
       logic current apart.
     - idle bench, row off_current
   * - R4
     - A make that needs trailing sclk edges leaves the mux one frame behind for a tester
       that stops sclk at csn rising, and a csn glitch could latch a partial frame.
     - serious
     - Break on csn falling, make on csn rising. Only a frame of exactly eight edges is
       taken (its low nibble, once reserved, now sets path B), and any other frame makes
       the held channels again.
     - logic bench (stopped clock, short and long frames, both paths); scan bench with
       sclk stopped at csn rising
   * - R5
     - With VDD absent and VDDH present a shifter latch keeps or picks a state by chance,
       and the path can keep drawing buffer current.
     - serious
     - Weak long-L hv pulls in every shifter set the off state without VDD.
     - shifter bench (VDD removed in test mode, VDDH ramp with VDD at 0), row shifter_off
   * - R6
     - The shifter was sized at a slow corner with VDDH 3.0 V, but its worst case is VDD
       1.08 V against VDDH 3.6 V.
     - serious
     - Four corners: tt, slow_vddh_low (buffer headroom), slow_vdd_low (shifter and mux),
       fast_hot. Every row runs at every corner it applies to.
     - every row at slow_vdd_low, scan row
   * - R7
     - A ratio designed to 0.42 % 3-sigma fails about one seed set in twelve, because a
       30-sample estimate has about 13 % standard error.
     - minor
     - Design target 0.38 % 3-sigma.
     - ratio bench, 30 samples
   * - R8
     - A start-up bench from a zero state passes without a start-up device, and a 95 %
       criterion passes a start-up device that never turns off.
     - minor
     - A 1 ms VDDH ramp with en high and an en edge, each held to within 2 % of a reference
       bias without its start-up devices. A planted fault removes the start-up device.
     - startup bench, row bias_startup, fault on the start-up device
   * - R9
     - With VDDH 3.6 V and VDD 1.08 V a selected tap sits above VDD and an idle gate's PMOS
       leaks, which is an error on the attenuated channels.
     - minor
     - Each attenuator is on only while its own channel is selected, so idle taps are
       parked at 0 V. Each idle mux gate holds its middle node at the buffer output, so
       its leakage is drawn from the buffer and not from the bus.
     - tap_high bench at the crossing ff, 70 C, 1.08 V, 3.6 V (make crossings,
       doc/crossings.rst)
   * - R10
     - One-hot select flip-flops power up at random and can close two gates before reset.
     - minor
     - The port holds a 3-bit code and an enable, decoded so that no state closes two
       gates.
     - logic bench from random starts and its reset test
   * - R11
     - A 1.2 V step at VDD 1.08 V, judged 1 mV against the channel level, cannot pass on a
       systematic offset alone.
     - minor
     - Steps of 0.1 V to 1.1 V both ways at every corner, judged to 0.1 % of the step about
       aout's own final value.
     - settle bench
   * - R12
     - Slew was budgeted at tt, although the slow corners have the least bias.
     - minor
     - Settling is budgeted at the slow corners.
     - settle bench at every corner
   * - R13
     - The CI time counted only the scan and the mismatch runs.
     - minor
     - Every run is counted, including the model bench, the flow and the fault reruns,
       and the CI time is printed and recorded.
     - .ci/run prints the CI time; README records it with the time of each
       configuration and fault
   * - R14
     - The kit's rhigh mismatch draw moves each strip's mean by one sigma of its own area,
       so strips of unequal length give a systematic ratio error.
     - minor
     - Every strip of the divider has the same length and width.
     - ratio bench, nominal from --samples 0 against the mean of 300 samples
       (doc/crossings.rst)
   * - S1
     - csn rising both clocks the held code and ends the break, so the old gate can close
       again before the new code is decoded, and a code change such as 3 to 4 can pass
       through other channels.
     - serious
     - Each select is the AND of its decoded bit and a make signal that rises only once
       csn, delayed through four kit delay cells, is high. The delay outlasts the code
       flops' clock-to-output and the decode, so no select rises while the decode
       settles. Undelayed csn falling opens every gate.
     - ctrl bench on the synthesised netlist at every corner, row break_before_make
   * - S2
     - Offset gated only at 0.7 V leaves the ends of the input range, where the input pair
       and the output NMOS have the least headroom, unchecked.
     - serious
     - Offset rows at 0.1 V and at VDD with the same samples, statistic and limit.
     - offset bench, rows offset_low and offset_high
   * - S3
     - Waking from sleep straight onto an attenuated channel with its node at VDDH leaves
       about 0.12 V below the 1.32 V limit, and the buffer's input can couple more into
       the tap and bus. No row held that peak.
     - serious
     - A row holds the peak on both taps, on bus and on the buffer output (which reaches
       the guard devices of the idle mux gates) at 1.32 V, waking straight onto channels
       6 and 7 with hv0 and hv1 at VDDH.
     - wake bench, row lv_peak

Review of the first cut
-----------------------

The first cut, with every leaf as transistors and the synthesised port, was read netlist
by netlist and bench by bench, its benches were run again at the locked corners and at
crossings, and the attenuator's layout plan was read before it was drawn. Cases L1 to L8
came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The ratio and offset figures are signed, but a 3-sigma row with a lone maximum
       judges only the mean plus 3 sigma. A divider with its lower tail at -0.48 % passed
       unjudged.
     - serious
     - The rows ratio and offset carry a lower limit of minus their limit, and the project
       rows offset_low and offset_high are judged within -12 mV to +12 mV.
     - rows ratio, offset, offset_low and offset_high, both limits printed by signoff run
   * - L2
     - With two strings per arm the fixed 30-sample set kept about 5 % of margin on its
       lower tail, and a drawn array can take its mismatch draws in another order.
     - serious
     - Three parallel strings per arm, 135 equal strips, with the hv switches widened by
       1.5. The aim is 0.40 % on either side.
     - row ratio at the four corners on the extracted attenuator; 300-sample runs at tt
       before and after, in doc/crossings.rst
   * - L3
     - The ratio bench stopped with "timestep too small" at node hv at the enable edge in
       one mismatch draw at fs, 0 C, 1.08 V, 3.6 V, which fails the row.
     - minor
     - The second, nominal transient of each sample is gone, and the enable edge at the
       bench's gate is 0.5 us.
     - row ratio at the four corners; make crossings, ratio at every crossing
   * - L4
     - The bench took its nominal ratio by switching strip mismatch off through instance
       paths, which miss the third string and do not exist in the flat extracted netlist.
     - serious
     - No bench reaches into the attenuator. The nominal ratio comes from --samples 0
       runs and is recorded.
     - row ratio on the extracted attenuator; nominal figures in doc/crossings.rst
   * - L5
     - Msense in tap_ls has its bulk on chain_2, so a layout with every hv PMOS in the
       VDDH well fails LVS on it.
     - minor
     - Msense is drawn in an NWell of its own, tied to chain_2.
     - LVS of tap_atten in signoff/tap_atten.toml
   * - L6
     - At a 1.30 um strip pitch the PCells' SalBlock leaves 0.40 um where Sal.b asks
       0.42 um.
     - minor
     - The strips are drawn at a 1.32 um pitch.
     - DRC of tap_atten in signoff/tap_atten.toml
   * - L7
     - nSD is drawn only on rhigh, so an LU.b check that takes nSD as the N+ area measures
       the strips and misses every NMOS.
     - minor
     - The rule script takes N+ as Activ outside pSD and NWell, and a tie as contacted
       Activ under pSD outside NWell. Its tests place kit NMOS devices on both sides of
       20 um and an rhigh strip far from any tie.
     - tests/rule_check_tests.sh; make rule-check on the drawn attenuator
   * - L8
     - A rising step from 0.1 V to VDD on a direct channel drove the buffer output, which
       guards the idle mux gates, above 1.32 V. The first stage swings to VSS and cuts
       Mdrive off while the output slews up, and recovers slowly through the Miller
       capacitor.
     - serious
     - An output floor holds stage1 where Mdrive keeps about half its quiescent current,
       and the current that holds it is mirrored into the output, so a rising step slews
       at the tail current and lands without overshoot. The compensation was retuned to
       about 2.6 pF and 87 kOhm.
     - project row bout_peak (overshoot bench at 10 and 100 pF, every corner); the settle
       bench prints the overshoot of each step

Review of the built macro
-------------------------

The macro as first signed off (attenuator drawn and extracted, model, flow, production
sequence, datasheet) was read across the whole design, and its benches were run again
outside CI on steps, loads and levels that no row used. Cases M1 to M5 came from that
reading.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The model's pole was solved so that its settling time met the transistors' on the
       very steps that model_settling judges. On a 0.2 V step pair mid-range and on 1 V
       steps into 100 pF at slow_vdd_low it was off by about 25 %.
     - serious
     - Every parameter comes from block runs that share no level, step or load with a
       judged step (a bus staircase, the open loop at 22 and 220 pF, 0.75 V steps into 22,
       68 and 220 pF, a DC load, each attenuator from park). The model gained the mux bus,
       the nulling resistor's lift, an output follower with its current limits and the
       push, and the push gate's recovery. The row model_settling_wide is still missed
       at tt, slow_vdd_low and fast_hot, where the push gate's slow subthreshold recovery
       sets the 0.1 % time of rising steps, and stands in signoff/pending with its best
       figures.
     - model bench at every corner: locked row model_settling on the settle steps, project
       row model_settling_wide on 1 V and 0.2 V steps each way into 10, 50 and 100 pF
   * - M2
     - The idle mux gates were guarded from bout, which can pass VDD: 1.3265 V at fast_hot
       through a break away from a channel at VDD, 1.323 V on a small step to VDD into
       100 pF, and VDD plus the offset when settled. Bus floated to 1.3263 V in the break.
     - serious
     - The guard is a follower of its own (tap_guard) whose only pull-up is an lv PMOS on
       VDD, so it cannot pass VDD. Each gate has an hv balance PMOS that draws back the
       opening gate's charge, and a chain of PMOS holds bus at the guard while no gate
       is selected. Bus on steps to VDD and on waking onto a channel at VDD still reads
       up to 4.2 mV above 1.32 V at slow_vddh_low and fast_hot, because tap_buf's input
       pair drives about 12 nA into bus as it lands, and those three rows stand in
       signoff/pending. A tap above VDD (ff, 70 C, VDD 1.08 V) now faces a guard below
       it and reads up to 10.8 mV low at the pad (doc/crossings.rst).
     - project rows guard_break_peak, bus_break_peak, guard_step_peak, bus_step_peak,
       guard_small_step_peak, bus_small_step_peak, guard_wake_peak and bus_wake_peak
       (overshoot bench at 10 and 100 pF, every corner), and guard_high (offset bench, 30
       samples)
   * - M3
     - break_before_make judged the summed selects, which a crossover, one select
       falling as the next rises, passes at about 1. A copy whose select gates take make
       OR csn read 1.0035 and a make margin of 0.26 ns at fast_hot, both met.
     - moderate
     - Two rows on the ctrl bench: the peak of the second-highest select over VDD, and
       the least time from the old select falling through a tenth of VDD to the new one
       rising through it.
     - project rows second_select_peak and break_to_make; the make OR csn copy, run once
       outside CI at tt and fast_hot, fails break_to_make (-0.094 ns at fast_hot) and
       meets second_select_peak (0.175), because its selects cross near 0.23 V
       (doc/design_notes.rst)
   * - M4
     - The datasheet called the loop, start-up and select-overlap figures extracted,
       although their benches hold no attenuator.
     - minor
     - Each figure names its source from its own bench: schematic where the bench holds
       no attenuator, extracted attenuator with schematic blocks where it does.
     - source column of the datasheet's table and of the README's results
   * - M5
     - The circuit fault said to move a figure of the model was caught by test_current,
       and no CI run showed a model figure moving.
     - minor
     - The slew bench reads the buffer's slew rate, which the model bench takes as its
       slew, and the row slew_rate holds it to at least 0.26 V/us. The fault
       buf_tail_width draws the buffer's tail source 1 um wide in place of 4 um.
     - project row slew_rate (slew bench, every corner); fault buf_tail_width

Review of the repairs
---------------------

The landing of the guard stage, the two select rows, the slew row and the model fitted
from block runs was read across the whole design, and the tap-above-VDD bench and the
settle bench were run again outside CI at conditions no row used. Cases N1 to N4 came
from that reading, N5 from a run of the drawn attenuator with its real en driver.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - At ff, 70 C, VDD 1.08 V and VDDH 3.6 V the tap of channel 7 with hv1 at VDDH sits
       about 110 mV above VDD. The guard stopped at VDD, so the bus-side devices of the
       idle gates, the selected gate's guard PMOS and the off device of the hold chain
       conducted, and the tap read -0.747 % of hv1/3 (-1.006 % on the worst of 30
       samples). The ratio row keeps every tap below VDD, and the model fitted its ratios
       at 2.7 V only.
     - serious
     - While channel 6 or 7 is selected, tap_guard cuts its amplifier off from guard and
       switches guard to bout through a small lv transmission gate, so guard sits within
       the buffer offset of the tap and the tap, never above VDDH/3, is its ceiling. On a
       direct channel and in a break the amplifier drives guard as before. The model
       fits its ratios at four levels up to VDDH less 0.1 V.
     - project row tap_high (tap_high bench with VDD at 1.08 V, every corner, within
       ±0.1 %); 30 samples at the ff_hot_rwcs crossing in doc/crossings.rst
   * - N2
     - The push diode of tap_buf carried no standing current, so Mpush's DC current
       depended on the path's history, and a rising step left a 1 mV tail fading with
       3 us that set the 0.1 % time of a 0.2 V step (4.55 us into 50 pF at slow_vdd_low).
       The model could not follow it, and model_settling_wide was missed at three
       corners. The buffer drew most of the 30.1 uA of test_current, leaving no room for
       a second path.
     - serious
     - A lean buffer. The output PMOS mirrors a push diode that always carries a
       standing current from the load mirror (about 0.3 uA at tt, 7.2 uA in the output),
       the floor adds to that current while the output slews up, and the Miller
       capacitor goes to a split-length load mirror in place of a nulling resistor. The
       buffer draws about 11 uA and test_current reads 13 uA at tt. The same 0.2 V step
       settles in 2.88 us. The model drops its push and landing states.
     - rows settling, phase_margin, slew_rate, bout_peak, test_current, model_settling
       and model_settling_wide at every corner; faults buf_source_count and
       buf_tail_width
   * - N3
     - tap_guard is a feedback amplifier whose stability was shown nowhere, and in a
       break the hold chain closes a second loop from bus through the buffer and the
       guard back to bus.
     - moderate
     - tap_guard has a feedback input inn, tied to guard at the top level. The guard_loop
       bench breaks the loop there with a whole tap_mux as load, in a break and with one
       gate selected, at 0.1 V, 0.7 V and VDD. A break held for 100 us was benched: bus
       walks down by 0.23 to 0.42 V towards the hold chain's threshold, never up, and the
       next channel settles 0.1 to 0.5 us later than after a normal break.
     - project row guard_phase_margin (guard_loop bench, every corner, at least 55
       degrees); long_break bench at the four locked corners, outside CI
       (doc/design_notes.rst)
   * - N4
     - Bus rises a few millivolts above a channel at VDD while the buffer lands, because
       the input device Min_pos returns its gate charge to bus as it turns back on, and
       only the selected gate's PMOS halves (about 300 kOhm) hold bus at VDD.
     - minor
     - Three changes to the input stage were tried (doc/design_notes.rst). A capacitor
       from the input to the mirror node, and one to ibias as well, each met some cases
       but not waking at slow_vddh_low. A shorter second tail source met every bus row
       but added about 0.5 pF to bus and lengthened settling onto channel 6 from 9.56 us
       to 15.74 us, so it was not kept. The rows stay open with their best figures.
     - project rows bus_step_peak, bus_small_step_peak and bus_wake_peak, listed in
       signoff/pending
   * - N5
     - Drawn en beside inb over 100 um (17.4 fF) put 1.59 V across the shifter's lv
       inverter (shifter_edge, slow_vddh_low, extracted, 8fb1648).
     - serious
     - Pull-downs beside the inverter, en and inb kept apart.
     - row shifter_lv_stress (tap_atten.toml)
