# sar10 design failures

Each entry gives what failed, its cause and its fix, in the order met.

## 1. Logic outputs garbled above bit 30 in co-simulation

smp copied code0, hold copied valid and topr_n stuck high in the first
co-simulation of the SAR logic. ngspice 45's Verilator shim reads each output
bit with a shift of a plain int, so bits 31 to 33 of the 34-bit output vector
were wrong. The logic build copies the shim into build/logic and widens the
shift to 64 bits before vlnggen compiles it, and fails if an old shift is
left. The check of the sequence then gave no mismatch at 1.08, 1.2 and 1.32 V.

## 2. yp and yn rose to 1.84 V at the first conversion

In the first dc run at tt, yp and yn reached 1.84 V at r1 of the first
conversion after reset, 0.6 V above the supply. The reset state held the
sub-array and dummy low, so their first rise to vref at r1 pushed yp up by
16/17 V while the narrow yp reset switch (about 75 kohm) held it. The
co-simulated logic is also silent until its first input event, so the reset
state did not reach the array at all before the first clock edge. Reset now
holds the tracking state of the array (TGs closed, top plates and sub-array at
vref). The dc and power benches run the clock during reset and ramp the
supplies, reference and inputs up together over 200 ns, as at power-up, so the
array comes up in that state. The dc run then gave 1.037 V as the highest
level of yp, and no node left the rails from power-up on.

## 3. tp and tn spiked to 1.37 V at each r1

At the start of each later conversion, tp and tn rose together to 1.34 and
1.37 V for about half a nanosecond. smp_n came from an inv_2 behind the smp
buffer, so the NMOS halves of the sampling TGs (about 200 fF of gate per
input) turned on first, onto bottom plates left floating by the disabled
drivers. smp_n now comes from an inv_4 driven from the logic's smp in
parallel with the buf_4 for smp, so both halves switch together. The highest
level of tp in the dc run fell to 1.074 V.

## 4. One dc run took 2 min 46 s of CPU

The first dc run exceeded the 2 CPU minute budget of one conversion run. The
transient step of 0.2 ns also capped the largest time step at 0.2 ns, which
gave 52,900 points over 9.6 us. With a 1 ns step the run took 74 s at tt with
the same code.

## 5. tp rose to 1.48 V after a full-scale input step

A copy of the dc bench at ss, 1.08 V, -40 C stepped the input from -0.95 V to
+0.95 V between two conversions, and at r1 tp rose to 1.48 V, 0.4 V above the
supply (now the input_step bench). The first explanation was a race between
the bottom plates, which follow the input through the 10 kohm source in about
11 ns, and the 0.5/1.0 um top switch (about 34 ns). Wider thick-oxide top
switches only brought the peak to 1.27 V (16/0.5 um), because most of it came
within 1 ns of r1: the sampling gates turned on in 0.3 ns, the charge of the
input node moved onto the bottom plates at once, and tp, held at that speed
only by its 0.1 pF of parasitic capacitance, went up with them. The gate
drivers in sw_sample now ramp the gates on over about 25 ns and still turn
them off in 0.4 ns, and the top switches are 10/0.5 um thick-oxide PMOS. The
highest level of tp after the step is 1.107 V at ss_cold and below vdd at tt
and ff_hot.

## 6. yp far over its budget in the first extracted array

The first drawn array gave 6.75 fF from yp to vss and about 6 fF more to its
own bottom plates. The TopMetal1 plates and straps of the sub units faced
grounded dummies and open substrate, and Magic adds 0.17 fF between the
plates of every cap_cmim, even one alone. Guard units on b2 around each sub
block, a Metal3 plane on b2 under it, an exit over one guard to the edge and
grounded strips around the bridge brought yp to ground and to foreign nets
to 2.59 fF. The guards move yp's fringe onto b2, which makes b2 about 5 %
heavy (w2/w1 = 2.09 in cdac_step), so yp to everything but its own units as
the kit models them is still 14.1 fF and stands in signoff/pending.

## 7. tp to yp coupling near its limit

The bridge's tp tap pad on TopMetal1 sat 2.5 um below its yp top plate, and
tp to yp beyond the bridge read 0.43 fF against 0.5 fF. The tap now runs on
Metal4 under the grounded shield row, and the coupling is 0.26 fF.

