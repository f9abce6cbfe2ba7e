# onager-bridge datasheet

10-bit capacitance-to-digital converter IP for differential capacitive
sensors, SKY130 (sky130A), 1.8 V, 100 kS/s.

## 1. Description

onager-bridge converts the imbalance dC of a differential capacitive bridge
(arms C_A + dC and C_A − dC on a common drive electrode) into a 10-bit code
by charge redistribution on the sensor's own top plates. A split 5+5 MIM DAC
sits on each plate and is driven from the excitation supply VEXC, so the
code is ratiometric to VEXC. A dynamic floating inverter amplifier (FIA)
with a reservoir capacitor is the comparator's preamplifier, and a
regenerative latch with an SR output latch holds each decision. SAR logic in
SystemVerilog runs the 16-cycle frame from a 1.6 MHz clock.

The IP is delivered as xschem schematics of the leaf cells, SPICE of the
upper levels, a Magic script that draws the comparator core, the SAR logic
RTL with its OpenROAD flow script, and a real-number SystemVerilog model.
Every figure below names the run that made it and whether it comes from the
model, the schematic or the extracted layout. Offsets are untrimmed and left
to the system calibration of section 9.

## 2. Pinout and ports

The analog core `onager_analog` has the following ports.

| Port           | Direction | Function                                              |
|----------------|-----------|-------------------------------------------------------|
| VDD, VSS       | supply    | 1.8 V core supply (1.62 V to 1.98 V)                  |
| VEXC           | supply    | excitation supply of the sensor and the DAC           |
| EXC            | output    | sensor common electrode                               |
| TOP_P, TOP_N   | inout     | sensor top plates, comparator inputs                  |
| RST_TOP        | input     | plate and bridge-node reset, high active              |
| EXC_HI, EXC_LO | input     | excitation gates to VEXC and to VSS                   |
| COMP_CLK       | input     | comparator clock, high for the decision               |
| CODE[9:0]      | input     | P-side DAC code                                       |
| CODE_N[9:0]    | input     | N-side DAC code, the complement of CODE               |
| CMP_P, CMP_N   | output    | decision, CMP_P high when TOP_P is above TOP_N        |

The SAR logic `sar_logic` has the following ports.

| Port       | Direction | Function                                                  |
|------------|-----------|-----------------------------------------------------------|
| clk        | input     | 1.6 MHz conversion clock                                  |
| rst_n      | input     | asynchronous reset, low active                            |
| cmp        | input     | comparator decision (CMP_P)                               |
| rst_top, exc_hi, exc_lo, comp_clk, code, code_n | output | controls of the analog core |
| dout[9:0]  | output    | result, updated in cycle 12                               |
| done       | output    | high for cycle 12 of each frame                           |

While rst_n is low, RST_TOP is high, both excitation gates and COMP_CLK are
low, CODE = 512, DONE is low and DOUT = 0. The release is synchronised and
enters the frame at cycle 14, so the first frame after reset is a valid
conversion.

## 3. Transfer function

Both plates are reset to VSS, released, and then the electrode steps to
VEXC. The sum of the two plate charges is then fixed, so both plates settle
towards one common-mode level V_CM = C_A · VEXC / C_T, where C_T is the whole
capacitance of one plate. The P bottom plates sit at VEXC · ~CODE and the N
ones at VEXC · CODE, so a trial is balanced when

    (k − 512) · C_LSB = 2 · dC · (1 − V_CM / VEXC),        C_LSB = 2 · C_U / 32

with k the code and C_U the DAC unit (cap_mim_m3_1, 2.71 um square, about
16.4 fF at tt). The gain is therefore C_LSB / (2 (1 − V_CM / VEXC)) of
imbalance per code. It moves with the MIM corner and with the sensor's
parasitic to ground, and is independent of VEXC to first order. The table
gives the model's transfer at each corner (nominal, no mismatch, noise off),
from `make datasheet` on 25 December 2026. Offset is the imbalance at the
centre of code 512; the last two columns are the worst reading error over
±400 fF before calibration (reading 1 fF a code from code 512) and after the
two-point calibration of section 9.

| Corner  | Step (fF) | First level (fF) | Last level (fF) | Offset (fF) | INL (LSB) | DNL (LSB) | Error before (fF) | After (fF) |
|---------|-----------|------------------|-----------------|-------------|-----------|-----------|-------------------|------------|
| tt      | 0.9887    | −504.5           | 505.9           | +1.21       | 0.081     | 0.024     | 5.7               | 0.34       |
| ss_cold | 1.1295    | −576.5           | 577.8           | +1.22       | 0.082     | 0.026     | 46.9              | 0.21       |
| ff_hot  | 0.8581    | −437.8           | 439.2           | +1.20       | 0.115     | 0.056     | 67.4              | 0.40       |

