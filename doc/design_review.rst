.. ===========================================================================
.. design_review.rst        review findings and the runs that cover them
.. ===========================================================================

onager-bridge design review
===========================

1. Findings
-----------

The plan was reviewed before any design work by working concrete cases
through it (headroom, range, reset sequences and bench sensors at the worst
corner), and it was fixed for every finding. A second reading of the plan
added case N1. The table below gives each finding with its failing case, its
severity, the fix and the run of this project that covers it. Benches are the
decks and commands of ``signoff/onager.toml``, run by ``signoff run`` at tt,
ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Both bridge nodes reset to VSS while the P-side LSB bottom plates sit
       at VEXC, so the bit-4 trial drives the P bridge to about -0.86 V and
       its reset switch conducts.
     - fatal
     - top_switch has a BREF port. The P bridge resets to VEXC and the N
       bridge to VSS.
     - convert bench, every corner: extremes of both bridge nodes, and the
       600-code imbalance, which keeps bits 4 and 3.
   * - R2
     - The code polarity of the drivers gave positive feedback, so every
       imbalance coded 0 or 1023.
     - fatal
     - P-side drivers take CODE, N-side drivers take CODE_N, and a bit is
       kept when CMP_P is high.
     - convert bench, +500 fF and -500 fF on the correct sides of 512. The
       RTL frame test checks the keep rule.
   * - R3
     - C_U = 16 fF gives a step of 0.962 fF and clips +500 fF at tt.
     - serious
     - The unit is a 2.71 um square (16.4 fF), sized from the simulated
       plate. The range at the low-MIM corner is out of reach within the
       2.2 pF plate and stands open at ff_hot.
     - dac bench at every corner (ctop_pf, step_ff, range_ff). The convert
       bench prints the unclipped code beside each result.
   * - R4
     - An imbalance injected by scaled excitation has no C_0/C_T factor and
       hides every common-mode charge.
     - fatal
     - The convert bench has two real arms C_A + dC and C_A - dC between EXC
       and the plates, and changes dC only in cycle 0, which the bench
       checks from the simulated EXC, RST_TOP and plates.
     - convert bench, every corner.
   * - R5
     - At ss_cold the input pair has 0.03 V to 0.15 V of headroom, so the
       FIA gain collapses at the top of the common-mode window.
     - serious
     - A low-threshold PMOS and a standard NMOS form the input pair, both
       with their bodies on the C_RES plates.
       The reason is written beside the devices in cells/fia.sch.
     - noise, offset and decision benches at ss_cold, at 0.7 V and 1.1 V of
       common mode, each with the C_RES droop at latch time.
   * - R6
     - Model INL taken with the model's noise on reads 1.6 LSB to 2.1 LSB.
     - serious
     - model_inl is taken with the noise off. The model's comparator noise is
       set by the bench (+noise_uv), never in the model, and the model bench
       runs with it at 0.
     - model bench (model_inl) at every corner. Run with noise on at ff_hot
       in section 3.
   * - R7
     - Release with the SAR register at 0 codes the first conversion 512
       low. A reset in mid-frame switched both excitation gates on one edge.
     - serious
     - RST_N sets the safe state asynchronously, and its release enters the
       frame at cycle 14. The low-side excitation gate is slew-limited.
     - convert bench, whose first conversion follows reset. The RTL frame
       test asserts RST_N at cycle 6 and checks that the excitation gates
       never overlap. The trial deck tests/cases/exc_fall.sp, run outside CI
       at the three corners, gives a plate dip of at most 78 mV after a
       reset in mid-frame.
   * - R8
     - A fast EXC fall with grounded plates pulls the plates to about -0.4 V
       at ff_hot.
     - minor
     - The frame ends as the reverse of its start, so the plates float while
       EXC falls.
     - convert bench, every corner: lowest level of both plates and both
       bridge nodes over cycles 12 to 15 of every conversion.
   * - N1
     - The noise bench held the integration nodes before the latch fires, so
       only the FIA input pair reached vn_uv. The reset noise of two 20 fF
       integration nodes (185 uV at the input with a gain of 4) and 0.6 mV of
       latch noise (150 uV) bring 200 uV of FIA noise to 311 uV.
     - serious
     - vn_uv adds, in root-sum-square, the integration nodes' sqrt(kT/C) and
       a .noise estimate of the latch at its firing point, both divided by
       the FIA gain simulated at that corner.
     - noise bench at every corner, which prints each part beside vn_uv.

