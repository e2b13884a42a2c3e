* Runs and prints of column_psrr and its long form

* The including control section sets supply to the rippled supply, whose source has its name
let reset_end = t0 + 10 * step
let signal_end = t0 + 12 * step
let read_end = t0 + 15 * step
let finish = t0 + 16 * step
save outp outn xdut.vcm $supply
alter @iph[dc] = 100e-12

* The clean run at 1 ns, the reference of the numerical floor
tran 10n $&finish 0 1n uic
let differential = v(outp) - v(outn)
meas tran output find differential at=$&read_end
let out = output * 1e6
echo "out_fine_uv = $&out"

* The clean run at 2 ns
tran 10n $&finish 0 2n uic
let differential = v(outp) - v(outn)
meas tran output find differential at=$&read_end
let out = output * 1e6
echo "out_clean_uv = $&out"

* The ripple at each phase; its peak is printed from the supply itself, so that a ripple that was
* never applied cannot pass as a perfect rejection
foreach phase 0 90
  alter $supply sin = [ 0 20m 1meg 0 0 $phase ]
  tran 10n $&finish 0 2n uic
  let differential = v(outp) - v(outn)
  meas tran output find differential at=$&read_end
  meas tran vcm_reset find v(xdut.vcm) at=$&reset_end
  meas tran vcm_signal find v(xdut.vcm) at=$&signal_end
  meas tran swing pp v($supply) from=$&t0 to=$&finish
  let out = output * 1e6
  let move = (vcm_signal - vcm_reset) * 1e6
  let peak = swing / 2 * 1e3
  echo "out_{$phase}_uv = $&out"
  echo "vcm_move_{$phase}_uv = $&move"
  echo "ripple_{$phase}_mv = $&peak"
end
