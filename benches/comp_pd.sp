HOPRA test comparator: PD and idle current from VDDA
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14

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

* PHASES RUN IN PD AS CLKGEN DELIVERS THEM: P1 HELD BY PRE, P2 LOW, CKC LOW
VP1 sp1 0 {vdd}
VP1B sp1b 0 0
VP2 sp2 0 0
VP2B sp2b 0 {vdd}
VCK sck 0 0
VCKB sckb 0 {vdd}
VPD spd 0 {vdd}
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

* OUTPUT PINS AT VCMO
VOP voutp_s 0 0.57
VON voutn_s 0 0.57
RSP voutp_s voutp 200
RSN voutn_s voutn 200
CLP voutp 0 1p
CLN voutn 0 1p

XCMP voutp voutn vtest vcmo p1 p1b p2 p2b ckc ckcb pdi cmp vdda vddd 0 hopra_comp
CCMP cmp 0 10f

.save i(VDDA) i(VDDD)

.control
tran 1n 200n
meas tran qa INTEG i(VDDA) from=100n to=200n
meas tran qd INTEG i(VDDD) from=100n to=200n
let comp_ipd_na = -qa/100e-9*1e9
let comp_ipd_vddd_na = -qd/100e-9*1e9
echo "comp_ipd_vddd_na = $&comp_ipd_vddd_na"
echo "comp_ipd_na = $&comp_ipd_na"
.endc
.end
