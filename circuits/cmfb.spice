.subckt hopra_cmfb OP ON VCMCTL VCMO VBPREF P1 P1B P2 P2B PRE PREB VDDA VSS

* Every node here sits between 0.5 and 0.8 V, so each transmission gate pairs a
* long NMOS (L = 0.5 um, vth 0.27 V, gm/ID table) with a PMOS at L = 0.2 um.
* Bottom plates (MINUS) face the driven output side, to keep their parasitic off
* VCMCTL.

* SENSE CAPACITORS
XCC1 VCMCTL OP cap_cmim w=11.5u l=11.5u                      ; 0.20 pF; with Cr, 0.4 pF a side in PHI2 against 0.41 pF of M9/M10 gates
XCC2 VCMCTL ON cap_cmim w=11.5u l=11.5u

* REFRESH CAPACITORS
XCR1 RB1 RA1 cap_cmim w=11.5u l=11.5u                      ; equal to Cc, so each PHI2 removes half of the error on Cc
XCR2 RB2 RA2 cap_cmim w=11.5u l=11.5u

* REFRESH ON P1
XMR1AN RA1 P1 VCMO VSS sg13_lv_nmos w=0.5u l=0.5u ng=1       ; 16 kohm at ss_cold, 3 ns on 0.2 pF; small, as their charge is left on Cr
XMR1AP RA1 P1B VCMO VDDA sg13_lv_pmos w=1u l=0.2u ng=1
XMR1BN RB1 P1 VBPREF VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMR1BP RB1 P1B VBPREF VDDA sg13_lv_pmos w=1u l=0.2u ng=1
XMR2AN RA2 P1 VCMO VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMR2AP RA2 P1B VCMO VDDA sg13_lv_pmos w=1u l=0.2u ng=1
XMR2BN RB2 P1 VBPREF VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMR2BP RB2 P1B VBPREF VDDA sg13_lv_pmos w=1u l=0.2u ng=1

* TRANSFER ON P2
XMT1AN RA1 P2 OP VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMT1AP RA1 P2B OP VDDA sg13_lv_pmos w=4u l=0.2u ng=1
XMT1BN RB1 P2 VCMCTL VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMT1BP RB1 P2B VCMCTL VDDA sg13_lv_pmos w=4u l=0.2u ng=1
XMT2AN RA2 P2 ON VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMT2AP RA2 P2B ON VDDA sg13_lv_pmos w=4u l=0.2u ng=1
XMT2BN RB2 P2 VCMCTL VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMT2BP RB2 P2B VCMCTL VDDA sg13_lv_pmos w=4u l=0.2u ng=1

* PRESET WHILE PRE
* With VCMCTL at VBPREF the amplifier pushes its common-mode current error (gm of
* M9/M10 times the replica's miss, about 20 uA at ff_hot) through these switches
* and the VCMO pin; what drops across them is left on Cc when PRE ends. The output
* switches are wide for that reason; their own channel charge lands on OP/ON, which
* the amplifier drives, so it does not reach Cc.
XMPON OP PRE VCMO VSS sg13_lv_nmos w=12u l=0.5u ng=2         ; about 0.6 kohm at ss_cold (twice the old 6u); halves the drop the CM current leaves on Cc
XMPOP OP PREB VCMO VDDA sg13_lv_pmos w=24u l=0.2u ng=4
XMPNN ON PRE VCMO VSS sg13_lv_nmos w=12u l=0.5u ng=2
XMPNP ON PREB VCMO VDDA sg13_lv_pmos w=24u l=0.2u ng=4
* VCMCTL floats after PRE, so every charge its switch leaves there stays on Cc: at
* 12u/0.2u the PMOS left about -6 mV on Cc when PRE ended. It only has to follow
* VBPREF as the bias wakes (lag read in wake at ff_hot: a few ns on 0.8 pF), so it is small.
XMPCN VCMCTL PRE VBPREF VSS sg13_lv_nmos w=1u l=0.5u ng=1    ; nearly off at 0.85 V; kept small, its charge also lands on VCMCTL
XMPCP VCMCTL PREB VBPREF VDDA sg13_lv_pmos w=2u l=0.2u ng=1  ; within 1 mV of VBPREF 50 ns after release (wake, ff_hot)

.ends
