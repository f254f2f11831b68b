* Stage-2 and stage-3 collector balance at 140 GHz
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

.options method=gear reltol=1e-4
.control
op
ac lin 1 140e9 140e9
let ratio = v(xamp.c2p) / v(xamp.c2n)
let gain = abs(db(ratio))
let phase = abs(180 - abs(cph(ratio) * 180 / pi))
echo "gain_db = $&gain"
echo "phase_deg = $&phase"
let ratio3 = v(xamp.c3p) / v(xamp.c3n)
let gain3 = abs(db(ratio3))
let phase3 = abs(180 - abs(cph(ratio3) * 180 / pi))
echo "gain3_db = $&gain3"
echo "phase3_deg = $&phase3"
.endc
.end
