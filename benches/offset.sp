HOPRA amplifier input-referred offset, one mismatch sample
.include $ROOT/benches/hopra_tb.inc
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/hopra.spice
* reltol 1e-5: on three seeds at tt the residue read within 0.1 uV of its value at
* 1e-6, in two thirds of the time (core and scnet extracted, commit 8477bd3).
.options num_threads=1 reltol=1e-5

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* CLOCKS STOP IN PHI2: PHI2 RISES AT 51 NS AND STAYS HIGH
VPHI1 phi1 0 PWL(0 0 1n 0 1.2n {vdd} 49.5n {vdd} 49.7n 0)
VPHI2 phi2 0 PWL(0 0 51n 0 51.2n {vdd})
VTCLK tclk 0 0

VPD pd 0 0
VTEN ten 0 0
VPDSEQ pdseq 0 0
VSWAP swap 0 0

* ZERO DIFFERENTIAL INPUT
VINP inp 0 0.6
VINN inn 0 0.6

XTB inp inn phi1 phi2 pd ten tclk pdseq swap voutp voutn cmp p1s vdda vddd hopra_tb
.save voutp voutn xtb.x1.xp xtb.x1.xn

.control
* in PHI2 the amplifier holds XP - XN at its own offset plus Vout/A
* Read 48 ns into PHI2: on three seeds at tt the residue there was within 0.2 uV of
* its value 108 ns into PHI2 (copy of this deck, core extracted, commit afc04e9).
* Steps up to 1 ns: ngspice otherwise caps every step at the 0.1 ns print step, also in held phases.
tran 0.1n 100n 0 1n
meas tran vxp find v(xtb.x1.xp) at=99n
meas tran vxn find v(xtb.x1.xn) at=99n
let voutd = v(voutp) - v(voutn)
meas tran vod find voutd at=99n
let vos_mv = (vxp - vxn)*1e3
let vout_mv = vod*1e3
echo "vout_mv = $&vout_mv"
echo "vos_mv = $&vos_mv"
.endc
.end
