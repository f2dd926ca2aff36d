.subckt hopra_amp XP XN OP ON VCMCTL VBPT VCN VCP PDI VDDA VSS

* Side A folds into FA and drives ON, side B folds into FB and drives OP, so a rise
* of XP lowers OP. M1b and M2b feed the diode halves of the two 1:3 mirrors, whose
* outputs land on the opposite folding node.

* TAIL
XMH0 HS0 PDI VDDA VDDA sg13_lv_pmos w=40u l=0.13u ng=8       ; 15 mV at 300 uA, off in PD in series with M0
XM0 TAIL VBPT HS0 VDDA sg13_lv_pmos w=176u l=0.5u ng=16      ; I_T 300 uA at 1.7 uA/um, gm/ID 12 (table, L = 0.5 um)

* INPUT HALVES
* Bulk on the common source, so the four halves share one well.
XM1A FB XP TAIL TAIL sg13_lv_pmos w=72u l=0.2u ng=12         ; I_T/4 at 1.04 uA/um, gm/ID 18 (table, L = 0.2 um)
XM1B G3 XP TAIL TAIL sg13_lv_pmos w=72u l=0.2u ng=12
XM2A FA XN TAIL TAIL sg13_lv_pmos w=72u l=0.2u ng=12
XM2B G4 XN TAIL TAIL sg13_lv_pmos w=72u l=0.2u ng=12

* MIRROR A, 1:3 INTO FA
XM11 G3 VCN D3B VSS sg13_lv_nmos w=60u l=1u ng=6             ; M5 density at half its current, so D3B sits at FA
XM3B D3B G3 VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2           ; 7.1 uA/um, gm/ID 13 (table, L = 0.3 um), gate node 0.1 pF
XM3A1 FA G3 VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
XM3A2 FA G3 VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
XM3A3 FA G3 VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2

* MIRROR B, 1:3 INTO FB
XM12 G4 VCN D4B VSS sg13_lv_nmos w=60u l=1u ng=6
XM4B D4B G4 VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
XM4A1 FB G4 VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
XM4A2 FB G4 VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
XM4A3 FB G4 VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2

* NMOS CASCODES
* L = 1 um: the mirror outputs leave about 4 kohm on each folding node, so the
* cascode's own gain sets the DC gain.
XM5 ON VCN FA VSS sg13_lv_nmos w=120u l=1u ng=12             ; 150 uA at 1.25 uA/um, gm/ID 17, gm/gds 24 (table, L = 1 um)
XM6 OP VCN FB VSS sg13_lv_nmos w=120u l=1u ng=12

* PMOS CASCODES
XM7 ON VCP SA VDDA sg13_lv_pmos w=192u l=0.5u ng=16          ; 0.78 uA/um, gm/ID 16 (table, L = 0.5 um)
XM8 OP VCP SB VDDA sg13_lv_pmos w=192u l=0.5u ng=16

* PMOS SOURCES ON VCMCTL
XM9 SA VCMCTL HA VDDA sg13_lv_pmos w=80u l=0.3u ng=8         ; 131 uA at 1.64 uA/um, gm/ID 13.5 (table, L = 0.3 um)
XM10 SB VCMCTL HB VDDA sg13_lv_pmos w=80u l=0.3u ng=8
XMH9 HA PDI VDDA VDDA sg13_lv_pmos w=24u l=0.13u ng=4        ; 11 mV at 150 uA
XMH10 HB PDI VDDA VDDA sg13_lv_pmos w=24u l=0.13u ng=4

* WIRING
Cw_g3 G3 VSS 20f
Cw_g4 G4 VSS 20f
Cw_fa FA VSS 10f
Cw_fb FB VSS 10f
Cw_tail TAIL VSS 10f
Cw_sa SA VSS 5f
Cw_sb SB VSS 5f

.ends
