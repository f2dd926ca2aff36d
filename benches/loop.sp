HOPRA differential loop gain in a held amplification phase, by injection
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
* Differential currents into XP/XN give A = VOD/VXD at their tones; into OP/ON,
* beta = VXD/VOD. A common-mode current into both mirror gates gives the mirror's
* own transfer, whose -3 dB point is the mirror pole.
BXP 0 x1.xp I = u(time-200n)*u(330n-time)*3u*(sin(2*pi*50e6*(time-200n)) + sin(2*pi*100e6*(time-200n)) + sin(2*pi*200e6*(time-200n)))
+ + u(time-330n)*u(460n-time)*3u*(sin(2*pi*30e6*(time-330n)) + sin(2*pi*70e6*(time-330n)) + sin(2*pi*140e6*(time-330n)) + sin(2*pi*400e6*(time-330n)))
BXN 0 x1.xn I = -u(time-200n)*u(330n-time)*3u*(sin(2*pi*50e6*(time-200n)) + sin(2*pi*100e6*(time-200n)) + sin(2*pi*200e6*(time-200n)))
+ - u(time-330n)*u(460n-time)*3u*(sin(2*pi*30e6*(time-330n)) + sin(2*pi*70e6*(time-330n)) + sin(2*pi*140e6*(time-330n)) + sin(2*pi*400e6*(time-330n)))
BOP 0 x1.op I = u(time-200n)*u(330n-time)*6u*(sin(2*pi*30e6*(time-200n)) + sin(2*pi*70e6*(time-200n)) + sin(2*pi*140e6*(time-200n)))
+ + u(time-330n)*u(460n-time)*6u*(sin(2*pi*50e6*(time-330n)) + sin(2*pi*100e6*(time-330n)) + sin(2*pi*200e6*(time-330n)))
BON 0 x1.on I = -u(time-200n)*u(330n-time)*6u*(sin(2*pi*30e6*(time-200n)) + sin(2*pi*70e6*(time-200n)) + sin(2*pi*140e6*(time-200n)))
+ - u(time-330n)*u(460n-time)*6u*(sin(2*pi*50e6*(time-330n)) + sin(2*pi*100e6*(time-330n)) + sin(2*pi*200e6*(time-330n)))
* The mirror gates are named as the extracted core names them (xamp_g3): signoff
* maps a schematic probe only below an instance that the deck places, and this deck
* reaches the core through circuits/hopra.spice. A --schematic run prints no fp3.
BG3 0 x1.xcore.xamp_g3 I = u(time-200n)*u(330n-time)*0.5u*(sin(2*pi*20e6*(time-200n)) + sin(2*pi*400e6*(time-200n)) + sin(2*pi*600e6*(time-200n)) + sin(2*pi*900e6*(time-200n)) + sin(2*pi*1.3e9*(time-200n)) + sin(2*pi*1.8e9*(time-200n)) + sin(2*pi*2.5e9*(time-200n)))
BG4 0 x1.xcore.xamp_g4 I = u(time-200n)*u(330n-time)*0.5u*(sin(2*pi*20e6*(time-200n)) + sin(2*pi*400e6*(time-200n)) + sin(2*pi*600e6*(time-200n)) + sin(2*pi*900e6*(time-200n)) + sin(2*pi*1.3e9*(time-200n)) + sin(2*pi*1.8e9*(time-200n)) + sin(2*pi*2.5e9*(time-200n)))

.save x1.xp x1.xn x1.op x1.on x1.xcore.vcmctl x1.xcore.xamp_g3

