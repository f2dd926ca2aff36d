HOPRA whole stage: gain of two over alternating levels and a power-down cycle
.include $ROOT/benches/hopra_tb.inc
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/hopra.spice
.options num_threads=1

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* CLOCKS, PHI1 RISES AT 11 NS + K 100 NS
* TCLK is held low: test mode is idle and the clock is blocked at its first stage.
VPHI1 phi1 0 PULSE(0 {vdd} 11n 0.2n 0.2n 48.3n 100n)
VPHI2 phi2 0 PULSE(0 {vdd} 61n 0.2n 0.2n 48.3n 100n)
VTCLK tclk 0 0

* PD FROM THE DC STATE UNTIL 5 NS, THEN HIGH FROM 862 TO 1005 NS
* Both releases fall while PHI1 is low, so PRE ends with the next PHI1 and the
* stage is awake as early as clkgen allows.
VPD pd 0 PWL(0 {vddd} 5n {vddd} 5.2n 0 862n 0 862.2n {vddd} 1005n {vddd} 1005.2n 0)
VTEN ten 0 0
VPDSEQ pdseq 0 0
VSWAP swap 0 0

* INPUT, CM 0.6 V
* Sample k is taken in the PHI1 at k 100 ns + 11 ns from the level set at
* (k - 1) 100 ns + 85 ns: 0, +0.1, -0.15, +0.2, -0.25, +0.25, -0.25, +0.05,
* -0.1 (cut by PD), then +0.1, -0.2, +0.15, -0.1 after the release.
VINP inp 0 PWL(0 0.6 85n 0.6 85.2n 0.65 185n 0.65 185.2n 0.525 285n 0.525 285.2n 0.7
+ 385n 0.7 385.2n 0.475 485n 0.475 485.2n 0.725 585n 0.725 585.2n 0.475 685n 0.475 685.2n 0.625
+ 785n 0.625 785.2n 0.55 985n 0.55 985.2n 0.65 1085n 0.65 1085.2n 0.5 1185n 0.5 1185.2n 0.675
+ 1285n 0.675 1285.2n 0.55)
VINN inn 0 PWL(0 0.6 85n 0.6 85.2n 0.55 185n 0.55 185.2n 0.675 285n 0.675 285.2n 0.5
+ 385n 0.5 385.2n 0.725 485n 0.725 485.2n 0.475 585n 0.475 585.2n 0.725 685n 0.725 685.2n 0.575
+ 785n 0.575 785.2n 0.65 985n 0.65 985.2n 0.55 1085n 0.55 1085.2n 0.7 1185n 0.7 1185.2n 0.525
+ 1285n 0.525 1285.2n 0.65)

XTB inp inn phi1 phi2 pd ten tclk pdseq swap voutp voutn cmp p1s vdda vddd hopra_tb
.save inp inn voutp voutn vdda xtb.vcmo xtb.x1.p2h

.control
* Steps up to 1 ns: ngspice otherwise caps every step at the 0.1 ns print step, also in held phases.
tran 0.1n 1460n 0 1n
let vind = v(inp) - v(inn)
let voutd = v(voutp) - v(voutn)
let vhalf = 0.5*v(vdda)[0]

