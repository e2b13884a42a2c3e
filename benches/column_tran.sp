column_tran: one row cycle of the column in the dark, at 50 pA and at 300 pA

Xdut vdd vddpix vss pd col sel tx rst_n shr shs az amp outp outn column
Cloadp outp vss 1p
Cloadn outn vss 1p
Iph pd 0 0

* Row timing
.param ramp = 1u
.param t0 = 5u
.param step = 1.5625u
.param edge = 5n
.param gap = 20n
.func start(k) {t0 + k * step}
.csparam t0 = {t0}
.csparam step = {step}

* Supplies, ramped from 0 V
Vss vss 0 0
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vddpix vddpix 0 pwl(0 0 {ramp} {vdd})

* Pixel controls, vddpix levels
Vrst rst_n 0 pwl(0 0 {start(9)} 0 {start(9) + edge} {vdd})
Vtx tx 0 pwl(0 0 {start(2) + gap} 0 {start(2) + gap + edge} {vdd} {start(3)} {vdd} {start(3) + edge} 0
+ {start(10) + gap} 0 {start(10) + gap + edge} {vdd} {start(11)} {vdd} {start(11) + edge} 0)
Vsel sel 0 pwl(0 0 {start(9) + gap} 0 {start(9) + gap + edge} {vdd} {start(15)} {vdd} {start(15) + edge} 0)

* Readout controls, vdd levels; az is high from power-up and opens 20 ns after shs, so that
* the op-amp still holds the top plates while shs leaves its charge on C_sig, as shr does on C_rst
Vaz az 0 pwl(0 0 {ramp} {vdd} {start(12) + gap} {vdd} {start(12) + gap + edge} 0)
Vshr shr 0 pwl(0 0 {start(9) + gap} 0 {start(9) + gap + edge} {vdd} {start(10)} {vdd} {start(10) + edge} 0)
Vshs shs 0 pwl(0 0 {start(11) + gap} 0 {start(11) + gap + edge} {vdd} {start(12)} {vdd} {start(12) + edge} 0)
Vamp amp 0 pwl(0 0 {start(13) + gap} 0 {start(13) + gap + edge} {vdd} {start(15)} {vdd} {start(15) + edge} 0)

* ngspice holds one maximum step for a whole run, and breakpoints every 2 ns in the sample and
* amplify steps would cost more than a 2 ns step throughout, so the step is held to 5 ns. Every
* phase falls from the end of its last step, so the levels are read there, before the edge.
.options reltol=1e-4
.control
let reset_end = t0 + 10 * step
let signal_end = t0 + 12 * step
let read_end = t0 + 15 * step
let finish = t0 + 16 * step
save v(col) v(outp) v(outn) v(xdut.vcm) v(xdut.xpixel.fd)

foreach current 0 50 300
  * Set the photocurrent
  let amps = $current * 1e-12
  alter @iph[dc] = $&amps
  tran 10n $&finish 0 5n uic

  * Read col, fd and vcm as shr and shs open, and the output at the end of step 14
  meas tran col_reset find v(col) at=$&reset_end
  meas tran col_signal find v(col) at=$&signal_end
  meas tran fd_reset find v(xdut.xpixel.fd) at=$&reset_end
  meas tran fd_signal find v(xdut.xpixel.fd) at=$&signal_end
  meas tran vcm_reset find v(xdut.vcm) at=$&reset_end
  meas tran vcm_signal find v(xdut.vcm) at=$&signal_end
  let differential = v(outp) - v(outn)
  meas tran output find differential at=$&read_end

  * Print this run
  let vin = (col_reset - col_signal) * 1e3
  let out = output * 1e3
  let fd = (fd_reset - fd_signal) * 1e3
  echo "vin_{$current}_mv = $&vin"
  echo "out_{$current}_mv = $&out"
  echo "fd_{$current}_mv = $&fd"
  if $current = 0
    let level = vcm_reset
    let drift = (vcm_signal - vcm_reset) * 1e6
    echo "vcm_shr_v = $&level"
    echo "vcm_step_uv = $&drift"
  end
end
.endc
.end
