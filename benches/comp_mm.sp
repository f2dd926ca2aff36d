HOPRA test comparator: threshold under mismatch at output common mode 0.57 V
.options num_threads=1 method=gear reltol=1e-4
.param v0=0.451 dv=6.5m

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
* P1 is high at t = 0, so every plate is driven at the operating point (comp_th).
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
VCMO_S vcmo_b 0 0.57
VTEST_S vtest_b 0 0.8075
RCMO vcmo_b vcmo 200
RTEST vtest_b vtest 200
CCMO vcmo 0 100p
CTEST vtest 0 100p

* OUTPUT PINS: A RAMP OF DV BETWEEN DECISIONS, 200 OHM INTO 1 PF
* CKC rises at 0.5 ns + j 5 ns, and the StrongARM decides on each edge of P2 once
* its plates have settled; decision j (12 to 19) sees v0 + (j - 12) dv. The pins
* move 1.3 mV/ns at most, against a 0.2 ns time constant, so each decision sees a
* settled level. The first decision of P2 (55.5 ns) follows a whole PHI1 of reset,
* and in one seed it fired 0.5 mV below a level that a later decision had read low,
* so the ramp keeps it 10 mV below and every level is read by a later decision.
BVD vd 0 V = {v0} + {dv}*(time - 60.5n)/5n - 10m*(time < 58n)
BVP vp_s 0 V = 0.57 + 0.5*v(vd)
BVN vn_s 0 V = 0.57 - 0.5*v(vd)
RSP vp_s voutp 200
RSN vn_s voutn 200
CLP voutp 0 1p
CLN voutn 0 1p

XCMP voutp voutn vtest vcmo p1 p1b p2 p2b ckc ckcb pdi cmp vdda vddd 0 hopra_comp
CCMP cmp 0 10f

.save v(cmp) v(vddd)

.control
* COARSE RAMP
* 6.5 mV a decision from 451 mV (decision 12, 60.5 ns) to 496.5 mV (decision 19),
* the nominal threshold -24 to +21.5 mV. Steps of at most 50 ps, as in comp_th.
alterparam v0 = 0.451
alterparam dv = 6.5e-3
reset
tran 0.5n 100n 0 50p
let vhalf = 0.5*v(vddd)[0]
let tc = -1
meas tran tc WHEN v(cmp)=$&vhalf RISE=1 TD=52n
if tc < 0
  echo "comp_mm: no decision in the coarse ramp"
  quit 1
end
let mc = floor((tc - 60.5e-9)/5e-9)
if mc < 1
  echo "comp_mm: decided high on the first coarse level, threshold below the range"
  quit 1
end

* FINE RAMP
* 1.2 mV a decision from 1.5 mV below the last low coarse level
let v0f = 0.451 + 6.5e-3*(mc - 1) - 1.5e-3
set v0fs = "$&v0f"
alterparam v0 = $v0fs
alterparam dv = 1.2e-3
reset
tran 0.5n 100n 0 50p
let vhalf = 0.5*v(vddd)[0]
let tf = -1
meas tran tf WHEN v(cmp)=$&vhalf RISE=1 TD=52n
if tf < 0
  echo "comp_mm: no decision in the fine ramp"
  quit 1
end
let mf = floor((tf - 60.5e-9)/5e-9)
if mf < 1
  echo "comp_mm: fine ramp decided high on its first level"
  quit 1
end
let thr = $v0fs + 1.2e-3*(mf - 0.5)
let thr_mv = thr*1e3
let thr_dev_mv = (thr - 0.475)*1e3
echo "thr_mv = $&thr_mv"
echo "thr_dev_mv = $&thr_dev_mv"
.endc
.end
