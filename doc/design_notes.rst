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
   slow_vddh_low against 20 us).

Phase margin 58.6 degrees at 100 pF
   A nulling resistor of about 8 kOhm placed the zero too high to help (loop bench,
   100 pF). About 31 kOhm of rppd gives at least 70.4 degrees at every corner and load
   (loop bench, worst at slow_vddh_low and 100 pF).

Input pair out of saturation at 0.1 V, fast_hot
   With each input device's bulk on its source, the pair had almost no source-drain
   voltage at 0.1 V in and 70 C (offset bench, fast_hot). The bulk is tied to VDDH,
   and the body effect raises Vsg enough to keep the pair saturated at every corner
   (offset bench, row offset_low at all four corners, worst 5.14 mV).

Loop sign check tripped at 0.1 V in
   The loop sweep first started at 100 Hz, where the 0.1 V case already read -31 degrees
   because its dominant pole is lower (loop bench). The sweep starts at 10 mHz.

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

Simulation
----------

KLU and .noise
   With KLU as the matrix solver, .noise runs of the bias returned wrong densities. The
   noise runs use the sparse solver.

ngspice control-language traps
   ``vector(n)`` runs from 0 to n-1, and a failed ``meas`` keeps the value of the
   previous one. The scan bench starts each reading from a value that fails, and the
   ctrl bench checks that its transient reached the stop time before it measures.
