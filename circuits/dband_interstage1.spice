* Stagger-tuned interstage transformer, stage 1 to stage 2
.subckt dband_interstage1 c1p c1n b2p b2n vcc vb2 gnd

* 83.0 pH primary on the stage-1 collectors (two turns on TopMetal1, 37.6 um), 27.0 pH
* secondary on the stage-2 bases (one turn on TopMetal2, 3 um inside it). The pair is tuned as one
* loaded network: its two modes sit either side of 140 GHz with the stage capacitances, so the
* primary carries no added capacitor. The rest is the drawn geometry, as printed by budget/coils.py
xt c1p vcc c1n b2p vb2 b2n gnd dband_xfmr lp=102.963p ls=37.112p k=0.547 kr=0.617 khp=0.305 khs=-0.070
+ rdcp=0.864 rdcs=0.102 cee=2.49f cex=0.19f cet=2.62f cte=1.98f ctt=5.20f
+ llp=6.09p lls=6.25p klp=0.159 kls=0.384 ltp=0.55p lts=0.48p

* secondary tuning, 4 fF across the stage-2 bases

* vcc bypass at the primary tap, damped
xcvcc vcc nv cap_cmim w=25.80u l=25.80u
xrdv nv gnd gnd rppd w=30u l=0.5u

* vb2 bypass at the secondary tap: C_b = 2.0 pF, damped as at vb1
xcb vb2 nb cap_cmim w=25.80u l=25.80u
xrd nb gnd gnd rppd w=30u l=0.5u
.ends dband_interstage1
