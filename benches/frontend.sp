frontend levels, ratio and settling with a switched capacitor load

.include ../build/netlist/bias.spice
.include ../build/netlist/frontend.spice
.include ../build/netlist/caps1.spice
.include ../build/netlist/caps2.spice

* supply, started from a ramp so the bias goes through its own start-up
vramp ramp 0 pwl(0 0 1u 0 2u {vdd})
rsource ramp vdd 1
vfrontend vdd vdd_frontend 0

xbias vdd 0 ibo1 ibo2 vbp vbpc vcmi vcmo1 vcmo2 bias
xdut vdd_frontend 0 vbp vbpc vbe1 vbe2 frontend

* ota bias pins
vsense1 vdd ib1 0
vsense2 vdd ib2 0
xload1 ibo1 ibo1 ib1 vdd sg13_lv_pmos w=4u l=1u ng=1
xload2 ibo2 ibo2 ib2 vdd sg13_lv_pmos w=4u l=1u ng=1

* top plates held at the common mode, as the virtual ground does in the integrators
vtop top_source 0 0.3
rtop top_source top 10

* switched load: both integrators, both sides, with the real arrays
xcaps1 bsp1 bsn1 bdp1 bdn1 top top top top top top 0 caps1
xcaps2 bsp2 bsn2 bdp2 bdn2 top top top top top top top top 0 caps2

.subckt pass a b en en_n vdd vss
xn a en b vss sg13_lv_nmos w=2u l=0.13u ng=1
xp a en_n b vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends

.subckt sink a en vss
xn a en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends

xsp1 bsp1 sa 0 sink
xsp1b bsp1 vbe1 sb sb_n vdd 0 pass
xsn1 bsn1 vbe1 sa sa_n vdd 0 pass
xsn1b bsn1 sb 0 sink
xdp1 bdp1 vbe2 sc sc_n vdd 0 pass
xdp1b bdp1 vbe1 sd sd_n vdd 0 pass
xdn1 bdn1 vbe1 sc sc_n vdd 0 pass
xdn1b bdn1 vbe2 sd sd_n vdd 0 pass
xsp2 bsp2 sa 0 sink
xsp2b bsp2 vbe1 sb sb_n vdd 0 pass
xsn2 bsn2 vbe1 sa sa_n vdd 0 pass
xsn2b bsn2 sb 0 sink
xdp2 bdp2 vbe2 sc sc_n vdd 0 pass
xdp2b bdp2 vbe1 sd sd_n vdd 0 pass
xdn2 bdn2 vbe1 sc sc_n vdd 0 pass
xdn2b bdn2 vbe2 sd sd_n vdd 0 pass

* switch drives: eight clocks with bs alternating, then a vbe packet held for 1 us and phi1 held for 1 us
vsa sa 0 pwl(0.0n 0 20002.0n 0 20002.5n {vdd} 20125.0n {vdd} 20125.5n 0 20252.0n 0 20252.5n {vdd} 
+ 20625.0n {vdd} 20625.5n 0 20752.0n 0 20752.5n {vdd} 21125.0n {vdd} 21125.5n 0 21252.0n 0 
+ 21252.5n {vdd} 21625.0n {vdd} 21625.5n 0 21752.0n 0 21752.5n {vdd} 22125.0n {vdd} 22125.5n 0 
+ 23127.0n 0 23127.5n {vdd})
vsb sb 0 pwl(0.0n 0 20127.0n 0 20127.5n {vdd} 20250.0n {vdd} 20250.5n 0 20627.0n 0 20627.5n {vdd} 
+ 20750.0n {vdd} 20750.5n 0 21127.0n 0 21127.5n {vdd} 21250.0n {vdd} 21250.5n 0 21627.0n 0 
+ 21627.5n {vdd} 21750.0n {vdd} 21750.5n 0 22127.0n 0 22127.5n {vdd} 23125.0n {vdd} 23125.5n 0)
vsc sc 0 pwl(0.0n 0 20002.0n 0 20002.5n {vdd} 20375.0n {vdd} 20375.5n 0 20502.0n 0 20502.5n {vdd} 
+ 20875.0n {vdd} 20875.5n 0 21002.0n 0 21002.5n {vdd} 21375.0n {vdd} 21375.5n 0 21502.0n 0 
+ 21502.5n {vdd} 21875.0n {vdd} 21875.5n 0 22002.0n 0 22002.5n {vdd})
vsd sd 0 pwl(0.0n 0 20377.0n 0 20377.5n {vdd} 20500.0n {vdd} 20500.5n 0 20877.0n 0 20877.5n {vdd} 
+ 21000.0n {vdd} 21000.5n 0 21377.0n 0 21377.5n {vdd} 21500.0n {vdd} 21500.5n 0 21877.0n 0 
+ 21877.5n {vdd} 22000.0n {vdd} 22000.5n 0)
bsa_n sa_n 0 v={vdd}-v(sa)
bsb_n sb_n 0 v={vdd}-v(sb)
bsc_n sc_n 0 v={vdd}-v(sc)
bsd_n sd_n 0 v={vdd}-v(sd)

