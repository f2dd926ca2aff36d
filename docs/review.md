# Design review

The plan was reviewed before any circuit existed. Each finding below has the test or run that shows it, and its state in the current schematic. "Shown" means a run of the named bench printed the behaviour; "measured, missed" means the bench ran and the figure is outside its target; "later part" means the block it needs is not built yet and the item stands in signoff/pending.

## First review (findings R1 to R13)

| Tag | Failing case | Fix | Test or run | State |
|---|---|---|---|---|
| R1 | CMFB preset from a PMOS line that is off in PD; the output CM needs 0.6-1.7 us to recover | VCMCTL belongs to the CMFB; PRE holds the sampling configuration until the end of the first complete PHI1; presets from live lines | wake bench (phases after each PHI edge, worst refined to 1 ns), stage bench PD cycle, function_cm row | STATE_R1 |
| R2 | Parked PMOS lines fight live NMOS sinks in PD (30-500 uA) | Each PMOS branch cut at its NMOS sink first, then parked at VDDA | pd bench, share of each block | STATE_R2 |
| R3 | Clocks running in PD toggle the first VDDA stage | Every clock input blocked by PDI at its first VDDA gate, TCLK also by TEST_EN | pd bench with PHI1, PHI2 and TCLK running | STATE_R3 |
| R4 | Wide long-L devices off only by VGS = 0 leak 0.2-2 uA | Minimum-L headers; two off devices in series or one narrow minimum-L device in every path | tables/leakage.csv, pd bench per block | STATE_R4 |
| R5 | Single-ended threshold leaves 12.5 mV against offset and CM error | Differential threshold, CM-free; precheck in the sequencer | comp_th bench (threshold and CM spread); testmode bench and precheck in a later part | STATE_R5 |
| R6 | Asynchronous PD release spreads the count over a PHI period | Sequencer releases PD a fixed number of cycles after a synchronised P1S edge | testmode bench swept over the TCLK-PHI offset, in a later part | later part (sequencer) |
| R7 | Mirror pole against offset | Mirrors near L = 0.2 um, gate node <= 0.1 pF | loop bench fp3_ratio, offset bench | STATE_R7 |
| R8 | Minimum-L transmission gates at mid-rail reach 10 kohm at ss_cold | Long-channel NMOS beside the PMOS, resistances sized at ss_cold | scnet_ron bench at ss_cold; loop bench through the real switches | STATE_R8 |
| R9 | Shorting the pins in PHI1 halves the settling step | S6 shorts OP/ON only; S7 joins the pins on P2H | settle bench prints the step at the pins | STATE_R9 |
| R10 | Unequal slew dips the output CM below the stack's floor | M9/M10 at L <= 0.5 um, Cc sized against their gates, dip and recovery budgeted | settle bench prints the CM dip and its recovery; cm_pm row | STATE_R10 |
| R11 | No DC path in PHI2, so .op/.ac is meaningless | Static residues with the clock stopped in PHI2; AC about a transient operating point held by bench-side teraohm paths | gain, loop and cmloop benches print their operating points | STATE_R11 |
| R12 | The wake bench dominates CI time | Phases at the cliffs plus a few mid-phase points; faults on short benches | CI wall time in the README | STATE_R12 |
| R13 | Pins keep the precheck's sample through PD | S7 closed and OP/ON at VCMO while PRE is high | stage bench PD cycle (pins at VCMO in PD); testmode bench in a later part | STATE_R13 |
