ardtherm capacitor ratios of caps1 and caps2 from the charge each group moves into its top plate
.include ../build/netlist/caps1.spice
.include ../build/netlist/caps2.spice

.param drive_sampling=1 drive_dvbe=0 drive_output=0

* top plates and virtual grounds at ac ground, where the closed loop holds them
vtp1 tp1 0 0
vtn1 tn1 0 0
vgp1 vgp1 0 0
vgn1 vgn1 0 0
vtp2 tp2 0 0
vtn2 tn2 0 0
vgp2 vgp2 0 0
vgn2 vgn2 0 0

* bottom plates, one group driven at a time. The integration capacitors share no plate with the
* vbe group, so they are driven with it.
vbsp1 bsp1 0 dc 0 ac {drive_sampling}
vbsn1 bsn1 0 dc 0 ac {drive_sampling}
vbdp1 bdp1 0 dc 0 ac {drive_dvbe}
vbdn1 bdn1 0 dc 0 ac {drive_dvbe}
voutp1 outp1 0 dc 0 ac {drive_sampling}
voutn1 outn1 0 dc 0 ac {drive_sampling}
vbsp2 bsp2 0 dc 0 ac {drive_sampling}
vbsn2 bsn2 0 dc 0 ac {drive_sampling}
vbdp2 bdp2 0 dc 0 ac {drive_dvbe}
vbdn2 bdn2 0 dc 0 ac {drive_dvbe}
vbop2 bop2 0 dc 0 ac {drive_output}
vbon2 bon2 0 dc 0 ac {drive_output}
voutp2 outp2 0 dc 0 ac {drive_sampling}
voutn2 outn2 0 dc 0 ac {drive_sampling}

xcaps1 bsp1 bsn1 bdp1 bdn1 tp1 tn1 vgp1 vgn1 outp1 outn1 0 caps1
xcaps2 bsp2 bsn2 bdp2 bdn2 bop2 bon2 tp2 tn2 vgp2 vgn2 outp2 outn2 0 caps2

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
let value = mag(i(vtp2))*scale
set cv2p_ff = "$&value"
let value = mag(i(vtn2))*scale
set cv2n_ff = "$&value"
let value = mag(i(vgp2))*scale
set ci2p_ff = "$&value"
let value = mag(i(vgn2))*scale
set ci2n_ff = "$&value"

alterparam drive_sampling=0
alterparam drive_dvbe=1
reset
ac lin 1 1meg 1meg
let scale = 1/(2*pi*1e6*1f)
let value = mag(i(vtp1))*scale
set cd1p_ff = "$&value"
let value = mag(i(vtn1))*scale
set cd1n_ff = "$&value"
let value = mag(i(vtp2))*scale
set cd2p_ff = "$&value"
let value = mag(i(vtn2))*scale
set cd2n_ff = "$&value"

alterparam drive_dvbe=0
alterparam drive_output=1
reset
ac lin 1 1meg 1meg
let scale = 1/(2*pi*1e6*1f)
let value = mag(i(vtp2))*scale
set co2p_ff = "$&value"
let value = mag(i(vtn2))*scale
set co2n_ff = "$&value"

* each side's packet lands on its own integration capacitor, so the sides are weighted by 1/ci
let alpha_1 = ($cd1p_ff/$ci1p_ff + $cd1n_ff/$ci1n_ff)/($cv1p_ff/$ci1p_ff + $cv1n_ff/$ci1n_ff)
let cs_ci_1 = ($cv1p_ff/$ci1p_ff + $cv1n_ff/$ci1n_ff)/2
let alpha_2 = ($cd2p_ff/$ci2p_ff + $cd2n_ff/$ci2n_ff)/($cv2p_ff/$ci2p_ff + $cv2n_ff/$ci2n_ff)
let cs_ci_2 = ($cv2p_ff/$ci2p_ff + $cv2n_ff/$ci2n_ff)/2
let co_ci_2 = ($co2p_ff/$ci2p_ff + $co2n_ff/$ci2n_ff)/2
echo "alpha_1 = $&alpha_1"
echo "cs_ci_1 = $&cs_ci_1"
echo "alpha_2 = $&alpha_2"
echo "cs_ci_2 = $&cs_ci_2"
echo "co_ci_2 = $&co_ci_2"

* capacitances per side for the model
echo "cv1p_ff = $cv1p_ff"
echo "cv1n_ff = $cv1n_ff"
echo "cd1p_ff = $cd1p_ff"
echo "cd1n_ff = $cd1n_ff"
echo "ci1p_ff = $ci1p_ff"
echo "ci1n_ff = $ci1n_ff"
echo "cv2p_ff = $cv2p_ff"
echo "cv2n_ff = $cv2n_ff"
echo "cd2p_ff = $cd2p_ff"
echo "cd2n_ff = $cd2n_ff"
echo "co2p_ff = $co2p_ff"
echo "co2n_ff = $co2n_ff"
echo "ci2p_ff = $ci2p_ff"
echo "ci2n_ff = $ci2n_ff"
.endc
.end
