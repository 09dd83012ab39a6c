# ardtherm

ardtherm is a temperature-sensor macro for an image-sensor chip on IHP SG13G2. Two diode-connected
npn13G2 transistors, biased at one and five 4 uA units, give VBE1 and dVBE = VBE2 - VBE1. A second-order
charge-balancing delta-sigma modulator integrates either a VBE packet or an opposite alpha-dVBE packet
each 250 ns clock, as its own bitstream selects, so the bitstream mean is

    mu = alpha dVBE / (VBE1 + alpha dVBE)

with alpha = 12, the ratio of the dVBE to VBE sampling capacitors of integrator 1. The first
integrator's OTA is chopped inside, and the conversion controller inverts the chopper halfway through
every conversion, so the OTA offset cancels within the conversion. Temperature follows from
X = 1/mu - 1 through a fixed polynomial. One conversion of 2048 clocks takes 512 us at 4 MHz.

```
              vbp, vbpc               vbe1, vbe2
   +------+  ----------> +----------+ ----------------------+---------------------+
   | bias |              | frontend |                       |                     |
   +------+              +----------+                       v                     v
      | ibo1, ibo2, vcmi, vcmo1, vcmo2          +-----------------------+ +-----------------------+
      +---------------------------------------> |      integrator1      | |      integrator2      |
                                                | ota (chopped), cmfb,  |-->| ota, cmfb, sw2, caps2 |
   clk  +--------+  p1 p1e p2 p2e  +---------+  | sw1, caps1            | |                       |
   ---->| clkgen |---------------->| swlogic |->+-----------------------+ +-----------------------+
        +--------+                 +---------+   switch drives, chop          |
   rst, chop ------------------------->^  ^                                   v
                                          |  bs          +-------+  strobe lat
                                          +--------------| latch |<-----------
                                                         +-------+
```

## Results

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| to be filled from the CI run | | | | |

## Use

The main job runs the whole circuit at typical for one conversion of 256 clocks with ardtherm_ctrl in
the loop and prints the count, mu and the error against the run's own VBE1 and VBE2:

    make sensor

The tests (pytest of the measurement code and the loop model, then `signoff run` on the whole
configuration):

    make test

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, xschem, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command installed on the
machine. `signoff run signoff/ardtherm.toml` judges every row of the specification. Only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.
