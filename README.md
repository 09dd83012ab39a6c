# ardtherm

ardtherm is a temperature-sensor macro for an image-sensor chip on IHP SG13G2 (1.2 V sg13_lv MOS,
npn13G2, cap_cmim). Two diode-connected npn13G2 transistors, biased at one and five 4 uA units, give
VBE1 and dVBE = VBE2 - VBE1. A second-order charge-balancing delta-sigma modulator integrates either a
VBE packet or an opposite alpha dVBE packet in every 250 ns clock, as its own bitstream selects, so the
bitstream mean is

    mu = alpha dVBE / (VBE1 + alpha dVBE)

with alpha = 12, the ratio of the dVBE to the VBE sampling capacitors. The OTA of the first integrator
is chopped inside, and the conversion controller inverts the chopper halfway through every conversion,
so the OTA offset cancels within the conversion. Temperature follows from X = 1/mu - 1 through a fixed
polynomial fitted at the typical corner (`model/temperature_fit.json`, made by `make fit`). One
conversion of 2048 clocks takes 512 us at 4 MHz.

```
                 vbp, vbpc            vbe1, vbe2
  +------+     ------------> +----------+ ----------+--------------------------+
  | bias |                   | frontend |           |                          |
  +------+                   +----------+           v                          v
     |  ibo1, vcmi, vcmo1           +----------------------------+  +----------------------------+
     +----------------------------> | integrator1                |  | integrator2                |
     |  ibo2, vcmi, vcmo2           | ota (chopped), cmfb,       |->| ota, cmfb, sw2, caps2      |
     +----------------------------------------------------------->  |                            |
                                    | sw1, caps1                 |  |                            |
  clk   +--------+ p1 p1e p2 p2e  +---------+  switch drives      +----------------------------+
  ----->| clkgen |--------------->| swlogic |-----> both integrators            |
        +--------+                +---------+  cha/chb -> ota of integrator 1  v
  rst, chop ---------------------> ^   ^  lat                          +-------+
                                   |   +------------------------------>| latch |---> bs
                                   +---------------------------------- +-------+
```

| Cell | View | Contents |
|---|---|---|
| bias | xschem | Beta multiplier (rppd), start-up injector gated by a node that the running core pulls low, sinks of 10 uA for ota1 and 8 uA for ota2, front-end gate biases, vcmi/vcmo1/vcmo2 ladder with decoupling |
| frontend_matched | xschem | Six cascoded PMOS unit sources of 4 uA, each steered by its cascodes to one of two groups of four npn13G2; ardtherm_ctrl drives swap and the twelve cascode selects |
| ota | xschem, drawn | Folded cascode with PMOS input pair, gain-boosted NMOS cascodes, choppers at the input, the folding nodes, the boosters and the PMOS load |
| cmfb | xschem, drawn | Switched-capacitor common-mode feedback |
| sw1, sw2 | xschem (sw1 drawn) | Bottom-plate, top-plate and reset switches; sw2 also samples integrator 1 |
| caps1, caps2 | xschem (caps1 drawn) | Unit cap_cmim arrays (5 um and 3.5 um units) with dummies; four dummies of caps2 load ota2's outputs |
| latch | xschem | StrongARM latch with SR output latch |
| clkgen | xschem | Non-overlapping phases with early copies |
| swlogic | xschem | Switch drives gated by bs and rst, break-before-make chopper drives |
| reference, integrator1, integrator2, ardtherm | SPICE | Levels above the leaf cells (`spice/`); ardtherm buffers p1e onto its phi1e port |
| ardtherm_ctrl | SystemVerilog | Conversion controller (`rtl/`), routed by OpenROAD-flow-scripts (`flow/`) |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| clk | input | 4 MHz clock, 50 % duty; phi1 follows the high half |
| rst | input | High holds both integrators reset and bs low |
| chop | input | Chopper state of integrator 1's OTA |
| swap | input | Which BJT group takes the 1x unit: group A while low |
| sela0 to sela5, selb0 to selb5 | input | Cascode selects of the six front-end units, to group A or group B |
| bs | output | Bitstream, decided at the start of phi1, valid from 20 ns after the rising clock edge |
| phi1e | output | Buffered copy of the early phase 1, the clock of ardtherm_ctrl's rotation register |

ardtherm_ctrl takes a start on its rising edge, holds rst for two clocks and counts the ones of bs over
N = 256 * 2^len clocks (2048 in use, 32768 for the trim), with chop inverted after N/2. Its
rotation register steps the 1x unit on the rising edge of phi1e after every cycle whose bit took the
dVBE packet, and toggles swap each time the unit wraps from 5 to 0. Its ports, the
timing and the reading of a count as temperature, with the one-point trim, are given in
[doc/datasheet.rst](doc/datasheet.rst).

