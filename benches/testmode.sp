HOPRA test mode: the sequencer's wake-up count against the transistor crossing
.include $ROOT/benches/hopra_tb.inc
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/hopra.spice
.options num_threads=1
.param tphase = 0
.param pd_cycles = 64

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* CLOCKS; PHI1 RISES AT 1 NS + K 100 NS, TCLK AT 0.3 NS + TPHASE + K 5 NS
VPHI1 phi1 0 PULSE(0 {vdd} 1n 0.2n 0.2n 48.3n 100n)
VPHI2 phi2 0 PULSE(0 {vdd} 51n 0.2n 0.2n 48.3n 100n)
VTCLK tclk 0 PULSE(0 {vddd} {0.3n + tphase} 0.2n 0.2n 2.3n 5n)

* PD STAYS HIGH; TEST_EN RISES AT 10 NS AND HANDS PDI TO PD_SEQ
VPD pd 0 {vddd}
VTEN ten 0 PWL(0 0 10n 0 10.2n {vddd})

* -0.25 V DIFFERENTIAL: WITH SWAP SET THE PINS SETTLE AT +0.5 V
VINP inp 0 0.475
VINN inn 0 0.725

XTB inp inn phi1 phi2 pd ten tclk pdseq swap voutp voutn cmp p1s vdda vddd hopra_tb

* SEQUENCER, ICARUS THROUGH D_COSIM
* The product holds PD_SEQ for 256 cycles. CI runs 64: the release waits for the
* next synchronised P1S edge either way, and the stage's PD state has settled long
* before, so the crossing after the release moves by under 0.1 ns
* (docs/testmode_sweep.md).
* The source carries pd_cycles to the control block, which compiles it into the RTL.
VPDCYCLES pdlength 0 {pd_cycles}
RPDCYCLES pdlength 0 1meg
* Bridges get explicit 100 ps edges and delays; their 1 ns defaults would move the count.
abridge_in [tclk ten cmp p1s] [d_tclk d_ten d_cmp d_p1s] bridge_in
.model bridge_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
aseq [d_tclk d_ten d_cmp d_p1s] [d_pdseq d_swap d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_pass d_done d_thfail] seq
.model seq d_cosim simulation="ivlng" sim_args=["testmode_seq.vvp"]
abridge_out [d_pdseq d_swap d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_pass d_done d_thfail]
+ [pdseq swap c7 c6 c5 c4 c3 c2 c1 c0 pass done thfail] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
RC7 c7 0 1meg
RC6 c6 0 1meg
RC5 c5 0 1meg
RC4 c4 0 1meg
RC3 c3 0 1meg
RC2 c2 0 1meg
RC1 c1 0 1meg
RC0 c0 0 1meg
RPASS pass 0 1meg
RDONE done 0 1meg
RTHF thfail 0 1meg

.save voutp voutn xtb.pd_seq xtb.vtest xtb.vcmo cmp c7 c6 c5 c4 c3 c2 c1 c0 pass done thfail vddd

.control
let pd_cycles = @vpdcycles[dc]
echo "testmode: sequencer PD_CYCLES $&pd_cycles"
shell iverilog -g2012 -Ptestmode_seq.PD_CYCLES=$&pd_cycles -o testmode_seq.vvp $ROOT/benches/testmode_seq.sv $ROOT/rtl/hopra_seq.sv
* ngspice drops trtol to 1 for the whole circuit once XSPICE devices are present.
* The bridges and d_cosim are event-driven, so trtol goes back to the 7 of the
* other whole-circuit benches. At tphase 0 the crossing read 143.633 ns with 7 and
* 143.643 ns with 1, in 389 s of CPU against 701 s (ngspice on the deck that
* signoff wrote for commit 27553fa, without this line).
set xtrtol = 7
stop when v(done) > 0.6
* Steps up to 1 ns: ngspice otherwise caps every step at the 0.1 ns print step, also in held phases.
tran 0.1n 3u 0 1n
let vhalf = v(vddd)[0]/2
if v(done)[length(time) - 1] lt vhalf
  echo "testmode: DONE never rose"
  quit 1
end
if v(thfail)[length(time) - 1] gt vhalf
  echo "testmode: the precheck failed (THFAIL)"
  quit 1
end

* COUNT, READ FROM THE SEQUENCER'S OUTPUTS
let bits = vector(8)
let bits[7] = v(c7)[length(time) - 1]
let bits[6] = v(c6)[length(time) - 1]
let bits[5] = v(c5)[length(time) - 1]
let bits[4] = v(c4)[length(time) - 1]
let bits[3] = v(c3)[length(time) - 1]
let bits[2] = v(c2)[length(time) - 1]
let bits[1] = v(c1)[length(time) - 1]
let bits[0] = v(c0)[length(time) - 1]
let count = 0
let k = 0
while k lt 8
  if bits[k] gt vhalf
    let count = count + 2^k
  end
  let k = k + 1
end

* TRANSISTOR CROSSING OF 2 (VTEST - VCMO) AFTER PD_SEQ FALLS
meas tran tfall WHEN v(xtb.pd_seq)=$&vhalf FALL=1
meas tran vtest_v FIND v(xtb.vtest) AT=$&tfall
meas tran vcmo_v FIND v(xtb.vcmo) AT=$&tfall
let threshold = 2*(vtest_v - vcmo_v)
let vod = v(voutp) - v(voutn)
meas tran tcross WHEN vod=$&threshold RISE=1 TD=$&tfall
let wake_ns = (tcross - tfall)*1e9
let period = 5e-9
let cycles = (tcross - tfall)/period
let count_err_cycles = abs(count - cycles)
echo "threshold_v = $&threshold"
echo "cross_ns = $&wake_ns"
echo "cross_cycles = $&cycles"
echo "count_cycles = $&count"
echo "count_err_cycles = $&count_err_cycles"
.endc
.end
