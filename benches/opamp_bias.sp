opamp_bias: bias core current and inner headroom of the op-amp, schematic only

Xdut inp inn inn inp vcm vbn vdd vss opamp
Vss vss 0 0
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}

.control
op

* Probe the core's diode by its schematic name, which only the --schematic netlist has
let core = @m.xdut.xcore_n1.xm.msky130_fd_pr__nfet_01v8[id] * 1e6
let tail = v(xdut.tail)
let fold = v(vdd) - v(xdut.fn)
let sink = v(xdut.sn)
echo "core_ua = $&core"
echo "tail_v = $&tail"
echo "fold_sd_v = $&fold"
echo "sink_v = $&sink"
.endc
.end