## Error model

`model/` is the modulator's error model in Python (numpy, scipy). `model/loop.py` holds the loop:
both sides of each integrator with their own capacitors, the OTA's DC gain over the output swing and
the parasitics of the summing node (charge conservation per side), OTA 1's offset in each chop state,
the front end's VBE1 and VBE2 in each of its twelve steering states on the controller's
element-matching schedule (the 1x unit steps after every dVBE packet, the groups swap at every wrap),
the residue of the kicks that the capacitors and their bottom-plate parasitics give VBE1 and VBE2 at
each phase edge, and a seeded noise increment per cycle (kT/C and the .noise estimate of integrator 1).
`model/temperature.py` turns counts into temperature, finds the trim and takes the worst error and the
resolution.

The model bench (`benches/model.py`, cells bias, frontend, frontend_matched, ota, cmfb, sw1, sw2,
caps1, caps2) runs its block runs (`benches/blocks.py`) through signoff at every corner and mismatch
sample: the front end with sw1 and sw2 attached over -20 C to 110 C in every steering state, its
output impedance, the capacitor groups of caps1 and caps2 per side, the OTA gain over the swing, OTA 1's
offset in both chop states and the noise of integrator 1 from .noise. It finds the trim from one
32768-clock conversion at 30 C and reads 2048-clock and 512-clock conversions from -20 C to 110 C in
0.1 C steps. One run takes 16 to 24 s of CPU. The sensor bench's mu_diff runs the same model with
its own block runs at the sensor's corner and temperature, on the front end in each of its twelve states on
the controller's schedule and its own skewed copy of OTA 1, without noise.

The noise is an estimate from .noise of integrator 1 held in phi2, with VBE1 and VBE2 from ideal sources at
the front end's levels, because ngspice has no periodic noise analysis and its devices
are silent in a transient.

## Layout of integrator 1

The core of integrator 1 (ota, cmfb, sw1 and caps1) is drawn in Magic by one short Tcl script a cell
(`layout/*.tcl`, with the small wiring procedures that caps1, cmfb and sw1 share in `layout/lib/wiring.tcl`, run by `make layout` into build/layout), from the kit's own device generators with
plain painted wiring. Every bench of the macro simulates the extracted netlists of these four cells
(capacitance only), and integrator 2 uses the same drawn ota and cmfb. The schematics of the drawn
cells carry no estimated wire loads.

![Drawn core of integrator 1](doc/integrator1_layout.png)

The picture is made by `make layout-plot` (layout/render.py, KLayout) from the GDS that Magic writes of
each cell; from left to right ota, cmfb, sw1 and caps1.

| Cell | Area (um2) | Matching |
|---|---|---|
| ota | 12474 | Input pair ABBA in two-finger units with end dummies in its own NWell tied to the tail; sinks and loads ABBA; cascodes and chopper quartets mirrored about the centre line; every differential pair on mirror-image tracks |
| cmfb | 1226 | Sampling capacitors common-centroid (CSN1 CSP1 CRP, CRN CSP2 CSN2), refresh pair mirrored, eight transmission gates below |
| sw1 | 1079 | P-side switches the mirror of the N side, vbe1 and vbe2 on 1 um tracks |
| caps1 | 7664 | 6 x 6 common-centroid core of 5 um units in one ring of 28 dummies, N the point mirror of P, dVBE units in a checkerboard centred on the array, top plates on shielded TopMetal1 tracks |

The areas come from `signoff run signoff/integrator1.toml` in the CI run of c127cb7, which also found zero DRC
errors in the kit's KLayout deck and an LVS match (Magic and netgen) for all four cells. That
configuration (kind analog) holds one row of its own on the drawn caps1 alone: alpha_1_drawn, alpha of
the extracted array without mismatch within 0.1 % of 12 (12.001 at every corner), because the wiring
of the array adds to the sampling capacitors.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| injector_gate_on_vdd (signoff/ardtherm.toml) | The start-up injector's gate drawn on vdd instead of the node that the running core pulls low | bias_startup_off: the injector passes 620 to 2370 nA over the three corners against 1 nA |
| caps1_unit_in_wrong_array (signoff/integrator1.toml) | One integration unit of the P array of caps1 drawn as a VBE sampling unit | alpha_1_drawn: 7.72 against 11.988 to 12.012 |
| caps1_dvbe_unit_open (signoff/ardtherm.toml) | The bottom plate of one dVBE unit of caps1's P side left unconnected, in the schematic and the layout alike, so LVS matches | temp_error_typical: the model reads 4.73 C at tt against 2.0 (alpha 11.5) |
| chop_one_clock_late (signoff/ardtherm.toml) | chop compared with the count before its increment, so it inverts one clock late | controller_bench: 61 failures against 0 |
| rotation_steps_on_vbe_packets (signoff/ardtherm.toml) | the rotation register steps after VBE packets (bs = 1) instead of dVBE packets | controller_bench: 565986 failures against 0 |