* kT/q ln 5 at the run's temperature
bideal ideal 0 v=8.617333e-5*(temper+273.15)*ln(5)

.control
option reltol=1e-5
save v(vbe1) v(vbe2) v(ideal) i(vsense1) i(vsense2) i(vfrontend)
save @n.xdut.xmc0.nsg13_lv_pmos[ids] @n.xdut.xmc1.nsg13_lv_pmos[ids]
tran 0.1n 24.125u 0 0.5n

* walk back from the end: settling after event b (back to phi1) and event a (vbe packet),
* then the levels before the first switch event; the band is 0.05 % of kT/q ln 5
let event_a = 22125n
let event_b = 23125n
let quiet = 19.9u
let points = length(time)
let final_b = v(vbe1)[points - 1]
let settled_b = -1
let final_a = -1
let settled_a = -1
let vbe1_dc = -1
let index = points - 1
let band = 0.0005 * v(ideal)[points - 1]
while index > 0
  if time[index] > event_b
    if settled_b < 0
      if abs(v(vbe1)[index] - final_b) > band
        let settled_b = time[index] - event_b
      end
    end
  end
  if time[index] > event_a and time[index] < event_b - 5n
    if final_a < 0
      let final_a = v(vbe1)[index]
    end
    if settled_a < 0
      if abs(v(vbe1)[index] - final_a) > band
        let settled_a = time[index] - event_a
      end
    end
  end
  if time[index] <= quiet
    let vbe1_dc = v(vbe1)[index]
    let vbe2_dc = v(vbe2)[index]
    let ideal_dc = v(ideal)[index]
    let ibo1_dc = i(vsense1)[index]
    let ibo2_dc = i(vsense2)[index]
    let frontend_dc = i(vfrontend)[index]
    let unit1_dc = @n.xdut.xmc0.nsg13_lv_pmos[ids][index]
    let unit2_dc = @n.xdut.xmc1.nsg13_lv_pmos[ids][index]
    break
  end
  let index = index - 1
end
let dvbe = vbe2_dc - vbe1_dc

if settled_a < 0 or settled_b < 0 or vbe1_dc < 0 or dvbe < 10m
  echo error: settling or levels were not measured
else
  let vbe1_mv = vbe1_dc / 1m
  let vbe2_mv = vbe2_dc / 1m
  let dvbe_mv = dvbe / 1m
  let dvbe_ratio = dvbe / ideal_dc
  let unit1_ua = unit1_dc / 1u
  let unit2_ua = unit2_dc / 1u
  let frontend_ua = frontend_dc / 1u
  let ibo1_ua = ibo1_dc / 1u
  let ibo2_ua = ibo2_dc / 1u
  let settle_packet_ns = settled_a / 1n
  let settle_phi1_ns = settled_b / 1n
  let settle_ns = settle_packet_ns
  if settle_phi1_ns > settle_ns
    let settle_ns = settle_phi1_ns
  end
  echo "vbe1_mv = $&vbe1_mv"
  echo "vbe2_mv = $&vbe2_mv"
  echo "dvbe_mv = $&dvbe_mv"
  echo "dvbe_ratio = $&dvbe_ratio"
  echo "unit1_ua = $&unit1_ua"
  echo "unit2_ua = $&unit2_ua"
  echo "frontend_ua = $&frontend_ua"
  echo "ibo1_ua = $&ibo1_ua"
  echo "ibo2_ua = $&ibo2_ua"
  echo "settle_packet_ns = $&settle_packet_ns"
  echo "settle_phi1_ns = $&settle_phi1_ns"
  echo "settle_ns = $&settle_ns"
end
.endc

.end
