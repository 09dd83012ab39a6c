ota1 loop gain of the first-integrator ota with its switched-capacitor load

.include ../build/netlist/ota.spice
.include ../build/netlist/cmfb.spice

* levels and assumed switch resistances
.param vcmi=0.30 vcmo=0.55 vbe=0.65 ron=1k rtg=2k roff=1e12

* supplies and levels
vdd vdd 0 {vdd}
vsense vdd vdd_ota 0
vcmi vcmi 0 {vcmi}
vcmo vcmo 0 {vcmo}
vbe vbe 0 {vbe}
iref ib 0 10u

* phase and chopper drives, set per configuration below
vq1 q1 0 0
vq1n q1_n 0 {vdd}
vq2 q2 0 {vdd}
vq2n q2_n 0 0
vcha cha 0 {vdd}
vchan cha_n 0 0
vchb chb 0 0
vchbn chb_n 0 {vdd}

xdut vdd_ota 0 fp fn outp outn ib cmcf cmref cha cha_n chb chb_n ota
xcmfb vdd 0 outp outn vcmo cmref cmcr q1 q1_n q2 q2_n cmfb

* loop probes, tian's method (voltage source plus current source at each break)
vprp fp gp dc 0 ac 0
iprp 0 fp dc 0 ac 0
vprn fn gn dc 0 ac 0
iprn 0 fn dc 0 ac 0
vprc cmcf cmcr dc 0 ac 0
iprc 0 cmcf dc 0 ac 0

* dc operating point
* the inputs and cmc see only capacitors, so servos set their dc level through 1e12 H chokes,
* which are open at every frequency the figures use (6e13 ohm at 10 Hz)
edp sp 0 vol='vcmi_val - (v(outp) - v(outn))'
edn sn 0 vol='vcmi_val + (v(outp) - v(outn))'
ecm sc 0 vol='v(cmref) + 10 * ((v(outp) + v(outn)) / 2 - vcmo_val)'
.param vcmi_val={vcmi} vcmo_val={vcmo}
lsp sp gp 1e12
lsn sn gn 1e12
lsc sc cmcr 1e12
* the servo loops lose their operating point at slow_cold unless newton starts near it
.nodeset v(outp)={vcmo} v(outn)={vcmo} v(gp)={vcmi} v(gn)={vcmi} v(fp)={vcmi} v(fn)={vcmi}

* integration capacitors 5 Cu, top plate on the virtual ground
xcip gp outn cap_cmim w=5u l=5u m=5
xcin gn outp cap_cmim w=5u l=5u m=5
cbip outn 0 10f
cbin outp 0 10f
ctip gp 0 8f
ctin gn 0 8f

* sampling capacitors 13 Cu, bottom plates on low-impedance sources
xcsp tsp bsp cap_cmim w=5u l=5u m=13
xcsn tsn bsn cap_cmim w=5u l=5u m=13
rbsp bsp vbe {ron}
rbsn bsn vbe {ron}
ctsp tsp 0 13f
ctsn tsn 0 13f
rt2p tsp gp {roff}
rt2n tsn gn {roff}
rt1p tsp vcmi {ron}
rt1n tsn vcmi {ron}

* integrator-2 sampling capacitors 2 Cu2 on the outputs in phi1
xcop top2p bop cap_cmim w=3.5u l=3.5u m=2
xcon top2n bon cap_cmim w=3.5u l=3.5u m=2
cbop bop 0 4f
cbon bon 0 4f
rq1p outp bop {roff}
rq1n outn bon {roff}
rq2o bop bon {rtg}
rt1op top2p vcmi {ron}
rt1on top2n vcmi {ron}

* wiring
cwp outp 0 20f
cwn outn 0 20f

.control
op
let idd_ua = i(vsense) * 1e6
echo "idd_ua = $&idd_ua"
let supply = v(vdd)
set vs = $&supply
set oplot = $curplot
let gain_min = 1e9
let pm_min = 1e9
let cm_pm_min = 1e9
let ugf_phi2 = 1e12

