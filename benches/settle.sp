HOPRA settling of a -0.5 to +0.5 V step at the pins
.include $ROOT/benches/hopra_tb.inc
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/hopra.spice
.options num_threads=1

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* CLOCKS
* Normal phases up to the PHI2 that starts at 551 ns, which is held: its value 148 ns
* later is the settled value of the same step. The model bench reads it there too,
* and at tt that moved the settle time by 0.005 ns against a value read 499 ns later.
VPHI1 phi1 0 PWL(0 0 1n 0 1.2n {vdd} 49.5n {vdd} 49.7n 0 101n 0 101.2n {vdd} 149.5n {vdd} 149.7n 0
+ 201n 0 201.2n {vdd} 249.5n {vdd} 249.7n 0 301n 0 301.2n {vdd} 349.5n {vdd} 349.7n 0
+ 401n 0 401.2n {vdd} 449.5n {vdd} 449.7n 0 501n 0 501.2n {vdd} 549.5n {vdd} 549.7n 0)
VPHI2 phi2 0 PWL(0 0 51n 0 51.2n {vdd} 99.5n {vdd} 99.7n 0 151n 0 151.2n {vdd} 199.5n {vdd} 199.7n 0
+ 251n 0 251.2n {vdd} 299.5n {vdd} 299.7n 0 351n 0 351.2n {vdd} 399.5n {vdd} 399.7n 0
+ 451n 0 451.2n {vdd} 499.5n {vdd} 499.7n 0 551n 0 551.2n {vdd})
VTCLK tclk 0 0

* PD FROM THE DC STATE, RELEASED MID-PHI2
VPD pd 0 PWL(0 {vddd} 175n {vddd} 175.2n 0)
VTEN ten 0 0
VPDSEQ pdseq 0 0
VSWAP swap 0 0

* INPUT -0.25 V, THEN +0.25 V FOR THE PHI1 AT 501 NS
* Samples at 299, 399 and 499 ns leave the pins at -0.5 V before the step.
VINP inp 0 PWL(0 0.475 475n 0.475 475.2n 0.725)
VINN inn 0 PWL(0 0.725 475n 0.725 475.2n 0.475)

XTB inp inn phi1 phi2 pd ten tclk pdseq swap voutp voutn cmp p1s vdda vddd hopra_tb
.save voutp voutn xtb.phi2 vdda

.control
tran 0.05n 705n
let vd = v(voutp) - v(voutn)
let cm = (v(voutp) + v(voutn))/2
let failed = 0

* STEP START AND SETTLED VALUE
let vsup = 1e9
let t0 = -1
let vstart = 1e9
let vfinal = 1e9
let cmfinal = 1e9
meas tran vsup find v(vdda) at=500n
let half = vsup/2
meas tran t0 when v(xtb.phi2)=$&half rise=6
meas tran vstart find vd at=550n
meas tran vfinal find vd at=700n
meas tran cmfinal find cm at=700n
if vsup > 1e8 | t0 < 0 | vstart > 1e8 | vfinal > 1e8 | cmfinal > 1e8
  let failed = 1
end
let step_v = vfinal - vstart

* LAST EXIT FROM 0.1 % OF THE SETTLED VALUE
* The distance from the band ends negative at the settled value, so the last
* crossing of zero always exists.
let band = 1e-3*abs(vfinal)
let outside = abs(vd - vfinal) - band
let t_last = -1
meas tran t_last when outside=0 cross=last from=$&t0 to=700n
if t_last < 0
  let failed = 1
end
let settle_ns = (t_last - t0)*1e9

* OUTPUT CM DURING THE STEP
let cmmin = 1e9
let cmmax = -1e9
let t_end = t0 + 100e-9
meas tran cmmin min cm from=$&t0 to=$&t_end
meas tran cmmax max cm from=$&t0 to=$&t_end
if cmmin > 1e8 | cmmax < -1e8
  let failed = 1
end
let cm_dip_mv = (cmfinal - cmmin)*1e3
if (cmmax - cmfinal)*1e3 > cm_dip_mv
  let cm_dip_mv = (cmmax - cmfinal)*1e3
end
let cm_outside = abs(cm - cmfinal) - 5e-3
let cm_worst = 1e9
meas tran cm_worst max cm_outside from=$&t0 to=700n
if cm_worst > 1e8
  let failed = 1
end
let tc_last = t0
if cm_worst > 0
  meas tran tc_last when cm_outside=0 cross=last from=$&t0 to=700n
end
let cm_rec_ns = (tc_last - t0)*1e9

if failed > 0
  echo "settle: a measure failed, no figure printed"
else
  let vfinal_v = vfinal
  echo "settled value $&vfinal_v V, output CM $&cmfinal V"
  echo "step_v = $&step_v"
  echo "settle_ns = $&settle_ns"
  echo "cm_dip_mv = $&cm_dip_mv"
  echo "cm_rec_ns = $&cm_rec_ns"
end

* Waveform for the datasheet plot (docs/plot_datasheet.py), into the run's own folder
set wr_singlescale
wrdata settle_wave.txt vd cm
.endc
.end
