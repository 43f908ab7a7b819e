Design review
=============

This table follows each finding of the plan's review through to the bench, row, run or
fault that covers it in this project. A finding whose cover is not built yet is also a
row of signoff/pending. The figures quoted come from the schematic runs that the design
notes describe.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The plain loop misses line regulation and PSR, because MP2 and MN1 take the whole
       supply change.
     - fatal
     - Cascodes MP1C and MP2C on vpc and MN1C on vnc. The plain loop was measured once
       (23.5 to 26.8 mV/V, 32.7 dB at tt) and kept in the design notes.
     - linereg (line_regulation, codes 0, 16 and 31, with the source-drain voltages of
       MP1, MP2, MN1 and MN2 at 3.0 and 5.5 V), psr (psr_1khz), function at ss_cold
       for the headroom
   * - R2
     - A sense NMOS with its source at vss releases the loop far below its operating
       point.
     - fatal
     - The sense is a replica of MN2 (MSa, MSb) over its own pnp unit against a weak
       pull-up.
     - startup at every corner at -40 and 125 C; the 1 us and 1 ms ramps run once by
       hand (design notes). The release point misses the 20 to 50 % band (pending:
       startup-release).
   * - R3
     - The startup bench passes a dead loop whose VREF sits still.
     - serious
     - settle_us stands only if I1 is above 0.5 uA and VREF within 1.10 to 1.30 V at
       400 us.
     - startup row; fault tests/faults/startup_injector_tied.patch, which ties the
       injectors' gates and must fail the startup row
   * - R4
     - A weak cascode bias leaves MP3 and MPB in triode.
     - serious
     - Bias diode MPD at W/L 0.5/10 and a cascoded feed (MPS, MPSC).
     - function bench prints the source-drain and saturation voltages of MP3 and MPB1
       (0.273 V against 0.158 V for MP3 at ss_cold)
   * - R5
     - The noise bench reads the kit's negative switch noise.
     - serious
     - Noise at code 31, every contribution checked for a negative or nan term. The
       trim inverters' NMOS were lengthened to L = 4 um, as the kit also gives them
       negative noise at L = 0.5 um.
     - noise bench with scripts/noise_check.tcl; tests/noise.test with a resistor
       divider of known noise; codes 31 and 16 compared once at tt (design notes)
   * - R6
     - The model's VT ln 4 and nominal mirror ratios miss by more than 2 mV.
     - serious
     - Fit dVBE(T) and the branch currents from block runs at each corner.
     - model_fit and model benches at every corner (model_agreement, pnp_ratio). The
       recorded tt pnp block reads 1.11 % above VT ln 4 at -40 C, not the review's 0.4
       to 0.6 %, because the kit's reverse Early voltage adds about 0.6 % to the 0.41 %
       of recombination. The review's test stays as a listed miss (pending:
       r6-dvbe-band), and tests/model_fit.test holds the recorded 1.0 to 1.2 %.
   * - R7
     - Leakage out of vp at 125 C moves VREF.
     - serious
     - Leakage budgeted at 0.4 nA, modelled or shown negligible.
     - one dc sweep at ff_hot with and without the injectors, 10.5 uV apart at 125 C
       (design notes)
   * - R8
     - The loop-gain formula was wrong.
     - minor
     - Corrected to 2 / (2 + ln 4).
     - loop bench (loop_gain) at every corner
   * - R9
     - The bias stack draws twice its budget.
     - minor
     - Budget corrected.
     - supply bench (supply_current)
   * - R10
     - VREF at ff_hot nears 1.30 V with the plain loop.
     - serious
     - The cascodes of R1.
     - vref_untrimmed at ff_hot, best_code of the trim search at ff_hot

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With the loop off, vpc sits at vdd and cuts off every mirror unit under its
       cascode, so an injector on vp alone can't start the loop. A fast supply fall
       leaves vpc above the new supply. A run with MI2 taken out failed to start at tt
       and ss_cold in the startup, startup_vpc and supply_step benches, so the case held.
     - fatal
     - The injector MI2 pulls vpc while the sense says the loop is off.
     - own rows startup_vpc_high (vp and vpc start at vdd) and supply_step (5.5 to
       3.0 V in 1 us at 150 us), both at every corner at -40 and 125 C
   * - 2
     - The rows that must hold on the extracted core are judged on the schematic.
     - serious
     - A kind analog configuration for pucbandgap_core with the extracted core put
       back, failing when that netlist is missing, and DRC and LVS of the core.
     - signoff/pucbandgap_core.toml (drc, lvs, pex, core_vref at every corner on the
       extracted core) and the core's layout key in signoff/pucbandgap.toml, so every
       row there runs on the extracted core; fault
       tests/faults/layout_q1_emitter.patch, which must fail lvs

