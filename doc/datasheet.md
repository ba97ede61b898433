# sar10 datasheet

10-bit, 200 kS/s fully differential SAR ADC, hard IP on IHP SG13G2

## 1. Description

sar10 converts a differential voltage of up to ±1.0 V into a 10-bit offset
binary code at 200 kS/s. It is meant for the bridge and capacitive sensor
channels of a sensor hub, where each input comes through about 10 kohm. Each
input samples onto its own half of a split capacitor array with a unit bridge,
a sub-array of doubled units and a termination that makes its weights
binary. The MSB is decided while the sample is
held, before any branch moves, and then only the side whose top plate is
lower raises its next branch, so each branch switches at most once in a
conversion. A redundant decision on the 1 Cu branch c, added back by the
logic's adder, absorbs up to 7.5 LSB of error in the first six decisions,
such as a change of the comparator's offset with common mode. A double-tail
dynamic comparator with a self-timed reset and a NOR latch feeds a
synchronous SAR controller written in SystemVerilog, whose registers are
clocked through the kit's clock gates. No block draws static current.

Features:

- 10 bits at 200 kS/s from a 3.2 MHz clock, 16 clocks a conversion
- differential input of ±1.0 V around a common mode of 0.5 V, 1 LSB = 1.953 mV
- supply 1.08 to 1.32 V, references 0 and 1.0 V, -40 to 85 °C
- split capacitor array of cap_cmim units, drawn common-centroid, with
  shielded bottom-plate routes and a termination
- eleven decisions a conversion, one of them redundant
- background offset calibration of the comparator: a 6-bit trim searched at
  start-up and then stepped by one decision a conversion, or loaded from a
  stored code
- offset binary code with a valid strobe, asynchronous active-low reset

## 2. Block diagram

Every analog block is one SPICE subcircuit in `circuit/`. The logic reaches
the analog blocks through kit standard cells on the analog supply.

```
 vinp ─ sw_sample ──┐
        dac_driver ─┴─ bp[8:0] bpc bpd ─ cdac P ─ tp, yp ─┐
 vinn ─ sw_sample ──┐                                      ├─ sw_top ─ vref
        dac_driver ─┴─ bn[8:0] bnc bnd ─ cdac N ─ tn, yn ─┘
                       tn, tp ─► comparator (double tail, NOR latch, trim) ─► cmp
 clk, rst_n, cal_en, cal_load, cal_code[5:0] ─► sar_logic ─► code[9:0], valid, trim[5:0]
                  └─ smp topr_n en hold clkc dp[8:0] dn[8:0] dpc dnc trim[5:0] ─► kit buffers ─► blocks
```

## 3. Pins

The pins of the hard macro are listed below.

| pin        | direction | description |
|------------|-----------|-------------|
| vinp, vinn | analog in | differential input, 0 to 1.0 V each, common mode 0.5 V |
| vref       | analog in | reference, 1.0 V, charged by the array once a conversion |
| clk        | in        | conversion clock, 3.2 MHz |
| rst_n      | in        | asynchronous reset, active low, released synchronously by the system |
| code[9:0]  | out       | result, offset binary (512 for zero input), valid from r15 of a conversion to r15 of the next |
| valid      | out       | high for one clock when code is new |
| cal_en     | in        | high lets the background calibration step the comparator trim, low holds it |
| cal_load   | in        | high at the release of rst_n loads cal_code and skips the start-up search |
| cal_code[5:0] | in     | stored trim code to load |
| trim[5:0]  | out       | comparator trim code, offset binary, 32 at the centre |
| vdd        | supply    | 1.08 to 1.32 V, analog core, buffers and logic |
| vss        | supply    | ground and low reference |

## 4. Conversion timing

One conversion takes 16 clocks of 312.5 ns. The edges are counted by rising
(r) and falling (f) clock edge from the start of the conversion.

