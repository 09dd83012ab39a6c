Design review
=============

The architecture was reviewed before design work by readers who had only the specification and the
plan. Each finding below came with a failing case worked by hand or with a small behavioural loop, and
the plan was fixed before the circuits were drawn. A second reading of the plan added the cases in the
last table. No limit was eased for any of them.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - The VBE and dVBE packets had the same sign, so integrator 1 ramped whatever bs was and saturated
       within three cycles at every corner.
     - serious
     - In phi1 the dVBE capacitors sit at VBE2 (P) and VBE1 (N) and move to VBE1 (P) and VBE2 (N) when
       selected, so the dVBE packet opposes the VBE packet.
     - Packet bench (``benches/packet.sp``), which prints the sign and size of one VBE and one dVBE
       step of integrator 1; the sensor bench at every corner.
   * - 2
     - A four-switch chopper around the first OTA either makes the integration capacitor a positive
       feedback path or puts a state jump at mid-conversion, and a chopper at the OTA output needs
       switches at 0.55 V, where neither device type conducts at slow_cold.
     - serious
     - The chopper is inside the OTA: at its input (NMOS, near vcmi), at the NMOS folding nodes (NMOS)
       and at the PMOS load (PMOS). The output node carries no switch.
     - ota1 bench in both chop states at every corner; the sensor bench with a known offset built into
       its copy of the first OTA (case 1 below).
   * - 3
     - Taking mu_ref from time-averaged VBE1 and VBE2 reads about 2 mV low, because every VBE packet
       dips the diode voltage. mu_ref is then 0.010 to 0.012 high at -20 C and function_tt fails for a
       perfect modulator.
     - serious
     - VBE1 and VBE2 are sampled at the falling edges of phi1e and phi2e, where the capacitors take them,
       and the samples are averaged.
     - The sensor bench; ``tests/test_measure.py`` on a synthetic waveform with dips and known sampled
       values, a swapped phase pair and garbled input.
   * - 4
     - No transistor run contained the controller, so the chop inversion and the sampling of bs were
       never simulated with the circuit.
     - serious
     - ardtherm_ctrl runs in the sensor bench through d_cosim with Icarus, len = 0: 256 clocks with chop
       inverted after clock 128, and mu is count/256.
     - The sensor bench at every corner.
   * - 5
     - At 110 C the off-current of the NMOS switches between VBE1 and vss takes 0.3 to 0.5 % of a 2 uA
       unit, so dVBE reads high by 0.5 to 1.2 C, and a model fed by the bare front end never sees it.
     - serious
     - 4 uA units, the switches on VBE1 sized against their leakage, and the model fed by VBE1 and VBE2
       with sw1 and sw2 attached.
     - Leakage bench (``benches/leakage.sp``), which prints dVBE with and without sw1 and sw2 at the
       corner's temperature; the model bench, whose front-end sweep has sw1 and sw2 attached, at every
       corner and sample.
   * - 6
     - The error budget left out the quantization of the reading, and a trim taken from one conversion
       multiplies it. The worst error after a Kelvin-scaling trim was 2.37 C.
     - serious
     - The trim is a constant offset on X = 1/mu - 1, taken from a long count, and the reading's own
       0.28 C is in the budget.
     - Model pytest cases with known trims (``tests/test_temperature.py``) and the model bench's
       temp_error, with the trim from one 32768-clock conversion, at every corner and sample.
   * - 7
     - With a 2 uA unit VBE1 settles in 144 ns at 110 C, longer than the 110 ns phase.
     - moderate
     - 4 uA units, and integrator 2 on a half-size unit capacitor.
     - ``benches/frontend_settling.sp`` on the real sw1, sw2, caps1, caps2, clkgen and swlogic for the
       element-matching front end, with the rows frontend_settle_vbe1, frontend_settle_vbe2 and
       frontend_settling_margin at every corner and at -20 C and 110 C.
   * - 8
     - A 40 MHz GBW at beta 0.26 settles to 0.1 % in 106 to 120 ns.
     - moderate
     - GBW of at least 50 MHz into the integrator's load.
     - ota1 and ota2 benches print the unity-gain frequency.
   * - 9
     - Stability checked with the phi2 load alone misses phi1, where beta is 0.7 to 0.8 and the loop
       crosses over about three times higher.
     - moderate
     - The OTA benches measure both phase configurations and print the lower margin.
     - ota1 and ota2 benches.
   * - 10
     - At slow_cold the final supply equals the 1.08 V trigger, which a pin behind any impedance never
       reaches.
     - moderate
     - settle_us counts from the moment the ramp source itself reaches 1.08 V.
     - Startup bench at every corner.
   * - 11
     - A reset that shorts the integration capacitors sets the OTA input to the output CM of 0.55 V,
       where the PMOS pair is off at slow_cold.
     - moderate
     - Differential reset: the outputs are shorted together and the top plates held at vcmi.
     - Sensor bench at slow_cold.
   * - 12
     - The CMFB control node sees only capacitors, so an AC analysis has no operating point there.
     - moderate
     - The OTA benches set that node's DC level and say how.
     - ota1 and ota2 benches.

