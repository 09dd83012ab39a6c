Design notes
============

Each note records a failure met while the first cut was designed, its cause and its fix.

Bias
----

Core current far too high
   A 20 um rppd resistor gave about 30 uA per branch. A strong-inversion beta multiplier needs about
   62 kOhm for 2 uA, so the resistor is now rppd 0.5 um x 120 um.

Start-up branch leaked at fast_hot
   The injector, gated by a 0.60 V ladder tap with L = 1 um, drew 188 nA once the core ran and raised the
   core current, because vn is only 0.18 V below that tap there. The injector is now gated by vcmo2 with
   L = 4 um, which leaves 0.09 nA at tt and 9 nA at fast_hot.

Start-up slow at slow_cold
   Injecting into vn took 13.5 us, because the injected current passes through the diode that sets vn
   while vbp carries about 3 pF of front-end gates. The injector now pulls vbp directly (W = 2 um), and
   start-up takes 9.5 us.

Start-up still on sub-threshold injection at slow_cold
   With vcmo2 (about 0.405 V at 1.08 V) on its gate the injector ran below threshold at ss and -20 C:
   9.5 us from the ramp and 12.0 us from a supply step, and at the hot crossings it never cut off
   fully (30 nA and 5.2 % more core current at ff with bcs HBT and wcs passives). Its gate is now the
   node su, which a long PMOS pulls to the supply while the core is off and a narrow copy of mn1 pulls
   to about 30 mV once the core runs. The startup bench then gives 0 to 0.65 us from the ramp and 1.1
   to 1.4 us from a supply step at the three corners and the five crossings.

Start-up stalled with a full-size pull-down
   The first pull-down of su was a full copy of mn1, which sank the whole 70 nA pull-up once the core
   reached 5 % of its current. su then stuck at 0.56 V and a supply step at slow_cold took 2.4 us. A
   0.15 um wide pull-down keeps su high until the core carries 15 to 75 % of its final current.

su below ground on a supply step
   A 1 ns supply step pulls su to -0.67 V through the channel charge of the long pull-up. It recovers
   within 0.1 us, so the zero-state start-up case steps the supply from the 0 V operating point
   instead of starting from uic.

Front end
---------

Settling missed 100 ns at slow_cold
   VBE1 took 102.8 ns to settle to 0.05 % of dVBE, because the core current falls to 0.66 times its
   typical value there. The units were widened to 4.4 uA at tt, which gives 92.8 ns.

Large dVBE mismatch
   One Nx = 4 device a side gave a dVBE sigma of 4.3 mV, because the kit draws a 10 % area mismatch per
   instance whatever Nx is. Four separate Nx = 1 devices a side halve it (2.05 mV). The rest is PTAT and
   is removed by the one-point trim, which must cover about 15 % of dVBE.

Transient stalled in the cold
   The whole-circuit run stopped with a timestep too small in Q2, after the model's thermal limiting
   function received NaN, first at 11 us of a -20 C run while the diode current was still near zero on
   the supply ramp, and later at 43 us of a slow_cold conversion. Switching self-heating off with
   selft = 0 leaves the thermal node inside the kit's subcircuit without a DC path. Q1 and Q2 are now
   the five-terminal npn13G2_5t with the thermal node tied to vss, which holds every device at the
   ambient temperature. Self-heating is about 0.04 K at these currents.

Decoupling on vbe1 and vbe2 tried and removed
   About 1 pF of cap_cmim on each output was tried against a convergence failure in the sensor run. It
   did not cure that failure (see the sensor bench below) and slowed the settling of vbe1 at slow_cold
   from 92.8 ns to 144 ns, so the outputs carry only their wiring again.

Element matching in the front end
   The six units are each steered by two cascodes to group A or group B. ardtherm_ctrl drives swap and
   the twelve cascode selects from its rotation register, clocked by the macro's phi1e, which the macro
   buffers from p1e with two inverters. Four npn13G2 a group were kept: eight lowered dVBE only
   from 1.9 % to 1.7 % above (k/q) T ln 5 at slow_cold and settled 2 to 4 ns slower, while element
   matching already leaves about 0.02 % sigma of ratio error (frontend_mismatch, 8 samples at each
   corner).

vbpc kicked by the steering gates
   Each rotation step moves two cascode gates between vdd and vbpc (about 50 fC), which kicked vbpc by
   130 mV, put the unit sources into triode and left VBE1 unsettled for 115 to 125 ns. 10 pF of
   cap_cmim from vbpc to vdd turns the kick into a 4 mV step.

Drift left by the vbpc decoupling
   The charge pumped at every step raises vbpc by about 15 mV once the rotation runs, with a time
   constant near 650 ns, so VBE1 drifted by 50 to 100 uV a cycle in the first microseconds after rst.
   The cascode bias sink below removes the drift.

Fallback to gmin stepping in the mismatch sweep
   signoff notes that the frontend_mismatch sweep (twelve steering states, reltol 1e-6) reaches some
   operating points only by ngspice's fallback. On the deck of sample 1 at tt from the CI run of
   9f80229, run again by hand, the sweep fell back to dynamic gmin stepping 7 times in 12 points, with
   a singular-matrix warning at the reference group's npn13G2 xr5d. Every step of the sweep moves the
   twelve cascode gates by the full supply at once, and the PSP devices have no voltage limiting, so
   Newton's iteration from the previous state's solution exceeds ngspice's limit of 50 iterations for a
   sweep point (itl2). With itl2 = 500 the fallbacks dropped to 2. One is the first point, which starts
   from zero: an operating point of the same circuit from zero fell back at each of the twelve states
   run one by one. The other comes from the reference groups, whose currents are B-sources computed
   from the front end's supply current, so an early iterate can drive a diode-connected group backwards
   and leave its node on gmin alone (the singular-matrix warnings name xr1 and xr5 devices only). With
   those currents held positive and itl2 = 500 one fallback was left. The fallback ends on the same
   operating point: ratio_error_matched_pct read -0.00793 % as run, -0.00818 % with itl2 = 500 and
   -0.00794 % with both changes, against a row of +-0.1 %. The bench keeps its settings, and the note
   stands for a numerical path, not for a second state of the circuit.

Slow steering gates split a unit
   A 0.3 um / 2 um pass with a 0.3 um / 4 um pull-up left a unit shared between the groups for tens of
   ns, so dVBE in phi1 read 0.1 % high. The pass is a minimum-length PMOS to vbpc and the pull-up to
   vdd a weak long PMOS, so a unit's new cascode conducts before its old one opens.

Sampling instant of the settling bench
   Timing the sample at 50 % of the falling early phase counted the sampling switch's own charge
   injection as unsettled. The settling bench takes the sample at 90 % of that edge, where the top
   plates start to open.

Settling bench on the operating point
   The first settling bench ramped the supply and waited 20 us for the vbpc decoupling to charge
   before 12 clocks, and took 390 s of CPU at tt. The settling bench (frontend_settling) now starts
   the clock from the operating point, which gave the same VBE1 at every sampling edge (667.931 mV at
   the first, tt), and takes about 105 s of CPU at tt for 8 clocks. It runs at the configured reltol
   of 1e-4, at which every event at tt agreed within 0.4 ns with a run at 1e-5 (168 s). Its ten switch
   events hold five rotation steps, one of them with the chop inversion.

Settling missed at slow_cold in the real context
   With sw1, sw2, caps1, caps2, clkgen and swlogic attached, VBE1 took 104.5 ns at tt (signoff sim of
   the first settling bench), and 114.6 ns at slow_cold and 93.1 ns at fast_hot on copies of its deck
   started from the operating point. Three causes added up. Each phi1 edge dips VBE1 by about 45 mV,
   from which the 1x group recovers with a time constant of 11 ns at slow_cold (2.9 uA into about
   1.3 pF). The units had only 0.08 V (slow_cold) to 0.17 V (fast_hot) across them, so the 3 mV kick
   that every rotation step gives vbpc, and the 9 mV of the chop inversion, which moves all six units,
   changed their current while vbpc recovered over 650 ns. And the 1 um pass that connects a new
   cascode gate to vbpc left that gate near its threshold. The fixes are the three notes below, whose
   trials ran on copies of the first settling deck at slow_cold, started from the operating point and
   cut to 11 clocks. With them, frontend_settling gives the following on 36d53ca, with the drawn
   sw1 and caps1 extracted (``signoff sim signoff/ardtherm.toml frontend_settling --corner
   tt,slow_cold,fast_hot -j 3``, ten switch events timed from the clock edge, margin to the sampling
   edge). The CI run of 7d45e78 gave the same figures at tt, slow_cold and fast_hot.

   ============================= ========== ========== ===========
   Corner                        VBE1 (ns)  VBE2 (ns)  Margin (ns)
   ============================= ========== ========== ===========
   tt                            75.6       69.0       49.6
   tt at -20 C                   81.9       77.6       43.3
   tt at 110 C                   73.7       56.8       51.5
   slow_cold                     95.8       69.4       29.5
   fast_hot                      58.4       50.3       66.7
   ============================= ========== ========== ===========

Cascode bias sink
   A sink of about 1 uA from vbpc (MKN, mirrored from a half-size copy of mp2 of bias) lowers vbpc by
   66 mV (slow_cold) to 131 mV (fast_hot) through the bias cell's own cascode branch, which tracks the core current and the rppd
   corner. The units then keep 0.13 V (slow_cold) to 0.27 V (fast_hot), the cascodes still keep
   0.18 V at slow_cold, and VBE1 no longer drifts after rst (735.46 to 735.40 mV over seven clocks at
   slow_cold, against 729.31 to 728.37 mV before). The bias cell itself is unchanged.

Wider pass to vbpc
   At vbpc of 0.48 V, the 1 um pass of a new cascode gate conducts near its threshold, and VBE1
   recovered from each rotation step with a tail of about 15 ns time constant (103 to 109 ns at
   slow_cold). A 4 um pass gives 94 ns there. A transmission gate gave 96 ns and was not kept.

Wider units
   The units are 26 um wide (5.7 uA at tt, 3.8 uA at slow_cold, 9.7 uA at fast_hot), which shortens
   the time constant of the 1x group to about 9 ns at slow_cold. The front end then draws about 35 uA
   at tt, 9 uA more than before. Wider units alone gave 114.3 ns at slow_cold, because the larger
   current left less voltage across the units and the drift grew.

