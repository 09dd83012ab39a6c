ardtherm latch: 1 mV decisions at 0.45 V and the reset override
.include ../build/netlist/latch.spice

.param period=250n
.param cm=0.45
.param dv=1m

vdd vdd 0 {vdd}
vlat lat_src 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rlat lat_src lat 200

* rst clears bs first; input steps land mid-precharge, +,-,+,-,+,-,+ then + with rst
vd diff 0 pwl(0 {dv}
+ {1*period+20n} {dv} {1*period+21n} {-dv}
+ {2*period+20n} {-dv} {2*period+21n} {dv}
+ {3*period+20n} {dv} {3*period+21n} {-dv}
+ {4*period+20n} {-dv} {4*period+21n} {dv}
+ {5*period+20n} {dv} {5*period+21n} {-dv}
+ {6*period+20n} {-dv} {6*period+21n} {dv})
vrst rst_src 0 pwl(0 {vdd} 60n {vdd} 60.5n 0 {7*period+20n} 0 {7*period+20.5n} {vdd})
rrst rst_src rst 200

* integrator-2 outputs as the source, with their load
ep inp_src 0 vol='cm + v(diff)/2'
em inm_src 0 vol='cm - v(diff)/2'
rp inp_src inp 2k
rm inm_src inm 2k
cp inp 0 100f
cm inm 0 100f

xdut vdd 0 lat rst inp inm bs latch
cbs bs 0 20f

.tran 50p {8*period}

.control
run
let half = 0.5*v(vdd)[0]
let errors = 0
let worst = 0
let k = 0
* expected bs after each strobe, the last one under rst
compose expect values 1 0 1 0 1 0 1 0
while k < 8
  let tstrobe = (k + 0.5)*250e-9
  let tsample = (k + 1)*250e-9 - 5e-9
  meas tran bsnow find v(bs) at=$&tsample
  if abs(bsnow/v(vdd)[0] - expect[k]) > 0.5
    let errors = errors + 1
  end
  if k < 7
    let tfrom = tstrobe - 1e-9
    meas tran tres trig v(lat) val=$&half rise=1 td=$&tfrom targ v(bs) val=$&half cross=1 td=$&tfrom
    if tres > worst
      let worst = tres
    end
  end
  let k = k + 1
end
let resolve_ns = worst*1e9
let idd_ua = -1e6*mean(i(vdd))
echo "resolve_ns = $&resolve_ns"
echo "errors = $&errors"
echo "idd_ua = $&idd_ua"
.endc
.end
