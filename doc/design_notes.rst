Design notes
============

Each entry is a design failure met while building woodlark-tap, with its cause and the
fix that was made. Unless an entry names another run, its figures come from
``signoff sim signoff/woodlark_tap.toml BENCH --corner CORNER`` on the schematics, with
the bench and corner that the entry names.

Attenuator
----------

Ratio margin with two strings per arm
   With two parallel strings per arm, 300 samples at tt gave a ratio sigma of 0.126 % and
   a 3-sigma band from -0.401 % to +0.356 % about a mean of -0.023 %, and the worst single
   draw read -0.503 % (``signoff sim signoff/woodlark_tap.toml ratio --corner tt
   --samples 300``, schematic). The fixed 30-sample set of the ratio row then kept only
   about 5 % of margin on its lower tail. Each arm is now three parallel strings (135 equal
   strips), with the hv switches widened by 1.5 to keep their share of each arm. The same
   300-sample run reads a sigma of 0.104 % and a band from -0.318 % to +0.303 %.

Ratio bench stalled at the enable edge
   At fs, 0 C, VDD 1.08 V, VDDH 3.6 V, sample 6 of the ratio bench stopped with "timestep
   too small" at node hv 0.3 ns after the enable edge (``signoff sim
   crossings/crossings.toml ratio --corner fs_cold``, two strings per arm). The same
   deck, run alone in ngspice with that draw, stalled at the same point with 100 fF on
   hv and without uic, and ran through with a 0.5 us enable edge or with a 20 ns largest
   step. The enable edge at the bench's kit inverter is now 0.5 us, since the ratio is
   read 130 us later. Every sample at every locked corner and crossing runs through (see
   doc/crossings.rst).

Nominal ratio through instance paths
   The ratio bench took its nominal figure from a second run with the mismatch of each
   strip switched off by instance path. With three strings that left one string drawn,
   and the extracted netlist is flat, so the paths do not exist there. The bench now
   makes one run per sample and reaches nothing inside the attenuator. The nominal ratio
   comes from ``--samples 0`` runs of the same bench and is recorded in
   doc/crossings.rst.

Mux guard driven by an ideal follower
   The ratio and ctrl benches held the guard of the idle mux gates with a voltage-
   controlled source following bus, an ideal amplifier in place of tap_buf. Both benches
   now carry the real tap_ls, tap_bias, tap_buf and tap_pad with 50 pF on the pad. The
   ratio figures did not move: 30 samples at fast_hot read -0.311 % to +0.264 % either
   way, and ctrl at tt reads 1.005 (``signoff sim signoff/woodlark_tap.toml ratio
   --corner fast_hot`` and ``ctrl --corner tt``, extracted attenuator).

Attenuator layout
-----------------

These failures were met while drawing tap_atten, with ``signoff run
signoff/tap_atten.toml`` (DRC and LVS) and ``signoff sim`` on the extracted netlist.

Metal2 to Metal4 under the minimum area
   The first DRC found one error on Metal2 and four each on Metal3 and Metal4 at the
   capacitor stacks. The kit's via_stack PCell leaves pads of 0.29 um by 0.20 um
   (0.058 um²) on the metals where only a cut passes, under the 0.144 um² minimum. The
   layout script draws its own stacks, with 0.4 um by 0.4 um pads on the metals between
   the ends.

Metal1 spacing at the hv gate stubs
   The PCell's Metal1 via pad is 0.29 um wide across a vertical stub, so on the hv
   devices the gate stub's pad came within 0.165 um of the source and drain stubs
   (ten M1.b errors). The pads are now 0.21 um wide, with their 0.05 um end cap along
   the stub.

TopMetal1 width at the capacitors
   With the device nets sharing tracks, the capacitor's TopMetal1 tab stood 0.58 um above
   the top plate and left a strip narrower than 1.64 um (two TM1.a errors). The TopVia1
   island now sits at mid-plate and Metal5 runs from it to the track.

Extraction stopped on tap_ls
   ``signoff extract signoff/tap_atten.toml tap_atten`` reported that the schematic of
   tap_atten has no .subckt tap_ls. cells/tap_ls.sym is a primitive symbol, so xschem
   leaves tap_ls out of build/cells/tap_atten.spice. signoff/tap_atten.toml lists tap_ls
   as a cell with no layout, so its subcircuit comes from its own netlist.

Settle bench timed out on the extracted attenuators
   With both attenuators extracted the settle bench at tt stopped after 30 minutes. Each
   extracted attenuator carries 1251 signal-to-signal coupling capacitors, 1220 of them
   between array nets, and they fill the factors of ngspice's default sparse solver. A
   10 us copy of the deck took 111 s on the schematic, more than 13 minutes extracted with
   the default solver, and 123 s extracted with KLU. Every bench now runs with KLU
   (``[spice] options`` in signoff/woodlark_tap.toml). No bench runs .noise, which KLU
   breaks.

Rule script found no wide-line space
   The first wide-line check compared the wide parts of a layer with the whole layer and
   found no pair even across a 0.21 um space, because the wide parts' edges lie on the
   metal's own edges and shield the check. The script now takes every short space on the
   layer and keeps those with one side along a wide line (tests/rule_check_tests.sh).

Bias and buffer
---------------

Start-up latched on at slow_vdd_low
   The first start-up sizing (Mstart 0.5/1 um, Mstart_pull 2.5/2 um, Mstart_sense
   2/8 um) had a second operating point near 30 uA (startup bench,
   slow_vdd_low). The injected current lifted nbias
   until Mstart_pull overpowered Mstart_sense and held sense low, so the injection never
   stopped. Mstart is now narrow and long (0.3/4 um), Mstart_pull is a twentieth of the
   unit device and Mstart_sense is twice the diode, so sense always rises once the core
   conducts.

Start-up reference collapsed at slow_vddh_low
   The reference bias without start-up devices was set in its working state with .ic
   under uic, but its nbias read 0.09 V at the first time point and the reference
   current was lost (startup bench, slow_vddh_low). The bench now starts every case from supplies at 0 V without uic,
   gives the reference a .nodeset and drives its enables from sources behind 1 kOhm, and
   fails when the reference is dead.

Slew below target at slow_vddh_low
   With 20 source units the output stage slewed at 0.246 V/us into 50 pF, under the
   0.26 V/us that the settling budget assumes. 22 units give 0.267 V/us, and Mdrive was
   widened to 44 um to keep the second stage balanced. These slew figures come from
   working transients of tap_buf and tap_pad into 50 pF at slow_vddh_low on the
   schematic, which are not kept; the settle bench now holds the result (9.88 us at
   slow_vddh_low against 20 us). A heavy load now also slews at the tail current over
   Cmiller through the boost mirror of the output floor (below).

Phase margin 58.6 degrees at 100 pF
   A nulling resistor of about 8 kOhm placed the zero too high to help (loop bench,
   100 pF). About 31 kOhm of rppd gives at least 70.4 degrees at every corner and load
   (loop bench, worst at slow_vddh_low and 100 pF). The compensation was retuned once
   more against the rising-step overshoot (Rzero about 87 kOhm, Cmiller about 2.6 pF),
   see "Buffer overshoot on a rising step".

Buffer overshoot on a rising step
   A step of a direct channel from 0.1 V to VDD overshot at bout by 211 mV at tt,
   237 mV at slow_vddh_low, 238 mV at slow_vdd_low and 181 mV at fast_hot, all into
   100 pF (overshoot bench, row bout_peak, schematic), and the settle bench's 1 V rising
   step overshot by 63 mV at tt and 76 mV at fast_hot. bout guards the idle mux gates,
   so their lv devices saw up to 1.56 V. While the output slewed up, stage1 fell to
   about 0.05 V and cut Mdrive off, and the output then slewed only at Msource's current
   over the load. Stage1 had to climb its whole Vgs through Cmiller before Mdrive could
   brake, so bout ran on. An output floor now holds stage1 where Mdrive keeps about 57 %
   of its quiescent current (Mfloor_source, Mfloor_sense, Mfloor_inject), and the current
   that holds it is mirrored into the output (Mpush_diode, Mpush), so a heavy load slews
   at the tail current over Cmiller. Once settled, Mfloor_inject is off by about 0.6 V of
   Vgs. The same benches read no overshoot at any corner at 10 or 100 pF.

Floor alone still overshot at 100 pF
   With the floor holding Mdrive at a sixteenth to a quarter of its quiescent current, the
   overshoot at fast_hot and 100 pF fell only to 21 to 32 mV, because the step landed
   while the output still slewed at Msource's rate. A floor near half the quiescent
   current, with the boost mirror restoring the slew, brought it to 5 to 9 mV. These
   figures come from working transients of tap_path with the kit's corner models, which
   are not kept.