Shorter cascodes tried
   Cascodes of 8 um / 0.25 um, a quarter of the gate charge, raised their source-gate voltage by
   15 mV at slow_cold and left the units less voltage. VBE1 took 115.8 ns there, so they were not kept.

Reference pair off at the chop step
   The mismatch bench (frontend_mismatch) solves the twelve steering states in one sweep. At the default
   reltol its reference pair came out 1 mV low at the chop step in one sample (slow_cold, seed 4), which
   read as -0.27 % of ratio error. The bench now sweeps at reltol 1e-6, and that sample reads -0.033 %.

Bias start-up with the element-matching front end
   The units, the sink and the 10 pF on vbpc load the bias cell more than the first-cut front end.
   A copy of the startup deck at slow_cold with frontend_matched (steering inputs tied for one state)
   gives 1.79 us after the ramp and 4.21 us from a supply step, against 0 us and 1.10 us with the
   first-cut front end, inside the 20 us of the start-up rows. tt and fast_hot were not run.

Edge kick counted as unsettled at ff and -20 C
   At ff, 1.32 V and -20 C, a combination that no row asks for, frontend_settling read 124.9 ns for
   VBE1 with 0.25 ns of margin in a run that recorded neither its passives nor its commit. VBE1 was
   flat for the last 60 ns of those events, but 19 uV (against a band of 17.9 uV) from the value
   taken where p1e has fallen to 90 %, because VBE1 already moves in the last few tenths of a
   nanosecond before that point. Taking the sample at 97 % of the edge gave
   the same reading. The bench keeps the 90 % point, and the cause of the early kick is not found yet.
   On 36d53ca the same combination with bcs passives and HBT (fast_hot at -20 C in the run of the
   table above) reads 69.4 ns for VBE1 and 70.7 ns for VBE2 with 54.5 ns of margin, and with bcs HBT
   and wcs passives (ff_bcs_hbt_wcs_passives at -20 C in the crossings run, ``python3
   benches/crossings.py 3``) 75.5 ns, 57.4 ns and 49.7 ns, so the kick no longer reaches the band
   there. At ss, 1.08 V and 110 C with wcs passives and HBT (ss_low_hot in the same crossings run) the
   bench gives 100.1 ns for VBE1 with 25.2 ns of margin (Front-end settling at the crossings, below).

Whole circuit with the element-matching front end
   A first copy of the sensor deck with the element-matching front end stopped with a timestep too
   small on the supply ramp at slow_cold, because the rotator cell of that time was not cleared while
   the controller's rst stayed low until its first clock. The rotation now lives in ardtherm_ctrl,
   whose outputs follow rst_n before any clock, and the sensor deck drives rst_n low at 10 ns, after
   time zero, so that the co-simulated controller sees an event. In the packet bench at tt a wrap with
   the selects moved at the clock edge, not at p1e, read -0.85 % of dVBE against 0.002 % at p1e.

OTA
---

Gain of 39.5 dB
   A plain folded cascode reached only 39.5 dB at tt, because the NMOS devices give only 15 to 30
   gm/gds at 0.2 to 0.3 V, and longer devices reached only 46 dB. The NMOS cascodes are now gain boosted.

PMOS cascode bias at 0.085 V
   The long 0.5 um / 4 um bias device was far too weak and was resized to 2 um / 1 um.

Swing lost with a one-transistor booster
   A single-transistor booster gave 69 dB but held the folding nodes at 0.30 V at slow_cold, so around
   0.45 V the gain fell to 31 dB beyond 0.16 V a side. The boosters now have PMOS inputs referenced to
   about 0.17 V from an rppd resistor.

Booster input pair in triode
   The booster pair had 0.04 to 0.11 V across it, because its source-gate voltage equalled the cascode's
   gate-source voltage. Its bulk is now tied to vdd and its channels are 0.5 um long, for a higher
   threshold.

Chopper left up to 0.9 mV
   Booster offset moves the two folding nodes apart, and the sinks turn that into a current that
   chopping does not cancel. A larger booster pair and mirror leave a sigma of 0.22 mV after chopping.

Output common mode 26 mV high
   The cmref replica sink had 0.77 V across it against 0.16 V on the real sinks, so it ran 26 % high.
   Replica cascodes biased one gate-source voltage above the reference bring the error within 5 mV.

Operating point failed at slow_cold in the ota2 bench
   Both gmin and source stepping failed, and a .nodeset on the outputs and inputs was added to the bench.

Residual offset of 0.50 mV after chopping
   Shifting each device in turn by 1 mV showed that the residual came from the gain boosters (0.089 mV
   per mV on each booster input device, 0.08 on each mirror device) and less from the PMOS cascodes
   (0.028). A booster's offset sits on its own folding node in both chop states, and the sinks, with
   only 22 mV above saturation, turned it into a current that the choppers did not cancel. Each booster
   now senses and drives the folding node of the other side in the other chop state, so its offset
   changes sign with chop, the sinks are twice as wide (64 um / 2 um) and the loads twice as long
   (32 um / 1 um). The residual sigma at tt fell from 0.50 mV to 0.019 mV (ota1_offset, 8 samples), at
   the cost of about 6.5 deg of phase margin on ota1 and 9 deg on ota2.

Larger boosters and a lower folding reference tried and reverted
   Boosters of 12 um / 1 um inputs and 8 um / 4 um mirrors left 0.27 mV of residual and took ota1's
   phase margin to 50 deg. A lower folding-node reference moved OTA2's gain at the ends of its swing
   at ff, 1.08 V and 110 C only from 45.7 to 45.9 dB, cost phase margin and lost ota1's operating point
   at slow_cold.

Operating points beyond the rails in the OTA benches
   With unlimited servos the kit's gmin stepping sometimes ended with vcmi negative or cmc above vdd,
   and one AC run then read -34 dB of gain. The servos are tanh-limited, every operating point is
   checked against its targets and repeated by source stepping when it is off, and rshunt = 1e12 gives
   the operating point at slow_cold. At ss MOS with wcs HBT and bcs passives the operating point was
   found only after ota2's bias was lowered (Operating point lost with both integrators in the OTA
   deck).

Bias resistor missing from the OTA layout
   Magic's own rppd generator writes no EXTBlock layer, so the extracted layout held no resistor and
   vrf was left open. The resistor is now the kit's KLayout PCell (0.5 um x 20 um, three bends), written
   as GDS when the layout is built and read into Magic as a read-only cell.

Phase margin lost to the wiring of the drawn OTA
   With every net's vertical Metal3 run at the edges of the block, the folding nodes sa and sb carried
   45 to 60 fF of wiring (against the 2 fF estimate of the schematic) and ota1's phase margin at tt fell
   from 67 deg to 50 deg. Removing only the wiring of sa, sb, fa and fb from the extracted netlist gave
   back 11 to 13 deg. The vertical runs now lie over the devices next to their own contacts, the input
   pair sits beside the folding row, and the two tracks of each pair are two tracks apart with the row's
   tie between them, which brings sa and sb to 24 and 26 fF. One chop state then still lost 7 deg more
   than the other, because the folding nodes coupled to the booster nets of their own side, and those
   nets serve the other side in that state. A free track beside every track of a pair and Metal3 runs
   1.2 um apart leave 57.6 deg in the worst state and chop phase at tt (ota1 bench on the extracted
   layout), which is still short of 60 deg. With caps1, sw1 and cmfb drawn and extracted as well, the
   top plates of caps1 carry about 54 fF each, the loop crosses over lower, and ota1 keeps 65.3, 67.4
   and 65.0 deg at tt, slow_cold and fast_hot (signoff sim of ota1 on the merged netlists). ota2 keeps
   only 58.5, 57.6 and 60.3 deg, because caps2 is not drawn and its top plates stay light. The
   worst state is phi1, where ota2 only holds its output with the integration capacitors as its
   feedback, and its loop crosses over at 81 MHz at tt against 26 MHz in phi2.

ota2 output load
   Four of the 30 ring dummies of caps2 are the loads cl_p and cl_n, two 3.5 um units (38 fF, from the
   unit value of the mismatch_caps2 run at tt) from each output of ota2 to vss, with the bottom plate
   c1 on the output as in every driven unit of the array. The output plate parasitic rises from 8.5 to
   9.9 fF. With ota2's bias at 8 uA (below), the ota2 bench (signoff sim of ota2 on the merged
   netlists) gives 66.6, 67.0 and 67.0 deg at tt, slow_cold and fast_hot, with CM phase margins of
   82.3, 81.4 and 82.2 deg, gains of 68.0, 67.1 and 65.4 dB and gains at the ends of the swing of 66.9,
   66.4 and 58.5 dB. The ota1 figures stay at 65.3, 67.4 and 65.0 deg and 68.1, 68.4 and 64.4 dB. With
   the load alone (bias at 10 uA) the ota2 bench gave 66.9, 67.1 and 67.2 deg.

   A first load of one and two 5 um units a side raised the phase margin at tt to 66.7 and 73.8 deg,
   but the ota2 bench then found no operating point at slow_cold. One 5 um unit a side with the top
   plate c0 on the output fails the same way (a copy of the ota2 deck at slow_cold): the AC analysis of
   phi1 repeats the operating point, and there gmin stepping, source stepping and the transient
   operating point all fail and the solution turns NaN. The kit's cap_cmim model puts a 55 mohm series
   resistor and an internal node on its c0 terminal, so that orientation hangs a node of 18 S on the
   high-impedance output, while with c1 on the output the output row of the DC equations is unchanged.
   The DC equations of both are the same, so the failure was numerical. The same unit turned round
   converges and gives 66.9 deg at slow_cold (a copy of the ota2 deck at slow_cold). The ota2 bench is
   unchanged.

   A power-up at slow_cold (both integrators in the context of the ota2 bench without its servos,
   supply ramped from 0 V in 2 us and in 0.1 us, both integrators held in reset, the CMFB clocked at
   4 MHz, 12 us) ends on the same point with either ramp: integrator 2's output common mode 3.7 mV
   above vcmo2 and 35.2 uA in ota2, as in the operating point of the ota2 bench, so the circuit has a
   single state there.

   The load and the lower bias cost integrator 2 bandwidth in phi2, where its loop crosses over at
   18.3 MHz at tt (26.2 MHz before) and 14.3 MHz at slow_cold, with a phase margin of 90 deg. That is a
   time constant of 11 ns at slow_cold, so the 0.1 % settling of the OTA's design target takes 77 ns of
   a phase of at least 110 ns, and only the sign of integrator 2's output reaches the latch. The packet
   bench holds integrator 1 alone, with a 40 fF load for integrator 2's sampling, and keeps 0.986 and
   0.984 at tt.

   One 3.5 um unit a side gave 62.6 deg at tt (a copy of the ota2 deck at tt), too close to the limit
   to keep.

