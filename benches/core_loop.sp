HOPRA core alone: differential loop gain at the stage's feedback factor and output load
.include $ROOT/circuits/bias.spice
.options num_threads=1 method=gear reltol=1e-5 vntol=1e-8 rshunt=1e12

VDDA vdda 0 {vdd}
VDRA vdra 0 {vdd}

* PHASE DRIVERS, INVERTER PAIRS FROM 200 PS EDGES
.subckt bdrv a y vdd
XN1 m a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XP1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XN2 y m 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XP2 y m vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends

* PHASES
* As clkgen makes them after a release at 20 ns: PRE and the sampling phase until
* the end of the first complete PHI1 (149.5 ns), then one amplification phase held
* to the end.
VPDI spdi 0 PWL(0 {vdd} 20n {vdd} 20.2n 0)
VPDIB spdib 0 PWL(0 0 20n 0 20.2n {vdd})
VPRE spre 0 PWL(0 {vdd} 149.5n {vdd} 149.7n 0)
VPREB spreb 0 PWL(0 0 149.5n 0 149.7n {vdd})
VP2 sp2 0 PWL(0 0 151n 0 151.2n {vdd})
VP2B sp2b 0 PWL(0 {vdd} 151n {vdd} 151.2n 0)
VP2H sp2h 0 PWL(0 {vdd} 149.5n {vdd} 149.7n 0 151n 0 151.2n {vdd})
VP2HB sp2hb 0 PWL(0 0 149.5n 0 149.7n {vdd} 151n {vdd} 151.2n 0)
XDPDI spdi pdi vdra bdrv
XDPDIB spdib pdib vdra bdrv
XDPRE spre pre vdra bdrv
XDPREB spreb preb vdra bdrv
XDP1 spre p1 vdra bdrv
XDP1B spreb p1b vdra bdrv
XDP2 sp2 p2 vdra bdrv
XDP2B sp2b p2b vdra bdrv
XDP2H sp2h p2h vdra bdrv
XDP2HB sp2hb p2hb vdra bdrv

* REFERENCES THROUGH 200 OHM, IREF FROM ITS OWN RAIL
VCMI_S vcmi_b 0 0.35
VCMO_S vcmo_b 0 0.57
VTEST_S vtest_b 0 0.8075
RCMI vcmi_b vcmi 200
RCMO vcmo_b vcmo 200
RTEST vtest_b vtest 200
CCMI vcmi 0 100p
CCMO vcmo 0 100p
CTEST vtest 0 100p
VIREF_S viref_b 0 1.5
IREF_S viref_b iref 10u

XBIAS iref vbpt vcn vcp vbpref pdi pdib vdda 0 hopra_bias
XCORE xp xn op on vcmo vbpt vcn vcp vbpref p1 p1b p2 p2b pre preb pdi vdda 0 hopra_core

* FEEDBACK NETWORK, THE STAGE'S CAPACITORS AND ITS S1 AND S3
* Cs 1 pF and Cf 0.5 pF per side in units of 0.25 pF. As in the stage, S1 sets the Cs
* bottom plates to the source's common mode while P1 is high, and in the
* amplification phase they float, joined by S3.
VCB_S cb_s 0 0.6
RCBP cb_s sap 1k
RCBN cb_s san 1k
XS1NP sap p1 cbp 0 sg13_lv_nmos w=12u l=0.5u ng=2
XS1PP sap p1b cbp vdda sg13_lv_pmos w=24u l=0.2u ng=4
XS1NN san p1 cbn 0 sg13_lv_nmos w=12u l=0.5u ng=2
XS1PN san p1b cbn vdda sg13_lv_pmos w=24u l=0.2u ng=4
XS3N cbp p2 cbn 0 sg13_lv_nmos w=12u l=0.5u ng=2
XS3P cbp p2b cbn vdda sg13_lv_pmos w=24u l=0.2u ng=4
XCS1P xp cbp cap_cmim w=12.9u l=12.9u
XCS2P xp cbp cap_cmim w=12.9u l=12.9u
XCS3P xp cbp cap_cmim w=12.9u l=12.9u
XCS4P xp cbp cap_cmim w=12.9u l=12.9u
XCS1N xn cbn cap_cmim w=12.9u l=12.9u
XCS2N xn cbn cap_cmim w=12.9u l=12.9u
XCS3N xn cbn cap_cmim w=12.9u l=12.9u
XCS4N xn cbn cap_cmim w=12.9u l=12.9u
XCF1P xp fp cap_cmim w=12.9u l=12.9u
XCF2P xp fp cap_cmim w=12.9u l=12.9u
XCF1N xn fn cap_cmim w=12.9u l=12.9u
XCF2N xn fn cap_cmim w=12.9u l=12.9u

