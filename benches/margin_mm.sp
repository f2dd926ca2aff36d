HOPRA whole circuit under mismatch: output offset and the comparator's decision at full scale
.include $ROOT/benches/hopra_tb.inc
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/hopra.spice
.options num_threads=1

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* CLOCKS, PHI1 RISES AT 11 NS + K 100 NS
* The 200 MHz test clock starts 24 ns into the full-scale PHI2, so the comparator
* decides five times on a settled output, and the zero-input PHI2 needs no decision.
* Started in the PHI1 before, it read the same figures on two seeds at tt at half as
* much again of CPU time (core and scnet extracted, commit 821039a).
VPHI1 phi1 0 PULSE(0 {vdd} 11n 0.2n 0.2n 48.3n 100n)
VPHI2 phi2 0 PULSE(0 {vdd} 61n 0.2n 0.2n 48.3n 100n)
VTCLK tclk 0 PULSE(0 {vddd} 185.3n 0.2n 0.2n 2.3n 5n)

* PD FROM THE DC STATE, RELEASED WHILE PHI1 IS LOW
* PRE then ends with the PHI1 at 11-59.5 ns, and the first PHI2 amplifies.
* TEST_EN is high, so PD_SEQ, not PD, releases the stage: both fall together.
VPD pd 0 PWL(0 {vddd} 5n {vddd} 5.2n 0)
VTEN ten 0 {vddd}
VPDSEQ pdseq 0 PWL(0 {vddd} 5n {vddd} 5.2n 0)
VSWAP swap 0 0

* INPUT, CM 0.6 V: ZERO FOR SAMPLE 0, +0.25 V FOR SAMPLE 1 (SET AT 85 NS)
VINP inp 0 PWL(0 0.6 85n 0.6 85.2n 0.725)
VINN inn 0 PWL(0 0.6 85n 0.6 85.2n 0.475)

XTB inp inn phi1 phi2 pd ten tclk pdseq swap voutp voutn cmp p1s vdda vddd hopra_tb
.save voutp voutn cmp vddd

.control
* Steps up to 1 ns: ngspice otherwise caps every step at the 0.1 ns print step, also in held phases.
tran 0.1n 210n 0 1n
let voutd = v(voutp) - v(voutn)
let vhalf = 0.5*v(vddd)[0]
let vzero = 1e9
let vfull = 1e9
let cmp_zero = 1e9
let cmp_full = 1e9
meas tran vzero find voutd at=109.4n
meas tran vfull find voutd at=209.4n
meas tran cmp_zero find v(cmp) at=109.4n
meas tran cmp_full find v(cmp) at=209.4n
if vzero > 1e8 | vfull > 1e8 | cmp_zero > 1e8 | cmp_full > 1e8
  echo "margin_mm: a measure failed, no figure printed"
  quit 1
end

* The precheck passes only if CMP is still low after the zero-input sample and is
* high by the end of the full-scale amplification phase.
let fires = 0
if cmp_zero < vhalf & cmp_full > vhalf
  let fires = 1
end
let vos_out_mv = vzero*1e3
let vfull_mv = vfull*1e3

* STAGE GAIN
* From the zero and +0.25 V samples, so the output offset drops out.
let gain_mm = (vfull - vzero)/0.25
echo "vfull_mv = $&vfull_mv"
echo "gain_mm = $&gain_mm"
echo "vos_out_mv = $&vos_out_mv"
echo "fires = $&fires"
.endc
.end
