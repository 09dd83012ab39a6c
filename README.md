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
| bias | xschem | Beta multiplier (rppd), start-up injector gated by a node that the running core pulls low, 10 uA sinks for both OTAs, front-end gate biases, vcmi/vcmo1/vcmo2 ladder with decoupling |
| frontend | xschem | Six cascoded PMOS unit sources (1 to Q1, 5 to Q2), Q1 and Q2 as four npn13G2 each |
| frontend_matched, rotator | xschem | Front end with two BJT groups that swap roles with chop and a Johnson counter that rotates the 1x unit over six units; drawn, not yet in the macro |
| ota | xschem, drawn | Folded cascode with PMOS input pair, gain-boosted NMOS cascodes, choppers at the input, the folding nodes, the boosters and the PMOS load |
| cmfb | xschem, drawn | Switched-capacitor common-mode feedback |
| sw1, sw2 | xschem (sw1 drawn) | Bottom-plate, top-plate and reset switches; sw2 also samples integrator 1 |
| caps1, caps2 | xschem (caps1 drawn) | Unit cap_cmim arrays (5 um and 3.5 um units) with dummies |
| latch | xschem | StrongARM latch with SR output latch |
| clkgen | xschem | Non-overlapping phases with early copies |
| swlogic | xschem | Switch drives gated by bs and rst, break-before-make chopper drives |
| reference, reference_matched, integrator1, integrator2, ardtherm | SPICE | Levels above the leaf cells (`spice/`) |
| ardtherm_ctrl | SystemVerilog | Conversion controller (`rtl/`) |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| clk | input | 4 MHz clock, 50 % duty; phi1 follows the high half |
| rst | input | High holds both integrators reset and bs low |
| chop | input | Chopper state of integrator 1's OTA |
| bs | output | Bitstream, decided at the start of phi1, valid from 20 ns after the rising clock edge |

ardtherm_ctrl has clk, rst_n (asynchronous), start, len[2:0], bs in, and rst, chop, count[15:0] and done
out. A start asserts rst for two clocks, then the ones of bs are counted on the falling clock edge over
N = 256 * 2^len clocks (len 5 and 6 are held at 4096). len = 7 runs one long conversion of 32768 clocks
for the trim. chop is inverted on the rising edge after N/2 clocks. done is cleared when a start is
accepted and set when the new count is loaded, and count holds the previous result until then. A start
during a conversion is ignored.

## Layout of integrator 1

The core of integrator 1 (ota, cmfb, sw1 and caps1) is drawn in Magic by one short Tcl script a cell
(`layout/*.tcl`, run by `make layout` into build/layout), from the kit's own device generators with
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

The areas come from `signoff run signoff/integrator1.toml` on this commit, which also found zero DRC
errors in the kit's KLayout deck and an LVS match (Magic and netgen) for all four cells. That
configuration (kind analog) holds one row of its own on the drawn caps1 alone: alpha_1_drawn, alpha of
the extracted array without mismatch within 0.1 % of 12 (12.001 at every corner), because the wiring
of the array adds to the sampling capacitors.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| injector_gate_on_vdd (signoff/ardtherm.toml) | The start-up injector's gate drawn on vdd instead of the node that the running core pulls low | bias_startup_off: the injector passes 1726 nA at tt against 1 nA |
| caps1_unit_in_wrong_array (signoff/integrator1.toml) | One integration unit of the P array of caps1 drawn as a VBE sampling unit | alpha_1_drawn: 7.72 against 11.988 to 12.012 |

Each fault is a patch in tests/faults that `signoff run` applies to a copy of the project.

## Results

Every figure below is on the schematics (no layout is drawn yet) and comes from one CI run: `.ci/run` on
a clean clone of commit 94f3e30, on an 8-core machine with nothing else running. It ended with SIGNOFF
OPEN, every failed item on the pending list, in 54 minutes, 52 of them in `signoff run`. Rows with
samples ran 8 fixed-seed mismatch samples at tt, and the table gives their range.

