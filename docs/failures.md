# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix now in the tree. Figures are schematic, from the bench named.

## Clock generator shared sleep footer bounced its outputs
One footer device served every driver that is held low in PD. When P2H discharged its 1.5 pF the footed ground rose, and P1 and PRE bumped to 0.13 V (clkgen_phase, tt). Each large driver pair now has its own sleep device, and P1B, P1DB and P2HB are the ones held high in PD, so a footer never carries an output it is holding low.

## TCLK pumped a floating stack node in PD
The falling TCLK edge coupled into the floating node of the CKC level shifter's stack and drove it to -0.13 V. That turned the PDIB device on about ten times harder and added 37 nA at ff_hot (clkgen_pd). A clamp NMOS now holds the node at VSS while PDI is high.

## Comparator decided with the wrong sign
The kickback into the floating top plates was asymmetric. The P side's bottom plates sat behind weak 1 um switches while the dummy capacitor was tied straight to VCMO, and a -13 mV input became +20 mV during evaluation (comp_th, tt). Every capacitor, the dummy included, now has the same 4 um transmission gates, and the capacitors were raised to 110 fF with a smaller input pair.

## Hold-switch charge left a large error on the pins
With dummies of half the hold switch's width, the pins moved by about 40 mV when S7 opened. S5 opens just before S7, so OP/ON float and the 1 pF pin takes most of S7's channel charge. The dummies are now 0.85 of S7's width, set on the real core at tt. The held value still moves by 7 mV at tt and up to 31 mV at the fast corner because P2HB leads P2H by 0.15-0.2 ns (stage, hold_err_mv). The pins are specified at the end of PHI2, and the skew is listed in signoff/pending.

## Reference pins sagged behind the bench's source resistance
With 2 kohm bench resistors the VCMO pin sagged by 15-20 mV under the switched-capacitor loads and recovered with a 200 ns time constant, which the wake bench read as an output still moving 600 ns after release. The bench references are now 200 ohm buffers with 100 pF of decoupling, as a bench buffer would be.

## Bench measures that voided their runs
A `meas` that finds nothing voids the run, and `v(a,b)` is not accepted by `meas` inside a control loop. The settle bench now takes the last crossing of the error band, which always exists, and every bench forms differential signals as vectors before measuring them. Each `tran` opens a new plot, so values that must survive a rerun are kept in variables.

## Output common mode sat 40-50 mV low
The SC CMFB has no loop gain on the difference between the gate voltage that M9/M10 need and VBPREF, so the output CM error is that difference plus what the switches leave on Cc. VBPREF's replica still copied M9 at L = 0.5 um and 0.91 uA/um after M9/M10 moved to 80u/0.3u at 1.7 uA/um, and VBPREF sat 23-31 mV above the needed gate voltage at every corner (a DC deck that finds the VCMCTL giving zero output current with OP = ON = VCMO). On top of that, the refresh switches left their channel charge on Cr, and Cr = Cc/3 removed only a quarter of the error on Cc each period, so the error after PRE took many periods to settle (stage at tt, cm_err_mv 51.4; wake ended "output still moving"). The replica is now M9 at L = 0.3 um and the same density (11.7u, 21 uA against 137 uA), Cr equals Cc (both 0.2 pF, so the PHI2 load is unchanged), and the refresh switches are a quarter of their width. Stage cm_err_mv is now 2.8 at tt and 7.5 at ff_hot. The replica does not track the input pair's channel-length modulation (M1b drains at the mirror gate, M2a at the folding node), which moves M9's current by -9 % (ss_cold) to +10 % (ff_hot) against the replica; the width is set so that this spans about -7 to +12 mV over the corners.
