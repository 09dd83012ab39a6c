ota1 input-referred offset of the first-integrator ota in each chopper state

.include ../build/netlist/bias.spice
.include ../build/netlist/ota.spice

* supply and bias cell
* The front end is left out. It loads only vbp and vbpc, which feed no other cell, and with it the
* operating point at slow_cold was lost on some mismatch samples.
vdd vdd 0 {vdd}
xbias vdd 0 ibo1 ibo2 vbp vbpc vcmi vcmo1 vcmo2 bias
xload2 ibo2 ibo2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* chopper drives
vcha cha 0 {vdd}
vchan cha_n 0 0
vchb chb 0 0
vchbn chb_n 0 {vdd}

xdut vdd 0 inp inn outp outn ibo1 cmc cmref cha cha_n chb chb_n ota

* servos, as the integrator's feedback and cmfb hold the ota at dc
* the inputs follow the differential output with a gain of one a side, so the input difference is
* the offset to within 1/(2 A0). cmc holds the output common mode at vcmo1.
bsp inp 0 v = v(vcmi) - 0.05 * tanh(20 * (v(outp) - v(outn)))
bsn inn 0 v = v(vcmi) + 0.05 * tanh(20 * (v(outp) - v(outn)))
bsc cmc 0 v = v(cmref) + 0.3 * tanh(33 * ((v(outp) + v(outn)) / 2 - v(vcmo1)))

.control
set num_threads=1
option rshunt=1e12
op
let supply = v(vdd)
set vs = $&supply
let offset_chop0 = (v(inn) - v(inp)) * 1e3
let vod_chop0 = v(outp) - v(outn)
set plot0 = $curplot
alter vcha dc = 0
alter vchan dc = $vs
alter vchb dc = $vs
alter vchbn dc = 0
op
let offset_chop1 = (v(inn) - v(inp)) * 1e3
let vod_chop1 = v(outp) - v(outn)
let offset_chop0 = {$plot0}.offset_chop0
let vod_chop0 = {$plot0}.vod_chop0
if abs(vod_chop0) > 50e-3 | abs(vod_chop1) > 50e-3
  echo "error: output not held near zero, $&vod_chop0 V and $&vod_chop1 V"
end
let residual = (offset_chop0 + offset_chop1) / 2
echo "offset_chop0_mv = $&offset_chop0"
echo "offset_chop1_mv = $&offset_chop1"
echo "offset_mv = $&offset_chop0"
echo "residual_mv = $&residual"
.endc

.end