Landing overshoot at 100 pF
   With the floor and the boost but the 4 pF and 31 kOhm compensation, a full step into
   100 pF still overshot by 5 to 9 mV (working runs, not kept). Cmiller is now about
   2.6 pF and Rzero about 87 kOhm, which puts the zero below the loop crossover. Phase
   margin is at least 82 degrees (loop bench, slow_vddh_low, 100 pF), a full step lands
   without overshoot, and the falling steps settle faster than before (settle bench, four
   corners). The unity-gain frequency at 10 pF rose to 0.58 to 2.9 MHz. A step from
   1.22 V to VDD into 100 pF still overshoots by about 3 mV at slow_vddh_low and
   fast_hot (working runs), so bout briefly exceeds 1.32 V by that much there, which no
   row holds.

Input pair out of saturation at 0.1 V, fast_hot
   With each input device's bulk on its source, the pair had almost no source-drain
   voltage at 0.1 V in and 70 C (offset bench, fast_hot). The bulk is tied to VDDH,
   and the body effect raises Vsg enough to keep the pair saturated at every corner
   (offset bench, row offset_low at all four corners, worst 5.14 mV).

Loop sign check tripped at 0.1 V in
   The loop sweep first started at 100 Hz, where the 0.1 V case already read -31 degrees
   because its dominant pole is lower (loop bench). The sweep starts at 10 mHz.

Lean buffer
-----------

Unless an entry names another run, the figures below come from ``signoff sim
signoff/woodlark_tap.toml BENCH --corner CORNER`` on tap_buf of commit ebb0d6b
(schematic buffer, extracted attenuators).

Push gate with no standing current
   The push diode of the previous buffer carried only its own subthreshold current at
   rest, so its gate rested where the last rising step had left it and Mpush's share of
   the quiescent current depended on the path's history (see "Push gate recovery as a
   diode law"). The output PMOS is now Mpush itself, 24 times Mpush_diode, and
   Mpush_bias, gated from the load mirror, draws a quarter of Min_neg's current through
   the diode at all times (about 0.29 uA at tt, 7.2 uA in the output). Msource is gone.
   The floor still injects into the push diode while the output slews up, and the diode
   current stops while the output slews down. The 0.2 V rising step from 0.5 V to 0.7 V
   into 50 pF at slow_vdd_low (a copy of the model bench's wide_transistor deck with the
   50 pF path alone, working run) reads:

   ==========  ==============  ==========  ==========  ==========
   buffer      0.1 % settling  lag 3 us    lag 4 us    lag 6 us
   ==========  ==============  ==========  ==========  ==========
   previous    4.55 us         558 uV      265 uV      111 uV
   lean        2.88 us         142 uV      7.9 uV      0 uV
   ==========  ==============  ==========  ==========  ==========

   The lags are measured from the step edge. The buffer draws about 10.96 uA at tt (tail
   2.14, output 7.17, push diode 0.29, floor 0.29, bias diode 1.07 uA), and test_current
   reads 13.13 uA at tt against 30.1 uA.

Rising steps overshot without the floor
   With the output floor removed, rising steps overshot by 6 to 10 mV (working decks of
   tap_buf and tap_pad behind 10 kOhm into 10 and 100 pF at the four corners, not kept),
   because the output again slewed at Mpush's quiescent current while stage1 cut Mdrive
   off. The floor is kept at a quarter of the bias unit (Mfloor_source 1/4 um), with
   Mfloor_sense at 1.8/1 um so that it trips near half of Mdrive's quiescent current.

Nulling resistor at a lower output current
   At a third of the former output current the output pole at 100 pF fell towards the
   loop crossover. Cmiller (about 2.6 pF) now returns to a node inside the load mirror,
   each 10/10 um device being drawn as a 10/1 um half over a 10/9 um half. The lower half
   of Mload sits in triode, so the split node is a low-impedance point that takes the
   Miller current and moves the output pole above the crossover without Rzero, which is
   gone. The loop gain stays at least 3.2 dB below unity from 2.5 MHz to 30 MHz at every
   corner. phase_margin reads at least 98.1 degrees (fast_hot, 100 pF), against 82.0
   degrees before, and every 1 V and 0.2 V step into 10 to 100 pF lands without overshoot
   (the largest, 23 uV on the settle bench's rising step at fast_hot).

Offset spread of the split mirror
   The 10/1 um upper halves of the load mirror carry about 0.36 of the mirror's weight in
   the input-referred offset, so the load's share is about 1.3 times that of the 10/10 um
   mirror. The offset rows read -7.99 to +6.89 mV at tt, -8.27 to +6.94 mV at fast_hot
   and -7.89 to +6.95 mV at slow_vddh_low (30 samples, mean and 3-sigma), against -5.57 to
   +5.76 mV at tt before. That is inside the ±12 mV of the rows and over the plan's 6 mV
   budget. The fixed seeds also reach the devices in a new order. stage1 sits 62 to 90 mV
   below the mirror node, which gives a systematic offset of about -0.2 mV at tt and
   -0.42 mV on offset_high at fast_hot.

Slew bench voided by the tail fault
   With the fault buf_tail_width applied, the floor is engaged at rest, so the slew
   bench's ramp and 68 pF paths, which read the floor current, the push gain and the
   lag after the floor releases, found no event. signoff then voided the slew run and the
   fault was not caught, and the first version stopped on an ngspice divide error. The
   lags read 0 uV at every corner on the lean buffer, so the slew bench now prints only
   the slews and the output currents, and the model bench reads the floor from a ramp
   run of its own. With the fault, slew_rate reads 0.203, 0.128 and 0.137 V/us at tt,
   slow_vddh_low and slow_vdd_low, and 0.372 V/us at fast_hot (patched copy).

Bus above its channel while the buffer lands
   Bus settles at 1.319997 V at slow_vddh_low and 1.319916 V at fast_hot on a channel at
   VDD 1.32 V, so any net charge into bus after it arrives fails the rows bus_step_peak,
   bus_small_step_peak and bus_wake_peak. Min_pos returns about 15 fC of gate charge as it
   turns back on at the landing, about 14 nA through the 310 kOhm that hold bus, and
   while the output slews slowly into 100 pF the off device couples the rising tail into
   inp (-0.21 nA at the input). On the lean buffer the rows read 1.32439 V, 1.32024 V and
   1.32461 V at fast_hot, and 1.32112 V, 1.32022 V and 1.32110 V at slow_vddh_low (worst of
   10 and 100 pF). Three changes to the input stage were run on the overshoot bench at
   fast_hot and slow_vddh_low:

   1. A capacitor of about 0.1 pF from inp to the mirror node, which falls as Min_pos
      turns on. The steps are met at fast_hot, but waking fails, because the mirror
      node rises from its sleep clamp: 1.3288 V to 1.3704 V at slow_vddh_low, where the
      steps still read 1.32001 V to 1.32029 V.
   2. The same with a second capacitor from inp to ibias, which falls as the bias wakes.
      Every row is met at fast_hot and at 10 pF, but at slow_vddh_low into 100 pF the
      step and wake peaks stay at 1.32005 V, the coupling while the output slews.
   3. Both capacitors with a second, short tail source (0.6/0.5 um), whose current falls
      about 4 % as the tail rises, so that the mirror also draws the slew-time charge
      back. Every bus row is met at the four corners (1.319997 V at slow_vddh_low,
      1.319916 V at fast_hot), with phase_margin at least 95.3 degrees, slew_rate at
      least 0.478 V/us and test_current 13.61 uA. The capacitors add about 0.5 pF to bus,
      and settling onto channel 6 from park rises from 9.56 us to 15.74 us at
      slow_vdd_low, and the 0.2 V mid-range step from 2.88 us to 6.36 us.

   The third change was not kept, because it spends most of the settling margin and the
   tester's 20 us wait on a few millivolts of bus. The three rows stay in signoff/pending
   with the figures of the lean buffer. A neutralising capacitor on a node with a larger
   swing, which would need only tens of femtofarads, has not been tried.

Benches
-------

Start-up fault gave no figure
   With the start-up device removed (tests/faults/no_startup_device.patch), the startup
   bench stopped with an error when a bias ended outside 2 % of the reference, so the
   fault run of ``signoff run`` printed no start time at any corner and could not show
   the row bias_startup going from met to missed. A bias that has not started by the end
   of the run now gets the time from its start event to the end as a lower bound of its
   start time: 1000 us on the enable edge at tt with the patch applied (``signoff sim
   signoff/woodlark_tap.toml startup --corner tt`` on a patched copy, schematic), where
   the VDDH ramp alone still starts the core.

Tester edges lost after 10 us
   The frame generator printed PWL times with four significant digits, so after 10 us
   the start and end of each 2 ns edge printed as the same time and ngspice warned of
   non-increasing points. Times are now printed to 0.1 ns, and a test checks that late
   frames keep every time strictly increasing.

Timestep too small on sclk
   Whole-path transients with a 20 ns or 200 ns largest step stopped with "timestep too
   small" at an sclk edge, with both XSPICE bridges and PWL sources driving the port.
   The standard-cell flip-flops stall the step control partway up an edge under the
   default truncation error limit. A 5 ns largest step avoids it but lengthens the
   runs. The whole-path benches now keep a 200 ns largest step and set
   ``.option trtol=1`` in benches/tester.inc; the ctrl bench, which steps at 5 ns, sets
   ``trtol=3``.

Isolation read at the integration floor
   The isolation bench took the 100 kHz part of the pad by quadrature over each 20 us
   window with the pad's level of about 0.5 V left in. The integration error of that
   level over the window's time points alone read as isolation: 65.9 dB at tt in the
   single-path deck, and 66.7 dB at both pads alike in the first two-path deck, where a
   run with channel 1's sine switched off gave the same pad components to three digits.
   The deck now takes each window's mean off the pad before the quadrature, which read
   108.2 dB at tt. That lowest window was AOUTB in the hv1 window just before channel 0's
   window, with path B on channel 0, because one time step held both the end of the
   window and the start of the pad's swing. Channel 0's window now starts 1 us after the
   window before it, and every sine starts from zero in its own window. At tt the
   isolation then reads 131.8 dB and the path isolation 148.4 dB. The lowest window is
   AOUT just after path A went onto channel 6 from park, where the pad still drifts by
   0.35 uV. Every idle window's pad moved by less than 0.4 uV peak to peak, so both
   figures are a floor set by the simulation and not a coupling found.

Ctrl bench lengthened by path B
   With path B the synthesised port grew from 71 to 118 cells, 1586 transistors with
   both muxes. The two-path ctrl bench holds each mux's guard with a source instead of
   the buffer, bias, guard stage and pad, and its first version still took 900 s at tt
   against 621 s for the single-path bench run beside it. The kit's PSP transistors are
   evaluated at every time point, and about 80 points fall on each sclk edge. The bench
   now sends a frame every 1 us from 0.6 us, has no sclk edges between frames and sets
   ``itl4=30``. It takes 836 s at tt, still longer than the single-path bench, and its
   figures moved by less than 0.001. Looser step control was faster but stopped with
   "timestep too small" at an sclk edge: ``trtol=7``, ``chgtol=1e-13`` and
   ``reltol=1e-3`` at tt, and ``trtol=5`` at fast_hot.

Level shifter
-------------

Output stuck mid-rail without VDD
   With VDD removed in test mode, the first tap_ls had only its weak pull-up on outb,
   and out was left between the rails by the cross-coupled pair. Mweak_down, a long hv
   NMOS from out to VSS driven by outb, now pulls out down once outb rises.

Weak-pull chain drew current with VDD present
   The first bias chain for Mweak_up conducted at all times and drew more than the idle
   budget allows across the four shifters. Msense, an hv PMOS with its gate on VDD, now
   sits at the foot of the chain, so the chain conducts only once VDD is gone.

Power-up race on a VDDH ramp
   With VDD at 0 V and VDDH ramping, out and outb rose together and the latch could
   settle on either side, since outb carries less load than out. Two 150 fF cmim
   capacitors, outb to VDDH and out to VSS, preset the off state on the ramp.

Input inverter leakage
   A longer lv inverter was tried first to cut its leakage, but the kit's lv NMOS leaks
   least at minimum length (the reverse short-channel effect of its halo implant), so the
   inverter is 0.15/0.13 um.

Mux
---

Idle-gate leakage above budget at fast_hot
   The plan lengthens the lv gates to cut leakage. On this kit the opposite holds: with
   the bus at 1.0 V and an idle input at 0 V at fast_hot (ff, 70 C), two stacked
   0.5 um NMOS leak 0.85 nA for the eight gates at L = 0.13 um, 4.4 nA at 0.25 um and
   9.6 nA at 0.5 um (op runs of the netlisted tap_mux, mos_ff). Narrowing the devices to
   0.3 um gives 0.57 nA and to 0.15 um 0.68 nA, and a third or fourth device in the stack
   cuts a single gate's leakage only from 106 pA to 62 and 44 pA. With two stacked
   minimum-length NMOS the mux drew 0.79 nA from the tap in the ratio bench, which
   pulled the 1.5 MOhm tap about 1.1 mV low, and the ratio row read 0.554 % at fast_hot
   (``signoff sim signoff/woodlark_tap.toml ratio --corner fast_hot``, schematic, 30
   samples; limit 0.5 %).

   Each gate is now a T: two NMOS from the input to a middle node, one NMOS from there
   to bus, and the PMOS split in two 2 um halves at the same node. While the gate is
   idle, a small transmission gate holds the middle node at the buffer output, which
   follows bus, so the bus-side devices see only the buffer offset across them and a
   negative gate-source voltage. The idle leakage is then drawn from the buffer output
   and not from the tap. The same run reads 0.425 %, with the nominal ratio error moved
   from about -0.09 % to -0.015 %. The buffer output now reaches lv devices, so the row
   lv_peak also holds its peak.

Path model
----------

Slew read as the peak slope
   The first model bench took the slew as the steepest 100 ns slope of a 1 V step at
   the pad and the tap time constant from one window over both attenuators. The peak
   slope caught the kick at the start of each step, and the channel 7 window began at
   the channel 6 level. The model then settled early onto channel 6, and
   settle_error_pct read 17.77 % at slow_vddh_low and 15.21 % at slow_vdd_low (limit
   15 %; 0.95 % at tt, 10.44 % at fast_hot), from ``signoff sim
   signoff/woodlark_tap.toml model`` at the four corners.

   The slew and the pole at each end of the range are now fitted together, so that the
   model meets the buffer's own times into the 10 % and 0.1 % bands of the 1 V step in
   each direction, and each attenuator's tap time constant is read on its own output
   from park. The pole moves linearly with the output level between the two ends,
   because the output stage's transconductance does (0.35 us near 0.1 V and 0.47 us
   near 1.1 V at tt). At fast_hot the buffer reaches the 10 % band sooner than a single
   pole can at any slew, and the fit falls back to the peak slope there. The same runs
   then read 1.26 %, 2.19 %, 2.44 % and 2.04 %.

