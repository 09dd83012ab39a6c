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
| ota | xschem | Folded cascode with PMOS input pair, gain-boosted NMOS cascodes, choppers at the input, the folding nodes, the boosters and the PMOS load |
| cmfb | xschem | Switched-capacitor common-mode feedback |
| sw1, sw2 | xschem | Bottom-plate, top-plate and reset switches; sw2 also samples integrator 1 |
| caps1, caps2 | xschem | Unit cap_cmim arrays (5 um and 3.5 um units) with dummies |
| latch | xschem | StrongARM latch with SR output latch |
| clkgen | xschem | Non-overlapping phases with early copies |
| swlogic | xschem | Switch drives gated by bs and rst, break-before-make chopper drives |
| reference, integrator1, integrator2, ardtherm | SPICE | Levels above the leaf cells (`spice/`) |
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

## Results

The first table comes from runs of the block benches on the schematic (no layout is drawn yet). The
OTA figures come from the CI run of commit 2e562a6 (`.ci/run` on a clean clone); the start-up and
packet figures from `signoff sim signoff/ardtherm.toml BENCH --corner CORNER` at commit 0a87b9a, after
the front end changed to npn13G2_5t.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| OTA 1 DC gain (dB) | 66.8 | 64.3 | 63.8 | at least 55 |
| OTA 1 phase margin, worst of phi1, phi2 and both chop states (deg) | 75.8 | 73.1 | 70.9 | at least 60 |
| OTA 1 common-mode phase margin (deg) | 76.9 | 74.7 | 77.4 | at least 45 |
| OTA 1 loop crossover in phi2 (MHz) | 24.8 | 25.6 | 22.2 | |
| OTA 2 phase margin (deg) | 71.8 | 70.4 | 67.5 | at least 60 |
| OTA 2 common-mode phase margin (deg) | 70.3 | 68.0 | 72.1 | at least 45 |
| Bias start-up after a 10 us ramp (us) | 0.60 | 9.54 | 0.87 | at most 20 |
| vcmi (mV) | 300 | 270 | 330 | 300 +- 80 |
| VBE packet step over 2 VBE1 Cs/Ci | 0.998 | 0.998 | 0.997 | 0.95 to 1.05 (own row) |
| dVBE packet step over -2 alpha dVBE Cs/Ci | 1.000 | 1.001 | 0.999 | 0.95 to 1.05 (own row) |
| dVBE shift with sw1 and sw2 attached (ppm) | | | -39 | |

The whole-circuit figures come from the sensor bench (schematic, whole circuit, ardtherm_ctrl in the
loop, first OTA skewed by about 15 mV of input offset), run as
`signoff sim signoff/ardtherm.toml sensor --corner CORNER` at commit 0a87b9a, one thread each.

| Run | count | mu | mu_ref | mu_error | mu_diff | temp_c | idd_ua | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt, -20 C | 95 | 0.3711 | 0.3711 | 0.0000 | 0.0000 | -20.0 | 147 | 2837 |
| tt, 27 C | 111 | 0.4336 | 0.4345 | 0.0009 | 0.0000 | 26.4 | 175 | 2853 |
| tt, 110 C | 139 | 0.5430 | 0.5425 | 0.0005 | 0.0000 | 110.4 | 236 | 2817 |
| slow_cold | 95 | 0.3711 | 0.3705 | 0.0006 | 0.0000 | -20.0 | 116 | 2872 |
| fast_hot | 139 | 0.5430 | 0.5429 | 0.0001 | 0.0000 | 110.4 | 299 | 2753 |

Limits: mu_error at most 0.010 at tt at -20 C and 110 C (function_tt) and 0.015 at every corner (function), mu_diff at most 0.015 (model_agreement), idd_ua at most 400 at tt, 27 C (supply_current). The plan allows 600 s of CPU for one sensor run.

Only SIGNOFF PASS is signed off. The whole `.ci/run` was last run to its end on a clean clone of commit
2e562a6, where it gave SIGNOFF FAIL on the sensor rows (the run ended on the done edge, and the cold
runs stopped on the npn13G2 self-heating); both causes are fixed since and recorded in
doc/design_notes.rst, and the figures above come from the fixed bench.

The model rows (temperature error, resolution) and the controller's bench and flow are not built yet;
`signoff/pending` lists them with every other open item.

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
integrator 1, and `make leakage` prints dVBE with and without the switches attached at fast_hot.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, xschem, the IHP SG13G2 kit under `PDK_ROOT`,
Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command installed on the machine.
`signoff run signoff/ardtherm.toml` judges every row of the specification. Only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.
