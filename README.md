# sar10

sar10 is a 10-bit, 200 kS/s fully differential successive-approximation ADC,
delivered as hard IP on IHP SG13G2 for the bridge and capacitive sensor
channels of a sensor hub. Each input samples onto its own half of a split
capacitor DAC with a unit bridging capacitor, a sub-array of doubled units and
a termination that makes its weights exact, the MSB is decided during
sampling, and a double-tail dynamic comparator with a self-timed reset and a
NOR latch drives a synchronous SAR controller in SystemVerilog. A redundant
decision on the 1 Cu branch c, added back by the logic's adder, absorbs up to
7.5 LSB of error in the first six decisions. A 6-bit trim inside the
comparator, searched at start-up and then stepped by one decision a
conversion with both top plates at vref, calibrates the comparator's offset
in the background. The capacitor array is drawn common-centroid from the
kit's MIM unit cell, with its bottom-plate routes shielded so that its
weights are binary, and simulated from its extracted netlist. The top
switches and the comparator are drawn too, with sign-offs of their own. It
runs from
1.08 to 1.32 V and from -40 to 85 C, with a 3.2 MHz clock and references of 0
and 1.0 V, so the full scale is +-1.0 V differential and 1 LSB is 1.953 mV.
One conversion takes 16 clocks, and the first four hold the sample and the MSB
decision.

## 1. Block diagram

The blocks below are one SPICE subcircuit each in `circuit/`. The logic in
`logic/` reaches every analog block through kit standard cells simulated at
transistor level on the analog supply.

```
 vinp ─ 10 kohm ─ sw_sample ──┐
                  dac_driver ─┴─ bp[8:0] bpc bpd ─ cdac P ─ tp, yp ─┐
 vinn ─ 10 kohm ─ sw_sample ──┐                                      ├─ sw_top ─ vref
                  dac_driver ─┴─ bn[8:0] bnc bnd ─ cdac N ─ tn, yn ─┘
                                 tn, tp ─► comparator (double tail, NOR latch, trim) ─► cmp
 clk, rst_n, cal_en, cal_load, cal_code[5:0] ─► sar_logic ─► code[9:0], valid, trim[5:0]
                  └─ smp topr_n en hold clkc dp[8:0] dn[8:0] dpc dnc trim[5:0] ─► kit buffers ─► blocks
```

## 2. Conversion sequence

One conversion takes 16 clocks of 312.5 ns. The table gives the order of the
edges that the logic produces, by rising (r) and falling (f) clock edge. The
sampling gates ramp on over about 25 ns after r1 and turn off within 0.4 ns.

| edge        | action |
|-------------|--------|
| r1          | sampling gates close on b[8:3] and c (top switches closed, sub-array and termination at vref since r15) |
| f3          | top switches open: the sampling instant |
| r4          | sampling gates open, then every driver enables at vss (en is delayed behind the gates) |
| f4          | comparator fires on the sampled difference and gives the MSB |
| r5 to r10   | the side whose top plate is lower raises b8 to b3, one a clock |
| r11         | the side whose top plate is lower raises c, the redundant step |
| r12 to r14  | the side whose top plate is lower raises b2 to b0 |
| f5 to f14   | comparator fires, the latch holds the bit until the next rising edge |
| r15         | last bit taken, code registered through the adder and clamp, valid high for one clock; top switches close on tp, tn, yp and yn, and the sub-array and termination return to vref |
| f15         | comparator fires with tp = tn = vref, the calibration decision |
| r16         | calibration tally and trim updated, drivers disabled, comparator idle until r1 |

The eleven decisions e0 (f4) to e10 (f14), each 1 where the P top plate was
lower, give the code

    code = 512 e0 + 256 e1 + 128 e2 + 64 e3 + 32 e4 + 16 e5 + 16 e6
         + 8 e7 + 4 e8 + 2 e9 + e10 - 8,   clamped to 0 ... 1023,

where e6 is the decision that raised c. rst_n is released just after a
rising edge, as by the hub's reset synchroniser. With cal_load high at the
release, the first conversion starts at the first rising edge after the
release, and the trim takes cal_code at its r1.

The comparator's offset is trimmed by a 6-bit code (offset binary, 32 at
the centre, a higher code giving a lower trip point). At f15 both top
plates sit at vref, where the last bits are decided, and cmp high means
that the code is too high. With cal_en high each such decision counts up or
down in a tally at r16, and the trim steps by one, saturating at 0 and 63,
when the tally reaches +16 or -16, which then clears. With cal_en low the
trim and the tally hold.

