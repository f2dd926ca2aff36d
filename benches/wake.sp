HOPRA wake-up from power-down at the worst clock phase
.include $ROOT/benches/hopra_tb.inc
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/hopra.spice
.options num_threads=1
.param trel = 101.5n

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* CLOCKS RUN THROUGHOUT; PHI1 RISES AT 1 NS + K 100 NS
VPHI1 phi1 0 PULSE(0 {vdd} 1n 0.2n 0.2n 48.3n 100n)
VPHI2 phi2 0 PULSE(0 {vdd} 51n 0.2n 0.2n 48.3n 100n)
VTCLK tclk 0 PULSE(0 {vddd} 0.3n 0.2n 0.2n 2.3n 5n)

* PD FROM THE DC STATE, RELEASED AT TREL
VPD pd 0 PWL(0 {vddd} {trel} {vddd} {trel+0.2n} 0)
VTEN ten 0 0
VPDSEQ pdseq 0 0
VSWAP swap 0 0

* +0.25 V DIFFERENTIAL: THE PINS SETTLE AT +0.5 V
VINP inp 0 0.725
VINN inn 0 0.475

XTB inp inn phi1 phi2 pd ten tclk pdseq swap voutp voutn cmp p1s vdda vddd hopra_tb
.save voutp voutn

.control
* RELEASE OFFSETS
* The two sides of the cliff that the full sweep found at every corner (benches/
* wake_sweep.sp, make wake-sweep, docs/wake_sweep.md): just before PHI1 rises, PRE
* captures that PHI1; 1 ns earlier it misses it and runs to the end of the next. Wake
* falls linearly with the offset everywhere else, and the sweep read it at least
* 50 ns lower after the other three PHI edges.
* The offsets count from 0, where PHI1 rises at 1 ns. A copy that released 100 ns
* later, as the sweep does, read the same PHI2 ends within 1 uV at ss_hot (core and
* scnet extracted, commit 8477bd3), and took a quarter longer.
* Each tran opens a new plot, so what outlives a run is kept in variables.
set offsets = ( 98.9e-9 99.9e-9 )
set noffset = 2
set worst = 0
set worst_offset = 0
let nsample = 6
let index = 1
while index le $noffset
  set offset = $offsets[$&index]
  let trel = $offset
  alterparam trel = $&trel
  reset
  * Steps up to 1 ns: ngspice otherwise caps every step at the 0.1 ns print step, also in held phases.
  tran 0.1n 600n 0 1n

  * PHI2 ends just before S7 opens; the last one is the settled value
  let vod = v(voutp) - v(voutn)
  let samples = vector(nsample)
  let k = 0
  while k lt nsample
    let tk = 99.4e-9 + k*100e-9
    meas tran vk find vod at=$&tk
    let samples[k] = vk
    echo "  PHI2 end at $&tk s: $&vk V"
    let k = k + 1
  end
  let settled = samples[nsample - 1]
  let tolerance = 1e-3*abs(settled)
  let drift = abs(samples[nsample - 2] - settled)
  if drift gt tolerance
    echo "wake: output still moving at the end of the run, release offset $offset"
    quit 1
  end

  * end of the first PHI2 from which every later one is within 0.1 %
  let last_out = -1
  let k = 0
  while k lt nsample
    let error = abs(samples[k] - settled)
    if error gt tolerance
      let last_out = k
    end
    let k = k + 1
  end
  let wake = 99.4e-9 + (last_out + 1)*100e-9 - trel
  let wake_point_ns = wake*1e9
  echo "release offset $offset s: wake $&wake_point_ns ns, settled $&settled V"
  if wake gt $worst
    set worst = "$&wake"
    set worst_offset = $offset
  end

  let index = index + 1
end
let wake_ns = $worst*1e9
let worst_offset_ns = $worst_offset*1e9
echo "worst_offset_ns = $&worst_offset_ns"
echo "wake_ns = $&wake_ns"
.endc
.end
