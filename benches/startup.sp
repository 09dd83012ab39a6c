bias start-up from a 10 us supply ramp and with the supply already up

.include ../build/netlist/bias.spice
.include ../build/netlist/frontend_matched.spice

* supply ramp, later a 1 ns step at t = 0
.param ramp_start=1u ramp_time=10u
vramp ramp 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} {vdd})
rsource ramp vdd 1
vbias vdd vdd_bias 0

xdut vdd_bias 0 ibo1 ibo2 vbp vbpc vcmi vcmo1 vcmo2 bias
* selects held with unit 0 in group a and swap low
xfrontend vdd 0 vbp vbpc 0 vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vbe1 vbe2 frontend_matched

* ota bias pins
vsense1 vdd ib1 0
xload1 ibo1 ibo1 ib1 vdd sg13_lv_pmos w=4u l=1u ng=1
xload2 ibo2 ibo2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1

.control
save v(ramp) i(vsense1) i(vbias) v(vcmi) v(vcmo1) v(vcmo2) @n.xdut.xms1.nsg13_lv_nmos[ids]
+ @n.xdut.xms2.nsg13_lv_pmos[ids]
tran 10n 50u 0 10n

let current = i(vsense1)
let points = length(time)
let tail = current[points - 101, points - 1]
let final = mean(tail)
let supply = i(vbias)
let bias_final = mean(supply[points - 101, points - 1])
let injector = @n.xdut.xms1.nsg13_lv_nmos[ids]
let injector_final = mean(injector[points - 101, points - 1])
let pullup = @n.xdut.xms2.nsg13_lv_pmos[ids]
let pullup_final = mean(pullup[points - 101, points - 1])

* trigger: the ramp source itself at 1.08 V
let start = -1
let index = 0
while index < points
  if v(ramp)[index] >= 1.08 - 1e-6
    let start = time[index]
    break
  end
  let index = index + 1
end

* last sample outside 5 % of the final current; a current already settled at the trigger counts as 0
let settled = -1
let index = points - 1
while index >= 0
  if abs(current[index] - final) > 0.05 * abs(final)
    let settled = time[index]
    break
  end
  let index = index - 1
end

if start < 0
  echo error: the ramp source never reached 1.08 V
else
  if final < 1u
    echo error: the bias did not start
  else
    if settled > time[points - 1] - 10u
      echo error: the bias current had not settled by the end of the run
    else
      let settle_us = (settled - start) / 1u
      if settle_us < 0
        let settle_us = 0
      end
      let ibo1_ua = final / 1u
      let bias_ua = bias_final / 1u
      let vcmi_mv = v(vcmi)[points - 1] / 1m
      let vcmo1_mv = v(vcmo1)[points - 1] / 1m
      let vcmo2_mv = v(vcmo2)[points - 1] / 1m
      echo "settle_us = $&settle_us"
      echo "ibo1_ua = $&ibo1_ua"
      echo "bias_ua = $&bias_ua"
      let startup_na = injector_final / 1n
      echo "startup_na = $&startup_na"
      let pullup_na = pullup_final / 1n
      echo "pullup_na = $&pullup_na"
      echo "vcmi_mv = $&vcmi_mv"
      echo "vcmo1_mv = $&vcmo1_mv"
      echo "vcmo2_mv = $&vcmo2_mv"
    end
  end
end

* supply already up: every node at 0 V and a 1 ns step through rsource, timed from t = 0
alterparam ramp_start = 1n
alterparam ramp_time = 1n
reset
tran 10n 30u 0 10n

let current = i(vsense1)
let points = length(time)
let final = mean(current[points - 101, points - 1])
let settled = -1
let index = points - 1
while index >= 0
  if abs(current[index] - final) > 0.05 * abs(final)
    let settled = time[index]
    break
  end
  let index = index - 1
end

if final < 1u
  echo error: the bias did not start from zero state
else
  if settled > time[points - 1] - 10u
    echo error: the bias current from zero state had not settled by the end of the run
  else
    let settle_zero_us = settled / 1u
    if settle_zero_us < 0
      let settle_zero_us = 0
    end
    let ibo1_zero_ua = final / 1u
    echo "settle_zero_us = $&settle_zero_us"
    echo "ibo1_zero_ua = $&ibo1_zero_ua"
  end
end
.endc

.end
