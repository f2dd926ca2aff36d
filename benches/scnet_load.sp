hopra_scnet load on each control line
.options num_threads=1 method=gear reltol=1e-4
VDD vdda 0 {vdd}

* SIGNAL NODES AT THEIR WORKING LEVELS
VINP vinp 0 0.6
VINN vinn 0 0.6
VXP xp 0 0.35
VXN xn 0 0.35
VOP op 0 0.57
VON on 0 0.57
VOUTP voutp 0 0.57
VOUTN voutn 0 0.57
VCMI vcmi 0 0.35
VCMO vcmo 0 0.57

* CONTROL LINES, EACH TURNED ON IN ITS OWN 10 NS SLOT
* A true line rises and a bar line falls: the charge is that of a full switching edge.
VP1 p1 0 PWL(0 0 10n 0 10.2n {vdd})
VP1B p1b 0 PWL(0 {vdd} 20n {vdd} 20.2n 0)
VP1D p1d 0 PWL(0 0 30n 0 30.2n {vdd})
VP1DB p1db 0 PWL(0 {vdd} 40n {vdd} 40.2n 0)
VP2 p2 0 PWL(0 0 50n 0 50.2n {vdd})
VP2B p2b 0 PWL(0 {vdd} 60n {vdd} 60.2n 0)
VP2H p2h 0 PWL(0 0 70n 0 70.2n {vdd})
VP2HB p2hb 0 PWL(0 {vdd} 80n {vdd} 80.2n 0)
VSWAP swap 0 PWL(0 0 90n 0 90.2n {vdd})
VSWAPB swapb 0 PWL(0 {vdd} 100n {vdd} 100.2n 0)

X1 vinp vinn xp xn op on voutp voutn vcmi vcmo p1 p1b p1d p1db p2 p2b p2h p2hb swap swapb vdda 0 hopra_scnet

.control
tran 10p 110n
let vsup = v(vdda)[0]
meas tran q_p1 integ i(vp1) from=9n to=19n
meas tran q_p1b integ i(vp1b) from=19n to=29n
meas tran q_p1d integ i(vp1d) from=29n to=39n
meas tran q_p1db integ i(vp1db) from=39n to=49n
meas tran q_p2 integ i(vp2) from=49n to=59n
meas tran q_p2b integ i(vp2b) from=59n to=69n
meas tran q_p2h integ i(vp2h) from=69n to=79n
meas tran q_p2hb integ i(vp2hb) from=79n to=89n
meas tran q_swap integ i(vswap) from=89n to=99n
meas tran q_swapb integ i(vswapb) from=99n to=109n
let c_p1_ff = abs(q_p1)/vsup*1e15
let c_p1b_ff = abs(q_p1b)/vsup*1e15
let c_p1d_ff = abs(q_p1d)/vsup*1e15
let c_p1db_ff = abs(q_p1db)/vsup*1e15
let c_p2_ff = abs(q_p2)/vsup*1e15
let c_p2b_ff = abs(q_p2b)/vsup*1e15
let c_p2h_ff = abs(q_p2h)/vsup*1e15
let c_p2hb_ff = abs(q_p2hb)/vsup*1e15
let c_swap_ff = abs(q_swap)/vsup*1e15
let c_swapb_ff = abs(q_swapb)/vsup*1e15
echo "c_p1_ff = $&c_p1_ff"
echo "c_p1b_ff = $&c_p1b_ff"
echo "c_p1d_ff = $&c_p1d_ff"
echo "c_p1db_ff = $&c_p1db_ff"
echo "c_p2_ff = $&c_p2_ff"
echo "c_p2b_ff = $&c_p2b_ff"
echo "c_p2h_ff = $&c_p2h_ff"
echo "c_p2hb_ff = $&c_p2hb_ff"
echo "c_swap_ff = $&c_swap_ff"
echo "c_swapb_ff = $&c_swapb_ff"
.endc
.end
