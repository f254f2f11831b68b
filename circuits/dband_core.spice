* Drawn core: three cascode stages and the bias generator
.subckt dband_core b1p b1n c1p c1n b2p b2n c2p c2n b3p b3n c3p c3n vb1 vb2 vb3 iref en vcc gnd
xs1 b1p b1n c1p c1n vcas1 gnd dband_stage1
xs2 b2p b2n c2p c2n vcas2 gnd dband_stage2
xs3 b3p b3n c3p c3n vcas3 gnd dband_stage3
xbias iref en vcc gnd vb1 vb2 vb3 vcas1 vcas2 vcas3 dband_bias
.ends dband_core