## 8. Main-LSB step out of its row on the extracted array

bridge_step read 0.57 LSB on the first extraction. Every P row carried
full-length Metal4 lines for b3 and c, which added about 0.3 fF beside their
single units, and TopMetal1 straps over the bottom-plate edges of every main
unit added more. Lines now stop at their last unit, b3 and c sit outside the
strap's shadow, and the main rows are strapped on TopMetal2. The step is
0.43 LSB at every corner, 0.02 LSB inside the row.

## 9. Layout fault builds failed at random

Two builds of the array at once (signoff's fault copies) failed with a
missing bondpad_code.py, because the kit's PCell library writes its
preprocessed modules into the shared temporary folder as it loads. The
layout rule runs the script under flock, so the builds take turns.

## 10. Comparator input current drained the held top plates

At ff, 85 C, 1.08 V every decision took about 0.64 mV off the top plate that
sits near vref (a scratch run of the comparator at 1.0 V common mode), and
the hold_droop bench read 1.63 LSB in common mode and 3.37 LSB differentially
over ten decisions. Once the latch had decided, dp, dn and the tail were left
discharged to vss for the rest of the 156 ns of clkc high, so the input
pair's gates saw about 1 V to their channel and drew gate tunnelling current.
The comparator now resets itself. A done signal rises once the winning latch
output is past about 2/3 vdd and the NOR latch holds the bit, and it turns
off the tail and the latch supply and precharges the first stage again, so
the pair's source floats up to a threshold below its gate. The same scratch
run then gave 12 uV a decision with the landed pair. Three attempts at the
hold-droop rows are recorded, all on the hold_droop bench at ff, 85 C,
1.08 V. The reset alone was not run there, because the pair was changed for
the offset rows (entry 11) at the same time. With the 24/0.5 um pair the
bench read 0.26 LSB in common mode and 0.19 LSB differentially at full
scale, because the wide pair's gate to drain overlap tunnels while the
first stage sits precharged at vdd and the other plate is near 0.1 V. The
12/1 um pair halves that edge and gives 0.13 LSB and 0.057 LSB at full scale,
but 0.31 LSB in common mode with the input near zero, where every decision
is within 1 mV and the pair sits discharged until the latch resolves (both
on the extracted array, with the bench's step limited as in entry 13). The dc run at ff, 85 C, 1.08 V, which read 24, 527
and 1000 as 25, 528 and 999 before, reads 512 and 768 as 511 and 767 and the
other six codes exact on the extracted array. Both rows stay pending with
those figures. The differential figure moves between 0.048 and 0.075 LSB
with the bench's step settings (entry 13), so it lies within the bench's
accuracy of its limit. The remaining levers are a shorter
evaluation (clkc high for less than half a clock, which changes the
conversion's edges) and a smaller input pair, which costs offset.

## 11. Comparator offset moved with common mode

The offset change from 0.45 V to 1.0 V common mode was 0.88 mV sigma at tt
(40 seeds) against 0.3 mV. Trip shifts for a 10 mV gate shift of single
devices gave the cause: the first stage's gain, which divides the latch
offset, was about 4.5 at 1.0 V and 8.6 at 0.45 V, because at 1.0 V the tail
sits near 0.6 V and the pair leaves saturation before the latch commits.
Three attempts are recorded. Widening the pair to 24/0.5 um for weak
inversion left the gain at 1.0 V unchanged. A common-mode detector that
stopped the first stage once dp and dn were a PMOS threshold below vdd fired
at about 0.72 V, after the pair had left saturation, and the pair in triode
then shorted dp to dn (the difference fell from 7.5 mV to 0.3 mV for 1 mV in),
so it was dropped. A slower integration (tail 0.25/4.8 um), a stronger and
larger latch (2/1.4 um PMOS, 1.5/4.5 um release NMOS) and the pair at
12/1 um give 0.33 mV at tt, 0.21 mV at ss_cold and 0.50 mV at ss_hot
(cmp_offset, 40 samples at each), with the decision at 1 mV past the trip in
at most 33.7 ns at ss_cold in a scratch run of the cmp_speed deck over 40
seeds. Of the levers tried, only a slower integration moved the figure. A 4.8 um long 0.15 um tail gave 0.23 mV at
tt but 57 ns at ss_cold, and a 2.4 um long 0.3 um tail 0.51 mV in 20 ns. The
row cmp_offset_cm stays pending with its best figure. The case for the
fallback of design review R5 is that a redundant decision with its digital
correction absorbs an offset change of a few LSB between the MSB and the
last bits, whatever its cause, where the comparator alone has used up its
speed margin for a factor of 2.7. It costs one of the three spare clocks
and an adder in the logic, and it changes the architecture, so it gets its
own review before it is built, once the model shows what the 0.5 mV figure
costs in missing codes.

## 12. Self-timed reset cut short the NOR latch

In the first version done fell as soon as the winning output reached an
NMOS threshold. At 0.45 V common mode, tt, one seed in 40 read no decision
at any input, because the reset came before the NOR latch had taken the bit,
and at ff_hot the losing sign's output never reached vdd/2. done now needs
the winner past a 2/3 vdd inverter and the NOR latch already in the matching
state.

## 13. hold_droop stalled with the self-timed reset

The hold_droop run stopped with a timestep too small at node vdd during a
decision at one of its three inputs at ff_hot, 1.08 V, a different input
with each pair size, and at the ss_cold_high crossing. Steps of at most
0.2 ns or 1e13 ohm from every node to ground (rshunt) each let the ff_hot
case finish, but the crossing needed both, so the bench sets both. At ff_hot the
differential droop read 0.075 LSB with rshunt alone, 0.048 LSB with the short
steps alone and 0.057 LSB with both, and the common-mode droop 0.32, 0.30
and 0.31 LSB.

## 14. Comparator offset above its limit at fast, hot and the low supply

At the ff, 85 C, 1.08 V crossings (both passive settings) cmp_offset read
5.16 mV sigma of 8 samples against the 5 mV that the specification sets at
typical, and the offset change with common mode 0.77 mV. The cause was not
analysed with its own runs. The likely one is the same as in entry 11: at
1.0 V common mode with low thresholds and the low supply the tail sits
highest, the pair leaves saturation earliest and the latch offset reaches the
input almost undivided. No fix is built, and both crossing rows stand in
signoff/pending.

The cause was found later at ff, 85 C, 1.32 V (entry 16): the latch's NMOS
cross pair conducted at the release level. With that pair changed, the
crossings of 2026-12-25 read cmp_offset 2.15 mV sigma of 8 samples at both
ff, 85 C, 1.08 V crossings, so that row is met there; the change with common
mode still reads 0.77 mV there and stays pending.

## 15. Top plates of the two halves unequal in the drawn array

The model of errors and noise, with its parameters from block runs on the
extracted array at tt, gave two missing codes, a DNL of 1.9 LSB and an INL of
2.0 LSB in the nominal part, and a no-missing-codes yield of 0 % over 200
instances. Every step of the N half was 0.77 % larger than its P twin,
because tp carried 23.4 fF of extracted parasitic to vss against 14.1 fF on
tn (67.7 fF against 59.3 fF of parasitic in all). Since only the lower side
raises its branches, the converter compares a_p (vinp - DAC_P) against
a_n (vinn - DAC_N), and a gain difference between the halves turns the 0.5 V
input common mode into about 3.4 mV of offset at the MSB, which moves the
MSB transition by 2 LSB. The same error is why the transistor conversions
read 512 and 768 as 511 and 767 at every corner. With the halves made
equal in the model's parameters, the yield was 100 % and the INL 0.83 LSB.

The cause was the row order of the main array, P N N P P N N P. The P rows
held both edges of the array, so the outer sides of their straps and plates
coupled to the vss dummy row and the tap gap, while the N rows met each
other in pairs, which is tn to itself. No row order avoids it, because each
unit's partner must sit in row 7 - r of the same half. A row of vss dummies
now follows main rows 1, 3, 5 and 7, so every main row has one row of the
other half and one dummy row beside it. tp and tn now match within 0.3 fF
(82.1 and 82.4 fF of parasitic), and the model gives no missing code at tt.
The array is 23 % larger (11363 against 9247 um2) and its attenuation k falls
from 0.887 to 0.875.

## 16. Comparator offset of 36 mV sigma at fast, hot and the high supply

The model's block runs at ff, 85 C, 1.32 V stopped on a comparator trip of
-51 mV, and cmp_offset there read 35.8 mV sigma of 8 samples and 2.05 mV
for the change with common mode, with a nominal offset of 0.14 mV. The
model, with its trip search widened, gave a no-missing-codes yield of 33 %
and a worst part of 31 dB at that corner. The release devices held outp and
outn near 0.26 V there, and the 1/0.5 um NMOS cross pair XM8/XM9 already
conducted at that level, so the latch regenerated on its own mismatch from
the first nanosecond, before fp and fn had parted. Trip shifts for a 2 mV
gate shift of one device gave 7.5 mV per mV for the latch PMOS, 4.1 for XM8
and 1.85 for XM10, against 0.29, 0.03 and 0.14 at tt, so the first stage's
gain at the decision fell from about 7 to 0.54. XM8/XM9 are now 0.5/2 um and
stay off until the latch commits. cmp_offset (schematic comparator) at
ff_hot then read 2.29 mV and 0.46 mV (8 samples), and at tt 2.12 mV and
0.336 mV against 0.331 mV before (40 samples). cmp_resolve (schematic) at
ss_cold read 33.8 ns over 40 samples, power at tt 2.53 uW, and the dc run at
ff, 85 C, 1.08 V read all eight codes exact (both with the extracted array). A
stronger release pair (3/4.5 um) or a longer latch PMOS (2/2.8 um) also
removed the offset in single-device runs, but took the nominal decision at
ss_cold to 69 ns and 41 ns. The sign-off run of 2026-12-25 with the new
pair read all eight dc codes exact at every corner, cmp_offset_cm 0.53 mV at
ss_hot against 0.50 mV before, and a no-missing-codes yield of 99.0 % at
ss_hot against 99.5 % before, on the row's limit.

## 17. Missing codes at the MSB transition at fast, hot and the high supply

The model, run at every corner (sign-off run of 2026-12-25, extracted
array), gave a no-missing-codes yield of 96 % at ff, 85 C, 1.32 V and 99.0 %
at ss_hot, against 99 %. Every miss but one is code 511, and the other is
512: the comparator's offset moves between the MSB's common mode near
0.5 V and the last bits' near 1.0 V (0.63 mV sigma over the model's 16
seeds at both corners, row cmp_offset_cm), and with the capacitor mismatch
of the MSB transition this empties a code. A probe of the model at ss_hot
gave 100 % with either cause alone. The fix, a redundant decision in the
spare clocks with its digital correction (design review R5, R12 and R32),
is not built; the own row nmc_every_corner holds the yield at every corner
and stands in signoff/pending.

## 18. Common-mode droop near zero input worst at typical and slow

The hold_droop rows ran at ff_hot only, on the reasoning that leakage is
worst there. Runs of 2026-12-25 at the other corners with vdd at 1.08 V read
a common-mode droop near zero input of 0.49 LSB at tt and 0.48 LSB at
ss_cold and ss_hot, against 0.30 LSB at ff_hot: the input pair's gate
current flows while the latch resolves a decision within 1 mV, and the latch
is slowest at slow and typical. The differential droop is largest at ff_hot
(0.043 LSB). Both rows now run at every corner, and hold_droop_cm stays
missed and pending (entry 10).

## 19. Main branches short of the branches below them in the drawn array

The model's block runs of the sign-off run of 2026-12-25 (extracted array,
loaded by the comparator and the top switches) gave b8 0.46 to 0.61 LSB short
of b7 to b3 plus c and b7 0.29 to 0.35 LSB short of the branches below it,
per half, with one LSB a step of b3 over 8. The schematic array on the same
bench gives b8 0.066 LSB short at tt, from the nonlinear load of the
comparator's gates and the top switches' junctions. The drawn array added
the rest. Magic puts 0.166 fF between the plates of every unit, which is
proportional, and the coupling of each unit to its neighbours is nearly so
(b8 0.028 LSB short). The routes were not: a Metal4 bottom-plate line open
in a gap between two units couples to the MIM top plates beside it (7.8 aF
a crossing in a test extraction of one unit), and the lines of b6 to c ran
at the height of the top plates through 6.5 to 9 gaps a unit, while those of
b8 and b7 sat in the outer slots and picked up almost nothing. Each Metal3
bus added about 0.04 fF to the tp spine as well. The routes of b8 carried
0.875 fF less than those of the branches below it (0.435 LSB), and cap_cmim's
bcs and wcs move the MIM by about 10 % against the fixed wiring, which gives
the spread over corners.

The lines now run on Metal3 from Metal2 buses under grounded Metal4 over
every gap they cross, a grounded Metal5 mesh fills the gaps between the
bottom plates (pitch 5.0 to 5.2 um), and grounded Metal5 and Metal4 cover the
buses. The end units of the rows, which couple about 0.01 fF less than the
others, go to b8, b7 and b6 in proportion to their units. A first mesh came
out in floating pieces because its row test compared accumulated floats,
and a first termination of 1.70 um made the sub-array 6.970 LSB; both were
mended before the runs below. On the extracted array with its real loads
(cdac_step in signoff/sar10.toml) b8 is now 0.042 to 0.109 LSB short at every
corner, of which the array alone gives at most 0.017 LSB (signoff/cdac.toml),
and every other main branch is within 0.025 LSB. The array grew from 11363
to 12361 um2, b8's bottom plate from 140 to 206 fF of wiring, and tp's
extracted parasitic from 82 to 91 fF.

## 20. The redundant step lowers the yield on unequal weights

The model with the redundant step on c, run on the sign-off parameters of
2026-12-25 (notes/model-study.md), gave a no-missing-codes yield of 93.5 % at
ss_hot and 86.5 % at ff_hot with seed 1, against 99.0 and 98.5 % without the
step. The adder assumes binary weights, so the half LSB that b8 was short
became a gap where the two paths to the MSB transition meet; without the
step, the short sub-array (6.57 LSB for 7) had happened to offset it. The
weights were made binary first (entry 19, and the termination of the error
budget, section 7), and the step was added after. With both, the model on
the array's own block runs gives 100 % at every corner (section 6 of the
model study).

