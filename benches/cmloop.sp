HOPRA common-mode loop gain in a held amplification phase, by injection
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/hopra.spice
.options num_threads=1 method=gear reltol=1e-5 vntol=1e-8 rshunt=1e11

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* PHASE AND LOGIC DRIVERS, INVERTER PAIRS
.subckt bdrv a y vdd
XN1 m a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XP1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XN2 y m 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XP2 y m vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends

* CLOCKS, 200 PS EDGES
* PD falls at 20 ns, PRE ends with the PHI1 at 101 ns, and the PHI2 from 151 ns is
* held to the end.
VPHI1 phi1s 0 PWL(0 0 1n 0 1.2n {vdd} 49.5n {vdd} 49.7n 0 101n 0 101.2n {vdd} 149.5n {vdd} 149.7n 0)
VPHI2 phi2s 0 PWL(0 0 51n 0 51.2n {vdd} 99.5n {vdd} 99.7n 0 151n 0 151.2n {vdd})
VPD pds 0 PWL(0 {vddd} 20n {vddd} 20.2n 0)
XDPHI1 phi1s phi1 vdda bdrv
XDPHI2 phi2s phi2 vdda bdrv
XDPD pds pd vddd bdrv
XDTEN 0 ten vddd bdrv
XDTCLK 0 tclk vddd bdrv
XDPDSEQ 0 pdseq vddd bdrv
XDSWAP 0 swap vddd bdrv

* REFERENCES THROUGH 2 KOHM, IREF FROM ITS OWN RAIL
VCMI_S vcmi_b 0 0.35
VCMO_S vcmo_b 0 0.57
VTEST_S vtest_b 0 0.8075
RCMI vcmi_b vcmi 2k
RCMO vcmo_b vcmo 2k
RTEST vtest_b vtest 2k
CCMI vcmi 0 100p
CCMO vcmo 0 100p
CTEST vtest 0 100p
VIREF_S viref_b 0 1.5
IREF_S viref_b iref 10u

* INPUT AT ZERO, 1 KOHM PER SIDE
VINP_S inp 0 0.6
VINN_S inn 0 0.6
RINP inp vinp 1k
RINN inn vinn 1k

X1 vdda 0 vddd vinp vinn vcmi vcmo iref phi1 phi2 pd ten tclk vtest pdseq swap cmp p1s voutp voutn hopra
CLP voutp 0 1p
CLN voutn 0 1p
CCMP cmp 0 10f
CP1S p1s 0 10f

* INJECTION PROBES
* Two windows of 100 ns (from 230 and 360 ns), each after 30 ns of settling. Tones
* are multiples of 10 MHz, so each window holds whole periods of all of them.
* A common-mode current into VCMCTL gives A = VOCM/VCTL at its tones; into OP and
* ON, beta = VCTL/VOCM.
BCT 0 x1.xcore.vcmctl I = u(time-200n)*u(330n-time)*2u*(sin(2*pi*30e6*(time-200n)) + sin(2*pi*70e6*(time-200n)) + sin(2*pi*140e6*(time-200n)))
+ + u(time-330n)*u(460n-time)*2u*(sin(2*pi*50e6*(time-330n)) + sin(2*pi*100e6*(time-330n)) + sin(2*pi*200e6*(time-330n)))
BOP 0 x1.op I = u(time-200n)*u(330n-time)*3u*(sin(2*pi*50e6*(time-200n)) + sin(2*pi*100e6*(time-200n)) + sin(2*pi*200e6*(time-200n)))
+ + u(time-330n)*u(460n-time)*3u*(sin(2*pi*30e6*(time-330n)) + sin(2*pi*70e6*(time-330n)) + sin(2*pi*140e6*(time-330n)))
BON 0 x1.on I = u(time-200n)*u(330n-time)*3u*(sin(2*pi*50e6*(time-200n)) + sin(2*pi*100e6*(time-200n)) + sin(2*pi*200e6*(time-200n)))
+ + u(time-330n)*u(460n-time)*3u*(sin(2*pi*30e6*(time-330n)) + sin(2*pi*70e6*(time-330n)) + sin(2*pi*140e6*(time-330n)))

.save x1.op x1.on x1.xcore.vcmctl

.control
* 0.1 ns, 50 points in a period of the highest tone: at ss_cold cm_pm read 76.829 deg
* against 76.829 deg at 25 ps, in 40 % of the time (core and scnet extracted, commit 8477bd3).
tran 0.1n 460n
linearize v(x1.op) v(x1.on) v(x1.xcore.vcmctl)
let t = time
let vcm = (v(x1.op) + v(x1.on))/2
let vct = v(x1.xcore.vcmctl)
meas tran cm_out find vcm at=198n
meas tran vcmctl find vct at=198n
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
let sa[0] = 1
let sa[1] = 2
let sa[2] = 1
let sa[3] = 2
let sa[4] = 1
let sa[5] = 2
let tm = vector(6)
let tp = vector(6)
let k = 0
while k < 6
  let om = 2*pi*fr[k]
  if sa[k] = 1
    let ta = t[w1a,w1b]
    let xa = vcm[w1a,w1b]
    let ya = vct[w1a,w1b]
    let tb = t[w2a,w2b]
    let xb = vcm[w2a,w2b]
    let yb = vct[w2a,w2b]
  else
    let ta = t[w2a,w2b]
    let xa = vcm[w2a,w2b]
    let ya = vct[w2a,w2b]
    let tb = t[w1a,w1b]
    let xb = vcm[w1a,w1b]
    let yb = vct[w1a,w1b]
  end
  let za = (mean(xa*cos(om*ta)) - j(mean(xa*sin(om*ta))))/(mean(ya*cos(om*ta)) - j(mean(ya*sin(om*ta))))
  let zb = (mean(yb*cos(om*tb)) - j(mean(yb*sin(om*tb))))/(mean(xb*cos(om*tb)) - j(mean(xb*sin(om*tb))))
  let tl = -za*zb
  let tm[k] = mag(tl)
  let tp[k] = 180/pi*ph(tl)
  let k = k + 1
end

* CROSSOVER, LOG-LINEAR BETWEEN THE TONES THAT BRACKET |T| = 1
let cm_pm_deg = -1000
let k = 0
while k < 5
  if tm[k] >= 1 & tm[k+1] < 1
    let x = log(tm[k])/(log(tm[k]) - log(tm[k+1]))
    let fc = fr[k]*(fr[k+1]/fr[k])^x
    let cm_pm_deg = 180 + tp[k] + x*(tp[k+1] - tp[k])
    let cm_fc_mhz = fc/1e6
  end
  let k = k + 1
end

if cm_pm_deg > -1000
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "cm_fc_mhz = $&cm_fc_mhz"
end
echo "cm_out = $&cm_out"
echo "vcmctl = $&vcmctl"
print tm tp
.endc
.end
