Design notes
============

Each entry is a design failure met while building woodlark-tap, with its cause and the
fix that was made.

Bias and buffer
---------------

Start-up latched on at slow_vdd_low
   The first start-up sizing (Mstart 0.5/1 um, Mstart_pull 2.5/2 um, Mstart_sense
   2/8 um) had a second operating point near 30 uA. The injected current lifted nbias
   until Mstart_pull overpowered Mstart_sense and held sense low, so the injection never
   stopped. Mstart is now narrow and long (0.3/4 um), Mstart_pull is a twentieth of the
   unit device and Mstart_sense is twice the diode, so sense always rises once the core
   conducts.

Start-up reference collapsed at slow_vddh_low
   The reference bias without start-up devices was set in its working state with .ic
   under uic, but its nbias read 0.09 V at the first time point and the reference
   current was lost. The bench now starts every case from supplies at 0 V without uic,
   gives the reference a .nodeset and drives its enables from sources behind 1 kOhm, and
   fails when the reference is dead.

Slew below target at slow_vddh_low
   With 20 source units the output stage slewed at 0.246 V/us into 50 pF, under the
   0.26 V/us that the settling budget assumes. 22 units give 0.267 V/us, and Mdrive was
   widened to 44 um to keep the second stage balanced.

Phase margin 58.6 degrees at 100 pF
   A nulling resistor of about 8 kOhm placed the zero too high to help. About 31 kOhm
   of rppd gives at least 70 degrees at every corner and load.

Input pair out of saturation at 0.1 V, fast_hot
   With each input device's bulk on its source, the pair had almost no source-drain
   voltage at 0.1 V in and 70 C. The bulk is tied to VDDH, and the body effect raises
   Vsg by about 0.65 V, which keeps the pair saturated at every corner.

Loop sign check tripped at 0.1 V in
   The loop sweep first started at 100 Hz, where the 0.1 V case already read -31 degrees
   because its dominant pole is lower. The sweep starts at 10 mHz.

Benches
-------

Tester edges lost after 10 us
   The frame generator printed PWL times with four significant digits, so after 10 us
   the start and end of each 2 ns edge printed as the same time and ngspice warned of
   non-increasing points. Times are now printed to 0.1 ns, and a test checks that late
   frames keep every time strictly increasing.

Timestep too small on sclk
   Whole-path transients with a 20 ns or 200 ns largest step stopped with "timestep too
   small" at an sclk edge, with both XSPICE bridges and PWL sources driving the port.
   The standard-cell flip-flops converge only when the step is held near the edge
   length, so the whole-path benches run with a 5 ns largest step.
