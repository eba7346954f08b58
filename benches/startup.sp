nowra-integrator startup bench: settling after a supply and bias ramp and after a supply step
.include ../spice/nowra_ota.spice
.include ../spice/nowra_integrator.spice
.include fixture.spice

* Reset stays closed in both runs. Released, the op-amp's own offset
* would ramp the output of a mismatch sample and nothing would settle.

* ramp run: vdd and ibias from 0 in 10 us
vramp vdd_ramp 0 pwl(0 0 10u {vdd})
xdrive_ramp ibias_ramp inp_ramp inn_ramp code3_ramp code2_ramp code1_ramp code0_ramp reset_ramp
+ nowra_drive code=6 treset=1 tramp=10u
xramp vdd_ramp 0 ibias_ramp inp_ramp inn_ramp outp_ramp outn_ramp
+ code3_ramp code2_ramp code1_ramp code0_ramp reset_ramp nowra_integrator
xload_ramp outp_ramp outn_ramp 0 nowra_load

* step run: vdd stepped in 10 ns through the package in vdd and vss, ibias on from the start
vstep supply_step 0 pwl(0 0 10n {vdd})
rpkgdd supply_step ldd 0.5
lpkgdd ldd vdd_step 2n
rpkgss 0 lss 0.5
lpkgss lss vss_step 2n
xdrive_step ibias_step inp_step inn_step code3_step code2_step code1_step code0_step reset_step
+ nowra_drive code=6 treset=1
xstep vdd_step vss_step ibias_step inp_step inn_step outp_step outn_step
+ code3_step code2_step code1_step code0_step reset_step nowra_integrator
xload_step outp_step outn_step vss_step nowra_load

.control
save outp_ramp outn_ramp xramp.x1p xramp.x1n xramp.xcore.vref1 xramp.xcore.vbn
+ outp_step outn_step xstep.x1p xstep.x1n xstep.xcore.vref1 xstep.xcore.vbn

* operating point at full supply and bias
let ramp = @vramp[pwl]
let step = @vstep[pwl]
let bias = @i.xdrive_ramp.ibias[pwl]
let supply_full = ramp[3]
let ramp_end = ramp[2]
let step_end = step[2]
let bias_full = bias[3]
set supply_full = "$&supply_full"
set ramp_end = "$&ramp_end"
set step_end = "$&step_end"
set bias_full = "$&bias_full"
alter @vramp[pwl] = [ 0 $supply_full 1 $supply_full ]
alter @i.xdrive_ramp.ibias[pwl] = [ 0 $bias_full 1 $bias_full ]
alter @vstep[pwl] = [ 0 $supply_full 1 $supply_full ]
op
set opplot = $curplot
foreach run ramp step
  let cmout_{$run} = (v(outp_{$run}) + v(outn_{$run}))/2
  let cmx1_{$run} = (v(x{$run}.x1p) + v(x{$run}.x1n))/2
  let vref1_{$run} = v(x{$run}.xcore.vref1)
  let vbn_{$run} = v(x{$run}.xcore.vbn)
end

* both runs in one transient, every node from 0 V
alter @vramp[pwl] = [ 0 0 $ramp_end $supply_full ]
alter @i.xdrive_ramp.ibias[pwl] = [ 0 0 $ramp_end $bias_full ]
alter @vstep[pwl] = [ 0 0 $step_end $supply_full ]
tran 10n 50u 0 20n uic
let start_ramp = $ramp_end
let start_step = 0
let settle_us = 0
set settled = 1

* Each run is judged against its own last sample, and counts only where that sample agrees
* with the operating point, because a bias that never started would also sit still.
foreach run ramp step
  let cmout = (v(outp_{$run}) + v(outn_{$run}))/2
  let cmx1 = (v(x{$run}.x1p) + v(x{$run}.x1n))/2
  let differential = v(outp_{$run}) - v(outn_{$run})
  let vref1 = v(x{$run}.xcore.vref1)
  let vbn = v(x{$run}.xcore.vbn)
  let last = length(time) - 1

  let apart = (abs(cmout[last] - {$opplot}.cmout_{$run}) gt 0.01)
  + + (abs(cmx1[last] - {$opplot}.cmx1_{$run}) gt 0.01)
  + + (abs(vref1[last] - {$opplot}.vref1_{$run}) gt 0.01*abs({$opplot}.vref1_{$run}))
  + + (abs(vbn[last] - {$opplot}.vbn_{$run}) gt 0.01*abs({$opplot}.vbn_{$run}))

  let away = (abs(cmout - cmout[last]) gt 0.01) + (abs(cmx1 - cmx1[last]) gt 0.01)
  + + (abs(differential) ge 0.005)
  + + (abs(vref1 - vref1[last]) gt 0.01*abs(vref1[last]))
  + + (abs(vbn - vbn[last]) gt 0.01*abs(vbn[last]))
  let tlast = vecmax(time*(away gt 0))

  if apart > 0
    echo "startup: $run run ends away from the operating point"
    set settled = 0
  else
    if tlast >= time[last]
      echo "startup: $run run never settles"
      set settled = 0
    else
      let run_us = 1e6*max(tlast - start_{$run}, 0)
      echo "$run run settled after $&run_us us"
      if run_us > settle_us
        let settle_us = run_us
      end
    end
  end
end

if $settled
  echo "settle_us = $&settle_us"
end
.endc
.end
