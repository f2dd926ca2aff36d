# HOPRA

HOPRA is a duty-cycled, fully differential switched-capacitor gain-of-two stage on IHP SG13G2, made for the monitor path of an optical-link transceiver. It samples a differential input of up to +-0.25 V on PHI1, drives twice that into 1 pF per output pin on PHI2, and powers down between monitor samples. The amplifier is a recycling folded cascode whose split input pair feeds two cross-coupled 1:3 NMOS mirrors, so its transconductance and slew current are twice those of a folded cascode at the same power. A switched-capacitor CMFB, a bias block that parks its lines in power-down, a StrongARM comparator and a test sequencer that times the stage's own wake-up complete the macro. Every device is an sg13_lv MOS transistor or a cap_cmim capacitor.

```
 VINP/VINN -1k-> [scnet: SWAP S1..S6 Cs Cf] ==XP/XN==> [core: amp (RFC) + cmfb (SC)] =OP/ON=> [S7 hold] => VOUTP/VOUTN (1 pF each)
                        ^ P1 P1D P2 PRE (+bars)          ^ VBPT VCN VCP VBPREF                      |
 PHI1/PHI2 -> [clkgen: PD-gated inputs, phases, PRE, P1S]                                          +-> [comp: SC front end, StrongARM, SR] -> CMP
 PD, PD_SEQ -> [clkgen: level shifters, PDI = PD or PD_SEQ] -> PDI/PDIB to every block                   ^ VTEST, VCMO   ^ CKC
 IREF 10 uA -> [bias: IREF tree, cascode lines, PD cut and park]
 TCLK, TEST_EN, LIMIT[7:0], CMP, P1S --> [seq (not built yet)] --> PD_SEQ, SWAP, COUNT[7:0], PASS, DONE, THFAIL
```

## Results

RESULTS_TABLE

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 and `signoff`, the sign-off command installed on the project's machines. `signoff` runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

## Commands

Both commands do their own set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make demo` | runs the whole stage at tt (benches/stage.sp) and draws its output to docs/stage_tt.png |
| `make test` | runs `signoff run` on every configuration in signoff/ and prints signoff/pending first; `.ci/run` calls it |

While designing, `make sim BENCH=settle CORNER=ss_hot` runs one bench at one corner, and `make tables` regenerates the gm/ID tables.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file: amp, cmfb, core, bias, scnet (with the hold switches), clkgen, comp, and the macro hopra |
| benches/ | ngspice decks: one for each locked row, block benches of the designers, and the fixture hopra_tb.inc (source impedances, references, loads) |
| tables/ | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt and ff_hot, and the leakage table, with their generator gmid.py |
| signoff/ | the configuration hopra.toml, the copy of the locked limits, and pending |
| tests/faults/ | planted bugs, each a patch that signoff applies to a copy |
| docs/ | review.md (the design review and the run that shows each finding), failures.md, plots |
