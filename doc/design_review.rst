Design review
=============

Each finding of the design reviews is one row: the case that fails, its severity, the fix or the reason
for none, and the test or run that covers it. Severity is high where a binding row or the stage's
function would fail, medium where an own row, the test mode's result or a margin would, and low for
CI time, documentation and tools. Figures marked CI come from the CI run of commit b1b3c70 (``.ci/run``
on a clean clone, drawn core and scnet extracted, the other blocks schematic) unless the row names another run.
Figures in the failing-case column are the reviews' hand estimates, or, for the D rows, runs named
in docs/failures.md. Longer evidence is in docs/failures.md and in the runs named.

Tags: R, the first review of the plan; P, the second review (its cases 1 to 6); C, the round that closed
the corners and drew the core (its cases 1 to 10); T, the review of the model, sequencer and test mode;
M, the review of the drawn macro; D, the review of the signed-off macro (its cases 9 to 11).

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Wake, every corner: the CMFB preset from a PMOS line that is off in PD leaves the output CM
       0.6-1.7 us from its value.
     - high
     - VCMCTL belongs to the CMFB; PRE holds the sampling configuration to the end of the first
       complete PHI1 and presets from live lines.
     - wake bench (199.5-200.5 ns at the four corners, CI); function_cm row (13.2 mV worst, CI).
   * - R2
     - PD current: parked PMOS lines fight live NMOS sinks (30-500 uA).
     - high
     - Each PMOS branch is cut at its sink before it is parked at VDDA.
     - pd bench (148.4 nA at ff_hot, CI); bias_wake (24.8 ns worst, CI; ``make bias-release``,
       docs/bias_release.md).
   * - R3
     - PD current: clocks running in PD toggle the first VDDA stage.
     - high
     - Every clock input is blocked by PDI at its first VDDA gate, TCLK also by TEST_EN.
     - pd bench with PHI1, PHI2 and TCLK running (CI).
   * - R4
     - PD current: wide long devices off only by VGS = 0 leak 0.2-2 uA.
     - high
     - Minimum-L headers; two off devices in series in every VDDA-to-VSS path.
     - tables/leakage.csv; pd bench and the designer deck pd_share (shares per block).
   * - R5
     - Test mode: a single-ended threshold leaves 12.5 mV against offset and CM error.
     - medium
     - Differential threshold free of the output CM; a precheck in the sequencer.
     - comp_th (comp_threshold, 2.75 mV worst, CI); logic bench.
   * - R6
     - Test mode: an asynchronous PD release spreads one part's count over a PHI period.
     - medium
     - The sequencer releases PD_SEQ a fixed number of cycles after a synchronised P1S edge.
     - testmode bench (count_match 0.082 cycles, CI); ``make testmode-sweep`` (docs/testmode_sweep.md).
   * - R7
     - mirror_pole against offset: a long mirror puts its pole near the GBW.
     - high
     - Mirrors at L = 0.4 um with the gate node under 0.1 pF; the input halves take more gm/ID.
     - loop bench (mirror_pole 3.51 x at ss_cold, CI); offset (1.51 mV sigma, CI).
   * - R8
     - pm and function at ss_cold: minimum-L transmission gates near mid-rail reach 10 kohm.
     - high
     - Long-channel NMOS beside the PMOS, sized at ss_cold.
     - scnet_ron rows ron_* (signoff/hopra_scnet.toml, on the extracted scnet); loop bench.
   * - R9
     - settle: shorting the pins in PHI1 halves the step the amplifier drives.
     - high
     - S6 shorts OP/ON only; S7 joins the pins in PHI2.
     - settle bench prints the step at the pins (settle 27.9 ns worst, CI).
   * - R10
     - settle at ss_hot: unequal slew dips the output CM below the stack's floor.
     - high
     - M9/M10 at L <= 0.5 um; Cc sized against their gates; dip and recovery printed.
     - settle bench (dip and recovery); cm_pm row (76.6 deg worst, CI).
   * - R11
     - gain, pm, cm_pm, mirror_pole: no DC path in PHI2, so .op and .ac are meaningless.
     - high
     - Static residues with the clock stopped in PHI2; AC about a transient operating point.
     - gain, loop and cmloop benches print the operating point they use.
   * - R12
     - CI time: the wake bench is the critical path of a 30-minute run.
     - low
     - The wake bench keeps the release offsets that the full sweep finds worst; faults aim at short
       benches.
     - CI wall and CPU time printed by .ci/run (2020 s and 205 CPU minutes for ``make test``, CI; signoff/pending); ``make wake-sweep``.
   * - R13
     - Test mode: the pins keep the precheck's sample through PD, so the count would read 0.
     - medium
     - S7 is closed and OP/ON sit at VCMO while PRE is high.
     - stage bench PD cycle; testmode bench (count_match, CI).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - P1
     - A two-pair StrongARM balances only near zero, so at full swing its threshold sits near 0.68 V and
       good parts fail the precheck.
     - high
     - The comparator subtracts VTEST - VCMO on cap_cmim capacitors and decides with one pair in PHI2.
     - comp_threshold on comp_th (2.75 mV worst, CI, schematic comparator).
   * - P2
     - A CMP = 1 left by the last test survives PD, so a stage that never woke could pass.
     - high
     - PDI clears the CMP latch; the sequencer counts only after CMP has been seen low; PD_SEQ alone sets
       PDI in test mode.
     - comp_pd_reset with the fault comp_latch_reset_unwired; logic bench with the fault
       seq_count_without_cmp_low (CI).
   * - P3
     - PD current with VDDD below VDDA: the first VDDA gate that takes PD is half on.
     - high
     - PD and PD_SEQ enter VDDA through cross-coupled level shifters.
     - pd bench at both VDDD extremes (CI); clkgen_ls designer deck.
   * - P4
     - The output held through PHI1 moves by tens of mV when S7 opens.
     - high
     - S7 opens first, P2HB is aligned with P2H, S7 has dummies, and the comparator reads OP/ON inside
       S7.
     - stage bench, own row hold (2.85 mV worst, CI).
   * - P5
     - R8's switch budgets leave about 9 mV of the previous sample after a full-scale reversal.
     - high
     - S2 <= 1 kohm and S4 <= 2 kohm at ss_cold; the stage bench alternates -0.25 and +0.25 V.
     - ron_s2, ron_s4 (signoff/hopra_scnet.toml); stage bench (function 3.22 mV worst, CI).
   * - P6
     - The precheck may read CMP in the dip at the start of PHI2 and reject a good part.
     - medium
     - The sequencer reads CMP 18 test-clock cycles after the synchronised P1S edge; the model has the dip.
     - logic bench (a copy reading at 11 cycles gives 15 failures, commit 9079ba4, model).