When cal_load is low at the release, a search frame of 16 clocks runs
before the first conversion. From its r1 the sampling gates are open, every
main driver is enabled at vss, the sub-array and termination are at vref
and the top switches are closed, so the input does not reach the
comparator. The comparator fires at f4 to f15 with tp = tn = vref, and the
trim is searched MSB first from the decisions at f4 to f9, taken at r5 to
r10. The tally is cleared at the frame's r16, and the first conversion
starts at the rising edge after it.

## 3. Results

The table gives each row of the specification and each own row that has a
bench, with the run that made it. The converter benches (dc, power,
input_step, hold_droop) and the array's bit steps simulate the drawn array
from its extracted netlist (capacitance only) with the other blocks as
schematics, and the route loads outside the array are estimated. The
converter benches load the trim's centre code (32) with cal_en low. The
comparator, switch and driver benches simulate their block's schematic
alone, the comparator's with its trim at the centre code. Rows not met or
not built are listed in `signoff/pending`, which CI prints.

The table's figures come from the last `.ci/run` on a clean clone on
2026-12-26 (section 4), whose `signoff run signoff/sar10.toml` ended SIGNOFF
OPEN with only rows of `signoff/pending` open. The model rows come from the
model of errors and noise (`model/`), whose parameters the model bench takes
at each corner from its own block runs on the extracted array; its
comparator noise is an estimate from .noise, because ngspice has no periodic
noise analysis. A corner's model run took 258.6 to 276.6 CPU s in that run,
of which 6.0 to 6.4 s is the model's 200 instances and the rest its block
simulations, and the agree bench took 7768 CPU s for its 32 transistor
conversions.

| row              | limit             | result | bench, corners and view |
|------------------|-------------------|--------|-------------------------|
| codes_typ        | at most 1 LSB     | 0 LSB: all eight codes exact | dc, tt, 8 inputs, extracted array |
| codes_corners    | at most 2 LSB     | 0 LSB: all eight codes exact at every corner | dc, all four corners, extracted array |
| top and sub nodes | inside the rails | 0.042 to 1.044 V over the judged conversion | dc, all four corners, extracted array |
| cmp_resolve      | at most 40 ns     | 39.37 ns, worst of 40 samples (37.20 to 39.37 ns), 1 mV past the trip at 0.45 V and 1.0 V common mode | cmp_speed, ss_cold, schematic |
| cmp_offset_sigma | at most 5 mV      | 1.84 mV sigma of 40 samples | cmp_offset, tt, schematic |
| switch_ron       | at most 20 kohm   | 0.91 kohm at vdd/2 | sw_ron, ss_cold, schematic |
| power            | at most 5 uW      | 3.33 uW (2.99 uW vdd, 0.34 uW reference), with the calibration decision at f15 | power, tt, extracted array |
| model_agrees     | at most 1 LSB     | 0 LSB: all 32 codes equal | agree, all four corners, 8 inputs, model against a transistor conversion with the extracted array |
| sndr             | at least 56 dB    | 60.69 dB at ff_hot (60.81 tt, 60.77 ss_cold, 60.74 ss_hot), median of 200 instances | model, all four corners, extracted array |
| no_missing_codes | at least 99 %     | 100 % at ss_cold and ss_hot, of 200 instances | model, ss_cold and ss_hot, extracted array |
| inl (stretch)    | at most 0.7 LSB   | 0.12 LSB at ff_hot (0.06 to 0.08 LSB elsewhere), nominal instance, endpoint fit | model, all four corners, extracted array |
| logic_bench      | 0 failures        | 0 failures in five runs of the testbench (1034 conversions each, 398148 to 399182 checks and 60115 edge checks each), the reset test (740 samples) and the calibration test (13024 checks) | logic, Icarus, RTL |
| logic_setup      | at least 0 ns     | 17.96 ns, worst of slow and fast | flow, OpenROAD, routed sg13g2_stdcell |
| logic_hold       | at least 0 ns     | 0.108 ns, worst of slow and fast (clock-gate hold 0.165 ns) | flow, OpenROAD, routed sg13g2_stdcell |
| logic_routed     | 0 violations      | 0 | flow, OpenROAD, routed sg13g2_stdcell |
| logic_power (own row) | at most 4 uW | missed: 6.08 uW at typical (7.65 uW, the higher of slow and fast) | flow, OpenROAD, routed sg13g2_stdcell, testbench activity on every net |
| cdac_binary (own row) | at most 0.15 LSB | 0.109 LSB at ff_hot (0.049 to 0.065 LSB elsewhere), b8 against b7 to b3 plus c | cdac_step, all four corners, extracted array loaded as in the core |
| cdac_c_b3 (own row) | at most 0.1 LSB | 0.0005 LSB | cdac_step, all four corners, extracted array |
| cdac_sub_sum (own row) | at most 0.1 LSB | 0.022 LSB at ss_cold | cdac_step, all four corners, extracted array |
| cdac_sub_weight (own row) | at most 2 % | 0.58 % at ss_cold | cdac_step, all four corners, extracted array |
| bridge_step (own row) | -0.1 to 0.1 LSB | -0.019 to 0.024 LSB | cdac_step, all four corners, extracted array |
| cmp_offset_cm (own row) | at most 0.3 mV | missed: 0.48 mV at ss_hot, 0.32 mV at tt, 0.20 mV at ss_cold, sigma of 40 samples | cmp_offset, schematic |
| nmc_every_corner (own row) | at least 99 % | 100 % at every corner, of 200 instances | model, all four corners, extracted array |
| input_step_high (own row) | at most 0.2 V | 0.022 V above vdd at ss_cold | input_step, all four corners, extracted array |
| input_step_low (own row) | at most 0.2 V | 0 V | input_step, all four corners, extracted array |
| hold_droop_cm (own row) | at most 0.1 LSB | missed: 0.49 LSB with the input near zero at tt (0.48 LSB at ss_cold and ss_hot, 0.30 LSB at ff_hot), 0.05 to 0.15 LSB at full scale | hold_droop, all four corners at 1.08 V, extracted array |
| hold_droop_diff (own row) | at most 0.05 LSB | 0.033 LSB at full scale at ff_hot | hold_droop, all four corners at 1.08 V, extracted array |
| driver_tau (own row) | at most 15 ns | 8.86 ns at ss_cold | drv_tau, all four corners, schematic |