Each fault is a patch in tests/faults that `signoff run` applies to a copy of the project. The figures
of the two controller faults are those of the controller bench on a patched copy; the others are those
of the CI run of 9f80229.

## Results

The figures below come from the CI run of 7d45e78: `.ci/run` on a clean clone with an empty HOME, on an
8-core machine with nothing else running, under GNU time. The drawn ota, cmfb, sw1 and caps1 are
simulated as their extracted layout (capacitance only) in every bench, and the other cells as
schematics. That run exited 0 with SIGNOFF PASS for signoff/integrator1.toml and SIGNOFF OPEN for
signoff/ardtherm.toml (47 of 48 spec items met; the one open item is alpha_1, which stands in
signoff/pending), in 61.5 minutes and 20 629 s of CPU (user and system time of .ci/run and all it
started); pytest passed 101 cases and the faults check caught 4 of 4. The CI run of 6a82ef9 gave the
same figures for every row in 68.7 minutes and 23 698 s of CPU. Every run of every bench at every
corner gave its figures, the OTA decks at slow_cold included, which the CI run of dc9542f had lost
(doc/design_notes.rst, OTA decks lost their operating point at slow_cold in the second chop state).
Rows with samples ran 8 fixed-seed mismatch samples at tt, and the model rows 8 samples at each corner;
the table gives their range.

The CI run of eafe590, on a clean clone with an empty HOME on the same 8-core machine under GNU time,
holds the error-budget rows, the injection bench and the packet fit as well. It exited 0 in 56.3
minutes and 20 293 s of CPU (20 158 s user, 135 s system), with SIGNOFF PASS for integrator1 and
SIGNOFF OPEN for ardtherm: 56 of 62 spec items met, and the 6 open ones (alpha_1, packet_vbe_model,
packet_dvbe_model, budget_capacitors, budget_quantization, injection_residual_sigma) in
signoff/pending. pytest passed 148 cases and the faults check caught 4 of 4. Its five sensor runs took
3164, 3105 and 3055 s of CPU (tt at -20, 27 and 110 C), 3090 s (slow_cold) and 2972 s (fast_hot),
15 387 s in all with 449 PSP instances each; the 27 model runs 18 to 25 s each (567 s in all) and the
8 injection samples 164 to 182 s each (1372 s in all).

| Row | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| temp_error: worst error after the trim, -20 to 110 C, 8 samples (C, model) | 0.36 to 0.54 | 0.34 to 0.61 | 0.38 to 0.63 | at most 2.0 (stretch 1.0) |
| temp_error_typical: the same, die without mismatch (C, model) | 0.33 | | | at most 2.0 (own row) |
| resolution: one 2048-clock conversion (C rms, model) | 0.125 | 0.124 | 0.125 | at most 0.2 |
| resolution_128us_stretch: one 512-clock conversion (C rms, model) | 0.478 | 0.479 | 0.479 | stretch, at most 0.5 |
| frontend_residue: X through the loop on the controller's schedule against the twelve states' mean, 8 samples (%, model) | -0.057 to 0.018 | -0.057 to 0.020 | -0.057 to 0.018 | -0.1 to 0.1 (own row) |
| supply_current: mean supply current of the running modulator (uA) | 172.4 | | | at most 400 |
| ota1_gain: OTA 1 DC gain (dB, extracted layout) | 68.09 | 68.38 | 64.41 | at least 55 |
| ota1_pm: OTA 1 phase margin, worst of phi1, both phi2 packets and both chop states (deg, extracted layout) | 65.33 | 67.43 | 65.03 | at least 60 |
| ota1_cm_pm: OTA 1 common-mode phase margin (deg, extracted layout) | 84.22 | 82.97 | 84.29 | at least 45 |
| ota2_pm: OTA 2 phase margin (deg, extracted ota and cmfb, caps2 and sw2 schematic) | 66.60 | 67.04 | 67.04 | at least 60 |
| ota2_cm_pm: OTA 2 common-mode phase margin (deg) | 82.30 | 81.41 | 82.17 | at least 45 |
| ota1_gain_swing: OTA 1 gain at +-0.40 V differential (dB) | 67.05 | 67.19 | 62.03 | at least 40 (own row) |
| ota2_gain_swing: OTA 2 gain at +-0.40 V differential (dB) | 66.87 | 66.39 | 58.51 | at least 40 (own row) |
| bias_startup: bias start-up after a 10 us ramp (us, schematic) | 0.50 | 1.78 | 0.66 | at most 20 |
| bias_startup_zero: start-up from a supply step (us, schematic) | 2.98 | 4.21 | 2.18 | at most 20 (own row) |
| bias_startup_off: injector current once settled (nA, schematic) | 1.4e-7 | 1.3e-10 | 7.0e-5 | at most 1 (own row) |
| packet_vbe_step: VBE packet step over 2 VBE1 Cs/Ci | 0.9860 | 0.9871 | 0.9837 | 0.95 to 1.05 (own row) |
| packet_dvbe_step: dVBE packet step over -2 alpha dVBE Cs/Ci | 0.9856 | 0.9873 | 0.9830 | 0.95 to 1.05 (own row) |
| packet_dvbe_rotation_step: dVBE packet followed by a unit step, against the selects held (% of dVBE) | 0.0010 | 0.0023 | 0.0011 | -0.05 to 0.05 (own row) |
| packet_dvbe_wrap: dVBE packet followed by a wrap with swap, against the selects held (% of dVBE) | 0.0019 | 0.0041 | 0.0019 | -0.05 to 0.05 (own row) |
| frontend_settle_vbe1: VBE1 settled into the real switches and clocks (ns, schematic) | 75.6 | 95.8 | 58.4 | at most 100 (own row) |
| frontend_settle_vbe2 (ns, schematic) | 69.0 | 69.4 | 50.3 | at most 100 (own row) |
| frontend_settling_margin: to the sampling edge (ns, schematic) | 49.6 | 29.5 | 66.7 | at least 0 (own row) |
| function: mu_error, each corner at its temperature | 0.0012 | 0.0022 | 0.0032 | at most 0.015 |
| model_agreement: mu_diff | 0 | 0 | 0.003906 | at most 0.015 |
| controller_bench: failures of the self-checking Icarus bench | 0 | | | at most 0 |
| controller_reset: unknown outputs in the reset test | 0 | | | at most 0 |
| flow_setup_slack: routed ardtherm_ctrl, slow corner, 5 % derate (ns) | 3.685 | | | at least 0 |
| flow_hold_slack: fast corner, 5 % derate (ns) | 0.1005 | | | at least 0 |
| flow_violations: routing violations | 0 | | | at most 0 |