| edge      | action |
|-----------|--------|
| r1        | sampling switches close on b[8:3] and c (top plates, sub-array and termination at vref since r15) |
| f3        | top-plate switches open, which is the sampling instant |
| r4        | sampling switches open, then every driver enables at vss |
| f4        | comparator fires on the sampled difference and gives the MSB |
| r5 to r10 | the side whose top plate is lower raises b8 to b3, one a clock |
| r11       | the side whose top plate is lower raises c, the redundant step |
| r12 to r14 | the side whose top plate is lower raises b2 to b0 |
| f5 to f14 | comparator fires, its latch holds the bit until the next rising edge |
| r15       | last bit taken, code registered through the adder and clamp, valid high for one clock; top plates reset to vref, sub-array and termination driven to vref |
| f15       | comparator fires with both top plates at vref, the calibration decision |
| r16       | calibration tally and trim updated, drivers disabled, comparator idle until the next r1 |

The eleven decisions e0 (f4) to e10 (f14), each 1 where the P top plate was
lower, give the code 512 e0 + 256 e1 + 128 e2 + 64 e3 + 32 e4 + 16 e5 +
16 e6 + 8 e7 + 4 e8 + 2 e9 + e10 - 8, clamped to 0 to 1023, where e6 is the
redundant decision. The input is tracked for 2.5 clocks (781 ns) through the
10 kohm source. rst_n is released just after a rising edge. With cal_load
high the first conversion starts at the first rising edge after the
release, and the trim takes cal_code at its r1. With cal_load low a start-up search of the
trim (one frame of 16 clocks, with the input disconnected from the top
plates) comes first. In operation each calibration decision counts into a
tally, and the trim steps by one, saturating, when the tally reaches 16
either way.

## 5. Electrical characteristics

The table gives every row of the specification and the project's own rows,
with the conditions of its bench, the limit, the worst value over the
corners it runs at, and where the value comes from. Corners are tt (1.2 V,
27 °C), ss_cold (1.08 V, -40 °C), ss_hot (1.08 V, 85 °C) and ff_hot (1.32 V,
85 °C), each with the kit's matching resistor, capacitor and bipolar corner.
The model of errors and noise takes every parameter from block simulations
that its own bench runs at the corner, with the array extracted from its
layout. The comparator's benches and the converter's run with the
comparator's trim at its centre code (32) and the background loop held.
The sign-off runs named in the source column are those of one
`.ci/run` on a clean clone on 2026-12-26, which ran `signoff run` on
`signoff/sar10.toml`, `signoff/cdac.toml`, `signoff/sw_top.toml` and
`signoff/comparator.toml`. The comparator noise inside
the model is an estimate from .noise, because ngspice has no periodic noise
analysis.

