ardtherm datasheet
==================

ardtherm is a temperature sensor macro for IHP SG13G2 at 1.2 V. Two diode-connected npn13G2 groups,
biased at one and five 4 uA units, give VBE1 and dVBE = VBE2 - VBE1. A second-order charge-balancing
delta-sigma modulator integrates a VBE packet or an opposite 12 dVBE packet in every 250 ns clock, as
its own bitstream bs selects, so that the mean of bs is

    mu = alpha dVBE / (VBE1 + alpha dVBE),   alpha = 12

The conversion controller ardtherm_ctrl counts the ones of bs over a conversion of 2048 clocks (512 us
at 4 MHz) and inverts the chopper of the first integrator's OTA halfway through, so that the OTA's
offset cancels within every conversion. The reading is

    X = 2048 / count - 1,   T = f(X + trim)

where f is the fourth-order polynomial in ``model/temperature_fit.json`` and trim is one number per die
from a trim conversion at 30 C.

Ports
-----

The analog macro:

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - clk
     - input
     - 4 MHz clock, 50 % duty. phi1 follows the high half and phi2 the low half
   * - rst
     - input
     - High holds both integrators reset and bs low
   * - chop
     - input
     - Chopper state of the first integrator's OTA
   * - swap
     - input
     - Low: the 1x unit is in BJT group A. High: it is in group B
   * - sela0 to sela5, selb0 to selb5
     - input
     - Cascode selects of the six front-end units, each to group A or group B
   * - bs
     - output
     - Bitstream, decided at the start of phi1, valid from 20 ns after the rising clock edge to the next
       rising edge
   * - phi1e
     - output
     - Buffered copy of the early phase 1, rising 8 to 10 ns after the rising clock edge at the
       typical corner, and later than 10 ns at 1.08 V (slow corner, and 110 C), once phi2's switches
       have opened. It clocks the controller's rotation register

The conversion controller (``rtl/ardtherm_ctrl.sv``):

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - The macro's clock
   * - rst_n
     - input
     - Asynchronous reset, active low. Its release is synchronised over two clocks, and a start can be
       taken from the third rising edge after it
   * - start
     - input
     - Taken on its rising edge while idle. A start during a conversion is ignored, and a start held
       high gives one conversion
   * - len[2:0]
     - input
     - Conversion length N = 256 * 2^len clocks for len 0 to 4 (3 is the length in use), 4096 for 5 and
       6, and 32768 for 7, the trim conversion. Latched with the start
   * - bs
     - input
     - From the macro, sampled on the falling clock edge
   * - phi1e
     - input
     - From the macro. Clocks the rotation register on its rising edge
   * - rst
     - output
     - To the macro. High while idle and for two clocks after the start, low for the N counted clocks
   * - chop
     - output
     - To the macro. Cleared when the start is taken and inverted on the rising edge after N/2
       counted clocks
   * - swap
     - output
     - To the macro. Toggles when the unit pointer wraps from unit 5 to unit 0
   * - sela[5:0]
     - output
     - To the macro. The one-hot unit pointer while swap is low, its complement while swap is high
   * - selb[5:0]
     - output
     - To the macro. The complement of the pointer while swap is low, the pointer while swap is high
   * - count[15:0]
     - output
     - Ones of bs over the N clocks. Loaded at the end of the conversion and held until the next one
       ends
   * - done
     - output
     - Cleared when a start is taken and set when the new count is loaded

While rst_n is low, rst is high, chop, swap, count and done are 0 and the pointer is unit 0, also
before the first clock. The pointer steps on the rising edge of phi1e after every cycle whose bit was
0, and is held at unit 0 with swap low while rst is high. A pointer that is not one-hot returns to
unit 0 at the next edge of phi1e.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Item
     - Value
     - Note
   * - Clock
     - 4 MHz, 50 % duty
     - From the chip, through its own source impedance
   * - Conversion (len = 3)
     - 2048 clocks, 512 us
     - Plus two reset clocks after the start
   * - Short conversion (len = 1)
     - 512 clocks, 128 us
     - Resolution below
   * - Trim conversion (len = 7)
     - 32768 clocks, 8.2 ms
     - Once per die at 30 C
   * - Phases phi1, phi2
     - at least 110 ns each
     - Non-overlap at least 2 ns, made on chip by clkgen
   * - bs valid
     - 20 ns after the rising edge
     - Until the next rising edge

