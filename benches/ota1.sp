ota1 loop gain of the first-integrator ota in both integrators' context

.include ../build/netlist/bias.spice
.include ../build/netlist/frontend_matched.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/sw1.spice
.include ../build/netlist/sw2.spice
.include ../build/netlist/caps1.spice
.include ../build/netlist/caps2.spice
.include ../build/netlist/latch.spice
.include $ROOT/benches/ota_context.inc

.control
set num_threads=1
* without a shunt on every node no operating point is found at slow_cold; 1e12 ohm is negligible
* against every impedance the figures see
option rshunt=1e12
op
let supply = v(vdd)
set vs = $&supply
let idd_ua = i(vsense1) * 1e6
let vcmi_mv = v(vcmi) * 1e3
let vcmo_mv = v(vcmo1) * 1e3
echo "idd_ua = $&idd_ua"
echo "vcmi_mv = $&vcmi_mv"
echo "vcmo_mv = $&vcmo_mv"
set oplot = $curplot

let gain_min = 1e9
let pm_min = 1e9
let cm_pm_min = 1e9
let ugf_min = 1e15
let gbw_min = 1e15
let fails = 0

* states: 1 phi1, 2 phi2 with the vbe packet selected, 3 phi2 with the dvbe packet selected
foreach state 1 2 3
  if $state = 1
    alter vt1 dc = $vs
    alter vt2 dc = 0
    alter vq1 dc = $vs
    alter vq1n dc = 0
    alter vq2 dc = 0
    alter vq2n dc = $vs
  else
    alter vt1 dc = 0
    alter vt2 dc = $vs
    alter vq1 dc = 0
    alter vq1n dc = $vs
    alter vq2 dc = $vs
    alter vq2n dc = 0
  end
  if $state = 2
    alter vsa dc = 0
    alter vsan dc = $vs
    alter vsb dc = $vs
    alter vsbn dc = 0
  else
    alter vsa dc = $vs
    alter vsan dc = 0
    alter vsb dc = 0
    alter vsbn dc = $vs
  end
  if $state = 3
    alter vsc dc = 0
    alter vscn dc = $vs
    alter vsd dc = $vs
    alter vsdn dc = 0
  else
    alter vsc dc = $vs
    alter vscn dc = 0
    alter vsd dc = 0
    alter vsdn dc = $vs
  end

  foreach chop 0 1
    if $chop = 0
      alter vcha dc = $vs
      alter vchan dc = 0
      alter vchb dc = 0
      alter vchbn dc = $vs
    else
      alter vcha dc = 0
      alter vchan dc = $vs
      alter vchb dc = $vs
      alter vchbn dc = 0
    end

    * operating point held by the servos
    op
    let vod = v(o1p) - v(o1n)
    let vocm = (v(o1p) + v(o1n)) / 2 - v(vcmo1)
    set vodv = $&vod
    set vocmv = $&vocm
    set pplot = $curplot
    setplot $oplot
    destroy $pplot
    if abs($vodv) > 1e-3 | abs($vocmv) > 20e-3
      echo "error: state $state chop $chop operating point off, vod $vodv V, output cm $vocmv V from vcmo"
      let fails = fails + 1
    end

    * differential loop, voltage injection
    alter @vpr1p[acmag] = 1
    alter @vpr1n[acmag] = 1
    alter @vpr1n[acphase] = 180
    ac dec 20 10 10g
    let tv = -v(g1p) / v(f1p)
    let adm = (v(o1p) - v(o1n)) / (v(f1p) - v(f1n))
    let adb = db(adm)
    let amag = abs(adm)
    meas ac gain find adb at=10
    meas ac gbw when amag=1 fall=1
    set vplot = $curplot
    alter @vpr1p[acmag] = 0
    alter @vpr1n[acmag] = 0

    * differential loop, current injection
    alter @ipr1p[acmag] = 1
    alter @ipr1n[acmag] = 1
    alter @ipr1n[acphase] = 180
    ac dec 20 10 10g
    let ti = i(vpr1p) / (1 - i(vpr1p))
    let tv = {$vplot}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tmag = abs(t)
    let tph = 180 / pi * cph(t)
    meas ac ugf when tmag=1 fall=1
    meas ac phase_ugf find tph at=ugf
    let pm = 180 + phase_ugf
    * the unwrapped phase can start a whole turn away, so the margin is folded into -180 to 180 deg
    let pm = pm - 360 * floor((pm + 180) / 360)
    set dplot = $curplot
    alter @ipr1p[acmag] = 0
    alter @ipr1n[acmag] = 0

    * common-mode loop, broken at cmc
    alter @vpr1c[acmag] = 1
    ac dec 20 10 10g
    let tvc = -v(c1r) / v(c1f)
    set cvplot = $curplot
    alter @vpr1c[acmag] = 0
    alter @ipr1c[acmag] = 1
    ac dec 20 10 10g
    let tic = i(vpr1c) / (1 - i(vpr1c))
    let tvc = {$cvplot}.tvc
    let tc = (tvc * tic - 1) / (tvc + tic + 2)
    let tcmag = abs(tc)
    let tcph = 180 / pi * cph(tc)
    meas ac cm_ugf when tcmag=1 fall=1
    meas ac cm_phase_ugf find tcph at=cm_ugf
    let cm_pm = 180 + cm_phase_ugf
    let cm_pm = cm_pm - 360 * floor((cm_pm + 180) / 360)
    set cplot = $curplot
    alter @ipr1c[acmag] = 0

    * a failed measure leaves no vector, so every figure starts from a sentinel
    setplot $oplot
    let gain = 1e30
    let gbw = 1e30
    let ugf = 1e30
    let pm = 1e30
    let cm_ugf = 1e30
    let cm_pm = 1e30
    let gain = {$vplot}.gain
    let gbw = {$vplot}.gbw
    let ugf = {$dplot}.ugf
    let pm = {$dplot}.pm
    let cm_ugf = {$cplot}.cm_ugf
    let cm_pm = {$cplot}.cm_pm
    if gain > 1e29 | gbw > 1e29 | ugf > 1e29 | pm > 1e29 | cm_ugf > 1e29 | cm_pm > 1e29 | gain < 20
      echo "error: state $state chop $chop missing a measure"
      let fails = fails + 1
    end
    let ugf_mhz = ugf / 1e6
    let gbw_mhz = gbw / 1e6
    let cm_ugf_mhz = cm_ugf / 1e6
    echo "state $state chop $chop: gain $&gain dB, gbw $&gbw_mhz MHz, loop ugf $&ugf_mhz MHz, pm $&pm deg, cm ugf $&cm_ugf_mhz MHz, cm pm $&cm_pm deg"
    if gain < gain_min
      let gain_min = gain
    end
    if pm < pm_min
      let pm_min = pm
    end
    if cm_pm < cm_pm_min
      let cm_pm_min = cm_pm
    end
    if gbw < gbw_min
      let gbw_min = gbw
    end
    if $state > 1
      if ugf < ugf_min
        let ugf_min = ugf
      end
    end
    destroy $vplot $dplot $cvplot $cplot
  end