The transistor dac bench gives a step of 0.985 fF at tt in the sign-off run.
The +1.2 fF offset comes from the two plates' slightly different balance
levels (0.86555 V and 0.86590 V at tt) and the even part of the kick.

![transfer at three corners](figures/transfer.png)

## 4. Conversion frame

A conversion takes 16 cycles of the 1.6 MHz clock (625 ns), so 100 kS/s. The
DAC changes on the rising edge, and the comparator decides in the low half
of the cycle, so each decision sees a DAC that has settled for 312 ns.

| Cycle  | Rising edge                                         | Falling edge                  |
|--------|-----------------------------------------------------|-------------------------------|
| 0      | RST_TOP and EXC_LO high, CODE = 512                 |                               |
| 1      | RST_TOP low, plates and bridge nodes float          | EXC_LO low                    |
| 2      | EXC_HI high (excitation)                            | decision on bit 9             |
| 3 to 11| bit 12 − n kept or cleared, bit 11 − n set          | decision on bit 11 − n        |
| 12     | bit 0 kept or cleared, DOUT updated, DONE high      |                               |
| 13     | CODE = 512, the floating plates retrace             | EXC_HI low                    |
| 14     | EXC_LO high, the plates return to VSS               |                               |
| 15     | RST_TOP high                                        |                               |

The timing diagram below shows one frame, two characters a cycle (the high
and the low half of CLK). In the CODE line, R is the reset code 512, a digit
is the bit on trial (set in that cycle, decided at its falling edge) and F is
the final code.

```
cycle     15  0  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15  0
CLK       -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_
RST_TOP   -- -- __ __ __ __ __ __ __ __ __ __ __ __ __ __ -- --
EXC_LO    -- -- -_ __ __ __ __ __ __ __ __ __ __ __ __ -- -- --
EXC_HI    __ __ __ -- -- -- -- -- -- -- -- -- -- -- -_ __ __ __
COMP_CLK  __ __ __ _- _- _- _- _- _- _- _- _- _- __ __ __ __ __
CODE       R  R  R  9  8  7  6  5  4  3  2  1  0  F  R  R  R  R
DONE      __ __ __ __ __ __ __ __ __ __ __ __ __ -- __ __ __ __
```

## 5. Electrical characteristics