<!-- begin generated: characteristics -->
<!-- generated by doc/datasheet.py from build/signoff/sar10/report.json, build/signoff/cdac/report.json, build/signoff/sw_top/report.json, build/signoff/comparator/report.json, build/signoff/sar10/spec/values.csv, build/signoff/cdac/spec/values.csv, build/signoff/sw_top/spec/values.csv, build/signoff/comparator/spec/values.csv, signoff/sar10.toml, signoff/cdac.toml, signoff/sw_top.toml, signoff/comparator.toml; do not edit by hand -->
| row | conditions | limit | worst value | status | source |
|-----|------------|-------|-------------|--------|--------|
| codes_typ | transistors: \|code - ideal code\| at eight DC inputs, typical; at tt; vdiff at 8 points from -0.952148 to 0.954102 | at most 1 LSB | 0 LSB at tt vdiff=-0.9521484375 | met | extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| codes_corners | transistors: \|code - ideal code\| at eight DC inputs, every corner; at tt, ss_cold, ss_hot, ff_hot; vdiff at 8 points from -0.952148 to 0.954102 | at most 2 LSB | 0 LSB at tt vdiff=-0.9521484375 | met | extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| cmp_resolve | transistors: comparator decision time at 1 mV beyond its own trip point, both signs, over the converter's input common-mode range; at ss_cold; worst of 40 mismatch samples | at most 40 ns | 39.37 ns at ss_cold sample 37 | met | schematic (signoff run signoff/sar10.toml, 2026-12-26) |
| cmp_offset_sigma | transistors: comparator input offset before trim, sigma over mismatch; at tt; sigma of 40 mismatch samples | at most 5 mV | 1.84 mV at tt, sigma of 40 samples | met | schematic (signoff run signoff/sar10.toml, 2026-12-26) |
| switch_ron | transistors: on-resistance of one input's sampling switches in parallel at mid-rail (vdd/2); at ss_cold | at most 20 kohm | 0.9066 kohm at ss_cold | met | schematic (signoff run signoff/sar10.toml, 2026-12-26) |
| power | transistors: analog supply plus reference charge at 200 kS/s, 3.2 MHz clock; at tt | at most 5 uW | 3.331 uW at tt | met | extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| model_agrees | model against transistors: \|model code - transistor code\| at the eight DC inputs, every corner; at tt, ss_cold, ss_hot, ff_hot; vdiff at 8 points from -0.952148 to 0.954102 | at most 1 LSB | 0 LSB at tt vdiff=-0.9521484375 | met | model against transistors, extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| sndr | model: median SNDR of 200 fixed-seed mismatch instances, near-Nyquist sine at -0.5 dBFS, noise included, parameters from this corner's block runs; at tt, ss_cold, ss_hot, ff_hot | at least 56 dB | 60.69 dB at ff_hot | met | model, extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| no_missing_codes | model: share of 200 fixed-seed mismatch instances with no missing code; at ss_cold, ss_hot | at least 99 % | 100 % at ss_cold | met | model, extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| inl | model: worst \|INL\| of the nominal instance; at tt, ss_cold, ss_hot, ff_hot | at most 0.7 LSB | 0.1212 LSB at ff_hot | stretch, met | model, extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| logic_bench | RTL: self-checking bench against the reference model, plus a reset test in Icarus that counts unknown outputs; no analog corner: the RTL testbenches have no analog corner; Icarus runs them once | at most 0 count | 0 count | met | RTL (signoff run signoff/sar10.toml, 2026-12-26) |
| logic_setup | OpenROAD: worst setup slack of the routed logic at slow and fast corners with a 5% derate; no analog corner: the flow times its own slow and fast Liberty corners in OpenROAD | at least 0 ns | 17.96 ns | met | OpenROAD (signoff run signoff/sar10.toml, 2026-12-26) |
| logic_hold | OpenROAD: worst hold slack of the routed logic at slow and fast corners with a 5% derate; no analog corner: the flow times its own slow and fast Liberty corners in OpenROAD | at least 0 ns | 0.1081 ns | met | OpenROAD (signoff run signoff/sar10.toml, 2026-12-26) |
| logic_routed | OpenROAD: violations left after detailed routing; no analog corner: the flow times its own slow and fast Liberty corners in OpenROAD | at most 0 count | 0 count | met | OpenROAD (signoff run signoff/sar10.toml, 2026-12-26) |
| cdac_binary | extracted array, loaded as in the core: worst of b8 to b4 against the sum of the branches below it down to b3 and c; at tt, ss_cold, ss_hot, ff_hot | at most 0.15 LSB | 0.109 LSB at ff_hot | met | extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| cdac_c_b3 | extracted array, loaded as in the core: c against b3; at tt, ss_cold, ss_hot, ff_hot | at most 0.1 LSB | 0.00053 LSB at ss_hot | met | extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| cdac_sub_sum | extracted array, loaded as in the core: sum of b2, b1 and b0 against 7 LSB; at tt, ss_cold, ss_hot, ff_hot | at most 0.1 LSB | 0.02179 LSB at ss_cold | met | extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| cdac_sub_weight | extracted array, loaded as in the core: worst of b2, b1 and b0 against 4, 2 and 1 LSB; at tt, ss_cold, ss_hot, ff_hot | at most 2 % | 0.5752 % at ss_cold | met | extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| bridge_step | extracted array, loaded as in the core: DNL of the worse half's main-LSB step; at tt, ss_cold, ss_hot, ff_hot | -0.1 to 0.1 LSB | 0.02368 LSB at ff_hot | met | extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| cmp_offset_cm | transistors: change of comparator offset from 0.45 V to 1.0 V input common mode, sigma over the same seeds at both; at tt, ss_cold, ss_hot; sigma of 40 mismatch samples | at most 0.3 mV | 0.4767 mV at ss_hot, sigma of 40 samples | missed, pending | schematic (signoff run signoff/sar10.toml, 2026-12-26) |
| nmc_every_corner | model with the extracted array: share of 200 fixed-seed mismatch instances with no missing code, at every corner; at tt, ss_cold, ss_hot, ff_hot | at least 99 % | 100 % at tt | met | model with the extracted array, extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| input_step_high | transistors with the extracted array: highest level of tp, tn, yp and yn above vdd while tracking after a full-scale input step; at tt, ss_cold, ss_hot, ff_hot | at most 0.2 V | 0.02207 V at ss_cold | met | extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| input_step_low | transistors with the extracted array: lowest level of tp, tn, yp and yn below vss while tracking after a full-scale input step; at tt, ss_cold, ss_hot, ff_hot | at most 0.2 V | 0 V at tt | met | extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| hold_droop_cm | transistors with the extracted array: common-mode droop of tp and tn over eleven decisions, in LSB at the top plates; at tt, ss_cold, ss_hot, ff_hot; vdd = 1.08; vdiff at 3 points from -0.95 to 0.95 | at most 0.1 LSB | 0.4918 LSB at tt vdd=1.08 vdiff=0.0009765625 | missed, pending | extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| hold_droop_diff | transistors with the extracted array: differential droop of tp and tn over eleven decisions, in LSB at the top plates; at tt, ss_cold, ss_hot, ff_hot; vdd = 1.08; vdiff at 3 points from -0.95 to 0.95 | at most 0.05 LSB | 0.03258 LSB at ff_hot vdd=1.08 vdiff=0.95 | met | extracted layout (signoff run signoff/sar10.toml, 2026-12-26) |
| driver_tau | schematic: time constant of the b8 driver into its 32 units, worst of rise, fall and enable; at tt, ss_cold, ss_hot, ff_hot | at most 15 ns | 8.863 ns at ss_cold | met | schematic (signoff run signoff/sar10.toml, 2026-12-26) |
| logic_power | OpenROAD: power of the routed logic at the typical Liberty corner with the self-checking testbench's activity on every net; no analog corner: the flow times its own slow and fast Liberty corners in OpenROAD | at most 4 uW | 6.077 uW | missed, pending | OpenROAD (signoff run signoff/sar10.toml, 2026-12-26) |
| tp_yp | coupling from tp to yp beyond the bridge unit; at tt, ss_cold, ff_hot | at most 0.5 fF | 0.262 fF at tt | met | extracted layout (signoff run signoff/cdac.toml, 2026-12-26) |
| tp_b2 | coupling from tp to the b2 bottom plate; at tt, ss_cold, ff_hot | at most 0.1 fF | 0.0154 fF at tt | met | extracted layout (signoff run signoff/cdac.toml, 2026-12-26) |
| tp_b1 | coupling from tp to the b1 bottom plate; at tt, ss_cold, ff_hot | at most 0.1 fF | 0.0314 fF at tt | met | extracted layout (signoff run signoff/cdac.toml, 2026-12-26) |
| tp_b0 | coupling from tp to the b0 bottom plate; at tt, ss_cold, ff_hot | at most 0.1 fF | 0 fF at tt | met | extracted layout (signoff run signoff/cdac.toml, 2026-12-26) |
| yp_termination | C_y less its target, with the yp route; at tt, ss_cold, ff_hot | -3 to 3 fF | 1.422 fF at ff_hot | met | extracted layout (signoff run signoff/cdac.toml, 2026-12-26) |
| cdac_binary | extracted array alone: worst of b8 to b4 against the sum of the branches below it down to b3 and c; at tt, ss_cold, ff_hot | at most 0.15 LSB | 0.01713 LSB at ff_hot | met | extracted layout (signoff run signoff/cdac.toml, 2026-12-26) |
| cdac_c_b3 | extracted array alone: c against b3; at tt, ss_cold, ff_hot | at most 0.1 LSB | 0.00041 LSB at ff_hot | met | extracted layout (signoff run signoff/cdac.toml, 2026-12-26) |
| cdac_sub_sum | extracted array alone: sum of b2, b1 and b0 against 7 LSB; at tt, ss_cold, ff_hot | at most 0.1 LSB | 0.02757 LSB at ss_cold | met | extracted layout (signoff run signoff/cdac.toml, 2026-12-26) |
| cdac_sub_weight | extracted array alone: worst of b2, b1 and b0 against 4, 2 and 1 LSB; at tt, ss_cold, ff_hot | at most 2 % | 0.6446 % at ss_cold | met | extracted layout (signoff run signoff/cdac.toml, 2026-12-26) |
| bridge_step | extracted array alone: DNL of the worse half's main-LSB step; at tt, ss_cold, ff_hot | -0.1 to 0.1 LSB | -0.02614 LSB at ss_cold | met | extracted layout (signoff run signoff/cdac.toml, 2026-12-26) |
| ron_main | extracted block alone: on-resistance of the worse main switch at vref; at tt, ss_cold, ff_hot | at most 5 kohm | 4.307 kohm at ss_cold | met | extracted layout (signoff run signoff/sw_top.toml, 2026-12-26) |
| cmp_decision | extracted block alone: decision time at 1 mV beyond its own trip point, both signs, 0.45 and 1.0 V common mode; at tt, ss_cold, ff_hot | at most 40 ns | 47.28 ns at ss_cold | missed, pending | extracted layout (signoff run signoff/comparator.toml, 2026-12-26) |
<!-- end generated: characteristics -->