The readings also found that the plan's other figures hold: the sign of bs, loop stability for mu from
0.1 to 0.9, integrator swings within 0.40 V differential, the current budget, the 13-bit count and the
CI time.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Every transistor run used matched devices, so a chopper that cancels nothing (a control wired
       static, say) passes every row, while 5 mV of load mismatch shifts mu by about 0.03 on silicon.
     - serious
     - The sensor bench's copy of the first OTA has its input pair and both current-source pairs
       skewed, each by about 5 mV of input offset of the same sign, and mu_error keeps its limits.
     - Sensor bench at every corner.
   * - 2
     - done stayed high through the next conversion, so a reader waiting for done took the previous
       frame's count.
     - serious
     - ardtherm_ctrl clears done when it accepts a start and sets it when the new count is loaded. count
       holds its old value during the conversion.
     - The controller's self-checking bench (``benches/controller.py``), which checks done and count
       against a reference model through back-to-back conversions and starts in every state.
   * - 3
     - The trim was to come from conversions without reset, which the controller cannot make, so 16
       conversions of 2048 clocks give the same count and the trim keeps up to 0.28 C of quantization.
     - serious
     - len = 7 runs one conversion of 32768 clocks with one reset and one chop inversion at its middle,
       and count is 16 bits wide. The trim uses that length.
     - The controller's self-checking bench, which runs len = 7, and the model bench, whose trim comes
       from one 32768-clock conversion.
   * - 4
     - The model took capacitor ratios from the netlist, where all units are equal, so no mismatch
       sample held a capacitor mismatch and temp_error_c could not see a poorly matched array.
     - serious
     - The model bench takes the VBE, dVBE and integration capacitances of each sample from a short
       fixed-seed mismatch run of caps1.
     - The model bench's temp_error, which takes each side's capacitor groups of caps1 and caps2 from an
       .ac run of every mismatch sample.

Review of the first circuit
---------------------------