Gain error from gmin
   In the first cut of the model the follower node carried its equation as a current of
   about 1e-9 times tau, so ngspice's gmin of 1e-12 S on that node was not negligible.
   A DC sweep of the linearity record then showed a gain error near 0.1 % that the
   model does not hold. The model now scales its internal equations by 1e-3 S, so that
   the solver's current tolerance sees volts, and the linearity sweep also sets
   gmin to 1e-18.

Model driven from the synthesised port
   Driving the model's select and enable from tap_ctrl's synthesised transistors made
   a four-minute run of what is otherwise a one-second one. The model bench decodes the
   tester's frames as tap_ctrl does (benches/model/select.py), and the production
   sequence runs the RTL in Icarus through d_cosim.

Logic flow
----------

Kept cells and the resizer
   With dont_touch on make_gate, the resizer stopped with RSZ-3006 because rst_n, which
   also reaches make_gate, needs buffering for its fanout. flow/preserve.tcl first puts
   a buffer of its own between rst_n and make_gate, and then sets dont_touch on the
   23 break-before-make instances and the five chain nets.

Clock tree on the make chain
   The tree builder took the csn delay chain for a gated clock and tried to rewire
   make_gate (ODB-0370), and ``set_sense -stop_propagation`` did not stop it. Only sclk
   gets a tree (``-clk_nets sclk`` in CTS_ARGS), and csn drives its four flip-flops and
   the chain directly.

Simulation
----------

KLU and .noise
   With KLU as the matrix solver, .noise runs of the bias returned wrong densities. The
   noise runs use the sparse solver.

ngspice control-language traps
   ``vector(n)`` runs from 0 to n-1, and a failed ``meas`` keeps the value of the
   previous one. The scan bench starts each reading from a value that fails, and the
   ctrl bench checks that its transient reached the stop time before it measures.

Path model on unfitted steps
----------------------------

Pole fitted on the judged steps
   The first model solved its slews and poles so that its settling time met the
   transistors' on the settle bench's own 1 V steps into 50 pF, and it was off by about
   25 % on a 0.2 V step mid-range and on 1 V steps into 100 pF at slow_vdd_low. Its
   parameters now come from block runs at other levels, steps and loads (the datasheet
   lists them), and the model bench judges it again on 1 V and 0.2 V steps into 10, 50
   and 100 pF that no run fitted.

Bus time constant mid-range
   A 20 mV step on the bus settles in 6.5 ns at 0.2 V and in 0.36 us at 0.6 V at
   slow_vdd_low (the block run of `signoff sim signoff/woodlark_tap.toml model --corner
   slow_vdd_low`, transistors), because neither
   transmission-gate device is well on between about 0.45 V and 0.55 V at VDD 1.08 V.
   With no bus in the model, a 0.2 V step between 0.5 V and 0.7 V settled about 0.3 us
   early. The model now charges the bus through a conductance that is linear above each
   device's edge and exponential below it, fitted to seven levels.

Loop gain with a zero near unity gain
   The open loop at 0.3 V into 22 pF crosses 0 dB at 690 kHz with -69 degrees of phase
   at slow_vdd_low (benches/model/loop.inc on transistors), a lead from the nulling
   resistor, and falls off faster than a second
   pole above 2 MHz. A pole and follower alone, fitted at two loads, rang on a 0.2 V step
   into 100 pF (2.7 % against 0.9 %). The first stage now adds the nulling resistor's
   lift, delayed by tau_lead, and the fit covers 20 kHz to 20 MHz at 22 pF and 220 pF.

