HOPRA active power, clocked, test mode idle
.include $ROOT/benches/hopra_tb.inc
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/hopra.spice
.options num_threads=1

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* CLOCKS, 10 MHZ NON-OVERLAPPING, 200 PS EDGES
VPHI1 phi1 0 PULSE(0 {vdd} 1n 0.2n 0.2n 48.3n 100n)
VPHI2 phi2 0 PULSE(0 {vdd} 51n 0.2n 0.2n 48.3n 100n)
VTCLK tclk 0 PULSE(0 {vddd} 0.3n 0.2n 0.2n 2.3n 5n)

* TEST MODE IDLE
VPD pd 0 0
VTEN ten 0 0
VPDSEQ pdseq 0 0
VSWAP swap 0 0

* FULL-SCALE INPUT REVERSING EVERY SAMPLE, CHANGED DURING PHI2
VINP inp 0 PULSE(0.475 0.725 75n 0.2n 0.2n 99.8n 200n)
VINN inn 0 PULSE(0.725 0.475 75n 0.2n 0.2n 99.8n 200n)

XTB inp inn phi1 phi2 pd ten tclk pdseq swap voutp voutn cmp p1s vdda vddd hopra_tb
.save voutp voutn vdda vddd vdda#branch vddd#branch

.control
* Steps up to 1 ns: ngspice otherwise caps every step at the 0.1 ns print step, also in held phases.
tran 0.1n 801n 0 1n
let pa = -v(vdda)*vdda#branch
let pd = -v(vddd)*vddd#branch
* whole periods only: four of them, two input cycles, after 400 ns of start-up
meas tran ea integ pa from=401n to=801n
meas tran ed integ pd from=401n to=801n
let pa_mw = ea/400n*1e3
let pd_mw = ed/400n*1e3
let active_mw = pa_mw + pd_mw
echo "vdda_mw = $&pa_mw"
echo "vddd_mw = $&pd_mw"
echo "active_mw = $&active_mw"
.endc
.end