## 21. Planted comparator fault absorbed by the redundant step

The planted fault comparator_release_quarter, the latch's release devices at
a quarter of their area, doubled the offset's change between the MSB's
common mode and the last bits' (1.56 mV sigma over 16 seeds at ss_hot) and
dropped the no-missing-codes yield to 82 %. On the fault's own block runs at
ss_hot the study gives 79 % with the weights as extracted and no redundant
step, 80 % with binary weights and no step, and 100 % with binary weights
and the step: the step absorbs up to 7.5 LSB (about 13 mV at the
comparator's input). A latch cross pair back at 1/0.5 um (the failure of
entry 16) gave 100 % too at ff_hot, though its worst instance fell to
31 dB from a 69 mV offset. The fault that moves the model's yield is now
the input pair's XM1 with its bulk on its source, whose offset moves by
about 53 mV between 0.45 and 1.0 V common mode (yield 0 % at ss_hot).

## 22. Logic power above its budget after gating

The flow's power report at typical, with the testbench's activity, gave
4.98 uW for the gated logic against the budget of 4 uW (design review R37).
The figure is taken with the activity of every net that keeps its RTL name
read from the testbench's VCD (flow/activity.py): OpenSTA's read_vcd had
attached activity to the ports alone, so the count's activity died out in
its own loop, and the ungated logic of 2026-12-25 reads 16.6 uW this way
against the 10.6 uW reported before. Four structures were tried, each
through the whole flow at typical: one clock gate a group of registers with
hold multiplexers (7.1 uW), one gate a branch (6.2 uW), the same with the
port drivers annotated (5.4 uW), and gates in two levels, a group gate above
one gate a branch (5.0 uW). The last, with the count moved to the falling
edge so that no hold buffers sit on it and the clock tree built on clk alone
(a tree on each gated net had put 2.6 uW in eight balancing buffers),
gives 4.98 uW: 2.00 uW in the registers, 1.87 uW in the clock network and
1.11 uW in the gates. The four count flip-flops take 0.68 uW, the idle clock
pins and enables of the 17 gates 1.3 uW and the three clock buffers
0.35 uW. OpenSTA's debug trace shows it adding the default power group of
the sg13g2_dfrbpq_1 clock pin on top of its per-state groups, 0.72 uW of
the total; the figure is left as the flow reports it. With every gate also
open in reset (entry 23) the CI run of 2026-12-25 read 5.02 uW. The row
logic_power stays in signoff/pending.

