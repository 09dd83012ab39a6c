ardtherm latch input-referred offset at the vcmo2 level, and 1 mV decisions past it
.include ../build/netlist/latch.spice

.param period=250n
.param dv=0
.param first=1m second=-1m

vdd vdd 0 {vdd}
vlat lat_src 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rlat lat_src lat 200
vrst rst_src 0 pwl(0 {vdd} 60n {vdd} 60.5n 0)
rrst rst_src rst 200

* integrator-2 outputs at vcmo2 (9 of the 24 ladder units), through their output resistance and load
vinp inp_src 0 pwl(0 {0.375*vdd + dv/2} {period+20n} {0.375*vdd + dv/2} {period+21n} {0.375*vdd + first/2}
+ {2*period+20n} {0.375*vdd + first/2} {2*period+21n} {0.375*vdd + second/2})
vinm inm_src 0 pwl(0 {0.375*vdd - dv/2} {period+20n} {0.375*vdd - dv/2} {period+21n} {0.375*vdd - first/2}
+ {2*period+20n} {0.375*vdd - first/2} {2*period+21n} {0.375*vdd - second/2})
rp inp_src inp 2k
rm inm_src inm 2k
cp inp 0 100f
cm inm 0 100f

xdut vdd 0 lat rst inp inm bs latch
cbs bs 0 20f

.control

* decision of the first strobe at both ends of the range, then a binary search between them
alterparam dv = 64m
reset
tran 50p 245n
let decision = v(xdut.op)[length(time) - 1] - v(xdut.om)[length(time) - 1]
set high_sign = "$&decision"
alterparam dv = -64m
reset
tran 50p 245n
let decision = v(xdut.op)[length(time) - 1] - v(xdut.om)[length(time) - 1]
if decision * $high_sign >= 0
  echo error: the latch decides the same way at both ends of +-64 mV
end

* each analysis starts a new plot, so the search keeps its bounds as variables
set low = "-64m"
set high = "64m"
repeat 14
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam dv = $middle
  reset
  tran 50p 245n
  let decision = v(xdut.op)[length(time) - 1] - v(xdut.om)[length(time) - 1]
  if decision * $high_sign > 0
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let offset = ($low + $high)/2
let latch_offset_mv = offset/1m
echo "latch_offset_mv = $&latch_offset_mv"

* strobes at the offset plus 1 mV (bs rises) and minus 1 mV (bs falls)
let plus = offset + 1m
let minus = offset - 1m
set plus = "$&plus"
set minus = "$&minus"
alterparam dv = $minus
alterparam first = $plus
alterparam second = $minus
reset
tran 50p 750n
let failed = 0
let half = 0.5*v(vdd)[0]
let rise_delay = 1
let fall_delay = 1
meas tran rise_delay trig v(lat) val=$&half rise=1 td=370n targ v(bs) val=$&half rise=1 td=370n
meas tran fall_delay trig v(lat) val=$&half rise=1 td=620n targ v(bs) val=$&half fall=1 td=620n
if rise_delay > 0.99
  let failed = failed + 1
end
if fall_delay > 0.99
  let failed = failed + 1
end
if failed > 0
  echo error: bs did not follow a 1 mV step past the offset
else
  let latch_resolve_ns = max(rise_delay, fall_delay)/1n
  echo "latch_resolve_ns = $&latch_resolve_ns"
end
.endc
.end
