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

* stand-ins for the switches of sw1 and sw2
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

* switch drives: eight clocks with bs alternating, then four events held 1 us each:
* a vbe packet, phi1, a dvbe packet, phi1
vsa sa 0 pwl(0.0n 0 20002.0n 0 20002.5n {vdd} 20125.0n {vdd} 20125.5n 0 20252.0n 0 20252.5n {vdd} 
+ 20625.0n {vdd} 20625.5n 0 20752.0n 0 20752.5n {vdd} 21125.0n {vdd} 21125.5n 0 21252.0n 0 
+ 21252.5n {vdd} 21625.0n {vdd} 21625.5n 0 21752.0n 0 21752.5n {vdd} 22125.0n {vdd} 22125.5n 0 
+ 23127.0n 0 23127.5n {vdd})
vsb sb 0 pwl(0.0n 0 20127.0n 0 20127.5n {vdd} 20250.0n {vdd} 20250.5n 0 20627.0n 0 20627.5n {vdd} 
+ 20750.0n {vdd} 20750.5n 0 21127.0n 0 21127.5n {vdd} 21250.0n {vdd} 21250.5n 0 21627.0n 0 
+ 21627.5n {vdd} 21750.0n {vdd} 21750.5n 0 22127.0n 0 22127.5n {vdd} 23125.0n {vdd} 23125.5n 0)
vsc sc 0 pwl(0.0n 0 20002.0n 0 20002.5n {vdd} 20375.0n {vdd} 20375.5n 0 20502.0n 0 20502.5n {vdd} 
+ 20875.0n {vdd} 20875.5n 0 21002.0n 0 21002.5n {vdd} 21375.0n {vdd} 21375.5n 0 21502.0n 0 
+ 21502.5n {vdd} 21875.0n {vdd} 21875.5n 0 22002.0n 0 22002.5n {vdd} 24125.0n {vdd} 24125.5n 0 
+ 25127.0n 0 25127.5n {vdd})
vsd sd 0 pwl(0.0n 0 20377.0n 0 20377.5n {vdd} 20500.0n {vdd} 20500.5n 0 20877.0n 0 20877.5n {vdd} 
+ 21000.0n {vdd} 21000.5n 0 21377.0n 0 21377.5n {vdd} 21500.0n {vdd} 21500.5n 0 21877.0n 0 
+ 21877.5n {vdd} 22000.0n {vdd} 22000.5n 0 24127.0n 0 24127.5n {vdd} 25125.0n {vdd} 25125.5n 0)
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
tran 0.1n 26.125u 0 0.5n

* event windows, from the first edge of each event to 5 ns before the next
let first = vector(4)
let first[0] = 22125n
let first[1] = 23125n
let first[2] = 24125n
let first[3] = 25125n
let quiet = 19.9u
let points = length(time)
let band = 0.0005 * v(ideal)[points - 1]
let final1 = vector(4) * 0 - 1
let final2 = vector(4) * 0 - 1
let settled1 = vector(4) * 0 - 1
let settled2 = vector(4) * 0 - 1
let vbe1_dc = -1

* walk back from the end; the band is 0.05 % of kT/q ln 5
let index = points - 1
while index > 0
  let now = time[index]
  if now <= quiet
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
  let event = 3
  while event >= 0
    if now > first[event]
      break
    end
    let event = event - 1
  end
  if event >= 0
    let inside = 1
    if event < 3
      if now > first[event + 1] - 5n
        let inside = 0
      end
    end
    if inside > 0
      if final1[event] < 0
        let final1[event] = v(vbe1)[index]
        let final2[event] = v(vbe2)[index]
      end
      if settled1[event] < 0
        if abs(v(vbe1)[index] - final1[event]) > band
          let settled1[event] = now - first[event]
        end
      end
      if settled2[event] < 0
        if abs(v(vbe2)[index] - final2[event]) > band
          let settled2[event] = now - first[event]
        end
      end
    end
  end
  let index = index - 1
end
let dvbe = vbe2_dc - vbe1_dc

if vecmin(settled1) < 0 or vecmin(settled2) < 0 or vbe1_dc < 0 or dvbe < 10m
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
  let settle_ns = vecmax(settled1) / 1n
  let settle_vbe2_ns = vecmax(settled2) / 1n
  echo "vbe1_mv = $&vbe1_mv"
  echo "vbe2_mv = $&vbe2_mv"
  echo "dvbe_mv = $&dvbe_mv"
  echo "dvbe_ratio = $&dvbe_ratio"
  echo "unit1_ua = $&unit1_ua"
  echo "unit2_ua = $&unit2_ua"
  echo "frontend_ua = $&frontend_ua"
  echo "ibo1_ua = $&ibo1_ua"
  echo "ibo2_ua = $&ibo2_ua"
  echo "settle_ns = $&settle_ns"
  echo "settle_vbe2_ns = $&settle_vbe2_ns"
end
.endc

.end