## 23. Gated registers not reset in the co-simulated logic

The first converter run with the gated logic (dc at tt) took its first
valid at 3750 ns and lifted tn to 1.62 V and yp to 1.61 V. In the
co-simulated model rst_n is low from time zero, so the registers' reset
acted only when they were clocked with rst_n low, and a gated register saw
no clock edge in reset. The upper half of the count, clocked only when the
lower half reached 3, came out of reset at 0 instead of 3, so the first
conversion began in its fourth cycle, and the sub-array lines stayed at 0
in reset, so they rose at r1 into a top plate already held at vref (design
review R1). Every clock gate is now also open while rst_n is low. In silicon the
asynchronous reset pins act on the level of rst_n, so the added enable
changes nothing there. The converter
benches now release rst_n 2.5 ns after a rising edge, as the hub's reset
synchroniser does and as the logic's constraints assume.

## 24. Contacts doubled at the corners of the top switches' substrate ring

The first drawn sw_top failed DRC at the four corners of its substrate ring.
The side strips and the top and bottom strips each put contacts there, too
close to one another. The side strips now stop at the inner edges of the top
and bottom strips.

## 25. First drawn comparator slow and offset by its wiring

The first placement of the comparator read a trip point of -6 mV and a
decision time of 46 ns at ss_cold on the extracted block alone, against
32.9 ns on the schematic. fp carried 20.7 fF and fn 26.9 fF: packed routing
tracks ran fn beside en1 (7.7 fF of coupling), and the PMOS sat far from the
pair. Well sections now put the first stage and the latch next to the pair,
with fp, fn, outp and outn on the lowest tracks and equal spans. Grounded
shield tracks beside fp and fn were tried next and doubled their
capacitance to about 35 fF (42.3 ns), so empty tracks take their place. The
one-row block reads 39.3 ns at ss_cold, too close to the 40 ns of
cmp_resolve once mismatch is added, and is being made compact.