Corners, mismatch and the drawn core
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - Bias release: only about +-6 % of a charge-balance capacitor's width met bias_wake.
     - high
     - The capacitor is gone; each sink is cut at its drain and mid-stack, with its drain held at VCNS.
     - ``make bias-release`` (24 of 24 met, docs/bias_release.md, schematic); bias_wake (CI).
   * - C2
     - The four corners miss slow at 1.26 V and -20 C, fast at 1.14 V, sf and fs, and the opposite
       passives.
     - medium
     - ``make crossings`` runs each block's shortest bench there; the gain bench's failure at ss_hv_cold
       is kept as row gain_cm_hv_cold.
     - docs/crossings.md (generated); gain_cm_hv_cold (59.7 dB, CI); the passives-only crossing is in
       signoff/pending.
   * - C3
     - Test margin (T2): about 20 mV shared by the stage's output offset and the comparator's.
     - medium
     - Comparator pair 16u x 1u; mirror units 14u x 0.4u; limits derived from a 3-sigma share of the
       margin.
     - comp_mismatch (3.51 mV sigma, CI), test_offset (5.20 mV sigma), test_fires (20 of 20, CI).
   * - C4
     - The held pins jump by about 0.1 V for about 1.5 ns as S7 opens, and no row read it.
     - low
     - S7's dummies are driven from P2H/P2HB directly (0.4-0.5 ns); the excursion stays, since gate
       resistors on S7 missed hold (docs/failures.md).
     - stage bench prints open_exc_mv and open_valid_ns (CI); the datasheet gives the valid window.
   * - C5
     - The core existed only as a schematic.
     - high
     - layout/core.py draws hopra_core with a common-centroid input array and interdigitated mirrors.
     - ``make layout``; DRC and LVS of signoff/hopra_core.toml (CI).
   * - C6
     - No DRC, LVS or extracted simulation of the core.
     - high
     - signoff/hopra_core.toml with row pm_core; the core takes its layout key in signoff/hopra.toml.
     - pm_core (74.8 deg worst, CI, with core_loop under the stage's load, D9); every whole-circuit row on the extracted core (CI).
   * - C7
     - The specification asks for LU.b and the wide-line spacing to be measured by an own script.
     - low
     - No own script: both are rules of the kit's KLayout deck that signoff runs on every drawn cell.
     - signoff's DRC logs of each drawn cell (rules LU.b, M1.e, M2.e to M5.e, TM2.bR).
   * - C8
     - No planted fault in the layout.
     - medium
     - core_mirror_finger_swapped straps one mirror finger to the diode side.
     - faults check of signoff/hopra_core.toml (caught by LVS, CI).
   * - C9
     - The README did not say which netlist each figure came from.
     - low
     - docs/results.py names each row's netlist and run.
     - README results table (CI).
   * - C10
     - Designer decks were reached by no configuration.
     - low
     - sweeps/design.toml lists them; ``make sim BENCH=NAME`` reaches each.
     - ``make sim``.

Model, sequencer and test mode
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - T1
     - count_match: the count's quantisation spans a whole TCLK cycle plus a fixed offset.
     - high
     - Release on the falling TCLK edge, count on the rising one, CMP_LATENCY = 3 subtracted.
     - count_match 0.082 and count_match_phase 0.381 cycles (CI); docs/testmode_sweep.md.
   * - T2
     - The test margin is shared by the stage's and the comparator's offsets.
     - medium
     - See C3.
     - comp_mm, margin_mm (CI).
   * - T3
     - A model with a fixed wake-up time cannot follow clkgen's PRE rule.
     - medium
     - The model reproduces PRE; only the recovery after release comes from simulation.
     - ``make model-test``; model bench.
   * - T4
     - A one-pole model settles about 20 % slow at 76 deg of phase margin.
     - high
     - Two loop poles from crossover and phase margin, and a tanh slew hand-over.
     - model_agreement (1.47 % worst, CI).
   * - T5
     - The test mode and the model bench push CI past its 30 minutes.
     - low
     - One run a TCLK phase, PD_SEQ held 64 cycles in CI, one transient a corner in the model bench.
     - CI wall time printed by .ci/run.
   * - T6
     - Without the S7 charge-share dip in the model, a sequencer that reads CMP early passes.
     - low
     - The model's comparator reads OP/ON, shorted until S7 closes.
     - logic bench (15 failures for a copy reading early, commit 9079ba4, model).

The drawn macro
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - M1
     - Listing the macro in place of the leaves would leave the model bench without hopra_core and
       judge pm on a schematic core.
     - high
     - Open: the macro is not assembled yet. It will be listed beside the leaves, not in their place.
     - To come with the macro: ``signoff sim`` of loop, gain and model naming the netlist each took.
   * - M2
     - VDDA and VSS reached the core on two 0.3 um Metal3 trunks from its top edge: about 65 ohm to the
       tail header and about 12 mV of drop there and under the mirrors, which capacitance-only
       extraction does not show.
     - high
     - TopMetal1 straps up both sides of the core; the rows that draw current take it on widened Metal2
       tracks with two or three Via1 on every supply stripe, run out to both straps. Each layout script
       computes its drop from its own geometry and the kit's sheet resistances, prints it, and fails
       over 5 mV.
     - ``make layout``: the core's VDDA 0.73 mV and VSS 0.87 mV at tt currents; settle, pm, mirror_pole,
       cm_pm and gain within 0.05 of their earlier figures on the strapped core.
   * - M3
     - An abstract with OBS only over drawn metal lets the platform's router run over XP/XN; P1S beside
       the held outputs.
     - high
     - Open: the abstract comes with the macro.
     - To come: signoff's lef check of hopra.lef; the extracted coupling onto VOUTP/VOUTN.
   * - M4
     - LVS of the macro against hopra.spice, whose hopra subcircuit holds ideal wire capacitors.
     - high
     - Open: the top-level estimates move into a wrapper when the macro is drawn; the drawn leaves'
       own estimates are gone from their schematics.
     - To come: LVS of hopra in signoff/hopra_macro.toml.
   * - M5
     - Two leaves that both name a subcell ``cmim`` merge into one size in the macro, and scripts sharing
       one scratch file race in a parallel build.
     - medium
     - layout/common.py names every subcell NAME_KEY after its leaf, draws each leaf's PCells in a scratch
       folder of its own, and refuses two subcells of one name when it writes a leaf.
     - ``make -j 2 layout`` from an empty build/layout: both leaves built side by side in 3 s; the core's 20
       and scnet's 13 cells all carry their leaf's prefix, and none is shared (commit b1b3c70).

Review of the signed-off macro
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D8
     - The gain of two is now set by drawn capacitors, so it moves with their layout and mismatch.
     - medium
     - Cs and Cf sit in one common-centroid array with a dummy ring; XP/XN carry equal parasitics.
     - The stage bench prints the closed-loop gain and INL over its counted samples, margin_mm the gain
       of each seed; schematic at tt: gain 1.9834, INL 0.023 mV, sigma 0.00072 over 20 seeds (every
       block schematic, commit afc04e9); extracted core and scnet (CI): gain 1.9908 at tt, 1.9874 to 1.9931 over the corners, INL
       0.027 mV at tt and 0.128 mV at worst, sigma 0.00089 over 20 seeds.
   * - D9
     - Two answers for one loop: core_loop read 66.9 MHz and 65.9 deg at tt against the loop bench's
       43.9 MHz and 75.3 deg, because it loaded OP/ON with 1 pF alone.
     - medium
     - core_loop carries the stage's load as devices (S7 with its dummies and the pins behind it, the
       comparator's front end, S1 and S3). S7 costs 20 MHz of crossover at tt and adds 6.6 deg.
     - core_loop 43.98 MHz and 75.35 deg against loop 44.01 MHz and 75.45 deg at tt, within 0.7 deg at
       every corner (commit 0ea3e3e, extracted core); pm_core 74.8 to 76.6 deg (CI).
   * - D10
     - In test mode each decision far from the threshold kicks OP/ON through CA and CC, so the output
       held through PHI1 depends on where the last decision fell.
     - medium
     - Open. Switches isolating the pair from CA/CC cut the kick to 1.8 mV on the schematic but lost the
       decision at ss_hot and ss_cold once drawn (docs/failures.md, attempt 1).
     - comp_run prints kick_mv: 7.19 to 7.79 mV at the four corners (schematic, commit be48bb3);
       signoff/pending comp_kickback.
   * - D11
     - The review table had no severity column and cells of a paragraph each.
     - low
     - This table replaces docs/review.md; the longer evidence is in docs/failures.md and in the runs.
     - This file.
   * - D12
     - The drawn S7 couples each output onto its own held pin by 22.7 fF through its source and drain
       stripes, so PHI1's collapse of OP/ON moved the held output by up to 8.1 mV (stage bench, core and
       scnet extracted, before the fix).
     - high
     - A cap_cmim from the opposite output onto each pin (XCNP, XCNN) cancels the differential step; the
       common-mode share leaves the pins about 3.9 ns to settle within 1 mV at the hot corners (pending).
     - stage bench at the four corners: hold and open_valid_ns (CI); signoff/pending scnet_pin_cm_coupling.
   * - D13
     - The ron rows judge a capacitance-only extraction, so wire resistance in series with S7 and S2 is
       not seen.
     - medium
     - S7 and S2 take wide tracks and via arrays; a copy with parasitics = "rc" reads ron_s7 93.7 ohm and
       ron_s2 915 ohm. Left out of the rows (signoff/pending, scnet_wire_resistance).
     - scnet_ron on an rc copy of signoff/hopra_scnet.toml.
