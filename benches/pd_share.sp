HOPRA power-down current from VDDA, each block's share
.include $ROOT/benches/hopra_tb.inc
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/hopra.spice
.options num_threads=1 abstol=1e-15

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* CLOCKS KEEP RUNNING IN PD
VPHI1 phi1 0 PULSE(0 {vdd} 1n 0.2n 0.2n 48.3n 100n)
VPHI2 phi2 0 PULSE(0 {vdd} 51n 0.2n 0.2n 48.3n 100n)
VTCLK tclk 0 PULSE(0 {vddd} 0.3n 0.2n 0.2n 2.3n 5n)

* POWERED DOWN, TEST MODE IDLE
VPD pd 0 {vddd}
VTEN ten 0 0
VPDSEQ pdseq 0 0
VSWAP swap 0 0

VINP inp 0 0.725
VINN inn 0 0.475

XTB inp inn phi1 phi2 pd ten tclk pdseq swap voutp voutn cmp p1s vdda vddd hopra_tb

* SHARE OF EACH BLOCK
* A second copy of each block sits on the macro's own nets with a supply of its own.
* Every shared node then sees two equal halves, so its voltage and each half's current
* are those of the macro alone (the bench's source resistors aside).
VA_CLK va_clk 0 {vdd}
VA_BIAS va_bias 0 {vdd}
VA_CORE va_core 0 {vdd}
VA_SC va_sc 0 {vdd}
VA_CMP va_cmp 0 {vdd}
XCLK2 xtb.phi1 xtb.phi2 xtb.pd xtb.pd_seq xtb.swap_in xtb.test_en xtb.tclk xtb.x1.p1 xtb.x1.p1b xtb.x1.p1d xtb.x1.p1db
+ xtb.x1.p2 xtb.x1.p2b xtb.x1.p2h xtb.x1.p2hb xtb.x1.pre xtb.x1.preb xtb.x1.pdi xtb.x1.pdib xtb.x1.swap xtb.x1.swapb
+ xtb.x1.ckc xtb.x1.ckcb p1s va_clk vddd 0 hopra_clkgen
XBIAS2 xtb.iref xtb.x1.vbpt xtb.x1.vcn xtb.x1.vcp xtb.x1.vbpref xtb.x1.pdi xtb.x1.pdib va_bias 0 hopra_bias
XCORE2 xtb.x1.xp xtb.x1.xn xtb.x1.op xtb.x1.on xtb.vcmo xtb.x1.vbpt xtb.x1.vcn xtb.x1.vcp xtb.x1.vbpref
+ xtb.x1.p1 xtb.x1.p1b xtb.x1.p2 xtb.x1.p2b xtb.x1.pre xtb.x1.preb xtb.x1.pdi va_core 0 hopra_core
XSC2 xtb.vinp xtb.vinn xtb.x1.xp xtb.x1.xn xtb.x1.op xtb.x1.on voutp voutn xtb.vcmi xtb.vcmo
+ xtb.x1.p1 xtb.x1.p1b xtb.x1.p1d xtb.x1.p1db xtb.x1.p2 xtb.x1.p2b xtb.x1.p2h xtb.x1.p2hb xtb.x1.swap xtb.x1.swapb
+ va_sc 0 hopra_scnet
XCMP2 voutp voutn xtb.vtest xtb.vcmo xtb.x1.p1 xtb.x1.p1b xtb.x1.p2 xtb.x1.p2b xtb.x1.ckc xtb.x1.ckcb xtb.x1.pdi
+ cmp va_cmp vddd 0 hopra_comp

.save vdda vdda#branch va_clk#branch va_bias#branch va_core#branch va_sc#branch va_cmp#branch

.control
* at the corner's logic rail, then with VDDD at its lowest (1.08 V) under the same VDDA
tran 0.1n 401n
meas tran qa integ vdda#branch from=201n to=401n
meas tran qclk integ va_clk#branch from=201n to=401n
meas tran qbias integ va_bias#branch from=201n to=401n
meas tran qcore integ va_core#branch from=201n to=401n
meas tran qsc integ va_sc#branch from=201n to=401n
meas tran qcmp integ va_cmp#branch from=201n to=401n
let ipd_corner_na = -qa/200n*1e9
let clkgen_na = -qclk/200n*1e9
let bias_na = -qbias/200n*1e9
let core_na = -qcore/200n*1e9
let scnet_na = -qsc/200n*1e9
let comp_na = -qcmp/200n*1e9
echo "ipd_clkgen_na = $&clkgen_na"
echo "ipd_bias_na = $&bias_na"
echo "ipd_core_na = $&core_na"
echo "ipd_scnet_na = $&scnet_na"
echo "ipd_comp_na = $&comp_na"
set ipd_corner = "$&ipd_corner_na"
alterparam vddd = 1.08
reset
tran 0.1n 401n
meas tran qb integ vdda#branch from=201n to=401n
let ipd_low_na = -qb/200n*1e9
let ipd_corner_na = $ipd_corner
let ipd_na = ipd_corner_na
if ipd_low_na gt ipd_corner_na
  let ipd_na = ipd_low_na
end
echo "ipd_vddd_corner_na = $&ipd_corner_na"
echo "ipd_vddd_low_na = $&ipd_low_na"
echo "ipd_na = $&ipd_na"
.endc
.end