At tt and -20 C and 110 C, function_tt gave mu_error 0.0015 and 0.0001 (limit 0.010), and
frontend_settling gave 81.9 and 73.7 ns for VBE1, 77.6 and 56.8 ns for VBE2, with 43.3 and 51.5 ns of
margin to the sampling edge. The setup slack of the routed controller is set by the 5 ns within which
swap and the selects must follow phi1e. The flow reported 30.25 uW and a core of 19008 um2.

| Mismatch row (8 samples at tt) | Least | Greatest | Limit |
|---|---|---|---|
| bias_startup_mismatch (us) | 0 | 0.68 | at most 20 |
| bias_startup_zero_mismatch (us) | 2.79 | 3.04 | at most 20 |
| ota1_offset: OTA 1 input offset, chopper held (mV, extracted layout) | -3.28 | 2.86 | -6 to 6 |
| ota1_residual: OTA 1 offset after chopping (mV, extracted layout; sigma 0.018) | -0.026 | 0.029 | sigma at most 0.11 |
| latch_offset (mV) | -12.34 | 15.86 | -30 to 30 |
| latch_resolve_offset (ns) | 0.77 | 0.81 | at most 60 |
| alpha_1 (extracted layout) | **11.977** | **12.028** | 11.988 to 12.012, missed on 4 samples (signoff/pending) |
| cs_ci_1 (extracted layout) | 0.1987 | 0.1993 | 0.17 to 0.23 |
| alpha_2 | 11.976 | 12.039 | 10.2 to 13.8 |
| cs_ci_2 | 0.1995 | 0.2004 | 0.17 to 0.23 |
| phases_nonoverlap (ns) | 4.28 | 4.48 | at least 2 |
| phases_early (ns) | 3.93 | 4.10 | at least 0.3 |
| chop_break_before_make (ns) | 0.487 | 0.525 | at least 0.3 |
| frontend_ratio_error: dVBE after element matching (%, schematic) | -0.022 | 0.021 | -0.1 to 0.1 (own row) |
| frontend_vbe1_spread: VBE1 over the six 1x units (mV, schematic) | 0.21 | 0.47 | at most 0.57 (own row) |

signoff notes for the frontend_mismatch bench that an operating point converged only by ngspice's
fallback. Every step of its sweep moves the twelve cascode gates by the full supply, and the PSP
devices have no voltage limiting, so Newton's iteration exceeds the 50 iterations of a sweep point and
gmin stepping takes over. It ends on the same operating point (doc/design_notes.rst, fallback to gmin
stepping in the mismatch sweep). The packet bench, which signoff also noted at slow_cold in the CI run of
6a82ef9, took its operating point at zero supply with the selects, rst and bs already at 1.08 V; its
sources now rise with the supply (doc/design_notes.rst, packet bench operating point by the transient
fallback at slow_cold), and the CI run of 7d45e78 noted no fallback in it at any corner.

