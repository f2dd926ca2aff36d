* Bench fixture around the macro: source impedances, references, loads
.subckt hopra_tb VINP_S VINN_S PHI1_S PHI2_S PD_S TEST_EN_S TCLK_S PD_SEQ_S SWAP_S VOUTP VOUTN CMP P1S VDDA VDDD

* SIGNAL SOURCE, 1 KOHM PER SIDE
RINP VINP_S VINP 1k
RINN VINN_S VINN 1k

* CLOCK AND LOGIC GENERATORS, 50 OHM
RPHI1 PHI1_S PHI1 50
RPHI2 PHI2_S PHI2 50
RPD PD_S PD 50
RTEN TEST_EN_S TEST_EN 50
RTCLK TCLK_S TCLK 50
RPDSEQ PD_SEQ_S PD_SEQ 50
RSWAP SWAP_S SWAP_IN 50

* REFERENCES, BENCH BUFFERS OF 200 OHM WITH DECOUPLING
VCMI_S VCMI_B 0 0.35
VCMO_S VCMO_B 0 0.57
VTEST_S VTEST_B 0 0.8075
RCMI VCMI_B VCMI 200
RCMO VCMO_B VCMO 200
RTEST VTEST_B VTEST 200
CCMI VCMI 0 100p
CCMO VCMO 0 100p
CTEST VTEST 0 100p

* REFERENCE CURRENT, FROM ITS OWN BENCH RAIL
VIREF_S VIREF_B 0 1.5
IREF_S VIREF_B IREF 10u

* OUTPUT LOAD, 1 PF PER SIDE
CLP VOUTP 0 1p
CLN VOUTN 0 1p
CCMP CMP 0 10f
CP1S P1S 0 10f

X1 VDDA 0 VDDD VINP VINN VCMI VCMO IREF PHI1 PHI2 PD TEST_EN TCLK VTEST PD_SEQ SWAP_IN CMP P1S VOUTP VOUTN hopra
.ends
