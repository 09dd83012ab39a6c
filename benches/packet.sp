ardtherm integrator 1 packet steps, and the dVBE packet against a resteer of the front end after it
.include $ROOT/spice/reference.spice
.include $ROOT/spice/integrator1.spice

* front-end state during the packets and from the next rising edge of p1e on, set per run
.param unit_before=0 swap_before=0 unit_after=0 swap_after=0
.param moving=20.5u

* supply ramp, so the operating point is the trivial one at 0 V; every source that stands for a
* logic output below rises with the supply, as the controller's and the chip's outputs do
vsupply ramp 0 pwl(0 0 10u {vdd})
rsupply ramp vdd 0.5
xref vdd 0 swap sela0 sela1 sela2 sela3 sela4 sela5 selb0 selb1 selb2 selb3 selb4 selb5
+ ibo1 ibo2 vcmi vcmo1 vcmo2 vbe1 vbe2 reference
xload2 ibo2 ibo2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

vclock clock_source 0 pulse(0 {vdd} 16u 0.5n 0.5n 124.5n 250n)
rclock clock_source clk 200
xclk vdd 0 clk p1 p1e p2 p2e clkgen
xlogic vdd 0 p1 p1e p2 p2e bs rst chop t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n
+ q1 q1_n q2 q2_n cha cha_n chb chb_n lat swlogic
xint1 vdd 0 vbe1 vbe2 vcmi vcmo1 ibo1 outp outn
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n q1 q1_n q2 q2_n cha cha_n chb chb_n integrator1

* integrator 2's output-sampling load on integrator 1
cload_p outp 0 40f
cload_n outn 0 40f

* reset released in phi1 of the cycle at 20 us: one VBE packet (bs = 1), then one dVBE packet (bs = 0)
vrst rst_source 0 pwl(0 0 10u {vdd} 20.05u {vdd} 20.051u 0)
rrst rst_source rst 200
vbs bs_source 0 pwl(0 0 10u {vdd} 20.26u {vdd} 20.261u 0)
rbs bs_source bs 200
vchop chop 0 0

* Selects of the 1x unit and swap, as ardtherm_ctrl drives them. They move with the rising edge of p1e
* after the dVBE packet, which is as early as a register clocked by phi1e can move them.
.func onehot(k, unit) {1 - min(abs(k - unit), 1)}
.func sel(k, unit, swap) {onehot(k, unit) + swap - 2 * onehot(k, unit) * swap}
.func moved() {max(u(time - moving - 60n),
+ u(time - moving) * min(max((v(p1e) - 0.3 * vdd) / (0.4 * vdd), 0), 1))}
bswap swap 0 v = v(vdd) * ({swap_before} + ({swap_after} - {swap_before}) * moved())
bsa0 sela0 0 v = v(vdd) * ({sel(0, unit_before, swap_before)} + ({sel(0, unit_after, swap_after)} - {sel(0, unit_before, swap_before)}) * moved())
bsa1 sela1 0 v = v(vdd) * ({sel(1, unit_before, swap_before)} + ({sel(1, unit_after, swap_after)} - {sel(1, unit_before, swap_before)}) * moved())
bsa2 sela2 0 v = v(vdd) * ({sel(2, unit_before, swap_before)} + ({sel(2, unit_after, swap_after)} - {sel(2, unit_before, swap_before)}) * moved())
bsa3 sela3 0 v = v(vdd) * ({sel(3, unit_before, swap_before)} + ({sel(3, unit_after, swap_after)} - {sel(3, unit_before, swap_before)}) * moved())
bsa4 sela4 0 v = v(vdd) * ({sel(4, unit_before, swap_before)} + ({sel(4, unit_after, swap_after)} - {sel(4, unit_before, swap_before)}) * moved())
bsa5 sela5 0 v = v(vdd) * ({sel(5, unit_before, swap_before)} + ({sel(5, unit_after, swap_after)} - {sel(5, unit_before, swap_before)}) * moved())
bsb0 selb0 0 v = v(vdd) - v(sela0)
bsb1 selb1 0 v = v(vdd) - v(sela1)
bsb2 selb2 0 v = v(vdd) - v(sela2)
bsb3 selb3 0 v = v(vdd) - v(sela3)
bsb4 selb4 0 v = v(vdd) - v(sela4)
bsb5 selb5 0 v = v(vdd) - v(sela5)