ota2 bias
   ota2 draws its tail from the bias cell's own ibo2 mirror, now 4 fingers (8 uA) against 5 for ota1.
   At ss, 1.08 V and 110 C the gain at the ends of ota2's swing was 35.0 dB against the own 40 dB row
   (signoff sim of ota2 in the crossings configuration at ss_low_hot, with the load), because its
   output branches run out of headroom 0.2 V a side from the 0.405 V common mode. The lower current
   lowers the overdrive of their devices, and the crossings give 45.7, 46.1 and 66.6 dB at ss_low_hot,
   ff_low_hot and ff_low_cold, with phase margins of 66.7, 67.2 and 66.1 deg (59.8 deg at ff_low_cold
   on the schematics before the load). The bias start-up rows stay met at tt, slow_cold and fast_hot
   (at most 1.15 us with the mismatch samples), and ota2 draws 54.0 uA at tt instead of 66.8 uA.

   A lower current does not by itself give back phase margin: at 6 uA (3 fingers) without the load ota2
   kept 58.4 deg at tt and lost 2.8 dB of gain (a copy of the ota2 deck at tt), because every current
   of the ota follows ib and the folding-node pole moves down with the unity-gain frequency. With the
   load at ss_low_hot, 6 uA gave 52.8 dB at the ends of the swing and 65.8 deg, but a gain of 59.5 dB
   and 54 MHz of bandwidth, short of the OTA's 60 dB design target, so 8 uA is kept (62.0 dB and 71 MHz
   there).

Phase margin read a whole turn away
   In one chop state the unwrapped loop phase started 360 deg away, so the ota1 bench printed a phase
   margin of 414 deg where the margin was 54 deg, and the worst-case figure took the other state's
   value. Both OTA benches now fold the margins into -180 to 180 deg.

Clocks, switches and latch
--------------------------

Non-overlap of 2.3 ns
   The smallest gap is a late phase falling to the other phase's early copy rising, which only the gap
   delay sets. The MOS capacitor of that delay was enlarged from 1.5 um x 1.5 um to 2.5 um x 2.5 um, which
   gives 4.4 ns at tt and 3.4 ns at the fast and cold crossing.

Longer channels leak more
   At ff and 110 C with 0.6 V across it, a 1 um NMOS with L = 0.5 um leaks 20 nA against 2.6 nA at
   0.13 um, most likely through halo doping. The vss switches on the VBE bottom plates are a stack of two
   0.3 um / 0.13 um NMOS (0.28 nA), and the VBE switches are PMOS only, because the NMOS half of a
   transmission gate would sit at zero gate-source voltage whenever its plate is at vss.

SR latch load imbalance
   The NOR3 of one output had 0.9 um PMOS and the NOR2 of the other 0.6 um, which would have given the
   latch a systematic offset. Both are 0.9 um.

alpha of caps1 outside 0.1 % on half the samples
   The VBE capacitor of each side is one 5 um unit, which the kit mismatches by about 0.2 %, so alpha
   spreads by about 0.13 % (mismatch_caps, 8 samples: 11.979 to 12.020) against the 0.1 % that the
   0.1 C capacitor budget allows after the offset trim. A VBE capacitor of more units would need about
   eight times the area. Rotating the VBE role over the units of caps1 within a conversion, as the
   front end rotates its 1x unit, is the planned fix (signoff/pending).

Latch offset near its share of the swing at fast_hot
   The latch offset spreads by 15.4 mV sigma at fast_hot (worst sample 27 mV against the 30 mV row).
   The row is met, and an input pair of four times the area would halve the spread.

Phases bench too slow for a mismatch row
   benches/phases.sp takes 3 minutes at fast_hot, too long for 24 runs in CI. benches/mismatch_phases.sp
   runs a 530 ns window of the same circuit at a 100 ps step in 20 s and agrees with it within 5 ps at
   tt and fast_hot.

Layout
------

alpha of the drawn caps1 0.76 % low
   The first caps1 array kept 1 um of grounded Metal5 on each side of every top-plate track, and
   mismatch_caps on its extraction gave alpha_1 = 11.909 at tt. The tp track between rows 1 and 2 runs
   along the row that holds the VBE unit and the integration units, which are driven together, so the
   VBE capacitance gained 0.96 fF of wiring against 0.67 fF for each dVBE unit. The two channels beside
   that row and its mirror now keep 5 um of shield on each side, and the others 1 um. Over 1, 3 and 5 um
   alpha_1 moved from 11.909 through 11.980 to 12.001, and 12.001 holds at all three corners
   (signoff sim of mismatch_caps on the extracted caps1).

Via4 refused on a MIM bottom plate
   Magic's rules keep a Via4 at least 0.81 um from a MIM (MIM.i), so a Via4 on the 0.6 um margin of a
   unit's bottom plate was refused. Every unit in caps1 and cmfb now has a Metal5 tab outside its
   MIM for the Via4, which set the caps1 column pitch to 8.2 um.

Layout script drew over its previous cell
   Magic's load reads an existing CELL.mag, so a second run of a layout script in build/layout drew a
   new array over the old one and lost the generated unit. Each script deletes its own .mag first.

Gate contact of a 0.3 um finger
   The kit's generator places the gate contact of a 0.3 um NMOS 0.16 um from the source and drain
   Metal1, with Via1 on all three, which the KLayout deck refused (M1.b, M1.d, M2.b, V1.b). The four
   0.3 um devices of sw1 get their gate contact 0.4 um above the diffusion from the layout script,
   and their contact Metal1 is grown to the minimum area.

Error model
-----------

Trim found no crossing
   The first trim searched f(X) = 30 C between X = 0.3 and 4.0 and found no sign change, because the
   fourth-order f rises again on both sides of the span it was fitted over (f(0.3) = 287 C and
   f(4.0) = 343 C). The search now scans X from 0.5 to 3.0 (mu from 0.25 to 0.67) and needs exactly one
   crossing there.

Trim of 0.011 on the die without mismatch
   With f fitted on the first-cut front end without switches, the model of the die without mismatch at
   tt needed a trim of -0.011 in X, about 0.9 C at 30 C, because the element-matching front end with
   sw1 and sw2 attached reads a slightly different X. f is now fitted on the model's own front-end
   sweep at tt (frontend_matched with sw1 and sw2, mean of its twelve states), which leaves a trim of
   0.0001 there (``make fit``).

Front-end sweep with the states inside
   A nested sweep with the twelve steering states inside the temperature took 20 to 29 s of CPU and fell
   back to gmin stepping 73 to 96 times, because every state step swings the steering gates by vdd.
   With the temperature inside and the states outside it takes 3.7 to 5 s with one fallback per state
   step, and the two orders agree to 0.7 uV at reltol 1e-6.

OTA gain from operating points
   Reading the OTA's gain from an operating point and an .ac at each output level needed gmin and source
   stepping and took about 11 s a call. A .dc sweep of the servo's output target from -0.44 V to
   0.44 V in 10 mV steps, with the gain taken as the central slope, agrees with the .ac gain to 0.01 %
   and costs 1.5 to 2.3 s.

Noise per cycle larger than kT/C
   The .noise run of integrator 1 held in phi2 gives 0.80 to 1.20 mV rms at its output over 1 kHz to
   1 GHz, three times the kT/C of the capacitors on its summing node (0.34 mV a cycle), because the
   OTA's flicker noise is counted as if it were not chopped. The model keeps this upper estimate. The
   resolution stays within 0.122 to 0.132 C rms over the corners and samples, against 0.119 C rms for
   the die without mismatch at tt run once without noise, so the quantization of the count sets it.

Residue of the element matching read from the count
   One count in 2048 is up to 0.2 % of X, twice the 0.1 % that the residue of the element matching is
   judged against, so the residue is not read from the count. The model bench runs each die's
   per-state VBE1 and VBE2 through an ideal loop of 2048 clocks on the controller's schedule over the
   0.1 C grid, and takes X from the packets the loop took, the mean VBE1 of the VBE packets over alpha
   times the mean dVBE of the dVBE packets. That is 1/mu - 1 with integrator 1's end state added back.
   At tt the 8 samples gave -0.057 to +0.018 % (signoff sim of the model bench at tt on 805815c),
   against 0.15 to 0.77 % in magnitude for a rotation on every clock and 1.5 to 5.9 % for a held swap
   on the same dice.

Controller
----------

Held start restarted every conversion
   ardtherm_ctrl took start as a level, so a start held high began a new conversion at every done, and
   a reader that kept it high never saw a stable count. A start is now taken on its rising edge, and a
   start held high gives one conversion.

Outputs unknown before the first clock
   With rst_n low from power-up, the controller's registers see no reset edge until the first clock,
   so rst, chop, count and done were unknown on the supply ramp (904 unknowns in the reset test, and
   the rotator of the element-matching front end was never cleared in a whole-circuit copy). The
   outputs now take their reset values from rst_n itself, and rst_n's release passes two flip-flops, so
   a release near a clock edge cannot leave part of the state running.

Rotation register on phi1e
   The rotation register of the element matching lives in ardtherm_ctrl and is clocked by the macro's
   phi1e, which rises 8 to 10 ns after the rising clock edge at the typical corner, and later than
   10 ns at 1.08 V (slow corner, and 110 C), once phi2's switches have opened. At that edge the latch
   is deciding the next bit, so the register reads the bit of the cycle that just ended from bs_sampled,
   taken on the falling clock edge where the packet switches use it, and never bs itself. A pointer
   that is not one-hot goes back to unit 0 at the next phi1e edge.

Controller layout
-----------------

The routed ardtherm_ctrl needs CORNERS = slow fast with both Liberty sets, because the stock flow
repairs one corner otherwise; HOLD_SLACK_MARGIN = 0.1 ns for the fast corner's 5 % derate; track
pitches of 0.48 um and 0.42 um on Metal1 to Metal5, the cells' grid, with a layer adjustment of 0.3;
CTS_CLUSTER_SIZE = 8, because the Liberty's fanout limit of 8 binds the clock tree too; fill cells
without decap cells, which break rule M1.b; and a core of 140 um, because the power ring needs a core
of 100 um or more, 20 um inside the die. abc hangs with a long TMPDIR, so the bench sets TMPDIR=/tmp.

