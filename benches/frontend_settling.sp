frontend settling into the real switches and capacitors of both integrators

.include $ROOT/spice/reference.spice

.param period=250n
.param start=50n

* the operating point stands in for the supply ramp, because the bias start-up has its own bench and the
* vbpc decoupling would take 20 us to charge from a ramp
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* clock, bitstream, rst and chop through 200 ohm; rst falls after the third rising edge and chop rises
* after the seventh, both 1 ns after the edge as the controller drives them
vck clk_src 0 pulse(0 {vdd} {start} 0.5n 0.5n {period/2-0.5n} {period})
rck clk_src clk 200
vrs rst_src 0 pwl(0 {vdd} {start+2*period+1n} {vdd} {start+2*period+2n} 0)
rrs rst_src rst 200
crs rst 0 20f
vch chop_src 0 pwl(0 0 {start+6*period+1n} 0 {start+6*period+2n} {vdd})
rch chop_src chop 200
cch chop 0 20f
vbs bs_src 0 pwl(0 0 {start+3*period+40n} 0 {start+3*period+40.5n} {vdd} {start+5*period+40n} {vdd}
+ {start+5*period+40.5n} 0 {start+6*period+40n} 0 {start+6*period+40.5n} {vdd})
rbs bs_src bs 200

* Selects of the 1x unit and swap on ardtherm_ctrl's schedule for this bitstream, from unit 3 with swap
* low: steps on rising edges 2 and 3, the wrap to unit 0 with swap high on rising edge 4 and a plain step
* to unit 1 on rising edge 7, each after a cycle with bs = 0. A select moves with the rising edge of p1e
* that follows its clock edge, as early as a register clocked by phi1e can move it.
.func onehot(k, unit) {1 - min(abs(k - unit), 1)}
.func sel(k, unit, swap) {onehot(k, unit) + swap - 2 * onehot(k, unit) * swap}
.func moved(edge) {max(u(time - edge - 60n),
+ u(time - edge) * min(max((v(p1e) - 0.3 * vdd) / (0.4 * vdd), 0), 1))}
.func level(k) {sel(k, 3, 0) + (sel(k, 4, 0) - sel(k, 3, 0)) * moved(start + period)
+ + (sel(k, 5, 0) - sel(k, 4, 0)) * moved(start + 2 * period)
+ + (sel(k, 0, 1) - sel(k, 5, 0)) * moved(start + 3 * period)
+ + (sel(k, 1, 1) - sel(k, 0, 1)) * moved(start + 6 * period)}
bswap swap 0 v = {vdd} * moved(start + 3 * period)
bsa0 sela0 0 v = {vdd} * level(0)
bsa1 sela1 0 v = {vdd} * level(1)
bsa2 sela2 0 v = {vdd} * level(2)
bsa3 sela3 0 v = {vdd} * level(3)
bsa4 sela4 0 v = {vdd} * level(4)
bsa5 sela5 0 v = {vdd} * level(5)
bsb0 selb0 0 v = {vdd} * (1 - level(0))
bsb1 selb1 0 v = {vdd} * (1 - level(1))
bsb2 selb2 0 v = {vdd} * (1 - level(2))
bsb3 selb3 0 v = {vdd} * (1 - level(3))
bsb4 selb4 0 v = {vdd} * (1 - level(4))
bsb5 selb5 0 v = {vdd} * (1 - level(5))

xref vdd 0 swap sela0 sela1 sela2 sela3 sela4 sela5 selb0 selb1 selb2 selb3 selb4 selb5
+ ibo1 ibo2 vcmi vcmo1 vcmo2 vbe1 vbe2 reference
xload1 ibo1 ibo1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xload2 ibo2 ibo2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

xclk vdd 0 clk p1 p1e p2 p2e clkgen
xlogic vdd 0 p1 p1e p2 p2e bs rst chop t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n
+ q1 q1_n q2 q2_n cha cha_n chb chb_n lat swlogic

* both integrators' switches and capacitors; the virtual grounds are held at vcmi, the outputs at their
* common modes
x1sw vdd 0 vbe1 vbe2 vcmi bsp1 bsn1 bdp1 bdn1 tp1 tn1 vcmi vcmi vcmo1 vcmo1
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n sw1
x1caps bsp1 bsn1 bdp1 bdn1 tp1 tn1 vcmi vcmi vcmo1 vcmo1 0 caps1
x2sw vdd 0 vbe1 vbe2 vcmi bsp2 bsn2 bdp2 bdn2 tp2 tn2 vcmi vcmi vcmo2 vcmo2
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n bop2 bon2 vcmo1 vcmo1 q1 q1_n q2 q2_n sw2
x2caps bsp2 bsn2 bdp2 bdn2 bop2 bon2 tp2 tn2 vcmi vcmi vcmo2 vcmo2 0 caps2

