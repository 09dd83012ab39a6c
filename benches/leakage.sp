ardtherm front end with and without the switches that hang on vbe1 and vbe2
.include $ROOT/spice/reference.spice

vdd vdd 0 {vdd}

* bare front end, both front ends with unit 0 in group a and swap low
xbare vdd 0 0 vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd bare_ibo1 bare_ibo2 bare_vcmi bare_vcmo1 bare_vcmo2 bare_vbe1 bare_vbe2
+ reference
xbare_load1 bare_ibo1 bare_ibo1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xbare_load2 bare_ibo2 bare_ibo2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* bare front end with 3 nA into vbe1, whose shift scales the loaded one into a net leakage current
xprobe vdd 0 0 vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd probe_ibo1 probe_ibo2 probe_vcmi probe_vcmo1 probe_vcmo2
+ probe_vbe1 probe_vbe2 reference
xprobe_load1 probe_ibo1 probe_ibo1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xprobe_load2 probe_ibo2 probe_ibo2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
iprobe 0 probe_vbe1 dc 3n

* front end with sw1 and sw2 attached, held in the phi1 state (sa, sc and t1 high), where vbe1 faces
* the most open switches
xref vdd 0 0 vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd ibo1 ibo2 vcmi vcmo1 vcmo2 vbe1 vbe2 reference
xload1 ibo1 ibo1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xload2 ibo2 ibo2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xsw1 vdd 0 vbe1 vbe2 vcmi bsp1 bsn1 bdp1 bdn1 tp1 tn1 vcmi vcmi vcmo1 vcmo1
+ hi lo hi lo lo hi hi lo lo hi lo hi sw1
xsw2 vdd 0 vbe1 vbe2 vcmi bsp2 bsn2 bdp2 bdn2 tp2 tn2 vcmi vcmi vcmo2 vcmo2
+ hi lo hi lo lo hi hi lo lo hi lo hi bop bon vcmo1 vcmo1 hi lo lo hi sw2
vhi hi 0 {vdd}
vlo lo 0 0

.control
op
let bare = (v(bare_vbe2) - v(bare_vbe1)) * 1e3
let loaded = (v(vbe2) - v(vbe1)) * 1e3
let shift = (loaded - bare) / bare * 1e6
let vbe1_shift = (v(vbe1) - v(bare_vbe1)) * 1e6
echo "dvbe_bare_mv = $&bare"
echo "dvbe_loaded_mv = $&loaded"
echo "dvbe_shift_ppm = $&shift"
let vbe1_leakage = 3 * (v(vbe1) - v(bare_vbe1)) / (v(probe_vbe1) - v(bare_vbe1))
echo "vbe1_shift_uv = $&vbe1_shift"
echo "vbe1_leakage_na = $&vbe1_leakage"
.endc
.end