* COUNTED SAMPLES
* Samples whose PHI2 ends within 250 ns of a release (the wake row's limit) are
* left out: 0 and 1 after the release at 5 ns, 10 and 11 after the one at 1005 ns.
compose samples values 2 3 4 5 6 7 12 13
let nsample = length(samples)
let vins = vector(nsample)
let vouts = vector(nsample)
let err_max = 0
let cm_max = 0
let hold_max = 0
let open_max = 0
let valid_max = 0
let failed = 0
let i = 0
while i < nsample
  let k = samples[i]
  let t_in = k*100e-9 + 59.4e-9
  let t_out = k*100e-9 + 109.4e-9
  let t_hold = (k + 1)*100e-9 + 59.4e-9
  let t_late = k*100e-9 + 105e-9
  let vin = 1e9
  let vout = 1e9
  let vop = 1e9
  let von = 1e9
  let vcm_ref = 1e9
  let vheld = 1e9
  let t_open = 1e9
  let heldp = 1e9
  let heldn = 1e9
  meas tran vin find vind at=$&t_in
  meas tran vout find voutd at=$&t_out
  meas tran vop find v(voutp) at=$&t_out
  meas tran von find v(voutn) at=$&t_out
  meas tran vcm_ref find v(xtb.vcmo) at=$&t_out
  meas tran vheld find voutd at=$&t_hold
  meas tran heldp find v(voutp) at=$&t_hold
  meas tran heldn find v(voutn) at=$&t_hold
  meas tran t_open when v(xtb.x1.p2h)=$&vhalf fall=1 td=$&t_late
  if vin > 1e8 | vout > 1e8 | vop > 1e8 | von > 1e8 | vcm_ref > 1e8 | vheld > 1e8
    let failed = 1
  end
  if t_open > 1e8 | heldp > 1e8 | heldn > 1e8
    let failed = 1
  end
  let err = abs(vout - 2*vin)*1e3
  let cm = abs((vop + von)/2 - vcm_ref)*1e3
  let hold = abs(vheld - vout)*1e3

  * OPENING TRANSIENT OF S7
  * Each pin's largest distance from its held value (end of the next PHI1) after
  * P2H falls, and the last time it leaves a 1 mV band around that value. The
  * distance is zero at the end, so where it once exceeds 1 mV a last crossing exists.
  let devp = abs(v(voutp) - heldp) - 1e-3
  let devn = abs(v(voutn) - heldn) - 1e-3
  let exc_p = 1e9
  let exc_n = 1e9
  meas tran exc_p max devp from=$&t_open to=$&t_hold
  meas tran exc_n max devn from=$&t_open to=$&t_hold
  if exc_p > 1e8 | exc_n > 1e8
    let failed = 1
  end
  let exc = exc_p
  if exc_n > exc
    let exc = exc_n
  end
  let exc = (exc + 1e-3)*1e3
  let t_last = t_open
  let t_band = -1
  if exc_p > 0
    meas tran t_band when devp=0 cross=last from=$&t_open to=$&t_hold
    if t_band > t_last
      let t_last = t_band
    end
  end
  let t_band = -1
  if exc_n > 0
    meas tran t_band when devn=0 cross=last from=$&t_open to=$&t_hold
    if t_band > t_last
      let t_last = t_band
    end
  end
  let valid = (t_last - t_open)*1e9

  let vins[i] = vin
  let vouts[i] = vout
  let vin_mv = vin*1e3
  let vout_mv = vout*1e3
  echo "sample $&k: vin $&vin_mv mV, vout $&vout_mv mV, error $&err mV, cm error $&cm mV, held change $&hold mV, opening $&exc mV, within 1 mV after $&valid ns"
  if err > err_max
    let err_max = err
  end
  if cm > cm_max
    let cm_max = cm
  end
  if hold > hold_max
    let hold_max = hold
  end
  if exc > open_max
    let open_max = exc
  end
  if valid > valid_max
    let valid_max = valid
  end
  let i = i + 1
end

* CLOSED-LOOP GAIN AND LINEARITY
* Least-squares line through the counted samples; INL is the largest distance of a
* sample's output from it.
let sx = nsample*mean(vins)
let sy = nsample*mean(vouts)
let sxx = nsample*mean(vins*vins)
let sxy = nsample*mean(vins*vouts)
let gain = (nsample*sxy - sx*sy)/(nsample*sxx - sx*sx)
let intercept = (sy - gain*sx)/nsample
let inl_mv = 1e3*vecmax(abs(vouts - intercept - gain*vins))

if failed > 0
  echo "stage: a measure failed, no figure printed"
else
  echo "gain = $&gain"
  echo "inl_mv = $&inl_mv"
  echo "max_err_mv = $&err_max"
  echo "cm_err_mv = $&cm_max"
  echo "hold_err_mv = $&hold_max"
  echo "open_exc_mv = $&open_max"
  echo "open_valid_ns = $&valid_max"
end

* Waveforms for the demo plot (docs/plot_stage.py), into the run's own folder
set wr_singlescale
wrdata stage_wave.txt vind voutd
.endc
.end
