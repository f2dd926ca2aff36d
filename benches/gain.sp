HOPRA open-loop DC gain from held amplification phases
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/hopra.spice
.options num_threads=1 method=gear reltol=1e-6 rshunt=1e11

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
* PD falls at 20 ns and PRE ends with the PHI1 at 101 ns. Then every 200 ns one
* PHI1 samples a new input and the PHI2 after it is held 148 ns.
VPHI1 phi1s 0 PWL(0 0 1n 0 1.2n {vdd} 49.5n {vdd} 49.7n 0
+ 101n 0 101.2n {vdd} 149.5n {vdd} 149.7n 0 301n 0 301.2n {vdd} 349.5n {vdd} 349.7n 0
+ 501n 0 501.2n {vdd} 549.5n {vdd} 549.7n 0 701n 0 701.2n {vdd} 749.5n {vdd} 749.7n 0
+ 901n 0 901.2n {vdd} 949.5n {vdd} 949.7n 0 1101n 0 1101.2n {vdd} 1149.5n {vdd} 1149.7n 0)
VPHI2 phi2s 0 PWL(0 0 51n 0 51.2n {vdd} 99.5n {vdd} 99.7n 0
+ 151n 0 151.2n {vdd} 299.5n {vdd} 299.7n 0 351n 0 351.2n {vdd} 499.5n {vdd} 499.7n 0
+ 551n 0 551.2n {vdd} 699.5n {vdd} 699.7n 0 751n 0 751.2n {vdd} 899.5n {vdd} 899.7n 0
+ 951n 0 951.2n {vdd} 1099.5n {vdd} 1099.7n 0 1151n 0 1151.2n {vdd} 1299.5n {vdd} 1299.7n 0)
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

* INPUT, 1 KOHM PER SIDE
* Differential +5, -5, +245, +255, -245, -255 mV, one for each held PHI2, so the
* outputs stand 20 mV apart at common mode and at 0.25 V each side of it.
VINP_S inp 0 PWL(0 0.6025 250n 0.6025 250.2n 0.5975 450n 0.5975 450.2n 0.7225
+ 650n 0.7225 650.2n 0.7275 850n 0.7275 850.2n 0.4775 1050n 0.4775 1050.2n 0.4725)
VINN_S inn 0 PWL(0 0.5975 250n 0.5975 250.2n 0.6025 450n 0.6025 450.2n 0.4775
+ 650n 0.4775 650.2n 0.4725 850n 0.4725 850.2n 0.7225 1050n 0.7225 1050.2n 0.7275)
RINP inp vinp 1k
RINN inn vinn 1k

X1 vdda 0 vddd vinp vinn vcmi vcmo iref phi1 phi2 pd ten tclk vtest pdseq swap cmp p1s voutp voutn hopra
CLP voutp 0 1p
CLN voutn 0 1p
CCMP cmp 0 10f
CP1S p1s 0 10f

.save x1.xp x1.xn x1.op x1.on x1.xcore.vcmctl

.control
* Steps up to 1 ns: ngspice otherwise caps every step at the 0.1 ns print step, also in held phases.
tran 0.1n 1300n 0 1n
let vod = v(x1.op) - v(x1.on)
let vxd = v(x1.xp) - v(x1.xn)
let vcm = (v(x1.op) + v(x1.on))/2

* A = d(VOP - VON)/d(VXP - VXN) between held PHI2 ends 20 mV apart at the output
let ok = 1
let od = vector(6)
let xd = vector(6)
let k = 0
while k < 6
  let tr = 297e-9 + 200e-9*k
  meas tran odk find vod at=$&tr
  meas tran xdk find vxd at=$&tr
  if odk > 1e8 | xdk > 1e8
    let ok = 0
  end
  let od[k] = odk
  let xd[k] = xdk
  let odk = 1e9
  let xdk = 1e9
  let k = k + 1
end
meas tran cm_out find vcm at=297n
meas tran vcmctl find v(x1.xcore.vcmctl) at=297n
let a0 = abs((od[1] - od[0])/(xd[1] - xd[0]))
let ap = abs((od[3] - od[2])/(xd[3] - xd[2]))
let an = abs((od[5] - od[4])/(xd[5] - xd[4]))
let a0_db = 20*log10(a0)
let asp_db = 20*log10(ap)
let asn_db = 20*log10(an)
let aswing_db = asp_db
if asn_db < asp_db
  let aswing_db = asn_db
end
if ok = 1
  echo "a0_db = $&a0_db"
  echo "aswing_db = $&aswing_db"
  echo "aswing_pos_db = $&asp_db"
  echo "aswing_neg_db = $&asn_db"
end
echo "cm_out = $&cm_out"
echo "vcmctl = $&vcmctl"
print od xd
.endc
.end