Review of the built circuit and of the drawn-core plan
------------------------------------------------------

V1 and V2 were found by running the first circuit. R11 and R12 came from reading the
plan for the drawn core against the built netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A 2.5 V supply edge of 1 us lifts or drops VREF by 166 to 282 mV at every corner,
       and PSR falls to about 20 dB near 100 kHz.
     - serious
     - Trim switches at W/L 8.5/0.5 um, whose gate charge at vdd was the largest cause;
       a 7.2 pF MIM filter across R2; a 9 pF PMOS capacitor from vp to vdd. PSR at
       100 kHz is now 47 to 50 dB (design notes).
     - supply_step bench, stepping both ways, own row supply_edge (at most 30 mV) and
       supply_step at every corner at -40 and 125 C; startup and startup_vpc_high with
       the filter in
   * - V2
     - Untrimmed VREF has a sigma of 38 to 41 mV over the mismatch samples, past both
       ends of its window, and the tempco trim leaves the offset in place.
     - serious
     - The breakdown gave 84 % to the PMOS mirror and 16 % to the pair. Mirror units of
       two 5/20 um devices in series, pair and start-up replica at 60/7.5 um.
     - own row vref_spread (sigma of function.vref over 30 samples, at most 15 mV); the
       200-sample tempco run (17.5 to 23.1 ppm/C, VREF after trim sigma 9.7 mV),
       recorded in the design notes
   * - R11
     - Device probes find no vector on the extracted core, so the function bench would
       be voided.
     - serious
     - The function bench prints headroom from net voltages; the saturation voltages
       were compared once in a schematic run.
     - function bench with the core's layout key set (every row of
       signoff/pucbandgap.toml); the saturation voltages in the design notes
   * - R12
     - A filter to vss takes Q2's current while vref is low and stalls the start-up.
     - serious
     - The filter sits across R2. On the built circuit 6.7 pF to vss did not slow the
       start-up, while 10 pF to vss took 81 us against 49 us across R2 at ss_cold and
       125 C.
     - startup and startup_vpc_high at ss_cold at -40 and 125 C with 2 and 8 filter
       units, the supply-edge row at ff_hot (design notes)

Review of the drawn core and of the plan for the other blocks
-------------------------------------------------------------