2. Review of the first cut
--------------------------

The first cut was reviewed as built, with each comparator bench run at the
crossings of the specification's ranges; a second reading of the revised
plan added C10 to C14, the review of the drawn comparator added C15,
C16 and C20 to C26, conversions just past the major transitions added
C27, the decision bench with a converged step C28, and the split of the
offset sigma between the devices C29. The table gives each finding with its failing case, the fix
made here or the reason for none, and the run or test that covers it. "The sign-off run" is ``signoff run signoff/onager.toml`` of
2026-12-25 at tt, ss_cold and ff_hot, on the drawn and extracted comparator,
whose figures the README's results table gives; the crossing runs, also
extracted, are listed in doc/crossings.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 28 36 30

   * - ID
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - C1
     - Decision time 4.53 ns at ss with the low MIM corner (limit 4); the
       latch fired from six L = 0.8 um stages and its inputs sat at 0.67 V
       to 0.78 V at low MIM.
     - The latch fires from a strong last stage (4 um / 2 um) driven by the
       droop of a replica reservoir (doc/failures/replica-firing-clock.rst);
       the integration nodes' firing level is set by the MIM kick capacitor
       against a MIM load capacitor. The extraction added 18 fF of wiring to
       each integration node and 5.52 ns at ss_cold, so the kick capacitor
       grew to 5.2 x 7.4 um (doc/failures/decision-extracted.rst): extracted,
       3.72 ns at ss, 125 C, 1.62 V and 3.54 ns at the slow low-MIM crossing,
       over the plan's 3.2 ns target and under the 4 ns limit.
     - decision bench at every corner (sign-off run, and the decision_time row
       of signoff/comparator.toml) and every crossing; the slow low-MIM
       crossing is a row of signoff/crossings.toml.
   * - C2
     - Noise 304 uV and 303 uV at the high-MIM crossings, 297 uV at ff_hot.
     - The noise is bought in the input pair (PMOS 4 um by 0.6 um, a
       low-threshold NMOS 8 um by 0.5 um) and a larger C_RES (1.2 pF), not
       in a longer window. Extracted, the plan's 250 uV target is met at the
       three corners (197.0 uV worst, at ff_hot) and at every crossing
       (210.0 uV worst, at ff, 125 C, 1.62 V; doc/crossings.rst).
     - noise bench at every corner and crossing; the two hot crossings of
       the first cut are rows of signoff/crossings.toml.
   * - C3
     - offset_cm 3.16 mV at ss_cold; the well junctions of the floating
       plates were missing.
     - The junctions are the kit's diode models at the drawn well areas in
       netlist/comparator_wells.spice, the deep n-well tied to VDD. A
       low-threshold input NMOS met 1.5 mV at the three corners on the
       schematic (1.45 mV worst with W = 10 um), but the kick capacitor that
       the extracted decision time needs, and the drawn wells, took it back
       over; the attempts and the analysis are in
       doc/failures/fia-cm-shift-ss-cold.rst, and the row stands in
       signoff/pending with its figure.
     - offset bench, 30 samples, every corner (sign-off run); the slow
       low-MIM crossing as a row of signoff/crossings.toml.
   * - C4
     - The start of integration lifts both plates, which on a ±500 fF bridge
       is a differential error; the benches drove equal plates.
     - benches/kickback.sp puts two converter cores on a ±500 fF bridge
       through the real excitation switch and prints kick_lsb. The cause is
       found (SP's step and the output kick through the pair's gate
       capacitance); a compensation that met 0.25 LSB where the bridge is in
       range cost 14 fF of plate and broke top_plate at two crossings, so it
       was removed (doc/failures/comparator-kickback.rst). The low-threshold
       input NMOS made the kick larger; the conversion rows still hold. The
       model is to carry the measured kick.
     - kickback row of onager.toml at every corner, in signoff/pending.
   * - C5
     - Offset sigma judged at 0.9 V only; 4.56 mV at 0.7 V at ss_cold.
     - Rows of the project's own for 0.7 V and 1.1 V at every corner (30
       samples, 4 mV). Both are met at every corner and crossing on the
       extracted comparator (worst 3.43 mV at 0.7 V at ss_cold, 3.61 mV at
       ff, 125 C, 1.98 V with high MIM, which is over the plan's 3.5 mV
       target).
     - offset_sigma_0p7 and offset_sigma_1p1 in onager.toml.
   * - C6
     - The plate was measured with the FIA in reset only.
     - The dac bench measures it in reset and during integration, and
       ctop_pf is the larger.
     - top_plate at every corner (sign-off run) and crossing; the two hot
       high-MIM crossings are rows of signoff/crossings.toml.
   * - C7
     - The noise estimate moved with its lower frequency limit and its hold
       point.
     - The bench states its 0.1 Hz limit and the reason, holds the operating
       point at 10, 25, 50, 75 and 90 % of the window, reports the worst and
       prints the FIA flicker share.
     - noise bench; tests/test_noise_window.py checks the window integration
       on a 1/f spectrum with a closed-form answer.
   * - C8
     - CLKD, OUTP/OUTN, DI1/DI2 and RT past the rails; M7's drop over its
       comment.
     - CLKD now runs from -0.02 V to 1.86 V at tt (first cut -0.24 V to
       2.01 V); OUTP/OUTN hold
       within 0.12 V of VSS at ss_cold with a slow CLK2 fall and 1 um reset
       switches. DI1/DI2 (about -0.3 V for 1.5 ns at reset) and RT above VDD
       are left, with the reason, in doc/failures/inner-nets-past-rails.rst.
       The series switches' comments now give their simulated drops.
     - decision bench: extremes of every FIA and latch inner net, and the
       drops of M7 and M8 at the firing. The bridge-node extremes of the
       convert bench are unchanged from the first cut.
   * - C9
     - The bridge-node parasitic bends the LSB weights (w5/w4 = 2.010 at tt).
     - The bridge unit is 2.73 um square against the 2.71 um unit
       (cells/gen_dac_array.py), 1.4 % larger for the drawn BRIDGE (7.7 fF
       of wiring and the switch junctions). On the drawn plate with the
       kit's MIM model (step_kit bench at tt) the LSB bank and one LSB weigh
       0.9978 of bit 5 and w5/w4 = 2.0044; section 4 gives the choice.
     - model_inl at every corner, and the planted fault
       tests/faults/lsb_bit3_double.patch, which model_inl catches
       (5.0 LSB at tt).
   * - C10
     - The kit's MIM mismatch (1.04 % a unit) puts model_inl at the mercy of
       the seeds.
     - The model bench takes the weights of each locked seed from the dac
       bench's circuit, so the mismatch is the kit's own. The kit installed
       here draws cap_mim_m3_1 with sw_mm_cmim = 0.47 % um, that is 0.16 %
       for the unit, not 1.04 %, and the measured weights agree (w9 spreads
       by 0.11 fF rms over 10 seeds at tt). The first run gave 0.20 LSB to
       0.78 LSB of INL and at most 0.42 LSB of DNL, with no missing code, over
       the 10 seeds at every corner (section 3).
     - model_inl with 10 samples at every corner.
   * - C11
     - The planted C_RES fault would stop reaching the noise bench once fia
       is drawn.
     - The fault's patch (tests/faults/cres_decade_small.patch) enters C_RES
       as 2.4 x 24 um in cells/fia.sch and in layout/comparator.tcl alike,
       and its build remakes both, so the extracted noise row catches it.
     - faults check of the sign-off run.
   * - C12
     - A trigger on the integration nodes' common mode cannot work in an FIA.
     - The window follows the droop of a replica reservoir. The decision
       bench prints the firing time at 0.7 V and 1.1 V, which agree within
       0.01 ns at every crossing (3.01 ns at 1.1 V at ss, 125 C, 1.62 V,
       extracted).
     - decision bench at every corner; offset_cm.
   * - C13
     - Two drawn leaves would leave the comparator unchecked by LVS.
     - The listed drawn cell is the comparator, with fia and latch as
       abutting subcells of its layout and netlist/comparator.spice (no wire
       loads) as its schematic, so LVS checks the core and the abutment as a
       whole. The drawing started with offset_cm and the kickback missed on
       the schematic after their recorded attempts; the low-threshold input
       NMOS that followed was drawn into it.
     - signoff/comparator.toml (DRC, LVS, extracted decision time) and its
       planted layout fault (tests/faults/outputs_swapped_at_abutment.patch),
       which LVS catches.
   * - C14
     - Dropping C6 and C7 also dropped the C_RES plate parasitic.
     - The estimate (18 fF) stood until the layout replaced it: the
       extracted plate gives RB 14.8 fF to VSS and 7.4 fF to VDD, and no FIA
       signal runs under C_RES (bare substrate under its plate).
     - offset_cm on the extracted comparator at every corner.
   * - C15
     - Imbalances away from the convert bench's five coded 3 LSB to 4 LSB
       off: the comparator's kick on plates of unequal capacitance is a gain
       error of about 0.4 %, with a systematic offset of about -1 LSB.
     - The input stage was redesigned so that the charge it draws from each
       plate cancels where it arises: the integration nodes are kicked to
       their integration level in reset, so they do not step when the pair
       turns on, and the NMOS and PMOS channel charges, of opposite signs,
       cancel (doc/failures/fia-input-stage-reset-kick.rst). The charge per
       plate fell from 7 fC to 25 fC to within ±2.8 fC. A decision on the
       grounded plates in cycle 15 sets that reset level before the plates
       float, also in the first frame after reset.
     - kickback row at every corner (0.18 LSB to 0.22 LSB extracted,
       scaled to ±500 fF); transfer_error and the conversion rows at the
       model's worst imbalances (sign-off run).
   * - C16
     - The isolated p-well on RB moved the offset with common mode (4.06 mV
       worst, extracted).
     - The input NMOS body is on VSS in the substrate, with no isolated
       p-well or deep n-well, and the input PMOS is long (2.4 / 1.0 um).
       Extracted, the worst shift of 30 samples is 0.94 mV at tt, 1.45 mV
       at ff_hot and 1.76 mV at ss_cold (2 of 30 over 1.5 mV); the attempts
       at ss_cold are in doc/failures/fia-cm-shift-ss-cold.rst, and the
       row stands in signoff/pending with that figure.
     - offset_cm and the offset sigma rows at every corner, extracted; the
       crossings in doc/crossings.rst.
   * - C20
     - A kick fix that costs plate capacitance has no room (the cancelling
       devices cost 14 fF).
     - The cancellation uses the reset levels only; it adds no device on
       the plates. The extracted plate is 2.184 pF at ss_cold.
     - top_plate at every corner and crossing; kickback row.
   * - C21
     - Imbalances picked by an integer error sit at the range ends or on
       code edges.
     - The convert bench sweeps the model over every code and prints
       transfer_error_lsb, the largest (T_model,k - T_ideal,k) / step as a
       real number, and takes two of its five imbalances at mid-bin of the
       codes with the largest e_k of each sign within 0.8 of the range.
     - transfer_error row at every corner; tests of the sweep on
       parameters with a set gain error and offset.
   * - C22
     - The study behind C16 lacked the reservoir's plate parasitic and the
       drawn wiring.
     - The study was rerun with stand-ins from the extraction (15 fF on RB,
       8.5 fF on SN, 6 fF on SP, 18 fF on each integration node) at the
       three corners and the crossings, with a kick column
       (doc/failures/fia-input-stage-reset-kick.rst), before the stage was
       drawn.
     - offset, noise, decision and kickback benches, extracted, at every
       corner and crossing.
   * - C23
     - The kick at ff_hot was measured on a clipped, unbalanced decision.
     - The kickback bench runs at ±400 fF, inside the range at every corner
       and crossing, and prints the kick scaled to ±500 fF; the model takes
       its kick from it.
     - kickback row at every corner.
   * - C24
     - Magic's MIM extraction may double-count metal 4 over metal 3.
     - Settled on one drawn unit of 2.71 um: Magic adds 0.869 fF (5.28 %)
       between the plates over the kit's 16.459 fF as the generator draws
       it, and 0.344 fF (2.09 %) with metal 4 on the via-3 strip only. Its
       technology file keeps capm out of the metal stack, so the capm plate
       screens nothing there, while the kit's model already holds the
       plate-to-plate capacitance. The DAC stays sized to the kit's model.
     - tests/test_mim_extraction.py (layout/mim_unit.tcl, tt); the 'tool:'
       row of signoff/pending.
   * - C25
     - RT floats above VDD while M7's gate sits at VSS: over 2 V across a
       1.8 V oxide.
     - The FIA now stops once the latch has decided, which ends the
       excursion after the decision. The one at the start of integration
       remains: the decision bench prints m7_gate_max_v, 2.16 V at tt
       (extracted, 1.1 V of common mode) and up to 2.31 V at the crossings.
       Three ways to drive M7's gate from a level that follows RT each cost
       offset shift or the decision at ss_cold
       (doc/failures/fia-input-stage-reset-kick.rst, section 3); the case
       stands in signoff/pending.
     - decision bench, switch_gate_max_v at every corner and crossing.
   * - C26
     - The FIA integrates on for 300 ns after each decision.
     - A NOR of the latch's buffer nodes gives DONEB, which opens M7 and M8
       once the latch has decided.
     - supply bench (comparator share) and the decision, noise and offset
       rows.
   * - C27
     - The integration nodes kept the last decision through the reset,
       and a 2.5 LSB residue after a large one coded 3 LSB off.
     - A PMOS on CLK joins OUTP and OUTN throughout the reset.
     - conversion_major row, every corner and crossing.
   * - C28
     - At ss, 125 C, 1.62 V the decision took 4.02 ns once the decision
       bench's step converged.
     - Wider output buffers and SR set PMOS; the firing window is
       unchanged.
     - decision_time rows at every corner and two crossings.
   * - C29
     - On a set of 30 draws the offset sigma reached 4.46 mV at ss_cold;
       the devices' shares put it at about 4.1 mV there, 3.1 mV of it
       from the FIA's input NMOS pair.
     - None: a larger input pair costs plate capacitance that the
       top_plate row does not leave, and the three attempts broke the
       kick, the decision time or the offset shift
       (doc/failures/offset-sigma-input-pair.rst).
     - offset sigma rows extracted in signoff/onager.toml, on the
       schematic in signoff/schematic.toml; signoff/pending.

