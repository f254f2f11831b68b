* Stage 1: differential npn13G2 cascode, 2.6 mA per side
.subckt dband_stage1 b1p b1n c1p c1n vcas1 gnd

* CE units, p side: 2 units at 1.3 mA. Three stages have gain to spare at slow_hot, so each
* stage runs near the density where the cascode's gain levels off rather than at peak fT
xqce_p1 m1p b1p gnd gnd npn13G2 Nx=1
xqce_p2 m1p b1p gnd gnd npn13G2 Nx=1

* CE units, n side
xqce_n1 m1n b1n gnd gnd npn13G2 Nx=1
xqce_n2 m1n b1n gnd gnd npn13G2 Nx=1

* CB units, p side: same count, so the CE collector sits at a matched density
xqcb_p1 c1p vcas1 m1p gnd npn13G2 Nx=1
xqcb_p2 c1p vcas1 m1p gnd npn13G2 Nx=1

* CB units, n side
xqcb_n1 c1n vcas1 m1n gnd npn13G2 Nx=1
xqcb_n2 c1n vcas1 m1n gnd npn13G2 Nx=1

* vcas1 bypass, 0.33 pF beside the CB bases of each side. Only the midpoint of the link
* between the two sides is a virtual ground, so a shared capacitor would leave about
* 10 pH of wire in series with each base, which made fast_cold unstable (mu -0.63).
* rv C_vcas sets the tail of the wake-up, so the bypass is no larger than that.
xcvcas_p vcas1 gnd cap_cmim w=14.9u l=14.9u
xcvcas_n vcas1 gnd cap_cmim w=14.9u l=14.9u

.ends dband_stage1
