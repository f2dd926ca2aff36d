# HOPRA datasheet

HOPRA is a fully differential switched-capacitor amplifier with a gain of two, on IHP SG13G2 (1.2 V lv devices and cap_cmim capacitors). It samples a differential input of up to +-0.25 V on PHI1 and drives twice that, up to +-0.5 V differential, into 1 pF per output pin on PHI2. It is meant for the monitor path of an optical-link transceiver, where it is powered only while a sample is taken, so it wakes from power-down within 250 ns of PD's fall at any clock phase. A test mode times that wake-up on the tester.

The amplifier is a recycling folded cascode with a switched-capacitor CMFB. A bias block parks its cascode lines in power-down so that they come back within 45 ns, a StrongARM comparator watches the output in test mode, and a synthesisable SystemVerilog sequencer on the test clock runs the test and reports a count.

## Pins

| Pin | Type | Direction | Range | Function |
|---|---|---|---|---|
| VDDA | supply | in | 1.14 to 1.26 V | analog supply |
| VDDD | supply | in | 1.08 to 1.32 V | logic supply (sequencer, logic inputs) |
| VSS | ground | in | 0 V | one ground for every block |
| VINP, VINN | analog | in | +-0.25 V differential, common mode 0.3 to 0.9 V | input, driven through up to 1 kohm per side |
| VCMI | analog | in | 0.35 V | amplifier input common mode |
| VCMO | analog | in | 0.57 V | output common mode reference |
| VTEST | analog | in | VCMO + 0.2375 V | test threshold, 95 % of the +0.5 V full-scale output |
| IREF | analog | in | 10 uA | reference current, sourced into the macro |
| PHI1, PHI2 | clock | in | 0 to VDDA, 10 MHz, 200 ps edges | non-overlapping phases: PHI1 samples, PHI2 amplifies |
| PD | logic | in | 0 to VDDD | power-down, active high |
| TEST_EN | logic | in | 0 to VDDD | test mode, active high; low resets the sequencer |
| TCLK | clock | in | 0 to VDDD, 200 MHz | test clock |
| LIMIT[7:0] | logic | in | 0 to 255 | pass limit in test-clock cycles |
| VOUTP, VOUTN | analog | out | 0.32 to 0.82 V each, common mode VCMO | differential output, +-0.5 V full scale into 1 pF per side |
| COUNT[7:0] | logic | out | 0 to 255 | wake-up count in test-clock cycles, saturating |
| PASS, DONE, THFAIL | logic | out | 0 to VDDD | COUNT <= LIMIT; test ended; threshold never reached |

## Default conditions

Unless a figure names another corner, it is taken at the typical corner (tt models, VDDA = VDDD = 1.2 V, 27 C) with the conditions below, which every testbench applies through real source impedances.

| Condition | Value |
|---|---|
| Input source | 1 kohm per side, input common mode 0.6 V |
| Clocks | PHI1 and PHI2 at 10 MHz, 48.3 ns high, 200 ps edges, through 50 ohm |
| References | VCMI 0.35 V, VCMO 0.57 V and VTEST 0.8075 V, each through 200 ohm |
| Load | 1 pF per output pin |
| Corners | tt (1.20 V, 27 C), ss_hot (1.14 V, 85 C), ss_cold (1.14 V, -20 C), ff_hot (1.26 V, 85 C); slow corners with worst-case resistors and capacitors, the fast one with best-case |

## Operation

In PHI1 each side's 1 pF sampling capacitor tracks the input against VCMI, the 0.5 pF feedback capacitor is reset to VCMO - VCMI, and the amplifier's outputs are shorted. The output pins are disconnected and hold the last sample. In PHI2 the sampling capacitors' bottom plates are joined, so the input common mode drops out, and the amplifier drives VOUTP - VOUTN to twice the sampled differential input. The output hold switch joins the amplifier to the pins, so each PHI2 moves the pins from the previous sample to the new one.

The output is valid at the end of PHI2 and through the following PHI1, except for a short transient when the hold switch opens at the end of PHI2. That transient and the valid window are given under Figures.

In power-down (PD high) the amplifier, the CMFB and the comparator are off, the clocks are blocked at the first gate that sees them, and the bias lines are parked. When PD falls, the stage stays in its preset state until the end of the first complete PHI1, with the pins at VCMO, so no stale sample appears at the output. The first PHI2 after that amplifies. The wake-up row is timed from PD's fall to the end of the first PHI2 from which every output is within 0.1 % of its settled value.

## Test mode

With TEST_EN high the sequencer drives the stage's power-down and input swap itself and times the wake-up in test-clock cycles.

The tester sets LIMIT, holds the input at -0.25 V differential and raises TEST_EN. The sequencer then runs these steps on TCLK (parameters as built, docs/sequencer.md):