The whole-circuit figures come from the sensor bench in the same run: the whole circuit with the drawn
core extracted, the element-matching front end steered by ardtherm_ctrl in the loop, and the first OTA
skewed by about 15 mV of input offset. The bench simulates the extracted OTA and sw1 with their
parallel fingers merged, so each run holds 449 PSP instances. mu_ref balances the charge of the cycles
actually run, from each cycle's sampled VBE1 and VBE2 and its bit. mu_static is mu from the mean of the
front end's twelve states at the same corner and temperature. mu_model is the error model's count over
the same 256 clocks on the controller's schedule, with its parameters from the sensor bench's own block
runs, and temp_c reads mu through T(X) without trim. cpu_s is the CPU time of each sensor run, with all
five side by side.

| Run | count | mu | mu_ref | mu_static | mu_error | mu_model | mu_diff | temp_c | idd_ua | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -20 C | 95 | 0.3711 | 0.3696 | 0.3696 | 0.0015 | 0.3711 | 0 | -18.9 | 145.0 | 3403 |
| tt, 27 C | 111 | 0.4336 | 0.4324 | 0.4323 | 0.0012 | 0.4336 | 0 | 28.0 | 172.4 | 3389 |
| tt, 110 C | 138 | 0.5391 | 0.5392 | 0.5391 | 0.0001 | 0.5391 | 0 | 110.0 | 235.3 | 3359 |
| slow_cold | 95 | 0.3711 | 0.3689 | 0.3689 | 0.0022 | 0.3711 | 0 | -18.9 | 114.8 | 3374 |
| fast_hot | 139 | 0.5430 | 0.5398 | 0.5397 | 0.0032 | 0.5391 | 0.003906 | 113.1 | 295.5 | 3256 |

The model rows printed 12 to 17 s of CPU a run, the flow 330 s and the controller bench a few
seconds. Each sensor run printed 449 PSP instances and took 3256 to 3403 s of CPU, five side by side,
against 5090 to 5240 s in the CI run of 9f80229 with 524 PSP instances and the first-cut front end, so
the five runs are 16 782 of the 20 629 s of .ci/run (3663 to 3871 s each, 19 003 of 23 698 s, in
the CI run of 6a82ef9 with the same deck). That is well over the 2000 s a sensor run and
the 12 000 s in all that CI on a machine of 2 cores needs to end within 100 minutes, and
signoff/pending keeps the run-time target with its attempts (doc/design_notes.rst, sensor run CPU).

### Error budget

