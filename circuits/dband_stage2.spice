* Stage 2: differential npn13G2 cascode, 2.6 mA per side
.subckt dband_stage2 b2p b2n c2p c2n vcas2 gnd

* CE units, p side: 2 units at 1.3 mA, as stage 1, from the same replica
xqce_p1 m2p b2p gnd gnd npn13G2 Nx=1
xqce_p2 m2p b2p gnd gnd npn13G2 Nx=1

* CE units, n side
xqce_n1 m2n b2n gnd gnd npn13G2 Nx=1
xqce_n2 m2n b2n gnd gnd npn13G2 Nx=1

* CB units, p side: same count, so the CE collector sits at a matched density
xqcb_p1 c2p vcas2 m2p gnd npn13G2 Nx=1
xqcb_p2 c2p vcas2 m2p gnd npn13G2 Nx=1

* CB units, n side
xqcb_n1 c2n vcas2 m2n gnd npn13G2 Nx=1
xqcb_n2 c2n vcas2 m2n gnd npn13G2 Nx=1

* vcas2 bypass, 0.33 pF beside the CB bases of each side. Only the midpoint of the link
* between the two sides is a virtual ground, so a shared capacitor would leave about
* 10 pH of wire in series with each base, which made fast_cold unstable (mu -0.63).
* rv C_vcas sets the tail of the wake-up, so the bypass is no larger than that.
xcvcas_p vcas2 gnd cap_cmim w=14.9u l=14.9u
xcvcas_n vcas2 gnd cap_cmim w=14.9u l=14.9u

.ends dband_stage2
