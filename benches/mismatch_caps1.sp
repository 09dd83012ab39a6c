ardtherm capacitor ratios of caps1 from the charge each group moves into its top plate
.include ../build/netlist/caps1.spice

.param drive_sampling=1 drive_dvbe=0

* top plates and virtual grounds at ac ground, where the closed loop holds them
vtp1 tp1 0 0
vtn1 tn1 0 0
vgp1 vgp1 0 0
vgn1 vgn1 0 0

* bottom plates, one group driven at a time. The integration capacitors share no plate with the
* vbe group, so they are driven with it.
vbsp1 bsp1 0 dc 0 ac {drive_sampling}
vbsn1 bsn1 0 dc 0 ac {drive_sampling}
vbdp1 bdp1 0 dc 0 ac {drive_dvbe}
vbdn1 bdn1 0 dc 0 ac {drive_dvbe}
voutp1 outp1 0 dc 0 ac {drive_sampling}
voutn1 outn1 0 dc 0 ac {drive_sampling}

xcaps1 bsp1 bsn1 bdp1 bdn1 tp1 tn1 vgp1 vgn1 outp1 outn1 0 caps1

.control
* each analysis starts a new plot, so the capacitances are kept as variables in femtofarads
let scale = 1/(2*pi*1e6*1f)

ac lin 1 1meg 1meg
let value = mag(i(vtp1))*scale
set cv1p_ff = "$&value"
let value = mag(i(vtn1))*scale
set cv1n_ff = "$&value"
let value = mag(i(vgp1))*scale
set ci1p_ff = "$&value"
let value = mag(i(vgn1))*scale
set ci1n_ff = "$&value"

alterparam drive_sampling=0
alterparam drive_dvbe=1
reset
ac lin 1 1meg 1meg
let scale = 1/(2*pi*1e6*1f)
let value = mag(i(vtp1))*scale
set cd1p_ff = "$&value"
let value = mag(i(vtn1))*scale
set cd1n_ff = "$&value"

* each side's packet lands on its own integration capacitor, so the sides are weighted by 1/ci
let alpha_1 = ($cd1p_ff/$ci1p_ff + $cd1n_ff/$ci1n_ff)/($cv1p_ff/$ci1p_ff + $cv1n_ff/$ci1n_ff)
let cs_ci_1 = ($cv1p_ff/$ci1p_ff + $cv1n_ff/$ci1n_ff)/2
echo "alpha_1 = $&alpha_1"
echo "cs_ci_1 = $&cs_ci_1"

* capacitances per side for the model
echo "cv1p_ff = $cv1p_ff"
echo "cv1n_ff = $cv1n_ff"
echo "cd1p_ff = $cd1p_ff"
echo "cd1n_ff = $cd1n_ff"
echo "ci1p_ff = $ci1p_ff"
echo "ci1n_ff = $ci1n_ff"
.endc
.end
