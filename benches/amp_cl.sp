HOPRA core in the gain-of-two loop, bench-side bias and phase drivers
.include $ROOT/circuits/core.spice
.options num_threads=1

VDDA vdda 0 {vdd}

* BIAS, CURRENT SOURCES INTO DIODE COPIES AT 1/8
* Self-cascodes: the lower device of each pair runs in triode and stands for the
* mirror drain (VCN) or the M9 drop (VCP).
XBH0 bh0 0 vdda vdda sg13_lv_pmos w=5u l=0.13u ng=1
XB0 vbpt vbpt bh0 vdda sg13_lv_pmos w=22u l=0.5u ng=2
IB0 vbpt 0 37.5u
XBN1 vcn vcn bn1 0 sg13_lv_nmos w=15u l=1u ng=2
XBN2 bn1 vcn 0 0 sg13_lv_nmos w=3u l=2u ng=1
IBN vdda vcn 18.75u
XBHC bhc 0 vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1
XBC2 bc2 vcp bhc vdda sg13_lv_pmos w=3u l=0.5u ng=1
XBC1 vcp vcp bc2 vdda sg13_lv_pmos w=24u l=0.5u ng=2
IBC vcp 0 18.75u
XBHR bhr 0 vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1
XBR9 bir vbpref bhr vdda sg13_lv_pmos w=10u l=0.3u ng=2
XBR7 vbpref vcp bir vdda sg13_lv_pmos w=24u l=0.5u ng=2
IBR vbpref 0 16.4u

* REFERENCES THROUGH 2 KOHM
VCMI_S vcmi_b 0 0.35
VCMO_S vcmo_b 0 0.57
RCMI vcmi_b vcmi 2k
RCMO vcmo_b vcmo 2k
CCMI vcmi 0 100p
CCMO vcmo 0 100p

* PHASE SOURCES
* PRE holds P1 and P2H high through the first PHI1. The PHI2 from 451 ns is held
* 500 ns, so its end is the settled value of the step.
VP1 p1s 0 PWL(0 {vdd} 49.5n {vdd} 49.7n 0 101n 0 101.2n {vdd} 149.5n {vdd} 149.7n 0
+ 201n 0 201.2n {vdd} 249.5n {vdd} 249.7n 0 301n 0 301.2n {vdd} 349.5n {vdd} 349.7n 0
+ 401n 0 401.2n {vdd} 449.5n {vdd} 449.7n 0)
VP1D p1ds 0 PWL(0 {vdd} 49.75n {vdd} 49.95n 0 101n 0 101.2n {vdd} 149.75n {vdd} 149.95n 0
+ 201n 0 201.2n {vdd} 249.75n {vdd} 249.95n 0 301n 0 301.2n {vdd} 349.75n {vdd} 349.95n 0
+ 401n 0 401.2n {vdd} 449.75n {vdd} 449.95n 0)
VP2 p2s 0 PWL(0 0 51n 0 51.2n {vdd} 99.5n {vdd} 99.7n 0 151n 0 151.2n {vdd} 199.5n {vdd} 199.7n 0
+ 251n 0 251.2n {vdd} 299.5n {vdd} 299.7n 0 351n 0 351.2n {vdd} 399.5n {vdd} 399.7n 0
+ 451n 0 451.2n {vdd})
VP2H p2hs 0 PWL(0 {vdd} 49.5n {vdd} 49.7n 0 51n 0 51.2n {vdd} 99.5n {vdd} 99.7n 0 151n 0 151.2n {vdd}
+ 199.5n {vdd} 199.7n 0 251n 0 251.2n {vdd} 299.5n {vdd} 299.7n 0 351n 0 351.2n {vdd}
+ 399.5n {vdd} 399.7n 0 451n 0 451.2n {vdd})
VPRE pres 0 PWL(0 {vdd} 49.5n {vdd} 49.7n 0)
VPDI pdi 0 0

* PHASE DRIVERS, INVERTER PAIRS
.subckt drv a y yb vdd
XN1 m a 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XP1 m a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XN2 y m 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
XP2 y m vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
XN3 yb y 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
XP3 yb y vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
.ends
XD1 p1s p1 p1b vdda drv
XD1D p1ds p1d p1db vdda drv
XD2 p2s p2 p2b vdda drv
XD2H p2hs p2h p2hb vdda drv
XDPRE pres pre preb vdda drv

* INPUT, 1 KOHM PER SIDE: -0.25 V, THEN +0.25 V FOR THE PHI1 AT 401 NS
VINP inp 0 PWL(0 0.475 380n 0.475 380.2n 0.725)
VINN inn 0 PWL(0 0.725 380n 0.725 380.2n 0.475)
RINP inp vinp 1k
RINN inn vinn 1k

XSC vinp vinn xp xn op on voutp voutn vcmi vcmo p1 p1b p1d p1db p2 p2b p2h p2hb 0 vdda vdda 0 hopra_scnet
XCORE xp xn op on vcmo vbpt vcn vcp vbpref p1 p1b p2 p2b pre preb pdi vdda 0 hopra_core
CLP voutp 0 1p
CLN voutn 0 1p

.save voutp voutn op on p2 xcore.vcmctl vbpref vcn vcp vbpt xp xn

.control
tran 0.05n 960n
let vd = v(voutp) - v(voutn)
let cm = (v(voutp) + v(voutn))/2
let cmo = (v(op) + v(on))/2
meas tran t0 when v(p2)=0.6 rise=5
meas tran vstart find vd at=450n
meas tran vfinal find vd at=950n
meas tran cmfinal find cmo at=950n
let band = 1e-3*abs(vfinal)
let outside = abs(vd - vfinal) - band
meas tran t_last when outside=0 cross=last from=451n to=950n
let settle_ns = (t_last - t0)*1e9
meas tran cmmin min cmo from=451n to=551n
meas tran cm15 find cmo at=466n
let cm_dip_mv = (cmfinal - cmmin)*1e3
let cm_err15_mv = abs(cm15 - cmfinal)*1e3
let vstart_v = vstart
let vfinal_v = vfinal
echo "settle_ns = $&settle_ns"
echo "vstart_v = $&vstart_v"
echo "vfinal_v = $&vfinal_v"
echo "cm_dip_mv = $&cm_dip_mv"
echo "cm_err15_mv = $&cm_err15_mv"
meas tran vctl find v(xcore.vcmctl) at=950n
meas tran vref find v(vbpref) at=950n
meas tran vcn_v find v(vcn) at=950n
meas tran vcp_v find v(vcp) at=950n
meas tran vbpt_v find v(vbpt) at=950n
echo "vcmctl = $&vctl"
echo "vbpref = $&vref"
echo "cm_out = $&cmfinal"
wrdata cl.txt vd cm cmo v(xcore.vcmctl) v(op) v(on)
.endc
.end
