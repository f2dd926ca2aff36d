.subckt hopra VDDA VSS VDDD VINP VINN VCMI VCMO IREF PHI1 PHI2 PD TEST_EN TCLK VTEST PD_SEQ SWAP_IN CMP P1S VOUTP VOUTN

* BLOCKS
XCLK PHI1 PHI2 PD PD_SEQ SWAP_IN TEST_EN TCLK P1 P1B P1D P1DB P2 P2B P2H P2HB PRE PREB PDI PDIB SWAP SWAPB CKC CKCB P1S VDDA VDDD VSS hopra_clkgen
XBIAS IREF VBPT VCN VCP VBPREF PDI PDIB VDDA VSS hopra_bias
XCORE XP XN OP ON VCMO VBPT VCN VCP VBPREF P1 P1B P2 P2B PRE PREB PDI VDDA VSS hopra_core
XSC VINP VINN XP XN OP ON VOUTP VOUTN VCMI VCMO P1 P1B P1D P1DB P2 P2B P2H P2HB SWAP SWAPB VDDA VSS hopra_scnet
* The comparator reads the amplifier's outputs inside S7, not the pins: its P2 bottom
* switches open after S7 (clkgen holds P2 until P2H falls), so their channel charge
* lands on OP/ON, which S6 resets in P1, and not on the held pins. In P2 the 85 ohm
* S7 joins the two, so the comparator sees the same voltage and the amplifier the
* same load.
XCMP OP ON VTEST VCMO P1 P1B P2 P2B CKC CKCB PDI CMP VDDA VDDD VSS hopra_comp

* PHASE LINES
* P1, P2 and bars run from clkgen along scnet, core and comp.
Cw_p1 P1 VSS 40f
Cw_p1b P1B VSS 40f
Cw_p2 P2 VSS 40f
Cw_p2b P2B VSS 40f
Cw_p1d P1D VSS 20f
Cw_p1db P1DB VSS 20f
Cw_p2h P2H VSS 25f
Cw_p2hb P2HB VSS 25f
Cw_pre PRE VSS 15f
Cw_preb PREB VSS 15f
Cw_swap SWAP VSS 10f
Cw_swapb SWAPB VSS 10f
Cw_ckc CKC VSS 10f
Cw_ckcb CKCB VSS 10f

* POWER-DOWN LINES
Cw_pdi PDI VSS 50f
Cw_pdib PDIB VSS 10f

* BIAS LINES
Cw_vbpt VBPT VSS 15f
Cw_vcn VCN VSS 15f
Cw_vcp VCP VSS 15f
Cw_vbpref VBPREF VSS 15f

* SIGNAL NETS
* XP/XN are short stubs from the capacitor array to the input pair; OP/ON reach
* S5, S6, S7 and the CMFB.
Cw_xp XP VSS 4f
Cw_xn XN VSS 4f
Cw_op OP VSS 15f
Cw_on ON VSS 15f

.ends
