* ardtherm analog macro

.subckt ardtherm vdd vss clk rst chop swap sela0 sela1 sela2 sela3 sela4 sela5
+ selb0 selb1 selb2 selb3 selb4 selb5 bs phi1e
xref vdd vss swap sela0 sela1 sela2 sela3 sela4 sela5 selb0 selb1 selb2 selb3 selb4 selb5
+ ibo1 ibo2 vcmi vcmo1 vcmo2 vbe1 vbe2 reference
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

* phi1e buffer for the rotation register
* minimum devices, about 1 fF on p1e against its own 30 fF, so the top-plate switches keep their edges
xpb1n p1e_n p1e vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpb1p p1e_n p1e vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* as clkgen's phase drivers, edges well under 1 ns into the port's wire
xpb2n phi1e p1e_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpb2p phi1e p1e_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends ardtherm
