* bias and front end with element matching: the rotation counter steers the units of both BJT groups

.subckt reference_matched vdd vss clk rst chop ibo1 ibo2 vcmi vcmo1 vcmo2 vbe1 vbe2
xbias vdd vss ibo1 ibo2 vbp vbpc vcmi vcmo1 vcmo2 bias
xrot vdd vss clk rst chop a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 rotator
xfe vdd vss vbp vbpc chop a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 vbe1 vbe2 frontend_matched
.ends reference_matched
