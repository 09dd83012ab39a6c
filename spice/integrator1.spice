* integrator 1: chopped ota, switched-capacitor cmfb, switches and the common-centroid array

.subckt integrator1 vdd vss vbe1 vbe2 vcmi vcmo ib outp outn
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n q1 q1_n q2 q2_n cha cha_n chb chb_n
xota vdd vss vgp vgn outp outn ib cmc cmref cha cha_n chb chb_n ota
xcmfb vdd vss outp outn vcmo cmref cmc q1 q1_n q2 q2_n cmfb
xsw vdd vss vbe1 vbe2 vcmi bsp bsn bdp bdn tp tn vgp vgn outp outn
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n sw1
xcaps bsp bsn bdp bdn tp tn vgp vgn outp outn vss caps1
.ends integrator1
