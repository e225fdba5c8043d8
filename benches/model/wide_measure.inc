.control
set num_threads=1
save v(aout10) v(aout50) v(aout100) v(aoutb10) v(aoutb50) v(aoutb100)
tran 10n 100u 0 20n

* each step on each pad from its edge to the last exit from 0.1 % of the step about
* the level 19.5 us later
foreach pad aout aoutb
  foreach load 10 50 100
    let step = 0
    while step < 4
      if step < 2
        let edge = 10u + 20u * step
      else
        let edge = 60u + 20u * (step - 2)
      end
      let tend = edge + 19.5u
      let tstart = edge - 0.1u
      let final = 1e9
      let initial = -1e9
      meas tran final find v($pad$load) at=$&tend
      meas tran initial find v($pad$load) at=$&tstart
      let tol = 1e-3 * abs(final - initial)
      let band = (time le edge) + (time gt edge) * (time le tend) * (abs(v($pad$load) - final) - tol) - (time gt tend)
      let tlast = -1
      meas tran tlast when band=0 cross=LAST
      let step_us = (tlast - edge) * 1e6
      let number = step + 1
      echo "wide_step $pad $load $&number from_v $&initial to_v $&final us $&step_us"
      let step = step + 1
    end
  end
end
echo "wide steps finished"
.endc