The table gives every row of the specification with its limit and its
figure at each corner. Comparator rows come from the drawn comparator,
extracted, with the well junctions as the kit's diode models at the drawn
areas; the rest of the analog core is schematic with estimated wire loads;
the model rows come from the real-number model with parameters measured in
the same run. All figures are from the sign-off run of 25 December 2026
(`signoff run signoff/onager.toml` on the commit "Real-number model of the
converter…"), except the decision time of signoff/comparator.toml, which is
from the sign-off run of the commit "Comparator drawn and extracted" (the
comparator has not changed since). Mismatch rows use fixed seeds: 30 for
the comparator, 10 for the model.

| Row                   | Limit      | tt     | ss_cold | ff_hot | Source              | Status  |
|-----------------------|------------|--------|---------|--------|---------------------|---------|
| noise                 | ≤ 300 µV   | 160.8  | 148.3   | 197.0  | extracted, .noise estimate | met |
| offset_sigma          | ≤ 4 mV     | 2.96   |         |        | extracted, 30 seeds | met     |
| offset_sigma at 0.7 V (own) | ≤ 4 mV | 3.09 | 3.43   | 3.31   | extracted, 30 seeds | met     |
| offset_sigma at 1.1 V (own) | ≤ 4 mV | 2.94 | 3.09   | 2.83   | extracted, 30 seeds | met     |
| offset_cm             | ≤ 1.5 mV   | 2.03   | 2.11    | 4.06   | extracted, 30 seeds | missed  |
| decision_time         | ≤ 4 ns     | 2.31   | 3.28    | 2.00   | extracted           | met     |
| decision_time, comparator.toml | ≤ 4 ns |      | 3.30    |        | extracted, worst corner only recorded | met |
| kickback (own, plan's target) | ≤ 0.25 LSB | 2.30 | 1.52 | 3.90 | extracted     | missed  |
| top_plate             | ≤ 2.2 pF   | 2.091  | 2.185   | 2.006  | extracted comparator, schematic DAC | met |
| step                  | ≤ 1 fF     | 0.985  |         |        | schematic           | met     |
| range                 | ≥ 500 fF   | 503.2  | 575.5   | 435.7  | schematic           | missed at ff_hot |
| conversion_typical    | ≤ 2 LSB    | 2      |         |        | transistors         | met     |
| conversion            | ≤ 2 LSB    | 2      | 2       | 2      | transistors         | met     |
| supply_current        | ≤ 15 µA    | 3.27   |         |        | transistors         | met     |
| model_inl             | ≤ 1.5 LSB  | 0.63   | 0.78    | 0.52   | model, 10 seeds     | met     |
| model_agreement       | ≤ 1 LSB    | 0      | 1       | 1      | model and transistors | met   |
| logic_bench           | 0          | 0      |         |        | RTL in Icarus       | met     |
| logic_reset           | 0          | 0      |         |        | RTL in Icarus       | met     |
| flow_routing          | 0          | 0      |         |        | routed, sky130hd    | met     |
| flow_setup            | ≥ 0 ns     | 8.89   |         |        | routed, slow and fast | met   |
| flow_hold             | ≥ 0 ns     | 0.16   |         |        | routed, slow and fast | met   |
| noise_stretch         | ≤ 200 µV   | 160.8  | 148.3   | 197.0  | extracted           | met (stretch) |
| offset_sigma_stretch  | ≤ 2 mV     | 2.96   |         |        | extracted, 30 seeds | missed (stretch) |

The noise row is taken at the bench's common mode of 0.48 · VDD. Over the
common-mode window the noise reaches 265.7 µV at ff_hot and 0.7 V (section
7), under the 300 µV limit. The flow's slack is from one parasitic
extraction used at both corners. The conversion errors of 2 LSB are the
comparator's kick on unequal plates at the ends of the range, which the
model reproduces (model_agreement).

The conversions of the sign-off run, with the model's code beside each,
are listed below (tt; code error against the ideal code of that corner's
measured DAC).

| dC (fF) | code | expected | error (LSB) | V_CM (V) | model |
|---------|------|----------|-------------|----------|-------|
| 500.00  | 1017 | 1019     | −2          | 0.8656   | 1017  |
| 87.14   | 599  | 600      | −1          | 0.8659   | 599   |
| −500.00 | 5    | 4        | +1          | 0.8658   | 5     |
| −126.55 | 383  | 383      | 0           | 0.8659   | 383   |
| 251.58  | 765  | 767      | −2          | 0.8658   | 765   |

## 6. Crossings

Each block's shortest bench was also run at the crossings of the
specification's ranges, with the comparator extracted (doc/crossings.rst
lists every run). The table gives the worst figure over the six crossings.

| Figure                    | Worst over the crossings        | Limit        |
|---------------------------|---------------------------------|--------------|
| noise                     | 210.0 µV (ff, 125 C, 1.62 V)    | 300 µV       |
| decision time             | 3.72 ns (ss, 125 C, 1.62 V)     | 4 ns         |
| offset sigma, 0.7 V       | 3.61 mV (ff, 125 C, 1.98 V, MIM high) | 4 mV   |
| offset shift              | 4.53 mV (ff, 125 C, 1.98 V, MIM high) | 1.5 mV, missed |
| kick                      | 3.41 LSB (ff, 125 C, 1.62 V)    | 0.25 LSB, plan's target, missed |
| top plate                 | 2.1931 pF (ff, 125 C, 1.98 V, MIM high) | 2.2 pF |
| range                     | 436.2 fF (ff, 125 C, 1.62 V)    | 500 fF, missed |
| plate dip after a mid-frame reset | −77.8 mV (ff, 125 C, 1.98 V, MIM high) | none |

## 7. Typical curves

The curves below are drawn by `onager/datasheet.py` from the outputs of
`make datasheet` (25 December 2026): the model at each corner without
mismatch and at the 10 locked seeds of each corner, the noise bench at five
common-mode points, the decision bench, the supply bench and the dac bench at
three supplies.

INL and DNL over every code, from the model with the noise off, at tt
without mismatch and for the locked seed of the largest INL:

![INL and DNL](figures/inl_dnl.png)

Comparator noise and decision time against the input common mode, extracted:

![noise and decision time](figures/comparator_cm.png)

| Corner  | 0.7 V | 0.8 V | 0.9 V | 1.0 V | 1.1 V |
|---------|-------|-------|-------|-------|-------|
| tt      | 187.9 | 166.8 | 159.8 | 158.2 | 158.4 |
| ss_cold | 155.9 | 147.8 | 146.8 | 146.5 | 147.0 |
| ff_hot  | 265.7 | 224.6 | 203.5 | 192.7 | 188.5 |

The table above gives the noise in µV. The converter's plates sit at
0.866 V (tt), 0.745 V (ss_cold) and 0.98 V to 0.99 V (ff_hot).

Supply current at tt by block, from the supply bench (two conversions with
the synthesised logic as the kit's cell transistors, mean over the second):
VEXC feeds the sensor's excitation and the DAC drivers, and VDD the SAR
logic (measured on its own supply branch) and the analog core (the
comparator and the switches' gate drive, which the bench does not split
further). The three add up to the 3.27 µA of the supply row.

![supply current](figures/supply.png)

The comparator's layout (2256 µm², DRC and LVS clean):

![comparator layout](figures/comparator_layout.png)

## 8. Linearity of the locked seeds

The kit draws each cap_mim_m3_1 instance with a mismatch of 0.47 % · µm
divided by the root of its area (sw_mm_cmim of the installed models), about
0.16 % for the unit. The model bench takes each seed's weights from the dac
bench's circuit with that mismatch. The table gives the endpoint INL and
DNL (largest magnitude, with its sign, in LSB) of each locked seed, from
`make datasheet`; the sign-off run gave the same figures. No seed has a
missing code at any corner.

| seed | INL tt | DNL tt | missing tt | INL ss_cold | DNL ss_cold | missing ss_cold | INL ff_hot | DNL ff_hot | missing ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -0.55 | -0.41 | none | -0.64 | -0.42 | none | -0.51 | -0.39 | none |
| 2 | -0.33 | +0.26 | none | -0.41 | +0.23 | none | -0.30 | +0.27 | none |
| 3 | +0.23 | -0.13 | none | +0.24 | -0.14 | none | +0.23 | -0.11 | none |
| 4 | +0.21 | +0.10 | none | +0.20 | -0.12 | none | +0.23 | +0.12 | none |
| 5 | +0.25 | -0.27 | none | +0.38 | -0.28 | none | +0.22 | -0.26 | none |
| 6 | +0.29 | +0.18 | none | +0.31 | +0.16 | none | +0.31 | +0.22 | none |
| 7 | +0.63 | -0.15 | none | +0.78 | -0.17 | none | +0.52 | +0.18 | none |
| 8 | -0.28 | -0.23 | none | -0.26 | -0.25 | none | -0.29 | +0.24 | none |
| 9 | +0.26 | -0.16 | none | +0.27 | -0.17 | none | +0.24 | +0.19 | none |
| 10 | -0.37 | -0.29 | none | -0.35 | -0.28 | none | -0.35 | -0.28 | none |

## 9. Sensitivities and calibration

The gain follows C_0 / C_T, so it moves with the sensor's parasitic to
ground. The model at tt, with the sensor's parasitics changed and every
other parameter as measured, gives the following (`make datasheet`).

| Sensor                         | Step (fF) | Step change | Offset shift (fF) |
|--------------------------------|-----------|-------------|-------------------|
| both parasitics 0.4 pF         | 1.0372    | +4.91 %     | +0.10             |
| both parasitics 0.5 pF (bench) | 0.9887    |             |                   |
| both parasitics 0.6 pF         | 0.9484    | −4.07 %     | −0.09             |
| C_PAR,P − C_PAR,N = +10 fF     | 0.9887    | 0.00 %      | +4.70             |
| C_PAR,P − C_PAR,N = −10 fF     | 0.9887    | 0.00 %      | −4.70             |

A mismatch of the two parasitics moves the balance levels of the plates
apart and reads as an offset of 0.47 fF of imbalance per fF of mismatch.
The gain is ratiometric to VEXC: the transistor dac bench at tt gives a step
of 0.98530 fF, 0.98469 fF and 0.98418 fF at VEXC = VDD = 1.62 V, 1.8 V and
1.98 V, 0.11 % over the supply range.

Gain and offset are removed by a two-point calibration: the system applies
two known imbalances (here −400 fF and +400 fF), reads their codes k1 and
k2, and reads an imbalance as dC = dC1 + (k − k1) (dC2 − dC1) / (k2 − k1).
Before calibration a reading of 1 fF a code from code 512 is off by up to
67 fF at ff_hot; after it the worst error over ±400 fF is 0.21 fF to 0.40 fF
at the three corners (section 3, model without mismatch).

## 10. Not met

The following rows stand unmet in `signoff/pending`, each with its best
figure and the notes that record its attempts.

| Row              | Best figure                                  | Notes |
|------------------|----------------------------------------------|-------|
| range            | 435.7 fF at ff_hot (limit 500 fF); 436.2 fF to 437.2 fF at the low-MIM crossings | doc/failures/range-low-mim.rst |
| offset_cm        | 4.06 mV at ff_hot, 11 of 90 samples over 1.5 mV; up to 4.53 mV at the crossings | doc/failures/fia-cm-shift-ss-cold.rst, doc/failures/decision-extracted.rst |
| kickback (plan's target) | 1.52 LSB to 3.90 LSB (target 0.25 LSB); the conversion rows hold at 2 LSB | doc/failures/comparator-kickback.rst |
| offset_sigma_stretch | 2.96 mV (stretch 2 mV, gates nothing) | |

The range at the low MIM corner is short because that corner shrinks the
unit by 17 %, and the unit that would reach ±500 fF there puts the high-MIM
plate over 2.2 pF. The usable range is therefore ±436 fF over process. The
latch's part of the noise estimate comes from the latch's schematic, and
the extraction carries the floating wells only as linear capacitance, so the
kit's junction diodes are added at the drawn well areas.