phi1e is a second clock of 250 ns. The crossing from clk (bs_sampled and cycle_ran, launched on the
falling edge, and rst_n) is bounded to 100 ns with no hold check, because the falling edge is about
half a period from either phi1e edge. swap and the selects are bounded to 5 ns after phi1e, because the
front end's settling counts from that edge, and this bound sets the setup slack of the routed block.

Benches
-------

Measurements lost between analyses
   Each ngspice analysis starts a new plot, so vectors and .meas results of an earlier operating point
   vanished from later lines. The benches echo each figure right after its analysis, or read vectors
   with their plot prefix.

Supply value taken from the wrong plot
   Inside an AC loop the ota1 bench read v(vdd) from the AC plot, where it is zero, so both chop states
   were driven wrong. The supply is now kept in a variable from the operating-point plot.

Settling window past the next event
   The first settling figure of the front-end bench read 999.9 ns because its window ran into the next
   switch event. Windows now start at each event's first edge and end 5 ns before the next.

Sensor run of 25 minutes and more
   The first whole-circuit runs had not finished after 25 minutes. Every clock edge starts a burst of
   about 450 timepoints of 37 ps, and each point costs about 9 ms on this circuit. The d_cosim bridges
   double the count, because with XSPICE event nodes present ngspice holds trtol at 1 (a run without
   them and with trtol = 1 gave the same 3591 points per microsecond). The charge tolerance, not reltol,
   bounds the step: chgtol = 1e-13 gave 1677 points per microsecond and 1e-12 gave 691. The sensor deck
   now starts the clock at 16 us, after the supply ramp, which removes 16 us of clocked simulation.

Timestep too small in the npn13G2 with a looser charge tolerance
   At chgtol = 1e-12 the runs stopped with a timestep too small in a Q1 or Q2 device within the first
   microseconds of clocking, and at 1e-13 three of five corner runs still did. Switching self-heating
   off (with or without a 1 Tohm shunt on every node for the thermal node left without a DC path),
   first-order gear, the five-terminal device with its thermal node tied, and 1 pF on vbe1 and vbe2 each
   moved or hid the failure but did not remove it. The 80 mV swing of vbe1 and vbe2 at every phase
   edge was first taken for the cause, but the npn13G2 only reports a failure that starts in the MOS
   logic (see "Newton iteration diverges in the MOS logic" below). The sensor run therefore keeps the
   configured tolerances and takes longer than the plan's 10 minutes (signoff/pending lists it).

Skewed OTA devices missing from the extracted netlist
   The sensor bench skews one half of OTA 1's input pair and current-source pairs by their schematic
   names (xmpa, xmnsa, xmpla), and with the extracted OTA it stopped because the extraction names every
   finger apart. The bench now finds those devices by model, gate and channel nets, and skews each
   finger of an extracted pair.

Operating point lost with both integrators in the OTA deck
   At ss MOS with wcs HBT and bcs passives both OTA decks found no operating point, and the solution
   turned NaN everywhere. On a copy of the ota1 deck the bias with the front end alone converges, and
   so does either integrator with its servo alone (outputs at 0.495 V and 0.405 V), but not both
   together. With ota2's sink at 8 uA both decks find their operating point there (signoff sim of ota1
   and ota2 in the crossings configuration at ss_wcs_hbt_bcs_passives): ota1 gives 64.5 deg, 67.3 dB, a
   CM phase margin of 83.3 deg and 65.9 dB at the ends of its swing, and ota2 64.9 deg, 81.5 deg and
   65.6 dB. The ota2 deck at 10 uA still fails there with the load of caps2 and passes without it at
   8 uA (copies of the deck), so the bias moved the Newton path and not the load. A power-up in the
   context of the ota2 deck without its servos (supply ramped from 0 V in 2 us, both integrators held
   in reset, the CMFB clocked at 4 MHz, 12 us) ends at that crossing on a normal point with either
   bias: integrator 2's output common mode 4.5 mV above vcmo2 with 46.4 uA in ota2 and 57.3 uA in ota1,
   as in the operating points of the two decks, and 4.0 mV with 57.3 uA in ota2 at 10 uA. The circuit
   has a single state there, and the failure at 10 uA was numerical.

Sensor run ended on the done edge
   The transient stopped at exactly the clock edge that loads the count, so the bench saw no done edge
   and gave no figure. The run now lasts three clocks past that edge.

Singular matrix at the zero-volt operating point
   At fast_hot ngspice warns of a singular matrix at the ladder of the bias block while every source is
   at 0 V, and then runs normally. The bench took the warning for a failure; it now fails on errors,
   a timestep too small or an aborted analysis only.

Sensor deck with a shadowed name
   The sensor bench first wrote the list of count outputs where its level file belonged, and ngspice
   stopped on a missing include. The two are now separate names.

Looser tolerances still stop in the 1x transistors
   Every trial below ran the sensor deck outside signoff, full length (85.5 us), on the first-cut front
   end (the tt trials with the first start-up, the others with the new one), one thread each, and stopped with a timestep too small in the first
   device of the 1x group (Q1A, or QA0 in the front end with element matching), with every VBIC
   quantity of that device NaN at the stop:

   .. list-table::
      :header-rows: 1

      * - Settings beside method = gear
        - Stopped at (us), corner
        - CPU to the stop (s)
      * - xtrtol 7, reltol 1e-3, chgtol 1e-13
        - 22.76 tt; 17.13 tt at -20 C; 18.00 slow_cold; 26.38 fast_hot
        - 52; 24; 35; 83
      * - the same, itl4 = 100
        - 22.76 tt
        - 62
      * - the same, gmin = 1e-10
        - 27.01 tt
        - 92
      * - the same, abstol = 1e-11, and with rshunt = 1e11
        - 17.75 and 16.25 slow_cold
        - 29 and 19
      * - the same, abstol = 1e-10
        - 16.25 slow_cold
        - 20
      * - the same, method = trap
        - 16.64 slow_cold
        - 21
      * - the same, tmax 1 ns
        - 21.13 tt
        - 109
      * - the same, cshunt = 1e-15 or 1e-16
        - 18.00 slow_cold, 22.01 tt
        - 33, 49
      * - xtrtol 7, reltol 1e-3 (chgtol default)
        - 19.13 tt
        - 65
      * - xtrtol 7, reltol 1e-3, chgtol 1e-15
        - 18.88 slow_cold
        - 80
      * - xtrtol 3, reltol 1e-3
        - 17.52 slow_cold
        - 46
      * - xtrtol 1, reltol 1e-3
        - 30.38 slow_cold
        - 328
      * - xtrtol 7, reltol 5e-4, tmax 1 ns
        - 30.51 tt
        - 331
      * - xtrtol 7, reltol 3e-4
        - 29.63 slow_cold; 45.88 tt at -20 C
        - 305; 620
      * - xtrtol 7, reltol 1e-4 (the configured tolerance)
        - 56.13 slow_cold; tt at -20 C ran to the end
        - 1094; 1760
      * - xtrtol 7, reltol 1e-3, chgtol 1e-13, 2 pF on vbe1 and vbe2
        - 17.88 slow_cold, 22.51 tt
        - 28, 50
      * - the same, two Q1 devices in place of four
        - 16.25 slow_cold, 23.01 tt, 18.13 tt at -20 C
        - 18, 64, 32
      * - the same, Q1's base 0.1 V below its collector
        - 17.14 slow_cold, 19.26 tt
        - 29, 33

   Neither a smaller kick on vbe1 (2 pF), a higher current per device, a reverse-biased base-collector
   junction, nor a device limit in the kit model's parameters (ikp = 0 is guarded in ngspice's VBIC)
   removed the stop, because the front end is not where the failure starts (next note). On a 6 us
   clocked window at tt the loosest of these settings took 44 s of CPU against 150 s at xtrtol 7 and
   reltol 1e-4, so a cure would make the run about three times faster. Only the configured tolerances
   with trtol held at 1 have run every corner to the end, and the sensor deck keeps them.
   signoff/pending lists the run time.