3. Model runs
-------------

The first run of the model bench (``signoff sim signoff/onager.toml model``,
10 locked seeds at each corner, on the commit that added the model) gave the
endpoint INL and DNL below, in LSB, with the largest magnitude of each and
its sign. No seed has a missing code. The DNL is largest at the mid-scale
transition, where bit 9 meets the other nine.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - seed
     - INL tt
     - DNL tt
     - INL ss_cold
     - DNL ss_cold
     - INL ff_hot
     - DNL ff_hot
   * - 1
     - -0.55
     - -0.41
     - -0.64
     - -0.42
     - -0.51
     - -0.39
   * - 2
     - -0.33
     - +0.26
     - -0.41
     - +0.23
     - -0.30
     - +0.27
   * - 3
     - +0.23
     - -0.13
     - +0.24
     - -0.14
     - +0.23
     - -0.11
   * - 4
     - +0.21
     - +0.10
     - +0.20
     - -0.12
     - +0.23
     - +0.12
   * - 5
     - +0.25
     - -0.27
     - +0.38
     - -0.28
     - +0.22
     - -0.26
   * - 6
     - +0.29
     - +0.18
     - +0.31
     - +0.16
     - +0.31
     - +0.22
   * - 7
     - +0.63
     - -0.15
     - +0.78
     - -0.17
     - +0.52
     - +0.18
   * - 8
     - -0.28
     - -0.23
     - -0.26
     - -0.25
     - -0.29
     - +0.24
   * - 9
     - +0.26
     - -0.16
     - +0.27
     - -0.17
     - +0.24
     - +0.19
   * - 10
     - -0.37
     - -0.29
     - -0.35
     - -0.28
     - -0.35
     - -0.28