The analog blocks draw 3.33 uW at typical and the logic 6.08 uW (the flow's
power report at typical, with the testbench's activity on every net), 9.41
uW in all. With the worst corner's median SNDR of 60.69 dB (9.79 effective
bits, from the model), the Walden figure of merit is 9.41 uW / (200 kS/s x
2^9.79) = 53 fJ a conversion step, or 18.8 fJ for the analog power alone.
The logic's own row stands in `signoff/pending` after four recorded
structures: its four count flip-flops, the idle clock pins of its clock
gates and its clock buffers take most of it. The calibration's logic
added 1.06 uW to the 5.02 uW of the CI run of 2026-12-25 before it
(failures note, entry 28).

The array's weights are binary on the extracted array at every corner, and
the redundant decision on c absorbs what is left of the MSB's error: the
model gives 100 % no-missing-codes yield at every corner, against 99.0 % at
ss_hot and ff_hot on the same parameters without the redundant step
(`notes/model-study.md`, section 6). The comparator's offset change with
common mode (row cmp_offset_cm) and the common-mode droop near zero input
(row hold_droop_cm) stay missed after three recorded attempts each. The
block benches were run at four corner crossings outside CI (`make
crossings`) before the weights were made binary, and `notes/crossings.md`
records every figure; they have not been run since. The datasheet,
`doc/datasheet.md`, gives the electrical characteristics, power, area and
sign-off status from the sign-off reports of the same CI run (`make plots`,
then `make datasheet`), with the plots of the model's INL, DNL and spectrum
at its worst corner, the dc run's waveforms at tt and the layouts of the
drawn blocks.

### 3.1 Offset calibration

The comparator carries a 6-bit trim and the logic its start-up search and
background loop (`notes/calibration.md`). Their transistor benches run
outside CI (`make calibration`); the figures below come from its run of
2026-12-25, 40 seeds a corner for the trim and 8 start-up seeds at tt,
schematic comparator and extracted array. The trim's step is under 0.43
mV at every corner, and its range and residual are met at tt, ss_cold and
ss_hot, but at ff_hot one seed of 40 lies past the range (0.92 against
1.25 with the spare) and one steps back at the MSB carry. The start-up
search ends on the right code for all eight seeds of its bench, with a
full-scale step at the release, and codes 511 and 512 read exactly at the
centres of their bins on seven of them; the eighth keeps an offset that
the comparator's calibration does not see. The model, run on the model
bench's parameter file at tt from before the trim, puts the converter's
offset at 1.29 LSB sigma before calibration and 0.23 LSB after it.

### 3.2 Drawn blocks

Besides the array, the top switches and the comparator with its trim are
drawn and pass DRC and LVS in `signoff/sw_top.toml` and
`signoff/comparator.toml`; in the CI run above, `signoff/cdac.toml` and
`signoff/sw_top.toml` ended SIGNOFF PASS and `signoff/comparator.toml`
SIGNOFF OPEN. The converter still simulates the schematics of both: the
drawn comparator decides in 47.3 ns at ss_cold against 40 ns (row
cmp_decision, extracted block, no mismatch), and the drawn top switches
doubled the differential droop at ff_hot for a reason not found yet
(`signoff/pending`). The sampling switches and the drivers have no layout.

## 4. Set-up and use