Newton iteration diverges in the MOS logic
   The stop was traced on the slow_cold run at xtrtol 7, reltol 1e-3 and chgtol 1e-13, which stops
   at 21.380 us every time. The run was repeated under gdb with the invalid-operation exception of the
   floating-point unit unmasked from 21.37 us on, and the solution vector that the OSDI devices read
   was logged at every load. The sequence is:

   #. The step from 21.3847 us to 21.3870 us (2.3 ns, 12 ns after the falling clock edge) crosses the
      transitions of clkgen. The first iterates move clkgen's nodes by 2 to 13 V, then swlogic's
      drive nodes by 20 V, then the switch plates and integrator 1's OTA by 130 V. 50 logged
      iterates later the iterate reaches 5e9 V (node xma of integrator 1's OTA at -4.6e9 V, vdd at
      1.7e7 V).
      The same kind of excursion (latch nodes at 300 V) at 21.3817 us still ended in a cut step.
   #. The kit's PSP 103 MOS model, compiled through OSDI, has no limiting of its terminal voltages, so
      nothing holds the iterates back. At that bias the SRH term of its JUNCAP2 junction model,
      wsrhstep = 1 - sqrt(1 - 2 psi* / (vbi - vjsrh)), takes the square root of -1.3e-7, because at a
      forward junction voltage of order 1e7 V the smoothing of vjsrh loses its margin to round-off.
      The first invalid operation of the whole run after 21.37 us is that square root in psp103.osdi.
   #. From that iteration every node, branch current and device quantity is NaN (ngspice's debug
      output names vdd, the first node). The step is cut by 8 again and again down to 6.25e-21 s,
      because each retry starts from the NaN iterate.
   #. ngspice then names the last device that flagged non-convergence. Q1A is the first npn13G2 of
      the netlist and so the last VBIC instance loaded, which is why the report always named the
      first device of the 1x group, in either front end.

   The front end's kicks, bias and decoupling therefore play no part, and the front-end trials above
   could not help. A looser tolerance lengthens the steps that land on the internal edges of clkgen,
   swlogic and the latch, which makes such a runaway more likely. Further trials at slow_cold, each with
   method = gear, xtrtol 7, reltol 1e-3 and chgtol 1e-13:

   .. list-table::
      :header-rows: 1

      * - Added setting
        - Stopped at (us)
        - CPU to the stop (s)
      * - none
        - 21.38
        - not timed
      * - KLU in place of Sparse
        - 16.63
        - 30
      * - pivrel = 0.5
        - 21.64
        - 113
      * - itl4 = 6, and itl4 = 4
        - 21.38, 21.38
        - 103, 112
      * - a breakpoint every ns over the first 24 ns after each clock edge (six pulse sources on
          resistors, so that no step there exceeds about 1 ns)
        - 20.77
        - 103
      * - rshunt = 1e9 (as a diagnosis only, since it would leak the integrators' summing nodes)
        - 22.88
        - 175
      * - tmax 0.25 ns
        - 26.26 at tt, -20 C; slow_cold had not stopped at 73.7 us (2017 s) and was ended by the
          2400 s guard
        - 581; 2388

   KLU, the pivot threshold and the iteration limit do not remove the stop, and even steps of at most
   0.25 ns only move it (and cost as much CPU as the configured tolerances), so neither the linear
   solver nor the step length alone is the cause. In the
   traced run the runaway started in clkgen, whose stacked gates have internal nodes (x1_s, x2_s) that
   hold only junction capacitance, and in swlogic and the latch, and from there reached integrator 1.
   A cure needs voltage limiting in the Newton iteration of the MOS devices. The kit's PSP 103 source
   has no $limit, so the compiled model has none, and the sensor deck keeps the configured tolerances.

Slower switch-drive edges tried
   The logic of clkgen and swlogic switches in tens of picoseconds (10 to 90 % in the phases circuit
   at tt: 60 to 150 ps into the switch gates, 50 ps at ck, 55 to 75 ps at x1 and x2), far faster
   than the switches need. A copy of the sensor deck at tt, stopped at 22 us so that it covers the
   first 6 us of clocking, shows where the timepoints go at the configured tolerances. 25344 of its
   28692 accepted points fall in the 6 clocked microseconds, about 528 a half period, 96 % of them
   within 30 ns after a clock edge. 12691 steps are shorter than 10 ps, and 10734 steps were
   rejected. The burst after a rising clock edge follows the events of clkgen and swlogic:

   .. list-table::
      :header-rows: 1

      * - After the clock edge (ns)
        - Nodes crossing half supply
        - Timepoints
      * - 0 to 2
        - ck, ckb, x2, p2e, t2
        - 117
      * - 4 to 6
        - p2, sa, sa_n, sc, sc_n, q2, q2_n
        - 98
      * - 8 to 10
        - b2 (slow), c2, y2, x1, p1e, t1
        - 92
      * - 10 to 14
        - a1 (slow), p1, q1, q1_n, lat
        - 123
      * - 14 to 18
        - b1 (slow), c1, y1
        - 42

   ngspice does not name the node that limits a step. Among the saved nodes the steepest at the
   steps below 100 ps was p1e or p2e (about 1700 steps each), then sc, p1, p2, t1 and t2 (1300 to
   1400 each) and clkgen's early-delay nodes a1 and a2 (1000 to 1270).

   Two sizings were tried on netlist copies. In the first, every 0.13 um device of clkgen and swlogic
   had L = 0.5 um, and each two-input stack had the input that moves last next to the output. Its
   edges into the switches were 150 to 680 ps at tt, but the phases circuit found no operating point
   at slow_cold (gmin and source stepping failed), because the stack node x1_s of clkgen's NAND floats
   while ck and y2 are both low. The second sizing replaced each NAND of clkgen with a pass gate and a
   pull-up (x1 follows c2 while ck is high and is held at vdd while ck is low, and likewise x2), so
   that clkgen has no stack node, with L = 0.5 um in clkgen and L = 0.4 um in swlogic. With 0.5 um in
   swlogic the operating point at slow_cold was lost again, from the stack node of chb_r, which floats
   while chop and chop_d are low. The second sizing gave these figures in the phases circuit:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Pass-gate clkgen, tt
        - Pass-gate clkgen, slow_cold
        - Present cells, slow_cold (phases bench)
      * - Slowest edge into a switch (ns)
        - 0.52
        - 0.62
        - 0.22
      * - Non-overlap (ns)
        - 5.20
        - 5.89
        - 4.99
      * - Early copies ahead (ns)
        - 4.75
        - 5.51
        - 5.12
      * - Chopper break-before-make (ns)
        - 0.49
        - 0.57
        - 0.59

   Each run below is a copy of the sensor deck, one thread on a shared machine (so CPU figures spread
   by about 10 %), with method = gear. The runs at reltol 1e-4 and 3e-4 keep trtol at 1, as the sensor
   deck does, and "looser" is reltol = 1e-3, chgtol = 1e-13 and xtrtol = 7.
   The window runs stop at 22 us, after the first 6 us of clocking.

   .. list-table::
      :header-rows: 1

      * - Run (corner, span)
        - Cells
        - reltol
        - Result
        - CPU (s)
      * - tt, window
        - present
        - 1e-4 (configured)
        - 28692 points, 127106 iterations
        - 570
      * - tt, window
        - L = 0.5 um
        - 1e-4
        - 32382 points, 140029 iterations
        - 607
      * - tt, window
        - pass-gate clkgen
        - 1e-4
        - 29948 points, 129521 iterations
        - 505
      * - tt, window
        - present
        - 3e-4
        - 21295 points, 98351 iterations
        - 339
      * - tt, window
        - pass-gate clkgen
        - 3e-4
        - 21670 points, 94309 iterations
        - 399
      * - tt, window
        - present
        - looser
        - stopped at 21.26 us
        - 80
      * - tt, window
        - L = 0.5 um
        - looser
        - 5916 points
        - 118
      * - tt, window
        - pass-gate clkgen
        - looser
        - 5792 points
        - 89
      * - slow_cold, window
        - present
        - looser
        - 5896 points
        - 116
      * - slow_cold, window
        - pass-gate clkgen
        - looser
        - stopped at 20.88 us
        - 82
      * - slow_cold, full 85.5 us
        - present
        - 3e-4
        - count 95 (95 in CI), 214797 points, 1068709 iterations
        - 3411
      * - slow_cold, full 85.5 us
        - pass-gate clkgen
        - 3e-4
        - count 95, 224350 points, 1064728 iterations
        - 3294
      * - tt, full 85.5 us (deck of the CI run of d3bddf5)
        - present
        - 3e-4
        - count 111 (111 in CI)
        - 3619
      * - fast_hot, full 85.5 us (the same)
        - present
        - 3e-4
        - count 139 (139 in CI)
        - 3561
      * - tt at -20 C, full 85.5 us (the same)
        - present
        - 3e-4
        - count 95 (95 in CI)
        - 3638
      * - tt at 110 C, full 85.5 us (the same)
        - present
        - 3e-4
        - count 139 (139 in CI)
        - 3652

   The four full runs at reltol 3e-4 ran side by side with nothing else on the machine, against about
   4000 s for each of the five CI runs at 1e-4 side by side, so 3e-4 runs every case to the end with the
   CI counts but saves only about a tenth of the CPU.

   Three times slower edges left the timepoints and Newton iterations of every clock edge unchanged
   within about 10 %: each edge still takes about as many steps, only longer ones, so the burst
   stretches from 17 to 21 ns after the edge. Whether a looser run gets through a window changes with
   the cells and the corner in both directions (the pass-gate cells ran the looser tt window in which
   the present cells stopped, and stopped in the slow_cold window that the present cells ran through),
   so the runaway is not bound to the edge rate. At reltol = 3e-4 both cells ran slow_cold to the end
   with the configured deck's count, the present cells as well as the pass-gate ones. The two full
   runs shared the machine with two others, so their CPU is not comparable with the CI figures, and
   tt and fast_hot were not run at that tolerance. Neither sizing cuts the CPU or proves a looser
   tolerance, so clkgen, swlogic and the sensor deck keep their present form.

Sensor run CPU
   In the CI run of 9f80229 each sensor run took 5090 to 5240 s of CPU beside the four others, against
   3956 to 4113 s in the CI run of d3bddf5, with the same circuit and the same counts. The controller's
   RTL changed in between, so two copies of that run's tt deck, stopped at 22 us (6 us of clocking),
   ran side by side on the otherwise idle machine after it, one with the present ardtherm_ctrl and one
   with the one of d3bddf5: 28645 and 28702 timepoints in 527 s and 510 s of CPU. The window as landed
   at d3bddf5 took 28703 timepoints in 320 s at the design review. The new RTL adds no timepoints, and
   each timepoint cost this machine about 1.6 times as much CPU as then, so the rise comes from the
   machine, not from the deck. The same deck of 449 PSP instances took 3663 to 3871 s a run in the CI
   run of 6a82ef9 and 3256 to 3403 s in the CI run of 7d45e78, both on clean clones with nothing else
   running, so CPU time moves by about a tenth between runs on this machine. The run time of the sensor
   bench stays listed in signoff/pending.

Parallel fingers merged in the extracted OTA and sw1
   Magic's extraction names every finger of the drawn OTA apart (111 PSP instances against 54 in its
   schematic), and the sensor deck holds the OTA twice. The build now merges the fingers that share
   drain and source, gate, bulk and length into one device with the summed width, junction areas and
   perimeters and ng set to the number of fingers, and drops the two dummies whose four terminals are
   one net (layout/merge_fingers.py). Given to signoff through the cells' extracted key, the merged
   netlist matched the schematic in netgen. The ota1 bench at tt gave 68.09 dB, a phase margin of
   67.02 deg and a common-mode margin of 84.38 deg on the merged netlist, against 68.09 dB, 65.33 deg
   and 84.22 deg finger by finger (signoff sim at tt, and the CI run of 9f80229). The margin differs
   although the devices, areas and parasitic capacitors are the same, so PSP treats ng fingers of one
   instance not exactly as the same fingers apart; the cause was not traced further.

   Copies of the CI run's tt sensor deck stopped at 22 us (6 us of clocking), run four side by side
   on the otherwise idle machine:

   .. list-table::
      :header-rows: 1

      * - Deck
        - PSP instances
        - Timepoints
        - CPU (s)
      * - as in the CI run of 9f80229
        - 524
        - 28645
        - 576
      * - OTA and sw1 merged
        - 406
        - 28618
        - 465
      * - reltol 3e-4
        - 524
        - 21231
        - 497
      * - OTA and sw1 merged, reltol 3e-4
        - 406
        - 21242
        - 345

   With both, full runs of the first-cut macro gave the CI counts with about a third less CPU, four to
   eight runs side by side: slow_cold count 95, mu_error 0.00065, mu_diff 0 in 3490 s (signoff sim at
   slow_cold on 7e1b266), and tt at 27 C, -20 C and 110 C counts 111, 95 and 139 in about 3450 s
   each, against 5090 to 5240 s in the CI run of 9f80229. The sensor deck sets reltol 3e-4 itself, and
   every other bench keeps the configured 1e-4.

   The CI run of 1bce8f8 took the merged netlist in every bench, with the element-matching front end
   in the macro. The sensor runs at tt, 27 C, -20 C and 110 C gave the counts 111, 95 and 138 in 3122
   to 3245 s of CPU with 449 PSP instances, five side by side. Two failures stopped it. The fast_hot
   sensor run stopped at 61.0 us with a timestep too small in the front end's first npn13G2, the
   runaway of the looser tolerances above, at reltol 3e-4. At slow_cold the operating point of two
   block runs with the merged OTA was not found (the sensor's skewed OTA in chop state 1, and the model
   bench's noise run of integrator 1 on the die without mismatch and on 4 of 8 samples), while the same
   skewed-OTA deck with the OTA finger by finger found it (offsets of -12.54 and +12.54 mV). The
   extracted key was therefore taken away, every block run simulates the extraction finger by finger
   as before, and only the sensor bench merges the fingers of the OTA and sw1 in its own copy of the
   netlist, with the configured reltol of 1e-4. A CI run on that state, stopped early, lost the same
   operating point in the model bench's offset deck at slow_cold on samples 3 and 5 with the OTA
   finger by finger, so the merged netlist was not the cause. Every one of those decks converged
   without the element-matching front end (slow_cold and samples 1, 3, 5 and 8), which the offset and
   gain decks hold only as a load on vbp and vbpc, and the noise deck of sample 1 converged with a
   .nodeset of 0.65 V and 0.69 V on the front end's outputs and group nodes (0.819 mV rms, against
   0.810 mV with VBE1 and VBE2 from ideal sources). In the next CI run (dc9542f) the noise deck with
   that nodeset still lost its operating point on samples 3 and 7 at slow_cold. The OTA offset and gain
   decks now leave the front end out, and the noise deck takes VBE1 and VBE2 of the front end's state 0
   at the run's temperature from the model bench's own front-end sweep as ideal sources, which leaves
   the front end's own noise out of the estimate (about 1 % of the output noise on sample 1 at
   slow_cold). The merged netlist in every bench was not run again.