foreach phase 1 2
  if $phase = 1
    alter vq1 dc = $vs
    alter vq1n dc = 0
    alter vq2 dc = 0
    alter vq2n dc = $vs
    alter rt2p = 1e12
    alter rt2n = 1e12
    alter rt1p = 1k
    alter rt1n = 1k
    alter rq1p = 2k
    alter rq1n = 2k
    alter rq2o = 1e12
  else
    alter vq1 dc = 0
    alter vq1n dc = $vs
    alter vq2 dc = $vs
    alter vq2n dc = 0
    alter rt2p = 1k
    alter rt2n = 1k
    alter rt1p = 1e12
    alter rt1n = 1e12
    alter rq1p = 1e12
    alter rq1n = 1e12
    alter rq2o = 2k
  end
  foreach chop 1 2
    if $chop = 1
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

    * differential loop, voltage injection
    alter @vprp[acmag] = 1
    alter @vprn[acmag] = 1
    alter @vprn[acphase] = 180
    ac dec 20 10 10g
    let tv = -v(gp) / v(fp)
    let adm = (v(outp) - v(outn)) / (v(fp) - v(fn))
    let adb = db(adm)
    meas ac gain find adb at=10
    set gplot = $curplot
    set vplot = $curplot

    * differential loop, current injection
    alter @vprp[acmag] = 0
    alter @vprn[acmag] = 0
    alter @iprp[acmag] = 1
    alter @iprn[acmag] = 1
    alter @iprn[acphase] = 180
    ac dec 20 10 10g
    let ti = i(vprp) / (1 - i(vprp))
    let tv = {$vplot}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tmag = abs(t)
    let tph = 180 / pi * cph(t)
    meas ac ugf when tmag=1 fall=1
    meas ac phase_ugf find tph at=ugf
    let pm = 180 + phase_ugf
    set dplot = $curplot
    alter @iprp[acmag] = 0
    alter @iprn[acmag] = 0

    * common-mode loop, broken at cmc
    alter @vprc[acmag] = 1
    ac dec 20 10 10g
    let tvc = -v(cmcr) / v(cmcf)
    set vplot = $curplot
    alter @vprc[acmag] = 0
    alter @iprc[acmag] = 1
    ac dec 20 10 10g
    let tic = i(vprc) / (1 - i(vprc))
    let tvc = {$vplot}.tvc
    let tc = (tvc * tic - 1) / (tvc + tic + 2)
    let tcmag = abs(tc)
    let tcph = 180 / pi * cph(tc)
    meas ac cm_ugf when tcmag=1 fall=1
    meas ac cm_phase_ugf find tcph at=cm_ugf
    let cm_pm = 180 + cm_phase_ugf
    set cplot = $curplot
    alter @iprc[acmag] = 0

    setplot $oplot
    let gain = {$gplot}.gain
    let ugf = {$dplot}.ugf
    let pm = {$dplot}.pm
    let cm_ugf = {$cplot}.cm_ugf
    let cm_pm = {$cplot}.cm_pm
    let ugf_mhz = ugf / 1e6
    let cm_ugf_mhz = cm_ugf / 1e6
    echo "phi$phase chop state $chop: gain $&gain dB, ugf $&ugf_mhz MHz, pm $&pm deg, cm ugf $&cm_ugf_mhz MHz, cm pm $&cm_pm deg"
    if gain < gain_min
      let gain_min = gain
    end
    if pm < pm_min
      let pm_min = pm
    end
    if cm_pm < cm_pm_min
      let cm_pm_min = cm_pm
    end
    if $phase = 2
      if ugf < ugf_phi2
        let ugf_phi2 = ugf
      end
    end
  end
end

let ugf_phi2_mhz = ugf_phi2 / 1e6
echo "gain_db = $&gain_min"
echo "pm_deg = $&pm_min"
echo "cm_pm_deg = $&cm_pm_min"
echo "ugf_mhz = $&ugf_phi2_mhz"
.endc

.end
