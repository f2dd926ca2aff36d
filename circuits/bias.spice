.subckt hopra_bias IREF VBPT VCN VCP VBPREF PDI PDIB VDDA VSS

* IREF runs into a self-cascode NMOS pair whose gate node VCNS also drives the three
* sinks. The amplifier's cascode gates hang on VCN behind XRF, so the sinks' release
* charge is taken up by the IREF diode on the small VCNS node and does not have to
* be pulled out of the amplifier's 7 pF. IREF keeps both live in PD.
* Each PMOS generator copies the amplifier's devices at their current density and
* length, under a copy of their header.

* IREF SELF-CASCODE, VCNS
* The pass device joins the pin to the gate line; it carries no DC current and keeps
* pin disturbances off VCNS.
XMNP IREF VDDA VCNS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* L = 1 um, not M5's 1.5 um: at 1.5 um this pair and its three copies put 2.6 times
* the gate area on the line, and every line took 85 ns to return (bias_wake, ss_hot).
XMNC IREF VCNS NX VSS sg13_lv_nmos w=19u l=1u ng=4           ; M5 copy at its current per square (0.53 uA/um at L = 1 um, M5 0.35 at 1.5 um), gm/ID 21 (tables/gmid_nmos_tt.csv)
XMNR NX VDDA NB VSS sg13_lv_nmos w=2u l=0.13u ng=1           ; always on, copy of the sinks' middle cuts at 5 uA/um
XMNB NB VCNS VSS VSS sg13_lv_nmos w=3.5u l=2u ng=1          ; triode, puts the mirror drain (FA, FB) at 0.17 V tt, 0.20 V ss_hot

* VCN FILTER
* About 2.2 kohm (1.5 squares of rhigh) against the amplifier's 7 pF of cascode gates
* and XMCN. At 9 kohm the IREF diode no longer held VCN below a few tens of MHz:
* VCN followed a common-mode disturbance of FA, FB and the mirror drains, and the
* mirror's measured pole fell by a fifth (loop, fp3_ratio).
XRF VCNS VCN VSS rhigh w=1u l=1.5u
* Behind XRF, VCN's own capacitance is mostly gate to FA, FB and the mirror drains,
* which move together under a common-mode disturbance. This MOS capacitor holds it
* to VSS, as the sinks' gates did before they moved to VCNS.
XMCN VSS VCN VSS VSS sg13_lv_nmos w=200u l=2u ng=20           ; about 5 pF, inverted at VCN

* SINKS
* Each sink is cut twice in PD. The drain cut separates it from its parked line and
* the middle cut opens its self-cascode, while XMD* holds the drain at VCNS. The
* upper device then sits off with its drain near its working voltage, so at release
* it only forms its weak-inversion channel. A sink left on in PD sits in deep triode
* at VGS = VCN and returns about 0.35 pC to the line when PD falls.

* VBPT, TAIL GATE: 15 UA
XMHT HT PDI VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1         ; header copy, 26 um x 15 / 190
XM0R VBPT VBPT HT VDDA sg13_lv_pmos w=8.9u l=0.5u ng=1       ; M0 copy at 1.8 uA/um, gm/ID 12 (table, L = 0.5 um)
XMKT1 VBPT PDIB KT VSS sg13_lv_nmos w=1u l=0.13u ng=1         ; drain cut, two in series against leakage
XMKT2 KT PDIB ST VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDT ST PDI VCNS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1          ; drain hold in PD; no current once settled, so minimum width
XMST1 ST VCNS SXT VSS sg13_lv_nmos w=28.5u l=1u ng=6         ; 1.5 x IREF pair
XMGT SXT PDIB TT VSS sg13_lv_nmos w=3u l=0.13u ng=1            ; middle cut, 15 uA at 5 uA/um as XMNR
XMST2 TT VCNS VSS VSS sg13_lv_nmos w=5.25u l=2u ng=1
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
XMDC SC PDI VCNS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1          ; drain hold in PD
XMSC1 SC VCNS SXC VSS sg13_lv_nmos w=114u l=1u ng=24          ; 6 x IREF pair
XMGC SXC PDIB TC VSS sg13_lv_nmos w=12u l=0.13u ng=2           ; middle cut, 60 uA at 5 uA/um as XMNR
XMSC2 TC VCNS VSS VSS sg13_lv_nmos w=21u l=2u ng=4
XMPC VCP PKB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* VBPREF, M9/M10 GATE AT (K-1) I_T/4: 20 UA
* 20 uA for the M9/M10 gate load of the CMFB preset.
* M9 copy under an M7 copy on VCP, so it sees the amplifier's drain voltage too.
XMHR HR PDI VDDA VDDA sg13_lv_pmos w=3.7u l=0.13u ng=1        ; header copy, 16 um x 20 / 85
XM9R ZR VBPREF HR VDDA sg13_lv_pmos w=26.9u l=0.2u ng=4      ; M9 copy at 0.84 uA/um, gm/ID 18 (tables/gmid_pmos_tt.csv, L = 0.2 um), set so the static CM error spans -6..+7 mV over the corners
XM7R VBPREF VCP ZR VDDA sg13_lv_pmos w=46.5u l=0.5u ng=5     ; M7 copy at 0.48 uA/um
XMKR1 VBPREF PDIB KR VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMKR2 KR PDIB SR VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDR SR PDI VCNS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1          ; drain hold in PD
XMSR1 SR VCNS SXR VSS sg13_lv_nmos w=38u l=1u ng=8            ; 2 x IREF pair
XMGR SXR PDIB TR VSS sg13_lv_nmos w=4u l=0.13u ng=1            ; middle cut, 20 uA at 5 uA/um as XMNR
XMSR2 TR VCNS VSS VSS sg13_lv_nmos w=7u l=2u ng=1
XMPR VBPREF PKB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* PARK DRIVE
* Falls slowly after PDI rises, so the sinks are cut before the lines are parked; rises
* fast when PDI falls, to release the lines at once.
XMPKP PKB PDI VDDA VDDA sg13_lv_pmos w=1u l=0.3u ng=1
XMPKN PKB PDI VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1

Cw_ht HT VSS 1f
Cw_hc HC VSS 1f
Cw_hr HR VSS 1f
Cw_pkb PKB VSS 2f
Cw_vcns VCNS VSS 5f

.ends