Packet bench steps bound by the print step
   The packet bench's transient took a print step of 0.5 ns without a maximum step, so ngspice held
   every step to 0.5 ns over the whole 20.6 us, and its four runs (held, step, held, wrap) took about
   27 minutes of CPU at tt beside other runs. With a maximum step of 5 ns the time step follows the
   truncation error, and the same bench took 8.8 minutes with the same figures within 2e-5 (signoff sim
   at tt).

OTA decks lost their operating point at slow_cold in the second chop state
   In the CI run of dc9542f the ota1 and ota2 decks found no operating point at slow_cold, so
   ota1_gain, ota1_pm, ota1_cm_pm, ota2_pm, ota2_cm_pm and both gain_swing rows had no value there.
   Both decks hold the element-matching front end in their context as the load of vbp and vbpc. In
   the ota1 deck at slow_cold, chop state 0 of state 1 converged (68.38 dB, 69.54 deg, cm 82.98 deg)
   and chop state 1 did not: gmin and source stepping failed, the first NaN showed in the bias core's
   node vn, and the transient fallback of the operating point did not settle through the decks'
   servo chokes. Trials on that deck that still failed: without rshunt, rshunt 1e9, gmin 1e-10,
   srcsteps 50, gminsteps 50, itl1 1000, the sparse solver, a ramped transient operating point,
   noopiter, and approximate nodesets of the front end's nodes. The KLU solver ended in a transient
   operating point with o1p and o1n at 0.155 V instead of about 0.495 V, a wrong point. The deck
   converged with ideal sources in place of the front end, or with nodesets of vbp and vbpc (or of
   the front end's outputs and group nodes) at their exact levels, which differ at each corner.

   Cause: the front end is the only load of vbp and vbpc, and those levels do not feed back into the
   bias core, yet with one shared bias cell the front end's nodes sit in the Newton path of the OTAs'
   operating point, and at slow_cold in the second chop state that path did not converge. Fix: in
   benches/ota_context.inc the front end hangs on a copy of the bias cell of its own (xbiasfe), whose
   OTA bias outputs are tied to vdd where its sinks stay in saturation. The copy gives the front end
   the same levels as the shared cell, as nothing of the front end flows back into the core. With
   it, signoff sim of ota1 and ota2 at slow_cold met every row (ota1 68.38 dB, 67.43 deg, cm 82.97
   deg, gain at swing 67.19 dB; ota2 67.04 deg, cm 81.41 deg, 66.39 dB). At tt and fast_hot the
   same runs gave the figures of the CI run of dc9542f within 0.02 dB and 0.01 deg (ota1 at fast_hot
   64.41 dB, 65.03 deg, cm 84.29 deg, 62.03 dB at swing; ota2 gain at swing 58.51 dB against 58.53 dB,
   the largest shift). The noise block run of the
   model bench keeps its ideal sources for VBE1 and VBE2 and takes neither the front end nor its copy.
   The CI run of 6a82ef9 gave the same figures at all three corners, and every OTA row met its limit
   at every corner.

Packet bench operating point by the transient fallback at slow_cold
   In the CI run of 6a82ef9 signoff noted that the packet bench reached an operating point only by
   ngspice's transient fallback. At slow_cold each of its four transients failed dynamic and true gmin
   stepping and source stepping, and the transient operating point ended at zero supply, as the deck
   intends, with VBE1 and VBE2 at about 7 mV; tt and fast_hot converged directly. Cause: the supply
   ramps from 0 V, so the operating point is taken at zero supply, but the sources that stand for the
   controller's selects, swap, rst and bs were written at the full 1.08 V from time zero, so the front
   end's select gates and the logic's inputs sat 1.08 V above a supply of 0 V, a state no chip sees,
   and at -20 C the off devices leave too little conductance for Newton's iteration to find it. With
   those sources rising with the supply, the operating point of the same deck at slow_cold converged
   without a fallback, with every node at zero. The bench's check that the selects do not move before
   the step now reads them from 15 us on, once the supply has settled, instead of from time zero.
   signoff sim of the packet bench at slow_cold on the mended deck found every operating point without
   a fallback and gave the figures of the CI run of 6a82ef9 within 2e-6 (VBE step 0.98708 against
   0.98708, dVBE step 0.98735, plain step 0.0023 % and wrap 0.0041 % of dVBE).
   In the CI run of 7d45e78 the packet bench reached every operating point without a fallback at all
   three corners, with the figures of the CI run of 6a82ef9.

Error budget
------------

Entries of the error budget read one source at a time
   A 2048-clock count falls up to 0.77 counts from the balance of its loop, and one count is 0.36 to
   0.39 C over the range, which would swamp every entry of the error budget but curvature. The model
   bench therefore reads each entry from noiseless loops by their balance, the bitstream mean with
   integrator 1's end state added back (Modulator.balance), which is exact for a loop with infinite
   gain whatever its capacitors and offset, and changes by less than 5e-8 in mu from 2048 to 16384
   clocks with a gain of 2000. One error source at a time is turned on, and its reading over the
   0.1 C grid is taken against the reference loop's, each with its own trim at 30 C. A model run with
   its block runs took 16 to 23 s of CPU at tt on 36d53ca and takes 23 to 31 s over the runs below.
   The figures, in C, are from ``signoff sim signoff/ardtherm.toml model --corner tt --samples 8 -j 2``
   and, at the other corners, ``--corner slow_cold --samples 0`` and ``--corner fast_hot --samples 0``,
   on e67f960.
   The columns tt, slow_cold and fast_hot hold the die without mismatch:

   ============  ======  =============  ===============  =========  ========
   Entry         Budget  tt             tt, 8 samples    slow_cold  fast_hot
   ============  ======  =============  ===============  =========  ========
   curvature     0.5     0.025          0.025 to 0.186   0.076      0.092
   matching      0.2     0.000          0.019 to 0.082   0.000      0.000
   capacitors    0.1     0.004          0.011 to 0.232   0.004      0.005
   offset        0.55    0.000          0.008 to 0.081   0.000      0.000
   gain          0.2     0.003          0.002 to 0.005   0.004      0.008
   trim          0.05    0.030          0.002 to 0.036   0.008      0.007
   quantization  0.28    0.276          0.273 to 0.295   0.284      0.276
   sum           1.88    0.338          0.414 to 0.734   0.375      0.388
   ============  ======  =============  ===============  =========  ========

   The offset entry holds the OTA offset left after chopping only. The charge injection outside the
   choppers needs the clocked bench of integrator 1, which is not built.

Capacitor entry over its share
   4 of the 8 samples at tt exceed the 0.1 C that the error budget gives to capacitor mismatch (0.177,
   0.195, 0.222 and 0.232 C). The entry follows alpha_1 at about 0.1 C per 0.1 % of alpha, for example
   0.232 C on sample 7 with alpha 12.028, so it is the same spread of the one VBE unit a side that
   leaves alpha_1 open, and it waits for the same fix.

Quantization entry over its share
   6 of the 8 samples at tt and the die without mismatch at slow_cold exceed the 0.28 C of the error
   budget, by up to 0.015 C (0.295 C on sample 7, 0.284 C at slow_cold). On sample 7 the count falls
   0.77 counts from the balance at 80.3 C, where one count is 0.38 C, so the 0.28 C of the budget
   holds only while the count stays within 0.73 counts of the balance.

Leakage into VBE1
   The leakage bench scales the shift of VBE1 with sw1 and sw2 attached by the shift that 3 nA into
   VBE1 of a third front end gives. ``signoff sim signoff/ardtherm.toml leakage --corner fast_hot``
   on e67f960 gave 0.674 nA into VBE1 against the 3 nA of the error budget, with VBE1 3.05 uV higher
   and dVBE 30.7 ppm lower than on the bare front end.

Charge injection outside the choppers
-------------------------------------

Injection bench
   The OTA's choppers cancel its own offset, but not the charge that the top-plate switches of sw1
   (t1 and t2) leave on the summing nodes at every phase end. The injection bench (benches/injection.py)
   clocks integrator 1 with the drawn ota, cmfb, sw1 and caps1 extracted, the bias cell for ibo1, vcmi
   and vcmo1, and clkgen and swlogic on a 4 MHz clock of 0.5 ns edges through 200 ohm. Integrator 2's
   sw2, caps2 and cmfb hang on the same drives and sample integrator 1's crossed outputs, as in the
   macro, with their virtual grounds held at vcmi and their outputs at vcmo2 in place of OTA 2. rst is
   held for 12 clocks, long enough for the switched-capacitor CMFB to bring the output common mode
   within about 2 mV of its level, and falls in phi1. VBE1 and VBE2 come from one source at the mean
   VBE1 of the front end's twelve states at the run's corner and temperature, each through the front
   end's output resistance, and bs, chop and rst reach swlogic through 200 ohm. With bs held low every
   cycle selects the dVBE packet, whose capacitors then move between equal levels, so no packet charge
   reaches the integrator while t1, t2 and the CMFB switches run as in a conversion.

   chop is low for 4 cycles, high for 8 and low for 4. The differential state (outp - outn) is read
   100 ns into every phi1, where it is flat within 0.1 uV, and the increments whose two readings see
   different chop levels are left out, because they hold the offset's own step at the output and the
   choppers' injection. drift_chop0_uv and drift_chop1_uv are the mean increments in each chop level,
   residual_uv their mean, and residual_mv the residual referred to the OTA input through Ci/Ct of the
   drawn caps1 (5 and 13 units, read from the netlist under test). The extracted top plate carries a
   further 65.6 fF to the 506.3 fF drawn (13 %, capacitor run of the model bench at tt in the CI run of
   36d53ca), which takes charge from an offset as well, so residual_mv is about 13 % larger than the
   offset that gives the same drift. The chop sequence is symmetric, so the finite-gain leak of about
   Ct/(A Ci) of the state per cycle cancels in the mean of each level. After each chop change and after
   the release the increments settle within about three cycles (76 uV in the first increment on sample
   1), which the 4-cycle quarters average down.

   budget_offset_c is the error that this residual alone adds to the reading. The error model runs the
   loop with the drawn capacitors of caps1 and caps2, infinite gain, no kicks or noise and the front
   end's mean over its twelve states (the model bench's front-end sweep at the run's corner), once with
   an offset of -residual_mv in both chop states, which gives the measured drift, and once without it.
   Both take 32768 clocks at every degree from -20 C to 110 C and the one-point trim from their own 30 C
   reading. The readings hold a few counts of quantization that differ between the two loops, so the
   smooth part (a polynomial of order 6) of the difference is taken. It is good to about 0.03 C. On the
   model bench's front-end sweep and capacitors at tt from the CI run of 36d53ca, an offset of 0.22 mV
   gave 0.572 C at 110 C this way and 0.545 C with 131072 clocks, close to the 0.55 C that the error
   budget books for it.

   Eight mismatch samples at tt (``signoff sim signoff/ardtherm.toml injection --corner tt --samples 8
   -j 3`` on 0bb2834) and the die without mismatch (the same with ``--samples 0 -j 1``) gave the
   following. Every sample holds injection_residual (-0.22 to 0.22 mV).

   ======== ============= ============== ============= ========== =============== =======
   Die      Chop low (uV) Chop high (uV) Residual (uV) Input (mV) Temperature (C) CPU (s)
   ======== ============= ============== ============= ========== =============== =======
   nominal  71.4          82.7           77.1          0.0296     0.10            211
   sample 1 2498.6        -1540.0        479.3         0.1843     0.45            231
   sample 2 945.3         -1774.0        -414.3        -0.1594    0.37            224
   sample 3 -2589.9       2805.3         107.7         0.0414     0.13            226
   sample 4 584.6         -831.5         -123.4        -0.0475    0.13            241
   sample 5 -5103.2       4885.3         -109.0        -0.0419    0.09            241
   sample 6 -7678.8       7931.5         126.3         0.0486     0.10            241
   sample 7 812.9         -1620.3        -403.7        -0.1553    0.34            218
   sample 8 -13543.1      13892.6        174.8         0.0672     0.16            218
   ======== ============= ============== ============= ========== =============== =======

   The drifts are output per cycle, the input column is residual_mv and the temperature column is
   budget_offset_c. The sigma of residual_mv over the eight samples is 0.117 mV, so its two sigma
   (0.234 mV) exceeds the 0.22 mV at two sigma that the error budget gives to the offset after
   chopping by about 6 %, and if the spread is normal about one die in seventeen lies beyond the row's
   limit. Eight samples give that sigma only to within about a quarter. Three samples have a magnitude of 0.155
   to 0.184 mV and the other five 0.041 to 0.067 mV, a grouping that eight samples can neither confirm
   nor explain. The error budget's answer to a residual beyond its share is chopping at system level,
   which is not built.

   With the quarter doubled (``signoff sim signoff/ardtherm.toml injection --corner tt --samples 2
   -D injection_quarter=8 -j 2`` on 0bb2834), samples 1 and 2 gave 0.1833 mV and -0.1573 mV, within
   2.0 uV (0.9 % of the limit) of the 4-cycle quarters, so 4 cycles a quarter are kept. Such a run
   takes about 317 s of CPU.

   A run holds 375 PSP instances (ota, cmfb twice, sw1, sw2, bias, clkgen, swlogic and the load of
   ibo2) and takes 201 to 225 s of CPU in its transient and 218 to 241 s in all, with three runs side
   by side on an 8-core machine that other jobs kept at a load of about 8 to 10. Of the 32 clocks, 12
   hold the reset, and the 8 us before the clock (the supply ramp and the bias start-up) take about 9 %
   of the timepoints.

Injection bench with light drives
   The first cut of the bench (41e4835) hung only integrator 1 on swlogic and loaded its outputs with
   40 fF a side in place of integrator 2's sampling capacitors. Its eight samples at tt (the same
   command with ``-j 3`` on 41e4835) gave -0.1622 to 0.1633 mV with a sigma of 0.111 mV, and the die
   without mismatch 0.0158 mV. With integrator 2's sw2, caps2 and cmfb on the drives, whose edges are
   then slower as in the macro, every sample's residual_mv rose by 0.003 to 0.021 mV (0.010 mV on
   average) and the nominal die's by 0.014 mV, up to a tenth of the limit, so the bench keeps them.
   That costs 40 PSP instances and about a tenth more CPU a run. The quarter check of the first cut
   (c607ea3) agreed within 2.1 uV.