The project needs ngspice 45 with d_cosim, Verilator 5, make and a C++
compiler, Magic and KLayout's Python module (as `$PYTHON_EXE`) for the array's
layout and extraction, Icarus Verilog 13 for the logic's testbenches,
OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2 platform (Yosys,
OpenROAD, KLayout) for the logic's flow, Python 3.11 with numpy and pytest
(matplotlib for `make plots` only), the IHP SG13G2 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. Two commands do the
whole set-up on a fresh machine:

| command        | what it does |
|----------------|--------------|
| `make convert` | builds the logic library and converts the eight DC inputs of the specification at typical, printing each code against its ideal code |
| `make test`    | runs the measurement tests and the own layout checks, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

Two longer runs stay outside CI and keep their logs, failures too: `make
crossings` runs the block benches at four corner crossings and records them
in `notes/crossings.md`, and `make calibration` runs the offset
calibration's transistor benches (`calibration/sar10_calibration.toml`: the
trim on 40 seeds a corner and the converter's start-up on 8 seeds), which
`notes/calibration.md` records.

`signoff run signoff/sar10.toml` judges every row over the corners and the
fixed-seed mismatch samples. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`,
which is not a sign-off. `.ci/run` installs what the tests use and calls
`make test`. On clean clones with an empty HOME it passed four times on
2026-12-26 and 2026-12-27 on 8 cores, in 42 min 21 s (302 CPU minutes), 45
min 29 s (325 CPU minutes), 55 min 22 s (391 CPU minutes) and, last, in 66
min 54 s (477 CPU minutes), over the 30 minutes that CI aims at and, from
the second run on, over its 45 (`signoff/pending`, row ci_time). The last
run is of the present sources. The third simulated the same circuits and
gave the same figures in every row, and the first two ran an array whose
extraction differed by 0.013 fF on tp and on tn, and fewer tests. In the
first two runs 545 tests passed and in the last two 558, and in each the two
listed misses of `tests/test_model_transistors.py` failed as expected,
`signoff/cdac.toml` and `signoff/sw_top.toml` ended SIGNOFF PASS,
`signoff/sar10.toml` and `signoff/comparator.toml` SIGNOFF OPEN, and every
planted fault was caught. The planted faults are two of the array's layout
(cdac_yp_beside_tp, cdac_layout_no_term), the driver's
(dac_driver_b8_narrow), the comparator's (comparator_pair_bulk), three of
the logic (sar_logic_wrong_bit, sar_logic_redundant_weight,
sar_logic_cal_direction), the top switches' (sw_top_main_half_width) and the
comparator layout's (comparator_pair_order).

## 5. Ports

The converter's top subcircuit `sar10` (circuit/sar10.sp) has these ports.

| port          | direction | function |
|---------------|-----------|----------|
| vinp, vinn    | in        | differential input, 0 to 1.0 V each |
| vref          | in        | DAC and top-plate reference, 1.0 V |
| clk           | in        | 3.2 MHz conversion clock |
| rst_n         | in        | asynchronous reset, low active; holds the array in tracking |
| cal_en        | in        | high lets the background loop step the trim, low holds it |
| cal_load      | in        | high at the release of rst_n loads cal_code and skips the search |
| cal_code5..cal_code0 | in | stored trim code to load |
| code9..code0  | out       | result, valid from r15 of a conversion to r15 of the next |
| valid         | out       | high for one clock when a new code is registered |
| trim5..trim0  | out       | comparator trim code, offset binary, 32 at the centre |
| vdd, vss      | supply    | 1.08 to 1.32 V |

## 6. Contents

| folder    | contents |
|-----------|----------|
| circuit/  | cdac, sw_sample, sw_top, dac_driver, comparator, sar10_core and the top sar10 |
| logic/    | SAR logic, its co-simulation wrapper, the Verilator build and the Icarus testbenches |
| flow/     | the logic's OpenROAD flow: configuration, constraints, report script |
| model/    | model of errors and noise, its block runs, the agree bench and the study of weights and redundancy |
| bench/    | ngspice testbenches, one for each figure |
| meas/     | measurement scripts that read a bench's run folder |
| tests/    | tests of the measurement scripts, test cases and planted faults |
| signoff/  | sign-off configurations of the converter and of each drawn block, locked limits and the pending list |
| layout/   | layout scripts of the array, the top switches and the comparator, their plots, the own check of three kit rules (latch-up tie reach, wide-line space, vias inside their metals) and of the input pair's centroid |
| crossings/ | the corner crossings' configuration, make target and record script |
| calibration/ | the configuration of the offset calibration's transistor benches, run by `make calibration` |
| notes/    | error budget of the array, design failures met, the crossings and calibration records and the model study of the weights and the redundant step |
| doc/      | datasheet, design review findings, plots and their scripts |