* RESET AND FEEDBACK SWITCHES, THE STAGE'S S2, S4, S5 AND S6
XS2P xp p1 vcmi 0 sg13_lv_nmos w=6u l=0.5u ng=1
XS2N xn p1 vcmi 0 sg13_lv_nmos w=6u l=0.5u ng=1
XS4NP fp p1 vcmo 0 sg13_lv_nmos w=6u l=0.5u ng=1
XS4PP fp p1b vcmo vdda sg13_lv_pmos w=12u l=0.2u ng=2
XS4NN fn p1 vcmo 0 sg13_lv_nmos w=6u l=0.5u ng=1
XS4PN fn p1b vcmo vdda sg13_lv_pmos w=12u l=0.2u ng=2
XS5NP fp p2 op 0 sg13_lv_nmos w=12u l=0.5u ng=2
XS5PP fp p2b op vdda sg13_lv_pmos w=24u l=0.2u ng=4
XS5NN fn p2 on 0 sg13_lv_nmos w=12u l=0.5u ng=2
XS5PN fn p2b on vdda sg13_lv_pmos w=24u l=0.2u ng=4
XS6N op p1 on 0 sg13_lv_nmos w=3u l=0.5u ng=1
XS6P op p1b on vdda sg13_lv_pmos w=6u l=0.2u ng=1

* HOLD SWITCH S7 AND ITS CHARGE DUMMIES, AS IN HOPRA_SCNET
* P2H is P2 or PRE, as clkgen makes it.
XS7NP op p2h voutp 0 sg13_lv_nmos w=90u l=0.5u ng=20
XS7PP op p2hb voutp vdda sg13_lv_pmos w=180u l=0.2u ng=40
XS7NN on p2h voutn 0 sg13_lv_nmos w=90u l=0.5u ng=20
XS7PN on p2hb voutn vdda sg13_lv_pmos w=180u l=0.2u ng=40
XD7NP voutp p2hb voutp 0 sg13_lv_nmos w=48.6u l=0.5u ng=20
XD7PP voutp p2h voutp vdda sg13_lv_pmos w=97.2u l=0.2u ng=40
XD7NN voutn p2hb voutn 0 sg13_lv_nmos w=48.6u l=0.5u ng=20
XD7PN voutn p2h voutn vdda sg13_lv_pmos w=97.2u l=0.2u ng=40
* neutralising capacitors, as in hopra_scnet
XCNP voutp on cap_cmim w=4.2u l=3.4u
XCNN voutn op cap_cmim w=4.2u l=3.4u

* PIN LOADS, 1 PF PER SIDE
XCL1P voutp 0 cap_cmim w=12.9u l=12.9u
XCL2P voutp 0 cap_cmim w=12.9u l=12.9u
XCL3P voutp 0 cap_cmim w=12.9u l=12.9u
XCL4P voutp 0 cap_cmim w=12.9u l=12.9u
XCL1N voutn 0 cap_cmim w=12.9u l=12.9u
XCL2N voutn 0 cap_cmim w=12.9u l=12.9u
XCL3N voutn 0 cap_cmim w=12.9u l=12.9u
XCL4N voutn 0 cap_cmim w=12.9u l=12.9u

