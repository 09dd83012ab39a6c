* drawn groups of caps1 and caps2, one cap_cmim a group with the group's area
.subckt caps1 bsp bsn bdp bdn tp tn vgp vgn outp outn vss
xvp tp bsp cap_cmim w=5u l=5u m=1
xdp tp bdp cap_cmim w=5u l=60u m=1
xip vgp outn cap_cmim w=5u l=25u m=1
xvn tn bsn cap_cmim w=5u l=5u m=1
xdn tn bdn cap_cmim w=5u l=60u m=1
xin vgn outp cap_cmim w=5u l=25u m=1
.ends caps1
.subckt caps2 bsp bsn bdp bdn bop bon tp tn vgp vgn outp outn vss
xvp tp bsp cap_cmim w=3.5u l=3.5u m=1
xdp tp bdp cap_cmim w=3.5u l=42u m=1
xop tp bop cap_cmim w=3.5u l=7u m=1
xip vgp outn cap_cmim w=3.5u l=17.5u m=1
xvn tn bsn cap_cmim w=3.5u l=3.5u m=1
xdn tn bdn cap_cmim w=3.5u l=42u m=1
xon tn bon cap_cmim w=3.5u l=7u m=1
xin vgn outp cap_cmim w=3.5u l=17.5u m=1
.ends caps2
