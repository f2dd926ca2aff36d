hopra_scnet switch resistance over node voltage
.options num_threads=1 reltol=1e-6
VDD vdda 0 {vdd}
VHI hi 0 {vdd}
VX vx 0 0.5

* Each instance closes one group of switches and carries a 2 mV drop across it; vs
* sweeps the node voltage. Internal plates are read as xname.bp, xname.fp.
VS vs 0 0.5
VPLUS vp vs 1m
VMINUS vs vm 1m

* S1 + SWAP STRAIGHT AND S3
VAP ap vp 0
VAN an vm 0
XA ap an vx vx vx vx vx vx vx vx 0 hi hi 0 hi 0 0 hi 0 hi vdda 0 hopra_scnet

* S1 + SWAP CROSSED
VBP bp vp 0
VBN bn vm 0
XB bp bn vx vx vx vx vx vx vx vx 0 hi hi 0 hi 0 0 hi hi 0 vdda 0 hopra_scnet

* S5 AND S4
VCP cop vp 0
VCN con vp 0
VCM ccm vm 0
XC vx vx vx vx cop con vx vx vx ccm 0 hi hi 0 hi 0 0 hi 0 hi vdda 0 hopra_scnet

* S2
VDP dxp vp 0
VDN dxn vp 0
XD vx vx dxp dxn vx vx vx vx vs vx hi 0 0 hi 0 hi 0 hi 0 hi vdda 0 hopra_scnet

* S6
VEP eop vp 0
XE vx vx vx vx eop vs vx vx vx vx hi 0 0 hi 0 hi 0 hi 0 hi vdda 0 hopra_scnet

* S7
VFP fop vp 0
VFN fon vp 0
XF vx vx vx vx fop fon vs vs vx vx 0 hi 0 hi 0 hi hi 0 0 hi vdda 0 hopra_scnet

.control
dc VS 0.1 1.1 0.005
let ia = -i(VAP)
let ib = -i(VBP)
let r_swap_p = (v(ap) - v(xa.bp))/ia
let r_swap_n = (v(xa.bn) - v(an))/ia
let r_cross_p = (v(bp) - v(xb.bn))/ib
let r_cross_n = (v(xb.bp) - v(bn))/ib
let r_s3 = (v(xa.bp) - v(xa.bn))/ia
let r_s5p = (v(cop) - v(xc.fp))/(-i(VCP))
let r_s5n = (v(con) - v(xc.fn))/(-i(VCN))
let r_s4p = (v(xc.fp) - v(ccm))/(-i(VCP))
let r_s4n = (v(xc.fn) - v(ccm))/(-i(VCN))
let r_s2p = (v(dxp) - v(vs))/(-i(VDP))
let r_s2n = (v(dxn) - v(vs))/(-i(VDN))
let r_s6 = (v(eop) - v(vs))/(-i(VEP))
let r_s7p = (v(fop) - v(vs))/(-i(VFP))
let r_s7n = (v(fon) - v(vs))/(-i(VFN))

* Node ranges: input CM 0.3-0.9 V with 0.125 V per side; VCMI 0.35 V and VCMO
* 0.57 V with margin; the outputs' 0.32-0.82 V swing with margin.
meas dc swap_p_ohm MAX r_swap_p FROM=0.175 TO=1.025
meas dc swap_n_ohm MAX r_swap_n FROM=0.175 TO=1.025
meas dc cross_p_ohm MAX r_cross_p FROM=0.175 TO=1.025
meas dc cross_n_ohm MAX r_cross_n FROM=0.175 TO=1.025
meas dc s3_ohm MAX r_s3 FROM=0.175 TO=1.025
meas dc s2p_ohm MAX r_s2p FROM=0.25 TO=0.45
meas dc s2n_ohm MAX r_s2n FROM=0.25 TO=0.45
meas dc s4p_ohm MAX r_s4p FROM=0.5 TO=0.65
meas dc s4n_ohm MAX r_s4n FROM=0.5 TO=0.65
meas dc s5p_ohm MAX r_s5p FROM=0.3 TO=0.85
meas dc s5n_ohm MAX r_s5n FROM=0.3 TO=0.85
meas dc s6_ohm MAX r_s6 FROM=0.3 TO=0.85
meas dc s7p_ohm MAX r_s7p FROM=0.3 TO=0.85
meas dc s7n_ohm MAX r_s7n FROM=0.3 TO=0.85
let s1_swap_ohm = max(max(swap_p_ohm, swap_n_ohm), max(cross_p_ohm, cross_n_ohm))
let s2_ohm = max(s2p_ohm, s2n_ohm)
let s4_ohm = max(s4p_ohm, s4n_ohm)
let s5_ohm = max(s5p_ohm, s5n_ohm)
let s7_ohm = max(s7p_ohm, s7n_ohm)
echo "s1_swap_ohm = $&s1_swap_ohm"
echo "s2_ohm = $&s2_ohm"
echo "s4_ohm = $&s4_ohm"
echo "s5_ohm = $&s5_ohm"
echo "s7_ohm = $&s7_ohm"
.endc
.end