The first circuit was read as a whole: its netlists, benches, design notes and the results of its CI
run, with a few short runs on the landed netlists. The findings changed the plan where the table says
so. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 13
     - The kit draws a 10 % area mismatch for every npn13G2 instance, so with four devices a side dVBE
       has a ratio error of 4.3 to 4.9 % per sigma. That is a scale error on X, which an offset trim at
       30 C leaves at about 4.3 C at 110 C per sigma. A scale trim would remove it but leaves the HBT's
       IS corner against the resistor's corner (1.5 to 1.9 C), so neither one-parameter trim holds.
     - serious
     - Dynamic element matching in the front end: the two BJT groups swap roles when chop inverts at
       mid-conversion, and the 1x current role rotates over the six units in every conversion. The
       trim stays an offset on X.
     - ``benches/frontend_mismatch.sp`` (ratio error per sample with the swap held and averaged, and
       the spread of VBE1 over the six 1x units) with the rows frontend_ratio_error and
       frontend_vbe1_spread, on the element-matching front end, which is not in the macro yet (listed in
       signoff/pending); the model's temp_error per sample, which reads that front end in each of its
       twelve states.
   * - 14
     - Offset paths outside the OTA's three choppers (gain boosters, PMOS cascodes, charge injection at
       the virtual ground) are not cancelled. 0.22 mV sigma after chopping moves mu by about 1.2e-3,
       about 0.5 C at 110 C per sigma after the trim, and the sensor bench's skew touched only chopped
       devices.
     - serious
     - An OTA1 mismatch bench prints the offset before chopping and the residual after it per sample,
       and the model takes the residual. Longer PMOS loads and headroom for the NMOS sinks.
     - ota1_offset bench and its rows ota1_offset and ota1_residual.
   * - 15
     - The OTA benches biased the OTA from an ideal 10 uA at fixed levels and loaded it with assumed
       switch resistors, while the real bias current runs 0.66 to 1.6 times typical over the corners.
       At ff, 1.08 V and 110 C OTA2 keeps only about 75 mV below its output common mode.
     - serious
     - The OTA benches take bias and levels from the bias cell and their load from the real sw1/sw2
       and caps1/caps2 cells held in each phase, and print the gain at both ends of the swing.
     - ota1 and ota2 benches and the rows ota1_gain_swing and ota2_gain_swing; the crossings run,
       where OTA2 keeps 45.7 dB at the ends of its swing at ss, 1.08 V, 110 C with its own bias
       lowered to 8 uA (design notes, OTA).
   * - 16
     - One sensor run took about 2850 s of CPU alone and 5780 to 5870 s beside four others, so a
       clean-clone CI run on 8 cores reached the bench's time limit at three of five sensor runs.
     - serious
     - Looser tolerances were tried and every trial is recorded in the design notes. None ran every
       corner to the end. The stop was traced to a Newton iteration that runs away in the MOS logic at
       a clkgen edge, which the kit's PSP model does not limit, and not to the npn13G2 that ngspice
       names. The deck keeps the configured tolerances and the run time stays listed in
       signoff/pending.
     - The sensor bench prints cpu_s at every corner; the README gives the CI run's time.
   * - 17
     - dVBE at tt is 1.9 % above (k/q) T ln 5 at -20 C and 4.2 % above at 110 C, a series drop of
       about 190 to 350 ohm per device that moves with the bias current over the corners.
     - moderate
     - The model takes VBE1 and VBE2 from block runs at each corner.
     - frontend_settling per corner; the model bench's front-end sweep at every corner and sample.
   * - 18
     - Start-up at slow_cold rested on sub-threshold injection from a gate at vcmo2, near threshold at
       ss and -20 C (9.5 us against 0.6 us at tt).
     - moderate
     - The injector's gate is a node that the idle core leaves at the supply and the running core pulls
       to about 30 mV, and a start-up case with the supply already up is simulated.
     - startup bench at every corner and at the crossings: rows bias_startup, bias_startup_zero,
       bias_startup_off and their mismatch rows.
   * - 19
     - The error budget did not add up once the trim changed: the HBT's IS corner and the trim's own
       error were missing, and leakage had two targets.
     - moderate
     - The budget books the front end's residue after element matching, the trim's own error and one
       leakage target (net leakage into VBE1 below 3 nA at 110 C).
     - The model's temp_error per corner and sample; the leakage bench.
   * - 20
     - The crossing of passives against transistors paired the HBT with the passives, so wcs HBT with
       bcs passives, where the HBT's IS shift and the bias current's shift add, never ran.
     - moderate
     - The crossings pair MOS and HBT against the passives: ss with wcs HBT and bcs passives, ff with
       bcs HBT and wcs passives.
     - ``make crossings`` (configuration ``crossings/crossings.toml``) and ``make crossings-model``,
       which runs the model at ss with wcs HBT and bcs passives (``doc/crossings_model.rst``).

