* Runs and prints of column_tran and its long form

* The including control section sets currents to the photocurrents in pA, the dark run first.
* Every phase falls from the end of its last step, so the levels are read there, before the edge.
let reset_end = t0 + 10 * step
let signal_end = t0 + 12 * step
let read_end = t0 + 15 * step
let finish = t0 + 16 * step
save v(col) v(outp) v(outn) v(xdut.vcm) v(xdut.xstrip.xpixel.fd) v(xdut.inp) v(xdut.inn)

foreach current $currents
  * Set the photocurrent
  let amps = $current * 1e-12
  alter @iph[dc] = $&amps
  * Hold the step to at most 20 ns, which the deck's truncation tolerances shorten where the
  * nodes move; against 5 ns it about halves the time and moves the gain error by at most 0.002 %
  * and the offset sigma by at most 0.001 mV on the extracted column (doc/column.md, Figures)
  tran 10n $&finish 0 20n uic

  * Read col, fd and vcm as shr and shs open, and the output at the end of step 14
  meas tran col_reset find v(col) at=$&reset_end
  meas tran col_signal find v(col) at=$&signal_end
  meas tran fd_reset find v(xdut.xstrip.xpixel.fd) at=$&reset_end
  meas tran fd_signal find v(xdut.xstrip.xpixel.fd) at=$&signal_end
  meas tran vcm_reset find v(xdut.vcm) at=$&reset_end
  meas tran vcm_signal find v(xdut.vcm) at=$&signal_end
  let differential = v(outp) - v(outn)
  meas tran output find differential at=$&read_end

  * Read what is left across each autozero switch as shs opens
  let across_p = v(xdut.inn) - v(outp)
  let across_n = v(xdut.inp) - v(outn)
  meas tran left_p find across_p at=$&signal_end
  meas tran left_n find across_n at=$&signal_end

  * Output common mode against vcm, and the higher output, over amplify
  let amplify_start = t0 + 13 * step
  let common = (v(outp) + v(outn)) / 2 - v(xdut.vcm)
  meas tran common_high max common from=$&amplify_start to=$&read_end
  meas tran common_low min common from=$&amplify_start to=$&read_end
  meas tran top_p max v(outp) from=$&amplify_start to=$&read_end
  meas tran top_n max v(outn) from=$&amplify_start to=$&read_end

  * Print this run
  let vin = (col_reset - col_signal) * 1e3
  let out = output * 1e3
  let fd = (fd_reset - fd_signal) * 1e3
  echo "vin_{$current}_mv = $&vin"
  echo "out_{$current}_mv = $&out"
  echo "fd_{$current}_mv = $&fd"
  let common_far = common_high * 1e3
  if abs(common_low) > abs(common_high)
    let common_far = common_low * 1e3
  end
  let top = top_p
  if top_n > top_p
    let top = top_n
  end
  echo "cm_{$current}_mv = $&common_far"
  let left = abs(left_p) * 1e6
  if abs(left_n) > abs(left_p)
    let left = abs(left_n) * 1e6
  end
  echo "az_left_{$current}_uv = $&left"
  echo "top_{$current}_v = $&top"
  if $current = 0
    let level = vcm_reset
    let drift = (vcm_signal - vcm_reset) * 1e6
    echo "vcm_shr_v = $&level"
    echo "vcm_step_uv = $&drift"
  end
end
