# sar10

sar10 is a 10-bit, 200 kS/s fully differential successive-approximation ADC,
delivered as hard IP on IHP SG13G2 for the bridge and capacitive sensor
channels of a sensor hub. Each input samples onto its own half of a split
capacitor DAC with a unit bridging capacitor and a sub-array of doubled units,
the MSB is decided during sampling, and a double-tail dynamic comparator with
a self-timed reset and a NOR latch drives a synchronous SAR controller in
SystemVerilog. The capacitor array is drawn common-centroid from the kit's
MIM unit cell and simulated from its extracted netlist. It runs from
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
                                 tn, tp ─► comparator (double tail, NOR latch) ─► cmp
 clk, rst_n ─► sar_logic ─► code[9:0], valid
                  └─ smp topr_n en hold clkc dp[8:0] dn[8:0] ─► kit buffers ─► blocks
```

## 2. Conversion sequence

One conversion takes 16 clocks of 312.5 ns. The table gives the order of the
edges that the logic produces, by rising (r) and falling (f) clock edge. The
sampling gates ramp on over about 25 ns after r1 and turn off within 0.4 ns.

| edge        | action |
|-------------|--------|
| r1          | sampling gates close on b[8:3] and c, sub-array and dummy driven to vref, top switches close on tp, tn, yp and yn |
| f3          | top switches open: the sampling instant |
| r4          | sampling gates open, then every driver enables at vss (en is delayed behind the gates) |
| f4          | comparator fires on the sampled difference and gives the MSB |
| r5 to r13   | the side whose top plate is lower raises its next branch |
| f5 to f13   | comparator fires, the latch holds the bit until the next rising edge |
| r14         | last bit taken, code registered, valid high for one clock |
| r14 to r17  | comparator idle |

## 3. Results

The table gives each row of the specification and each own row that has a
bench, with the run that made it. The converter benches (dc, power,
input_step, hold_droop) and the array's bit steps simulate the drawn array
from its extracted netlist (capacitance only) with the other blocks as
schematics, and the route loads outside the array are estimated. The
comparator, switch and driver benches simulate their block's schematic
alone. Rows not met or not built are listed in `signoff/pending`, which CI
prints.

All figures below come from one local `signoff run signoff/sar10.toml` on
2026-12-25 (4 cores, 30 min for the rows), except the two hold-droop rows,
which come from `signoff sim signoff/sar10.toml hold_droop` at ff_hot with
vdd at 1.08 V after the bench's step was limited and rshunt added. The run ended SIGNOFF FAIL
only because cmp_offset_cm was not yet listed in `signoff/pending`; with it
listed, the same figures give SIGNOFF OPEN.

| row              | limit             | result | bench, corners and view |
|------------------|-------------------|--------|-------------------------|
| codes_typ        | at most 1 LSB     | 1 LSB: 512 and 768 read 511 and 767, the other six exact | dc, tt, 8 inputs, extracted array |
| codes_corners    | at most 2 LSB     | 1 LSB: the same two codes at every corner | dc, all four corners, extracted array |
| top and sub nodes | inside the rails | 0.016 to 1.074 V over the judged conversion | dc, all four corners, extracted array |
| cmp_resolve      | at most 40 ns     | 33.7 ns, worst of 40 samples (31.4 to 33.7 ns), 1 mV past the trip at 0.45 V and 1.0 V common mode | cmp_speed, ss_cold, schematic |
| cmp_offset_sigma | at most 5 mV      | 2.17 mV sigma of 40 samples | cmp_offset, tt, schematic |
| switch_ron       | at most 20 kohm   | 0.91 kohm at vdd/2 | sw_ron, ss_cold, schematic |
| power            | at most 5 uW      | 2.47 uW (2.17 uW vdd, 0.30 uW reference) | power, tt, extracted array |
| bridge_step (own row) | 0.1 to 0.45 LSB | 0.427 to 0.431 LSB | cdac_step, all four corners, extracted array |
| cmp_offset_cm (own row) | at most 0.3 mV | missed: 0.50 mV at ss_hot, 0.33 mV at tt, 0.21 mV at ss_cold, sigma of 40 samples | cmp_offset, schematic |
| input_step_high (own row) | at most 0.2 V | 0.024 V above vdd at ss_cold | input_step, all four corners, extracted array |
| input_step_low (own row) | at most 0.2 V | 0 V | input_step, all four corners, extracted array |
| hold_droop_cm (own row) | at most 0.1 LSB | missed: 0.31 LSB with the input near zero, 0.13 LSB at full scale | hold_droop, ff_hot at 1.08 V, extracted array |
| hold_droop_diff (own row) | at most 0.05 LSB | missed: 0.057 LSB at full scale (0.048 to 0.075 LSB with other step settings) | hold_droop, ff_hot at 1.08 V, extracted array |
| driver_tau (own row) | at most 15 ns | 8.86 ns at ss_cold | drv_tau, all four corners, schematic |
| model_agrees, sndr, no_missing_codes, inl | | not built | model |
| logic_bench, logic_setup, logic_hold, logic_routed | | not built | logic bench, OpenROAD flow |

The comparator's self-timed reset raised the analog power from 1.46 uW to
2.47 uW, because its latch conducts against its release devices for the
slower integration. Before that change, the dc run at ff_hot with vdd at
1.08 V read 24, 527 and 1000 as 25, 528 and 999; it now reads 512 and 768
as 511 and 767 and the other six codes exact (extracted array). The array's
own configuration, `signoff/cdac.toml`, ends SIGNOFF OPEN on its yp_all row
(14.1 fF against 3 fF), with zero DRC errors and an LVS match. The block
benches were run once at four corner crossings outside CI (`make
crossings`), and `notes/crossings.md` records every figure. The waveforms of one
dc run at tt in `doc/dc_tt.png` (made by `make plots`) come from an earlier
run of the schematic array with the comparator before its self-timed reset,
and have not been remade.

## 4. Set-up and use

The project needs ngspice 45 with d_cosim, Verilator 5, make and a C++
compiler, Magic and KLayout's Python module (as `$PYTHON_EXE`) for the array's
layout and extraction, Python 3.11 with numpy and pytest (matplotlib for
`make plots` only), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. Two commands do the
whole set-up on a fresh machine:

| command        | what it does |
|----------------|--------------|
| `make convert` | builds the logic library and converts the eight DC inputs of the specification at typical, printing each code against its ideal code |
| `make test`    | runs the measurement tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`signoff run signoff/sar10.toml` judges every row over the corners and the
fixed-seed mismatch samples. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which
is not a sign-off. `.ci/run` installs what the tests use and calls `make test`;
on a clean clone with an empty HOME it passed in 17 min on 8 cores (129 CPU-min)
on 2026-12-25, ending SIGNOFF OPEN for both configurations.

## 5. Ports

The converter's top subcircuit `sar10` (circuit/sar10.sp) has these ports.

| port          | direction | function |
|---------------|-----------|----------|
| vinp, vinn    | in        | differential input, 0 to 1.0 V each |
| vref          | in        | DAC and top-plate reference, 1.0 V |
| clk           | in        | 3.2 MHz conversion clock |
| rst_n         | in        | asynchronous reset, low active; holds the array in tracking |
| code9..code0  | out       | result, valid from r14 of a conversion to r14 of the next |
| valid         | out       | high for one clock when a new code is registered |
| vdd, vss      | supply    | 1.08 to 1.32 V |

## 6. Contents

| folder    | contents |
|-----------|----------|
| circuit/  | cdac, sw_sample, sw_top, dac_driver, comparator, sar10_core and the top sar10 |
| logic/    | SAR logic, its co-simulation wrapper and the Verilator build |
| bench/    | ngspice testbenches, one for each figure |
| meas/     | measurement scripts that read a bench's run folder |
| tests/    | tests of the measurement scripts, test cases and planted faults |
| signoff/  | sign-off configuration, locked limits and the pending list |
| layout/   | the array's layout script, its plot and the own check of two kit rules |
| crossings/ | the corner crossings' configuration, make target and record script |
| notes/    | error budget of the array, design failures met and the crossings record |
| doc/      | design review findings and the array's floorplan plot |