| Row | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| supply_current: mean supply current of the running modulator (uA) | 175.6 | | | at most 400 |
| ota1_gain: OTA 1 DC gain (dB) | 68.09 | 68.38 | 64.41 | at least 55 |
| ota1_pm: OTA 1 phase margin, worst of phi1, both phi2 packets and both chop states (deg) | 67.12 | 70.79 | 65.01 | at least 60 |
| ota1_cm_pm: OTA 1 common-mode phase margin (deg) | 81.14 | 80.62 | 81.10 | at least 45 |
| ota2_pm: OTA 2 phase margin (deg) | 60.93 | 61.07 | 61.37 | at least 60 |
| ota2_cm_pm: OTA 2 common-mode phase margin (deg) | 75.41 | 73.90 | 75.66 | at least 45 |
| ota1_gain_swing: OTA 1 gain at +-0.40 V differential (dB) | 67.06 | 67.20 | 62.00 | at least 40 (own row) |
| ota2_gain_swing: OTA 2 gain at +-0.40 V differential (dB) | 64.40 | 66.76 | 49.90 | at least 40 (own row) |
| bias_startup: bias start-up after a 10 us ramp (us) | 0.09 | 0 | 0.65 | at most 20 |
| bias_startup_zero: start-up from a supply step (us) | 1.08 | 1.10 | 1.09 | at most 20 (own row) |
| bias_startup_off: injector current once settled (nA) | 1.4e-7 | 1.3e-10 | 7.0e-5 | at most 1 (own row) |
| packet_vbe_step: VBE packet step over 2 VBE1 Cs/Ci | 0.9984 | 0.9985 | 0.9974 | 0.95 to 1.05 (own row) |
| packet_dvbe_step: dVBE packet step over -2 alpha dVBE Cs/Ci | 1.0001 | 1.0002 | 0.9994 | 0.95 to 1.05 (own row) |
| function: mu_error, each corner at its temperature | 0.0009 | 0.0006 | 0.0001 | at most 0.015 |
| function_tt: mu_error at tt, -20 C and 110 C | 0.0000, 0.0004 | | | at most 0.010 |
| model_agreement: mu_diff | 0 | 0 | 0 | at most 0.015 |

| Mismatch row (8 samples at tt) | Least | Greatest | Limit |
|---|---|---|---|
| bias_startup_mismatch (us) | 0.03 | 0.11 | at most 20 |
| bias_startup_zero_mismatch (us) | 1.06 | 1.12 | at most 20 |
| ota1_offset: OTA 1 input offset, chopper held (mV) | -1.81 | 0.73 | -6 to 6 |
| ota1_residual: OTA 1 offset after chopping, sigma (mV) | 0.0226 | 0.0226 | sigma at most 0.11 |
| latch_offset (mV) | -12.34 | 15.86 | -30 to 30 |
| latch_resolve_offset (ns) | 0.77 | 0.81 | at most 60 |
| alpha_1 | **11.979** | **12.020** | 11.988 to 12.012, missed on 4 samples (signoff/pending) |
| cs_ci_1 | 0.1995 | 0.2002 | 0.17 to 0.23 |
| alpha_2 | 11.970 | 12.041 | 10.2 to 13.8 |
| cs_ci_2 | 0.1995 | 0.2005 | 0.17 to 0.23 |
| phases_nonoverlap (ns) | 4.27 | 4.46 | at least 2 |
| phases_early (ns) | 3.92 | 4.09 | at least 0.3 |
| chop_break_before_make (ns) | 0.486 | 0.524 | at least 0.3 |

The whole-circuit figures come from the sensor bench in the same run (schematic, whole circuit,
ardtherm_ctrl in the loop, first OTA skewed by about 15 mV of input offset). mu_static is mu from the
static VBE1 and VBE2 of the bias and front end at the same corner. cpu_s is the CPU time of each
sensor run, with all five side by side.

| Run | count | mu | mu_ref | mu_static | mu_error | mu_diff | temp_c | idd_ua | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| tt, -20 C | 95 | 0.3711 | 0.3711 | 0.3710 | 0.0000 | 0 | -20.0 | 147.8 | 3100 |
| tt, 27 C | 111 | 0.4336 | 0.4345 | 0.4344 | 0.0009 | 0 | 26.4 | 175.6 | 3056 |
| tt, 110 C | 139 | 0.5430 | 0.5425 | 0.5425 | 0.0004 | 0 | 110.4 | 240.1 | 3038 |
| slow_cold | 95 | 0.3711 | 0.3705 | 0.3704 | 0.0006 | 0 | -20.0 | 116.4 | 3106 |
| fast_hot | 139 | 0.5430 | 0.5430 | 0.5430 | 0.0001 | 0 | 110.4 | 302.5 | 2948 |

A sensor run takes about 50 minutes of CPU against the 15 minutes aimed at. Every looser simulator
tolerance tried so far stopped with a timestep too small in the npn13G2 of the 1x group, and the
trials are recorded in doc/design_notes.rst.

### Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges on the
schematics, by `signoff sim crossings/crossings.toml BENCH --corner CORNER -j 1` (the configuration
`crossings/crossings.toml` adds these corners to the sign-off configuration). These runs were made
bench by bench: the start-up rows on this commit's bias cell, the OTA rows on this commit's ota cell
with the previous bias cell, whose injector still passed 8.8 to 30 nA at the hot corners, so the OTA
bias currents there were 1 to 5 % higher than with this commit's bias cell. Where the table and
doc/crossings.rst differ (OTA figures at ff_bcs_hbt_wcs_passives by up to 2.7 dB), doc/crossings.rst holds the run on
this commit's cells. `make crossings` runs all of them at
once on this commit's netlists and wrote doc/crossings.rst, which also has the front end, switches, packet
and latch benches at every crossing.

| Crossing | Process, supply, temperature, passives, HBT |
|---|---|
| ss_low_hot | ss, 1.08 V, 110 C, wcs, wcs |
| ff_low_hot | ff, 1.08 V, 110 C, bcs, bcs |
| ff_low_cold | ff, 1.08 V, -20 C, bcs, bcs |
| ss_wcs_hbt_bcs_passives | ss, 1.08 V, -20 C, bcs, wcs |
| ff_bcs_hbt_wcs_passives | ff, 1.32 V, 110 C, wcs, bcs |

| Figure | ss_low_hot | ff_low_hot | ff_low_cold | ss_wcs_hbt_bcs_passives | ff_bcs_hbt_wcs_passives | Limit |
|---|---|---|---|---|---|---|
| Bias start-up after the ramp (us) | 0 | 0 | 0 | 0 | 0.64 | at most 20 |
| Bias start-up from a supply step (us) | 1.42 | 1.34 | 1.22 | 1.11 | 1.13 | at most 20 (own row) |
| Injector current once settled (nA) | 2.9e-6 | 6.1e-5 | 1.9e-8 | 3.0e-11 | 3.4e-4 | at most 1 (own row) |
| OTA 1 DC gain (dB) | 62.0 | 60.5 | 68.1 | no operating point | 65.2 | at least 55 |
| OTA 1 phase margin (deg) | 68.9 | 65.4 | 65.4 | no operating point | 68.7 | at least 60 |
| OTA 1 common-mode phase margin (deg) | 81.8 | 82.1 | 81.6 | no operating point | 80.7 | at least 45 |
| OTA 1 gain at the ends of the swing (dB) | 55.8 | 46.7 | 66.7 | no operating point | 63.5 | at least 40 (own row) |
| OTA 2 phase margin (deg) | 61.9 | 62.1 | **59.8** | no operating point | 63.4 | at least 60 |
| OTA 2 common-mode phase margin (deg) | 75.8 | 76.8 | 76.1 | no operating point | 74.9 | at least 45 |
| OTA 2 gain at the ends of the swing (dB) | **35.5** | 45.7 | 63.5 | no operating point | 51.1 | at least 40 (own row) |
| Non-overlap, mismatch_phases (ns) | | | 4.21 | | | at least 2 (own row) |
| Chopper break-before-make, mismatch_phases (ns) | | | 0.468 | | | at least 0.3 (own row) |

The figures in bold miss their limits, and the OTA benches find no operating point at ss MOS with wcs
HBT and bcs passives. All three cases stand in signoff/pending. The other blocks' benches (front end,
switches, packet, latch) have not been run at the crossings on these netlists.

The model rows (temperature error, resolution), the controller's bench and flow, the drawn
integrator 1 and the planted faults are not built yet. The front end with element matching is drawn
(cells/frontend_matched.sch, cells/rotator.sch, spice/reference_matched.spice) but is not in the macro,
because its VBE1 settles in 92 to 115 ns against 100 ns and the whole circuit with it stopped at
slow_cold. `signoff/pending` lists these with every other open item.

## Use

The main job runs the whole circuit at typical, 27 C (and at -20 C and 110 C, as the row function_tt
asks) for one conversion of 256 clocks with ardtherm_ctrl in the loop, and prints the count, mu, the
temperature read through the fitted polynomial without trim, and the error against the run's own VBE1
and VBE2:

    make sensor

The tests: pytest of the measurement code and the loop model, then `signoff run` on the whole
configuration:

    make test

Other targets: `make fit` refits T(X) at typical, `make packet` prints one VBE and one dVBE step of
integrator 1, `make leakage` prints dVBE with and without the switches attached at fast_hot, and
`make crossings` runs each block's shortest bench at the crossings and writes doc/crossings.rst.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic, KLayout, the IHP SG13G2 kit under `PDK_ROOT`,
Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command installed on the machine.
`signoff run signoff/ardtherm.toml` judges every row of the specification. Only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.
