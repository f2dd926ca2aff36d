.subckt hopra_scnet VINP VINN XP XN OP ON VOUTP VOUTN VCMI VCMO P1 P1B P1D P1DB P2 P2B P2H P2HB SWAP SWAPB VDDA VSS

* Transmission gates pair an NMOS at L = 0.5 um (vth 0.27 V against 0.44 V at
* L = 0.13 um, gm/ID tables) with a PMOS at L = 0.2 um (vth 0.39 V, less reverse
* short-channel rise than at 0.13 um) twice as wide. At ss_cold 1.14 V both are weak
* near 0.61 V, where the pair gives about 7.5 kohm um of NMOS width (scnet_ron).

* INPUT SWAP
XMSWNPP VINP SWAPB SAP VSS sg13_lv_nmos w=12u l=0.5u ng=2    ; 0.62 kohm, half of S1 + SWAP (2 kohm)
XMSWPPP VINP SWAP SAP VDDA sg13_lv_pmos w=24u l=0.2u ng=4
XMSWNNN VINN SWAPB SAN VSS sg13_lv_nmos w=12u l=0.5u ng=2
XMSWPNN VINN SWAP SAN VDDA sg13_lv_pmos w=24u l=0.2u ng=4
XMSWNPN VINP SWAP SAN VSS sg13_lv_nmos w=12u l=0.5u ng=2
XMSWPPN VINP SWAPB SAN VDDA sg13_lv_pmos w=24u l=0.2u ng=4
XMSWNNP VINN SWAP SAP VSS sg13_lv_nmos w=12u l=0.5u ng=2
XMSWPNP VINN SWAPB SAP VDDA sg13_lv_pmos w=24u l=0.2u ng=4

* S1 SAMPLING, BOTTOM PLATE ON P1D
XMS1NP SAP P1D BP VSS sg13_lv_nmos w=12u l=0.5u ng=2         ; 0.62 kohm, half of S1 + SWAP (2 kohm)
XMS1PP SAP P1DB BP VDDA sg13_lv_pmos w=24u l=0.2u ng=4
XMS1NN SAN P1D BN VSS sg13_lv_nmos w=12u l=0.5u ng=2
XMS1PN SAN P1DB BN VDDA sg13_lv_pmos w=24u l=0.2u ng=4

* S3 CS BOTTOM SHORT ON P2
XMS3N BP P2 BN VSS sg13_lv_nmos w=12u l=0.5u ng=2            ; 0.62 kohm against 1 kohm
XMS3P BP P2B BN VDDA sg13_lv_pmos w=24u l=0.2u ng=4

* CS 1 PF, TOP PLATE ON THE AMPLIFIER INPUT
XCS1P XP BP cap_cmim w=12.9u l=12.9u                          ; 252 fF at tt, 227-277 fF over the corners
XCS2P XP BP cap_cmim w=12.9u l=12.9u
XCS3P XP BP cap_cmim w=12.9u l=12.9u
XCS4P XP BP cap_cmim w=12.9u l=12.9u
XCS1N XN BN cap_cmim w=12.9u l=12.9u
XCS2N XN BN cap_cmim w=12.9u l=12.9u
XCS3N XN BN cap_cmim w=12.9u l=12.9u
XCS4N XN BN cap_cmim w=12.9u l=12.9u

* CF 0.5 PF
XCF1P XP FP cap_cmim w=12.9u l=12.9u
XCF2P XP FP cap_cmim w=12.9u l=12.9u
XCF1N XN FN cap_cmim w=12.9u l=12.9u
XCF2N XN FN cap_cmim w=12.9u l=12.9u

* S2 INPUT RESET ON P1
* An NMOS alone: at VCMI (0.25-0.45 V) the PMOS would see |VGS| below its threshold.
XMS2P XP P1 VCMI VSS sg13_lv_nmos w=6u l=0.5u ng=1           ; 0.64 kohm at 0.45 V against 1 kohm
XMS2N XN P1 VCMI VSS sg13_lv_nmos w=6u l=0.5u ng=1

* S4 CF RESET ON P1D
* Opened with S1 after S2, so its charge lands on a driven plate and not on XP/XN.
XMS4NP FP P1D VCMO VSS sg13_lv_nmos w=6u l=0.5u ng=1         ; 1.24 kohm against 2 kohm
XMS4PP FP P1DB VCMO VDDA sg13_lv_pmos w=12u l=0.2u ng=2
XMS4NN FN P1D VCMO VSS sg13_lv_nmos w=6u l=0.5u ng=1
XMS4PN FN P1DB VCMO VDDA sg13_lv_pmos w=12u l=0.2u ng=2

* S5 FEEDBACK ON P2
XMS5NP FP P2 OP VSS sg13_lv_nmos w=12u l=0.5u ng=2           ; 0.62 kohm, keeps its pole off the crossover
XMS5PP FP P2B OP VDDA sg13_lv_pmos w=24u l=0.2u ng=4
XMS5NN FN P2 ON VSS sg13_lv_nmos w=12u l=0.5u ng=2
XMS5PN FN P2B ON VDDA sg13_lv_pmos w=24u l=0.2u ng=4

* S6 OUTPUT SHORT ON P1
XMS6N OP P1 ON VSS sg13_lv_nmos w=3u l=0.5u ng=1             ; 2.8 kohm against 5 kohm
XMS6P OP P1B ON VDDA sg13_lv_pmos w=6u l=0.2u ng=1

* S7 HOLD ON P2H
XMS7NP OP P2H VOUTP VSS sg13_lv_nmos w=90u l=0.5u ng=20      ; 85 ohm against 100 ohm
XMS7PP OP P2HB VOUTP VDDA sg13_lv_pmos w=180u l=0.2u ng=40
XMS7NN ON P2H VOUTN VSS sg13_lv_nmos w=90u l=0.5u ng=20
XMS7PN ON P2HB VOUTN VDDA sg13_lv_pmos w=180u l=0.2u ng=40

* S7 NEUTRALISATION
* S7's finger stripes couple each output to its own pin by 22.7 fF (extracted), and
* S6 collapses OP and ON in PHI1 while the pins hold. The same coupling from the
* opposite output cancels that step, since ON moves against OP. The MIM moves by
* 10 % over the corners and the stripes do not, so about 2 fF of either sign is left.
* This schematic has no stripes: only the extracted block is balanced.
XCNP VOUTP ON cap_cmim w=4.2u l=3.4u                        ; 22.0 fF, 22.8 fF with its wiring
XCNN VOUTN OP cap_cmim w=4.2u l=3.4u

* S7 CHARGE DUMMIES
* The dummy gates sit on the P2H and P2HB lines themselves. Fed through 1.1 kohm of
* rppd they formed 0.3 ns late, and the pins stayed more than 1 mV from their held
* values for 1.5 ns after P2H fell; driven directly, 0.36-0.51 ns over the corners.
* The low pin still dips by about 0.1 V for 0.3 ns, because S7's NMOS releases its
* charge in the first half of the P2H edge and the dummy takes it in the second half.
XMD7NP VOUTP P2HB VOUTP VSS sg13_lv_nmos w=48.6u l=0.5u ng=20
XMD7PP VOUTP P2H VOUTP VDDA sg13_lv_pmos w=97.2u l=0.2u ng=40
XMD7NN VOUTN P2HB VOUTN VSS sg13_lv_nmos w=48.6u l=0.5u ng=20
XMD7PN VOUTN P2H VOUTN VDDA sg13_lv_pmos w=97.2u l=0.2u ng=40

.ends
