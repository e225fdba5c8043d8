isolation: 100 kHz on an idle direct and an idle hv channel, a direct and an attenuated channel selected
.include $ROOT/spice/woodlark_tap.spice
.include $ROOT/build/logic/tap_ctrl.spice
.include $ROOT/benches/tester.inc

.include $ROOT/build/vectors/isolation.inc

* each aggressor runs for two whole periods in its own window
.param fa=100k
bch1 s_ch1 0 v = 0.6 + 0.2 * sin(2 * pi * fa * time) * (u(time - 45u) * u(65u - time) + u(time - 125u) * u(145u - time))
bhv1 s_hv1 0 v = min(1.8, 1.8 * time / 0.5u) + 0.6 * sin(2 * pi * fa * time) * (u(time - 65u) * u(85u - time) + u(time - 145u) * u(165u - time))
vch0 s_ch0 0 0.5
vch2 s_ch2 0 0.6
vch3 s_ch3 0 0.6
vch4 s_ch4 0 0.6
vch5 s_ch5 0 0.6
vhv0 s_hv0 0 pwl(0 0 0.5u 1.5)

caout aout 0 50p

.control
set num_threads=1
save v(aout) v(s_ch1) v(s_hv1)
tran 20n 165u 0 200n

* the 100 kHz parts of aout and of the aggressor by quadrature over each window
let isolation_db = 1e3
let window = 0
let sine = sin(2 * pi * 1e5 * time)
let cosine = cos(2 * pi * 1e5 * time)
while window lt 4
  let from = 45e-6 + 20e-6 * window + 40e-6 * (window gt 1)
  let to = from + 20e-6
  let odd = (window eq 1) + (window eq 3)
  let aggressor = v(s_ch1) * (1 - odd) + v(s_hv1) * odd
  let out_i = v(aout) * sine
  let out_q = v(aout) * cosine
  let in_i = aggressor * sine
  let in_q = aggressor * cosine
  let oi = 1e9
  let oq = 1e9
  let ai = 0
  let aq = 0
  meas tran oi integ out_i from=$&from to=$&to
  meas tran oq integ out_q from=$&from to=$&to
  meas tran ai integ in_i from=$&from to=$&to
  meas tran aq integ in_q from=$&from to=$&to
  let window_db = 10 * log10((ai^2 + aq^2) / (oi^2 + oq^2))
  echo "isolation_window $&window dB $&window_db"
  if window_db lt isolation_db
    let isolation_db = window_db
  end
  let window = window + 1
end
print isolation_db
.endc
.end