Operation
---------

A conversion starts on the rising edge of start. The controller holds rst high for two more clocks, so
both integrators start from a differential reset, and then counts the ones of bs over N clocks, with
chop low for the first N/2 and high for the second. When the count is loaded, done rises, and count
holds until the next conversion ends.

The front end that the error model reads is the element-matching one: the 1x current role steps to
the next of six units after every dVBE packet, and the two BJT groups swap roles at every full
rotation, so each of the twelve states takes one dVBE packet per rotation. This is the macro's front
end, and ardtherm_ctrl drives its steering.

The one-point trim is a constant offset on X. At 30 C, run one conversion with len = 7, compute
mu_trim = count / 32768 and trim = X30 - (1/mu_trim - 1), where X30 solves f(X30) = 30 C. Every later
reading is T = f(2048/count - 1 + trim). An offset on X is a PTAT correction of VBE1, the shape of the
HBT's IS corner, the bias current's level and their mismatch.

Performance
-----------

Every model figure comes from ``make datasheet-plots`` (``signoff sim signoff/ardtherm.toml model
--corner tt,slow_cold,fast_hot --samples 8``) on commit 653c11a: the error model with every parameter
from block runs at the corner and mismatch sample, on the extracted layout of ota, cmfb, sw1 and caps1
and the schematics of the other cells. Each corner ran the die without mismatch and 8 fixed-seed
mismatch samples. Each reading covers -20 C to 110 C in 0.1 C steps with its own noise. The CI run
of 9f80229 gave the same figures for every row of the model.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Temperature error after the trim, worst of 9 dies (C, model)
     - 0.53
     - 0.66
     - 0.60
     - at most 2.0 (stretch 1.0)
   * - Resolution of one 512 us conversion, die without mismatch (C rms, model)
     - 0.122
     - 0.127
     - 0.128
     - at most 0.2
   * - Resolution of one 128 us conversion, die without mismatch (C rms, model)
     - 0.487
     - 0.478
     - 0.481
     - stretch, at most 0.5
   * - Bitstream mean at -20 C and 110 C (model)
     - 0.370, 0.539
     - 0.369, 0.537
     - 0.370, 0.540
     -
   * - Supply current of the running modulator (uA, whole circuit with the drawn core extracted)
     - 162.8
     - 108.1
     - 279.9
     - at most 400 at tt
   * - First OTA offset before chopping, sigma of 8 samples (mV, extracted layout)
     - 1.43
     - 1.40
     - 1.56
     - not binding

Over the 8 mismatch samples the resolution of one 512 us conversion stays within 0.122 and 0.132 C rms
and that of one 128 us conversion within 0.481 and 0.501 C rms. A single 128 us reading errs by up to
1.55 C. At the crossing of wcs HBT against bcs passives (ss, 1.08 V, -20 C) the model's worst error
of 9 dies is 0.79 C, on mismatch sample 4, and 0.52 C on the die without mismatch
(``doc/crossings_model.rst``, from ``python3 benches/crossings.py model 2`` on the circuits of 23980b4).

The noise in these figures is an estimate. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the model adds a seeded increment to integrator 1 in every cycle: kT/C of the
capacitors that join its summing node, and the output noise of integrator 1 held in phi2 from .noise,
with the OTA's flicker noise counted as if it were not chopped. The quantization of the count
dominates: the same model of the die without mismatch at tt, run once without noise outside the
bench, gives 0.119 C rms at 512 us against 0.122 C rms with it.

The supply currents are the mean over the conversion of the sensor bench in the CI run of 9f80229,
each corner at its own temperature, without ardtherm_ctrl. The offset sigma is the first OTA's input offset with the chopper
held, from the block runs of the same model runs. After chopping, the offset left is 0.033 to 0.043 mV
sigma.

.. image:: temperature_error.png

