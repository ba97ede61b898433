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
netlists, sign-off run and waveforms. Each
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
       switch_ron). The spread has no locked row and the model that uses it
       is not built yet (pending).
   * - R4
     - At 1.08 V, ff, 85 C the top-plate reset PMOS is 80 mV past off and its
       leakage moves a code by up to 0.4 LSB over the 3.1 us hold.
     - medium
     - Narrow top switches at least 0.5 um long; the comparator's gate
       leakage is counted.
     - Hold-droop run among the crossings, outside CI (not run yet, pending).
   * - R5
     - The MSB is decided at 0.55 V common mode and the LSBs near 1.0 V. An
       offset change above 1.76 mV between them removes code 511 or 512.
     - medium
     - Design target of 0.3 mV sigma for the change, measured with the same
       seeds at both common modes; fallback is a redundant decision in the
       spare clocks.
     - cmp_offset and cmp_speed at 0.55 V and 1.0 V common mode (rows
       cmp_offset_sigma and cmp_resolve); the model's common-mode dependent
       offset is not built yet (pending).
   * - R6
     - An untrimmed offset moves every threshold by Vos / k, so a full-scale
       sine clips on one side (51.6 dB at 10 mV).
     - high
     - SNDR is taken at -0.5 dBFS, as the median over 200 mismatch instances.
     - Model SNDR row and a model test with a known offset (model not built
       yet, pending).
   * - R7
     - The bridge error was under-budgeted and the yp parasitic left out.
       16 fF on yp gives 55.7 dB and 0.79 LSB INL.
     - medium
     - The error equation carries the dummy and the yp parasitic, yp is held
       under 3 fF and the budget carries 0.55 mV.
     - Error budget note; cdac_step bench (row bridge_step); the extracted
       array in the dc bench is later work (pending).
   * - R8
     - The comparator noise was budgeted at 0.55 V common mode, but the
       finest decisions are made near 1.0 V where the input pair's gm/I is
       lowest, about 1.8 times the noise.
     - medium
     - The .noise estimate is taken at vref less 1 LSB, 1.08 V, ss, 85 C, and
       the comparator is sized there for 0.30 mV.
     - Noise bench feeding the model (not built yet, pending).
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
       couplings and the model are later work (pending).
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
   * - R14
     - Codes near full scale sit at the 1 LSB limit. Every DC input beyond
       +-0.75 V read 1 LSB off at tt, all outward, because the sub-array's
       weights add to 14/17 Cu instead of 7/8 Cu and the DAC spans about
       0.9 LSB less than the sampled charge.
     - medium
     - None in the circuit now. A 1 Cu termination in place of the 2Cu dummy
       nulls the error to first order and is the first lever once the
       specification stands. The model must reproduce the error.
     - Rows codes_typ and codes_corners on the extracted array (24 and 1000
       still read 23 and 1001 at tt); the model's agree row (pending).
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
