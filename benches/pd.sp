HOPRA power-down current from VDDA, every clock running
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

.save vdda vdda#branch

.control
* Average over two whole PHI periods (40 TCLK periods), at the corner's logic rail,
* then with VDDD at its lowest (1.08 V) under the same VDDA. Each block's share is
* printed by the designer deck pd_share.
* Steps up to 1 ns: ngspice otherwise caps every step at the 0.1 ns print step, also in held phases.
tran 0.1n 301n 0 1n
meas tran qa integ vdda#branch from=101n to=301n
let ipd_corner_na = -qa/200n*1e9
set ipd_corner = "$&ipd_corner_na"
alterparam vddd = 1.08
reset
tran 0.1n 301n 0 1n
meas tran qb integ vdda#branch from=101n to=301n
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
