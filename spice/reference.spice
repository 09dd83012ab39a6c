* bias and element-matching front end: the currents, common-mode levels and the two base-emitter voltages

.subckt reference vdd vss swap sela0 sela1 sela2 sela3 sela4 sela5 selb0 selb1 selb2 selb3 selb4 selb5
+ ibo1 ibo2 vcmi vcmo1 vcmo2 vbe1 vbe2
xbias vdd vss ibo1 ibo2 vbp vbpc vcmi vcmo1 vcmo2 bias
xfe vdd vss vbp vbpc swap sela0 sela1 sela2 sela3 sela4 sela5 selb0 selb1 selb2 selb3 selb4 selb5
+ vbe1 vbe2 frontend_matched
.ends reference
