* Stagger-tuned interstage transformer, stage 2 to stage 3
.subckt dband_interstage2 c2p c2n b3p b3n vcc vb3 gnd

* 83.0 pH primary on the stage-2 collectors (two turns on TopMetal1, 37.6 um), 27.0 pH
* secondary on the stage-3 bases (one turn on TopMetal2, 3 um inside it). The pair is tuned as one
* loaded network: its two modes sit either side of 140 GHz with the stage capacitances, so the
* primary carries no added capacitor. The rest is the drawn geometry, as printed by budget/coils.py
xt c2p vcc c2n b3p vb3 b3n gnd dband_xfmr lp=60.890p ls=35.213p k=0.558 kr=0.672 khp=0.323 khs=-0.068
+ rdcp=0.903 rdcs=0.104 cee=2.56f cex=0.23f cet=2.74f cte=2.20f ctt=5.57f
+ llp=5.54p lls=6.31p klp=0.154 kls=0.385 ltp=0.55p lts=0.48p

* primary tuning across the stage-2 collectors
xcprim c2p c2n cap_cmim w=1.83u l=1.83u

* secondary tuning, 4 fF across the stage-3 bases
xctune b3p b3n cap_cmim w=1.87u l=1.87u

* vcc bypass at the primary tap, damped
xcvcc vcc nv cap_cmim w=25.80u l=25.80u
xrdv nv gnd gnd rppd w=30u l=0.5u

* vb3 bypass at the secondary tap: C_b = 2.0 pF, damped as at vb1
xcb vb3 nb cap_cmim w=25.80u l=25.80u
xrd nb gnd gnd rppd w=30u l=0.5u
.ends dband_interstage2
