ardtherm non-overlap and break-before-make gaps of the phases into the real switch load, in one short window
.include ../build/netlist/clkgen.spice
.include ../build/netlist/swlogic.spice
.include ../build/netlist/sw1.spice
.include ../build/netlist/sw2.spice
.include ../build/netlist/latch.spice

.param period=250n

vclk vdd_clk 0 {vdd}
vsw vdd_sw 0 {vdd}
vdd vdd 0 {vdd}

* clock, bitstream and chop from the bench with 0.5 ns edges, rst held low
vck clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rck clk_src clk 200
vbs bs_src 0 pwl(0 0 40n 0 40.5n {vdd} 290n {vdd} 290.5n 0)
rbs bs_src bs 200
vch chop_src 0 pwl(0 0 180n 0 180.5n {vdd} 440n {vdd} 440.5n 0)
rch chop_src chop 200
vrs rst_src 0 0
rrs rst_src rst 200

xclk vdd_clk 0 clk p1 p1e p2 p2e clkgen
xlogic vdd_sw 0 p1 p1e p2 p2e bs rst chop t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n
+ q1 q1_n q2 q2_n cha cha_n chb chb_n lat swlogic

* analog levels seen by the switches
vbe1 vbe1 0 0.70
vbe2 vbe2 0 0.75
vcmi vcmi 0 0.30
vcmo vcmo 0 0.55
vlow lvl 0 0.30
vhigh lvh 0 {vdd-0.25}

* both integrators' switches, plates on their capacitors
x1 vdd 0 vbe1 vbe2 vcmi bsp1 bsn1 bdp1 bdn1 tp1 tn1 vcmi vcmi vcmo vcmo
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n sw1
c1a bsp1 0 45f
c1b bsn1 0 45f
c1c bdp1 0 520f
c1d bdn1 0 520f
c1e tp1 0 600f
c1f tn1 0 600f
x2 vdd 0 vbe1 vbe2 vcmi bsp2 bsn2 bdp2 bdn2 tp2 tn2 vcmi vcmi vcmo vcmo
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n bop2 bon2 vcmo vcmo q1 q1_n q2 q2_n sw2
c2a bsp2 0 22f
c2b bsn2 0 22f
c2c bdp2 0 260f
c2d bdn2 0 260f
c2e tp2 0 330f
c2f tn2 0 330f
c2g bop2 0 45f
c2h bon2 0 45f

* ota-1 chopper gates, 4 nmos and 2 pmos of 2u/0.13u per drive
xcha1 lvl cha lvl 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcha2 lvh cha lvh vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcan1 lvl cha_n lvl 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcan2 lvh cha_n lvh vdd sg13_lv_pmos w=4u l=0.13u ng=2
xchb1 lvl chb lvl 0 sg13_lv_nmos w=8u l=0.13u ng=4
xchb2 lvh chb lvh vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcbn1 lvl chb_n lvl 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcbn2 lvh chb_n lvh vdd sg13_lv_pmos w=4u l=0.13u ng=2

* switch gates of both cmfb cells, 16 of 1u/0.13u per drive
xq1 vcmo q1 vcmo 0 sg13_lv_nmos w=16u l=0.13u ng=8
xq1n vcmo q1_n vcmo vdd sg13_lv_pmos w=16u l=0.13u ng=8
xq2 vcmo q2 vcmo 0 sg13_lv_nmos w=16u l=0.13u ng=8
xq2n vcmo q2_n vcmo vdd sg13_lv_pmos w=16u l=0.13u ng=8

xlatch vdd 0 lat rst vcmo vcmo bs_latch latch

.tran 100p 530n

.control
run
let vd = v(vdd)[0]
let half = 0.5*vd
let failed = 0

