ardtherm integrator 1 packet steps
.include $ROOT/spice/reference.spice
.include $ROOT/spice/integrator1.spice

* supply ramp, so the operating point is the trivial one at 0 V
vsupply ramp 0 pwl(0 0 10u {vdd})
rsupply ramp vdd 0.5
xref vdd 0 ibo1 ibo2 vcmi vcmo1 vcmo2 vbe1 vbe2 reference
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

* reset released in phi1 of the cycle at 20 us: one VBE packet (bs = 1), one dVBE packet (bs = 0),
* then reset again in phi1 of the third cycle before its packet
vrst rst_source 0 pwl(0 {vdd} 20.05u {vdd} 20.051u 0 20.55u 0 20.551u {vdd})
rrst rst_source rst 200
vbs bs_source 0 pwl(0 {vdd} 20.26u {vdd} 20.261u 0)
rbs bs_source bs 200
vchop chop 0 0

.tran 0.5n 20.6u
.meas tran before find par('v(outp)-v(outn)') at=20.10u
.meas tran after_vbe find par('v(outp)-v(outn)') at=20.35u
.meas tran after_dvbe find par('v(outp)-v(outn)') at=20.49u
.meas tran vbe1_v find v(vbe1) at=20.24u
.meas tran vbe2_v find v(vbe2) at=20.24u
.meas tran vbe_step_mv param='(after_vbe - before) * 1e3'
.meas tran dvbe_step_mv param='(after_dvbe - after_vbe) * 1e3'
* ideal steps of 1 Cu and 12 Cu packets into 5 Cu, per side
.meas tran vbe_step_ratio param='(after_vbe - before) / (2 * vbe1_v / 5)'
.meas tran dvbe_step_ratio param='(after_dvbe - after_vbe) / (-2 * 12 * (vbe2_v - vbe1_v) / 5)'
.end
