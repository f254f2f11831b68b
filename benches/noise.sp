* Noise figure at 140 GHz, from .noise
.include circuits/dband_core.spice
.include circuits/dband_amp.spice
xamp rfin rfout vcc 0 iref en dband_amp
.include circuits/dband_coupling.spice

* supply, reference and enable
vdd vcc 0 {vdd}
vrail rail 0 1.5
iiref rail iref 100u
ven ensrc 0 {ven}
ren ensrc en 1k

* 50 ohm source and load
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50

* circuit temperature, for the source's own noise
btemp tc 0 v=temper
rtemp tc 0 1meg

.options method=gear reltol=1e-4
.control
op
let kelvin_circuit = v(tc) + 273.15
noise v(rfout) vsrc lin 1 140e9 140e9
setplot noise1
let source = 4 * 1.380649e-23 * op1.kelvin_circuit * 50
let reference = 4 * 1.380649e-23 * 290 * 50
let factor = 1 + (inoise_spectrum^2 - source) / reference
let nf = 10 * log10(factor)
echo "nf_db = $&nf"
.endc
.end
