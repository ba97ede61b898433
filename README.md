# sar10

sar10 is a 10-bit, 200 kS/s fully differential successive-approximation ADC,
delivered as hard IP on IHP SG13G2 for the bridge and capacitive sensor
channels of a sensor hub. Each input samples onto its own half of a split
capacitor DAC with a unit bridging capacitor and a sub-array of doubled units,
the MSB is decided during sampling, and a double-tail dynamic comparator with
a NOR latch drives a synchronous SAR controller in SystemVerilog. It runs from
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

The table gives each row of the specification that has a bench, with the run
that made it. Every figure is from the schematic (estimated wire loads, no
drawn layout yet) unless it says otherwise. Rows not met or not built are
listed in `signoff/pending`, which CI prints.

All figures below come from one `signoff run signoff/sar10.toml`, which
ended SIGNOFF OPEN because the model and logic rows are not built yet.

| row              | limit             | result | bench and corners |
|------------------|-------------------|--------|-------------------|
| codes_typ        | at most 1 LSB     | 1 LSB: codes 24 and 1000 read 23 and 1001, the other six exact | dc, tt, 8 inputs |
| codes_corners    | at most 2 LSB     | 1 LSB: at ss_cold and ss_hot as at tt; at ff_hot 255, 527 and 768 read 254, 528 and 769 | dc, all four corners |
| top and sub nodes | inside the rails | 0.013 to 1.156 V over the judged conversion | dc, all four corners |
| cmp_resolve      | at most 40 ns     | 8.43 ns, worst of 40 samples (8.03 to 8.43 ns) | cmp_speed, ss_cold |
| cmp_offset_sigma | at most 5 mV      | 2.47 mV sigma of 40 samples | cmp_offset, tt |
| switch_ron       | at most 20 kohm   | 0.91 kohm at vdd/2, spread 1.18 kohm over 0 to 1.0 V | sw_ron, ss_cold |
| power            | at most 5 uW      | 1.44 uW (1.26 uW vdd, 0.18 uW reference) | power, tt |
| bridge_step (own row) | 0.1 to 0.45 LSB | 0.30 to 0.32 LSB | cdac_step, all four corners |
| model_agrees, sndr, no_missing_codes, inl | | not built | model |
| logic_bench, logic_setup, logic_hold, logic_routed | | not built | logic bench, OpenROAD flow |

The change of comparator offset between 0.55 V and 1.0 V common mode is 0.77
mV sigma in the same cmp_offset run, against a design target of 0.3 mV, and
stands in `signoff/pending`. One dc run at tt takes 74 s of CPU time.
The waveforms of one dc run at tt are in `doc/dc_tt.png` (made by
`make plots`, schematic).

## 4. Set-up and use

The project needs ngspice 45 with d_cosim, Verilator 5, make and a C++
compiler, Python 3.11 with numpy and pytest (matplotlib for `make plots` only), the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. Two commands do the
whole set-up on a fresh machine:

| command        | what it does |
|----------------|--------------|
| `make convert` | builds the logic library and converts the eight DC inputs of the specification at typical, printing each code against its ideal code |
| `make test`    | runs the measurement tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`signoff run signoff/sar10.toml` judges every row over the corners and the
fixed-seed mismatch samples. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which
is not a sign-off. `.ci/run` installs what the tests use and calls `make test`.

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
| notes/    | error budget of the array and design failures met |
| doc/      | design review findings |
