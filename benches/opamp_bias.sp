opamp_bias: current of the op-amp's bias core, schematic only

* The core's diode device is probed by its schematic name, so this runs with --schematic
Xdut inp inn inn inp vcm vbn vdd vss opamp
Vss vss 0 0
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}

.control
op
let core = @m.xdut.xcore_n1.xm.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "core_ua = $&core"
.endc
.end
