# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix now in the tree. Figures are schematic, from the bench named.

## Clock generator shared sleep footer bounced its outputs
One footer device served every driver that is held low in PD. When P2H discharged its 1.5 pF the footed ground rose, and P1 and PRE bumped to 0.13 V (clkgen_phase, tt). Each large driver pair now has its own sleep device, and P1B, P1DB and P2HB are the ones held high in PD, so a footer never carries an output it is holding low.

## TCLK pumped a floating stack node in PD
The falling TCLK edge coupled into the floating node of the CKC level shifter's stack and drove it to -0.13 V. That turned the PDIB device on about ten times harder and added 37 nA at ff_hot (clkgen_pd). A clamp NMOS now holds the node at VSS while PDI is high.

## Comparator decided with the wrong sign
The kickback into the floating top plates was asymmetric. The P side's bottom plates sat behind weak 1 um switches while the dummy capacitor was tied straight to VCMO, and a -13 mV input became +20 mV during evaluation (comp_th, tt). Every capacitor, the dummy included, now has the same 4 um transmission gates, and the capacitors were raised to 110 fF with a smaller input pair.

## Hold-switch charge left a large error on the pins
With dummies of half the hold switch's width, the pins moved by about 40 mV when S7 opened. S5 opened just before S7, so OP/ON floated and the 1 pF pin took most of S7's channel charge. Dummies of 0.85 of S7's width brought the held change to 8.5 mV at tt, but it was 17.6 mV at ff_hot with the opposite sign (stage, hold_err_mv, and a shortened copy of it at +-0.5 V). Three causes were found. P2HB led P2H by 0.2-0.26 ns, so the NMOS dummies formed while the NMOS half of S7 was still on and drew part of their charge from OP. The PMOS dummies formed while the NMOS half was on. S5 and the CMFB's P2 switches opened while S7 still joined OP/ON to the pins, so part of their charge reached the pins too. The fix has three parts. P2 is now held high until the P2H line has fallen, so S7 opens first. A pass gate in the P2HB path removes the skew (within 0.05 ns at tt and ff_hot). Each dummy gate is fed through a 1.1 kohm rppd resistor, so the dummies form after S7 is open. With S7 opening first, the pin's share of the charge is set by the capacitances, and dummies of 0.54 of S7's width null the held step at +-0.5 V to within 3.1 mV at all four corners (shortened stage copy). On the whole stage bench hold_err_mv is now 4.2 mV at tt, 4.7 mV at ff_hot and 3.4 mV at ss_cold (run with rshunt = 1e12, since the bench's operating point does not converge at ss_cold without it), against 8.5 and 18.4 mV before at tt and ff_hot. The largest steps are now at intermediate levels (0.1-0.3 V differential), and the pins still swing by up to 37 mV for the first 2-3 ns of PHI1 while the dummies form.

## P2 started when PRE ended
The first version of the hold term held P2 high while the P2H line was high. PRE also holds P2H high, so when PRE ended P2 pulsed high together with P1 and P1D (clkgen_phase at tt, overlap_p1_p2_v = 1.03 V). The hold term now takes the P2 line itself, as a latch that P2 sets and the falling P2H clears, so a P2H that PRE holds high cannot start a P2 (overlap_p1_p2_v = 0.008 V).

## Reference pins sagged behind the bench's source resistance
With 2 kohm bench resistors the VCMO pin sagged by 15-20 mV under the switched-capacitor loads and recovered with a 200 ns time constant, which the wake bench read as an output still moving 600 ns after release. The bench references are now 200 ohm buffers with 100 pF of decoupling, as a bench buffer would be.

## Bench measures that voided their runs
A `meas` that finds nothing voids the run, and `v(a,b)` is not accepted by `meas` inside a control loop. The settle bench now takes the last crossing of the error band, which always exists, and every bench forms differential signals as vectors before measuring them. Each `tran` opens a new plot, so values that must survive a rerun are kept in variables.

## Output common mode sat 40-50 mV low
The SC CMFB has no loop gain on the difference between the gate voltage that M9/M10 need and VBPREF, so the output CM error is that difference plus what the switches leave on Cc. VBPREF's replica still copied M9 at L = 0.5 um and 0.91 uA/um after M9/M10 moved to 80u/0.3u at 1.7 uA/um, and VBPREF sat 23-31 mV above the needed gate voltage at every corner (a DC deck that finds the VCMCTL giving zero output current with OP = ON = VCMO). On top of that, the refresh switches left their channel charge on Cr, and Cr = Cc/3 removed only a quarter of the error on Cc each period, so the error after PRE took many periods to settle (stage at tt, cm_err_mv 51.4; wake ended "output still moving"). The replica is now M9 at L = 0.3 um and the same density (11.7u, 21 uA against 137 uA), Cr equals Cc (both 0.2 pF, so the PHI2 load is unchanged), and the refresh switches are a quarter of their width. Stage cm_err_mv is now 2.8 at tt and 7.5 at ff_hot. The replica does not track the input pair's channel-length modulation (M1b drains at the mirror gate, M2a at the folding node), which moves M9's current by -9 % (ss_cold) to +10 % (ff_hot) against the replica; the width is set so that this spans about -7 to +12 mV over the corners.

## Comparator decided while its top plates were still settling
comp_th read a threshold 18 mV low at ss_hot (457.1 mV against 475 mV at output cm 0.57 V; thr_err_mv 20.4) and 4.4 mV low at tt. The StrongARM's clock was CKC and P2, and the bench's CKC (like a free-running TCLK) can be high when P2 rises. The first decision of each PHI2 was then taken within 0.2 ns of the bottom switches closing, while CB and CC were still stepping by 0.24 V and the 200 ohm pins were recovering. With the pins held 13 mV below threshold (0.462 V; fixed-input debug deck at ss_hot) the settled top-plate difference was -6.4 mV, but the first decision saw about +48 mV and set CMP; the nine later decisions of the same PHI2 all read correctly. The fix is in the comparator's clock, not in its front end: CKN is now a NAND3 of CKC, P2 and P2D, a copy of P2 that rises 2.2 ns (ff_hot) to 3.8 ns (ss_hot) late through a weak 2 um PMOS on 24 fF and falls with P2. Decisions now start only once the top plates have settled. comp_th at ss_hot, cm 0.57 V, moved from 457.1 to 472.1 mV.

## comp_th found no operating point at ss_cold
After the clock change above, the first comp_th run at ss_cold stopped at t = 0. The bench's phases began with P1 and P2 both low, so at t = 0 the comparator's top plates and bottom plates floated, held only by off-switch leakage. At -20 C that leakage is too small for the DC solution: the operating point failed (gmin and source stepping both failed; "timestep too small, trouble with node xd1.mid", a bench driver node that only names where the solver stopped). The comp_th and comp_run benches now start with P1 already high (the PHI1 waveform is unchanged from 49.5 ns on), so the operating point sees every plate driven. No numerical option was needed.

## Comparator threshold 4 mV low from unequal switch impedance
With the clock fixed, comp_th still read 470.6 mV at tt and 471-472 mV at the other corners. A fixed-input deck at tt (0.471 V at the pins) settled the top plates to -1.9 mV and the StrongARM still decided high, so the offset arose during the decision. The tail's turn-on kicks both top plates alike, and that kick stays common mode only if both plates see the same source impedance. Every bottom switch had the same 4 um gates, but on P2 CA passes VOUTP (0.81 V at threshold), where the NMOS is nearly off, and CC passes VOUTN (0.33 V). CA's path was 1.6 kohm against CC's 0.66 kohm at tt (operating point of one gate pair), so the P-side plate rose further and favoured a high decision. CA's P2 PMOS is now 8 um wide, which brings the two paths to 0.85/0.66, 1.06/1.04, 1.01/0.71 and 0.64/0.70 kohm at tt, ss_hot, ss_cold and ff_hot. A short staircase at output CM 0.57 V then read 473.75, 475.25, 474.25 and 475.25 mV at those corners, against 470.75 mV at tt before. At 10 um the slow-hot and fast-hot thresholds went above 475.5 mV.

## comp_th stopped inside a near-balanced decision
Before any change here, comp_th at ss_cold had stopped at 586 ns ("timestep too small, trouble with node xd1.mid", the lead's run). With the changes above, ff_hot stopped the same way at 556 ns, in the fine staircase at output CM 0.57 V. That run's decision had already been found, but the row counted no value. A copy of that single tran stopped at the same point. At that moment the top plates were within 0.3 mV of balance and OA/OB were regenerating apart with a time constant of about 25 ps, while gear had let the step grow to 60 ps. Moving the staircase by 10 uV let the run pass, so this is a rare Newton failure and not a fault in the circuit. The named node is only where the solver stopped. comp_th's trans now take at most 50 ps a step (the same copy passes, at 1.6 times the steps); the reason is written beside the control block.

## Wake-up at ff_hot took three amplification phases
At ff_hot the first PHI2 end after PRE was 0.50 mV from the settled output against a 0.49 mV band, so wake_ns was 299.6 (wake, ff_hot; a copy of the deck at the worst release offset, 0.8 ns, gave 298.6). The output common mode started 12 mV low and the SC CMFB halved it each period; the CM error moves the differential output by about 0.04 of itself. Three things left the error on Cc when PRE ended, found by reading OP, ON, VCMCTL, VBPREF and the VCMO pin at the phase ends in that copy. The VCMCTL preset switch (12u/0.2u PMOS) left its channel charge on the floating VCMCTL node, about -6 mV on Cc; a 2u/0.2u switch alone brought the first error to 0.25 mV. With VCMCTL at VBPREF, 6 mV from the gate voltage M9/M10 need, the amplifier pushes about 20 uA through the output presets: OP/ON sat 5 mV below the VCMO pin and the pin 4 mV below 0.57 V behind the bench's 200 ohm, and both are left on Cc and Cr. Output presets of twice the width halve the first part (OP/ON now 2.4 mV below the pin); the first PHI2 end is now 0.20 mV from the settled value (ratio about 0.5 a period as before). On the whole wake bench at ff_hot, the first PHI2 end after PRE is within the band at every release offset (at most 0.30 mV, at 98.9 ns), and wake_ns is 199.5 at ff_hot and tt. That figure is set by the offset at 99.9 ns, where PRE lasts to the end of the second PHI1, not by the CMFB. Tried and not kept: Cr = 2 Cc and 3 Cc gave 0.40 and 0.36 mV with the old presets, and Cr = 3 Cc gave 0.18 mV with the new ones, for up to 0.8 pF more PHI2 load, which was not worth it. The pin sag remains: it follows the replica's miss and is removed only by the CMFB's periods.

## Gain at ss_hot: attempt 1 (not in the tree)
gain_cm read 53.6 dB and gain_swing 42.2 dB at ss_hot (rows 55 and 50; gain bench, schematic). A DC deck of amp and bias with the outputs held at 0.31/0.81 V showed both cascodes crushed at the swing ends: on the low side M3A's and M5's vdsat (0.18 + 0.16 V) exceed the room and leave M5 0.08 V (gm/gds 1.9); on the high side M8 keeps 0.11 V (gm/gds 4.2). At common mode the NMOS side alone sets the gain (about 100 kohm against 900 kohm above). Attempt 1, on a separate branch: input pair doubled to 144u (gm/ID 21), mirrors 27u/0.4u, M5/M6 240u/2u, M7/M8 288u, M9/M10 160u, mirror cascodes XM11/XM12 88u/1u, and every bias replica scaled with its device. It gave gain_cm 55.9 dB and gain_swing 50.9 dB at ss_hot (gain bench), but cost the loop most of its margin (pm 67.1 deg and fp3_ratio 4.70 at ss_hot, from 82-84 deg and 6.7) and, on the version before the last, raised the stage's CM error to 17.5 mV at tt and 22.5 mV at ss_cold (limit 25), probably from M9/M10's doubled gate capacitance on VCMCTL. Its stage, loop at tt and ss_cold, cmloop, settle, pd, power and offset figures were not run on its last version, so it was not merged into this cut; both rows stay in signoff/pending. Two failures met on the way: a mirror at 34u/0.5u left the loop bench at ss_cold without an operating point, and mirror cascodes at M5's 2 um length put 2 pF inside the diode loop (fp3_ratio 2.38 at ss_hot); the mirror cascodes need only M5's gate-source voltage, not its length.

## Gain at ss_hot: attempt 2
Attempt 1 bought gain with a larger output stack at the same current and paid for it in loop margin. Attempt 2 lowers the current instead, so every device of the output stack runs at lower density and higher output resistance, and moves the folding node down. A DC deck of amp and bias with the outputs held by a bench-side loop (a design aid, not committed) showed that at the 0.30 V low end the NMOS side needs M3A and M5 both at low density and FA near 0.19 V: with FA at 0.23 V, M5 kept 0.09 V whatever its size. Changes: I_T from 296 to about 190 uA (M0 104u, its header 26u), input halves 144u/0.2u so that Gm stays near its old value, mirrors 8u/0.4u, mirror cascodes XM11/XM12 120u/1u (M5's gate-source voltage, so D3B sits at FA), M5/M6 240u/1.5u, M9/M10 100u/0.2u, MH9/MH10 16u, M7/M8 unchanged. In bias.spice only the replicas moved: the IREF self-cascode copies M5's current per square and puts FA at 0.17 V (tt) and 0.20 V (ss_hot), the VCP and VBPREF branches copy M7 and M9 at their new densities, and the three sinks keep their ratio to the IREF pair.

It met both rows. Figures are schematic, each from `signoff sim signoff/hopra.toml BENCH --corner C`. Those marked (A) ran on commit 5659016, whose IREF pair and sinks sat at L = 1.5 um; the others ran on the final cut, where they are at 1 um (see below), which moves FA by under 4 mV.

| Bench | Corner | Figures | Before |
|---|---|---|---|
| gain | ss_hot | a0 56.49 dB, aswing 52.48 dB (A: 56.34, 52.60) | 53.57, 42.32 |
| loop | ss_hot | pm 76.3 deg, fp3_ratio 4.92 (A: 76.3, 5.09) | 82 to 84 deg, 6.7 |
| loop (A) | ss_cold, ff_hot, tt | pm 77.4, 76.9, 76.7 deg; fp3_ratio 4.55, 5.47, 5.12 | |
| cmloop | ss_hot, ff_hot | cm_pm 80.7, 82.8 deg at 33.8, 34.5 MHz (A: 80.6 at 33.9, 82.6 at 34.4) | 78.1 deg at 42.4 MHz at ss_hot (the cmloop deck run by hand on the old amp and bias) |
| cmloop (A) | ss_cold, tt | cm_pm 79.3, 80.9 deg at 39.5, 37.3 MHz | |
| settle (A) | ss_hot, tt | 27.7, 24.9 ns | 21.8 at ss_hot |
| stage | ss_cold, tt | max_err 3.29, 4.08; cm_err 11.16, 6.51; hold 8.27, 7.90 mV | 14.05 cm_err, 10.2 hold at ss_cold |
| stage (A) | ss_hot, ff_hot | max_err 4.74, 5.24; cm_err 8.34, 6.70; hold 7.18, 7.21 mV | |
| wake | ss_hot | 200.5 ns (A: 200.5) | 200.5 |
| wake (A) | ff_hot | 199.5 ns | |
| power (A) | tt | 0.547 mW | 0.80 |
| pd (A) | ff_hot | 148.9 nA | 157.2 |
| offset (A) | tt | 1.71 mV, sigma of 40 samples | 2.34 |
| bias_wake | ss_hot | 44.8 ns (A: 84.6) | 47.6 |

The hold row, missed before at ss_cold (10.2 mV), now reads 7.2 to 8.3 mV at the four corners (two of them on A); why it moved was not run apart. Not rerun on the final cut: loop at ss_cold, ff_hot and tt, cmloop at ss_cold and tt, settle, stage at ss_hot and ff_hot, wake at ff_hot, power, pd and offset.

Three failures met on the way. A first cut with M7/M8 at 288u and the mirror cascodes left at 60u read 20.7 mV of CM error at ss_cold in the stage bench, most of it in the first sample after PD and halving each cycle after; with M7/M8 back at 192u, the cascodes at M5's gate-source voltage and the VBPREF copy retuned, it read 15.6 mV, then 13.1 mV after the M9/M10 change below and 11.2 mV on the final cut (which change mattered was not run apart). With M9/M10 still 80u/0.3u at the lower current, the CM loop gain at 30 MHz fell to 0.97 at ss_hot, below the lowest frequency of the cmloop bench, so cm_pm was not measured at all; 100u/0.2u raise gm/ID and take gate area off VCMCTL, which put the crossover at 33.9 MHz. The CM crossover now lies at 34 to 40 MHz over the corners (42 MHz at ss_hot before), close to that grid, so a further loss of CM loop gain would show as an unmeasured cm_pm rather than a low one. Last, the IREF pair and its sinks at M5's 1.5 um put 2.6 times the gate area on VCN, which the sinks' drains kick when PD falls, and bias_wake read 84.6 ns at ss_hot; at 1 um it reads 44.8 ns.

## loop and cmloop found no operating point at ss_cold
After the comparator's delayed clock enable and the CMFB's new preset switches were merged, the loop and cmloop benches at ss_cold stopped at the first time point ("Timestep too small; initial timepoint: trouble with node xdphi1.m", a bench driver's inner node; `signoff sim ... loop --corner ss_cold`), while the stage and wake benches at ss_cold ran. In PD the comparator's capacitor plates and the amplifier's inputs have no DC path, which leaves the operating point to gmin. Both decks now set rshunt = 1e12 ohm: with 1.5 pF that is a 1.5 s time constant, so the charge-defined PHI2 state that these benches rely on (R11) is unchanged over their microseconds. Both then ran at ss_cold: pm 83.8 deg, fp3_ratio 6.67, cm_pm 77.7 deg.

## Held output moved by the comparator's switches
After the comparator's corner fixes (among them XMA2P widened to 8 um) and the CMFB's preset changes were merged, the stage's held change at ss_cold rose from 8.1 to 10.2 mV (own row hold, at most 10; `signoff sim signoff/hopra.toml stage --corner ss_cold`, schematic). Its samples showed a held change that grew with the output's magnitude (10.0 mV at +0.496 V, 5.6 mV at -0.496 V, 1.9 mV at +0.1 V), so a gain term of about 1.6 % plus about 2 mV of offset. The comparator read the pins: its P2 bottom switches (XMA2N/P, XMC2N/P) open when P2 falls, which clkgen holds until after S7 opens, so their channel charge landed on the held 1 pF pins, the PMOS half on the high pin and the NMOS half on the low one. The comparator now reads OP/ON inside S7 (circuits/hopra.spice): in P2 the 85 ohm S7 joins them, so it sees the same voltage and the amplifier the same load, and its charge goes to OP/ON, which S6 resets in P1. The held change at ss_cold fell to 5.0 mV (same bench and corner); at tt, ss_hot and ff_hot it read 1.7, 2.2 and 4.8 mV (was 8.8, 7.1 and 7.7), and the stage's error and CM error at the four corners moved by under 0.2 mV (these runs on commit 1decd40, before gain attempt 2). In the CI run of commit b1d8771, with gain attempt 2 merged, hold reads 0.2, 1.6, 3.0 and 4.8 mV at tt, ss_hot, ss_cold and ff_hot.

## Bias wake-up at ss_hot
bias_wake read 47.6 ns at ss_hot against the architecture's 45 ns (tt 33.8, ss_cold 29.8, ff_hot 40.8; bias_wake bench, schematic), with VCP the last line back within 5 mV. The node waveforms of a copy of that deck showed that neither VCP's slew from VDDA nor the small-signal tail through XM7C and XM9C set the time. VCP was back near its value 5 ns after PDI fell, then undershot by 64 mV and returned with a 10-12 ns time constant. Every line returned with that same time constant, and so did VCN, the line that stays live in PD. When PDI falls, the cut devices join the three sinks' drains, at 0 V in PD, to the parked lines. The sinks leave deep triode, and their channel and gate-drain charge goes back onto VCN. VCN rose by 144 mV at ss_hot (121 to 192 mV over the corners) and decayed only through the IREF diode. The extra sink current then pulled VCP below its value, by about 1.5 times VCN's error. With the sinks' gates held at VCN's value in a debug copy, the whole block was back within 5 mV in 13.7 ns at ss_hot, so the slew and the VCP generator's own tail are well inside the budget.

The fix is XMQ in circuits/bias.spice, an NMOS capacitor (32u/1u) with its gate on VCN and its source and drain on PDI. As PDI falls, its channel forms and takes back from VCN the charge that the sinks return. It is at the sinks' length so that its charge tracks theirs over corners. It carries no DC current, and in PD its channel is off. It was trimmed at 28, 32 and 36 um in copies of the bias_wake deck at all four corners. The best width was 30 to 34 um, and at 32 um VCN's first excursion is within 12 mV at every corner. Nothing else changed: the parking, the release path and the VCP generator are as before.

After the fix, bias_wake reads 12.4 ns at tt, 13.4 at ss_hot, 15.3 at ss_cold and 10.0 at ff_hot (bias_wake bench, schematic). The line values match the old ones to within 0.02 mV at each corner, and bias_ion_ua is unchanged (51.6 uA at tt). The pd bench at ff_hot reads 157.3 nA, with the bias block's share at 3.50 nA, the same as before. At 32 um XMQ added about 0.23 pF to VCN (7.3 fF per um of width, gm/(2 pi fT) from tables/gmid_nmos_tt.csv at L = 1 um) and its gate charge to PDI's falling edge. On the whole stage (schematic) the figures are as follows. wake reads 200.5 ns at ss_hot (worst release offset 98.9 ns) and 199.5 ns at ff_hot (99.9 ns); both are still set by the phase grid, not by the bias. stage at tt reads max_err_mv 4.26, cm_err_mv 4.66 and hold_err_mv 8.65. power at tt reads 0.802 mW. Not run after the fix: wake at tt and ss_cold, stage at the other corners, and every other bench. The sweep covered this sizing only; if the sinks or the IREF pair change, XMQ should be trimmed again with the same deck.

When gain attempt 2 was merged, the IREF pair and the sinks about doubled in width, and XMQ at 32 um no longer balanced them: bias_wake read 44.0 ns at ss_hot. A sweep of XMQ's width at the four corners (bias_wake bench, schematic) read a worst of 35.2 ns at 48 um, 28.6 at 52, 20.2 at 56, 27.1 at 60, 32.2 at 64 and 45.6 (missed, ss_hot) at 72. XMQ is now 56u/1u (ng = 2; ng = 4 at the same width read 30.0 ns at ff_hot): 11.9 ns at tt, 11.5 at ss_hot, 20.2 at ss_cold and 9.5 at ff_hot. The optimum is sharp, so a change to the sinks or the IREF pair needs the same sweep again. At 56 um XMQ adds about 0.39 pF to VCN (6.9 fF per um of width at VGS = 0.45 V, gm/(2 pi fT) from tables/gmid_nmos_tt.csv, L = 1 um). The pd bench at ff_hot then read 149.2 nA, bias share 3.4 nA, and the CI run of commit b1d8771 gave the same bias_wake and pd figures.

## make demo stopped on the hold figure at tt
After the comparator moved to OP/ON and gain attempt 2 was merged, the held change at tt read 0.20 mV, and `signoff sim signoff/hopra.toml stage --corner tt` (run by `make demo`) took a figure that small for one printed without its unit's prefix: row hold "not measured", exit 1, so no plot. The whole `signoff run` of the same commit had judged the row met (worst 4.82 mV at ff_hot). The figure is printed in mV; the stage bench now lists hold_err_mv in as_printed, and `make demo` runs through.

## bias_wake loaded the bias lines with a fraction of the amplifier's gates
Read again at review, the bias_wake bench's load devices were not the amplifier's: M0 at 40u (the amplifier's is 104u), M5/M6 at 20u x 0.5u (240u x 1.5u), XM11/XM12 at 10u x 0.5u (120u x 1u), M7/M8 at 20u x 0.5u (192u x 0.5u). They had been smaller than the amplifier's devices from the first cut, and gain attempt 2 widened the gap. Every bias_wake figure above, XMQ's two trims among them, was read on that light load; the stage's wake row, which runs the whole macro, was not affected. With the amplifier's real sizes in the bench (and M9/M10 at 100u x 0.2u straight on VBPREF, heavier than the PRE switch path) bias_wake read 61.3 ns at tt, 69.3 at ss_hot, 62.1 at ss_cold and 58.2 at ff_hot (bias_wake, schematic), against 45. VCP was last: parked at VDDA, it carries about 1.5 pF of M7/M8 gate, and 15 uA slews it back to 0.49 V in about 70 ns.
Fix: the VCP branch runs at 60 uA (header, XM9C, XM7C and its sink four times wider, the cut devices 2 um), which costs about 45 uA at 1.2 V. Its sink at six times the IREF pair returns more charge to VCN when PD falls, and VCN, now carrying M5, M6, XM11 and XM12 (about 7 pF), can only recover through the 10 uA IREF diode, so XMQ was swept again on the corrected bench: 88 um read a worst of 55.4 ns (ff_hot), 94 um 19.1 ns (ss_cold), 100 um 30.9, 106 um 51.2, 112 um 65.8 and 118 um 77.2 ns. At 94u/1u bias_wake reads 14.9 ns at tt, 16.7 at ss_hot, 19.1 at ss_cold and 12.6 at ff_hot; the line values moved by at most 2.2 mV (VCP at ss_hot), the block draws 100 uA active at ss_hot (bias_ion_ua) and its PD share in this bench is 6.0 nA at ff_hot. The width window that meets the row is only about +-6 %, so the balance of XMQ against the sinks depends on their matching; a wake-up that does not rest on that balance (VCP parked near its working value, or a brief release boost) is the better fix and is not built. The whole-macro figures after this change are those of the CI run named in the README.

## gain found no operating point at slow devices, 1.26 V, -20 C
In the first crossing runs, the gain bench stopped at its first time point at ss with VDDA 1.26 V and -20 C ("Transient op failed, timestep too small"; `signoff sim sweeps/crossings.toml loop gain cmloop --corner ss_hv_cold`, schematic, commit 5021c73), while loop and cmloop ran there. The cause is the one met on loop and cmloop at ss_cold before: in PD the capacitor plates and the amplifier's inputs have no DC path, and at reltol 1e-6 gmin stepping did not find one. The gain deck now sets rshunt = 1e12 ohm as they do (a time constant of seconds against its microseconds). It then read 60.07 dB at common mode and 59.53 dB at swing there (same command with gain alone). The case is kept as the row gain_cm_hv_cold.

## Guard ring contacts in the first drawn core
The first layout of hopra_core matched its schematic but had 36 DRC errors (Cnt.b, Cnt.c, CntB.a, CntB.a1, M1.c1; `signoff run signoff/hopra_core.toml --only drc,lvs`), all in the guard rings. The contacts of the full-width bands ran into the ring corners, where they overlapped the side bands' contacts and merged into bars, and the last contact of a side band ended on the activ edge. Each band now centres its contacts with 0.07 um of activ beyond the last one, and the horizontal bands keep 1 um clear of the sides. The same command has read zero errors since commit f1381b9.

## mirror_pole not measured on the extracted core
With the core drawn, the loop bench prints pm but no fp3_ratio (`signoff sim signoff/hopra.toml loop --corner tt`, extracted core, commit 4bb300d), so the mirror_pole row reads "not measured". The extracted mirror gate is x1.xcore.xamp_g3. signoff renames a probe only below an instance that the deck itself places, and loop.sp reaches the core through circuits/hopra.spice, so BG3 and BG4 drive a new floating node named x1.xcore.xamp.g3 and the mirror's transfer is flat. Copies of the tt and ss_hot decks of that command with the two probes renamed to x1.xcore.xamp_g3 and x1.xcore.xamp_g4 read fp3_ratio 4.34 at tt and 4.07 at ss_hot (pm 76.1 and 75.7 deg; extracted core, commit b796c76); the schematic reads 4.83 at tt. The loop and amp_pmcheck decks now name the two mirror gates as the extracted netlist does (x1.xcore.xamp_g3, x1.xcore.xamp_g4), so a `--schematic` run of them prints no fp3; loop at tt then read fp3_ratio 4.34 and pm 76.1 deg (`signoff sim signoff/hopra.toml loop --corner tt`, extracted core, commit d624661).

## No operating point at ss_cold with the input array's dummies
With the core extracted (commit 0bef739), `signoff sim signoff/hopra.toml loop --corner ss_cold` stopped at the first time point ("Transient op failed, timestep too small", trouble with node xdphi1.m, a bench driver), while the schematic ran (pm 77.5 deg, fp3_ratio 4.27). The input array then had a six-finger dummy at each row end, 48 PMOS fingers with gate, source, drain and well all on TAIL, which floats while PD is high. Copies of that deck converged with those 48 fingers removed, and with 8 or 16 of them kept; zeroing their junction areas did not help. The dummies are now two fingers each (16 in all), and the same command reads pm 76.6 deg at ss_cold (commit 082f83c); cmloop there reads 78.3 deg.


## Bias release rested on a narrow charge balance
XMQ met bias_wake over only about +-6 % of its width (88 um read 55.4 ns at ff_hot, 106 um 51.2 ns at ss_cold), so extraction, the PDI edge or model error could undo it. The cause was the sinks' PD state. Cut only at the drain, each sink sat in deep triode at VGS = VCN with a fully inverted channel and returned about 0.35 pC when its drain rose at release. VCN carries about 7 pF of the amplifier's cascode gates and recovers only through the 10 uA IREF diode (time constant about 60 ns), and VCP follows VCN's error at about 1.5 times. With XMQ removed, bias_wake read 132.5 ns at tt (a copy of the bias_wake deck, schematic).

Three attempts that missed the row, each in a copy of the bias_wake deck (schematic, commit 3d8af8b otherwise):
- VCN behind a 136 kohm rhigh filter, the sinks and the IREF diode on their own line VCNS. VCN stayed within 5 mV, but the sinks' line still jumped 160 mV and VCP took 54.4 ns at tt. With XMQ moved onto VCNS the window was still narrow (80 um read 43.3 ns, 60 um 55.2 ns at tt).
- VCP parked at VCN instead of VDDA and its branch back at 15 uA. VCP then had to rise 0.35 V at ff_hot and took 68.7 ns there.
- Sinks opened in the middle of their self-cascode as well, with their drains held at VCN in PD but no filter. The worst nominal figure was 39.8 ns at ss_cold, and with XMSC1 at 1.2 times its width 45.9 ns.

The fix in circuits/bias.spice keeps the drain cuts, adds a middle cut in each self-cascode with a matched always-on copy (XMNR) in the IREF branch, holds each sink's drain at VCNS in PD (XMD*), and puts VCN behind a 6-square rhigh (XRF, about 9 kohm). XMQ is gone. Each sink's upper device is then off in PD with its drain near its working voltage and forms only its weak-inversion channel at release. The filter keeps the remaining charge on the small VCNS node, where the IREF diode takes it up with a time constant of 13 to 20 ns. Its figures over the corners and over the width of XMSC1 and XRF are in docs/bias_release.md (`make bias-release`). The bias block's PD share in the bias_wake bench fell from 6.0 to 4.6 nA at ff_hot. On the whole circuit (schematic, the circuits of commit e999a87, `signoff sim signoff/hopra.toml BENCH --corner C`) pd reads 148.0 nA at ff_hot with a bias share of 2.5 nA, power 0.601 mW at tt, wake 199.5, 200.5, 200.5 and 199.5 ns at tt, ss_hot, ss_cold and ff_hot, and stage max_err 4.07, cm_err 5.58 and hold 0.28 mV at tt (3.28, 10.27 and 3.11 mV at ss_cold).

## settle found no operating point at ss_cold on the extracted core
With the drawn core and the new bias merged (commit da3eb71), `signoff sim signoff/hopra.toml settle --corner ss_cold` stopped at its first time point ("Transient op failed, timestep too small", trouble with node xtb.vinp, the input pin behind the bench's 1 kohm). In PD the input switches, the sampling plates and the amplifier's inputs have no DC path, so the operating point rests on gmin stepping, which had already failed on loop, cmloop and gain at other crossings. rshunt = 1e12 ohm now stands in the [spice] options of signoff/hopra.toml for every bench, not deck by deck. The same command then read 23.0 ns (extracted core).

## First sample after PD off by 0.25 % on the extracted core
With the drawn core merged, wake at ss_hot read 300.5 ns against 250 (`signoff sim signoff/hopra.toml wake --corner ss_hot`, extracted core, commit da3eb71): the first amplified sample after PD (0.49836 V) stood 1.23 mV above the settled 0.49713 V, and only the next one was within 0.1 %. The schematic core read 200.5 ns with the same bias, and so did the extracted core with the old bias (a one-offset copy of the wake deck at release offset 98.9 ns), so the layout was the cause. The extraction put 0.94 fF from PREB on XN and none on XP: PREB's metal3 trunk ran beside XN's over the core's whole height. PREB rises once, when PRE ends after S2 has opened, so its charge lands on XN in the first sample only. The trunks are now ordered with the clock lines in the middle and a supply and a bias line on each side of the XP/XN pair; PREB no longer reaches XN above 0.1 fF. The same one-offset deck then read 200.5 ns, with the first sample 33 uV from the settled value (extracted core, commit aa87ee5).


## Test comparator's threshold spread under mismatch
The new comp_mm bench read a threshold spread of 7.46 mV sigma over 20 seeds, referred to the differential output, against the 3.8 mV that the 20 mV test margin leaves the comparator (row comp_mismatch; `signoff sim signoff/hopra.toml comp_mm --corner tt` on commit 004d80c's bench with the comparator of 3d8af8b, schematic). The 3u x 0.4u input pair set most of it. In copies of the deck with edited netlists and the same 20 seeds, a pair of four times the area gave 4.7 mV, while longer latch devices alone gave 7.2 mV. The pair is now 16u x 1u and reads 3.51 mV (comp_mm, commit 9a2a7f4). Plates of 12u x 12u took a 16u x 1u pair to 3.07 mV (with the longer latch below), but they add about 0.1 pF to each amplifier output, so they were left out.

The first fix also lengthened the latch (2u x 0.4u PMOS, 2u x 0.5u NMOS) and read 3.61 mV at tt, but comp_th at ss_hot then read 489.6 mV at output CM 0.57 V and a threshold error of 20.1 mV (row comp_threshold, at most 10; `signoff sim signoff/hopra.toml comp_th --corner ss_hot`, commit 6f6c871). The longer latch regenerates too slowly at ss_hot. The comp_mm deck without mismatch at ss_hot read +16.5 mV with that latch and +0.6 mV with the minimum-length latch, which is now back.

A first version of the bench ramped the fine search from 0.5 mV below the last level that the coarse search had read low, and in one seed the first decision of P2 fired on it. The ramp now holds that first decision 10 mV below.

## Stage output offset over its share of the test margin
margin_mm reads the whole circuit's output offset at 6.14 mV sigma over 20 seeds (mean 0.82 mV), against the 5.5 mV left to the stage (row test_offset; `signoff sim signoff/hopra.toml margin_mm --corner tt`, commit 9a2a7f4, schematic). Every seed fires on the settled full-scale output, whose mean is 496.7 mV (lowest 485.8 mV). The amplifier's offset times 1/beta (1.52 mV from the offset row, about 5.3 mV) is most of it, and the rest was not run apart. With the comparator's 3.51 mV the two add to 7.07 mV, so the 20 mV margin is 2.8 sigma and about 0.23 % of good parts would report THFAIL, against the 0.13 % aimed at. No fix is in this change. The amplifier's offset is the main lever, and larger comparator plates would take back about 0.3 mV of the total.

Attempt 2 (commit 7c00285). Copies of the offset deck with every device's mismatch switched off (mm_ok=0) except one group's, 12 seeds each on the schematic at tt, gave the amplifier's input-referred offset as 1.45 mV sigma from the 1:3 mirrors alone, 0.36 mV from the input pair, 0.19 mV from M9/M10 and their headers, and 0.01 mV or less from each cascode pair, against 1.72 mV with every amplifier device (build-only decks made from `signoff sim signoff/hopra.toml offset --schematic`). The mirrors' Vt spread, times their gm/ID over the pair's, sets the stage's offset. Their area is bounded by the mirror pole: 8u x 0.5u units read fp3_ratio 3.03 at ss_cold on the schematic, where the extracted core reads about 10 % lower. Wider units at L = 0.4 um cost less pole because XM11/XM12 were halved to 60u x 1u, which takes half of their drain capacitance off G3/G4. Over the same 16 seeds on the schematic, units of 8u, 10u, 12u and 14u read 1.68, 1.62, 1.59 and 1.57 mV (offset row), and fp3_ratio at ss_cold 3.68, 3.73, 3.68 and 3.61. The gain is small because a wider unit runs at a lower current density and a higher gm/ID (16 against 13), which takes back most of the area's benefit. Kept: 14u x 0.4u units and 60u x 1u mirror cascodes. On the extracted core, margin_mm reads 5.49 mV sigma over the row's 20 seeds (row test_offset, at most 5.5 mV, met by 0.01 mV; `signoff sim signoff/hopra.toml margin_mm --samples 20`), and all 20 seeds fire. loop reads fp3_ratio 3.31 at ss_cold (was 3.34) and pm 74.97 deg at ss_hot (was 75.68); settle at ff_hot 25.31 ns, gain_cm 56.06 dB and gain_swing 52.08 dB at ss_hot, and pm_core 65.89 deg at ss_hot (`signoff sim` at those corners, extracted core). At ss_hot the mirror pole fell to 590 MHz, below the loop bench's lowest probe tone (600 MHz), so the bench printed no fp3_ratio there. A 400 MHz tone was added to the mirror gate injection, and the bench now reads fp3_ratio 3.55 at ss_hot. The margin over the row is too thin to hold if any of the mirror's neighbours change; a lower mirror gm/ID is the remaining lever, and the low output end at ss_hot leaves no headroom for it. In the CI run of commit c8c170d, whose margin_mm drives PD_SEQ beside PD (clkgen's test-mode rule), test_offset reads 5.21 mV.

## S7 gate resistors to shorten the opening transient
When S7 opens, the low pin dips by about 0.1 V for 0.3 ns before the NMOS dummy forms, and the pins used to stay more than 1 mV from their held values for 1.5 ns (stage, tt: 101.4 mV and 1.53 ns, commit 004d80c's bench on the circuits of 3d8af8b). Attempts on shortened copies of the stage deck (samples 2 to 6, 760 ns, ngspice directly, tt unless named):
- rppd of 2 um in series with every S7 gate, dummies on the lines: 57-66 mV, but the held change rose to 11.6 mV (row hold, at most 10). With dummies at 0.45 and 0.36 of S7 it was 29.5 and 49.0 mV, and at 0.60 it was 8.4 mV at -0.15 V input.
- rppd of 2 um on the NMOS gates alone: 62 mV and 5.5 mV held change at tt, but the deck found no operating point at ss_cold.
Kept: the dummies driven straight from P2H and P2HB, with no resistor anywhere. The dip is as large as before (84-103 mV over the four corners), but the pins are within 1 mV after 0.36-0.51 ns, and hold reads 0.7-4.4 mV (stage at the four corners, commit 6f6c871).

## Mirror pole fell behind the VCN filter
After the bias release was merged, loop read fp3_ratio 3.38 at tt where it had read 4.35 with the old bias on the same extracted core, and at ss_hot and at the crossing ff_lv_hot the mirror's response fell below 0.707 before the first tone above 20 MHz, so no fp3 was printed (`signoff sim signoff/hopra.toml loop --corner tt` and `--corner ss_hot`, extracted core, commit 52ae4a3; pm unchanged at 75.7-76.1 deg). The bench drives the two mirror gates in common mode, and the bias then held VCN only through XRF (9 kohm) in series with the IREF diode. Most of VCN's 7 pF is gate capacitance to FA, FB and the mirror drains, which move together under that drive, so below a few tens of MHz VCN followed them and the mirror's low-frequency gain rose. A copy with XRF at about 160 ohm read 4.18 at tt; one without XMNR read 3.68, so XRF alone set it. Attempt 1, an NMOS capacitor XMCN on VCN (2.5 pF, then 5 pF), read 3.63 and 3.68 at tt and 3.10 at ss_cold: it holds VCN only at high frequency. Attempt 2 kept XMCN at 5 pF and cut XRF to 1.5 squares (about 2.2 kohm): loop read 3.98 at tt and 3.65 at ss_hot (copies in a scratch worktree, extracted core), and bias_wake stayed within 25 ns at every corner. The figures on the final circuit are those of docs/bias_release.md and the CI run named in the README.

## pd took over 30 minutes on the extracted core
The extraction splits every multi-finger device into one device a finger (307 MOS devices in hopra_core against about 60 in its schematic), and the pd bench simulates the core twice (the macro and a copy on its own supply for each block's share). With the core drawn, `signoff sim signoff/hopra.toml pd --corner ff_hot` had not finished after 30 minutes (commit da3eb71); a 60 ns copy of the same deck took 131 s against 51 s on the schematic core. The bench now averages each supply over two whole PHI periods (201 to 401 ns) instead of eight, which cuts its simulated time by 2.5.

## gain lost its operating point again at slow devices, 1.26 V, -20 C
On the extracted core the gain bench stopped at its first time point at ss_cold with VDDA 1.26 V again, with rshunt at 1e12 ohm (`make crossings`, commit 52ae4a3). Copies with rshunt at 1e11 ohm, or with reltol at 1e-5, converged there and read 60.08 and 60.10 dB; more iteration steps or a larger gmin did not. The deck keeps reltol at 1e-6 for the residues and sets rshunt to 1e11 ohm, a time constant of 0.15 s on the 1.5 pF input nodes; gain at ss_hot then read 56.52 dB (was 56.51).
That was not enough: the shortened deck still ran for over 28 minutes at ff_hot with the machine loaded (commit 03b2565). The copy of every block went into a designer deck, benches/pd_share.sp (sweeps/design.toml), which prints each block's share; the pd bench keeps the macro alone and averages from 101 to 301 ns.

## loop and cmloop found no operating point at ss, -20 C, with the fast passives
In `make crossings` (the circuits and benches of commit f1065b8) loop and cmloop stopped at their first time point at ss_cold_pbcs, slow devices at 1.14 V and -20 C against the bcs resistors and capacitors ("Transient op failed, timestep too small"). Both decks now set rshunt to 1e11 ohm, as gain does. Copies with that change read, at ss_cold_pbcs, pm 76.76 deg, fp3_ratio 3.40 and cm_pm 77.73 deg, and at tt, ss_hot, ss_cold and ff_hot pm 76.09, 75.69, 76.55, 76.25 deg, fp3_ratio 3.98, 3.65, 3.36, 4.29 and cm_pm 78.30, 77.93, 76.60, 80.00 deg, within 0.03 of the CI run of 86cb04d (`signoff sim` on a configuration that includes sweeps/crossings.toml, extracted core). No row of signoff/hopra.toml can hold a passives-only corner, so the case stands in signoff/pending.

## Sequencer flow: KLayout DRC found only density rules
The first routed sequencer had no detailed-routing violation, but the kit's KLayout deck (sg13g2_minimal) on its GDS reported 15 items, every one a global density rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 density and their 800 um window coverage; `bash flow/run.sh` on commit 0817238's RTL). With ORFS's metal fill (USE_FILL) 12 remained, since the fill adds no Activ or GatPoly and a block of about 160 um cannot reach the chip's global density. The rules belong to the chip that places the macro, so flow/run.sh runs the deck with densityRules=false and without the fill: drc_violations 0.

## Model settled 11 % fast with a hard slew clamp
The first model held each side's current at its slew figure and read 19.93 ns against the transistors' 22.38 ns at tt (10.95 %, row model_agreement at most 10; `signoff sim signoff/hopra.toml model --corner tt` on the work before commit 8d0b032, extracted core, with the model rerun on that run's waveform). The transistors hand over from slewing to the linear loop gradually, and their last 20 mV decay with a time constant of about 2.35 ns, where the two-pole loop from the injection's crossover (44.5 MHz) and phase margin (75.5 deg) decays in about 1.6 ns. Each side now follows SR tanh(demand / SR), as an input pair does, and the model reads 2.61 % at tt (commit 8d0b032). The faster tail is still in the model, so its agreement rests partly on the slower hand-over.

## P1S was the complement of PHI1
The first whole-circuit test-mode run released the stage 62 ns after PHI1 rose, in PHI2, where the sequencer meant to release it just after PHI1 rises; the crossing came 98.7 ns after PD_SEQ fell (benches/testmode.sp at tt, tphase 0, product sequence of 256 PD cycles, `signoff sim signoff/hopra.toml testmode --corner tt` on the circuits of commit 5a2ec30 with the sequencer of commit 0817238). In clkgen the inverter pair after the P1S level shifter took its left node, which PHI1 pulls low, so P1S was high while PHI1 was low. clkgen_phase had not caught it because it read only the maximum of P1S over a window that held both phases. The pair now takes the right node, and clkgen_phase reads P1S inside PHI1 and outside it (p1s_high_v, p1s_low_v).

## The model's circuit fault moved to a short bench
The first circuit fault for the model (the tail's bias copy XM0R drawn at L = 1 um) was caught by mirror_pole, but only on the loop bench at four corners, and signoff's faults check took 349 s of CI's 2179 s (`.ci/run` on a clean clone of commit 72dea53, SIGNOFF PASS on both configurations, over the 30 minutes CI aims at). It is replaced by tests/faults/bias_vcp_sink_copied.patch: XMSC2, the lower device of the VCP sink, at the tail line's size. bias_wake reads 50.8 to 61.8 ns at the four corners with it (at most 45; `signoff sim signoff/hopra.toml bias_wake` on a patched copy of commit 72dea53, schematic bias), and the model bench at tt on the same copy reads A0 474 (767 without the fault), rec_ns 17.7 ns (10.9) and settle_err_pct 11.96 (extracted core). Two candidates that bias_wake missed: XMKC1 at L = 1.3 um (26.8 ns at ss_hot) and XMSC1 at the tail's size (24.74 ns). The same CI run finished the two count_match_phase runs alone at its end, because signoff starts runs in the order of the rows; the test-mode and gain-crossing rows now lead the project's own rows.

## Make targets lost in a merge
Resolving the Makefile's merge conflicts dropped the recipes of testmode-test, testmode-sweep, gain-temp and datasheet while their names stayed in .PHONY. GNU make takes a phony name with no rule as a target with nothing to do, so `make test` in the CI run of commit 72dea53 ran no testmode-test and still passed. The four targets are back; `make -n` lists each recipe.

## core_loop gave a second answer for the stage's loop
At tt core_loop read a crossover of 66.9 MHz and 65.9 deg against the loop bench's 43.9 MHz and 75.3 deg, and pm_core was 63.8 deg at ss_cold (CI of commit 3a4196a). With both benches printing A and beta at the same tones, beta agreed (0.243) and |A| was 1.5 times higher in core_loop at every tone, so core_loop's amplifier saw less load than the stage's. Its load was 1 pF straight on OP/ON. In the stage, OP/ON also carry S7 (about 0.65 pF of gate-channel capacitance when on) with its dummies and the pins behind it, plus the comparator's CA and CC behind their P2 switches, and the Cs bottom plates float joined by S3. core_loop now holds all of these as devices. It reads 43.98 MHz and 75.35 deg at tt against the loop bench's 44.01 MHz and 75.45 deg, and stays within 0.7 deg of it at every corner; pm_core reads 74.5 to 76.3 deg (`signoff run signoff/hopra_core.toml`, extracted core, strapped, commit 0ea3e3e's circuits). A copy without S7, the 1 pF straight on OP/ON, reads 64.0 MHz and 68.75 deg at tt, so S7 costs 20 MHz of crossover and adds 6.6 deg of margin.

## Fewer S7 fingers broke the held output
Each finger of a drawn device is a device in the extraction, and S7 with its dummies is 240 of the 304 devices of the extracted scnet, which made a whole-circuit stage run at tt take 316 s against 210 s with scnet as a schematic (`signoff sim ... stage --corner tt`, first layout of scnet). A copy of scnet's schematic with S7 and its dummies at 4 and 8 fingers in place of 20 and 40 read a held change of 9.32 mV at tt and 6.97 mV at ff_hot, against 0.74 and 1.76 mV (stage, every block schematic, commit afc04e9). The dummies' charge matches S7's only at the finger count they were sized at, so S7 keeps its 20 and 40 fingers, and CI time was taken from the benches' simulated time instead.

## Hold switch and S2 over budget once the wires had resistance
The first drawn S7 path used 0.2 um Metal2, 0.3 um Metal3 trunks and single vias. A copy of signoff/hopra_scnet.toml with parasitics = "rc" read ron_s7 153.7 ohm at ss_cold (row 100 ohm, schematic 86.4 ohm) and ron_s2 1002 ohm at ss_hot (row 1 kohm). The rows themselves judge the capacitance-only extraction, whose wires carry no resistance, so they could not see it. S7 now has 3 um OP/ON trunks with a Metal4 strap over them, 0.6 um tracks and via arrays, with the pins labelled on its own track; S2 has double Via1 and wide tracks, with VCMI labelled between its two switches. The rc copy then reads 93.7 ohm and 915.4 ohm.

## Plate lanes coupled the two sides of scnet
In the first drawing of hopra_scnet, adjacent bottom-plate lanes and tracks gave 13.2 fF from BP to FP and 11.2 fF from FP to FN (`signoff extract signoff/hopra_scnet.toml hopra_scnet`). Every plate lane now has a VSS lane on both sides and the tracks are reordered: 3.2 and 2.2 fF.

## scnet_ron lost its operating point on the extracted block
At tt the operating point of scnet_ron fell back to a transient one on the extracted hopra_scnet: the plates behind its open switches had no DC path. signoff/hopra_scnet.toml sets rshunt = 1e12 ohm, as hopra.toml does; ron_s7 stays 44.43 ohm at tt.

## The hold switch's own stripes coupled the outputs onto the held pins
Once scnet was drawn, its extraction held 22.7 fF from OP to VOUTP and from ON to VOUTN, 21.7 fF of it between the source and drain Metal1 stripes of S7's fingers. In PHI1 S6 collapses OP and ON while the pins hold, so about 2 % of each output's move reached its pin. hold read 7.8, 7.6, 5.1 and 8.1 mV at tt, ss_hot, ss_cold and ff_hot (1.9, 1.0, 2.6 and 4.0 mV with scnet as a schematic), and the pins needed 4.0 to 8.0 ns after S7 opened to stay within 1 mV (stage, core and scnet extracted). Each pin now has a 4.2 x 3.4 um cap_cmim from the opposite output (XCNP, XCNN) over the inner ends of S7's PMOS halves; with its wiring it gives 22.8 fF against the stripes' 22.75 fF, so the collapse leaves no differential charge on the pins. hold reads 1.39, 0.55, 2.37 and 2.42 mV and open_valid_ns 0.45, 3.93, 0.66 and 3.79 ns (`signoff sim signoff/hopra.toml stage --corner tt,ss_hot,ss_cold,ff_hot`, core and scnet extracted). The hot corners keep a tail, because OP and ON now reach each pin together through 45 fF, so their common-mode move as S6 closes arrives at about 4 %. A copy with the capacitor sized for ff_hot read 3.74 ns, so the capacitor's corner spread does not set it. In PHI2 loop at tt reads 76.16 deg and 40.95 MHz (was 75.85 deg and 42.02 MHz) and pm_core at tt 75.64 deg (was 75.35). The same extraction gave XP 5.6 fF more than XN to VSS, from XP's second exit; two VSS lines on Metal3 beside XN's trunk bring XN to 34.66 fF against XP's 34.62 fF.

## Comparator kickback in test mode, attempt 1
With TCLK running, each StrongARM decision stepped the tail node S by about 0.5 V under the 16u x 1u pair, whose gates are as large as the top plates. Far from the threshold one pair device is on and the other nearly off, so the two gates took unequal kicks, which CA and CC passed to OP/ON: 7.8 mV peak to peak differential at a held -0.5 V driven through 1 kohm into 2 pF, the amplifier's closed-loop output resistance and load in PHI2 (comp_run, kick_mv, tt, schematic; 7.19 to 7.79 mV over the four corners). Switches between CA/CC and the pair's gates that open as the tail turns on and close after the reset left 1.8 to 1.9 mV on the schematic; grounding S in reset left 0.5 mV but raised the threshold spread from 3.8 to 4.3 mV sigma (60 seeds). The drawn comparator with the switches matched LVS, but its extraction read 6.0 mV at tt, made no decision in comp_th's staircase at ss_hot and ss_cold within the 2.5 ns clock pulse, and delayed CMP from 1.3 to 7.7 ns after the crossing, which moves the test-mode count by about 1.3 cycles. The comparator in circuits/comp.spice is the one without switches, and the kick stands in signoff/pending. Over 60 seeds the comparator reads 3.77 mV sigma against the row's 3.8 mV, where the row's 20 seeds read 3.51 mV, so that margin is thinner than the row shows.

## CI time with scnet extracted
With scnet drawn, a whole-circuit stage run at tt took 316 s against 210 s with scnet as a schematic, and a run of signoff/hopra.toml used 250 CPU minutes (`signoff run -j 4`, core and scnet extracted, comparator schematic, commit 4b4f11a). Most long decks printed at 0.1 ns without a maximum step, and ngspice then caps every step at the print step, also through held phases. Each cut below was run on an A/B copy of its deck at one corner, core and scnet extracted. stage with steps up to 1 ns read every figure within 0.04 ns and 0.01 mV in 226 s against 347 s, and the other whole-circuit decks took the same limit. settle did not: at 0.5 ns it read 24.33 ns against 24.51 ns at tt, so it keeps its 0.05 ns step. wake now releases PD 100 ns after the start rather than 200 ns (the same PHI2 ends within 1 uV at ss_hot, 298 against 370 s). offset reads its residue 48 ns into PHI2 at reltol 1e-5 (within 0.2 and 0.1 uV on three seeds, 64 against 99 s). margin_mm starts TCLK 24 ns into its full-scale PHI2 (the same figures on two seeds, 120 against 185 s). cmloop steps at 0.1 ns (cm_pm 76.829 deg both ways at ss_cold, 119 against 297 s), loop at 50 ps (pm the same to 0.001 deg, fp3_ratio 3.487 against 3.547 at ss_cold, 227 against 346 s) and comp_th up to 0.2 ns (the same thresholds at ss_hot, 304 against 350 s). `.ci/run` on a clean clone of commit b1b3c70 then took 2020 s and 205.3 CPU minutes, still over the 30 minutes and 200 CPU minutes aimed at (signoff/pending, ci_time).
