frontend ratio error and VBE1 spread, held and averaged over the swap and the rotation

vdd vdd 0 {vdd}
vunits vdd vdd_units 0
xbias vdd 0 ibo1 ibo2 vbp vbpc vcmi vcmo1 vcmo2 bias
xload1 ibo1 ibo1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xload2 ibo2 ibo2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xfe vdd_units 0 vbp vbpc swap a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 vbe1 vbe2 frontend_matched

* replica of the front end's cascode-bias reference branch, whose current is taken off the supply current
* of the front end so that the rest is the six units
vreplica vdd vdd_replica 0
xrp replica vbp vdd_replica vdd_replica sg13_lv_pmos w=4u l=2u ng=1 m=1
xrn replica replica 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* reference groups without area mismatch, four devices each as in the front end, at exactly one and five
* times the mean unit current of the front end, so their dVBE is (k/q) T ln 5 with the series drop at
* this corner and current
bunit1 0 ref1 i = (i(vunits) - i(vreplica)) / 6
bunit5 0 ref5 i = 5 * (i(vunits) - i(vreplica)) / 6
xr1a ref1 ref1 0 0 0 npn13G2_5t Nx=1 mm_ok=0
xr1b ref1 ref1 0 0 0 npn13G2_5t Nx=1 mm_ok=0
xr1c ref1 ref1 0 0 0 npn13G2_5t Nx=1 mm_ok=0
xr1d ref1 ref1 0 0 0 npn13G2_5t Nx=1 mm_ok=0
xr5a ref5 ref5 0 0 0 npn13G2_5t Nx=1 mm_ok=0
xr5b ref5 ref5 0 0 0 npn13G2_5t Nx=1 mm_ok=0
xr5c ref5 ref5 0 0 0 npn13G2_5t Nx=1 mm_ok=0
xr5d ref5 ref5 0 0 0 npn13G2_5t Nx=1 mm_ok=0

* static steering levels for the twelve states of a conversion: states 0 to 5 hold swap low with the
* 1x role on units 0 to 5, states 6 to 11 the same with swap high; unit k feeds group a while ak is high
vstate state 0 0
bswap swap 0 v = {vdd} * u(v(state) - 5.5)
.func toa(k) {u(0.5 - abs(v(state) - 6 * u(v(state) - 5.5) - k)) + u(v(state) - 5.5)
+ - 2 * u(0.5 - abs(v(state) - 6 * u(v(state) - 5.5) - k)) * u(v(state) - 5.5)}
ba0 a0 0 v = {vdd} * toa(0)
ba1 a1 0 v = {vdd} * toa(1)
ba2 a2 0 v = {vdd} * toa(2)
ba3 a3 0 v = {vdd} * toa(3)
ba4 a4 0 v = {vdd} * toa(4)
ba5 a5 0 v = {vdd} * toa(5)
bb0 b0 0 v = {vdd} * (1 - toa(0))
bb1 b1 0 v = {vdd} * (1 - toa(1))
bb2 b2 0 v = {vdd} * (1 - toa(2))
bb3 b3 0 v = {vdd} * (1 - toa(3))
bb4 b4 0 v = {vdd} * (1 - toa(4))
bb5 b5 0 v = {vdd} * (1 - toa(5))

.control
* at the default reltol the reference pair once came out 1 mV off at the swap step (slow_cold, seed 4),
* which read as 0.23 % of ratio error
option reltol=1e-6
dc vstate 0 11 1
let dvbe = v(vbe2) - v(vbe1)
let nominal = v(ref5) - v(ref1)

if vecmin(v(vbe1)) < 0.3 or vecmin(dvbe) < 0.02 or vecmin(nominal) < 0.02
  echo "error: an operating point failed"
else
  let ratio_error_static_pct = (dvbe[0] / nominal[0] - 1) * 100
  let ratio_error_held0_pct = (mean(dvbe[0,5]) / mean(nominal[0,5]) - 1) * 100
  let ratio_error_held1_pct = (mean(dvbe[6,11]) / mean(nominal[6,11]) - 1) * 100
  let ratio_error_held_pct = ratio_error_held0_pct
  if abs(ratio_error_held1_pct) > abs(ratio_error_held0_pct)
    let ratio_error_held_pct = ratio_error_held1_pct
  end
  let ratio_error_matched_pct = (mean(dvbe) / mean(nominal) - 1) * 100
  let spread0 = vecmax(v(vbe1)[0,5]) - vecmin(v(vbe1)[0,5])
  let spread1 = vecmax(v(vbe1)[6,11]) - vecmin(v(vbe1)[6,11])
  let ratio = dvbe / nominal
  let ratio_spread0 = vecmax(ratio[0,5]) - vecmin(ratio[0,5])
  let ratio_spread1 = vecmax(ratio[6,11]) - vecmin(ratio[6,11])
  let dvbe_step_spread_pct = max(ratio_spread0, ratio_spread1) / mean(ratio) * 100
  let vbe1_spread_mv = max(spread0, spread1) / 1m
  let vbe1_swap_mv = (mean(v(vbe1)[6,11]) - mean(v(vbe1)[0,5])) / 1m
  let vbe1_mv = mean(v(vbe1)) / 1m
  let vbe1_shift_mv = (mean(v(vbe1)) - mean(v(ref1))) / 1m
  let dvbe_nominal_mv = mean(nominal) / 1m
  echo "ratio_error_static_pct = $&ratio_error_static_pct"
  echo "ratio_error_held0_pct = $&ratio_error_held0_pct"
  echo "ratio_error_held1_pct = $&ratio_error_held1_pct"
  echo "ratio_error_held_pct = $&ratio_error_held_pct"
  echo "ratio_error_matched_pct = $&ratio_error_matched_pct"
  echo "dvbe_step_spread_pct = $&dvbe_step_spread_pct"
  echo "vbe1_spread_mv = $&vbe1_spread_mv"
  echo "vbe1_swap_mv = $&vbe1_swap_mv"
  echo "vbe1_mv = $&vbe1_mv"
  echo "vbe1_shift_mv = $&vbe1_shift_mv"
  echo "dvbe_nominal_mv = $&dvbe_nominal_mv"
end
.endc
.end