* phase edges with bs high (125 and 250 ns) and low (375 and 500 ns), _n drives active low
let gap = 1
foreach edge 125 250 375 500
  let tfrom = ($edge - 2)*1e-9
  let offlast = 0
  let onfirst = 1
  if $edge = 125
    set offs = ( t1 q1 sa )
    set offs_n = ( q1_n sa_n )
    set ons = ( t2 q2 sb )
    set ons_n = ( q2_n sb_n )
  end
  if $edge = 250
    set offs = ( t2 q2 sb )
    set offs_n = ( q2_n sb_n )
    set ons = ( t1 q1 sa )
    set ons_n = ( q1_n sa_n )
  end
  if $edge = 375
    set offs = ( t1 q1 sc )
    set offs_n = ( q1_n sc_n )
    set ons = ( t2 q2 sd )
    set ons_n = ( q2_n sd_n )
  end
  if $edge = 500
    set offs = ( t2 q2 sd )
    set offs_n = ( q2_n sd_n )
    set ons = ( t1 q1 sc )
    set ons_n = ( q1_n sc_n )
  end
  foreach name $offs
    let tx = -1
    meas tran tx when v($name)=$&half fall=1 td=$&tfrom
    if tx < 0
      let failed = failed + 1
    end
    if tx > offlast
      let offlast = tx
    end
  end
  foreach name $offs_n
    let tx = -1
    meas tran tx when v($name)=$&half rise=1 td=$&tfrom
    if tx < 0
      let failed = failed + 1
    end
    if tx > offlast
      let offlast = tx
    end
  end
  foreach name $ons
    let tx = 1
    meas tran tx when v($name)=$&half rise=1 td=$&tfrom
    if tx > 0.99
      let failed = failed + 1
    end
    if tx < onfirst
      let onfirst = tx
    end
  end
  foreach name $ons_n
    let tx = 1
    meas tran tx when v($name)=$&half fall=1 td=$&tfrom
    if tx > 0.99
      let failed = failed + 1
    end
    if tx < onfirst
      let onfirst = tx
    end
  end
  if onfirst - offlast < gap
    let gap = onfirst - offlast
  end
end

* early copies against the late phases
let early = 1
foreach edge 125 375
  let tfrom = ($edge - 2)*1e-9
  let te = 1
  let tl = -1
  meas tran te when v(t1)=$&half fall=1 td=$&tfrom
  meas tran tl when v(q1)=$&half fall=1 td=$&tfrom
  if tl - te < early
    let early = tl - te
  end
end
foreach edge 250 500
  let tfrom = ($edge - 2)*1e-9
  let te = 1
  let tl = -1
  meas tran te when v(t2)=$&half fall=1 td=$&tfrom
  meas tran tl when v(q2)=$&half fall=1 td=$&tfrom
  if tl - te < early
    let early = tl - te
  end
end

* chopper break-before-make, both directions
let bbm = 1
foreach edge 180 440
  let tfrom = ($edge - 2)*1e-9
  if $edge = 180
    set old = cha
    set old_n = cha_n
    set new = chb
    set new_n = chb_n
  else
    set old = chb
    set old_n = chb_n
    set new = cha
    set new_n = cha_n
  end
  let toff = -1
  let toffn = -1
  let ton = 1
  let tonn = 1
  meas tran toff when v($old)=$&half fall=1 td=$&tfrom
  meas tran toffn when v($old_n)=$&half rise=1 td=$&tfrom
  meas tran ton when v($new)=$&half rise=1 td=$&tfrom
  meas tran tonn when v($new_n)=$&half fall=1 td=$&tfrom
  if toff < 0 | toffn < 0 | ton > 0.99 | tonn > 0.99
    let failed = failed + 1
  end
  if min(ton, tonn) - max(toff, toffn) < bbm
    let bbm = min(ton, tonn) - max(toff, toffn)
  end
end

if failed > 0
  echo error: $&failed drive edges were not found
else
  let nonoverlap_ns = gap*1e9
  let early_ns = early*1e9
  let chop_bbm_ns = bbm*1e9
  echo "nonoverlap_ns = $&nonoverlap_ns"
  echo "early_ns = $&early_ns"
  echo "chop_bbm_ns = $&chop_bbm_ns"
end
.endc
.end