The left plot is the transfer of the die without mismatch at each corner. The right plot is the
error after the trim of all 27 dies, each as a running mean over 2 C so that the quantization of single
readings (up to about 0.3 C at 2048 clocks) does not hide the systematic part. The plot is made by
``benches/datasheet_plots.py`` from the same run.

The routed ardtherm_ctrl draws 27.4 uW at 4 MHz at the typical corner (about 23 uA at 1.2 V), from the
flow's power report with an input activity of 0.1 and 0.5 on bs (flow bench in the CI run of 9f80229),
so macro and controller together draw about 186 uA at tt.

Error budget
------------

Each entry of the temperature error budget is measured on its own, per corner and mismatch die. The
model entries come from ``signoff sim signoff/ardtherm.toml model`` at tt (on e67f960) and at
slow_cold and fast_hot (on 87fb7c2), each corner with the die without mismatch and 8 samples, by one
error source at a time in an otherwise ideal loop, read by its balance and trimmed at 30 C. Leakage
comes from the leakage bench at fast_hot (on e67f960), and the charge injection outside the choppers
from the clocked injection bench of integrator 1 on 8 samples at tt (on 0bb2834).

.. list-table::
   :header-rows: 1

   * - Entry
     - Worst over the corners and dies (C)
     - Budget (C)
   * - Curvature and process residue
     - 0.256
     - 0.5
   * - Ratio errors after element matching
     - 0.082
     - 0.2
   * - Capacitor mismatch
     - 0.232, over the budget on 4 of 8 samples at each corner
     - 0.1
   * - Offset after chopping: OTA 1 alone, and with the charge injection of the clocked bench
     - 0.134 and 0.45 (0.184 mV at the OTA input, sigma 0.117 mV over 8 samples)
     - 0.55 (0.22 mV at two sigma)
   * - Finite gain and settling
     - 0.013
     - 0.2
   * - Leakage at 110 C
     - 0.674 nA into VBE1
     - 0.1 (3 nA)
   * - The trim's quantization and noise
     - 0.036
     - 0.05
   * - Quantization of a 2048-clock reading
     - 0.301, over the budget on most dies
     - 0.28

Each temperature error above is that of one source alone, so they add up to more than the error of
the whole model, 0.34 to 0.63 C over the same dies. The model does not hold two effects that the
sensor bench's fit of integrator 1's packets shows: its dVBE packet is about 0.5 % larger than that
of the transistors at tt, worth about 0.5 C at 110 C after the trim, part of it from the bench's own
skew of OTA 1, and the injection residual sits at 0.234 mV at two sigma, slightly over its share.
Both stand open in ``signoff/pending``.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 38 14 48

   * - Part
     - Area (um2)
     - Source
   * - ota, drawn
     - 12474
     - Extracted layout, ``signoff/integrator1.toml`` in the CI run of 9f80229
   * - cmfb, drawn
     - 1226
     - Same run
   * - sw1, drawn
     - 1079
     - Same run
   * - caps1, drawn
     - 7664
     - Same run
   * - Drawn core of integrator 1
     - 22443
     - Sum of the four cells, without the wiring between them
   * - Integrator 2
     - 19300
     - Estimate: the drawn ota and cmfb again, sw2 at sw1's 60 um2 a device, caps2 at caps1's ratio of
       drawn area to MIM area (4.8)
   * - bias
     - 15000
     - Estimate: 9408 um2 of MIM decoupling at 1.2 times its area, MOS gates at the drawn ota's ratio of
       cell area to gate area (22), the rppd resistor at 3 times its area
   * - frontend_matched
     - 18100
     - Estimate: 6659 um2 of MIM decoupling at 1.2, MOS gates at 22, eight npn13G2 at 50 um2 each
   * - latch, clkgen, swlogic
     - 2000
     - Estimate: 201 devices at 10 um2 a device
   * - Analog macro
     - 92000
     - Sum with 20 % for the wiring between blocks
   * - ardtherm_ctrl
     - 19008
     - Core area of the routed controller in the flow bench, CI run of 9f80229 (die 32400 um2)

The estimates take the device areas of the schematics in ``build/netlist``. Neither the area nor the
offset sigma is a limit of the specification.
