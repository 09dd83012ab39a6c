* bias and front end: the currents, common-mode levels and the two base-emitter voltages

.subckt reference vdd vss ibo1 ibo2 vcmi vcmo1 vcmo2 vbe1 vbe2
xbias vdd vss ibo1 ibo2 vbp vbpc vcmi vcmo1 vcmo2 bias
xfe vdd vss vbp vbpc vbe1 vbe2 frontend
.ends reference