## 26. Comparator open and shorted in LVS after the split into well sections

Splitting the comparator into well sections left vdd open between the two
wells' taps, which are now joined on Metal2. The tie of a vss shield track
sat on the tail's riser and shorted tail to vss; it was moved, and then
removed with the shields (entry 25).

## 27. Centroid of the comparator's input pair refused as a row

A row on the input pair's centroid was refused by signoff, because a
command bench must read the extracted netlist, which carries no positions.
The check reads the GDS instead (meas/pair_centroid.py, `make pair-centroid`
in `make test`), and the planted pair-order fault is caught through it.

## 28. Logic power grew with the calibration's logic

The first flow run with the calibration's logic read 6.28 uW at typical,
against 5.02 uW before it. cmp reached the tally's adder on every decision,
the search's masks followed the count on every clock, and the new enables
loaded the count's decodes. cmp is now masked to cycle 15 and to the search
frame, and the masks to the search frame, which gives 6.08 uW. The rest,
about 0.7 uW, is the fanout of the count's decodes and the placement
buffers on the low count bits. The row logic_power stays in
signoff/pending.

## 29. Planted logic faults stopped applying

sar_logic_wrong_bit.patch no longer applied once the branches' next state
gained the search's mask. Both earlier logic fault patches were made again
against the new RTL, and each was checked to make the logic bench fail.

