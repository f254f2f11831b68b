* Stage 3: differential npn13G2 cascode, 3.9 mA per side
.subckt dband_stage3 b3p b3n c3p c3n vcas3 gnd

* CE units, p side: 3 units at 1.3 mA; the output stage has one unit more a side for
* the output swing, at the same density
xqce_p1 m3p b3p gnd gnd npn13G2 Nx=1
xqce_p2 m3p b3p gnd gnd npn13G2 Nx=1
xqce_p3 m3p b3p gnd gnd npn13G2 Nx=1

* CE units, n side
xqce_n1 m3n b3n gnd gnd npn13G2 Nx=1
xqce_n2 m3n b3n gnd gnd npn13G2 Nx=1
xqce_n3 m3n b3n gnd gnd npn13G2 Nx=1

* CB units, p side: same count, so the CE collector sits at a matched density
xqcb_p1 c3p vcas3 m3p gnd npn13G2 Nx=1
xqcb_p2 c3p vcas3 m3p gnd npn13G2 Nx=1
xqcb_p3 c3p vcas3 m3p gnd npn13G2 Nx=1

* CB units, n side
xqcb_n1 c3n vcas3 m3n gnd npn13G2 Nx=1
xqcb_n2 c3n vcas3 m3n gnd npn13G2 Nx=1
xqcb_n3 c3n vcas3 m3n gnd npn13G2 Nx=1

* vcas3 bypass, 0.33 pF beside the CB bases of each side. Only the midpoint of the link
* between the two sides is a virtual ground, so a shared capacitor would leave about
* 10 pH of wire in series with each base, which made fast_cold unstable (mu -0.63).
* rv C_vcas sets the tail of the wake-up, so the bypass is no larger than that.
xcvcas_p vcas3 gnd cap_cmim w=14.9u l=14.9u
xcvcas_n vcas3 gnd cap_cmim w=14.9u l=14.9u

.ends dband_stage3
