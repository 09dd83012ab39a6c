* integrator 2: same ota and cmfb with the chopper held in its straight state

.subckt integrator2 vdd vss vbe1 vbe2 vcmi vcmo ib xp xn outp outn
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n q1 q1_n q2 q2_n
xota vdd vss vgp vgn outp outn ib cmc cmref vdd vss vss vdd ota
xcmfb vdd vss outp outn vcmo cmref cmc q1 q1_n q2 q2_n cmfb
xsw vdd vss vbe1 vbe2 vcmi bsp bsn bdp bdn tp tn vgp vgn outp outn
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n bop bon xp xn q1 q1_n q2 q2_n sw2
xcaps bsp bsn bdp bdn bop bon tp tn vgp vgn outp outn vss caps2
.ends integrator2
