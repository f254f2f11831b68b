* Stagger-tuned interstage transformer
.subckt dband_interstage c1p c1n b2p b2n vcc vb2 gnd

* 91.4 pH primary on the stage-1 collectors, 29.8 pH secondary on the stage-2 bases.
* The pair is tuned as one loaded network: its two modes sit either side of 140 GHz
* with the stage capacitances, so the primary carries no added capacitor at all.
* The rest is the drawn geometry, as printed by budget/coils.py
xt c1p vcc c1n b2p vb2 b2n gnd dband_xfmr lp=91.39p ls=29.82p k=0.520 kr=0.637 khp=0.301 khs=-0.068
+ rdcp=0.902 rdcs=0.110 cee=2.01f cex=0.17f cet=2.15f cte=1.66f ctt=4.33f
+ llp=3.69p lls=3.40p klp=0.134 kls=0.334 ltp=0.55p lts=0.48p

* secondary tuning, 2 fF across the stage-2 bases, the smallest MIM
xctune b2p b2n cap_cmim w=1.15u l=1.15u

* vcc bypass at the primary tap, damped
xcvcc vcc nv cap_cmim w=25.80u l=25.80u
xrdv nv gnd gnd rppd w=30u l=0.5u

* vb2 bypass at the secondary tap: C_b = 2.0 pF, damped as at vb1
xcb vb2 nb cap_cmim w=36.50u l=36.50u
xrd nb gnd gnd rppd w=30u l=0.5u
.ends dband_interstage