* COMPARATOR FRONT END ON OP/ON, AS IN HOPRA_COMP, IDLE (CKC LOW)
* In P2 CA and CC hang on OP and ON behind their P2 switches, with CB and CD at VCMO
* on the input pair's gates. The late bottom-plate phases P1L1 and P1L2 are P1B and P1
* here. Idle, the tail is off and the reset devices hold the pair's drains at VSS;
* the latch behind them is left out.
XCA cinp cba cap_cmim w=8.5u l=8.5u
XCB cinp cbb cap_cmim w=8.5u l=8.5u
XCC cinn cbc cap_cmim w=8.5u l=8.5u
XCD cinn cbd cap_cmim w=8.5u l=8.5u
XMA1N cba p1 vtest 0 sg13_lv_nmos w=4u l=0.5u ng=2
XMA1P cba p1b vtest vdda sg13_lv_pmos w=4u l=0.2u ng=2
XMA2N cba p2 op 0 sg13_lv_nmos w=4u l=0.5u ng=2
XMA2P cba p2b op vdda sg13_lv_pmos w=8u l=0.2u ng=2
XMB1N cbb p1 vtest 0 sg13_lv_nmos w=4u l=0.5u ng=2
XMB1P cbb p1b vtest vdda sg13_lv_pmos w=4u l=0.2u ng=2
XMB2N cbb p2 vcmo 0 sg13_lv_nmos w=4u l=0.5u ng=2
XMB2P cbb p2b vcmo vdda sg13_lv_pmos w=4u l=0.2u ng=2
XMC1N cbc p1 vcmo 0 sg13_lv_nmos w=4u l=0.5u ng=2
XMC1P cbc p1b vcmo vdda sg13_lv_pmos w=4u l=0.2u ng=2
XMC2N cbc p2 on 0 sg13_lv_nmos w=4u l=0.5u ng=2
XMC2P cbc p2b on vdda sg13_lv_pmos w=4u l=0.2u ng=2
XMD1N cbd p1 vcmo 0 sg13_lv_nmos w=4u l=0.5u ng=2
XMD1P cbd p1b vcmo vdda sg13_lv_pmos w=4u l=0.2u ng=2
XMD2N cbd p2 vcmo 0 sg13_lv_nmos w=4u l=0.5u ng=2
XMD2P cbd p2b vcmo vdda sg13_lv_pmos w=4u l=0.2u ng=2
XMTPN cinp p1 vcmo 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XMTPP cinp p1b vcmo vdda sg13_lv_pmos w=0.5u l=0.2u ng=1
XMTNN cinn p1 vcmo 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XMTNP cinn p1b vcmo vdda sg13_lv_pmos w=0.5u l=0.2u ng=1
XMT cs vdda vdda vdda sg13_lv_pmos w=2u l=0.3u ng=1
XMIP cxa cinp cs vdda sg13_lv_pmos w=16u l=1u ng=8
XMIN cxb cinn cs vdda sg13_lv_pmos w=16u l=1u ng=8
XMRA cxa vdda 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRB cxb vdda 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* Left out of the stage: the estimated wire loads of circuits/hopra.spice (OP/ON 15 fF,
* XP/XN 4 fF each), the SWAP switches ahead of S1, and clkgen's P2H/P2HB drivers
* (drivers as large as clkgen's moved pm_deg by under 0.01 deg at tt).

* INJECTION PROBES
* Two windows of 100 ns (from 230 and 360 ns), each after 30 ns of settling, with
* tones at multiples of 10 MHz. Differential currents into XP/XN give A = VOD/VXD at
* their tones; into OP/ON, beta = VXD/VOD.
BXP 0 xp I = u(time-200n)*u(330n-time)*3u*(sin(2*pi*50e6*(time-200n)) + sin(2*pi*100e6*(time-200n)) + sin(2*pi*200e6*(time-200n)))
+ + u(time-330n)*u(460n-time)*3u*(sin(2*pi*30e6*(time-330n)) + sin(2*pi*70e6*(time-330n)) + sin(2*pi*140e6*(time-330n)))
BXN 0 xn I = -u(time-200n)*u(330n-time)*3u*(sin(2*pi*50e6*(time-200n)) + sin(2*pi*100e6*(time-200n)) + sin(2*pi*200e6*(time-200n)))
+ - u(time-330n)*u(460n-time)*3u*(sin(2*pi*30e6*(time-330n)) + sin(2*pi*70e6*(time-330n)) + sin(2*pi*140e6*(time-330n)))
BOP 0 op I = u(time-200n)*u(330n-time)*6u*(sin(2*pi*30e6*(time-200n)) + sin(2*pi*70e6*(time-200n)) + sin(2*pi*140e6*(time-200n)))
+ + u(time-330n)*u(460n-time)*6u*(sin(2*pi*50e6*(time-330n)) + sin(2*pi*100e6*(time-330n)) + sin(2*pi*200e6*(time-330n)))
BON 0 on I = -u(time-200n)*u(330n-time)*6u*(sin(2*pi*30e6*(time-200n)) + sin(2*pi*70e6*(time-200n)) + sin(2*pi*140e6*(time-200n)))
+ - u(time-330n)*u(460n-time)*6u*(sin(2*pi*50e6*(time-330n)) + sin(2*pi*100e6*(time-330n)) + sin(2*pi*200e6*(time-330n)))

.save xp xn op on

.control
tran 25p 460n
linearize v(xp) v(xn) v(op) v(on)
let t = time
let vod = v(op) - v(on)
let vxd = v(xp) - v(xn)
let cmv = (v(op) + v(on))/2
meas tran cm_out find cmv at=198n
let dt = t[1] - t[0]
let w1a = floor(230n/dt + 0.5)
let w1b = w1a + floor(100n/dt + 0.5) - 1
let w2a = floor(360n/dt + 0.5)
let w2b = w2a + floor(100n/dt + 0.5) - 1

* PHASORS: Z = mean(x cos wt) - j mean(x sin wt) over whole periods
let fr = vector(6)
let fr[0] = 30e6
let fr[1] = 50e6
let fr[2] = 70e6
let fr[3] = 100e6
let fr[4] = 140e6
let fr[5] = 200e6
let sa = vector(6)
let sa[0] = 2
let sa[1] = 1
let sa[2] = 2
let sa[3] = 1
let sa[4] = 2
let sa[5] = 1
let tm = vector(6)
let tp = vector(6)
let am = vector(6)
let ap = vector(6)
let bm = vector(6)
let bp = vector(6)
let k = 0
while k < 6
  let om = 2*pi*fr[k]
  if sa[k] = 1
    let ta = t[w1a,w1b]
    let xa = vod[w1a,w1b]
    let ya = vxd[w1a,w1b]
    let tb = t[w2a,w2b]
    let xb = vod[w2a,w2b]
    let yb = vxd[w2a,w2b]
  else
    let ta = t[w2a,w2b]
    let xa = vod[w2a,w2b]
    let ya = vxd[w2a,w2b]
    let tb = t[w1a,w1b]
    let xb = vod[w1a,w1b]
    let yb = vxd[w1a,w1b]
  end
  let za = (mean(xa*cos(om*ta)) - j(mean(xa*sin(om*ta))))/(mean(ya*cos(om*ta)) - j(mean(ya*sin(om*ta))))
  let zb = (mean(yb*cos(om*tb)) - j(mean(yb*sin(om*tb))))/(mean(xb*cos(om*tb)) - j(mean(xb*sin(om*tb))))
  let tl = -za*zb
  let am[k] = mag(za)
  let ap[k] = 180/pi*ph(za)
  let bm[k] = mag(zb)
  let bp[k] = 180/pi*ph(zb)
  let tm[k] = mag(tl)
  let tp[k] = 180/pi*ph(tl)
  let k = k + 1
end

* CROSSOVER, LOG-LINEAR BETWEEN THE TONES THAT BRACKET |T| = 1
let pm_deg = -1000
let k = 0
while k < 5
  if tm[k] >= 1 & tm[k+1] < 1
    let x = log(tm[k])/(log(tm[k]) - log(tm[k+1]))
    let fc = fr[k]*(fr[k+1]/fr[k])^x
    let pm_deg = 180 + tp[k] + x*(tp[k+1] - tp[k])
    let fc_mhz = fc/1e6
  end
  let k = k + 1
end

* A crossover outside the tones leaves pm_deg unprinted, so the row fails.
if pm_deg > -1000
  echo "pm_deg = $&pm_deg"
  echo "fc_mhz = $&fc_mhz"
end
echo "cm_out = $&cm_out"
* the two halves at every tone: A = VOD/VXD and beta = VXD/VOD, magnitude and phase in degrees
set width=150
print fr am ap bm bp tm tp
.endc
.end
