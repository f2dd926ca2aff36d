.subckt hopra_bias IREF VBPT VCN VCP VBPREF PDI PDIB VDDA VSS

* IREF runs into a self-cascode NMOS pair whose gate node is VCN itself: VCN sits one
* M5 gate-source voltage above the triode drop of the lower device, which is where
* the amplifier's mirror drains should stay. IREF keeps it live in PD.
* Each PMOS generator copies the amplifier's devices at their current density and
* length, under a copy of their header.

* IREF SELF-CASCODE, VCN
* The pass device joins the pin to the gate line; it carries no DC current and keeps
* pin disturbances off VCN.
XMNP IREF VDDA VCN VSS sg13_lv_nmos w=2u l=0.13u ng=1
* L = 1 um, not M5's 1.5 um: at 1.5 um this pair and its three copies put 2.6 times
* the gate area on VCN, which the sinks' drains kick when PD falls, and every line
* took 85 ns to return (bias_wake, ss_hot).
XMNC IREF VCN NX VSS sg13_lv_nmos w=19u l=1u ng=4            ; M5 copy at its current per square (0.53 uA/um at L = 1 um, M5 0.35 at 1.5 um), gm/ID 21 (tables/gmid_nmos_tt.csv)
XMNB NX VCN VSS VSS sg13_lv_nmos w=3.5u l=2u ng=1           ; triode, puts the mirror drain (FA, FB) at 0.17 V tt, 0.20 V ss_hot

* VBPT, TAIL GATE: 15 UA
XMHT HT PDI VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1         ; header copy, 26 um x 15 / 190
XM0R VBPT VBPT HT VDDA sg13_lv_pmos w=8.9u l=0.5u ng=1       ; M0 copy at 1.8 uA/um, gm/ID 12 (table, L = 0.5 um)
XMKT1 VBPT PDIB KT VSS sg13_lv_nmos w=1u l=0.13u ng=1         ; cut, two in series against leakage
XMKT2 KT PDIB ST VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMST1 ST VCN SXT VSS sg13_lv_nmos w=28.5u l=1u ng=6         ; 1.5 x IREF pair
XMST2 SXT VCN VSS VSS sg13_lv_nmos w=5.25u l=2u ng=1
XMPT VBPT PKB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1        ; park

* VCP, CASCODE GATES: 60 UA
* 60 uA, not 15: VCP is parked at VDDA and carries M7/M8's gates (2 x 192u x 0.5u,
* about 1.5 pF); at 15 uA its slew back to 0.49 V alone took about 70 ns at ss_hot
* (bias_wake with the amplifier's real gate loads).
* The upper device copies M9 at its gate-source drop plus VCP's own: in triode it
* drops the headroom that M9 keeps in the amplifier.
XMHC HC PDI VDDA VDDA sg13_lv_pmos w=11u l=0.13u ng=2        ; header copy, 16 um x 60 / 85
XM9C ZC VCP HC VDDA sg13_lv_pmos w=16u l=0.5u ng=2           ; 4 x the 15 uA size, narrowed so ZC sits at M9's drain (1.02 V tt, 0.94 V ss_hot)
XM7C VCP VCP ZC VDDA sg13_lv_pmos w=160u l=0.5u ng=16        ; M7 copy at 0.40 uA/um, gm/ID 19 (tables/gmid_pmos_tt.csv, L = 0.5 um)
XMKC1 VCP PDIB KC VSS sg13_lv_nmos w=2u l=0.13u ng=1         ; 2 um for 60 uA
XMKC2 KC PDIB SC VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMSC1 SC VCN SXC VSS sg13_lv_nmos w=114u l=1u ng=24          ; 6 x IREF pair
XMSC2 SXC VCN VSS VSS sg13_lv_nmos w=21u l=2u ng=4
XMPC VCP PKB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* VBPREF, M9/M10 GATE AT (K-1) I_T/4: 20 UA
* 20 uA for the M9/M10 gate load of the CMFB preset.
* M9 copy under an M7 copy on VCP, so it sees the amplifier's drain voltage too.
XMHR HR PDI VDDA VDDA sg13_lv_pmos w=3.7u l=0.13u ng=1        ; header copy, 16 um x 20 / 85
XM9R ZR VBPREF HR VDDA sg13_lv_pmos w=26.9u l=0.2u ng=4      ; M9 copy at 0.84 uA/um, gm/ID 18 (tables/gmid_pmos_tt.csv, L = 0.2 um), set so the static CM error spans -6..+7 mV over the corners
XM7R VBPREF VCP ZR VDDA sg13_lv_pmos w=46.5u l=0.5u ng=5     ; M7 copy at 0.48 uA/um
XMKR1 VBPREF PDIB KR VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMKR2 KR PDIB SR VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSR1 SR VCN SXR VSS sg13_lv_nmos w=38u l=1u ng=8            ; 2 x IREF pair
XMSR2 SXR VCN VSS VSS sg13_lv_nmos w=7u l=2u ng=1
XMPR VBPREF PKB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* VCN CHARGE BALANCE AT RELEASE
* When PDI falls, the cut devices join the three sinks' drains (at 0 V in PD) to the
* parked lines. The sinks leave deep triode for saturation and return their channel
* and gate-drain charge to VCN, which rose by 120-190 mV and decayed through the IREF
* diode with a 10-12 ns time constant; VCP, the most sensitive line, followed at -1.5
* times (bias_wake, schematic: 47.6 ns at ss_hot; 13.7 ns in a debug copy whose sinks'
* gates were held at VCN's value).
* This MOS capacitor takes that charge back: its source and drain are on PDI, so its
* channel forms as PDI falls and draws charge from VCN. It carries no DC current and in
* PD its channel is off (VGS = VCN - VDDA < 0).
XMQ PDI VCN PDI VSS sg13_lv_nmos w=94u l=1u ng=2             ; the sinks' L, so its charge tracks theirs over corners; width from sweeps in bias_wake at four corners with the amplifier's real gate loads: 88 um read 55 ns at ff_hot, 94 um 19 ns worst, 106 um 51 ns at ss_cold; at VCN = 0.45 V (tt) 6.9 fF per um, gm/(2 pi fT) from tables/gmid_nmos_tt.csv at L = 1 um, so 0.65 pF

* PARK DRIVE
* Falls slowly after PDI rises, so the sinks are cut before the lines are parked; rises
* fast when PDI falls, to release the lines at once.
XMPKP PKB PDI VDDA VDDA sg13_lv_pmos w=1u l=0.3u ng=1
XMPKN PKB PDI VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1

Cw_ht HT VSS 1f
Cw_hc HC VSS 1f
Cw_hr HR VSS 1f
Cw_pkb PKB VSS 2f

.ends
