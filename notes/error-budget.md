# sar10 error budget of the capacitor array

## 1. Array and notation

One half of the array holds a main array of m = 6 binary branches (32 to 1
Cu) and a branch c of 1 Cu on the top plate tp, a bridge Cb of 1 Cu from tp to
the sub node yp, and a sub-array of s = 3 bits built from a unit of u = 2 Cu
(8, 4 and 2 Cu) with a dummy of u Cu on yp. The following symbols are used,
all in units of Cu.

| symbol | meaning                                     | schematic estimate (circuit cdac) |
|--------|---------------------------------------------|-----------------------------------|
| Cs     | sub node total, u 2^s + Cy                  | 16.16                             |
| Cy     | parasitic from yp to ground                 | 0.14 (2.2 fF) + top switch drain (about 0.3 fF) |
| Cx     | coupling from tp to yp                      | 0.013 (0.2 fF)                    |
| Cj     | coupling from tp to the bottom plate of sub bit j | 0.003 (0.05 fF) each        |
| Ct     | parasitic from tp to ground                 | 2.5 (40 fF)                       |
| C_S    | capacitance that samples the input          | 2^m = 64                          |

## 2. Bit weights

A step V on a bottom plate of the main array moves tp by V w / C_T, where C_T
is the whole capacitance at tp. A step on sub bit j moves yp, and through the
bridge moves tp, by the same denominator, so its weight as seen from tp is

    w_j = u 2^j (Cb + Cx) / (Cb + Cx + Cs) + Cj                          (1)

in units of the main Cu. The input is sampled on C_S, so the input-referred
step of any branch is Vref w / C_S and Ct cancels. Branch c makes C_S exactly
2^m, so the gain of the array is exact and only the bridge error is left.
Ideally w_j = 2^(j-s). With Cb = 1 this needs Cb + Cx = (u 2^s + Cy) / (u 2^s - 1),
that is 16/15 Cu, which a unit bridge does not give.

## 3. Error equation

The reference paper ("A 12-b Asynchronous SAR Type ADC for Bio Signal
Detection", Section II, Eq. 1 and 2) bounds the error by comparing the whole
sub-array, seen through the bridge, with one main unit. Written for any m, s,
u, bridge and parasitics, that error is

    V_err = ( 1 / 2^m  -  C_eq / C_S ) V_R                                 (2)
    C_eq  = u 2^s (Cb + Cx) / (Cb + Cx + Cs)

where V_R is the reference step of one side and C_S the capacitance that
samples. In the paper the sub-array samples too, so C_S = 2^m - 1 + C_eq,
u 2^s = 32 and V_R = 3.3 V / 2. With m = 6, s = 5 and no parasitics,
Eq. 2 gives 769 uV for u = 1 (Eq. 1) and 391 uV for u = 2 (Eq. 2 of the
paper), the paper's 770 uV and 391 uV. The later model reproduces these two
figures in its tests.

In sar10 the sub-array and dummy never sample, C_S = 2^m and V_R = Vref =
1.0 V for a 2 V differential full scale (1 LSB = 1.953 mV). Eq. 2 in LSB is

    E = 2^s (1 - C_eq)                                                      (3)

The dummy never switches during conversion, so the largest step error is at
the main-LSB transition (code x...0111 to x...1000 of one half), where the
main LSB replaces the three sub bits:

    DNL = 2^s (1 - w_0 - w_1 - w_2) - 1                                     (4)

## 4. Figures at m = 6, s = 3

The table gives Eq. 3 and Eq. 4 for the nominal unit bridge and for the
schematic's estimated loads. The schematic row was also simulated with the
bench cdac_step at tt (`signoff sim signoff/sar10.toml cdac_step --corner tt`,
schematic), which gave w_0, w_1, w_2 = 0.970, 1.914 and 3.803 LSB and a
main-LSB DNL of +0.312 LSB, against 0.319 LSB from Eq. 4 with 2.5 fF on yp
(the bench has no top switch, so 2.2 fF).

| case                                   | E (Eq. 3)  | DNL (Eq. 4) |
|----------------------------------------|------------|-------------|
| no parasitics                          | 0.47 LSB (0.92 mV) | +0.41 LSB |
| schematic estimates (Cy 2.5 fF, Cx 0.2 fF, Cj 0.05 fF) | 0.45 LSB | +0.32 LSB |
| budget edge (Cy 3 fF, Cx 0.5 fF, Cj 0.05 fF) | 0.33 LSB | +0.22 LSB |

## 5. Sensitivity to parasitics

Eq. 4 gives these slopes at the nominal point.

| parasitic                     | slope of the main-LSB DNL |
|-------------------------------|---------------------------|
| Cy, yp to ground              | +0.024 LSB per fF         |
| Cx, tp to yp                  | -0.39 LSB per fF          |
| Cj, tp to one sub bottom plate | -0.50 LSB per fF each    |

A charge on yp to ground only attenuates the sub-array, so 3 fF costs 0.07
LSB. A coupling from tp to yp or to a sub bottom plate instead adds to the
bridge or to a bit directly, and is sixteen to twenty times as costly. At 1 fF
of Cx the DNL is near zero, at 3 fF it is -0.75 LSB, and above about 3.6 fF
the main-LSB step turns negative and codes go missing in every part. The
cdac_step bench sweeps an added Cx of 0 to 4 fF and gave -0.07, -0.46, -0.84
and -1.21 LSB at 1, 2, 3 and 4 fF (schematic, tt). The array therefore
holds Cx under 0.5 fF and each Cj under 0.1 fF, besides yp under 3 fF. The
yp route is shielded from tp and from the sub bottom plates, and the
extracted values of Cx and Cj must go into the model's SNDR and missing-code
runs.

## 6. Unit size from matching

cap_cmim matches to sigma(dC/C) = 1 % um / sqrt(A). The worst major transition
of one half is its MSB, where 32 Cu replace 31 Cu and the sub-array, so the
step's sigma is about sqrt(63) sigma_u Cu. One LSB is Cu / 8, so

    sigma_DNL = 8 sqrt(63) sigma_u = 63.5 (1 % / sqrt(A / um^2))           (5)

A DNL sigma of at most 0.2 LSB needs A of at least 10.1 um^2. The unit is
3.2 x 3.2 um (10.24 um^2, sigma_u 0.31 %, sigma_DNL 0.198 LSB). The kit
gives C = 1.5 fF/um^2 A + 0.04 fF/um P, so Cu = 15.9 fF and one half holds
64 + 1 + 16 = 81 units, about 1.07 pF at tp with the 40 fF estimate. The
attenuation to the comparator is then k = 0.95, and kT/C on both halves at
85 C is about 0.1 mV rms.