| Step | PD_SEQ | SWAP | Length |
|---|---|---|---|
| Warm-up | low | high | 64 cycles (320 ns), the stage awake |
| Precheck | low | high | until CMP is read, 18 cycles after the next synchronised PHI1 edge, late in PHI2; CMP low ends the test with DONE and THFAIL |
| Power-down | high | low | 256 cycles (1.28 us); the pins go to VCMO |
| Release | falls | rises | on the falling TCLK edge after the next synchronised PHI1 edge, 12.5 to 17.5 ns after PHI1 rises |
| Count | low | high | until CMP rises after it has been seen low since the release; COUNT is that number of cycles less 3 (the comparator and synchroniser latency) |
| Done | low | high | DONE high, PASS = (COUNT <= LIMIT), held until TEST_EN falls |

SWAP makes the settled output +0.5 V, so only a sample amplified after the release can cross the threshold. While TEST_EN is high the stage's power-down comes from PD_SEQ alone, and PD is ignored.

```
TEST_EN  __/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
PD_SEQ   __________________________/~~~~~~~~~~~~~~~~~~~~~~~~\______________________
SWAP     ____/~~~~~~~~~~~~~~~~~~~~~\________________________/~~~~~~~~~~~~~~~~~~~~~~
CMP      ______________/~~~~~~~~~~~\_________________________________/~~~~~~~~~~~~~
DONE     ____________________________________________________________________/~~~~~~
             warm-up    precheck     power-down, 256 cycles  |  count   | done
COUNT                                                        |<-------->|
```

While the comparator decides (TEST_EN high, TCLK running, PHI2), each decision far from the threshold kicks OP/ON, and through the hold switch the pins, by 7.2 to 7.8 mV peak to peak differential at a held -0.5 V output (comp_run, kick_mv, the amplifier represented by 1 kohm into 2 pF, schematic comparator, four corners, in the CI run of commit b1b3c70). The output held through the next PHI1 can then differ by that much with the phase of the last decision. The count and the precheck read CMP, not the held output, and with TEST_EN low the comparator makes no decision, so normal operation is not affected. Reducing this kick is open (signoff/pending, comp_kickback).

The count is a proxy for the wake-up time. It counts test-clock cycles from the sequencer's own release of power-down until the comparator finds the output past 95 % of its final value, less the comparator's fixed latency. It does not measure the 0.1 % settling that the wake-up row is specified at.

## Figures

The table below gives every row of the specification and the project's own rows at each corner, from the CI run of commit b1b3c70 (`.ci/run` with an empty HOME on a clean clone, 2026-12-26). Whole-circuit rows simulate the extracted netlists (capacitance only) of the drawn core and scnet, with bias, clkgen and the comparator as schematics. The block benches comp_th, comp_run, comp_mm and bias_wake simulate their own block's schematic alone, although the Netlist column gives the configuration's netlists; scnet_ron simulates the extracted scnet alone. model_agreement compares the real-number model with the transistors at the same corner. The sequencer's rows are RTL in Icarus and its routed netlist.

Further figures, each from the same run unless another is named:

| Figure | Value | Where it comes from |
|---|---|---|
| Closed-loop gain | 1.9908 at tt; 1.9874 to 1.9931 over the four corners | stage bench, gain: least-squares slope over its eight counted samples from -0.25 to +0.25 V |
| Integral nonlinearity | 0.027 mV at tt, at most 0.128 mV (ss_hot), at the output | stage bench, inl_mv: largest distance of a sample from that line |
| Gain spread under mismatch | 0.00089 sigma over 20 seeds at tt, mean 1.9905 (MOS and capacitor mismatch) | margin_mm, gain_mm: from its zero and +0.25 V samples |
| Phase margin of the stage's loop | 75.8 to 76.5 deg, crossover 35.0 to 47.7 MHz over the four corners | loop bench (row pm): the whole stage's differential loop gain by injection in a held PHI2 |
| Active power, clocked, test mode idle | 0.623 mW at tt | row active_power |
| Power-down current from VDDA, comparator included | 148 nA at ff_hot, 1.26 V, 85 C | row pd_current, the larger of the two VDDD levels |
| Amplifier input-referred offset | 1.51 mV sigma over 40 seeds, untrimmed | row offset |
| Output-referred offset at zero input | 5.20 mV sigma, mean -0.55 mV, over 20 seeds | margin_mm (row test_offset) |
| Comparator threshold error under mismatch | 3.51 mV sigma over 20 seeds, referred to the differential output | comp_mm (row comp_mismatch) |
| Settled full-scale output in test mode | 497.1 mV mean, 488.0 mV lowest, over 20 seeds; every seed fires | margin_mm (row test_fires) |
| Output excursion when S7 opens | 69 to 88 mV over the four corners | stage bench, open_exc_mv |
| Output within 1 mV of its held value | 0.45 ns at tt, 0.65 ns at ss_cold, 3.79 ns at ff_hot and 3.87 ns at ss_hot after P2H falls | stage bench, open_valid_ns |
| Output noise, differential, rms | 0.35 mV at tt: 0.27 mV from the amplifier and switches in PHI2, 0.22 mV sampled kT/C | estimate, see below |

