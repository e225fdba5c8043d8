isolation: 100 kHz on idle channels and on the other path's channel, both pads, a direct and an attenuated channel selected
.include $ROOT/spice/woodlark_tap.spice
.include $ROOT/benches/tester_rtl.inc

* The serial port runs as RTL in Icarus here, because the synthesised port's
* transistors took most of the run time. The ctrl bench keeps them.

.include $ROOT/build/vectors/isolation.inc

* After each frame's wait, three windows of two whole periods each, every sine
* starting from zero: idle direct channel 1, idle hv channel 7, then channel 0,
* which one path has selected. Channel 0's window starts 1 us after the one before
* ends, so that no time step holds both the end of a window and the pad that
* follows channel 0.
.param fa=100k
bch1 s_ch1 0 v = 0.6 + 0.2 * (sin(2 * pi * fa * (time - 45u)) * u(time - 45u) * u(65u - time)
+ + sin(2 * pi * fa * (time - 127u)) * u(time - 127u) * u(147u - time))
bhv1 s_hv1 0 v = min(1.8, 1.8 * time / 0.5u) + 0.6 * (sin(2 * pi * fa * (time - 65u)) * u(time - 65u) * u(85u - time)
+ + sin(2 * pi * fa * (time - 147u)) * u(time - 147u) * u(167u - time))
bch0 s_ch0 0 v = 0.5 + 0.2 * (sin(2 * pi * fa * (time - 86u)) * u(time - 86u) * u(106u - time)
+ + sin(2 * pi * fa * (time - 168u)) * u(time - 168u) * u(188u - time))
vch2 s_ch2 0 0.6
vch3 s_ch3 0 0.6
vch4 s_ch4 0 0.6
vch5 s_ch5 0 0.6
vhv0 s_hv0 0 pwl(0 0 0.5u 1.5)

.control
set num_threads=1
save v(aout) v(aoutb) v(s_ch0) v(s_ch1) v(s_hv1)
tran 20n 188u 0 200n

* the 100 kHz parts of each pad and of the aggressor by quadrature over each window
let isolation_db = 1e3
let path_isolation_db = 1e3
let sine = sin(2 * pi * 1e5 * time)
let cosine = cos(2 * pi * 1e5 * time)
let window = 0
while window lt 6
  let kind = window - 3 * (window gt 2)
  let from = 45e-6 + 20e-6 * kind + 1e-6 * (kind eq 2) + 82e-6 * (window gt 2)
  let to = from + 20e-6
  let aggressor = v(s_ch1) * (kind eq 0) + v(s_hv1) * (kind eq 1) + v(s_ch0) * (kind eq 2)
  let in_i = aggressor * sine
  let in_q = aggressor * cosine
  let ai = 0
  let aq = 0
  meas tran ai integ in_i from=$&from to=$&to
  meas tran aq integ in_q from=$&from to=$&to

  let path = 0
  while path le 1
    if path eq 0
      let out = v(aout)
      set pad = aout
    else
      let out = v(aoutb)
      set pad = aoutb
    end
    * The pad's own level is taken off first, because the integration error of its
    * 0.5 V over a window's time points alone read as 66 to 80 dB of isolation.
    let level = 1e9
    meas tran level avg out from=$&from to=$&to
    let out_i = (out - level) * sine
    let out_q = (out - level) * cosine
    let oi = 1e9
    let oq = 1e9
    meas tran oi integ out_i from=$&from to=$&to
    meas tran oq integ out_q from=$&from to=$&to
    let window_db = 10 * log10((ai^2 + aq^2) / (oi^2 + oq^2))

    * channel 0 is on path A in the first frame and on path B in the second
    let own = (kind eq 2) * ((window lt 3) eq (path eq 0))
    if kind lt 2
      echo "isolation_window $&window pad $pad idle channel dB $&window_db"
      if window_db lt isolation_db
        let isolation_db = window_db
      end
    else
      if own
        echo "isolation_window $&window pad $pad own channel dB $&window_db"
      else
        echo "isolation_window $&window pad $pad other path dB $&window_db"
        if window_db lt path_isolation_db
          let path_isolation_db = window_db
        end
      end
    end
    let path = path + 1
  end
  let window = window + 1
end
print isolation_db path_isolation_db
.endc
.end