.control
set num_threads=1

* held at unit 0, a plain step to unit 1, held at unit 5, and the wrap from unit 5 to unit 0 with swap
compose units_before values 0 0 5 5
compose units_after values 0 1 5 0
compose swaps_after values 0 0 0 1
let failed = 0
foreach run 0 1 2 3
  let level = units_before[$run]
  alterparam unit_before = $&level
  let level = units_after[$run]
  alterparam unit_after = $&level
  let level = swaps_after[$run]
  alterparam swap_after = $&level
  reset
  save v(outp) v(outn) v(vbe1) v(vbe2) v(swap) v(sela0) v(sela1) v(sela5) v(p1e)
  tran 0.5n 20.605u 0 5n

  * steps read 100 ns into the phi1 after each packet, where integrator 1 holds its output
  let before = -1
  let after_vbe = -1
  let after_dvbe = -1
  let vbe1_v = -1
  let vbe2_v = -1
  let moved_at = -1
  let output = v(outp) - v(outn)
  meas tran before find output at=20.10u
  meas tran after_vbe find output at=20.35u
  meas tran after_dvbe find output at=20.60u
  meas tran vbe1_v find v(vbe1) at=20.24u
  meas tran vbe2_v find v(vbe2) at=20.24u
  if vbe1_v < 0.3 or vbe2_v - vbe1_v < 0.02
    let failed = failed + 1
  end
  let vbe_step = after_vbe - before
  let dvbe_step = after_dvbe - after_vbe
  let dvbe_ideal = 2 * 12 * (vbe2_v - vbe1_v) / 5
  set vbe_step$run = "$&vbe_step"
  set dvbe_step$run = "$&dvbe_step"
  set dvbe_ideal$run = "$&dvbe_ideal"
  set vbe1_v$run = "$&vbe1_v"

  * the selects must have moved in the moving runs and nowhere else
  let a0 = v(sela0)[length(time) - 1]
  let a1 = v(sela1)[length(time) - 1]
  let a5 = v(sela5)[length(time) - 1]
  let sw = v(swap)[length(time) - 1]
  * the selects rise with the supply until 10 us; from 15 us on they must hold until the step
  meas tran sela0_held find v(sela0) at=15u
  meas tran sela1_held find v(sela1) at=15u
  meas tran swap_held find v(swap) at=15u
  let early = (time gt 15u) * (time lt 20.5u) * (abs(v(sela0) - sela0_held) + abs(v(sela1) - sela1_held) + abs(v(swap) - swap_held))
  if vecmax(early) > 0.01
    let failed = failed + 1
  end
  echo "run $run selects at the end: sela0 $&a0 sela1 $&a1 sela5 $&a5 swap $&sw"
end

let vbe_step_ratio = $vbe_step0 / (2 * $vbe1_v0 / 5)
let dvbe_step_ratio = $dvbe_step0 / (-$dvbe_ideal0)
let vbe_step_mv = $vbe_step0 * 1e3
let dvbe_step_mv = $dvbe_step0 * 1e3
let step_packet_pct = ($dvbe_step1 - $dvbe_step0) / $dvbe_ideal0 * 100
let wrap_packet_pct = ($dvbe_step3 - $dvbe_step2) / $dvbe_ideal2 * 100
if failed > 0
  echo "error: $&failed runs had no front-end operating point or moved their selects early"
else
  echo "vbe_step_mv = $&vbe_step_mv"
  echo "dvbe_step_mv = $&dvbe_step_mv"
  echo "vbe_step_ratio = $&vbe_step_ratio"
  echo "dvbe_step_ratio = $&dvbe_step_ratio"
  echo "step_packet_pct = $&step_packet_pct"
  echo "wrap_packet_pct = $&wrap_packet_pct"
end
.endc
.end