The output is valid from the end of PHI2 (0.1 % settling within 40 ns of PHI2 rising, row settle) until the next PHI2 begins, except for the first 3.87 ns after the hold switch opens (0.65 ns at tt and ss_cold), during which the pins may be up to 88 mV from the held value. The hot corners' longer tail comes from the hold switch's own source-drain coupling, whose differential part is cancelled but whose common-mode part is not (signoff/pending).

The loop's phase margin above is the stage's, from the loop bench. The row pm_core holds the drawn core alone under the same load built from devices (core_loop) to at least 60 deg, and reads 74.8 to 76.6 deg.

With the stage's output offset and the comparator's threshold error adding as squares (6.27 mV sigma), the 20 mV margin between the settled full-scale output and the threshold is 3.2 sigma, so about 0.07 % of good parts would report THFAIL. This is an estimate from the two sigmas above, and the margin it assumes is 0.475 V against 0.495 V. In the run above the mean settled full-scale output is 497.1 mV. Over 60 seeds the comparator's threshold spread reads 3.77 mV rather than the 20 seeds' 3.51 mV (schematic, docs/failures.md), which would make it about 0.1 %.

The whole-circuit benches drive the input at a common mode of 0.6 V. The input switches' resistance is measured over 0.3 to 0.9 V with 0.125 V per side (scnet_ron, rows ron_s1_swap to ron_s7). No whole-circuit row runs at another input common mode.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate. benches/noise.sp freezes the switches in their PHI2 state, holds the charge-defined nodes with 1 Gohm paths whose time constants match their capacitors, and integrates the differential output noise of .noise from 1 kHz to 10 GHz into the 1 pF loads. To that it adds the kT/C that PHI1 samples on Cs and Cf, 2 (4 kT/Cs + kT/Cf) at the output (`make sim BENCH=noise CORNER=tt`, commit 1e130f6, core extracted, the other blocks schematic).

<!-- FIGURES: generated by docs/datasheet.py; do not edit by hand -->

