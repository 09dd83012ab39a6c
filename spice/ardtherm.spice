* ardtherm analog macro

.subckt ardtherm vdd vss clk rst chop bs
xref vdd vss ibo1 ibo2 vcmi vcmo1 vcmo2 vbe1 vbe2 reference
xclk vdd vss clk p1 p1e p2 p2e clkgen
xlogic vdd vss p1 p1e p2 p2e bs rst chop t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n
+ q1 q1_n q2 q2_n cha cha_n chb chb_n lat swlogic
xint1 vdd vss vbe1 vbe2 vcmi vcmo1 ibo1 x1p x1n
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n q1 q1_n q2 q2_n cha cha_n chb chb_n integrator1

* integrator 1's outputs cross into integrator 2, so its state adds with a positive sign
xint2 vdd vss vbe1 vbe2 vcmi vcmo2 ibo2 x1n x1p x2p x2n
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n q1 q1_n q2 q2_n integrator2

* bs = 1 (VBE packet) when integrator 2's state is negative
xlatch vdd vss lat rst x2n x2p bs latch
.ends ardtherm
