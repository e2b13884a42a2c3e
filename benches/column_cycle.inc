* Supplies and row cycle of the column benches

* Row timing: 16 steps, 5 ns edges and 20 ns gaps
.param ramp = 1u
.param t0 = 5u
.param step = 1.5625u
.param edge = 5n
.param gap = 20n
.func start(k) {t0 + k * step}
.csparam t0 = {t0}
.csparam step = {step}

* Ramp the supplies from 0 V under uic; Vdd and Vddpix stay at 0 V unless a bench alters them
* to a sine
Vss vss 0 0
Vdd_ramp vdd_quiet 0 pwl(0 0 {ramp} {vdd})
Vdd vdd vdd_quiet 0
Vddpix_ramp vddpix_quiet 0 pwl(0 0 {ramp} {vdd})
Vddpix vddpix vddpix_quiet 0

* Scale each control's wave of 0 and 1 by its driver's supply, vddpix for the pixel and vdd for the
* readout, so that its high level follows that supply as a driver's would
Vrst_wave rst_wave 0 pwl(0 0 {start(9)} 0 {start(9) + edge} 1)
Vtx_wave tx_wave 0 pwl(0 0 {start(2) + gap} 0 {start(2) + gap + edge} 1 {start(3)} 1 {start(3) + edge} 0
+ {start(10) + gap} 0 {start(10) + gap + edge} 1 {start(11)} 1 {start(11) + edge} 0)
Vsel_wave sel_wave 0 pwl(0 0 {start(9) + gap} 0 {start(9) + gap + edge} 1 {start(15)} 1 {start(15) + edge} 0)
Brst rst_n 0 v = v(rst_wave) * v(vddpix)
Btx tx 0 v = v(tx_wave) * v(vddpix)
Bsel sel 0 v = v(sel_wave) * v(vddpix)

* az is high from power-up and opens 20 ns after shs, so that the op-amp still holds the top plates
* while shs leaves its charge on C_sig, as shr does on C_rst
Vaz_wave az_wave 0 pwl(0 1 {start(12) + gap} 1 {start(12) + gap + edge} 0)
Vshr_wave shr_wave 0 pwl(0 0 {start(9) + gap} 0 {start(9) + gap + edge} 1 {start(10)} 1 {start(10) + edge} 0)
Vshs_wave shs_wave 0 pwl(0 0 {start(11) + gap} 0 {start(11) + gap + edge} 1 {start(12)} 1 {start(12) + edge} 0)
Vamp_wave amp_wave 0 pwl(0 0 {start(13) + gap} 0 {start(13) + gap + edge} 1 {start(15)} 1 {start(15) + edge} 0)
Baz az 0 v = v(az_wave) * v(vdd)
Bshr shr 0 v = v(shr_wave) * v(vdd)
Bshs shs 0 v = v(shs_wave) * v(vdd)
Bamp amp 0 v = v(amp_wave) * v(vdd)
