* two-unit toy array with the caps1 port names: 1 VBE unit, 3 dVBE units, 2 integration units a side
.subckt caps1 bsp bsn bdp bdn tp tn vgp vgn outp outn vss
xs1 tp bsp cap_cmim w=5u l=5u m=1
xd1 tp bdp cap_cmim w=5u l=5u m=1
xd2 tp bdp cap_cmim w=5e-6 l=5e-6 m=1
xd3 tp bdp cap_cmim w=5u l=5u
xi1 vgp outn cap_cmim w=5u l=5u m=1
xi2 vgp outn cap_cmim w=5u l=5u m=1
xs2 tn bsn cap_cmim w=5u l=5u m=1
xdummy vss vss cap_cmim w=5u l=5u m=1
xpar tp vss cparasitic C=10f
.ends caps1
