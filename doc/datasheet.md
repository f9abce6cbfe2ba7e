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
regenerative latch with an SR output latch holds each decision. The FIA's
outputs are joined for the whole reset, so no decision carries into the
next. SAR logic in
SystemVerilog runs the 16-cycle frame from a 1.6 MHz clock.

The IP is delivered as xschem schematics of the leaf cells, SPICE of the
upper levels, Magic scripts that draw the comparator core (3232 µm²) and
each side's DAC plate (4752 µm²), the SAR logic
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
from `make datasheet` on 26 December 2026, on the commit "Offset bench on
KLU...". Offset is the imbalance at the centre of code 512; the last two columns are the worst reading error over
±400 fF before calibration (reading 1 fF a code from code 512) and after the
two-point calibration of section 9.

| Corner  | Step (fF) | First level (fF) | Last level (fF) | Offset (fF) | INL (LSB) | DNL (LSB) | Error before (fF) | After (fF) |
|---------|-----------|------------------|-----------------|-------------|-----------|-----------|-------------------|------------|
| tt      | 1.0153    | −518.8           | 518.8           | +0.42       | 0.188     | 0.207     | 6.4               | 0.59       |
| ss_cold | 1.1551    | −590.3           | 590.2           | +0.42       | 0.198     | 0.223     | 54.1              | 0.32       |
| ff_hot  | 0.8869    | −453.1           | 453.3           | +0.47       | 0.192     | 0.271     | 51.6              | 0.49       |

These figures rest on the drawn plate's extraction, which carries Magic's
plate-to-plate term in every MIM (0.615 fF a unit, section 10): it makes
each weight about 3.7 % heavy and the LSB bank with one LSB 0.7 % heavy
against bit 5, about 0.2 LSB of DNL where bit 5 changes. On the kit's MIM model
the transistor dac bench gives a step of 0.987 fF at tt (step_kit), and the
LSB bank with one LSB weighs 0.9978 of bit 5. The offset of about +0.4 fF
comes from the two plates' slightly different balance levels and the
comparator's offset.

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
| 15     | RST_TOP high                                        | decision on the grounded plates |

The timing diagram below shows one frame, two characters a cycle (the high
and the low half of CLK). The decision of cycle 15 is on the grounded
plates; its reset sets the comparator's integration nodes before the plates
float. In the CODE line, R is the reset code 512, a digit
is the bit on trial (set in that cycle, decided at its falling edge) and F is
the final code.

```
cycle     15  0  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15  0
CLK       -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_ -_
RST_TOP   -- -- __ __ __ __ __ __ __ __ __ __ __ __ __ __ -- --
EXC_LO    -- -- -_ __ __ __ __ __ __ __ __ __ __ __ __ -- -- --
EXC_HI    __ __ __ -- -- -- -- -- -- -- -- -- -- -- -_ __ __ __
COMP_CLK  _- __ __ _- _- _- _- _- _- _- _- _- _- __ __ __ _- __
CODE       R  R  R  9  8  7  6  5  4  3  2  1  0  F  R  R  R  R
DONE      __ __ __ __ __ __ __ __ __ __ __ __ __ -- __ __ __ __
```

## 5. Electrical characteristics

The table gives every row of the specification with its limit and its
figure at each corner. The comparator and both plates are drawn and
simulated extracted, the comparator with its n-well junction as the kit's
diode model at the drawn area; the excitation switch and the wiring between
the drawn cells are schematic with estimated loads; the model rows come
from the real-number model with parameters measured in the same run. Magic
adds a plate-to-plate term to every MIM that the kit's model already holds
(0.615 fF a unit on the drawn array), so the plate rows are also given on
the kit's model (top_plate_kit and step_kit, the project's own rows). All
figures are from the sign-off run of 26 December 2026 (`signoff run
signoff/onager.toml` on the commit "Offset bench on KLU...").
Mismatch rows use fixed seeds: 30 for the comparator, 10 for the model.

