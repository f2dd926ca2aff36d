HOPRA whole stage: gain of two over alternating levels and a power-down cycle
.include $ROOT/benches/hopra_tb.inc
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/hopra.spice
.options num_threads=1

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* CLOCKS, PHI1 RISES AT 1 NS + K 100 NS
* TCLK is held low: test mode is idle and the clock is blocked at its first stage.
VPHI1 phi1 0 PULSE(0 {vdd} 1n 0.2n 0.2n 48.3n 100n)
VPHI2 phi2 0 PULSE(0 {vdd} 51n 0.2n 0.2n 48.3n 100n)
VTCLK tclk 0 0

* PD FROM THE DC STATE UNTIL MID-PHI2, THEN A 1.04 US CYCLE RELEASED JUST AFTER PHI1 RISES
VPD pd 0 PWL(0 {vddd} 175n {vddd} 175.2n 0 1260n 0 1260.2n {vddd} 2301.5n {vddd} 2301.7n 0)
VTEN ten 0 0
VPDSEQ pdseq 0 0
VSWAP swap 0 0

* INPUT, CM 0.6 V
* Each level is set in the PHI2 before the PHI1 that samples it: sample k sees
* the level set at (k - 1) 100 ns + 75 ns.
VINP inp 0 PWL(0 0.6 175n 0.6 175.2n 0.55 275n 0.55 275.2n 0.65 375n 0.65 375.2n 0.525
+ 475n 0.525 475.2n 0.7 575n 0.7 575.2n 0.475 675n 0.475 675.2n 0.725 775n 0.725 775.2n 0.475
+ 875n 0.475 875.2n 0.625 975n 0.625 975.2n 0.55 1075n 0.55 1075.2n 0.675 1175n 0.675 1175.2n 0.5
+ 2375n 0.5 2375.2n 0.7 2475n 0.7 2475.2n 0.5 2575n 0.5 2575.2n 0.725 2675n 0.725 2675.2n 0.475
+ 2775n 0.475 2775.2n 0.65 2875n 0.65 2875.2n 0.575)
VINN inn 0 PWL(0 0.6 175n 0.6 175.2n 0.65 275n 0.65 275.2n 0.55 375n 0.55 375.2n 0.675
+ 475n 0.675 475.2n 0.5 575n 0.5 575.2n 0.725 675n 0.725 675.2n 0.475 775n 0.475 775.2n 0.725
+ 875n 0.725 875.2n 0.575 975n 0.575 975.2n 0.65 1075n 0.65 1075.2n 0.525 1175n 0.525 1175.2n 0.7
+ 2375n 0.7 2375.2n 0.5 2475n 0.5 2475.2n 0.7 2575n 0.7 2575.2n 0.475 2675n 0.475 2675.2n 0.725
+ 2775n 0.725 2775.2n 0.55 2875n 0.55 2875.2n 0.625)

XTB inp inn phi1 phi2 pd ten tclk pdseq swap voutp voutn cmp p1s vdda vddd hopra_tb
.save inp inn voutp voutn xtb.vcmo

.control
tran 0.1n 3050n
let vind = v(inp) - v(inn)
let voutd = v(voutp) - v(voutn)

* COUNTED SAMPLES
* Samples inside the first 300 ns after each PD release are left out (wake-up):
* release at 175 ns drops samples 2 and 3, release at 2301.5 ns drops 24 and 25.
* Sample 12 is cut short by PD.
compose samples values 4 5 6 7 8 9 10 11 26 27 28 29
let nsample = length(samples)
let err_max = 0
let cm_max = 0
let hold_max = 0
let failed = 0
let i = 0
while i < nsample
  let k = samples[i]
  let t_in = k*100e-9 + 49.4e-9
  let t_out = k*100e-9 + 99.4e-9
  let t_hold = (k + 1)*100e-9 + 49.4e-9
  let vin = 1e9
  let vout = 1e9
  let vop = 1e9
  let von = 1e9
  let vcm_ref = 1e9
  let vheld = 1e9
  meas tran vin find vind at=$&t_in
  meas tran vout find voutd at=$&t_out
  meas tran vop find v(voutp) at=$&t_out
  meas tran von find v(voutn) at=$&t_out
  meas tran vcm_ref find v(xtb.vcmo) at=$&t_out
  meas tran vheld find voutd at=$&t_hold
  if vin > 1e8 | vout > 1e8 | vop > 1e8 | von > 1e8 | vcm_ref > 1e8 | vheld > 1e8
    let failed = 1
  end
  let err = abs(vout - 2*vin)*1e3
  let cm = abs((vop + von)/2 - vcm_ref)*1e3
  let hold = abs(vheld - vout)*1e3
  let vin_mv = vin*1e3
  let vout_mv = vout*1e3
  echo "sample $&k: vin $&vin_mv mV, vout $&vout_mv mV, error $&err mV, cm error $&cm mV, held change $&hold mV"
  if err > err_max
    let err_max = err
  end
  if cm > cm_max
    let cm_max = cm
  end
  if hold > hold_max
    let hold_max = hold
  end
  let i = i + 1
end

if failed > 0
  echo "stage: a measure failed, no figure printed"
else
  echo "max_err_mv = $&err_max"
  echo "cm_err_mv = $&cm_max"
  echo "hold_err_mv = $&hold_max"
end

* Waveforms for the demo plot (docs/plot_stage.py), into the run's own folder
set wr_singlescale
wrdata stage_wave.txt vind voutd
.endc
.end