Capacitor ratio of integrator 1
-------------------------------

alpha_1 against the unit area
   The kit's cap_cmim mismatch model scales every instance by its own Gaussian factor with a relative
   sigma of 1 % / sqrt(W L / 1 um2), which is 0.20 % for a 5 um unit, 0.14 % for 7 um and 0.10 % for
   10 um. alpha_1 takes the VBE and the dVBE capacitance of both sides, and the integration
   capacitors cancel from it to first order, so its relative sigma is the unit sigma times
   sqrt((1/Nv + 1/Nd)/2) for Nv VBE units and Nd dVBE units a side. The present array (Nv = 1,
   Nd = 12, 5 um) gives 0.147 %, of which the VBE capacitor sets 92 % of the variance. A sample then
   falls outside 0.1 % with a probability of 0.50, so 4 of 8 outside is the expected count. Only the
   total area of the VBE capacitor counts, and more units of one size buy exactly what one larger unit
   buys. All 8 samples fall within 0.1 % with a probability of 0.9 at a sigma of 0.040 %, which takes
   a VBE capacitor of 334 um2 a side (13 times the present unit, or one unit of about 18 um), and with
   a probability of 0.95 it takes 403 um2 (16 times). alpha = 12 ties the dVBE capacitor to the VBE
   capacitor, and the cs_ci_1 row (0.17 to 0.23) ties the integration capacitor to it, so the whole
   array grows by the same factor, and with it the load on ota1 and on the front end.

alpha_1 trials
   Three arrays took the place of caps1 in signoff sim of mismatch_caps1 at tt with 8 samples
   (``--corner tt --samples 8 -j 3``), on a copy of signoff/ardtherm.toml that takes caps1 from a
   scratch netlist of the trial array as a schematic without wiring. The present array on its
   schematic, run the same way, gives the figures of the CI run of 94f3e30, and on its extraction
   (``signoff sim signoff/ardtherm.toml mismatch_caps1 --corner tt --samples 8 -j 3`` on 36d53ca)
   those of the CI run of c127cb7. Every array a side has Nv VBE units, 12 Nv dVBE units and 5 Nv
   integration units. (a) is the present array of 7 um units, (b) takes 2 x 2 VBE units of 5 um and
   (c) the area that the analysis above asks for, arranged as (b) with 10 um units.


   ====== ========== ========= ========= ========= ==========
   Sample Present,   Trial a   Trial b   Trial c   Present,
          schematic                                extracted
   ====== ========== ========= ========= ========= ==========
   1      12.0015    12.0011   12.0075   12.0037   11.9791
   2      11.9933    11.9953   12.0099   12.0050   11.9946
   3      12.0203    12.0145   12.0032   12.0016   12.0013
   4      11.9905    11.9932   11.9921   11.9960   12.0264
   5      12.0176    12.0126   12.0062   12.0031   11.9926
   6      11.9982    11.9987   12.0014   12.0007   11.9979
   7      12.0161    12.0115   12.0085   12.0043   12.0276
   8      11.9789    11.9849   11.9913   11.9957   11.9770
   Range  11.979 to  11.985 to 11.991 to 11.996 to 11.977 to
          12.020     12.014    12.010    12.005    12.028
   Out    4          3         0         0         4
   ====== ========== ========= ========= ========= ==========

   The seeds are fixed and each trial keeps the instance order of the array it scales, so it draws
   the same numbers and every sample's deviation shrinks exactly with the unit's side: (a) is the
   present array times 5/7, and (c) is (b) times 1/2. (b) meets the row on these seeds by chance
   (sigma 0.074 %, all 8 inside with a probability of 0.22). On a second draw (``--seed 2``) it
   gives 11.983 to 12.012 with 2 of 8 outside. (c) meets it with 0.037 %. caps1 is unchanged,
   because every larger array breaks the settling of ota1 or of the front end (below), and the drawn
   caps1, not its schematic, is what the row judges.