## 6. Typical performance

The plots below are made by `make plots` from the runs named in each
caption.

<!-- begin generated: plots -->
<!-- generated by doc/datasheet.py from doc/model_inl_dnl.png, doc/model_spectrum.png, doc/dc_tt.png, build/signoff/sar10.sim.dc/spec/dc/tt_vdiff_0.0302734375; do not edit by hand -->
![DNL and INL of the nominal instance, endpoint fit](model_inl_dnl.png)

DNL and INL of the nominal instance, endpoint fit. From the model on the extracted array at ff_hot (lowest median SNDR of 4 corners), signoff sim signoff/sar10.toml model, its ff_hot run, 2026-12-26.

![Output spectrum of the median-SNDR instance, near-Nyquist sine at -0.5 dBFS](model_spectrum.png)

Output spectrum of the median-SNDR instance, near-Nyquist sine at -0.5 dBFS. From the model on the extracted array at ff_hot (lowest median SNDR of 4 corners), signoff sim signoff/sar10.toml model, its ff_hot run, 2026-12-26.

![Waveforms of the dc bench](dc_tt.png)

Waveforms of the dc bench. From signoff sim signoff/sar10.toml dc --corner tt --at vdiff=0.0302734375, extracted array, 2026-12-26.
<!-- end generated: plots -->