## 30. Trim range against the comparator's speed

The comparator's offset trim switches MOS channel capacitance onto fp and
fn. Its first unit, 0.15/0.45 um, added about 38 fF to each node, and the
weak tail that integrates them took cmp_resolve at ss_cold from 31.5 to
33.8 ns to 39.2 to 39.8 ns (2 samples). A 0.15/0.35 um unit gives 37.2 to
39.4 ns over the 40 samples of cmp_resolve, met by 0.6 ns, but spans only
about 7 mV either way at ff_hot, where sample 9's offset at 1.0 V common
mode is past it (range margin 0.92 against 1.25, cal_trim, 16 samples). The
range and the step are met at tt, ss_cold and ss_hot. Any unit wide enough
for ff_hot puts cmp_resolve past 40 ns, so the range waits for a faster
first stage; rows trim_range and trim_residual stay in signoff/pending.

## 31. Trim units netlisted with the wrong pin order

The first trim units had their drain on fp and fn and their gate on the
trim line, against the kit's d g s b order, and moved the trip the wrong
way by 0.026 mV a code. The gate is now on fp or fn, and source and drain
on the line.

## 32. Trim bench voided by too coarse a time step

At a 2 ns maximum step, 7 of 1844 cal_trim runs stopped on a too small time
step at the comparator's input, which voids the sample, one aborted run
left a stale measure, and trips scattered by about 50 uV. A 1 ohm sense
resistor on the comparator's supply stopped another run the same way. The
bench now steps by at most 0.1 ns and feeds the comparator straight from
its source.

