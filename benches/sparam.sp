* S-parameters of the amplifier, EN high
.include circuits/dband_core.spice
.include circuits/dband_amp.spice
xamp rfin rfout vcc 0 iref en dband_amp
.include circuits/dband_coupling.spice

* supply, reference and enable
.param iref=100u
vdd vcc 0 {vdd}
vrail rail 0 1.5
iiref rail iref {iref}
ven ensrc 0 {ven}
ren ensrc en 1k

* 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.options method=gear reltol=1e-4
.control
op
sp lin 300 1e9 300e9
let Rbase = 50
wrs2p sparam.s2p
.endc
.end
