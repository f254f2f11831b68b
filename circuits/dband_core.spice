* Drawn core: both cascode stages and the bias generator
.subckt dband_core b1p b1n c1p c1n b2p b2n c2p c2n vb1 vb2 iref en vcc gnd
xs1 b1p b1n c1p c1n vcas1 gnd dband_stage1
xs2 b2p b2n c2p c2n vcas2 gnd dband_stage2
xbias iref en vcc gnd vb1 vb2 vcas1 vcas2 dband_bias
.ends dband_core
