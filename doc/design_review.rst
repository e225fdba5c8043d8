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
     - Each arm is two parallel strings of equal strips (same area and sigma, a quarter of
       the resistance), with the hv switches widened to match. The settling figure is the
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
     - Break on csn falling, make on csn rising. Only a frame of exactly eight edges with
       zero reserved bits is taken, and any other frame makes the held channel again.
     - logic bench (stopped clock, short, long and reserved-bit frames); scan bench with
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
     - crossing run at ff, 70 C, 1.08 V, 3.6 V, not run yet (listed in signoff/pending)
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
     - Every run is counted, and the CI time is printed and recorded.
     - .ci/run prints the CI time; README records it
   * - R14
     - The kit's rhigh mismatch draw moves each strip's mean by one sigma of its own area,
       so strips of unequal length give a systematic ratio error.
     - minor
     - Every strip of the divider has the same length and width.
     - ratio bench, nominal against mismatch mean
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