Each entry of the error budget has a row of its own. The model bench turns one error source on at a
time in an otherwise ideal loop, reads the loop by its balance (the bitstream mean with integrator 1's
end state added back, so that the count's quantization does not hide the small entries) and takes it
against the ideal loop, each with its own trim at 30 C; the quantization entry is the 2048-clock count
against that balance. The figures come from `signoff sim signoff/ardtherm.toml model` at tt (the die
without mismatch and 8 samples, on e67f960) and at slow_cold and fast_hot (the dies without mismatch
and 8 samples each, on 87fb7c2). One model run took 23 to 41 s of CPU.

| Entry (C after the trim, model) | tt, die | tt, 8 samples | slow_cold, die | slow_cold, 8 samples | fast_hot, die | fast_hot, 8 samples | Budget |
|---|---|---|---|---|---|---|---|
| curvature and process residue | 0.025 | 0.025 to 0.186 | 0.076 | 0.041 to 0.197 | 0.092 | 0.030 to 0.256 | 0.5 |
| ratio errors after element matching | 0.000 | 0.019 to 0.082 | 0.000 | 0.019 to 0.080 | 0.000 | 0.020 to 0.080 | 0.2 |
| capacitor mismatch | 0.004 | 0.011 to **0.232** | 0.004 | 0.010 to **0.232** | 0.005 | 0.011 to **0.232** | 0.1 |
| OTA 1 offset after chopping, from its block run | 0.000 | 0.008 to 0.081 | 0.000 | 0.001 to 0.084 | 0.000 | 0.007 to 0.134 | 0.55 |
| finite gain and settling | 0.003 | 0.002 to 0.005 | 0.004 | 0.002 to 0.005 | 0.008 | 0.005 to 0.013 | 0.2 |
| the trim's quantization and noise | 0.030 | 0.002 to 0.036 | 0.008 | 0.001 to 0.036 | 0.007 | 0.002 to 0.027 | 0.05 |
| quantization of the reading | 0.276 | 0.273 to **0.295** | **0.284** | 0.275 to **0.301** | 0.276 | 0.264 to **0.295** | 0.28 |
| sum of the above | 0.338 | 0.414 to 0.734 | 0.375 | 0.451 to 0.763 | 0.388 | 0.416 to 0.841 | 1.88 |

Capacitor mismatch follows alpha_1 (below) on the same 4 samples, and the quantization of a plain
2048-clock count reaches 0.77 counts, 0.30 C, against the 0.28 C booked; both stand in
signoff/pending. The leakage entry is the leakage bench's: 0.674 nA into VBE1 at fast_hot against 3 nA
(`signoff sim signoff/ardtherm.toml leakage --corner fast_hot` on e67f960).

The offset entry holds the OTA's own offset after chopping. Charge injection outside the choppers is
measured by the injection bench: integrator 1 (the drawn ota, cmfb, sw1 and caps1 extracted) clocked
by clkgen and swlogic with integrator 2's cells on the same drives, VBE1 and VBE2 at one level and bs
low so that no packet moves charge, chop low, high and low for 4, 8 and 4 cycles. Its drift per cycle
after chopping, referred to the OTA input through the drawn Ci/Ct of 5/13, and the error that this
residual alone gives through the model, from `signoff sim signoff/ardtherm.toml injection --corner tt
--samples 8` on 0bb2834 (218 to 241 s of CPU a sample):

| Die at tt | Drift, chop low (uV a cycle) | Drift, chop high (uV a cycle) | Residual at the OTA input (mV) | Error through the model (C) |
|---|---|---|---|---|
| without mismatch | 71.4 | 82.7 | 0.030 | 0.10 |
| sample 1 | 2498.6 | -1540.0 | 0.184 | 0.45 |
| sample 2 | 945.3 | -1774.0 | -0.159 | 0.37 |
| sample 3 | -2589.9 | 2805.3 | 0.041 | 0.13 |
| sample 4 | 584.6 | -831.5 | -0.048 | 0.13 |
| sample 5 | -5103.2 | 4885.3 | -0.042 | 0.09 |
| sample 6 | -7678.8 | 7931.5 | 0.049 | 0.10 |
| sample 7 | 812.9 | -1620.3 | -0.155 | 0.34 |
| sample 8 | -13543.1 | 13892.6 | 0.067 | 0.16 |

Every sample holds injection_residual (within 0.22 mV), but the sigma over the 8 samples is 0.117 mV
against the 0.11 mV of injection_residual_sigma, so two sigma exceeds the 0.22 mV booked by about 6 %.
System-level chopping, which would cancel it, is not built (signoff/pending, doc/design_review.rst
finding 31).

alpha_1 stays open after three attempts on the schematic of caps1 (doc/design_notes.rst, Capacitor
ratio of integrator 1): 7 um units left 3 of 8 samples outside, and arrays of 4 and 16 times the VBE
area met the row (11.996 to 12.005 at best) but slow the OTA's settling to 145 and 479 ns and the
front end's beyond the sampling edge. Rotating the VBE role over the units of each side is the planned
fix and is not built.

### Packets against the model

The sensor bench reads integrator 1's differential state where integrator 2 samples it, at the fall
of p1e, and fits its increments over the conversion (model/packets.py) against bs, the chop state and
the state: the VBE and dVBE packets (each the mean of both chop states), the offset of each chop state,
the part of the packets that follows the chop state and the leak of the finite gain. The mean of the
two offsets is taken from the model, because bs and chop cannot tell it from a shift of both packets.
The model's packets are those of the same cycles, bits and front-end states. The figures come from
`signoff sim signoff/ardtherm.toml sensor` at tt (with its runs at -20 C and 110 C), slow_cold and
fast_hot, all with the sensor deck of caf1379. The slow_cold and fast_hot runs (on 87fb7c2) printed
them themselves, in 4633 and 4461 s of CPU with other runs beside them. The three tt runs were started
before the fit entered the bench and were read afterwards, from the waveforms they saved, by the same
fit of caf1379. packet_vbe_model and packet_dvbe_model hold each difference within 150 uV, and
packet_chop_offsets holds the difference of the two chop offsets within a factor of two of the model's.

| Run | VBE packet (mV) | model (mV) | difference (uV) | dVBE packet (mV) | model (mV) | difference (uV) | chop offsets (mV) | model's (mV) | difference over the model's | chop-dependent part (uV) | leak, fit and model (ppm) | rms left (uV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -20 C | 291.284 | 291.494 | **-210** | -169.975 | -170.885 | **910** | -40.59, +40.59 | -38.42, +38.42 | 1.057 | -1292 | -963, -951 | 6.8 |
| tt, 27 C | 267.979 | 268.119 | -140 | -203.108 | -204.190 | **1082** | -47.34, +47.34 | -45.01, +45.01 | 1.052 | -1312 | -1150, -1149 | 8.1 |
| tt, 110 C | 225.716 | 225.756 | -40 | -262.634 | -264.088 | **1454** | -62.26, +62.26 | -59.52, +59.52 | 1.046 | -1347 | -1950, -1906 | 35.8 |
| slow_cold | 292.198 | 292.430 | **-233** | -170.089 | -170.908 | **819** | -38.17, +38.17 | -36.25, +36.25 | 1.053 | -1178 | -1132, -1100 | 9.0 |
| fast_hot | 225.171 | 225.144 | 27 | -262.319 | -263.992 | **1673** | -67.77, +67.77 | -64.51, +64.51 | 1.051 | -1491 | -1789, -1763 | 24.9 |

The fit leaves 7 to 36 uV rms a cycle, and its leak is the model's within 3 %. The VBE packet agrees
within 0.08 %, but the dVBE packet of the transistors is 0.48 to 0.63 % smaller than the model's at
every corner, which puts the transistors' X about 0.5 % above the model's. The bench's skew of OTA 1 makes the packets depend on the chop state, and the
charge on the integration capacitors steps at the start of every phi1, neither of which the model
holds; the cause is open (signoff/pending, doc/design_review.rst finding 32).

### Crossings

Each block's shortest bench ran once at the crossings of the specification's ranges, with the drawn
ota, cmfb, sw1 and caps1 as extracted layout and the other cells as schematics, by `make crossings`:
one `signoff sim crossings/crossings.toml` over eight benches a crossing (the configuration adds these
corners to the sign-off configuration), because signoff leaves no value of a row that one of its runs
could not measure. doc/crossings.rst holds each row's worst value and status at each crossing, from
the tables that the runs left, and the table below the same figures. The run of 2026-12-25
(`python3 benches/crossings.py 8` on the circuits of 23980b4, 4699 s of CPU in 39.1 minutes
on 8 cores) gave the figures of the run on 36d53ca (`python3 benches/crossings.py 3`, 7222 s of CPU on
3 cores) and met every row at every crossing but two. VBE1 and VBE2 settle 0.1 ns and 2.4 ns
past the 100 ns target at ss_low_hot and ss_wcs_hbt_bcs_passives, with the margin to the sampling
edge still positive, and the OTA decks find no operating point at ss_wcs_hbt_bcs_passives
(signoff/pending, doc/design_notes.rst).

| Crossing | Process, supply, temperature, passives, HBT |
|---|---|
| ss_low_hot | ss, 1.08 V, 110 C, wcs, wcs |
| ff_low_hot | ff, 1.08 V, 110 C, bcs, bcs |
| ff_low_cold | ff, 1.08 V, -20 C, bcs, bcs |
| ss_wcs_hbt_bcs_passives | ss, 1.08 V, -20 C, bcs, wcs |
| ff_bcs_hbt_wcs_passives | ff, 1.32 V, 110 C, wcs, bcs |

| Figure | ss_low_hot | ff_low_hot | ff_low_cold | ss_wcs_hbt_bcs_passives | ff_bcs_hbt_wcs_passives | Limit |
|---|---|---|---|---|---|---|
| Bias start-up after the ramp (us) | 0.42 | 0 | 0.10 | 0.76 | 0.64 | at most 20 |
| Bias start-up from a supply step (us) | 3.42 | 2.54 | 2.97 | 3.24 | 2.65 | at most 20 (own row) |
| Injector current once settled (nA) | 2.9e-6 | 6.1e-5 | 1.9e-8 | 3.0e-11 | 3.4e-4 | at most 1 (own row) |
| OTA 1 DC gain (dB) | 62.0 | 60.6 | 68.1 | no operating point | 65.6 | at least 55 |
| OTA 1 phase margin (deg) | 66.0 | 65.4 | 64.9 | no operating point | 66.9 | at least 60 |
| OTA 1 common-mode phase margin (deg) | 84.3 | 85.1 | 84.9 | no operating point | 83.5 | at least 45 |
| OTA 1 gain at the ends of the swing (dB) | 55.8 | 47.1 | 66.7 | no operating point | 64.2 | at least 40 (own row) |
| OTA 2 phase margin (deg) | 66.7 | 67.2 | 66.1 | no operating point | 69.1 | at least 60 |
| OTA 2 common-mode phase margin (deg) | 82.2 | 82.7 | 82.8 | no operating point | 81.7 | at least 45 |
| OTA 2 gain at the ends of the swing (dB) | 45.7 | 46.1 | 66.6 | no operating point | 62.0 | at least 40 (own row) |
| VBE packet step ratio | 0.985 | 0.982 | 0.985 | 0.984 | 0.987 | 0.95 to 1.05 (own row) |
| dVBE packet step ratio | 0.985 | 0.982 | 0.985 | 0.985 | 0.986 | 0.95 to 1.05 (own row) |
| dVBE packet followed by a unit step (% of dVBE) | 0.0008 | 0.0011 | 0.0017 | 0.0046 | 0.0008 | -0.05 to 0.05 (own row) |
| dVBE packet followed by a wrap (% of dVBE) | 0.0011 | 0.0019 | 0.0029 | 0.0093 | 0.0008 | -0.05 to 0.05 (own row) |
| VBE1 settled into the real switches and clocks (ns) | 100.1 | 62.8 | 82.5 | 96.1 | 71.8 | at most 100 (own row) |
| VBE2 settled (ns) | 70.7 | 61.3 | 83.7 | 102.4 | 49.3 | at most 100 (own row) |
| Front-end settling margin to the sampling edge (ns) | 25.2 | 62.4 | 41.5 | 22.9 | 53.4 | at least 0 (own row) |

The rows of mismatch_phases (non-overlap, early copies, chopper break-before-make) are judged over
mismatch samples, which the crossings runs do not take, so doc/crossings.rst has none of them. The
bench without samples printed a non-overlap of 4.22 to 6.74 ns (at least 2), early copies 3.91 to
6.23 ns ahead (at least 0.3) and a chopper break-before-make of 0.468 to 0.793 ns (at least 0.3) over
the five crossings in the run on 36d53ca.

The OTA 2 misses of the earlier crossings run on the schematics (35.5 dB at the ends of the swing at
ss_low_hot, 59.8 deg at ff_low_cold) and the operating point that both OTA decks lost at
ss_wcs_hbt_bcs_passives were mended by integrator 2's output load in caps2 and its 8 uA sink in the
bias cell (doc/design_notes.rst, OTA), and the crossings run of f8b9c6d had both OTAs' figures there.
With the element-matching front end the runs on 36d53ca and 23980b4 lost that operating point again
(crossings_ota_operating_point in signoff/pending).

The front end with element matching (cells/frontend_matched.sch) is the macro's front end.
ardtherm_ctrl drives its swap and cascode selects from a register clocked by the macro's phi1e. Its
rows are the ratio error after matching and the spread of VBE1 per mismatch sample
(frontend_mismatch), the settling of VBE1 and VBE2 into the real switches, capacitors, clkgen and
swlogic (frontend_settling), the dVBE packet against a resteer after it (packet_dvbe_wrap,
packet_dvbe_rotation_step), and the residue of the matching through the loop per die
(frontend_residue, model bench). `signoff/pending` lists every open item.

## Use

The main job runs the whole circuit at typical, 27 C (and at -20 C and 110 C, as the row function_tt
asks) for one conversion of 256 clocks with ardtherm_ctrl in the loop, and prints the count, mu, the
temperature read through the fitted polynomial without trim, and the error against the run's own VBE1
and VBE2:

    make sensor

The tests: pytest of the measurement code, the error model and the block-run parsers, then `signoff run` on both
configurations, signoff/integrator1.toml (the drawn core: DRC, LVS, extraction, its own row and the
layout fault) and signoff/ardtherm.toml (every row of the specification):

    make test

Other targets: `make fit` refits T(X) at typical, `make packet` prints one VBE and one dVBE step of
integrator 1, `make leakage` prints dVBE with and without the switches attached at fast_hot and the
net leakage into VBE1 (row budget_leakage), and `make crossings` runs each block's shortest bench at
the crossings, one `signoff sim` a crossing, and writes doc/crossings.rst from the tables that the
runs leave (`python3 benches/crossings.py doc` writes it again from the last runs' tables).
`make crossings-model` runs the error model at ss with wcs HBT and bcs passives on the die without
mismatch and 8 samples and writes doc/crossings_model.rst. `make datasheet-plots` runs the model at the
three corners with 8 samples and redraws doc/temperature_error.png (needs matplotlib). `make flow`
takes ardtherm_ctrl through OpenROAD-flow-scripts on ihp-sg13g2 at 4 MHz (flow/config.mk,
flow/constraint.sdc) under build/flow, in about 100 s on two cores. `make conversion` runs one full
2048-clock conversion of the whole circuit at typical against the model (conversion/conversion.toml),
which takes hours of CPU and is not part of CI. `make layout` draws the four cells of integrator 1 into
build/layout, and `make layout-plot` redraws doc/integrator1_layout.png.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic, KLayout, Yosys with read_slang,
OpenROAD with OpenROAD-flow-scripts in `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with
numpy, scipy and pytest (matplotlib for the datasheet plot only), and `signoff`, the sign-off command
installed on the machine.
`signoff run signoff/ardtherm.toml` judges every row of the specification. Only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.
