ardtherm switch on-resistance at each level and off leakage into vbe1 and vbe2
.include ../build/netlist/sw1.spice
.include ../build/netlist/sw2.spice

.param vcm=0.30
.param vmid=0.55
.param dv=10m

vdd vdd 0 {vdd}
vcmi vcmi 0 {vcm}
vmid mid 0 {vmid}

* on-resistance rigs, drives tied to the rails
* phi1 with rs: sa, sc, t1 and rs closed
vbea bea 0 0.75
vbeb beb 0 0.75
vtbsp tbsp 0 {dv}
vtbsn tbsn bea {dv}
vtbdp tbdp beb {dv}
vttp ttp vcmi {dv}
vtvgp tvgp vcmi {dv}
vtout tout mid {dv}
xa vdd 0 bea beb vcmi tbsp tbsn tbdp na_bdn ttp na_tn tvgp vcmi tout mid
+ vdd 0 vdd 0 0 vdd vdd 0 0 vdd vdd 0 sw1
* phi2, bs = 1: sb, t2 closed
vtvg tvg vcmi {dv}
xb vdd 0 bea beb vcmi nb_bsp nb_bsn nb_bdp nb_bdn tvg nb_tn vcmi vcmi mid mid
+ 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd sw1
* integrator 2 in phi1 and phi2: output sampling and the bottom-plate short
vbec bec 0 0.75
vtbdp2 tbdp2 bec {dv}
vtbo1 tbo1 mid {dv}
xc vdd 0 bea bec vcmi nc_bsp nc_bsn tbdp2 nc_bdn nc_tp nc_tn vcmi vcmi mid mid
+ vdd 0 vdd 0 0 vdd vdd 0 0 vdd 0 vdd tbo1 nc_bon mid mid vdd 0 0 vdd sw2
vtbo2 tbo2 mid {dv}
xd vdd 0 bea beb vcmi nd_bsp nd_bsn nd_bdp nd_bdn nd_tp nd_tn vcmi vcmi mid mid
+ 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd tbo2 mid mid mid 0 vdd vdd 0 sw2

* leakage rig: both integrators on the same vbe1 and vbe2, drives from sources
vbe1 vbe1 0 0.55
vbe2 vbe2 0 0.60
vt1 t1 0 0
vt2 t2 0 0
vsa sa 0 0
vsan sa_n 0 {vdd}
vsb sb 0 0
vsbn sb_n 0 {vdd}
vsc sc 0 0
vscn sc_n 0 {vdd}
vsd sd 0 0
vsdn sd_n 0 {vdd}
vrs rs 0 0
vrsn rs_n 0 {vdd}
vq1 q1 0 0
vq1n q1_n 0 {vdd}
vq2 q2 0 0
vq2n q2_n 0 {vdd}
xl1 vdd 0 vbe1 vbe2 vcmi l1_bsp l1_bsn l1_bdp l1_bdn vcmi vcmi vcmi vcmi mid mid
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n sw1
xl2 vdd 0 vbe1 vbe2 vcmi l2_bsp l2_bsn l2_bdp l2_bdn vcmi vcmi vcmi vcmi mid mid
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n l2_bop l2_bon mid mid q1 q1_n q2 q2_n sw2
* plates that no switch holds in some state are kept defined by the capacitor's own leak
rf1 l1_bsp mid 1e12
rf2 l1_bsn mid 1e12
rf3 l1_bdp mid 1e12
rf4 l1_bdn mid 1e12
rf5 l2_bsp mid 1e12
rf6 l2_bsn mid 1e12
rf7 l2_bdp mid 1e12
rf8 l2_bdn mid 1e12
rf9 l2_bop mid 1e12
rf10 l2_bon mid 1e12

.control
* figures are echoed at once because every op starts a new plot
op
let r = 1e-3*0.01/abs(i(vtbsp))
echo "ron_vss_kohm = $&r"
let r = 1e-3*0.01/abs(i(vtbsn))
echo "ron_vbe_075_kohm = $&r"
let r = 1e-3*0.01/abs(i(vtbdp))
echo "ron_dvbe1_075_kohm = $&r"
let r = 1e-3*0.01/abs(i(vtbdp2))
echo "ron_dvbe2_075_kohm = $&r"
let r = 1e-3*0.01/abs(i(vttp))
echo "ron_top_kohm = $&r"
let r = 1e-3*0.01/abs(i(vtvg))
echo "ron_vg_kohm = $&r"
let r = 1e-3*0.01/abs(i(vtvgp))
echo "ron_reset_kohm = $&r"
let r = 1e-3*0.01/abs(i(vtout))
echo "ron_reset_tg_kohm = $&r"
let r = 1e-3*0.01/abs(i(vtbo1))
echo "ron_sample_tg_kohm = $&r"
let r = 1e-3*0.01/abs(i(vtbo2))
echo "ron_short_tg_kohm = $&r"
let vd = v(vdd)
set vdd_level = "$&vd"

alter vbea dc=0.55
alter vbeb dc=0.55
alter vbec dc=0.55
op
let r = 1e-3*0.01/abs(i(vtbsn))
echo "ron_vbe_055_kohm = $&r"
let r = 1e-3*0.01/abs(i(vtbdp))
echo "ron_dvbe1_055_kohm = $&r"
let r = 1e-3*0.01/abs(i(vtbdp2))
echo "ron_dvbe2_055_kohm = $&r"

* leakage in each settled switch state, worst of both vbe levels
set leak1 = 0
set leak2 = 0
foreach level 0.55 0.80
  alter vbe1 dc=$level
  let vbe2level = $level + 0.05
  alter vbe2 dc=$&vbe2level
  foreach state 1 2 3
    if $state = 1
      set hi = ( vt1 vsa vsc vq1 vsbn vsdn )
      set lo = ( vt2 vsb vsd vq2 vsan vscn vq2n vq1n )
    end
    if $state = 2
      set hi = ( vt2 vsb vsc vq2 vsan vsdn )
      set lo = ( vt1 vsa vsd vq1 vsbn vscn vq1n vq2n )
    end
    if $state = 3
      set hi = ( vt2 vsa vsd vq2 vsbn vscn )
      set lo = ( vt1 vsb vsc vq1 vsan vsdn vq1n vq2n )
    end
    foreach source $hi
      alter $source dc=$vdd_level
    end
    foreach source $lo
      alter $source dc=0
    end
    op
    let drawn = -i(vbe1)
    let worst = $leak1
    if abs(drawn) > abs(worst)
      set leak1 = "$&drawn"
    end
    let drawn = -i(vbe2)
    let worst = $leak2
    if abs(drawn) > abs(worst)
      set leak2 = "$&drawn"
    end
  end
end
let leak = 1e9*abs($leak1)
echo "leak_vbe1_na = $&leak"
let leak = 1e9*abs($leak2)
echo "leak_vbe2_na = $&leak"
let signed = 1e9*$leak1
echo "drawn_vbe1_na = $&signed"
let signed = 1e9*$leak2
echo "drawn_vbe2_na = $&signed"
.endc
.end