## 7. Power

Analog power is drawn from vdd and from the reference, and the logic's power
comes from the OpenROAD flow's power report at 3.2 MHz.

<!-- begin generated: power -->
<!-- generated by doc/datasheet.py from build/signoff/sar10/spec/power, build/signoff/sar10/spec/flow; do not edit by hand -->
The power at 200 kS/s and 3.2 MHz is given below, from signoff run signoff/sar10.toml, 2026-12-26 (build/signoff/sar10/spec/power/tt/run.log and build/signoff/sar10/spec/flow/tt/command.log).

| part | power (uW) | source |
|------|------------|--------|
| analog supply, vdd | 2.994 | power bench at tt, extracted array |
| reference charge, vref | 0.337 | power bench at tt, extracted array |
| analog, total | 3.331 | power bench at tt, extracted array |
| logic, typical Liberty | 6.077 | OpenROAD, routed, testbench activity |
| logic, worst of slow and fast Liberty | 7.651 | OpenROAD, routed, testbench activity |
| analog and logic at typical | 9.409 | the two rows above |

The figure of merit P / (2^ENOB fs), with ENOB from the median SNDR at the worst corner (60.69 dB at ff_hot, model with the extracted array, same run), is 18.82 fJ a conversion step for the analog power alone and 53.17 fJ with the logic at typical.
<!-- end generated: power -->

