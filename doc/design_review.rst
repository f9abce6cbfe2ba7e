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
     - model_inl is taken with the noise off.
     - model bench, not built yet. It stands in signoff/pending.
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
