# sar10 datasheet

10-bit, 200 kS/s fully differential SAR ADC, hard IP on IHP SG13G2

## 1. Description

sar10 converts a differential voltage of up to ±1.0 V into a 10-bit offset
binary code at 200 kS/s. It is meant for the bridge and capacitive sensor
channels of a sensor hub, where each input comes through about 10 kohm. Each
input samples onto its own half of a split capacitor array with a unit bridge
and a sub-array of doubled units. The MSB is decided while the sample is
held, before any branch moves, and then only the side whose top plate is
lower raises its next branch, so each branch switches at most once in a
conversion. A double-tail dynamic comparator with a self-timed reset and a
NOR latch feeds a synchronous SAR controller written in SystemVerilog. No
block draws static current.

Features:

- 10 bits at 200 kS/s from a 3.2 MHz clock, 16 clocks a conversion
- differential input of ±1.0 V around a common mode of 0.5 V, 1 LSB = 1.953 mV
- supply 1.08 to 1.32 V, references 0 and 1.0 V, -40 to 85 °C
- split capacitor array of cap_cmim units, drawn common-centroid
- offset binary code with a valid strobe, asynchronous active-low reset

## 2. Block diagram

Every analog block is one SPICE subcircuit in `circuit/`. The logic reaches
the analog blocks through kit standard cells on the analog supply.

```
 vinp ─ sw_sample ──┐
        dac_driver ─┴─ bp[8:0] bpc bpd ─ cdac P ─ tp, yp ─┐
 vinn ─ sw_sample ──┐                                      ├─ sw_top ─ vref
        dac_driver ─┴─ bn[8:0] bnc bnd ─ cdac N ─ tn, yn ─┘
                       tn, tp ─► comparator (double tail, NOR latch) ─► cmp
 clk, rst_n ─► sar_logic ─► code[9:0], valid
                  └─ smp topr_n en hold clkc dp[8:0] dn[8:0] ─► kit buffers ─► blocks
```

## 3. Pins

The pins of the hard macro are listed below.

| pin        | direction | description |
|------------|-----------|-------------|
| vinp, vinn | analog in | differential input, 0 to 1.0 V each, common mode 0.5 V |
| vref       | analog in | reference, 1.0 V, charged by the array once a conversion |
| clk        | in        | conversion clock, 3.2 MHz |
| rst_n      | in        | asynchronous reset, active low, released synchronously by the system |
| code[9:0]  | out       | result, offset binary (512 for zero input) |
| valid      | out       | high for one clock when code is new |
| vdd        | supply    | 1.08 to 1.32 V, analog core, buffers and logic |
| vss        | supply    | ground and low reference |

## 4. Conversion timing

One conversion takes 16 clocks of 312.5 ns. The edges are counted by rising
(r) and falling (f) clock edge from the start of the conversion.

| edge      | action |
|-----------|--------|
| r1        | sampling switches close on b[8:3] and c, sub-array and dummy driven to vref, top plates reset to vref |
| f3        | top-plate switches open, which is the sampling instant |
| r4        | sampling switches open, then every driver enables at vss |
| f4        | comparator fires on the sampled difference and gives the MSB |
| r5 to r13 | the side whose top plate is lower raises its next branch |
| f5 to f13 | comparator fires, its latch holds the bit until the next rising edge |
| r14       | last bit taken, code registered, valid high for one clock |
| r14 to r17 | comparator idle until the next r1 |

The input is tracked for 2.5 clocks (781 ns) through the 10 kohm source.
The first conversion after rst_n is released starts at the next rising edge.

## 5. Electrical characteristics

The table gives every row of the specification and the project's own rows,
with the conditions of its bench, the limit, the worst value over the
corners it runs at, and where the value comes from. Corners are tt (1.2 V,
27 °C), ss_cold (1.08 V, -40 °C), ss_hot (1.08 V, 85 °C) and ff_hot (1.32 V,
85 °C), each with the kit's matching resistor, capacitor and bipolar corner.
The model of errors and noise takes every parameter from block simulations
that its own bench runs at the corner, with the array extracted from its
layout.

<!-- begin generated: characteristics -->
<!-- end generated: characteristics -->

## 6. Typical performance

The plots below are made by `make plots` from the runs named in each
caption.

<!-- begin generated: plots -->
<!-- end generated: plots -->

## 7. Power

Analog power is drawn from vdd and from the reference, and the logic's power
comes from the OpenROAD flow's power report at 3.2 MHz.

<!-- begin generated: power -->
<!-- end generated: power -->

## 8. Area and layout

The capacitor array is drawn and extracted. The logic is placed and routed
by the kit's OpenROAD flow. The comparator, switches and drivers have no
layout yet.

<!-- begin generated: area -->
<!-- end generated: area -->

![Capacitor array layout](cdac_layout.png)

## 9. Sign-off status

`signoff run signoff/sar10.toml` is the project's sign-off, and only a last
line of SIGNOFF PASS signs the IP off. The rows below are open, each with
its reason and best figure.

<!-- begin generated: status -->
<!-- end generated: status -->