## 8. Area and layout

The capacitor array is drawn, and the converter's benches simulate it from
its extracted netlist. The top switches and the comparator with its trim
pass DRC and LVS in configurations of their own. The converter does not
take their extraction yet: the drawn top switches doubled the differential
droop at ff_hot, and the drawn comparator's decision time misses its row.
The logic is placed and routed by the kit's OpenROAD flow.

<!-- begin generated: area -->
<!-- generated by doc/datasheet.py from build/layout/cdac.gds, build/signoff/cdac/report.json, build/signoff/sw_top/report.json, build/signoff/comparator/report.json, build/signoff/sar10/spec/flow; do not edit by hand -->
The sizes below are taken from the drawn array and from the logic's floorplan.

| block | size | source |
|-------|------|--------|
| capacitor array, both halves | 109.20 x 113.20 um (12361 um²) | bounding box of build/layout/cdac.gds |
| capacitor array, area in the LVS check | 12361 um² | signoff run signoff/cdac.toml, 2026-12-26 |
| SAR logic, core | 9072 um² | OpenROAD floorplan, build/signoff/sar10/spec/flow/tt/logs/ihp-sg13g2/sar_logic/base/2_1_floorplan.log |
| SAR logic, die | 131.49 x 131.49 um | OpenROAD floorplan, build/signoff/sar10/spec/flow/tt/logs/ihp-sg13g2/sar_logic/base/2_1_floorplan.log |
| sw_top, area in the LVS check | 173 um² | signoff run signoff/sw_top.toml, 2026-12-26 |
| comparator, area in the LVS check | 2700 um² | signoff run signoff/comparator.toml, 2026-12-26 |

sw_top and comparator are each drawn with a configuration of their own, but the converter's benches still simulate their schematics.

sw_sample and dac_driver have no layout, so no area is given for them.
<!-- end generated: area -->

![Capacitor array layout](cdac_layout.png)

![Top-plate switches layout](sw_top_layout.png)

![Comparator layout with its trim](comparator_layout.png)

## 9. Sign-off status

`signoff run signoff/sar10.toml` is the project's sign-off, and only a last
line of SIGNOFF PASS signs the IP off. The rows below are open, each with
its reason and best figure.

<!-- begin generated: status -->
<!-- generated by doc/datasheet.py from build/signoff/sar10/report.json, build/signoff/cdac/report.json, build/signoff/sw_top/report.json, build/signoff/comparator/report.json, signoff/pending; do not edit by hand -->
signoff run signoff/sar10.toml, 2026-12-26 ended SIGNOFF OPEN.
signoff run signoff/cdac.toml, 2026-12-26 ended SIGNOFF PASS.
signoff run signoff/sw_top.toml, 2026-12-26 ended SIGNOFF PASS.
signoff run signoff/comparator.toml, 2026-12-26 ended SIGNOFF OPEN.

The open items of signoff/pending are listed below with their reasons.

