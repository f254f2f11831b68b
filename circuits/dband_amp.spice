* D-band receive amplifier
.subckt dband_amp rfin rfout vcc gnd iref en
xin rfin b1p b1n vb1 gnd dband_balun_in
xis1 c1p c1n b2p b2n vcc vb2 gnd dband_interstage1
xis2 c2p c2n b3p b3n vcc vb3 gnd dband_interstage2
xout c3p c3n rfout vcc gnd dband_balun_out
xcore b1p b1n c1p c1n b2p b2n c2p c2n b3p b3n c3p c3n vb1 vb2 vb3 iref en vcc gnd dband_core
.ends dband_amp
