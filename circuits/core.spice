.subckt hopra_core XP XN OP ON VCMO VBPT VCN VCP VBPREF P1 P1B P2 P2B PRE PREB PDI VDDA VSS

XAMP XP XN OP ON VCMCTL VBPT VCN VCP PDI VDDA VSS hopra_amp
XCMFB OP ON VCMCTL VCMO VBPREF P1 P1B P2 P2B PRE PREB VDDA VSS hopra_cmfb

.ends