With the comparator noise switched on in the same model (ff_hot, nominal
parameters of the datasheet run, seed 1 of the noise source), the bisection
of the transition levels reads the noise as nonlinearity, as R6 found:

=============  =========  =========  =============
Noise (uV)     INL (LSB)  DNL (LSB)  missing codes
=============  =========  =========  =============
0 (the row)    0.115      0.056      0
197            0.836      0.793      0
300            1.103      1.390      9
=============  =========  =========  =============

197 uV is the extracted noise at ff_hot of the sign-off run, 300 uV the
specification's limit. Each line is one run of ``vvp -n
build/model/model_tb.vvp +parameters=build/datasheet/model/spec/model/ff_hot/model_parameters.txt
+noise_uv=N +seed=1 +transitions=FILE`` after ``make datasheet``, read with
``onager.linearity``.

4. Layout of the plate
----------------------

The plate (layout/plate.tcl) was drawn after the comparator, and each
choice of its layout has a run that checks it. Figures are from the
sign-off run of ``signoff/onager.toml`` on the commit "DAC plate drawn..."
(26 December 2026), with the plate and the comparator extracted, unless a
line names another run; "kit model" figures come from the plate_kit and
step_kit benches, which drop Magic's plate-to-plate term of every MIM
(tool-mim-overlap in signoff/pending).