V3 was found by running the circuit with its core extracted at the CI corners and the
crossings. D1 to D5 came from reading the plan for the bounded start-up and the drawn
bias, start-up and trim blocks against the built netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - V3
     - After a 10 us ramp to 5.5 V, VREF peaks at 2.28 to 2.39 V and the PTAT outputs
       at up to 27 times their final current, because the injectors' gate follows the
       supply.
     - serious
     - The injectors' gate is clamped one VGS above ns by MC, and MI1 and MI2 mirror MC
       from a self-biased pull-up that rises about 1.4 times from 3.0 to 5.5 V. They
       mirror it at five times since the pull-up was cut to 0.2 uA.
     - own rows startup_vref_peak (at most 1.30 V) and startup_iptat_peak (at most 2)
       at every corner, 3.0 and 5.5 V, -40 and 125 C; the startup bench prints the
       release point, which misses its band (pending: startup-release)
   * - D1
     - An injection larger than the replica's trip current releases on injection alone
       and lifts every mirror output with it.
     - serious
     - Each injector carried at most 0.9 of the pull-up's current, the trip current,
       with the replica on nine pnp units (design notes, attempt 3). Since the pull-up
       was cut to 0.2 uA, each injector carries five times it, so this fix no longer
       holds. The two rows below still pass, and the release point is printed by the
       startup bench.
     - startup_vref_peak and startup_iptat_peak at ff_hot and ss_cold; the off-state
       injector currents at both supply ends, recorded in the design notes
   * - D2
     - Settling from below with the 7.2 pF filter can't reach 30 us, and the plan's
       65 us at ss_cold and 125 C leaves the injection's charge of vp out.
     - serious
     - The start-up budget stays at the 100 us row. The injection has to discharge the
       9 pF on vp by about 1.5 V, which set the pull-up's size (design notes).
     - startup row at every corner at -40 and 125 C, with its margin in the README
   * - D3
     - A dip shorter than the filter's time constant re-fires the start-up onto a
       charged filter.
     - serious
     - The bounded injection keeps the mirror current near its final value, so a
       re-fire does not lift VREF.
     - brownout bench: own rows brownout_vref_peak (at most 1.30 V) and
       brownout_recovery (at most 100 us) after dips to 0.8 and 2.0 V of 2 and 20 us,
       from 3.0 and 5.5 V, at every corner and both temperature ends
   * - D4
     - Codes 0 and 31 set all five bits alike, so a missing inversion or swapped bit
       lines pass the trim row.
     - serious
     - One deck steps all 32 codes with the pins through 10 kOhm.
     - own rows trim_monotonic and trim_bit_weight of signoff/pucbandgap_trim.toml at
       every corner; the planted fault tests/faults/trim_bits_swapped.patch fails
       trim_bit_weight
   * - D5
     - VREF hardly moves with the cascodes lost, and the wiring between the drawn
       blocks carries no load.
     - serious
     - The bias block's locked row is line regulation with the bias extracted. The top
       level carries estimated wire capacitance on vp, vpc, vn, vnc, b4 to b0 and vref.
     - bias_line_regulation of signoff/pucbandgap_bias.toml at every corner; the
       supply-edge and PSR rows of signoff/pucbandgap.toml with the top-level loads in

   * - E1
     - A 1 uA bias stack at the old sizes lets vpc rise, so the cascoded mirror falls
       into triode at ss_cold, costing line regulation and the supply-edge row.
     - serious
     - The stack is cut at constant current density. The diodes are lengthened with
       their current (MPD four 0.5/9.5 um, MND four 0.5/12 um), so vpc and vnc move by
       at most 20 mV.
     - own rows mirror_headroom and mirror_headroom_hot (function bench, at least the
       stack's saturation voltage plus 0.1 V, every corner at -40 and 125 C);
       line_regulation, bias_line_regulation and supply_edge, before and after the cut
       in the design notes
   * - E2
     - The same cut lowers vnc into MN1's headroom, and VREF bends at the cold end.
     - serious
     - MND is lengthened with its current, so vnc stays where it was.
     - own row mn1_headroom (at least 80 mV, every corner at -40 and 125 C); tempco at
       ss_cold before and after the cut in the design notes
   * - E3
     - An off signal copied from vp turns the start-up off on its own injection.
     - serious
     - The injectors stop when the replica of MN2, with its gate on vn, sinks the
       pull-up's current. No copy of vp and no latch is used. Two start-ups whose
       second replica unit also turned the pull-up's source off were built and
       dropped, because ngspice then found no dc operating point at many sweep points
       or read the loop off (design notes).
     - own rows startup_fires and enable_fires (at most one firing, every corner, both
       supply and temperature ends); startup and enable_settle
   * - E4
     - The 0.3 uA start-up budget leaves out the always-on kick chain.
     - minor
     - The kick chain's gates sit on pd, with 24 units, because 36 started the
       reference too late at ss_cold. The start-up's reference and pull-up keep
       running at a fifth of their former current, so the start-up draws 0.92 uA and
       the IP 3.87 uA at tt and 5 V (``make supply-table`` on commit a6076d7,
       schematics). The 0.3 uA of the plan stays open in signoff/pending
       (startup-current).
     - own row idle_current; the datasheet's supply current by block (make
       supply-table); the startup row at ss_cold, 3.0 V and -40 C
   * - E5
     - Pulling vref to vss alone drives node B below ground through the filter.
     - minor
     - MDB pulls node B down ten times harder than MDR pulls vref. Node A and MN1's
       drain a1 are held too (MDA, MDC), because the falls of vn and vnc pushed them to
       -0.46 V.
     - own rows node_b_min and node_a_min (at least -0.3 V, every corner, both supply
       and temperature ends)
   * - F1
     - Datasheet and README claims held under fewer conditions than stated: PTAT
       compliance, en-low current, single trim, vref impedance.
     - minor
     - Claims narrowed in words.
     - The datasheet's words; no bench moves the PTAT pins or holds trim pins inside
       their rails.