## 33. Drawn comparator slower than its schematic by its finger width

The one-row comparator with every wiring capacitor removed from its
extraction still took 35.6 ns at ss_cold against 32.9 ns on the schematic:
the input pair drawn as four 3 um fingers a side drives less than the
schematic's single 12 um device (36.95 ns on a schematic split the same way,
34.99 ns with two 6 um fingers). The pair is now two 6/1 um fingers a side,
A B B A between dummies, in a two-row block folded about the pair's axis,
which reads 37.9 ns at ss_cold extracted without the trim. The remaining
gap needs the schematic to carry the drawn fingers or a faster first stage.

## 34. Trip of the drawn comparator moved by unequal coupling

The one-row comparator's trip moved by -0.58 mV at 0.45 V and -0.78 mV at
1.0 V common mode against its schematic. en1 coupled 0.82 fF to fn against
0.21 fF to fp, and fp 0.97 fF to outn against 0.15 fF from fn to outp. The
first stage and the latch are now drawn mirror-symmetric about the pair's
axis, with outp and outn crossing there, and the trip is within 0.1 mV of
the schematic at every corner. A first symmetric version read 40.1 ns,
because the detector's and NOR latch's inputs sat in the upper row and gave
outp and outn 15.2 fF of risers; those gates now sit beside their partners
in the lower row.

## 35. Via and notch errors where two rows' risers met

The cmp risers of the comparator's two rows landed 0.33 um apart, a Via2
space and a Metal3 notch error, because the script's collision check skipped
pairs on the same net. Same-net risers landing side by side are now joined
on their layer with one via.

## 36. Drawn comparator with its trim far slower than its row

With the trim drawn, the comparator alone read 49.0 ns at ss_cold extracted
against the 40 ns of its row cmp_decision. A Metal1 bar along each unit's
poly bar coupled fp and fn to the units' sources and drains over their whole
length, and the trim lines ran on the track beside fp and fn, which put
32.6 fF of wiring on fp. One contact on a bare poly bar and a free track
between fp and fn and the trim lines brought fp to 24.3 fF and the figure
to 47.3 ns at ss_cold (42.0 ns at tt, 36.9 ns at ff_hot), worst at 0.45 V
common mode. The rest is the units' own gate capacitance and the wiring of
64 units a side, which no layout change removes.

## 37. A faster first stage does not bring the six-bit trim into range

As a third attempt at the trim's range, the tail XM0 was widened from
0.25 um to 0.35 and 0.5 um (4.8 um long) in scratch copies of the
comparator. The nominal decision time at ss_cold fell from 38.4 ns to 29.6
and 22.8 ns (cmp_speed, schematic, no mismatch), and the trim's step at
ff_hot rose from 0.25 to 0.30 and 0.33 mV, but the range margin of sample 2
at ff_hot only went from 0.96 to 1.01 and 1.07 against 1.25, and one step
back appeared at the MSB carry on 2 and 3 of 8 samples (cal_trim, ff_hot, 8
samples). The step of one code varies by about 1.5 times over the corners
(0.38 mV at tt against 0.25 mV at ff_hot), so a six-bit trim whose step
stays under 0.43 mV at tt spans at most about 8 mV at ff_hot, short of the
9.1 mV that 1.25 times sample 2's offset calls for. The tail stays at
0.25 um. Closing the range needs a seventh trim bit, which the faster tail
can pay for in speed; that changes the trim's ports and the logic.