.. list-table::
   :header-rows: 1

   * - Choice
     - Reason
     - Run and figure
   * - Common-centroid blocks: each bit point-symmetric about its block's
       centre, the script checking every bit's count against the schematic
       and its centroid
     - A linear gradient across the array cancels in every bit's weight.
     - model_inl per seed (10 seeds a corner): 0.22 to 0.64 LSB at tt,
       0.26 to 0.67 at ss_cold, 0.19 to 0.56 at ff_hot; nominal draw 0.19,
       0.20 and 0.19 LSB.
   * - Ring of 62 dummy units on VSS, the bridge unit with dummies on
       every side
     - Every unit sees the same neighbours; the bridge unit's metal-3 plate
       is TOP, which beside an LSB unit would couple into that bit 32 times
       over.
     - Coupling from each bit's top plate to its own bottom-plate route per
       unit, from ``signoff extract signoff/dac.toml plate``: 613.7 aF to
       616.0 aF in each bank, a 0.37 % spread.
   * - Bridge unit 2.73 um square
     - The drawn BRIDGE carries 7.7 fF of wiring besides the switch
       junctions.
     - Kit model at tt: the LSB bank and one LSB weigh 0.9978 of bit 5
       (0.9911 with the 2.715 x 2.72 um bridge unit), w5/w4 = 2.0044. On
       the extraction with Magic's term 1.0068.
   * - TOP in metal 4 over its own units only, joined in the row gap under
       the bridge row, crossing the ring once
     - The first drawing ran the MSB lines over the ring and carried
       25.5 fF from TOP to fixed nodes (doc/failures/plate-first-drawing.rst).
     - TOP carries 8.7 fF to fixed nodes; top_plate at ss_cold 2.205 pF
       on the extraction, 2.1827 pF with the kit model (top_plate_kit).
   * - Each top plate contacted by one via-3 strip, the generator's via-3
       column on the bottom-plate tab erased
     - Magic counts metal 4 over the capm as plate-to-plate capacitance,
       and the tab's metal 4 coupled 0.16 fF a unit to TOP.
     - tests/test_mim_extraction.py (5.28 % for a unit as generated, 2.09 %
       with the strip); 0.615 fF a unit on the drawn array.

