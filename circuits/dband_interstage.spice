* Stagger-tuned interstage transformer
.subckt dband_interstage c1p c1n b2p b2n vcc vb2 gnd

* 83.0 pH primary on the stage-1 collectors (two turns on TopMetal1, 37.6 um), 27.0 pH
* secondary on the stage-2 bases (one turn on TopMetal2, 3 um inside it). The pair is tuned as one
* loaded network: its two modes sit either side of 140 GHz with the stage capacitances, so the
* primary carries no added capacitor. The rest is the drawn geometry, as printed by budget/coils.py
xt c1p vcc c1n b2p vb2 b2n gnd dband_xfmr lp=83.04p ls=27.01p k=0.507 kr=0.626 khp=0.286 khs=-0.073
+ rdcp=0.870 rdcs=0.104 cee=1.91f cex=0.15f cet=2.03f cte=1.54f ctt=4.10f
+ llp=3.69p lls=3.40p klp=0.134 kls=0.334 ltp=0.55p lts=0.48p

* secondary tuning, 4 fF across the stage-2 bases
xctune b2p b2n cap_cmim w=1.63u l=1.63u

* vcc bypass at the primary tap, damped
xcvcc vcc nv cap_cmim w=25.80u l=25.80u
xrdv nv gnd gnd rppd w=30u l=0.5u

* vb2 bypass at the secondary tap: C_b = 2.0 pF, damped as at vb1
xcb vb2 nb cap_cmim w=36.50u l=36.50u
xrd nb gnd gnd rppd w=30u l=0.5u
.ends dband_interstage