## 38. Drawn top switches double the differential droop

With the drawn top switches simulated from their extraction, the CI run of
2026-12-25 read hold_droop_diff 0.066 LSB at ff_hot, 1.08 V, full scale,
against 0.05 LSB, where the same run with the switches' schematic reads
0.033 LSB (hold_droop at that point, the rest of the core unchanged). tp,
near 0.16 V, droops as before (0.27 mV), but tn, near vref, droops 0.16 mV
instead of 0.22 mV, so the difference doubles. The extracted devices are
the schematic's, split into two 5 um fingers a side with tp and tn drawn as
mirror images, and their junction areas differ by 12 %; the cause of the
change at tn has not been found. The converter simulates the switches'
schematic again until it is, and the drawn block keeps its own sign-off.

## 39. CI over its time with the calibration

The first CI run with the calibration took 55 minutes against 45 and
failed. The trim bench (48 runs of about 33 CPU s) and the start-up bench (8
converter runs of about 194 CPU s) added about 52 CPU minutes, the trimmed
comparator slowed every bench that holds it, and the planted fault
comparator_pair_bulk, which reruns the model's block runs at two corners,
took 901 s because those runs went one at a time. The calibration's
transistor benches now run outside CI in a configuration of their own
(`make calibration`), and the model's block runs go eight at once. The same
run also refused the fault sar_logic_wrong_bit, whose patch had lost its
first lines when it was made again against the new logic (entry 29); they
are back.

## 40. Codes 511 and 512 not exact on one seed after calibration

In the run of `make calibration` of 2026-12-25, seed 2 read 511 at the
centre of code 512's bin after a correct start-up search (row
startup_codes). The trim cancels the comparator's offset at 1.0 V common
mode to within half a step, but the converter's offset also holds the
sampling network's and the array's mismatch, which a decision at tp = tn
does not see; the model puts the calibrated offset at about 0.23 LSB sigma
at tt. Not fixed: it needs the calibration decision taken through the
sampling network, with the inputs shorted, or a digital offset term.

## 41. CI over its 45 minutes

Two `.ci/run`s on clean clones of unchanged circuits, benches and logic on
2026-12-26 took 42 min 21 s (302 CPU minutes) and 45 min 29 s (325 CPU
minutes) on 8 cores; both passed, and the second was over the 45 minutes
that CI may take. sar10's spec check took 2092 s and 2256 s of each. A third
run that day, after the array's tap vias were enclosed (entry 42), took
55 min 22 s (391 CPU minutes), 2705 s of it in sar10's spec check, and
passed. Its extracted array differs from the one before only by 0.013 fF on
tp and on tn, but the model's block runs took 179 to 201 CPU s a corner
against 142 to 154. A fourth run, of sources that differ from the third
only in documents, a comment and a test's helper, took 66 min 54 s (477 CPU
minutes, 3352 s in sar10's spec check) and gave the same figures in every
row, with the model's block runs at 252 to 270 CPU s a corner. The same
simulations thus take more CPU time from run to run, so the spread is the
machine's, not the design's. No fix is made yet: the converter benches and
the model's block runs, which take most of the spec check, are where time
can be cut. The item stands in signoff/pending as ci_time.

## 42. TopVia2 of the array's tp and tn taps half off its TopMetal2

The array's GDS put each tap's TopVia2 at the very end of the TopMetal2 stub
from the spine, so half of the via lay outside TopMetal2, at (1.6, 65.3) and
(79.6, 65.3) um. The kit's DRC deck measures TV2.d only on via edges inside
the metal, so neither it nor `signoff/cdac.toml` reported the via. The stub
now runs 1 um past the via's centre, which leaves 0.55 um of TopMetal2 on
every side (TV2.d asks 0.5 um). `layout/kit_rules.py` now counts every via,
V1 to TopVia2, that is not wholly inside both of its metals, and `make test`
fails on any in the three drawn blocks.
