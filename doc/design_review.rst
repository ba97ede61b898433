.. ----------------------------------------------------------------------------
.. design_review.rst : findings of the design reviews and their cover
.. ----------------------------------------------------------------------------

================================
sar10 design review findings
================================

1. Findings
===========

The plan was reviewed before design by reviewers who were given only the
specification and the plan (R1 to R9), and again later from the same two
documents (R10). R11 was found in the first transistor-level runs, and R12
to R16 in a review of the first transistor-level converter from its
netlists, sign-off run and waveforms. R17 to R29 come from a review of the
later changes (thick-oxide top switches, the sampling-gate ramp, the drawn
array's floorplan, the route loads and the comparator's self-timed reset) by
a reviewer given only the specification, the plan and a description of the
changes, with no simulation of its own. R30 to R32 come from the runs of
the model of errors and noise. R34, R37 and R38 come from a review of the
plan beyond the specification (binary weights, the redundant decision on c,
the termination and the logic's power) by one reviewer given the
specification, the plan and the built design, working by hand calculation
and two small numerical checks; its findings R33, R35 and R36 concern the
background offset calibration, whose logic is built. Each
finding below was shown with a failing case. Each is closed by a change to
the plan or the circuit and covered by a bench, a row or a later run, or it
is marked open. A cover that belongs to later work is listed in
signoff/pending until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a sampling sub-array and only the lower side rising, yp and yn
       climb to 1.35 to 1.8 V at 1.08 V, the yp reset PMOS conducts and codes
       drop.
     - high
     - The sub-array and dummy never sample. They are held at vref while
       tracking and dropped to vss at r4, and a 1 Cu branch c on the main
       array samples and is held at vss.
     - dc bench prints the highest and lowest level of tp, tn, yp and yn at
       every corner (rows codes_typ and codes_corners).
   * - R2
     - A NAND SR latch sees its forbidden input when both double-tail outputs
       fall in reset, and the decision races the reset.
     - high
     - NOR SR latch that holds while both outputs are low, cleared by rst_n,
       and read by the logic half a clock after the comparator fired.
     - cmp_speed reads cmp after the comparator has returned to reset (row
       cmp_resolve); dc at every corner.
   * - R3
     - A TG sized only for 20 kohm at mid-rail is near 4 kohm at the rails,
       and the signal-dependent resistance gives about 1.9 mV rms of
       distortion at 100 kHz (51 dB).
     - high
     - On-resistance kept within a 2 kohm spread over 0 to 1.0 V at ss, 1.08
       V, -40 C, and the model adds the tracking error from the measured curve.
     - sw_ron prints the spread beside the locked mid-rail figure (row
       switch_ron). The model's bench measures the same curve at each corner
       and tracks the near-Nyquist sine through it and the 10 kohm source
       (row sndr, every corner).
   * - R4
     - At 1.08 V, ff, 85 C the top-plate reset PMOS is 80 mV past off and its
       leakage moves a code by up to 0.4 LSB over the 3.1 us hold.
     - medium
     - Narrow top switches at least 0.5 um long; the comparator's gate
       leakage is counted.
     - Rows hold_droop_cm and hold_droop_diff at every corner with vdd at
       1.08 V (hold_droop bench, extracted array, comparator firing). The
       differential row is met and the common-mode row is missed and
       pending, see R15 and R29.
   * - R5
     - The MSB is decided at 0.55 V common mode and the LSBs near 1.0 V. An
       offset change above 1.76 mV between them removes code 511 or 512.
     - medium
     - Design target of 0.3 mV sigma for the change, measured with the same
       seeds at both common modes; the fallback, a redundant decision on
       c after b3 with its correction in the logic's adder, is built and
       absorbs a change of up to 7.5 LSB (see R12 and R32).
     - Row cmp_offset_cm (cmp_offset at 0.45 V and 1.0 V common mode, the
       same 40 seeds at both, tt, ss_cold and ss_hot), missed and pending,
       see R12. The model draws each part's offset at the common mode of
       each decision from 16 seeds of trip pairs (row no_missing_codes at
       ss_cold and ss_hot, and its test with an offset that differs between
       the two common modes).
   * - R6
     - An untrimmed offset moves every threshold by Vos / k, so a full-scale
       sine clips on one side (51.6 dB at 10 mV).
     - high
     - SNDR is taken at -0.5 dBFS, as the median over 200 mismatch instances.
     - Row sndr at every corner (model, median of 200 instances) and the
       model's tests with a known offset.
   * - R7
     - The bridge error was under-budgeted and the yp parasitic left out.
       16 fF on yp gives 55.7 dB and 0.79 LSB INL.
     - medium
     - The error equation carries the dummy and the yp parasitic, yp is held
       under 3 fF and the budget carries 0.55 mV.
     - Error budget note; row bridge_step (cdac_step, extracted array);
       rows codes_typ and codes_corners with the extracted array in the dc
       bench; the yp rows of signoff/cdac.toml, where yp_all is missed and
       pending.
   * - R8
     - The comparator noise was budgeted at 0.55 V common mode, but the
       finest decisions are made near 1.0 V where the input pair's gm/I is
       lowest, about 1.8 times the noise.
     - medium
     - The .noise estimate is taken at vref less 1 LSB, 1.08 V, ss, 85 C, and
       the comparator is sized there for 0.30 mV.
     - The model's bench takes a .noise estimate of the first stage at vref
       less 1 LSB common mode at each corner (bench/model_cmp_noise.sp, an
       estimate, because ngspice has no periodic noise analysis) and draws
       it at every decision (row sndr).
   * - R9
     - The settling bound of 40 ns is broken at its own corner with cap wcs
       (41 ns), and the top-switch resistance was not counted.
     - low
     - The bound is 94 ns for 8.3 time constants in 781 ns, with both
       switches and cap wcs.
     - dc bench at every corner (row codes_corners).
   * - R10
     - Coupling from tp to yp adds to the 1 Cu bridge at 0.39 LSB per fF.
       At 3 fF the main-LSB DNL is -0.75 LSB and above about 3.6 fF the step
       is negative, so codes are missing in every part, while a dc run still
       passes within 1 LSB. Coupling from tp to a sub bottom plate costs 0.50
       LSB per fF.
     - high
     - Both couplings are in the error equation. The array holds tp-yp
       coupling under 0.5 fF and each tp to sub-bit coupling under 0.1 fF,
       and the model's SNDR and missing-code runs take the extracted values.
     - cdac_step sweeps an added coupling of 0 to 4 fF (schematic, tt:
       -0.07, -0.46, -0.84 and -1.21 LSB at 1 to 4 fF) and holds the
       main-LSB step in row bridge_step at every corner. The extracted
       couplings are held by rows tp_yp, tp_b2, tp_b1 and tp_b0 of
       signoff/cdac.toml (cdac_cap, extracted). The model's bench steps every
       branch of the extracted array, so both couplings are in its weights
       (rows sndr and no_missing_codes).
   * - R11
     - After a full-scale input step between two samples, as a near-Nyquist
       sine gives, tp rose to 1.48 V at r1 at ss, 1.08 V, -40 C, 0.4 V above
       the supply (input_step, schematic). The review put it down to the
       bottom plates following the input (about 11 ns) faster than the
       0.5/1.0 um top switches (about 34 ns) hold tp. A detailed run showed a
       second, faster part: the sampling gates turned on in 0.3 ns and the
       charge of the input node moved onto the bottom plates within 1 ns, while
       tp, held only by its own 0.1 pF to ground at that speed, rose with them.
       With 16/0.5 um thick-oxide top switches tp still reached 1.27 V.
     - medium
     - Closed. The sampling gates ramp on over about 25 ns (weak pull-up and
       pull-down in the gate drivers of sw_sample, fast turn-off), and the top
       switches are 10/0.5 um thick-oxide PMOS, about 5 kohm at ss_cold, which
       leak less than the thin-oxide 0.5/1.0 um switches did. The order of the
       edges and the sampling instant are unchanged.
     - Rows input_step_high and input_step_low at every corner (input_step
       bench, schematic): highest level 1.107 V at ss_cold (0.027 V over
       vdd), 0.014 V over vdd at ss_hot, under vdd at tt and ff_hot.
   * - R12
     - The trip points at 0.55 V and 1.0 V common mode differed by 0.76 mV
       sigma and 2.1 mV at worst at tt (40 seeds). A change above 1.76 mV
       removes code 511 or 512, about 2 % of parts.
     - high
     - Open. The first stage's gain, which divides the latch offset, was 4.5
       at 1.0 V and 8.6 at 0.45 V because the pair left saturation before
       the latch committed at 1.0 V. A slower integration and a larger latch
       bring the change to 0.34 mV at tt, 0.21 mV at ss_cold and 0.53 mV at
       ss_hot (cmp_offset, 40 samples at each, with the latch pair of R31),
       after three
       recorded attempts (failures note, entry 11). The fallback, a
       redundant decision on c after b3 corrected in the logic's adder, was
       reviewed with the binary weights (R34, R37, R38) and is built; it
       absorbs a change of up to 7.5 LSB between the MSB and the last bits.
     - Row cmp_offset_cm at tt, ss_cold and ss_hot (pending with its best
       figure) and the model's no_missing_codes and nmc_every_corner rows,
       which carry the change: 100 % at every corner on the final array
       (model bench runs of 2026-12-25, notes/model-study.md, section 6),
       where the same parameters without the redundant step give 99.0 % at
       ss_hot and ff_hot. The planted fault comparator_pair_bulk, an offset
       change of about 53 mV, still fails no_missing_codes.
   * - R13
     - The comparator benches took their low common mode at 0.55 V while tp
       and tn reach 0.47 V at the MSB decision.
     - low
     - Closed. cmp_offset and cmp_speed take 0.45 V and 1.0 V.
     - Rows cmp_resolve, cmp_offset_sigma and cmp_offset_cm.
   * - R14
     - Codes near full scale sit at the 1 LSB limit. Every DC input beyond
       +-0.75 V read 1 LSB off at tt, all outward, because the sub-array's
       weights add to 14/17 Cu instead of 7/8 Cu and the DAC spans about
       0.9 LSB less than the sampled charge.
     - medium
     - Closed in the layout. The 2Cu dummy is now a termination sized on
       the extracted array (R34), which makes the sub-array add to 7 LSB
       within 0.022 LSB at every corner (row cdac_sub_sum). The model, which
       reproduced the old error (end-point gain error -0.87 LSB at tt), now
       gives 0.02 to 0.04 LSB and a nominal INL of 0.06 to 0.12 LSB on the
       final array (model bench runs of 2026-12-25).
     - Rows codes_typ and codes_corners on the extracted array. With the
       comparator's self-timed reset 24 and 1000 read exact and 512 and 768
       read 511 and 767 at every corner (signoff run of signoff/sar10.toml).
       The model traced those two codes to unequal top plates of the two
       halves, not to the sub-array (failures note, entry 15), and with the
       halves balanced all eight codes read exactly. The model's end-point
       gain error is -0.87 LSB at tt, and on the balanced array it reads 16 and
       12 of the 128 bin centres beyond +0.75 V and -0.75 V 1 LSB outward,
       not every one (177 of all 1024 bin centres 1 LSB off); those figures
       are of the array before its termination.
       Rows cdac_sub_sum and cdac_sub_weight (cdac_step, extracted array);
       row model_agrees at every corner; tests/test_model_transistors.py.
   * - R15
     - About 8 nA flowed into each comparator input while it evaluated at
       ff, 85 C, 1.08 V. Codes 24 and 1000 read 25 and 999 and 527 read 528
       in the dc run there, and the hold_droop bench read 1.63 LSB common mode
       and 3.37 LSB differential over ten decisions.
     - medium
     - Partly closed. The comparator resets itself once the bit is held, so
       the input pair no longer sits at about 1 V to a discharged channel for
       the rest of clkc high (failures note, entry 10). The dc run at ff_hot
       with vdd at 1.08 V on the extracted array reads 512 and 768 as 511 and
       767 and the other six codes exact. The droop is 0.13 LSB common mode
       and 0.057 LSB differential at full scale and 0.31 LSB common mode near
       zero input, against 0.1 and 0.05 LSB (hold_droop, extracted array).
       With the latch's cross pair of R31 the sign-off run of 2026-12-25
       reads every dc code exact at the four corners and a droop of 0.14 LSB
       common mode and 0.043 LSB differential at full scale and 0.30 LSB
       common mode near zero input; the differential row is met. Over the
       eleven decisions of the redundant sequence the CI run of 2026-12-25
       reads 0.49 LSB common mode near zero input at tt (0.29 LSB at
       ff_hot), 0.05 to 0.15 LSB at full scale, and 0.033 LSB differential
       at ff_hot.
     - Rows hold_droop_cm (pending with its figures) and hold_droop_diff;
       the dc rows at ff_hot.
   * - R16
     - The cdac schematic carried estimated loads of routes that lie outside
       the array (40 fF of tp route, the yp route to its top switch, 2 fF per
       bottom plate). Extracting the drawn array alone would have dropped
       them.
     - medium
     - Closed. Those routes are estimated in circuit/cdac_route.sp, which
       sar10_core and the array's benches instance beside the array, and the
       array's own wire loads come from extraction.
     - Every converter row on the extracted array; the yp rows of
       signoff/cdac.toml count the 1 fF yp route.
   * - R17
     - The main-LSB step reads 0.43 LSB on the extracted array alone, 0.02 LSB
       inside its window. The yp route and the yp switch's drain lie outside
       the extraction, and mismatch of the bridge and main units spreads the
       step by about 0.03 LSB sigma.
     - high
     - Closed by the model. Its bit steps come from the extracted array
       with the route estimates, the top switches and the comparator on tp
       and tn (model_cdac_step), and its 200 instances apply the kit's unit
       matching to every unit. In the sign-off run of 2026-12-25 no instance
       misses a code at ss_cold, and at ss_hot the two that do miss code 511,
       the MSB transition (R32), not a step of the sub-array. A probe of the
       model on that run's parameters, with the comparator offsets left
       nominal, gave a worst DNL of -0.56 LSB over the 200 instances away
       from code 511, at ff_hot; the probe is not a committed run.
     - Row bridge_step (extracted array); the model's bit steps of the
       extracted array with the comparator and top switch on tp and tn, and
       its no-missing-codes row. The unit mismatch is the kit's cap_cmim
       matching applied to each unit, not a mismatch simulation. With the
       termination (R34) the main-LSB step is within 0.1 LSB of its ideal,
       and the row's window on its DNL is now -0.1 to 0.1 LSB; the CI run
       of 2026-12-25 reads -0.019 to +0.024 LSB.
   * - R18
     - About 11 fF from yp to the b2 guard units adds to the b2 weight rather
       than to the yp load, so the sub steps move by up to 0.2 LSB.
     - medium
     - None in the circuit. The model takes each branch's weight from bit
       steps of the extracted array.
     - cdac_step weights w_b0, w_b1, w_b2 of 0.920, 1.826 and 3.824 (extracted);
       the model's bit steps of the extracted array (rows sndr and
       no_missing_codes).
   * - R19
     - The b2 guards lie between each sub block and the main units, so tp to
       b2 could exceed 0.1 fF and tp to yp was not quoted.
     - medium
     - None needed. tp to yp is 0.261 fF, tp to b2 0.065 fF and tp to b1 and
       b0 below resolution.
     - Rows tp_yp, tp_b2, tp_b1 and tp_b0 of signoff/cdac.toml (cdac_cap,
       extracted).
   * - R20
     - The guard units change the array's device list, so DRC and LVS must
       be shown for the drawn floorplan.
     - medium
     - Closed. The schematic lists the guard units as drawn.
     - signoff/cdac.toml: zero DRC errors and an LVS match. make kit-rules:
       no via outside its metals, which the kit deck's TV2.d does not
       measure (failures note, entry 42).
   * - R21
     - The sub-arrays sit at the array's top edge, so a linear gradient
       scales them against the main LSB.
     - low
     - None. Both halves see nearly the same shift.
     - Not covered. The model applies the kit's cap_cmim matching to each
       unit at random and has no gradient.
   * - R22
     - The array schematic has lost its in-array wire loads, so any run of
       the schematic array is optimistic.
     - medium
     - Closed for the rows. Every row of signoff/sar10.toml simulates the
       extracted array, and a run of the schematics says so in its record.
     - Rows of signoff/sar10.toml; notes/crossings.md names the netlist of
       each bench.
   * - R23
     - The larger top-plate parasitic (route, input gates, thick-oxide
       drain) could bring k below the planned 0.9.
     - low
     - Open. One LSB at the top plates is 1.73 mV with the extracted array
       (k = 0.89) and 1.81 mV with the schematic array, so the comparator's
       offset and noise budgets are judged against the smaller step.
     - hold_droop figure lsb_top_mv at ff_hot; the model takes k from the
       bit steps of each corner (figure model.array_gain, 0.875 at tt with
       the dummy rows of failures note, entry 15).
   * - R24
     - At ss, 1.32 V the thick-oxide top switch's bulk sits 0.32 V above its
       source at vref, which raises its threshold and its resistance.
     - medium
     - Measured, no change. The drawn top switch reads 7.88 kohm at ss,
       -40 C, 1.32 V against 4.31 kohm at 1.08 V (sw_top_ron on the
       extracted block, `signoff sim signoff/sw_top.toml sw_top_ron --corner
       ss_cold --at vdd=1.32`, 2026-12-25). With the 1.1 pF top plate that
       is a time constant of 8.7 ns against the 781 ns from r1 to f3.
     - input_step and dc at the ss_cold_high crossing (notes/crossings.md,
       met there before the weights were made binary); the row ron_main of
       signoff/sw_top.toml at 1.08 V.
   * - R25
     - A skew of thin-oxide ff against thick-oxide ss devices, where the
       ramp is fast and the top switch slow, is never run.
     - medium
     - Open. Every corner selects the thick-oxide models with the same
       process letter as the thin-oxide ones, and mixed skews are not in the
       corner set.
     - None yet.
   * - R26
     - The 10/0.5 um thick-oxide top switch injects more charge at f3 than
       the plan's narrow thin-oxide switch, with an overdrive that varies
       over corners.
     - low
     - None in the circuit, because the charge is common mode under bottom
       plate sampling. The plan's switch is replaced by this one.
     - Rows codes_typ and codes_corners.
   * - R27
     - The sampling-gate ramp shortens the tracking time, may leave a gate
       conducting when the drivers enable at r4, and draws crowbar current.
     - low
     - None. The ramp is about 25 ns of 781 ns, en is delayed behind the
       gates, and the drivers are in the power row.
     - Rows codes_corners and power. The r4 transient of gates against en
       was not run.
   * - R28
     - The comparator's self-timed reset could fire before the NOR latch has
       regenerated, fire twice in one evaluation, or meet a metastable input.
       Its internal dp and dn shared their names with the logic's buses.
     - medium
     - Closed in the circuit. done needs the winning output past a 2/3 vdd
       inverter and the NOR latch already in the matching state, and a
       keeper holds it until clkc falls (failures note, entry 12). The
       internal nodes are fp and fn. With the inputs 75 to 100 uV past
       each seed's trip the trimmed comparator decided in every one of the
       40 samples at ss_cold, in 41.4 to 44.0 ns, inside the 156 ns from
       the falling edge to the next rising edge (`signoff sim
       signoff/sar10.toml cmp_speed --corner ss_cold --at
       overdrive=0.0001`, schematic, 2026-12-25).
     - Rows cmp_resolve (40 seeds at ss_cold), cmp_offset_sigma and
       cmp_offset_cm (bisection to 25 uV, a full-level cmp at every step);
       the dc rows.
   * - R29
     - The tunnelling charge grows with the time the first stage sits
       discharged before done, so slow and hot corners can droop more than
       ff_hot.
     - medium
     - Closed in the benches. Both droop rows run at every corner with vdd
       at 1.08 V. Runs of 2026-12-25 (signoff sim hold_droop, extracted
       array) confirm the finding for the common-mode droop near zero input,
       0.49 LSB at tt, 0.48 LSB at ss_cold and ss_hot against 0.30 LSB at
       ff_hot, and not for the differential droop, 0.007 LSB at ss_hot
       against 0.043 LSB at ff_hot. The common-mode row stays missed.
     - Rows hold_droop_cm and hold_droop_diff at every corner; the hold_droop
       runs at the crossings (notes/crossings.md).
   * - R30
     - The model of errors and noise, from block runs on the extracted
       array at tt, gave two missing codes and 2 LSB of INL in the nominal
       part and a no-missing-codes yield of 0 %. The P half's steps were
       0.77 % smaller than the N half's, because tp carried 8.5 fF more
       parasitic than tn, and with only the lower side rising that gain
       difference turns the input common mode into about 2 LSB of offset at
       the MSB.
     - high
     - Closed in the layout. A row of vss dummies follows main rows 1, 3, 5
       and 7, so every main row faces one row of the other half and one
       dummy row, and tp and tn match within 0.3 fF (failures note, entry
       15).
     - Row no_missing_codes at ss_cold and ss_hot and row model_agrees at
       every corner (model, extracted array); the dc rows read all eight
       codes exactly at tt and at ff_hot with vdd at 1.08 V.
   * - R31
     - The model's block runs at ff, 85 C, 1.32 V found a comparator offset
       of 35.8 mV sigma (cmp_offset, 8 samples), which the offset rows, set at
       typical and slow, never ran. The model gave a no-missing-codes yield
       of 33 % and a worst part of 31 dB there.
     - high
     - Closed in the circuit. The latch's NMOS cross pair, which conducted
       at the release level and let the latch decide on its own mismatch, is
       0.5/2 um and stays off until the latch commits (failures note, entry
       16). cmp_offset at ff_hot reads 2.29 mV sigma of 8 samples
       (schematic comparator).
     - Row sndr at ff_hot (model, 16 seeds of trip pairs at each corner).
       No locked row judges the offset or the yield at ff_hot.
   * - R32
     - The model's no-missing-codes yield at ss_hot is 99.0 % against 99 %,
       on the limit, and at ff_hot, 1.32 V, which the specification's yield
       condition (1.08 V, slow) does not name, it is 96 % (sign-off run and
       make plots run of 2026-12-25). Two of the 200 instances at ss_hot and
       eight at ff_hot lose code 511 or 512: the comparator's offset change
       between the MSB's common mode and the later bits' (cmp_offset_cm, 0.63
       mV sigma over the model's 16 seeds at both corners) adds to the
       capacitor mismatch at the MSB transition. At ss_hot either alone gives
       100 % (a probe of the model on that run's parameters).
     - high
     - Closed in the layout and the logic. The array's weights were made
       binary (R38, failures note, entry 19) and the redundant decision on c
       after b3 with its correction in the logic's adder was added (entry
       20). The model bench runs of 2026-12-25 on the final array give
       100 % at every corner with the step and 99.0 % at ss_hot and ff_hot
       without it (notes/model-study.md, section 6).
     - Row no_missing_codes at ss_cold and ss_hot and row nmc_every_corner
       at every corner (model, extracted array).
   * - R33
     - One topr_n drives the switches of tp and yp. Closing them at r15
       resets yp to vref while b[2:0] and the termination still hold the
       last DAC state, and their rise to vref at r1 lifts yp by up to about
       0.9 V through the slow yp switch, to 1.5 to 1.9 V.
     - high
     - Closed in the logic. The sub-array and the termination (hold) return
       to vref at r15, on the edge that closes the top switches, and stay
       there through r1, so yp keeps its charge at vref.
     - The logic bench checks hold, dp[2:0], dn[2:0] and topr_n at every
       edge (row logic_bench). The dc bench judges the highest and lowest
       level of tp, tn, yp and yn from the previous r15 through the judged
       conversion (rows codes_typ and codes_corners, every corner), and the
       startup bench from power-up through the search, three conversions
       and a reset (rows startup_nodes_high and startup_nodes_low, tt,
       outside CI by `make calibration`).
   * - R34
     - The weight of a sub branch is C_k (Cb + Cx) / (C_y + Cb + Cx), with Cx
       the coupling from tp to yp, so the weights are exact at
       C_y = 15 (Cb + Cx), not at 15 Cu. With the extracted Cx of 0.26 fF a
       termination sized to 15 Cu leaves every sub weight 1.5 % heavy, a
       unit termination with the guards on vss 2.7 % light, and guards left
       on b2 make b2 4.9 % heavy.
     - medium
     - Closed in the layout. The 2Cu dummy is a termination of two 1.55 um
       cap_cmim halves (7.7 fF), sized on the extracted array, the guards
       beside the sub blocks are on vss, and the error budget (section 7)
       gives the condition with the edge couplings of the drawn units.
       C_y is 15.17 (Cb + Cx) at tt, which the edge couplings call for.
     - Rows cdac_sub_sum, cdac_sub_weight and bridge_step at every corner
       (cdac_step, extracted array loaded as in the core) and yp_termination
       in signoff/cdac.toml.
   * - R35
     - A start-up search with the sampling gates closed lets a near-Nyquist
       sine drive about 3 mV across the top switches, and an input step at
       the release can flip the first decision and leave the trim half its
       range off for about 5 ms. A trim without end stops would wrap.
     - medium
     - Closed in the logic. The search runs in a frame of its own with the
       sampling gates open, every main driver enabled at vss, the sub-array
       and termination at vref and the top switches closed. The trim
       saturates at 0 and 63, and the tally is cleared when the search ends.
     - The logic bench's calibration run steps the input across the scale at
       every release and checks each line through the search frame, the
       result for offsets across and beyond the range, and saturation of the
       background loop (row logic_bench). The startup bench runs the
       converter at transistor level from the release with a full-scale
       input step, and checks the searched code against the comparator's
       own decisions at that code and the next, and codes 511 and 512 at
       the centres of their bins (rows startup_search and startup_codes,
       tt, 8 mismatch samples; the samples are the first eight seeds, not
       chosen for a large offset). It runs outside CI by `make
       calibration`, recorded in notes/calibration.md.
   * - R36
     - A search of about 8 clocks lengthens every dc and agree run by about
       28 %, some 26 CPU minutes over a CI run.
     - medium
     - Closed. cal_load high at the release loads cal_code and skips the
       search, and the first conversion starts on the same edge as without
       calibration. The converter benches load the centre code (32) with
       cal_en low.
     - The logic bench checks the load and the first conversion's timing
       (row logic_bench), and bench/converter_fixture.sp ties the ports.
       The CPU time of the CI run is recorded in the README.
   * - R37
     - Gating brings the logic near 3 uW, not 2.5 uW, by a cell count (36 fJ
       a clock for a flip-flop, 23 fJ for a clock gate). A line to an analog
       block decoded from a binary count can glitch at 7 to 8 or 15 to 0,
       which neither RTL co-simulation nor timing sees, and 100 ps of top
       switch during the hold moves tp by about 8 mV.
     - medium
     - Closed in the logic. The registers that change a few times a
       conversion are clocked through the kit's clock gate on their own
       edges, and every analog line comes from a flip-flop or from a gate
       that cannot glitch (clkc and topr_n).
     - Row logic_power on the flow's typical power, 4 uW; the logic bench
       checks that each analog line changes only on its own edge (row
       logic_bench).
   * - R38
     - On the weights of the sign-off run of 2026-12-25 the redundant step
       lowers the no-missing-codes yield (95.5 % at ss_hot, 87 to 89 % at
       ff_hot), because b8 was 0.46 to 0.61 LSB short of the branches below
       it and the adder assumes binary weights.
     - high
     - Closed in the layout, then the logic. The bottom-plate routes are
       shielded so that every branch couples to tp in proportion to its
       units (failures note, entry 19), and the redundant step was added on
       the binary array (entry 20). The model study records the yield
       before and after (notes/model-study.md).
     - Rows cdac_binary and cdac_c_b3 at every corner (cdac_step, extracted
       array), no_missing_codes and nmc_every_corner (model, extracted
       array).
