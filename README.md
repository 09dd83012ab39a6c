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
| bias | xschem | Beta multiplier (rppd), start-up branch, 10 uA sinks for both OTAs, front-end gate biases, vcmi/vcmo1/vcmo2 ladder with decoupling |
| frontend | xschem | Six cascoded PMOS unit sources (1 to Q1, 5 to Q2), Q1 and Q2 as four npn13G2 each |
| ota | xschem | Folded cascode with PMOS input pair, gain-boosted NMOS cascodes, choppers at the input, the folding nodes and the PMOS load |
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

RESULTS_TABLE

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