Review of the corners, the element-matching front end and the drawn core
------------------------------------------------------------------------

The corners, mismatch rows, crossings, the drawn core of integrator 1 and the element-matching front
end as a cell of its own were read as a whole, with a profile of a CI sensor run, window runs of the
sensor deck with fewer PSP instances and short runs of per-state front-end values through a
behavioural loop. The amended plan was then read once more by a reader who had only the specification
and the plan. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 21
     - The rotation stepped on every clock and a dVBE packet is taken only when bs = 0, so a bitstream
       of period 2 or 3 (near mu = 1/2 and 1/3) gave the dVBE packets to the same subset of units, and
       the swap once per conversion is averaged in mu, not in dVBE. Per-state values of the mismatch
       samples through the loop left X errors of up to 0.22 % against 0.1 % booked.
     - serious
     - ardtherm_ctrl steps the 1x unit after every cycle that took a dVBE packet and toggles swap at
       every wrap.
     - The row frontend_residue (model bench, each corner and sample); the controller bench checks the
       schedule at every phi1e edge.
   * - 22
     - mu_diff compared the count with an ideal loop on static VBE1 and VBE2, and one count in 256 is
       about 3 C, so a model several degrees wrong would pass.
     - serious
     - mu_diff runs the full error model with parameters from block runs at the same corner and
       temperature, and the sensor bench fits integrator 1's per-cycle increments (finding 29).
     - The sensor bench's mu_diff and the rows packet_vbe_model, packet_dvbe_model and
       packet_chop_offsets at every corner.
   * - 23
     - The element-matching front end could not enter the macro: the rotator's Johnson counter had an
       illegal loop that turned on three units a group, and the co-simulated controller never saw
       rst_n low from time zero, so the rotator was not cleared on the supply ramp.
     - serious
     - The rotation register is a one-hot pointer in ardtherm_ctrl with outputs that follow rst_n
       before any clock, and a pointer that is not one-hot returns to unit 0 at the next edge. The
       sensor deck drives rst_n low after time zero.
     - The controller bench with a forced illegal pointer, the reset test with rst_n low from time zero
       and no clock, and the sensor bench with the matched front end at every corner.
   * - 24
     - Charge injection outside the OTA's choppers is unmeasured. An imbalance of 0.11 fC between the
       P and N top plates equals the 0.22 mV booked for residual offset.
     - serious
     - A clocked mismatch bench of integrator 1 alone, with system-level chopping if its residue
       exceeds its share. Its residue does (finding 31).
     - The injection bench: injection_residual on each of 8 samples and injection_residual_sigma over
       them (signoff/pending).
   * - 25
     - The packet bench read the dVBE step inside phi2, before p2e opened, and the VBE step in the next
       phi1.
     - moderate
     - Both steps are read 100 ns into the following phi1.
     - The packet bench (packet_vbe_step, packet_dvbe_step), which reads the dVBE step at 20.60 us, 100
       ns into the phi1 after the dVBE packet, as it reads the VBE step at 20.35 us.
   * - 26
     - A CI sensor run spent 60 % of its CPU in the compiled PSP model and 15 % in its exp, log and pow,
       with 524 PSP instances, 111 in each OTA because the extraction names every finger apart. On 2
       cores the five sensor runs alone would take about two hours.
     - serious
     - A budget of instances and CPU per run: the OTA and sw1 simulated from their extraction with
       parallel fingers merged, reltol 3e-4 in the sensor deck, the rotation in the controller.
       Integrator 2's leaner OTA and a leaner swlogic are not built yet.
     - cpu_s and psp_instances of every sensor run, and the CPU of all of .ci/run, in the README.
   * - 27
     - Some figures in the pending list and the notes were not those of the run they named, and
       frontend_settling never ran at the crossings.
     - minor
     - Figures are taken from the run they name; the crossings run frontend_settling.
     - ``make crossings`` on 36d53ca, which ran frontend_settling at all five crossings, and again on
       the circuits of 23980b4 with one run a crossing (doc/crossings.rst, with the passives and HBT
       of each), and the settling notes, which now give the figures of the runs they name.
   * - 28
     - Controller outputs changing at the rising clock edge would resteer the front end while phi2's
       top-plate switches are still closed. A swap then cuts the dVBE packet in flight by about 12 %.
     - serious
     - The rotation register is clocked by the macro's phi1e, a buffered copy of p1e, so the selects
       change only after phi2's switches have opened.
     - The rows packet_dvbe_wrap and packet_dvbe_rotation_step at every corner, each against the same
       packet with the selects held, within 0.05 % of dVBE. With the selects moved at the clock edge
       the wrap case reads -0.85 % at tt.
   * - 29
     - A comparison of integrator 1's state with the model run open-loop on the transistors' bitstream
       drifts by the bench's 14.6 mV skew, 38 mV a cycle, so no limit on a state difference holds.
     - serious
     - Fit the per-cycle increments against bs, chop and the front end's state, and compare the packets
       with the model's.
     - ``model/packets.py`` with its tests (a synthetic sequence read back, a 0.1 % packet error seen,
       a missing or garbled sample failing) and the sensor bench's rows packet_vbe_model,
       packet_dvbe_model and packet_chop_offsets.
   * - 30
     - Decoding a one-hot pointer and swap into twelve cascode drives inside the macro takes about 60
       transistors, and integrator 2 still ran on the extracted OTA.
     - serious
     - ardtherm_ctrl drives the twelve selects and swap directly, so the front end holds no logic.
     - psp_instances of the sensor bench.

