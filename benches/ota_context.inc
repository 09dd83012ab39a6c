* both integrators in their own context, for the ota loop benches

* supply, bias cell and the front end
vdd vdd 0 {vdd}
vsense1 vdd vdd_ota1 0
vsense2 vdd vdd_ota2 0
xbias vdd 0 ibo1 ibo2 vbp vbpc vcmi vcmo1 vcmo2 bias
* the front end on a copy of the bias cell. the front end is the only load of vbp and vbpc, and
* they do not feed back into the bias core, so the copy gives the otas and the front end the same
* levels as the one cell does; it keeps the front end's nodes out of the Newton path of the otas'
* operating point, which with one shared cell was lost at slow_cold in the second chop state.
* the copy's ota bias outputs are tied to vdd, where its sinks stay in saturation.
xbiasfe vdd 0 vdd vdd vbpf vbpcf vcmif vcmo1f vcmo2f bias
* selects held with unit 0 in group a and swap low
xfrontend vdd 0 vbpf vbpcf 0 vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vbe1 vbe2 frontend_matched

* held gate levels, set per configuration by the control block
vt1 t1 0 {vdd}
vt2 t2 0 0
vsa sa 0 {vdd}
vsan sa_n 0 0
vsb sb 0 0
vsbn sb_n 0 {vdd}
vsc sc 0 {vdd}
vscn sc_n 0 0
vsd sd 0 0
vsdn sd_n 0 {vdd}
vrs rs 0 0
vrsn rs_n 0 {vdd}
vq1 q1 0 {vdd}
vq1n q1_n 0 0
vq2 q2 0 0
vq2n q2_n 0 {vdd}
vcha cha 0 {vdd}
vchan cha_n 0 0
vchb chb 0 0
vchbn chb_n 0 {vdd}
vlat lat 0 0
vrst rst 0 0

* integrator 1, as in the integrator1 level with probes at the ota's inputs and cmc
xota1 vdd_ota1 0 f1p f1n o1p o1n ibo1 c1f c1ref cha cha_n chb chb_n ota
xcmfb1 vdd 0 o1p o1n vcmo1 c1ref c1r q1 q1_n q2 q2_n cmfb
xsw1 vdd 0 vbe1 vbe2 vcmi bsp1 bsn1 bdp1 bdn1 tp1 tn1 g1p g1n o1p o1n
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n sw1
xcaps1 bsp1 bsn1 bdp1 bdn1 tp1 tn1 g1p g1n o1p o1n 0 caps1

* integrator 2, its chopper held straight, sampling integrator 1's crossed outputs
xota2 vdd_ota2 0 f2p f2n o2p o2n ibo2 c2f c2ref vdd 0 0 vdd ota
xcmfb2 vdd 0 o2p o2n vcmo2 c2ref c2r q1 q1_n q2 q2_n cmfb
xsw2 vdd 0 vbe1 vbe2 vcmi bsp2 bsn2 bdp2 bdn2 tp2 tn2 g2p g2n o2p o2n
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n bop bon o1n o1p q1 q1_n q2 q2_n sw2
xcaps2 bsp2 bsn2 bdp2 bdn2 bop bon tp2 tn2 g2p g2n o2p o2n 0 caps2

* latch on integrator 2, held in its precharge
xlatch vdd 0 lat rst o2n o2p bs latch

* loop probes, tian's method: a voltage and a current source at each break
vpr1p f1p g1p dc 0 ac 0
ipr1p 0 f1p dc 0 ac 0
vpr1n f1n g1n dc 0 ac 0
ipr1n 0 f1n dc 0 ac 0
vpr1c c1f c1r dc 0 ac 0
ipr1c 0 c1f dc 0 ac 0
vpr2p f2p g2p dc 0 ac 0
ipr2p 0 f2p dc 0 ac 0
vpr2n f2n g2n dc 0 ac 0
ipr2n 0 f2n dc 0 ac 0
vpr2c c2f c2r dc 0 ac 0
ipr2c 0 c2f dc 0 ac 0

* dc servos
* the ota inputs and cmc see only capacitors and open switches, so each servo sets its node's dc level
* through a 1e12 H choke, open at every frequency the figures use (6e13 ohm at 10 Hz). the input
* servos hold the differential output at the level of vtarget and the input common mode at vcmi, the
* cmc servos hold the output common mode at vcmo. each servo is limited with tanh, because unlimited
* ones also admit a solution with both outputs near vss and the inputs below ground.
vtarget1 target1 0 0
vtarget2 target2 0 0
bs1p s1p 0 v = v(vcmi) - 0.05 * tanh(20 * (v(o1p) - v(o1n) - v(target1)))
bs1n s1n 0 v = v(vcmi) + 0.05 * tanh(20 * (v(o1p) - v(o1n) - v(target1)))
bs1c s1c 0 v = v(c1ref) + 0.3 * tanh(33 * ((v(o1p) + v(o1n)) / 2 - v(vcmo1)))
ls1p s1p g1p 1e12
ls1n s1n g1n 1e12
ls1c s1c c1r 1e12
bs2p s2p 0 v = v(vcmi) - 0.05 * tanh(20 * (v(o2p) - v(o2n) - v(target2)))
bs2n s2n 0 v = v(vcmi) + 0.05 * tanh(20 * (v(o2p) - v(o2n) - v(target2)))
bs2c s2c 0 v = v(c2ref) + 0.3 * tanh(33 * ((v(o2p) + v(o2n)) / 2 - v(vcmo2)))
ls2p s2p g2p 1e12
ls2n s2n g2n 1e12
ls2c s2c c2r 1e12

* ladder taps: vcmi at 6/24, vcmo2 at 9/24 and vcmo1 at 11/24 of vdd
.nodeset v(o1p)={11 * vdd / 24} v(o1n)={11 * vdd / 24} v(o2p)={9 * vdd / 24} v(o2n)={9 * vdd / 24}
+ v(g1p)={vdd / 4} v(g1n)={vdd / 4} v(g2p)={vdd / 4} v(g2n)={vdd / 4}