Figures from the CI run of commit b1b3c70 (.ci/run with an empty HOME on a clean clone, 2026-12-26). A blank cell is a corner at which the row is not run.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|---|
| settle | <= 40 ns | 24.42 | 27.9 | 23.07 | 27.48 | hopra_core, hopra_scnet extracted, other blocks schematic |
| settle_stretch | <= 30 ns (stretch) | 24.42 | 27.9 | 23.07 | 27.48 | hopra_core, hopra_scnet extracted, other blocks schematic |
| gain_cm | >= 55 dB |  | 56.06 |  |  | hopra_core, hopra_scnet extracted, other blocks schematic |
| gain_cm_stretch | >= 65 dB (stretch) |  | 56.06 |  |  | hopra_core, hopra_scnet extracted, other blocks schematic |
| gain_swing | >= 50 dB |  | 52.12 |  |  | hopra_core, hopra_scnet extracted, other blocks schematic |
| pm | >= 60 deg | 76.05 | 75.86 | 76.52 | 75.79 | hopra_core, hopra_scnet extracted, other blocks schematic |
| wake | <= 250 ns | 200.5 | 200.5 | 200.5 | 199.5 | hopra_core, hopra_scnet extracted, other blocks schematic |
| pd_current | <= 200 nA |  |  |  | 148.4 | hopra_core, hopra_scnet extracted, other blocks schematic |
| active_power | <= 1.5 mW | 0.6229 |  |  |  | hopra_core, hopra_scnet extracted, other blocks schematic |
| offset | <= 4 mV | 1.507 (sigma, 40 seeds) |  |  |  | hopra_core, hopra_scnet extracted, other blocks schematic |
| mirror_pole | >= 3 x | 3.939 | 3.738 | 3.512 | 3.891 | hopra_core, hopra_scnet extracted, other blocks schematic |
| cm_pm | >= 45 deg | 77.97 | 77.39 | 76.62 | 79.26 | hopra_core, hopra_scnet extracted, other blocks schematic |
| function_tt | <= 10 mV | 2.35 |  |  |  | hopra_core, hopra_scnet extracted, other blocks schematic |
| function | <= 10 mV | 2.35 | 3.22 | 1.781 | 3.224 | hopra_core, hopra_scnet extracted, other blocks schematic |
| function_cm | <= 25 mV | 6.009 | 13.25 | 5.435 | 9.683 | hopra_core, hopra_scnet extracted, other blocks schematic |
| model_agreement | <= 10 % | 0.6977 | 0.5963 | 0.9345 | 1.472 | model against hopra_core, hopra_scnet extracted, other blocks schematic |
| count_match | <= 1 cycles | 0.0821 |  |  |  | hopra_core, hopra_scnet extracted, other blocks schematic |
| logic_bench | <= 0 failures | 0 |  |  |  | RTL with the model (Icarus) |
| logic_reset | <= 0 outputs | 0 |  |  |  | RTL (Icarus) |
| flow_setup | >= 0 ns | 0.5181 |  |  |  | routed sequencer, slow and fast Liberty |
| flow_hold | >= 0 ns | 0.0819 |  |  |  | routed sequencer, slow and fast Liberty |
| flow_drc | <= 0 violations | 0 |  |  |  | routed sequencer |
| count_match_phase | <= 1 cycles | 0.3809 at tphase=1.5n; 0.3115 at tphase=3n |  |  |  | hopra_core, hopra_scnet extracted, other blocks schematic |
| gain_cm_hv_cold | >= 55 dB |  |  | 59.74 at vdd=1.26 |  | hopra_core, hopra_scnet extracted, other blocks schematic |
| comp_threshold | <= 10 mV | 2.75 | 0.75 | 2.75 | 1.25 | hopra_core, hopra_scnet extracted, other blocks schematic |
| comp_pd_reset | <= 0.1 V | 5.035e-07 | 5.164e-07 | 3.56e-07 | 6.639e-06 | hopra_core, hopra_scnet extracted, other blocks schematic |
| hold | <= 10 mV | 1.836 | 0.7419 | 2.128 | 2.845 | hopra_core, hopra_scnet extracted, other blocks schematic |
| bias_wake | <= 45 ns | 20.72 | 24.77 | 22.99 | 19.15 | hopra_core, hopra_scnet extracted, other blocks schematic |
| comp_mismatch | <= 3.8 mV | 3.51 (sigma, 20 seeds) |  |  |  | hopra_core, hopra_scnet extracted, other blocks schematic |
| test_offset | <= 5.5 mV | 5.199 (sigma, 20 seeds) |  |  |  | hopra_core, hopra_scnet extracted, other blocks schematic |
| test_fires | >= 1 fraction | 1 (mean, 20 seeds) |  |  |  | hopra_core, hopra_scnet extracted, other blocks schematic |
| pm_core | >= 60 deg | 75.64 | 75.73 | 76.64 | 74.84 | extracted |
| ron_s1_swap | <= 2000 ohm | 652.2 | 1070 | 1243 | 507.2 | extracted |
| ron_s2 | <= 1000 ohm | 536.7 | 898.7 | 640.7 | 537.5 | extracted |
| ron_s4 | <= 2000 ohm | 652.2 | 1070 | 1243 | 505.7 | extracted |
| ron_s5 | <= 1000 ohm | 326.1 | 534.8 | 621.6 | 252.8 | extracted |
| ron_s7 | <= 100 ohm | 44.43 | 73.18 | 86.43 | 34.12 | extracted |

<!-- END FIGURES -->

## Curves

![Settling of the -0.5 to +0.5 V step at tt](settle_tt.png)

Settling of the full step at tt: the differential output and its distance from the settled value, against the 0.1 % band and the 40 ns limit (settle bench at tt in the CI run of commit b1b3c70, core and scnet extracted, drawn by docs/plot_datasheet.py).

![Wake-up against the release offset](wake_offset.png)

Wake-up against the offset of PD's fall in the clock period, at the four corners. The cliff near 99 ns is the release that comes too late for the next PHI1 (`make wake-sweep`, docs/wake_sweep.md, schematic core, commit e999a87; CI's wake bench keeps the offsets 98.9 and 99.9 ns).

![Output offset histogram](offset_tt.png)

Output-referred offset at zero input over the 20 fixed seeds of margin_mm at tt (the CI run of commit b1b3c70, core and scnet extracted).

![Open-loop gain against temperature](gain_temp.png)

Open-loop DC gain at common mode and with each output 0.25 V from common mode, at tt (1.20 V) and ss (1.14 V), from -20 to 85 C (`make gain-temp` on the circuits of commit 7c00285, core extracted). The specification binds the gain at ss, 1.14 V and 85 C.

![The drawn core](core_layout.png)

The drawn core, hopra_core (layout/core.py, `make layout-png`), with its VDDA and VSS straps on TopMetal1 up both sides.

![The drawn switched-capacitor network](scnet_layout.png)

The drawn switched-capacitor network, hopra_scnet (layout/scnet.py, `make layout-png`): the Cs/Cf array with its ring of dummy units, the switches below it, and S7 with its dummies and neutralising capacitors at the output edge.
