.subckt hopra_comp VOUTP VOUTN VTEST VCMO P1 P1B P2 P2B CKC CKCB PDI CMP VDDA VDDD VSS

* On P1 the top plates reset to VCMO and the bottom plates sit at VTEST (P side) and
* VCMO (N side); on P2 CA and CC move to the pins and CB to VCMO. With four equal
* capacitors the input step is (VOUTP - VOUTN - 2 (VTEST - VCMO)) C / Ctop, so the
* decision is at zero differential and the output common mode drops out.

* BOTTOM-PLATE PHASE, LATE
* The bottom plates let go after the top plates, so no bottom-switch charge is
* trapped on the floating top plates.
XMLA P1L1 P1 VDDA VDDA sg13_lv_pmos w=1u l=0.3u ng=1
XMLB P1L1 P1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMLC P1L2 P1L1 VDDA VDDA sg13_lv_pmos w=1u l=0.3u ng=1
XMLD P1L2 P1L1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* CAPACITORS, 110 FF EACH
* CA and CC load OP/ON in P2, so they stay at 110 fF although the input pair's gate
* is now larger. Plates of 12 um x 12 um cut the threshold spread from 3.6 to 3.1 mV
* sigma (comp_mm) for about 0.1 pF more on each amplifier output.
XCA INP BA cap_cmim w=8.5u l=8.5u                             ; pin load about 110 fF on P2
XCB INP BB cap_cmim w=8.5u l=8.5u
XCC INN BC cap_cmim w=8.5u l=8.5u
XCD INN BD cap_cmim w=8.5u l=8.5u                           ; dummy, equal top-plate totals

* BOTTOM SWITCHES
* NMOS at L = 0.5 um (vth about 0.27 V) beside a PMOS, for nodes from 0.32 to 0.82 V.
* Wide enough (about 1 kohm) that the bottom plates hold still while the StrongARM
* kicks the top plates; the dummy CD gets the same pair as CB.
* EQUAL IMPEDANCE: the tail's common-mode kick turns differential unless both top
* plates see the same source impedance while the StrongARM decides. On P2 CB and CD
* sit at VCMO alike, but CA passes VOUTP (0.81 V at threshold) and CC VOUTN (0.33 V):
* with equal 4 um gates CA's path was 1.6 kohm against 0.66 kohm (tt), and the
* threshold read 4.4 mV low at tt. XMA2P at 8 um gives 0.85/0.66, 1.06/1.04,
* 1.01/0.71 and 0.64/0.70 kohm at tt, ss_hot, ss_cold, ff_hot (op of one gate pair).
XMA1N BA P1L2 VTEST VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMA1P BA P1L1 VTEST VDDA sg13_lv_pmos w=4u l=0.2u ng=2
XMA2N BA P2 VOUTP VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMA2P BA P2B VOUTP VDDA sg13_lv_pmos w=8u l=0.2u ng=2       ; 8 um: see EQUAL IMPEDANCE below
XMB1N BB P1L2 VTEST VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMB1P BB P1L1 VTEST VDDA sg13_lv_pmos w=4u l=0.2u ng=2
XMB2N BB P2 VCMO VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMB2P BB P2B VCMO VDDA sg13_lv_pmos w=4u l=0.2u ng=2
XMC1N BC P1L2 VCMO VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMC1P BC P1L1 VCMO VDDA sg13_lv_pmos w=4u l=0.2u ng=2
XMC2N BC P2 VOUTN VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMC2P BC P2B VOUTN VDDA sg13_lv_pmos w=4u l=0.2u ng=2
XMD1N BD P1L2 VCMO VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMD1P BD P1L1 VCMO VDDA sg13_lv_pmos w=4u l=0.2u ng=2
XMD2N BD P2 VCMO VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMD2P BD P2B VCMO VDDA sg13_lv_pmos w=4u l=0.2u ng=2

* TOP-PLATE RESET TO VCMO
* Equal gates at equal voltage: their charge is common mode.
XMTPN INP P1 VCMO VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMTPP INP P1B VCMO VDDA sg13_lv_pmos w=0.5u l=0.2u ng=1
XMTNN INN P1 VCMO VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMTNP INN P1B VCMO VDDA sg13_lv_pmos w=0.5u l=0.2u ng=1

