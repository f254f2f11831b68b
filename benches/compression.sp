* Output 1 dB compression of the amplifier at 140 GHz, EN high
.include circuits/dband_core.spice
.include circuits/dband_amp.spice
xamp rfin rfout vcc 0 iref en dband_amp

* supply, reference and enable
vdd vcc 0 {vdd}
vrail rail 0 1.5
iiref rail iref 100u
ven ensrc 0 {ven}
ren ensrc en 1k

* 140 GHz source behind 50 ohm, 50 ohm load
vs src 0 dc 0 sin(0 1m 140e9)
rs src rfin 50
rload rfout 0 50

.options method=gear reltol=1e-4 noinit
.save v(src) v(rfout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Available input power of each step in dBm, 1 dB apart round compression. Every value
* sits in its own parentheses, because compose reads "-40 -38" as one expression.
compose pin_dbm values (-60) (-55) (-50) (-45) (-40) (-36) (-33) (-31) (-30) (-29) (-28) (-27) (-26) (-25) (-24) (-23) (-22) (-20) (-18) (-14)
let amplitude = sqrt(8 * 50 * 1e-3 * 10^(pin_dbm / 10))

* 49 periods (350 ps) for every step. The stop is a round number because $& prints six
* digits, and every table must end exactly at the planned stop.
let stop = 0 * pin_dbm + 350e-12
let step = vector(length(pin_dbm))
setscale step
wrdata compression_plan.txt amplitude stop
let duration = stop[0]

* Gear damps the tanks at 1/40 of a period (0.5 dB less small-signal gain than at 1/160),
* so the step is held to 1/160 of a period, 7840 steps a power level.
let maxstep = 1 / 140e9 / 160

* One transient per level, each from the EN-high operating point. The reset clears the
* last level's end state, from which the next operating point does not converge.
let index = 0
while index < length(pin_dbm)
  let level = amplitude[index]
  reset
  alter @vs[sin] = [ 0 $&level 140e9 ]
  tran $&maxstep $&duration 0 $&maxstep
  wrdata compression_{$&index}.txt v(src) v(rfout)
  setplot const
  let index = index + 1
end
.endc
.end