end

* dc gain at the ends of the swing, phi2 with the vbe packet, both chopper states
let swing_min = 1e9
foreach chop 0 1
  if $chop = 0
    alter vcha dc = $vs
    alter vchan dc = 0
    alter vchb dc = 0
    alter vchbn dc = $vs
  else
    alter vcha dc = 0
    alter vchan dc = $vs
    alter vchb dc = $vs
    alter vchbn dc = 0
  end
  alter vsa dc = 0
  alter vsan dc = $vs
  alter vsb dc = $vs
  alter vsbn dc = 0
  alter vsc dc = $vs
  alter vscn dc = 0
  alter vsd dc = 0
  alter vsdn dc = $vs
  * the target moves in 0.2 V steps and no alter comes between op and ac, because a newton start
  * from a distant or reset solution can end on an invalid point
  alter @vpr1p[acmag] = 1
  alter @vpr1n[acmag] = 1
  alter @vpr1n[acphase] = 180
  foreach level -0.2 -0.4 -0.2 0 0.2 0.4
    alter vtarget1 dc = $level
    op
    let vod = v(o1p) - v(o1n)
    set vodv = $&vod
    set pplot = $curplot
    setplot $oplot
    destroy $pplot
    * gmin stepping can end on a point beyond the rails, so a point off target is taken again
    * by source stepping
    if abs(($vodv) - ($level)) > 20e-3
      option gminsteps=0
      op
      let vod = v(o1p) - v(o1n)
      set vodv = $&vod
      set pplot = $curplot
      setplot $oplot
      destroy $pplot
      option gminsteps=1
    end
    if abs(($vodv) - ($level)) > 20e-3
      echo "error: chop $chop target $level V not reached, vod $vodv V"
      let fails = fails + 1
    end
    if abs($level) > 0.3
      ac dec 1 10 100
      let adb = db((v(o1p) - v(o1n)) / (v(f1p) - v(f1n)))
      let gain_end = adb[0]
      set splot = $curplot
      * the same for an implausible gain
      if gain_end < 20
        option gminsteps=0
        ac dec 1 10 100
        let adb = db((v(o1p) - v(o1n)) / (v(f1p) - v(f1n)))
        let gain_end = adb[0]
        set splot = $curplot
        option gminsteps=1
      end
      setplot $oplot
      let gain_end = 1e30
      let gain_end = {$splot}.gain_end
      if gain_end > 1e29 | gain_end < 20
        echo "error: no plausible gain at $level V, operating point suspect"
        let fails = fails + 1
      end
      echo "chop $chop swing end $level V: gain $&gain_end dB"
      if gain_end < swing_min
        let swing_min = gain_end
      end
      destroy $splot
    end
  end
end
alter vtarget1 dc = 0
alter @vpr1p[acmag] = 0
alter @vpr1n[acmag] = 0

let ugf_mhz = ugf_min / 1e6
let gbw_mhz = gbw_min / 1e6
echo "gain_db = $&gain_min"
echo "pm_deg = $&pm_min"
echo "cm_pm_deg = $&cm_pm_min"
echo "ugf_mhz = $&ugf_mhz"
echo "gbw_mhz = $&gbw_mhz"
echo "gain_swing_db = $&swing_min"
if fails > 0
  echo "error: $&fails configurations failed"
end
.endc

.end