.control
* 50 ps: at ss_cold pm read the same to 0.001 deg as at 25 ps and fp3_ratio 3.487
* against 3.547, low by the coarser sampling of the mirror tones, in two thirds of the
* time (core and scnet extracted, commit 8477bd3).
tran 50p 460n
linearize v(x1.xp) v(x1.xn) v(x1.op) v(x1.on) v(x1.xcore.xamp_g3) v(x1.xcore.vcmctl)
let t = time
let vod = v(x1.op) - v(x1.on)
let vxd = v(x1.xp) - v(x1.xn)
let g3 = v(x1.xcore.xamp_g3)
let cmv = (v(x1.op) + v(x1.on))/2
meas tran cm_out find cmv at=198n
meas tran vcmctl find v(x1.xcore.vcmctl) at=198n
let dt = t[1] - t[0]
let w1a = floor(230n/dt + 0.5)
let w1b = w1a + floor(100n/dt + 0.5) - 1
let w2a = floor(360n/dt + 0.5)
let w2b = w2a + floor(100n/dt + 0.5) - 1

* PHASORS: Z = mean(x cos wt) - j mean(x sin wt) over whole periods
* The tones start at the window's own time origin, 30 ns before it opens.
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

* AMPLIFIER UNITY-GAIN FREQUENCY FROM A AT 200 AND 400 MHZ
let om = 2*pi*200e6
let ta = t[w1a,w1b]
let xa = vod[w1a,w1b]
let ya = vxd[w1a,w1b]
let a200 = mag((mean(xa*cos(om*ta)) - j(mean(xa*sin(om*ta))))/(mean(ya*cos(om*ta)) - j(mean(ya*sin(om*ta)))))
let om = 2*pi*400e6
let ta = t[w2a,w2b]
let xa = vod[w2a,w2b]
let ya = vxd[w2a,w2b]
let a400 = mag((mean(xa*cos(om*ta)) - j(mean(xa*sin(om*ta))))/(mean(ya*cos(om*ta)) - j(mean(ya*sin(om*ta)))))
let ugf = 200e6*2^(log(a200)/(log(a200) - log(a400)))
let ugf_mhz = ugf/1e6

* MIRROR POLE, -3 DB OF |VG3| AGAINST ITS VALUE AT 20 MHZ
let ta = t[w1a,w1b]
let xa = g3[w1a,w1b]
let fm = vector(7)
let fm[0] = 20e6
let fm[1] = 400e6
let fm[2] = 600e6
let fm[3] = 900e6
let fm[4] = 1.3e9
let fm[5] = 1.8e9
let fm[6] = 2.5e9
let zm = vector(7)
let k = 0
while k < 7
  let om = 2*pi*fm[k]
  let zm[k] = mag(mean(xa*cos(om*ta)) - j(mean(xa*sin(om*ta))))
  let k = k + 1
end
let zr = zm/zm[0]
let fp3 = -1
let k = 1
while k < 6
  if zr[k] >= 0.7071 & zr[k+1] < 0.7071 & fp3 < 0
    let x = log(zr[k]/0.7071)/log(zr[k]/zr[k+1])
    let fp3 = fm[k]*(fm[k+1]/fm[k])^x
  end
  let k = k + 1
end
let fp3_mhz = fp3/1e6
let zr400 = zr[1]
let zr600 = zr[2]
let zr900 = zr[3]
let zr1300 = zr[4]
echo "mirror gate response against 20 MHz at 0.4, 0.6, 0.9 and 1.3 GHz: $&zr400 $&zr600 $&zr900 $&zr1300"
let fp3_ratio = fp3/ugf

if pm_deg > -1000
  echo "pm_deg = $&pm_deg"
  echo "fc_mhz = $&fc_mhz"
end
echo "ugf_mhz = $&ugf_mhz"
if fp3 > 0
  echo "fp3_mhz = $&fp3_mhz"
  echo "fp3_ratio = $&fp3_ratio"
end
echo "cm_out = $&cm_out"
echo "vcmctl = $&vcmctl"
* the two halves at every tone: A = VOD/VXD and beta = VXD/VOD, magnitude and phase in degrees
set width=150
print fr am ap bm bp tm tp
print fm zr
.endc
.end