* P2 ENABLE, LATE RISE
* TCLK runs free against PHI2, so a CKC pulse may be high when P2 closes the bottom
* switches. A decision taken then sees the top plates still settling from the 0.24 V
* steps of CB and CC (2 ns to 0.1 mV at ss_hot behind a 200 ohm pin); at ss_hot it
* read +48 mV for a settled -6.4 mV and set CMP, a threshold 18 mV low. P2D rises
* 2.2 ns (ff_hot) to 3.8 ns (ss_hot) after P2 and falls with it.
* A weak long PMOS slews P2X up when P2B falls: 0.6 um x 2 um at full VSG gives
* 8 uA at tt and ff_hot (tables/gmid_pmos_tt.csv, ff_hot.csv, L = 2 um, VGS 1.2 V,
* VDS 0.6 V: 12.9 and 12.6 uA/um), so 0.6 V on about 28 fF takes about 2 ns.
* In PD P2B is high: the long PMOS is off at 0.07 nA/um (tables/leakage.csv).
XMEP P2X P2B VDDA VDDA sg13_lv_pmos w=0.6u l=2u ng=1           ; slow rise: the delay
XMEN P2X P2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1          ; fast fall when P2 ends
XCE P2X VSS cap_cmim w=4u l=4u                                 ; 24 fF, plus 4 fF of gates
XMEP1 P2Y P2X VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1       ; two inverters restore the slow edge
XMEN1 P2Y P2X MEN1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1         ; two in series: off in PD, 2.7 nA/um alone at ff_hot (tables/leakage.csv)
XMEN1B MEN1 P2X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEP2 P2D P2Y VDDA VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1        ; L = 0.3 um: off in PD, 0.4 nA/um at ff_hot (tables/leakage.csv)
XMEN2 P2D P2Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* CLOCK, CKC DURING P2 ONCE P2D IS UP (NAND3)
XMKPA CKN CKC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMKPB CKN P2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMKPC CKN P2D VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMKNA CKN CKC MK VSS sg13_lv_nmos w=1.5u l=0.13u ng=1         ; 1.5 um: three in series pull CKN down as fast as two at 1 um did
XMKNB MK P2 MK2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMKNC MK2 P2D VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* STRONGARM, PMOS INPUT PAIR
* PMOS for the kit's lower A_VT (2.2 against 3.9 mV um) and for the input common
* mode near 0.45 V. The test margin is about 20 mV, so the pair is 16 um x 1 um.
* At 3u x 0.4u the threshold spread was 7.5 mV sigma referred to the output
* (comp_mm, 20 seeds); at 16u x 1u it is 3.5 mV. The latch stays at minimum
* length: at 2u x 0.4-0.5u it regenerated too slowly at ss_hot, and the threshold
* there rose by 16 mV.
XMT S CKN VDDA VDDA sg13_lv_pmos w=2u l=0.3u ng=1             ; L = 0.3 um: 0.4 nA/um off at ff_hot (leakage table)
XMIP XA INP S VDDA sg13_lv_pmos w=16u l=1u ng=8              ; pair offset 0.55 mV from the kit's PMOS A_VT (2.2 mV um) over 16 um2
XMIN XB INN S VDDA sg13_lv_pmos w=16u l=1u ng=8
XM3 OA OB XA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XM4 OB OA XB VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XM5 OA OB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM6 OB OA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMRA XA CKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRB XB CKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRC OA CKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRD OB CKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_xa XA VSS 1f
Cw_xb XB VSS 1f
Cw_inp INP VSS 1f
Cw_inn INN VSS 1f

* NAND SR LATCH
* Equal NOR2 loads on OA and OB; PDI forces the reset side.
XMSA1 SM1 VSS VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSA2 SB OB SM1 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSA3 SB OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSA4 SB VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRA1 RM1 PDI VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMRA2 RB OA RM1 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMRA3 RB OA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRA4 RB PDI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMQ1 Q SB VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u ng=1
XMQ2 Q QB VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u ng=1
XMQ3 Q SB MQ VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQ4 MQ QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQB1 QB RB VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u ng=1
XMQB2 QB Q VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u ng=1
XMQB3 QB RB MQB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQB4 MQB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* LEVEL SHIFTER TO VDDD
XMCL LC RC VDDD VDDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XMCR RC LC VDDD VDDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XMCA LC Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMCB RC QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMCO1 CMP LC VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCO2 CMP LC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends
