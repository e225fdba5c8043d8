.control
set num_threads=1
save v(aout) v(aoutb) v(csn)
tran 10n 135u 0 50n

* each step on each pad from csn rising to the last exit from 0.1 % of the step about
* the level 29 us later, as in the settle bench
foreach pad aout aoutb
  let step = 1
  while step le 3
    let rise = step + 1
    let tcs = 1
    meas tran tcs when v(csn)=0.6 rise=$&rise
    let tend = tcs + 29e-6
    let tstart = tcs - 0.9e-6
    let final = 1e9
    let initial = -1e9
    meas tran final find v($pad) at=$&tend
    meas tran initial find v($pad) at=$&tstart
    let tol = 1e-3 * abs(final - initial)
    let band = (time le tcs) + (time gt tcs) * (time le tend) * (abs(v($pad) - final) - tol) - (time gt tend)
    let tlast = -1
    meas tran tlast when band=0 cross=LAST
    let step_us = (tlast - tcs) * 1e6
    echo "settle_step $pad $&step from_v $&initial to_v $&final us $&step_us"
    let step = step + 1
  end
end
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt v(aout) v(aoutb)
echo "settle steps finished"
.endc
