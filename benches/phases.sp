ardtherm clock phases and switch drives into the real switch load
.include ../build/netlist/clkgen.spice
.include ../build/netlist/swlogic.spice
.include ../build/netlist/sw1.spice
.include ../build/netlist/sw2.spice
.include ../build/netlist/latch.spice

.param period=250n

vclk vdd_clk 0 {vdd}
vsw vdd_sw 0 {vdd}
vdd vdd 0 {vdd}

* clock, bitstream, chop and rst from the bench with 0.5 ns edges
vck clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rck clk_src clk 200
vbs bs_src 0 pwl(0 0 {40n} 0 {40.5n} {vdd} {3*period+40n} {vdd} {3*period+40.5n} 0)
rbs bs_src bs 200
vch chop_src 0 pwl(0 0 600n 0 600.5n {vdd} 1100n {vdd} 1100.5n 0)
rch chop_src chop 200
vrs rst_src 0 pwl(0 0 1260n 0 1260.5n {vdd} 1400n {vdd} 1400.5n 0)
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

.tran 20p 1500n

.control
run
let vd = v(vdd)[0]
let half = 0.5*vd
let lo = 0.1*vd
let hi = 0.9*vd
let failed = 0

* drive on and off times around each clock edge; _n drives are active low
let gap = 1
let early = 1
let high = 1
foreach edge 375 500 875 1000
  let tfrom = ($edge - 2)*1e-9
  let offlast = 0
  let onfirst = 1
  if $edge = 375
    set offs = ( t1 q1 sa )
    set offs_n = ( q1_n sa_n )
    set ons = ( t2 q2 sb )
    set ons_n = ( q2_n sb_n )
  end
  if $edge = 500
    set offs = ( t2 q2 sb )
    set offs_n = ( q2_n sb_n )
    set ons = ( t1 q1 sa )
    set ons_n = ( q1_n sa_n )
  end
  if $edge = 875
    set offs = ( t1 q1 sc )
    set offs_n = ( q1_n sc_n )
    set ons = ( t2 q2 sd )
    set ons_n = ( q2_n sd_n )
  end
  if $edge = 1000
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
foreach edge 375 875
  let tfrom = ($edge - 2)*1e-9
  let te = -1
  let tl = -1
  meas tran te when v(t1)=$&half fall=1 td=$&tfrom
  meas tran tl when v(q1)=$&half fall=1 td=$&tfrom
  if tl - te < early
    let early = tl - te
  end
end
foreach edge 500 1000
  let tfrom = ($edge - 2)*1e-9
  let te = -1
  let tl = -1
  meas tran te when v(t2)=$&half fall=1 td=$&tfrom
  meas tran tl when v(q2)=$&half fall=1 td=$&tfrom
  if tl - te < early
    let early = tl - te
  end
end

* phase high time, second cycle
foreach name t1 q1 lat
  let ton = -1
  let toff = -1
  meas tran ton when v($name)=$&half rise=1 td=490n
  meas tran toff when v($name)=$&half fall=1 td=600n
  if toff - ton < high
    let high = toff - ton
  end
end
foreach name t2 q2
  let ton = -1
  let toff = -1
  meas tran ton when v($name)=$&half rise=1 td=615n
  meas tran toff when v($name)=$&half fall=1 td=740n
  if toff - ton < high
    let high = toff - ton
  end
end

* slowest 10-90 % edge into a switch gate
let edge = 0
foreach name t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n q1 q1_n q2 q2_n cha cha_n chb chb_n lat
  let tr = 1
  let tf = 1
  meas tran tr trig v($name) val=$&lo rise=1 td=250n targ v($name) val=$&hi rise=1 td=250n
  meas tran tf trig v($name) val=$&hi fall=1 td=250n targ v($name) val=$&lo fall=1 td=250n
  if tr > 0.99
    let failed = failed + 1
  end
  if tf > 0.99
    let failed = failed + 1
  end
  if tr > edge
    let edge = tr
  end
  if tf > edge
    let edge = tf
  end
end

* chopper break-before-make, both directions
let tchoff = -1
let tchoffn = -1
let tchon = 1
let tchonn = 1
meas tran tchoff when v(cha)=$&half fall=1 td=598n
meas tran tchoffn when v(cha_n)=$&half rise=1 td=598n
meas tran tchon when v(chb)=$&half rise=1 td=598n
meas tran tchonn when v(chb_n)=$&half fall=1 td=598n
let bbm1 = min(vecmin(tchon), vecmin(tchonn)) - max(vecmax(tchoff), vecmax(tchoffn))
let tchoff = -1
let tchoffn = -1
let tchon = 1
let tchonn = 1
meas tran tchoff when v(chb)=$&half fall=1 td=1098n
meas tran tchoffn when v(chb_n)=$&half rise=1 td=1098n
meas tran tchon when v(cha)=$&half rise=1 td=1098n
meas tran tchonn when v(cha_n)=$&half fall=1 td=1098n
let bbm2 = min(vecmin(tchon), vecmin(tchonn)) - max(vecmax(tchoff), vecmax(tchoffn))
let bbm = bbm1
if bbm2 < bbm
  let bbm = bbm2
end

let nonoverlap_ns = gap*1e9
let phase_high_ns = high*1e9
let early_ns = early*1e9
let edge_ns = edge*1e9
let chop_bbm_ns = bbm*1e9
let idd_clkgen_ua = -1e6*mean(i(vclk))
let idd_swlogic_ua = -1e6*mean(i(vsw))
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "phase_high_ns = $&phase_high_ns"
echo "early_ns = $&early_ns"
echo "edge_ns = $&edge_ns"
echo "chop_bbm_ns = $&chop_bbm_ns"
echo "meas_failed = $&failed"
echo "idd_clkgen_ua = $&idd_clkgen_ua"
echo "idd_swlogic_ua = $&idd_swlogic_ua"
.endc
.end