Findings of the error-budget measurement
----------------------------------------

The entries of the error budget were measured on the circuit: integrator 1's packets fitted from the
sensor runs, the clocked injection bench of integrator 1 on 8 mismatch samples, each budget entry of the
model alone per corner and sample, and the crossings run with frontend_settling. The cases below are
what those runs showed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 31
     - The charge that t1 and t2 freeze on the summing nodes lies outside the OTA's choppers. On 8
       samples at tt the clocked injection bench left -0.159 to 0.184 mV at the OTA input after
       chopping, a sigma of 0.117 mV, so two sigma is 0.234 mV against the 0.22 mV of the budget.
     - moderate
     - System-level chopping: ardtherm_ctrl swaps the bottom-plate drives of both sides and the sense of
       bs out of step with the OTA's chopper, so that the residue changes sign against the signal
       within a conversion. It needs a second chop port, swlogic gates and the sensor runs again, and
       is not built.
     - injection_residual_sigma (signoff/pending); injection_residual holds on every sample.
   * - 32
     - The model reads the transistors' packets up to 0.63 % wrong. Fitted from the five sensor runs,
       the dVBE packet is 0.48 to 0.63 % smaller than the model's and the VBE packet within 0.08 %, so
       the transistors' X is about 0.5 % above the model's, about 0.5 C at 110 C after the trim. At
       the start of every phi1 the charge on the integration capacitors moves by about 0.9 % of the
       state and returns in phi2, and the bench's skew of OTA 1 makes the packets depend on the chop
       state. Without the skew the packet bench shows a ratio error of 0.19 %.
     - serious
     - The fit reads the state in phi1, where the loop sees it, and takes each packet as the mean of
       both chop states. The cause in the circuit and a model of the phase step are still open.
     - packet_vbe_model and packet_dvbe_model at every corner (signoff/pending).
   * - 33
     - At the crossings, VBE1 settles in 100.1 ns at ss_low_hot and VBE2 in 102.4 ns with wcs HBT and
       bcs passives, over the 100 ns target, and the OTA decks find no operating point with wcs HBT
       and bcs passives (the bias core's node goes to nan).
     - moderate
     - Listed, not mended. The sampling edge keeps 25.2 and 22.9 ns of margin in the two settling
       cases.
     - ``make crossings`` (doc/crossings.rst); crossings_frontend_settling and
       crossings_ota_operating_point in signoff/pending.
