HOPRA test comparator: decision during a settling output, 200 MHz test clock, PD reset
.options num_threads=1 method=gear reltol=1e-4
.param rsrc=200 cpin=1p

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
VPD spd 0 PWL(0 {vdd} 40n {vdd} 40.2n 0 400n 0 400.2n {vdd})
XD1 sp1 p1 vdra bench_drv
XD2 sp1b p1b vdra bench_drv
XD3 sp2 p2 vdra bench_drv
XD4 sp2b p2b vdra bench_drv
XD5 sck ckc vdra bench_drv
XD6 sckb ckcb vdra bench_drv
XD7 spd pdi vdra bench_drv

* REFERENCES THROUGH 2 KOHM WITH DECOUPLING
VCMO_S vcmo_b 0 0.57
VTEST_S vtest_b 0 0.8075
RCMO vcmo_b vcmo 2k
RTEST vtest_b vtest 2k
CCMO vcmo 0 100p
CTEST vtest 0 100p

* OUTPUT PINS: -0.5 V HELD, THEN A +0.5 V STEP SETTLING WITH 8 NS IN THE PHI2 FROM 151 NS
* 200 ohm into 1 pF for the decisions. The kick run holds -0.5 V through 1 kohm into
* 2 pF, the amplifier as it drives OP/ON in PHI2: closed-loop output resistance
* 1/(beta Gm), about 1/(0.28 x 3.5 mS), into the effective load of 1.8-2 pF.
BVD vd 0 V = -0.5 + (time > 151n)*(1 - exp(-(min(time, 199.5n) - 151n)/8n))
BVP vp_s 0 V = 0.57 + 0.5*v(vd)
BVN vn_s 0 V = 0.57 - 0.5*v(vd)
RSP vp_s voutp {rsrc}
RSN vn_s voutn {rsrc}
CLP voutp 0 {cpin}
CLN voutn 0 {cpin}

XCMP voutp voutn vtest vcmo p1 p1b p2 p2b ckc ckcb pdi cmp vdda vddd 0 hopra_comp
CCMP cmp 0 10f

.save v(cmp) v(voutp) v(voutn) v(vddd) v(vtest) v(vcmo) i(VDDA) i(VDDD)

.control
tran 0.2n 450n
let vhalf = 0.5*v(vddd)[0]
let thr = 2*(v(vtest)[0] - v(vcmo)[0])
let tcross = -1
let tcmp = -1
let vdiff = v(voutp) - v(voutn)
meas tran tcross WHEN vdiff=$&thr RISE=1
meas tran tcmp WHEN v(cmp)=$&vhalf RISE=1
if tcross < 0
  echo "comp_run: the output never crossed the threshold"
  quit 1
end
if tcmp < 0
  echo "comp_run: CMP never rose"
  quit 1
end
let cmp_delay_ns = (tcmp - tcross)*1e9
let cmp_delay_cycles = cmp_delay_ns/5
meas tran cmp_before MAX v(cmp) from=60n to=175n
meas tran cmp_held MIN v(cmp) from=200n to=395n
meas tran cmp_pd MAX v(cmp) from=405n to=450n
echo "cmp_low_before_v = $&cmp_before"
echo "cmp_held_v = $&cmp_held"
echo "cmp_after_pdi_v = $&cmp_pd"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "cmp_delay_cycles = $&cmp_delay_cycles"
* active supply currents of the comparator while it compares (one PHI2)
meas tran qc INTEG i(VDDA) from=151n to=199n
meas tran qcd INTEG i(VDDD) from=151n to=199n
let comp_iact_ua = -qc/48e-9*1e6
let comp_iact_vddd_ua = -qcd/48e-9*1e6
echo "comp_iact_ua = $&comp_iact_ua"
echo "comp_iact_vddd_ua = $&comp_iact_vddd_ua"

* KICK ON THE DRIVEN PINS
* Peak-to-peak differential over the first PHI2 once its plate step has settled
* (about 5 tau after P2 at 51 ns), with a decision every 5 ns from 60.5 ns.
alterparam rsrc = 1k
alterparam cpin = 2p
reset
tran 0.05n 100n 0 50p
let vdk = v(voutp) - v(voutn)
meas tran kmax MAX vdk from=62n to=99n
meas tran kmin MIN vdk from=62n to=99n
let kick_mv = (kmax - kmin)*1e3
echo "kick_mv = $&kick_mv"
.endc
.end
