* Multiplier memory, sampled noise current estimated from .noise
* It reads the memory device's operating point by name, which the extracted netlist renumbers,
* so it runs the multiplier's schematic under the probe variant's name, with its probes idle.
.include $ROOT/build/probe/mult_probe.spice
vdd vdd 0 {vdd}
vss vss 0 0
vp p 0 dc 1.0 ac 1
vn n 0 1.0
vns ns 0 1.0
vref ref 0 1.0
iib vdd ib 10u

* Hold with the memory diode-connected, narrow range
vrng rng 0 {vdd}
vrngb rngb 0 0
vhold hold 0 {vdd}
vholdb holdb 0 0
vaz az 0 {vdd}
vazb azb 0 0
vpd pd 0 0
vpdn pdn 0 {vdd}
xm vdd vss p n ns ref ib rng rngb hold holdb az azb pd pdn mult_probe

.control
set num_threads=1
optran 0 0 0 50n 20u 0
op

* Take the memory's effective transconductance with its rhigh degeneration from the operating point
let ids = @n.xm.xmm.nsg13_hv_nmos[ids]
let gm = @n.xm.xmm.nsg13_hv_nmos[gm]
let gmb = @n.xm.xmm.nsg13_hv_nmos[gmb]
let rdeg = v(xm.mmd)/ids
let gmeff = gm/(1 + (gm + gmb)*rdeg)
let gmus = 1e6*gmeff
echo "memory_gm_us = $&gmus"
set gmeffv = $&gmeff

* Integrate the gate noise in hold from 10 Hz to 1 GHz
* ngspice has no periodic noise analysis, so the noise held at the end of hold is estimated as
* the noise on the gate while the memory is diode-connected, times its transconductance.
noise v(xm.g) vp dec 20 10 1g
setplot noise2
let vgnoise = onoise_total
let inoise = 1e9*$gmeffv*vgnoise
let vguv = 1e6*vgnoise
echo "memory_gate_noise_uv = $&vguv"
echo "memory_noise_na = $&inoise"
.endc
.end