| item | reason |
|------|--------|
| crossings | rows missed at the corner crossings (make crossings, notes/crossings.md, extracted array in the converter benches), run on the blocks before the array's weights were made binary, the redundant decision added and the comparator trimmed, and not run again since: cmp_offset_cm 0.77 mV sigma of 8 samples at ff, 85 C, 1.08 V (both passive settings), where the first stage's gain falls at 1.0 V common mode; hold_droop_cm 0.25 to 0.58 LSB at all four crossings, worst at ss, -40 C, 1.08 V |
| sar10:spec:cmp_offset_cm | 0.48 mV sigma at ss_hot, 0.32 mV at tt and 0.20 mV at ss_cold (cmp_offset, 40 samples each, schematic with the trim at its centre code, CI run of 2026-12-26) against 0.3 mV after three recorded attempts (failures note, entry 11): the first stage's gain that divides the latch offset still falls at 1.0 V common mode; the redundant decision on c now absorbs an offset change of up to 7.5 LSB between the MSB and the last bits, and the model of errors and noise, which draws each part's offset at its own common mode from 16 seeds, gives a no-missing-codes yield of 100 % at every corner |
| sar10:spec:hold_droop_cm | 0.49 LSB at tt, 0.48 LSB at ss_cold and ss_hot and 0.30 LSB at ff_hot with the input near zero, and 0.05 to 0.15 LSB at vdiff -0.95 and 0.95 (hold_droop over the eleven decisions of the redundant sequence, every corner with vdd at 1.08 V, extracted array, CI run of 2026-12-26) against 0.1 LSB after three recorded attempts (failures note, entry 10): near zero input every decision is within 1 mV and the input pair sits discharged, drawing gate current, until the latch resolves, which takes longest at slow and typical |
| sar10:spec:logic_power | 6.08 uW at typical with the offset calibration's logic (flow, routed logic, testbench activity on every net with the background loop running, CI run of 2026-12-26) against 4 uW, from 5.02 uW without it (CI run of 2026-12-25) after four recorded structures (failures note, entry 22): the four count flip-flops take 0.68 uW, the idle clock pins and enables of the clock gates 1.3 uW and the clock buffers 0.35 uW; the calibration adds about 0.3 uW in its own registers and two clock gates and about 0.7 uW in the count's decodes and their placement buffers |
| review_open | open findings of the review of the later changes: design review R25 (mixed thin- and thick-oxide skews, which the corner set does not hold) and R27 (the r4 transient of the sampling gates against en) not run |
| calibration | the offset calibration's transistor benches run outside CI (make calibration, calibration/sar10_calibration.toml, notes/calibration.md), because with them in CI the run took 55 minutes against 45 (failures note, entry 39); the run of 2026-12-25 (40 seeds a corner) misses at ff_hot trim_range 0.92 against 1.25 (seed 9), trim_residual 0.60 mV against 0.43 mV (seed 9) and trim_monotonic with 1 step back (seed 27), after three recorded attempts (entries 30 and 37: a six-bit trim whose step stays under 0.43 mV at tt spans at most about 8 mV at ff_hot, and a seventh bit is needed), and startup_codes 1 LSB against 0 on seed 2 of 8, from the offset that the comparator's calibration does not see (entry 40); the trim rows hold at tt, ss_cold and ss_hot and the start-up search is right on every seed; the drawn comparator is not simulated in the converter: extracted with its trim it decides in 47.3 ns at ss_cold against 40 ns (row cmp_decision of signoff/comparator.toml, pending) |
| comparator:spec:cmp_decision | 47.3 ns at ss_cold and 42.0 ns at tt, 36.9 ns at ff_hot, worst at 0.45 V common mode (signoff run signoff/comparator.toml, extracted block with its trim, no mismatch, 2026-12-25 and again in the CI run of 2026-12-26) against 40 ns: the trim's 64 units a side and their wiring load fp and fn (failures note, entries 30, 33 and 36); the drawn comparator is therefore not taken into the converter |
| sw_top_converter | the drawn top switches pass their own sign-off (signoff/sw_top.toml), but with their extraction in the converter hold_droop_diff read 0.066 LSB at ff_hot, 1.08 V, full scale against 0.05 LSB (0.033 LSB with their schematic, CI run of 2026-12-25; failures note, entry 38); the converter simulates their schematic until the cause at tn is found |
| ci_time | .ci/run took 66 min 54 s on 8 cores (477 CPU minutes) on a clean clone on 2026-12-26 against 45 and an aim of 30, after 42 min 21 s (302 CPU minutes), 45 min 29 s (325) and 55 min 22 s (391) earlier that day (failures note, entry 41); all four runs passed; the last two simulated the same circuits and gave the same figures in every row, yet the model's block runs took 252 to 270 CPU s a corner in the last against 179 to 201 in the one before (142 to 154 in the first two), so the spread comes from the machine, not from the design; no time has been cut yet |
<!-- end generated: status -->