Load of a larger array
   Per side the extracted caps1 holds 38.9 fF for VBE, 467 fF for dVBE and 196 fF of integration
   capacitance, with 54 fF of top-plate wiring (mismatch_caps1 at tt above). In phi2 the summing node
   carries about 0.56 pF against the 0.2 pF of feedback, a feedback factor near 0.26, and the output
   carries the series of both besides integrator 2's sampling. The table gives ota1's slowest loop in
   phi2 (the VBE packet state) from signoff sim of ota1 at tt, its phase margin in phi1, and the
   settling of VBE1 and VBE2 at slow_cold from signoff sim of frontend_settling, each on the same copy
   of the configuration with the trial array and the drawn array's wiring scaled with the array's
   side. The 0.1 % settling of ota1 is ln(1000) over 2 pi times the loop's crossover, as the loop has
   more than 95 deg of phase margin in phi2. The present array's figures are those of the extracted
   caps1 on 36d53ca.

   ========= ========== ========== ========== ========== ============== ==========
   Array     VBE area   ota1 phi2  ota1 0.1 % ota1 phi1  VBE1, VBE2 at  Margin at
             a side     loop (MHz) settling   margin     slow_cold (ns) slow_cold
             (um2)                 (ns)       (deg)                     (ns)
   ========= ========== ========== ========== ========== ============== ==========
   Present   25         18.5       60         65.3       95.8, 69.4     29.5
   Trial a   49         12.7       86         61.8       116.0, 85.5    9.3
   Trial b   100        7.6        145        60.8       124.8, 118.5   0.6
   Trial c   400        2.3        479        64.9       125.2, 125.0   0.1
   ========= ========== ========== ========== ========== ============== ==========

   Trial (a) keeps ota1 within the 100 ns of its settling target but misses the front end's 100 ns
   at slow_cold by 16 ns, because the 1x group recovers from each phi1 edge into twice the sampling
   capacitance. (b) and (c) miss both, ota1 then needs more than the phase of at least 110 ns, and
   at (c) VBE1 does not settle before the sampling edge at all. Keeping ota1 at the present speed
   would take its bias 1.45, 2.4 and 8 times the 10 uA, because its gm follows the current near weak
   inversion, and at (c) ota1 alone would then draw about 540 uA against the 400 uA of the
   supply_current row. The front end would need its unit currents raised in proportion too. No
   larger VBE capacitor meets alpha_1 without breaking the settling of the front end, and the row
   stays in signoff/pending. The runs: ``signoff sim COPY ota1 --corner tt -j 1`` and ``signoff sim
   COPY frontend_settling --corner slow_cold -j 1`` for each trial, and the same two benches on
   signoff/ardtherm.toml on 36d53ca for the present array.

Rotation of the VBE role estimated
   The unit capacitances of the 8 samples of the extracted caps1 at tt, which are the draws of
   mismatch_caps1 above (read with ngspice's show command in a copy of its deck), were put through a
   second-order charge-balancing loop of 2048 clocks in numpy at X = 0.85, 1.32 and 2.03. The VBE role
   sits on one of the 13 sampling units of each side and the other 12 take dVBE. The effective alpha
   is the mean dVBE capacitance of the dVBE packets over the mean VBE capacitance of the VBE packets,
   both sides weighted by their integration capacitors. With the pointer stepped after every VBE
   packet, every sample stays within 0.0004 % of 12, and with a step on every clock within 0.0015 %,
   against up to 0.229 % without rotation. What is left comes from the unequal share of packets that
   each unit takes within one conversion. The wiring of the drawn array (the 12.001 of alpha_1_drawn)
   is outside this estimate. The rotation needs a bottom plate of its own and three switches for each
   unit and a redraw of caps1 and sw1, and is not built.

Crossings
---------

Front-end settling at the crossings
   The crossings run on 36d53ca (``python3 benches/crossings.py 3``, which writes doc/crossings.rst)
   gives frontend_settling at every crossing. It took 7204 s of user and 18 s of system CPU in 44.4
   minutes on 3 cores beside other work. The run of 2026-12-25 on the circuits of 23980b4
   (``python3 benches/crossings.py 8``, one signoff sim a crossing, 4699 s of CPU in 39.1 minutes)
   gives the same figures.

   ============================= ========== ========== ===========
   Crossing                      VBE1 (ns)  VBE2 (ns)  Margin (ns)
   ============================= ========== ========== ===========
   ss_low_hot                    100.1      70.7       25.2
   ff_low_hot                    62.8       61.3       62.4
   ff_low_cold                   82.5       83.7       41.5
   ss_wcs_hbt_bcs_passives       96.1       102.4      22.9
   ff_bcs_hbt_wcs_passives       71.8       49.3       53.4
   ============================= ========== ========== ===========

   VBE1 misses the 100 ns settling target by 0.1 ns at ss_low_hot (ss, 1.08 V, 110 C, wcs passives
   and HBT), and VBE2 by 2.4 ns at ss_wcs_hbt_bcs_passives (ss, 1.08 V, -20 C, wcs HBT, bcs
   passives). The margin to the sampling edge stays positive at every crossing, so every sample is
   still taken inside the 0.05 % band. The rows judge tt, slow_cold and fast_hot, where they are met.
   The circuit is unchanged, and signoff/pending holds the two misses.

Crossings document from signoff's tables
   doc/crossings.rst was built by parsing what ``signoff sim`` prints. Written instead from the table
   and values that the command leaves in its folder, one run over all five crossings lost every value
   of the OTA rows, because signoff leaves no value of a row that one of its runs could not measure,
   and the OTA decks fail at ss_wcs_hbt_bcs_passives. ``benches/crossings.py`` now runs one
   ``signoff sim`` a crossing, keeps each crossing's table, and reads the corners from
   crossings/crossings.toml instead of a copy of them.

OTA decks without an operating point at ss_wcs_hbt_bcs_passives
   In both runs the ota1 and ota2 decks found no operating point at ss_wcs_hbt_bcs_passives. Gmin
   and source stepping failed, the transient operating point stopped with a timestep too small at the
   bias core's node vn, and every figure of both benches was lost there (ota1 spent more than 16 minutes
   of CPU on its retries). The crossings run of f8b9c6d, on an earlier front end and OTA context, gave
   67.3 dB and 64.5 deg for ota1 at that crossing. Every other bench converged there, the packet bench
   with integrator 1 and the same bias cell included, so the decks' operating point is the suspect, as
   at slow_cold in the CI run of dc9542f. It is not mended, and signoff/pending holds it.

Packets against the model
-------------------------

Packet fit of the sensor run
   The sensor bench reads integrator 1's differential state once a cycle and fits its increments
   (model/packets.py) against bs, the chop state and the state itself: a VBE and a dVBE packet, each
   the mean of its two chop states, one offset for each chop state, a chop-dependent part of the
   packets and the leak of the finite gain. The model's packets are those of the same cycles, bits and
   front-end states from its own block runs at the run's corner and temperature
   (loop.first_packets). The fit takes the mean of the two chop offsets from the model, because bs and
   the chop states span only three constant directions and cannot tell that mean from a shift of both
   packets.

Increment at the chop inversion
   The first fit left 2.6 mV rms at tt, 27 C, nearly all of it one cycle: the increment across the
   mid-conversion chop inversion, which carries the inversion's one-off step (-0.213 V against about
   -0.25 V for a plain dVBE packet). The fit now leaves out the increment that spans an inversion.

Packets that follow the chop state
   With the inversion left out the fit still left 1.27 mV rms. Every VBE packet in chop state 1 came
   out 1.86 mV above the fit. The bench's skew of OTA 1 makes the packets themselves depend on the chop
   state: at tt, 27 C both packets are 1.31 mV (about 0.55 %) smaller in chop state 0 than in chop
   state 1. The fit now holds that part as a term of its own and takes each packet as the mean of its
   two chop states, as the conversion does. It leaves 8 uV rms, and its leak (-1150 ppm of the state a
   cycle) is the model's (-1149 ppm).

State read in phi1, not at the end of phi2
   The state is read at the falling edge of p1e, where integrator 2 samples it. Read 2 ns before p2e
   falls, the same run's increments left 658 uV rms and a leak of -6700 ppm. At the start of every phi1
   the charge on the integration capacitors moves by about -0.9 % of the state and returns at the next
   phi2 (the packet bench without the skew at tt: the state falls from 268.37 mV at the end of phi2 to
   266.05 mV in phi1, and the summing nodes' charge shows the same step). The loop sees the state in
   phi1, so the fit reads it there. The model has no such step.

dVBE packet below the model's
   In the three sensor runs at tt (signoff sim signoff/ardtherm.toml sensor --corner tt, read by the
   fit of caf1379), the fitted VBE packet lies -210, -140 and -40 uV from the model's at -20, 27 and 110
   C (0.07 % at most), and the dVBE packet 910, 1082 and 1454 uV (0.53 to 0.55 %) below the model's in
   size, so the X that the transistors read is about 0.5 % above the model's. The runs at slow_cold and
   fast_hot (signoff sim of the sensor bench on 87fb7c2) gave -233 and 27 uV for the VBE packet and 819
   and 1673 uV (0.48 and 0.63 %) for the dVBE packet. The front end is not the
   cause: the sampled dVBE of the run (42.826 mV at 27 C) agrees with the model's front end (42.819 mV).
   Nor is the merge of the OTA's and sw1's fingers: the tt deck of the packet bench from the CI run of
   36d53ca, run again by hand with the sensor bench's merged netlist and with its plain one, gave the
   same steps within 4 uV. The same deck was also run with the sensor bench's skewed OTA in each chop
   state and once with the state saved through both phases. The packet bench without the skew reads the VBE step 0.74 %
   and the dVBE step 0.93 % below the model's (in phi1, the dVBE step with the model's leak added), a
   ratio error of 0.19 %, and with the skew in either chop state the chop means of both steps agree with
   the sensor fit within 20 uV, so the skew raises the ratio error from about 0.2 % to 0.5 %. The cause
   in the circuit, most likely the step of charge at the start of phi1, is not found, and the model
   does not hold it. packet_vbe_model and packet_dvbe_model stand in signoff/pending.