Slew read over the zero's jump
   The slope between 10 % and 50 % of a 0.6 V step read 0.68 V/us at slow_vdd_low, while
   a 1 V step slews at 0.47 V/us, because the nulling resistor lifts the output by about
   0.1 V as the step starts. The slew bench reads 30 % to 60 % of a 0.75 V step, 0.47 V/us.

Late landing of rising steps into heavy loads
   On a rising step into 50 pF or more the floor pulls the push gate down by 0.2 V to
   0.4 V, and after the step the gate takes tens of microseconds to recover. Meanwhile
   the output lags its final level, by about 10 mV fading within a microsecond and then
   by about 1 mV fading with 3 us, which sets the 0.1 % time of a 0.2 V step. Without it
   the model settled up to 40 % early at slow_vdd_low and 56 % early at fast_hot on
   rising steps into 50 pF and 100 pF (model bench, model against transistors). The
   model now charges two lag states with the push's charge, measured on a 68 pF path in
   the slew bench.

Overshoot of the model at 100 pF
   With the follower's transconductance alone, a 1 V rising step into 100 pF at
   slow_vddh_low overshot by 2 mV and read 57 % late, while the transistors land with no
   overshoot. The push multiplies the follower's current beyond i_floor, 17.7 times at
   slow_vddh_low and 8.4 times at fast_hot (stage1 against the load current on the slew
   bench's ramp), and the step then reads 11 % late.

Fitting level on a judged step
   At slow_vddh_low the settle bench's step onto channel 6 ends at 0.998 V, because
   hv0 is at VDDH 3.0 V there, and the first bus staircase and slew steps of the block
   runs used 1.0 V. The staircase now leaves out 1.0 V and the slew steps end at 0.95 V.

Unfitted steps still off at three corners
   The model bench on commit 2270cbf reads the unfitted steps within 11.3 % at
   slow_vddh_low, but 15.4 % at tt and 19.6 % at slow_vdd_low (a 1 V rising step into
   100 pF and a 0.2 V rising step into 50 pF settle early) and 17.7 % at fast_hot (a 1 V
   rising step into 10 pF settles late), so model_settling_wide is not met there. These
   steps are set by the push gate's recovery, whose depth depends on how long and how
   hard the floor engaged, which two lag states charged by the push's current only
   approximate. The settle steps read 9.6 % at worst.

Push gate recovery as a diode law
   After a rising step the push gate recovers only through Mpush_diode, at the diode's
   own subthreshold current, so the gate charges its capacitance with a current
   exponential in Vsg and no bias. The push current then falls hyperbolically rather
   than exponentially, Mpush carries 300 times it into out, and the loop follows it
   with a lag of about Cmiller (dI/dt) / (gm1 gm_out). That lag sets the 0.1 % time of
   the rising steps that the model misses.

   The transistor side was run at slow_vdd_low on the model bench's wide_transistor deck
   alone (`signoff sim signoff/woodlark_tap.toml model --corner slow_vdd_low`, schematic
   buffer, extracted attenuators). Push rests near 3.0 V at VDDH 3.6 V, so Mpush carries
   a DC current that depends on the path's history. It falls to about 2.80 V during the
   1 V rising step into 100 pF and is still rising at 3.04 V 19 us later. The same deck
   with push saved shows the move from 0.1 V to 0.5 V into 50 pF pulling push from
   3.044 V to 2.819 V within 0.25 us. It then recovers to 0.137, 0.090, 0.055 and
   0.033 V below its starting level 0.6, 2.2, 5.2 and 9.1 us after the floor releases,
   which is the diode law with n Ut of about 42 mV. The 0.2 V rising step into 50 pF
   holds the floor at 1.5 V for 0.5 us and pulls push down by 79 mV, and the output
   still lags by 0.58 mV at 3 us, 0.28 mV at 4 us and 0.11 mV at 6 us.

   In a copy of the buffer, an extra hv PMOS (w 0.5 um, l 4 um, gate on ibias) pulling
   push up to VDDH removed that tail on the same deck, and the 0.2 V rising step into
   50 pF settled in 2.52 us against 4.63 us. The 1 V rising steps into 100 pF then
   overshot by 2.5 mV to 3 mV, because Mpush's history-dependent DC current had been
   part of the output stage's quiescent current. The buffer is kept as it is.

   Commit 158f3ce replaced the model's two lag states with one push gate state P, in
   units of n Ut below its rest, whose current is added to the follower's current into
   the buffer output:

   ::

       p = i_push_rest exp(P)
       q_push dP/dt = i_push_rest + e (push_gain - 1) max(gm_out (x + z - y) - i_floor, 0) - p
       d = gm_out (x + z - y) + p - i_push_rest

   q_push stands for 300 n Ut times the gate capacitance. Both parameters came from the
   output's lag 3, 4, 6 and 12 us after the floor releases on the slew bench's 68 pF
   path, read as the fall of the push current through the model's own loop at 0.95 V
   (lag = tau_p (dp/dt) / gm_out) and fitted with a time shift. The fit left less than
   0.5 % rms at every corner, with q_push at 4.9, 4.5, 4.5 and 5.7 pC and i_push_rest at
   1.21, 1.16, 1.12 and 1.40 uA at tt, slow_vddh_low, slow_vdd_low and fast_hot. At
   42 mV, 4.5 pC is 300 times 0.36 pF, close to Mpush's gate. The model bench on commit
   158f3ce (`signoff sim signoff/woodlark_tap.toml model --corner C --out build/p_C`,
   model against transistors, extracted attenuators) read:

   .. list-table::
      :header-rows: 1
      :widths: 20 20 44 16

      * - corner
        - model_settling (%)
        - model_settling_wide (%), worst step, model against transistors
        - CPU time (s)
      * - tt
        - 6.79
        - 30.99, 1 V up into 100 pF, 2.49 us against 3.61 us
        - 181
      * - slow_vddh_low
        - 5.10
        - 9.16, 0.2 V down into 50 pF, 2.53 us against 2.78 us
        - 194
      * - slow_vdd_low
        - 4.32
        - 27.87, 0.2 V up into 50 pF, 3.34 us against 4.63 us
        - 179
      * - fast_hot
        - 9.61
        - 32.48, 1 V up into 100 pF, 1.86 us against 2.75 us
        - 184

   The row model_settling_wide was met at slow_vddh_low only, and the misses at tt,
   slow_vdd_low and fast_hot grew, all of them rising steps that settle early. Two
   things fall short. On the 68 pF path itself (a model-only deck of the slew bench's
   step) the model lagged 16 % to 30 % less at 3 us than the readings it was fitted to,
   for example 409 uV against 538 uV at tt, because the quasi-static conversion through
   the loop overstates the lag that the model's own loop keeps. The larger miss is the
   engagement. The model pulls the gate with push_gain times the follower's excess over
   i_floor, the ramp's quasi-static gain, while in the transistors the tripped floor
   routes the first stage's current into the push gate. On the 0.2 V rising step into
   50 pF at slow_vdd_low the model's follower demand peaks at 10.4 uA against an i_floor
   of 9.7 uA, and its push current rises by 0.7 uA only. Routing the first stage's slope
   times i_source / slew_rise into the gate while the floor engages, with a floor width of
   a tenth of i_floor that no block run sets, read 14.9, 22.4, 19.1 and 36.8 % on the
   model decks of the same bench runs against their transistor logs, so it was not taken
   either.

   The model is back to the two lag states of commit 7a21c70. The model bench on it
   (`--out build/r_C`, model against transistors, extracted attenuators) reads as on
   commit 2270cbf. model_settling is met at every corner (6.79, 5.53, 6.10 and 9.62 % at
   tt, slow_vddh_low, slow_vdd_low and fast_hot). model_settling_wide is met at
   slow_vddh_low (11.31 %) and missed at tt (15.35 %), slow_vdd_low (19.57 %) and
   fast_hot (17.73 %).

Path model on the lean buffer
-----------------------------

Ratios read at one level
   The model took each attenuator's ratio from one tap at 2.7 V, so it could not show a
   ratio that moves along the input range or a tap above VDD that leaks into guard. A tap
   run (benches/model/taps.inc) now reads each tap against a third of its pin at 2.7 V,
   VDDH - 0.1 V, 1.8 V and 0.6 V, and the model carries the ratio as a parabola shared by
   both taps. At fast_hot the error runs from +294 ppm at 0.6 V to -242 ppm at 2.7 V, and
   at slow_vddh_low it dips to -280 ppm at 1.8 V, where the hv input switch is weakest.
   The parabola leaves at most 21 ppm rms. At slow_vdd_low the top level puts the tap
   84 mV above VDD, and it reads -133 ppm, with no sign of the guard leakage (model
   bench, every corner, lean buffer).

Push and landing states on a buffer without them
   The lean buffer draws a standing current through its push diode, so the output lags
   no longer. Before its ramp and 68 pF paths were dropped, the slew bench read a push
   gain of -39 at tt and no lag 4 us after the floor released. With both states and push_gain dropped, the first model sourced up
   to i_source (49 uA at tt) whenever the follower asked for it. The 0.2 V rising step
   into 100 pF at tt then settled in 1.89 us against 2.33 us (-18.6 %), because on a small
   step the push lends the output only as much of the first stage's current as the error
   drives, about 20 uA into 100 pF. The source limit now grows with the first stage's
   slope, from i_floor at rest to i_source at full slew, and the same step reads +2.8 %.
   model_settling_wide then read 11.0 % at tt and 13.8 % at slow_vdd_low (model decks
   rerun against the transistor logs of the model bench, tap_buf of 32eae0f).

Floor read by the model bench itself
   The slew bench dropped its ramp path and floor_ua, because with the tail fault applied
   the floor is engaged at rest and the ramp found no engagement, which voided the slew
   row. The model still needs i_floor, so the model bench reads it from a ramp run of its
   own (benches/model/floor.inc, the same parabola into 220 pF). It reads 4.855 uA at tt,
   as the slew bench's ramp did.

Bus time constant between the fitted levels
   At slow_vdd_low the bus time constant rises from 19 ns at 0.4 V to 0.37 us at 0.6 V,
   and the staircase had no level between them or between 0.6 V and 0.8 V. The staircase
   now adds 0.45, 0.55, 0.65 and 0.75 V, which lowers the worst 0.2 V step into 10 pF
   there from 13.8 % to 12.3 %.

Rising slew that grows as the load lightens
   The lean buffer's rising slew into 10, 22, 47, 100 and 220 pF at slow_vdd_low reads
   0.646, 0.513, 0.394, 0.265 and 0.153 V/us (a copy of the slew bench's rising step into
   five loads, run once outside the project's benches). This follows 1/s = 1/SR0 + C/I
   with SR0 near 0.7 V/us and I near 43 uA, as it must when the push lends the output the
   part of the first stage's current that the Miller capacitor does not take. The model
   slews its first stage at the rate read into 22 pF, so its 1 V rising step into 10 pF
   lands late, by 11.5 %, 12.2 % and 13.0 % at tt, slow_vddh_low and fast_hot, the worst
   unfitted step at those corners.

   Two forms that carry the law were tried on the same transistor logs at tt and
   slow_vdd_low, with the first stage's rise and the lent current per slope (c_push)
   fitted to both of the slew bench's loads. The first limits the source current to
   i_floor plus c_push times the lag of the output's slope behind the first stage's.
   Written into the limit, it stalled gear at both corners as the path was enabled
   (timestep too small at 5.85 us). Written as c_push added to bout while the limit
   holds, it met the 1 V step into 10 pF (-1.8 % at slow_vdd_low) but landed the rising
   steps into 100 pF late, by 21.8 % on 0.2 V, because the lent current falls with the
   error while the output still has far to go, and it stalled at tt. The second limits
   the follower to i_floor and switches in the lent current and its Miller share where
   the follower asks for more. It read 48.7 % at slow_vdd_low and stalled at tt. The
   model keeps the source limit that grows with the first stage's slope.

Solver stall at slow_vddh_low
   With the lean buffer's output stage, gm_out is 1.6 to 2.7 mS against 0.25 to 0.44 mS
   before, so the 5 % band over which stage1 rails at the source and sink limits spanned
   a few millivolts of stage1. gear stopped on the 1 V falling settle step at
   slow_vddh_low (timestep too small at 75.9 us, node aout). The band is now a fifth of
   the limit, and the source limit's max(r, 0) is taken smoothly. tt moved from 11.02 %
   to 11.51 % on the unfitted steps.

Path model on two pads
----------------------

Tap slowed by the second bus
   The model bench's settle deck ends with both paths stepping onto channel 6 from park.
   With a tap of its own in each instance, charged with tau_tap as read with one bus on
   it, the model settled early on both pads at tt, in 7.10 us against 9.31 us on AOUT
   and in 7.59 us against 9.96 us on AOUTB (-23.8 %). The second path's bus and mux gate
   load the tap too, and the tap run reads 1.255 us on a tap with both buses against
   0.955 us with one. The two instances now share the tap nodes. The divider belongs to
   the instance with att_load = 1, so the channel is loaded once, and each path that
   selects a tap adds tau_tap_bus to its time constant. The tap run reads channel 7 with
   both paths on it for tau_tap_bus. The same steps then read -1.42 % on AOUT and
   -1.44 % on AOUTB.

Ratio fit with both buses on channel 7
   The tap run first read all four hv levels of channel 7 with both paths on it. At
   fast_hot its ratio errors came out -311, -319, -164 and +734 ppm at 2.7 V, VDDH - 0.1 V,
   1.8 V and 0.6 V, against -244, -157, -157 and +335 ppm on channel 6 with path B on
   channel 0, and the shared parabola left 109 ppm rms, so the model bench stopped
   there (``.ci/run`` on a clean clone of 700b142). Path B now joins channel 7 only for
   the 16 us from park that give tau_tap_bus and then returns to channel 0 for the four
   levels, so both taps are read under the same load. Channel 7 then reads -249, -170,
   -159 and +337 ppm, and the bench meets both rows at fast_hot (4.18 % and 13.06 %),
   from ``signoff sim signoff/woodlark_tap.toml model --corner fast_hot`` on the working
   tree of a929846 (schematic blocks, both attenuators extracted).
   Both paths on one attenuated channel do move that tap's ratio by up to 0.04 % at
   fast_hot, which the model leaves out.

Test port break-before-make
---------------------------

Crossover met the summed-select row
   The row break_before_make judges the peak of the summed select levels over VDD,
   at most 1.1. A crossover, in which the old select falls while the new one rises,
   also sums to about 1 and meets it. A copy of tap_ctrl whose select gates take
   ``make | csn`` in place of make follows the decode as csn rises. The old select is
   then lifted with csn and falls only once the code flip-flops change, while the new
   one rises. On that copy at fast_hot the row read 1.00348 and the bench's make margin
   (decode change to the first select above half VDD) 0.264 ns, both met. Two rows
   were added on the ctrl bench. second_select_peak is the peak over the whole run of
   the second-highest select over VDD, at most 0.25. break_to_make is the least time,
   over the seven channel changes, from the old select's last fall through a tenth of
   VDD to the new select's first rise through it, at least 0 ns.

   The level of a tenth of VDD comes from the pass NMOS (0.5/0.13 um, source and bulk
   at 0 V, 50 mV drain). At fast_hot its constant-current threshold (100 nA times W/L)
   is 0.363 V. A gate at a tenth of VDD (0.132 V) passes 2.2 nA, more than two decades
   under the 385 nA threshold current, while a gate at a quarter of VDD (0.33 V) still
   passes 199 nA. The threshold is 0.458 V at tt and 0.540 V at ss and 0 C. These
   figures come from DC sweeps of the single device with the kit's corner models
   (working runs, not kept).

   The copy (the select gate of rtl/tap_ctrl.sv written as
   ``sg13g2_and2_1 gate (.X(sel[i]), .A(make | csn), .B(decoded[i]));``) is not kept
   as a planted fault, because a fault reruns its row at every corner and the ctrl
   bench takes about 450 s a corner. It was run with ``signoff sim
   signoff/woodlark_tap.toml ctrl --corner CORNER`` on a clone with the change and
   ``make all``, schematic:

   ============================  ==========  ==========
   row (figure)                  fast_hot    tt
   ============================  ==========  ==========
   break_before_make             1.00348     1.00491
   second_select_peak            0.175       0.141
   break_to_make (ns)            -0.094      -0.071
   make margin, printed (ns)     0.264       0.379
   ============================  ==========  ==========

   break_to_make is missed, since in four of the seven changes at fast_hot and two at
   tt the old select is still above a tenth of VDD when the new one rises through it.
   second_select_peak is met, because the two selects cross near 0.23 V at fast_hot
   and never stand above a quarter of VDD together. With the timing level at a quarter
   of VDD the same copy read +0.07 ns at fast_hot, met, so that level would not have
   caught it.

   The port itself breaks for the whole frame. Its second-highest select peaks during
   the supply ramp, 25 to 53 ns into the run, before reset is released.

   ======================  ===========  ==============  =============  ==========
   figure                  tt           slow_vddh_low   slow_vdd_low   fast_hot
   ======================  ===========  ==============  =============  ==========
   gates_closed_peak       1.00499      1.00492         1.00593        1.00350
   second_select_peak      0.0105       0.0102          0.0115         0.0097
   break_to_make_ns        851.08       850.96          851.36         850.93
   make_margin_ns          1.211        1.103           1.481          1.069
   chain_delay_ns          1.619        1.499           2.221          1.300
   ======================  ===========  ==============  =============  ==========

   These are from the ctrl bench with the buffer output as the mux guard. With tap_guard
   between them, as in the path, the CI run of commit 92d9585 reads second_select_peak
   from 0.016 to 0.027 and break_to_make from 850.9 to 851.3 ns over the four corners.

Mux guard
---------

The overshoot bench wakes the path straight onto channel 0 at VDD, steps channel 0 from
0.1 V and from 0.1 V below VDD up to VDD, and then changes to channel 1 through a 0.8 us
break, with the selects driven by sources behind 1 kOhm with 2 ns edges, at 10 and 100
pF. Its figures below are the worst of both loads.

Guard of the idle gates passed VDD
   The idle mux gates held their middle nodes at bout, which follows bus through tap_buf
   on VDDH and so can pass VDD. The overshoot bench run on the previous commit with the
   guard read at bout (``signoff sim signoff/woodlark_tap.toml overshoot`` in a copy of
   that commit, schematic) read bout at 1.3261 V at fast_hot and 1.3245 V at
   slow_vddh_low through the break away from channel 0 at VDD, and 1.3230 V and 1.3229 V
   after the 0.1 V step up to VDD into 100 pF, with bus at 1.3262 V and 1.3248 V in the
   break. The guard is now tap_guard, a symmetric OTA on 0.1 uA of the shared bias: an
   hv PMOS pair on VDDH takes bout, and only an lv PMOS on VDD (Mup) pulls the output
   up, so guard cannot pass VDD. Its pull-down mirror is twice its pull-up mirror, so
   guard settles 37 to 48 mV below bout in mid-range and 54 to 67 mV below it at VDD (dc
   sweeps of tap_guard behind tap_buf at tt and fast_hot, working deck, schematic). In
   mid-range the bus-side devices of an idle gate are off by the whole bus level or by
   VDD minus bus, so this gap adds no leakage that the scan or the ratio can see. A 0.5
   pF cmim holds guard against the charge of an opening gate and sets the dominant pole.
   The stage adds 0.24 uA to test_current at tt (30.14 uA against 29.90 uA). With
   tap_guard the guard peaks on the overshoot bench read at most 1.3036 V (waking at
   slow_vddh_low) and 1.2828 V through the break (slow_vddh_low), and the row
   guard_high, 30 samples with channel 0 at VDD, reads 1.2816 V at slow_vddh_low and
   1.2610 V at fast_hot as mean plus 3-sigma. The nominal offsets are unchanged at tt
   (``--samples 0``, -0.015, +0.014 and -0.036 mV at 0.7 V, 0.1 V and VDD), and at
   fast_hot offset_high moves from -0.092 to -0.143 mV. The 30-sample offset rows move
   more (-5.57 to +5.76 mV at tt against -5.42 to +5.07 mV), because the fixed seeds
   reach the devices in another order once the new devices are in the netlist.

Bus lifted in the break
   Opening a gate on a channel at VDD returns the channel charge of its bus-side PMOS
   (Mpasspb, 0.15/2 um) to bus, which floats through the break. With tap_guard alone,
   bus read 1.3250 V at fast_hot (working copy of the overshoot deck). Each gate now has
   a balance PMOS on bus whose gate is its select, so it turns on and draws charge back
   as the gate opens. At the size of Mpasspb it balanced fast_hot exactly (working
   copy), but bus still read 1.3213 V at slow_vddh_low, and a third larger it read
   1.3203 V there. That peak came at the make: the break had left bus 10 mV low, and the
   next gate's balance device returned its charge on bus before its pass devices
   conducted. A chain of eight PMOS (Mhold), one per select, now joins bus to guard
   while no gate is selected, so bus sits at guard, 35 to 70 mV below VDD, when the next
   gate makes. bus_break_peak reads 1.319997 V at slow_vddh_low and 1.319916 V at
   fast_hot, the levels bus held before the break.

Gate current of lv balance devices
   The lv balance devices (0.2/2 um) drew their gate current from bus while idle, about
   120 pA each at fast_hot with bus at VDD (operating point of one device), about 1 nA
   with the rest of the chain. Through the selected gate's 300 kOhm at VDD this moved
   the mean of offset_high at fast_hot by -0.34 mV against the mean of the 0.7 V offset,
   and the scan at tt read channel 5 at -0.071 mV and channel 7 at -2.081 mV (-0.029 mV
   and -2.025 mV before). The balance devices are now hv PMOS (0.4/4 um), which draw no
   gate current and still balance the break at both corners with VDD at 1.32 V, and the
   Mhold devices are 1 um long instead of 0.3 um, which cuts their leakage about
   fourfold. With them the scan at tt reads channel 5 at -0.039 mV and channel 7 at
   -2.041 mV, the ratio at tt reads -0.309 % to +0.265 % (30 samples, extracted
   attenuator, -0.307 % to +0.268 % before), and the mean of offset_high at fast_hot
   sits 0.093 mV below that of the 0.7 V offset. The balance devices and the chain add
   capacitance on bus, so settling onto channel 6 from park takes 9.58 us at
   slow_vddh_low (9.09 us before).

Guard slow on waking at slow_vddh_low
   In the first tap_guard the pull-up mirror was halved instead of the pull-down mirror
   doubled, so guard slewed up at no more than half the tail current over about 0.6 pF
   and was still at 1.0903 V 20 us after waking onto channel 0 at VDD (slow_vddh_low).
   With the pull-down mirror doubled it slews up at the whole tail current and peaks at
   1.3036 V there, 27 mV above its settled level and still below VDD.

Attenuator bench stalled with the guard on its own bias
   atten_nominal was given tap_ls, tap_bias, tap_buf, tap_pad and tap_guard to drive its
   guard as the path does, and stopped with "timestep too small" at node hv at 20.15 us,
   on the enable edge (``signoff sim signoff/tap_atten.toml atten_nominal --corner
   slow_vddh_low``). The bench is the attenuator alone into one mux input, so its guard
   stays tied to bus, as before. With the new mux it reads -0.0155 % at tt and -0.0705 %
   at fast_hot, against -0.0128 % and -0.0651 % on the previous commit (the same command
   in a copy of that commit).

Bus above VDD on rising steps to VDD
   This is not repaired. While bout rises towards bus, the input pair of tap_buf turns
   back on and its tail, which rises with bout, pushes about 12 nA into bus through the
   gate capacitance of Min_pos (current into tap_buf's input, fast_hot, working copy of
   the overshoot deck). At VDD only the PMOS halves of the selected gate conduct, about
   300 kOhm in series with the 10 kOhm source, so bus reads 1.3241 V at fast_hot and
   1.3210 V at slow_vddh_low on the step from 0.1 V, 1.3204 V on the 0.1 V step and
   1.3242 V on waking. The previous commit read the same on the same bench (1.3246 V at
   fast_hot and 1.3210 V at slow_vddh_low on the step from 0.1 V). Because the channel
   itself sits at VDD behind 10 kOhm, any current into bus lifts it above VDD, so no
   change of the mux resistance meets the rows bus_step_peak, bus_small_step_peak and
   bus_wake_peak at slow_vddh_low and fast_hot. The input stage of tap_buf must stop
   pushing charge into its input while it lands.

Tap above VDD at ff_hot_rwcs
   At ff, 70 C, VDD 1.08 V and VDDH 3.6 V the selected tap of channel 7 sits about
   110 mV above VDD, and guard, which could not pass VDD, sat below it. The idle gates
   then leaked from bus towards guard, and tap_high read the tap 0.747 % below a third of
   hv1 and the pad 10.77 mV low (``sh scripts/crossings.sh tap_high``, extracted
   attenuator, commit 92d9585). On copies of the mux netlist, with the same run at
   ff_hot_rwcs alone, the pad read -10.66 mV with the hold chain 4 um long, -9.62 mV
   with no hold chain, -8.96 mV with the bus-side PMOS halves 8 um long, and -8.18 mV
   and -7.72 mV with the guard PMOS of each gate 1 um and 2 um long.

   An operating point of the tap_high deck at ff_hot_rwcs (working deck, extracted
   attenuator, not kept) showed where the current goes. It flows from bus through lv
   PMOS whose gate sits at VDD, 110 mV below their source: 0.49 nA through the bus-side
   half of each of the seven idle gates, 3.5 nA through the guard PMOS of the selected
   gate and 0.9 nA through the one off device of the hold chain. These devices conduct in
   subthreshold, and their current falls with their drain-source voltage only once that
   is well under kT/q (30 mV at 70 C). In the same deck with guard driven from bout less
   a fixed gap, the tap read -0.590 %, -0.423 %, -0.272 % and -0.030 % of hv1/3 with a
   gap of 40, 20, 10 and 0 mV. A guard that follows a tap above VDD must therefore do
   so with no gap, while on a direct channel at VDD 1.32 V the guard rows need a gap
   below bus.

   A tap above VDD comes only from an attenuator, and a tap cannot pass VDDH/3 (1.2 V).
   While channel 6 or 7 is selected, tap_guard now cuts its amplifier off from guard
   (Mcut_up6 and Mcut_up7 in series with Mup, Mcut_down6 and Mcut_down7 in series with
   Mdown) and switches guard to bout through a small lv transmission gate (Mfollow_p6,
   Mfollow_n6, Mfollow_p7, Mfollow_n7), with its own select inverters. Guard then sits
   within the buffer's offset of the tap, and the tap itself is its ceiling. On a direct
   channel and in a break the amplifier drives guard as before. The switch is lv, because
   bout reaches it only as far as bus reaches the bus-side devices of the mux. The new row
   tap_high holds the tap within 0.1 % of hv1/3 with VDD at 1.08 V at every corner
   (``signoff sim signoff/woodlark_tap.toml tap_high --corner CORNER``, extracted
   attenuator). The figures before are the same decks run on the netlists of commit
   42ddd43.

   ==============  =============  =================  =================
   corner          tap over VDD   before             now
   ==============  =============  =================  =================
   tt              +17 mV         -0.0118 %          -0.0115 %
   slow_vddh_low   -82 mV         -0.0119 %          -0.0119 %
   slow_vdd_low    +118 mV        -0.0135 %          -0.0131 %
   fast_hot        +116 mV        -0.4746 %          -0.0220 %
   ==============  =============  =================  =================

   At fast_hot the pad now reads 0.41 mV below hv1/3, against 7.63 mV before, and the
   drop across the selected gate is 0.09 mV, against 1.90 mV. The 30-sample record at
   ff_hot_rwcs is in doc/crossings.rst. The overshoot and offset benches use direct
   channels, so the guard rows read as before (``signoff sim signoff/woodlark_tap.toml
   BENCH --corner CORNER``, worst of 10 and 100 pF, guard_high as mean plus 3 sigma of
   30 samples, all in V against 1.32 V). The wake bench wakes onto channels 6 and 7 and
   reads guard with the taps.

   ==============  ======  ======  ==========  ======  ==========  =======
   corner          break   step    small step  wake    guard_high  lv_peak
   ==============  ======  ======  ==========  ======  ==========  =======
   tt              1.1565  1.1521  1.1484      1.1781  1.1544      1.1023
   slow_vddh_low   1.2829  1.2773  1.2742      1.3050  1.2816      1.0022
   slow_vdd_low    1.0423  1.0368  1.0343      1.0644  1.0413      1.2032
   fast_hot        1.2641  1.2621  1.2545      1.2833  1.2608      1.2029
   ==============  ======  ======  ==========  ======  ==========  =======

   The offset rows read as in the CI run of commit 92d9585 to 0.01 mV (30 samples, for
   example -5.57 to +5.76 mV at tt). off_current reads 6.88 nA at fast_hot (6.26 nA in
   that run), and test_current 30.04 uA at tt (30.1 uA). The guard stage draws 0.11 uA
   from VDDH and 0.15 uA from VDD at tt (operating point of the path on channel 0,
   working deck).

Ratio bench stalled with the switch on sel6
   With the switch in tap_guard, samples 7 and 13 of the ratio bench at slow_vddh_low
   stopped with "timestep too small" at node hv at 20.15 us, on the enable edge
   (``signoff sim signoff/woodlark_tap.toml ratio --corner slow_vddh_low``). In that
   bench sel6 enables the guard stage as well as the attenuator, so it now also drives the
   switch and its inverter. Sample 7 ran through with the guard stage of commit 42ddd43 in
   the same deck, and both samples ran through with a 50 ns largest step or with a 1 us
   enable edge (working decks, not kept), each reading the same ratio. The bench's enable
   edge is now 1 us, since the ratio is read 130 us later.

Guard loop not shown
   tap_guard is a feedback amplifier whose loop was closed inside the cell (Min_neg's
   gate on out), and its stability rested on a 27 mV rise past its settled level on
   waking at slow_vddh_low. Its inverting input is now the port inn, tied to guard at the
   top level and in the ctrl and ratio benches, and the guard_loop bench breaks the loop
   there. The load is a whole tap_mux with bus on the input of a tap_buf, once in a break,
   where the hold chain hangs bus on guard, and once with channel 0 selected, each at
   0.1 V, 0.7 V and VDD. The input in is held at the level by a source, as bout holds it,
   so the slower loop through the hold chain and the buffer stays open (see "Bus walk in
   a long break"). While an attenuator is selected guard is switched to bout and has no
   loop. The row guard_phase_margin asks at least 55 degrees (``signoff sim
   signoff/woodlark_tap.toml guard_loop --corner CORNER``, schematic, 8 s a corner):

   ==============  ===============  =================  =================  ===============
   corner          worst margin     worst case         unity gain         others (deg)
   ==============  ===============  =================  =================  ===============
   tt              91.4 deg         0.1 V, break       314 kHz            110.0 to 110.2
   slow_vddh_low   85.5 deg         0.1 V, break       242 kHz            110.0 to 110.3
   slow_vdd_low    86.1 deg         0.1 V, break       249 kHz            109.9 to 110.0
   fast_hot        108.3 deg        0.1 V, break       380 kHz            110.1 to 110.6
   ==============  ===============  =================  =================  ===============

   The loop gain at 10 mHz is 52 dB at 0.7 V (tt) but only 5 to 6 dB at 0.1 V and at
   VDD, where Mdown and Mup run out of headroom, which is also what widens the gap there
   (29 to 68 mV over the cases). The loop then crosses unity near its first pole, with
   about 70 degrees of phase lag. In a break at 0.1 V the chain adds bus to guard's load,
   and the lag at the crossover grows to 89 to 95 degrees at tt and the slow corners.

Bus walk in a long break
   While no gate is selected the hold chain closes a second loop, from bus through
   tap_buf and tap_guard and back through the chain to bus. Its gain is one, less the
   guard's gap below bout, so bus walks down for as long as the break lasts. The
   long_break bench holds every select low for 100 us after channel 0 at 0.7 V, then
   selects channel 1 at VDD, and compares the pad's settling to 0.5 mV into 50 pF with the
   same change after a 0.8 us break (``signoff sim crossings/crossings.toml long_break
   --corner CORNER``, schematic, outside CI). Bus walks fastest at first and slows as the
   chain's PMOS, whose gates sit at 0 V, near their threshold, so it comes to rest at 0.29
   to 0.47 V. It never rose above its level before the break.

   ==============  ===============  ===============  ============  =============  =============
   corner          walk in 100 us   in the last      bus at the    settling       settling
                                    50 us            make          after 0.8 us   after 100 us
   ==============  ===============  ===============  ============  =============  =============
   tt              -324 mV          -24 mV           0.376 V       3.73 us        3.99 us
   slow_vddh_low   -234 mV          -22 mV           0.466 V       4.78 us        5.26 us
   slow_vdd_low    -261 mV          -22 mV           0.439 V       4.41 us        4.69 us
   fast_hot        -415 mV          -27 mV           0.285 V       3.04 us        3.13 us
   ==============  ===============  ===============  ============  =============  =============

   The next channel settles 0.1 to 0.5 us later than after a normal break, well within the
   tester's 20 us wait after a channel change.

Shifter bench stalled without VDD
   In the CI run of commit 8a59ce3 the shifter bench stopped at slow_vdd_low with
   "timestep too small" at node enable_b_a, 183 us into the run, with VDD removed from
   case a since 160 us. The same deck ran through with ``.option trtol=1``, with a 0.2 us
   largest step and with ``.option cshunt=1e-17`` (working copies of the run folder,
   each reading the off state within 0.13 nV). The bench now sets trtol=1, the tester's
   limit, and reads at most 1 uV at the four corners (``signoff sim
   signoff/woodlark_tap.toml shifter --corner CORNER``, extracted).

Guard loop operating point at the slow corners
   At slow_vddh_low and slow_vdd_low the operating point of the guard_loop bench
   converges only through ngspice's transient fallback, and signoff notes it. Nodesets on
   the bias, bus, buffer and guard did not change that (working copy at the four
   corners). The bench checks each case's working point before its AC run, the bias
   headroom and a gap of guard below its input between 5 mV and 150 mV, so a dead bias or
   a railed guard fails the row.

Second path
-----------

Unless an entry names another run, the figures below come from ``signoff sim
signoff/woodlark_tap.toml BENCH --corner CORNER`` on the schematics of commit 1d5b6fb.

Path B on the shared enable
   With one level-shifted enable for the bias and both buffers, path B's buffer runs in
   single mode with every gate of its mux open. Its bus then floats, AOUTB is driven to
   wherever the bus drifts, and the macro draws path B's 11 uA for nothing. Each path now
   has its own tap_ls, fed by en_a or en_b, that powers down its buffer, guard stage and
   pad switch, and only the bias takes en, which the port holds as en_a OR en_b. tap_bias
   has a second output leg, equal to the first, for path B's buffer. While path B is
   off, its buffer's power-down switch pulls ibias_b to VDDH, so the leg still sinks its
   1 uA there. A working deck of tap_path at tt (schematic, 50 pF on each pad, not kept)
   draws 14.25 uA with path A alone on channel 6, against 13.04 uA for the single path
   before, and 24.21 uA with A on channel 6 and B on channel 7.

Tap leak into the other path's idle gate
   A tap that one path selects is an idle input of the other path's mux. With that path
   off, its guard stage holds guard at VSS, so the idle gate's middle node sits at 0 V
   and the off devices between it and the tap see the whole tap voltage. On the
   tap_high case (VDD 1.08 V, hv1 at VDDH, channel 7 on path A) at fast_hot, a working
   deck of tap_path (schematic, not kept) read the tap -0.069 % off hv1/3 with path B
   off, -0.064 % with path B on channel 0 at 0.1 V and -0.053 % with both paths on
   channel 7, against -0.027 % for the single path in the CI run of 5da1990. The row
   still holds, so the circuit is unchanged. The tap_high bench now selects channel 7 on
   each path alone with the other off and reports the larger error (-0.069 % at
   fast_hot), and the ratio bench carries path B's mux idle with its guard at VSS.

Bench run time
--------------

Frames take the whole-path benches' time
   Nearly all of a whole-path transient goes to the tester's frames. The fast_hot deck
   of the scan bench, cut at 66 us and run alone in ngspice with ``rusage``, took 228 s
   and 41255 iterations for 9116 accepted and 3136 rejected time points, 197 s of it in
   device evaluation. Each 0.85 us frame took about 2850 accepted points and each 2 ns
   sclk edge within it 100 to 150, while a 20 us wait took about 100 at the 200 ns
   largest step. The ctrl bench spends its time the same way on its eight frames. A
   shorter tail, a larger step or fewer saved nodes would save little, so the solver
   settings were tried on cut decks, the scan bench from 0 to 6.6 us at fast_hot and the
   ctrl bench from 0 to 3.4 us at tt (working runs of the signoff run decks, not kept):

   ==========  ====================================  ==========  =======================
   bench       setting                               iterations  result
   ==========  ====================================  ==========  =======================
   scan        trtol=1 (tester)                      14501       ran through
   scan        trtol=3                               10946       ran through
   scan        trtol=7                               9885        ran through
   scan        trtol=1, reltol=1e-3                  9096        stalled at 5.81 us
   ctrl        trtol=3 (deck)                        21212       ran through
   ctrl        trtol=7                               17807       ran through
   ctrl        trtol=15                              18151       ran through
   ctrl        trtol=3, method=trap                  17305       ran through
   ctrl        trtol=7, method=trap                  15831       stalled at 2.85 us
   ctrl        trtol=7, largest step 20 ns           16501       stalled at 2.90 us
   ctrl        trtol=3, chgtol=1e-13                 10166       stalled at 2.30 us
   ctrl        trtol=3, reltol=1e-3                  4878        stalled at 1.30 us
   ctrl        trtol=3, itl4=40 or newtrunc          21212       no change
   ==========  ====================================  ==========  =======================

   The same ctrl cut at fast_hot ran through at trtol=7 (18831 iterations) and stalled
   at 2.45 us with method=trap. Every stall was "timestep too small" halfway up an sclk
   edge, at node sclk, csn or rst_n.

Scan bench stalled at the default truncation error limit
   With trtol=7 in the scan deck, every corner stopped with "timestep too small" at node
   sclk: fast_hot at 45.5 us, tt at 45.7 us, slow_vdd_low at 65.4 us and slow_vddh_low
   at 0.175 us on the supply ramp (``signoff sim signoff/woodlark_tap.toml scan
   --corner CORNER``). ``.option cshunt=1e-17`` carried the slow_vddh_low deck past the
   ramp, but the fast_hot deck then stopped at 5.56 us. The scan deck now sets
   trtol=3, the ctrl bench's limit, after the tester's include. The ctrl bench keeps
   trtol=3 and its 5 ns largest step, since every setting that saved more than a sixth
   of its iterations stalled.

   With trtol=3 the scan bench ran through at every corner with the same pad readings
   to the printed microvolt, except 0.1 uV on channel 4 at slow_vddh_low, and
   channels_ok of 8 (``signoff sim signoff/woodlark_tap.toml scan --corner CORNER``,
   extracted attenuators, before and after, one ngspice thread each beside other
   work on the machine):

   ==============  ===========  ===========  ======  =====  ==========  ==========
   corner          points then  points now   CPU s   CPU s  bus peak V  bus peak V
                                             then    now    then        now
   ==============  ===========  ===========  ======  =====  ==========  ==========
   tt              24145        16766        690     543    1.053579    1.053576
   slow_vddh_low   25235        17460        790     580    1.141550    1.141003
   slow_vdd_low    23377        16104        730     573    1.053099    1.053093
   fast_hot        24023        16923        666     534    1.054157    1.054153
   ==============  ===========  ===========  ======  =====  ==========  ==========

   The attenuator tap peaks moved by at most 7 uV, and the bus peak at slow_vddh_low,
   reached on the supply ramp at 0.5 us, by 0.55 mV. The accepted time points fell by
   30 to 31 % and the CPU time by 20 to 27 %. The CPU times of tt and fast_hot before
   the change are wall times from the run folders, and every time moved by up to a
   sixth between runs of one deck as the load of the machine changed (the unchanged
   ctrl deck took 401 s and 472 s at tt).

Settle bench stalled at trtol=3
   The settle bench with trtol=3 read the same settling to within 64 ns at tt,
   slow_vdd_low and fast_hot (for example 6.8349 us before and 6.8261 us after at tt,
   limit 20 us), in 307 to 325 s against 394 to 416 s. At slow_vddh_low it stopped with
   "timestep too small" at 0.14 us on the supply ramp (``signoff sim
   signoff/woodlark_tap.toml settle --corner slow_vddh_low``). The settle bench keeps
   the tester's trtol=1. The scan bench shares the tester's supply ramp and runs
   through it at trtol=3 at every corner, but with less margin against this stall than
   at trtol=1, so a change to the blocks on the path can bring it back there.

Two paths on the synthesised port over the CI time
   With path B in the top level, the six whole-path benches on the synthesised port
   could not all run at every corner within the CI time, since the port's transistors
   take about 80 % of each time step and the frames nearly all of the time points.
   Settle, wake and isolation now run tap_ctrl's RTL in Icarus through d_cosim
   (benches/tester_rtl.inc, with build/logic/tap_ctrl.vvp from ``make logic``). Scan,
   idle, active and ctrl kept the synthesised port at first. The RTL's selects and enables follow
   csn rising without the synthesised port's make delay of 1.3 to 2.2 ns, which none of
   these benches resolves. ngspice lowers the truncation error limit to 1 in any deck
   with XSPICE devices, so these decks run at the tester's trtol=1 without setting it.
   On the two-path decks at tt, the synthesised port and the RTL read 7.258 us
   and 7.259 us of settling and 1.1022 V and 1.1024 V of lv peak (working copies of the
   decks with the synthesised port, not kept).

   Run times at tt are wall times from the run folders, one ngspice thread each beside
   other work on the machine. Before is the single-path decks on the synthesised port
   with the second pad loaded and asleep, after is the two-path decks:

   ==========  ==========  ========  =====================
   bench       before s    after s   serial port after
   ==========  ==========  ========  =====================
   scan        1125        1161      synthesised
   settle      792         47        RTL
   wake        607         30        RTL
   isolation   442         39        RTL
   idle        177         165       synthesised
   active      226         215       synthesised
   ==========  ==========  ========  =====================

   Under a heavier load the RTL runs took up to 71 s (settle), 50 s (wake) and 45 s
   (isolation). The same settle and wake decks on the synthesised port took 793 s and
   583 s. At slow_vddh_low the RTL runs took 46 s, 32 s and 53 s.

   The whole CI run on a clean clone of 700b142 still took 2217 s, of which the scan
   took 1240 to 1307 s a corner and the ctrl bench 860 to 932 s, nearly two thirds of
   the 15280 s of one core that the rows took. The scan now runs the RTL as well. On
   the two-path deck at tt (``signoff sim signoff/woodlark_tap.toml scan --corner tt``
   on the working tree of a929846, extracted attenuators) it read every channel at both pads exactly as the
   synthesised port had in that CI run, to the printed 0.1 uV, in 134 s. The active
   bench keeps the synthesised port in the whole macro at tt and now also checks that
   each pad reads its own path's channel (A on channel 6 with hv0 at VDDH, B on channel
   7 with hv1 at 1.5 V).

   The next CI run, on a clean clone of a929846, took 1906 s. The ctrl bench (935 to
   1027 s a corner) started only once every run of the locked rows had been started,
   and the fault buf_source_count reran the active bench on the synthesised port for
   259 s. Idle and active now run the RTL too, and read the same figures (9.108 nA at
   fast_hot and 24.167 uA at tt) in 12 s and 30 s (``signoff sim
   signoff/woodlark_tap.toml idle --corner fast_hot`` and ``active --corner tt`` on the
   working tree of 56320f9, extracted attenuators). The ctrl bench is the one whole-path
   bench left on the synthesised port's transistors, with both paths' selects on
   transistor muxes, and the logic bench runs the synthesised netlist in Icarus. The
   tester include of the synthesised port (benches/tester.inc), which set trtol=1 for
   the whole-path benches, is gone with it.
