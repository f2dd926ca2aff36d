HOPRA test comparator: threshold against 2 (VTEST - VCMO) at three output common modes
.options num_threads=1 method=gear reltol=1e-4
.param cm=0.57 v0=0.445 dv=2m

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VDRA vdra 0 {vdd}

* BENCH DRIVERS, INVERTER PAIRS FROM 200 PS EDGES
.subckt bench_drv in out vdr
XP1 mid in vdr vdr sg13_lv_pmos w=2u l=0.13u ng=1
XN1 mid in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XP2 out mid vdr vdr sg13_lv_pmos w=4u l=0.13u ng=2
XN2 out mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
.ends

* PHASES AS CLKGEN MAKES THEM: P1 1-49.5 NS, P2 51-99.5 NS; 200 MHZ TEST CLOCK
* P1 is already high at t = 0 (the first PHI1 begins before the bench does): with P1
* and P2 both low the comparator's plates float, held only by leakage, and at ss_cold
* the operating point found no solution (comp_th, ss_cold: op failed, timestep too small).
VP1 sp1 0 PULSE({vdd} 0 49.5n 0.2n 0.2n 51.3n 100n)
VP1B sp1b 0 PULSE(0 {vdd} 49.5n 0.2n 0.2n 51.3n 100n)
VP2 sp2 0 PULSE(0 {vdd} 51n 0.2n 0.2n 48.3n 100n)
VP2B sp2b 0 PULSE({vdd} 0 51n 0.2n 0.2n 48.3n 100n)
VCK sck 0 PULSE(0 {vdd} 0.3n 0.2n 0.2n 2.3n 5n)
VCKB sckb 0 PULSE({vdd} 0 0.3n 0.2n 0.2n 2.3n 5n)
VPD spd 0 PWL(0 {vdd} 40n {vdd} 40.2n 0)
XD1 sp1 p1 vdra bench_drv
XD2 sp1b p1b vdra bench_drv
XD3 sp2 p2 vdra bench_drv
XD4 sp2b p2b vdra bench_drv
XD5 sck ckc vdra bench_drv
XD6 sckb ckcb vdra bench_drv
XD7 spd pdi vdra bench_drv

* REFERENCES THROUGH 200 OHM WITH DECOUPLING
* The switched capacitors draw about 0.3 uA from each reference; through 200 ohm that
* moves 2 (VTEST - VCMO) by under 0.1 mV, and the staircase sees no drift.
VCMO_S vcmo_b 0 0.57
VTEST_S vtest_b 0 0.8075
RCMO vcmo_b vcmo 200
RTEST vtest_b vtest 200
CCMO vcmo 0 100p
CTEST vtest 0 100p

* OUTPUT PINS: A STAIRCASE OF DV A PERIOD, STEPPED 5-10 NS INTO P1 (PERIOD K HOLDS
* V0 + (K + 1) DV FROM 10 NS ON), 200 OHM INTO 1 PF
BVD vd 0 V = {v0} + {dv}*(floor(time/100n) + min(1, max(0, (time - 100n*floor(time/100n) - 5n)/5n)))
BVP vp_s 0 V = {cm} + 0.5*v(vd)
BVN vn_s 0 V = {cm} - 0.5*v(vd)
RSP vp_s voutp 200
RSN vn_s voutn 200
CLP voutp 0 1p
CLN voutn 0 1p

XCMP voutp voutn vtest vcmo p1 p1b p2 p2b ckc ckcb pdi cmp vdda vddd 0 hopra_comp
CCMP cmp 0 10f

.save v(cmp) v(vd) v(voutp) v(voutn) v(vddd)

.control
* scalars live in shell variables: each tran opens a new plot
* Steps up to 0.2 ns: at ss_hot the thresholds read the same as with 50 ps, in seven
* eighths of the time (commit be48bb3, schematic).
* Steps of at most 50 ps: near balance the StrongARM regenerates with a time constant
* of about 25 ps (ff_hot); gear let its step grow to 60 ps inside such a decision and
* Newton then failed (comp_th ff_hot: timestep too small at 556 ns; the reported node
* xd1.mid only names where the solver stopped). 50 ps costs about 1.6x in run time.
set thr_err = 0
set thr_max = 0
set thr_min = 1
set thr_570 = 0
foreach cmk 0.57 0.545 0.595
  alterparam cm = $cmk
  * coarse: 4 mV a period from 459 mV
  alterparam v0 = 0.455
  alterparam dv = 4e-3
  reset
  tran 0.5n 1200n 0 0.2n
  let vhalf = 0.5*v(vddd)[0]
  let tc = -1
  meas tran tc WHEN v(cmp)=$&vhalf RISE=1 TD=60n
  if tc < 0
    echo "comp_th: no decision in the coarse staircase"
    quit 1
  end
  let nc = floor(tc/100e-9)
  if nc < 1
    echo "comp_th: decision on the first coarse step, threshold below the staircase"
    quit 1
  end
  * fine: 0.5 mV a period from 1 mV below the last low step
  let v0f = 0.455 + 4e-3*nc - 1e-3
  set v0fs = "$&v0f"
  alterparam v0 = $v0fs
  alterparam dv = 0.5e-3
  reset
  tran 0.5n 1200n 0 0.2n
  let vhalf = 0.5*v(vddd)[0]
  let tf = -1
  meas tran tf WHEN v(cmp)=$&vhalf RISE=1 TD=60n
  if tf < 0
    echo "comp_th: no decision in the fine staircase"
    quit 1
  end
  let nf = floor(tf/100e-9)
  let thr_k = $v0fs + 0.5e-3*(nf + 0.5)
  let err_k = abs(thr_k - 0.475)
  let err_old = $thr_err
  let max_old = $thr_max
  let min_old = $thr_min
  if err_k > err_old
    set thr_err = "$&err_k"
  end
  if thr_k > max_old
    set thr_max = "$&thr_k"
  end
  if thr_k < min_old
    set thr_min = "$&thr_k"
  end
  if $cmk = 0.57
    set thr_570 = "$&thr_k"
  end
  let thr_mv = thr_k*1e3
  echo "threshold at output cm $cmk V: $&thr_mv mV"
end
let thr_err_mv = $thr_err*1e3
let thr_cm_spread_mv = ($thr_max - $thr_min)*1e3
let thr_570_mv = $thr_570*1e3
echo "thr_570_mv = $&thr_570_mv"
echo "thr_cm_spread_mv = $&thr_cm_spread_mv"
echo "thr_err_mv = $&thr_err_mv"
.endc
.end
