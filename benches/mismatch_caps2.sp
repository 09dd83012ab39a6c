ardtherm capacitor ratios of caps2 from the charge each group moves into its top plate
.include ../build/netlist/caps2.spice

.param drive_sampling=1 drive_dvbe=0 drive_output=0

* top plates and virtual grounds at ac ground, where the closed loop holds them
vtp2 tp2 0 0
vtn2 tn2 0 0
vgp2 vgp2 0 0
vgn2 vgn2 0 0

* bottom plates, one group driven at a time. The integration capacitors share no plate with the
* vbe group, so they are driven with it.
vbsp2 bsp2 0 dc 0 ac {drive_sampling}
vbsn2 bsn2 0 dc 0 ac {drive_sampling}
vbdp2 bdp2 0 dc 0 ac {drive_dvbe}
vbdn2 bdn2 0 dc 0 ac {drive_dvbe}
vbop2 bop2 0 dc 0 ac {drive_output}
vbon2 bon2 0 dc 0 ac {drive_output}
voutp2 outp2 0 dc 0 ac {drive_sampling}
voutn2 outn2 0 dc 0 ac {drive_sampling}

xcaps2 bsp2 bsn2 bdp2 bdn2 bop2 bon2 tp2 tn2 vgp2 vgn2 outp2 outn2 0 caps2

.control
* each analysis starts a new plot, so the capacitances are kept as variables in femtofarads
let scale = 1/(2*pi*1e6*1f)

ac lin 1 1meg 1meg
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
let alpha_2 = ($cd2p_ff/$ci2p_ff + $cd2n_ff/$ci2n_ff)/($cv2p_ff/$ci2p_ff + $cv2n_ff/$ci2n_ff)
let cs_ci_2 = ($cv2p_ff/$ci2p_ff + $cv2n_ff/$ci2n_ff)/2
let co_ci_2 = ($co2p_ff/$ci2p_ff + $co2n_ff/$ci2n_ff)/2
echo "alpha_2 = $&alpha_2"
echo "cs_ci_2 = $&cs_ci_2"
echo "co_ci_2 = $&co_ci_2"

* capacitances per side for the model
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