* gate loads of the ota-1 choppers and of both cmfb cells on the drives
xcha1 vcmi cha vcmi 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcha2 vdd cha vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcan1 vcmi cha_n vcmi 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcan2 vdd cha_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xchb1 vcmi chb vcmi 0 sg13_lv_nmos w=8u l=0.13u ng=4
xchb2 vdd chb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcbn1 vcmi chb_n vcmi 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcbn2 vdd chb_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xq1 vcmo1 q1 vcmo1 0 sg13_lv_nmos w=32u l=0.13u ng=16
xq1n vcmo1 q1_n vcmo1 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xq2 vcmo1 q2 vcmo1 0 sg13_lv_nmos w=32u l=0.13u ng=16
xq2n vcmo1 q2_n vcmo1 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xlatch vdd 0 lat rst vcmo2 vcmo2 bs_latch latch

.control
save v(vbe1) v(vbe2) v(clk) v(p1e) v(p2e) v(swap) v(sela0) v(sela1)
tran 0.5n 2.1u 0 1n

let half = 0.5 * vecmax(v(clk))
let opening = 0.9 * vecmax(v(clk))
let settle1 = 0
let settle2 = 0
let settled = 0
let margin = 1
let failed = 0
let events = 0
let dvbe_min = 1
let dvbe_max = 0
let sum1 = 0
let sumd = 0

* phi1 events start on the rising clock edge, after which p1e's rise moves the selects, and are sampled
* as p1e falls; phi2 events start on the falling clock edge and are sampled as p2e falls. The sample is taken
* where the early phase has fallen to 90 %, because the top-plate switches inject charge before the
* 50 % point. Rising edge 4 wraps the rotation, and rising edge 7 steps it and inverts chop.
foreach cycle 4 5 6 7 8
  foreach phase 1 2
    let tedge = -1
    let tsample = -1
    if $phase = 1
      meas tran tedge when v(clk)=$&half rise=$cycle
      meas tran tsample when v(p1e)=$&opening fall=1 td=$&tedge
    else
      meas tran tedge when v(clk)=$&half fall=$cycle
      meas tran tsample when v(p2e)=$&opening fall=1 td=$&tedge
    end
    if tedge < 0 or tsample < tedge
      let failed = failed + 1
    else
      let final1 = -1
      let final2 = -1
      meas tran final1 find v(vbe1) at=$&tsample
      meas tran final2 find v(vbe2) at=$&tsample
      let dvbe = final2 - final1
      let band = 0.0005 * dvbe
      let window = (time ge tedge) * (time le tsample)
      let out1 = window * (abs(v(vbe1) - final1) gt band)
      let out2 = window * (abs(v(vbe2) - final2) gt band)
      let outd = window * (abs(v(vbe2) - v(vbe1) - dvbe) gt band)
      let last1 = max(vecmax(time * out1), tedge)
      let last2 = max(vecmax(time * out2), tedge)
      let lastd = max(vecmax(time * outd), tedge)
      let settle1 = max(settle1, last1 - tedge)
      let settle2 = max(settle2, last2 - tedge)
      let settled = max(settled, lastd - tedge)
      let margin = min(margin, tsample - max(last1, last2))
      let dvbe_min = min(dvbe_min, dvbe)
      let dvbe_max = max(dvbe_max, dvbe)
      let sum1 = sum1 + final1
      let sumd = sumd + dvbe
      let events = events + 1
      let s1 = (last1 - tedge) / 1n
      let s2 = (last2 - tedge) / 1n
      let m = (tsample - max(last1, last2)) / 1n
      echo "event $cycle $phase vbe1 $&final1 dvbe $&dvbe settle_vbe1 $&s1 settle_vbe2 $&s2 margin $&m"
    end
  end
end

let last = length(time) - 1
if failed > 0 or events < 10 or vecmin(v(vbe1)) < 0.3 or dvbe_min < 0.02 or v(swap)[last] < opening or v(sela1)[last] > half
  echo "error: $&failed of the switch events were not measured, the selects did not move, or the front end has no operating point"
else
  let settle_vbe1_ns = settle1 / 1n
  let settle_vbe2_ns = settle2 / 1n
  let settle_dvbe_ns = settled / 1n
  let sample_margin_ns = margin / 1n
  let dvbe_spread_uv = (dvbe_max - dvbe_min) / 1u
  let vbe1_mv = sum1 / events / 1m
  let dvbe_mv = sumd / events / 1m
  echo "settle_vbe1_ns = $&settle_vbe1_ns"
  echo "settle_vbe2_ns = $&settle_vbe2_ns"
  echo "settle_dvbe_ns = $&settle_dvbe_ns"
  echo "sample_margin_ns = $&sample_margin_ns"
  echo "dvbe_spread_uv = $&dvbe_spread_uv"
  echo "vbe1_mv = $&vbe1_mv"
  echo "dvbe_mv = $&dvbe_mv"
end
.endc
.end