| Row                   | Limit      | tt     | ss_cold | ff_hot | Source              | Status  |
|-----------------------|------------|--------|---------|--------|---------------------|---------|
| noise                 | ≤ 300 µV   | 202.3  | 201.8   | 230.5  | extracted, .noise estimate | met |
| offset_sigma          | ≤ 4 mV     | 4.18   |         |        | extracted, 30 seeds | missed  |
| offset_sigma at 0.7 V (own) | ≤ 4 mV | 4.22 | 4.46   | 4.15   | extracted, 30 seeds | missed at every corner |
| offset_sigma at 1.1 V (own) | ≤ 4 mV | 4.18 | 4.34   | 4.09   | extracted, 30 seeds | missed at every corner |
| offset_sigma at 0.7 V, 1.1 V (own) | ≤ 4 mV |   | 3.58, 3.51 | 3.58, 3.36 | schematic, 30 seeds, signoff/schematic.toml of 27 December 2026 | met on these draws only; other sets of 30 draws of the same schematic miss at ss_cold and ff_hot at 0.7 V |
| offset_cm             | ≤ 1.5 mV   | 0.86   | 1.70    | 1.19   | extracted, 30 seeds | missed at ss_cold |
| decision_time         | ≤ 4 ns     | 2.40   | 3.52    | 2.03   | extracted           | met     |
| kickback (own, plan's target) | ≤ 0.25 LSB | 0.191 | 0.212 | 0.178 | extracted, ±400 fF scaled to ±500 fF | met |
| top_plate             | ≤ 2.2 pF   | 2.109  | 2.205   | 2.023  | extracted           | missed at ss_cold by Magic's MIM term |
| top_plate_kit (own)   | ≤ 2.2 pF   | 2.087  | 2.183   | 2.001  | extracted, kit's MIM model | met |
| step                  | ≤ 1 fF     | 1.015  |         |        | extracted           | missed by Magic's MIM term |
| step_kit (own)        | ≤ 1 fF     | 0.987  |         |        | extracted, kit's MIM model | met |
| range                 | ≥ 500 fF   | 518.9  | 590.5   | 451.9  | extracted           | missed at ff_hot (436.4 fF on the kit's model), recorded out of reach |
| conversion_typical    | ≤ 2 LSB    | 0      |         |        | transistors         | met     |
| conversion            | ≤ 2 LSB    | 0      | 1       | 0      | transistors         | met     |
| conversion_major (own) | ≤ 2 LSB   | 0      | 0       | 0      | transistors         | met     |
| transfer_error (own)  | ≤ 1 LSB    | 0.244  | 0.239   | 0.173  | model, whole range  | met     |
| supply_current        | ≤ 15 µA    | 2.52   |         |        | transistors; logic as the kit's cell netlists, no junctions or wiring, a low estimate | met |
| model_inl             | ≤ 1.5 LSB  | 0.89   | 0.91    | 0.75   | model, 10 seeds     | met     |
| model_inl_nominal (own) | ≤ 1.5 LSB | 0.19 | 0.20    | 0.19   | model, nominal draw | met     |
| model_agreement       | ≤ 1 LSB    | 0      | 1       | 0      | model and transistors | met   |
| logic_bench           | 0          | 0      |         |        | RTL in Icarus       | met     |
| logic_reset           | 0          | 0      |         |        | RTL in Icarus       | met     |
| flow_routing          | 0          | 0      |         |        | routed, sky130hd    | met     |
| flow_setup            | ≥ 0 ns     | 8.91   |         |        | routed, slow and fast | met   |
| flow_hold             | ≥ 0 ns     | 0.15   |         |        | routed, slow and fast | met   |
| noise_stretch         | ≤ 200 µV   | 202.3  | 201.8   | 230.5  | extracted           | missed at every corner (stretch) |
| offset_sigma_stretch  | ≤ 2 mV     | 4.18   |         |        | extracted, 30 seeds | missed (stretch) |

The noise row is taken at the bench's common mode of 0.48 · VDD. The flow's
slack is from one parasitic extraction used at both corners. The
comparator uses 1.81 pJ a decision at 0.7 V and 1.87 pJ at 1.1 V at tt
(decision bench, extracted, one clock period with its reset), which is
1.14 µA at eleven decisions a frame and 100 kS/s.

The decision time is read from the comparator's clock, after its kit
buffer, at half the supply to the output that rises at half the supply:
QP (CMP_P) for a positive input, QN (CMP_N) for a negative one, each loaded
by an inv_1, at 1 mV differential at 0.7 V and 1.1 V of common mode; the
row takes the largest of the four. The other output falls about 0.14 ns
later (decision bench at ss, 125 C, 1.62 V, extracted).

The conversions of the sign-off run, with the model's code beside each,
are listed below (code error against the ideal code of that corner's
measured DAC). Two imbalances of each corner sit at mid-bin of the codes
where the model's transition error is largest of each sign.

| Corner  | dC (fF) | Chosen as       | Code | Expected | Error (LSB) | V_CM (V) | Model |
|---------|---------|-----------------|------|----------|-------------|----------|-------|
| tt      | 500.00  | end of range    | 1004 | 1004     | 0           | 0.8595   | 1004  |
| tt      | 90.00   | bits 4 and 3    | 600  | 600      | 0           | 0.8596   | 600   |
| tt      | −500.00 | end of range    | 19   | 19       | 0           | 0.8596   | 19    |
| tt      | 414.81  | largest e_k > 0 | 920  | 920      | 0           | 0.8596   | 920   |
| tt      | −414.65 | largest e_k < 0 | 103  | 103      | 0           | 0.8596   | 103   |
| ss_cold | 500.00  | end of range    | 945  | 944      | +1          | 0.7398   | 944   |
| ss_cold | 102.43  | bits 4 and 3    | 600  | 600      | 0           | 0.7397   | 600   |
| ss_cold | −500.00 | end of range    | 79   | 79       | 0           | 0.7397   | 79    |
| ss_cold | −471.83 | largest e_k > 0 | 103  | 103      | 0           | 0.7397   | 103   |
| ss_cold | 470.89  | largest e_k < 0 | 919  | 919      | 0           | 0.7397   | 919   |
| ff_hot  | 500.00  | end of range    | 1023 | 1023     | 0           | 0.9778   | 1023  |
| ff_hot  | 78.36   | bits 4 and 3    | 600  | 600      | 0           | 0.9843   | 600   |
| ff_hot  | −500.00 | end of range    | 0    | 0        | 0           | 0.9778   | 0     |
| ff_hot  | −360.22 | largest e_k > 0 | 104  | 104      | 0           | 0.9842   | 104   |
| ff_hot  | 360.34  | largest e_k < 0 | 919  | 919      | 0           | 0.9843   | 919   |

A second transient codes the mid-bins of four codes whose small residue
follows a decision of the other sign by a quarter or half of the range
(conversion_major, doc/failures/comparator-memory.rst).

| Corner  | dC (fF) | Placed in | After                        | Code | Expected | Error (LSB) | Model |
|---------|---------|-----------|------------------------------|------|----------|-------------|-------|
| tt      | −257.37 | 258       | bit 8 set after bit 9 clear  | 258  | 258      | 0           | 258   |
| tt      | 257.53  | 765       | bit 8 clear after bit 9 set  | 765  | 765      | 0           | 765   |
| tt      | −387.27 | 130       | bit 7 set after bit 8 clear  | 130  | 130      | 0           | 130   |
| tt      | 387.43  | 893       | bit 7 clear after bit 8 set  | 893  | 893      | 0           | 893   |
| ss_cold | −292.84 | 258       | bit 8 set after bit 9 clear  | 258  | 258      | 0           | 258   |
| ss_cold | 293.06  | 765       | bit 8 clear after bit 9 set  | 765  | 765      | 0           | 765   |
| ss_cold | −440.67 | 130       | bit 7 set after bit 8 clear  | 130  | 130      | 0           | 130   |
| ss_cold | 440.90  | 893       | bit 7 clear after bit 8 set  | 893  | 893      | 0           | 893   |
| ff_hot  | −224.15 | 258       | bit 8 set after bit 9 clear  | 258  | 258      | 0           | 258   |
| ff_hot  | 224.26  | 765       | bit 8 clear after bit 9 set  | 765  | 765      | 0           | 765   |
| ff_hot  | −337.26 | 130       | bit 7 set after bit 8 clear  | 130  | 130      | 0           | 130   |
| ff_hot  | 337.37  | 893       | bit 7 clear after bit 8 set  | 893  | 893      | 0           | 893   |

## 6. Crossings

Each block's shortest bench was also run at the crossings of the
specification's ranges, with the comparator and the plates extracted
(doc/crossings.rst lists every run). The table gives the worst figure over the six crossings.

| Figure                    | Worst over the crossings        | Limit        |
|---------------------------|---------------------------------|--------------|
| noise                     | 248.6 µV (ff, 125 C, 1.62 V)    | 300 µV       |
| decision time             | 3.99 ns (ss, −40 C, 1.62 V, MIM low); 3.92 ns (ss, 125 C, 1.62 V) | 4 ns |
| offset sigma, 0.7 V       | 4.33 mV (ss, −40 C, 1.98 V)     | 4 mV, missed at every crossing |
| offset shift              | 1.66 mV (ss, −40 C, 1.62 V, MIM low) | 1.5 mV, missed |
| kick                      | 0.254 LSB (ss, −40 C, 1.62 V, MIM low) | 0.25 LSB, plan's target, missed |
| conversions, five and major | 1 LSB (ss, 125 C, 1.62 V)     | 2 LSB        |
| top plate, extracted      | 2.2105 pF (ff, 125 C, 1.98 V, MIM high) | 2.2 pF, missed by Magic's MIM term |
| top plate, kit's MIM model | 2.1907 pF (ff, 125 C, 1.98 V, MIM high) | 2.2 pF |
| range, kit's MIM model    | 436.7 fF (ff, 125 C, 1.62 V)    | 500 fF, missed |
| plate dip after a mid-frame reset | −77.8 mV (ff, 125 C, 1.98 V, MIM high) | none |

## 7. Typical curves

The curves below are drawn by `onager/datasheet.py` from the outputs of
`make datasheet` (26 December 2026): the model at each corner without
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
| tt      | 207.2 | 202.9 | 202.3 | 203.2 | 204.6 |
| ss_cold | 202.2 | 202.0 | 203.3 | 205.6 | 208.6 |
| ff_hot  | 245.8 | 236.2 | 231.5 | 230.0 | 230.0 |

The table above gives the noise in µV. The converter's plates sit at
0.860 V (tt), 0.740 V (ss_cold) and 0.978 V to 0.984 V (ff_hot).

Supply current at tt by block, from the supply bench (one conversion with
the synthesised logic as the kit's cell netlists, mean over the frame):
VEXC feeds the sensor's excitation and the DAC drivers, and VDD the SAR
logic (measured on its own supply branch) and the analog core (the
comparator and the switches' gate drive, which the bench does not split
further; the decision bench puts the comparator at 1.14 µA). The three add
up to the 2.52 µA of the supply row: VDD 2.06 µA, of it the SAR logic
0.99 µA, and VEXC 0.46 µA. The kit's cell netlists carry no junction
areas and no wiring, so the logic's 0.99 µA, and with it the 2.52 µA, is a
low estimate; no run here has put the logic's drawn junctions and wiring
on the supply. The drawn plates' bottom-plate buses load the
drivers more than the schematic's estimates did (VEXC 0.37 µA before).

![supply current](figures/supply.png)

The comparator's layout (3232 µm², DRC and LVS clean):

![comparator layout](figures/comparator_layout.png)

One side's DAC plate (4752 µm², DRC and LVS clean): the LSB block, the
bridge unit's column and the MSB block inside a ring of dummy units, the
top switch above and the ten drivers below:

![plate layout](figures/plate_layout.png)

## 8. Linearity of the locked seeds

The kit draws each cap_mim_m3_1 instance with a mismatch of 0.47 % · µm
divided by the root of its area (sw_mm_cmim of the installed models), about
0.16 % for the unit. The model bench takes each seed's weights from the dac
bench's circuit with that mismatch. The table gives the endpoint INL and
DNL (largest magnitude, with its sign, in LSB) of each locked seed, from
`make datasheet` of 26 December 2026 on the drawn plate's extraction; the
sign-off run gave 0.23 LSB to 0.91 LSB. No seed has a missing code at any
corner. The weights are measured with the plates' leakage taken off each
window (doc/failures/weights-leakage-ff-hot.rst), which had made the
nominal INL at ff_hot 0.58 LSB.

| seed | INL tt | DNL tt | missing tt | INL ss_cold | DNL ss_cold | missing ss_cold | INL ff_hot | DNL ff_hot | missing ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -0.27 | -0.26 | none | +0.41 | -0.37 | none | -0.23 | -0.22 | none |
| 2 | -0.68 | -0.20 | none | -0.87 | -0.33 | none | -0.56 | -0.16 | none |
| 3 | +0.40 | -0.34 | none | +0.38 | -0.35 | none | +0.38 | -0.43 | none |
| 4 | -0.34 | +0.29 | none | +0.27 | -0.31 | none | -0.32 | +0.30 | none |
| 5 | -0.27 | -0.20 | none | -0.33 | -0.31 | none | -0.26 | -0.27 | none |
| 6 | +0.42 | -0.39 | none | +0.43 | -0.35 | none | +0.39 | -0.49 | none |
| 7 | +0.89 | -0.21 | none | +0.91 | -0.22 | none | +0.75 | -0.30 | none |
| 8 | -0.68 | -0.19 | none | -0.75 | -0.21 | none | -0.54 | -0.14 | none |
| 9 | -0.48 | -0.26 | none | -0.57 | -0.34 | none | -0.47 | -0.36 | none |
| 10 | -0.40 | -0.35 | none | -0.35 | -0.37 | none | -0.35 | -0.32 | none |

## 9. Sensitivities and calibration

The gain follows C_0 / C_T, so it moves with the sensor's parasitic to
ground. The model at tt, with the sensor's parasitics changed and every
other parameter as measured, gives the following (`make datasheet`).

| Sensor                         | Step (fF) | Step change | Offset shift (fF) |
|--------------------------------|-----------|-------------|-------------------|
| both parasitics 0.4 pF         | 1.0641    | +4.81 %     | −0.00             |
| both parasitics 0.5 pF (bench) | 1.0153    |             |                   |
| both parasitics 0.6 pF         | 0.9747    | −4.00 %     | +0.02             |
| C_PAR,P − C_PAR,N = +10 fF     | 1.0153    | 0.00 %      | +4.50             |
| C_PAR,P − C_PAR,N = −10 fF     | 1.0153    | 0.00 %      | −4.51             |

A mismatch of the two parasitics moves the balance levels of the plates
apart and reads as an offset of 0.45 fF of imbalance per fF of mismatch.
The gain is ratiometric to VEXC: the transistor dac bench at tt gives a step
of 1.01584 fF, 1.01531 fF and 1.01490 fF at VEXC = VDD = 1.62 V, 1.8 V and
1.98 V on the extraction, 0.09 % over the supply range.

Gain and offset are removed by a two-point calibration: the system applies
two known imbalances (here −400 fF and +400 fF), reads their codes k1 and
k2, and reads an imbalance as dC = dC1 + (k − k1) (dC2 − dC1) / (k2 − k1).
Before calibration a reading of 1 fF a code from code 512 is off by up to
54 fF at ss_cold; after it the worst error over ±400 fF is 0.32 fF to
0.59 fF at the three corners (section 3, model without mismatch).

## 10. Not met

The following rows stand unmet in `signoff/pending`, each with its best
figure and the notes that record its attempts.

| Row              | Best figure                                  | Notes |
|------------------|----------------------------------------------|-------|
| range            | 451.9 fF at ff_hot on the extraction, 436.4 fF on the kit's MIM model (limit 500 fF); 436.7 fF to 438.8 fF at the low-MIM crossings on the kit's model; recorded out of reach | doc/failures/range-low-mim.rst and its three attempts |
| offset_cm        | 1.70 mV at ss_cold, 1 of 90 samples over 1.5 mV; 1.66 mV at ss, −40 C, 1.62 V with MIM low and 1.62 mV at ff, 125 C, 1.98 V with MIM high | doc/failures/fia-cm-shift-ss-cold.rst |
| offset_sigma, and at 0.7 V and 1.1 V (own) | 4.18 mV at tt; 4.09 mV to 4.46 mV over the corners at 0.7 V and 1.1 V; 4.13 mV to 4.33 mV at the crossings (limit 4 mV); 3.53 mV to 3.88 mV on the mismatch draws before the latch's output path was widened; 3.36 mV to 3.58 mV on the schematic on its own draws, where other sets of 30 draws miss; about 3.8 mV at tt and 4.1 mV at ss_cold from each device's share | doc/failures/offset-sigma-draws.rst, doc/failures/offset-sigma-input-pair.rst and its three attempts |
| top_plate, step (Magic's MIM term) | 2.205 pF at ss_cold and 1.015 fF at tt on the extraction; 2.183 pF and 0.987 fF on the kit's model (met) | tests/test_mim_extraction.py, doc/failures/plate-first-drawing.rst |
| kickback at two crossings (plan's target) | 0.253 LSB and 0.254 LSB (target 0.25 LSB) | doc/crossings.rst |
| M7 gate to channel | 2.16 V at tt, up to 2.31 V at the crossings | doc/failures/fia-input-stage-reset-kick.rst |
| noise_stretch, offset_sigma_stretch | 230.5 µV and 4.18 mV (stretch, gates nothing) | |

The range at the low MIM corner is short because that corner shrinks the
unit by 17 %, and the unit that would reach ±500 fF there puts the high-MIM
plate over 2.2 pF. The usable range is therefore ±436 fF over process.
Magic's extraction counts metal 4 over each MIM's capm as capacitance
between the plates, which the kit's model already holds, so the drawn
plate's extraction reads 0.615 fF a unit high; the DAC is sized to the
kit's model. The latch's part of the noise estimate comes from the latch's
schematic, and the extraction carries the n-well on RT only as linear
capacitance, so the kit's junction diode is added at the drawn well area.
