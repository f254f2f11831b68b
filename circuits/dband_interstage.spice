* Stagger-tuned interstage transformer
.subckt dband_interstage c1p c1n b2p b2n vcc vb2 gnd

* 97.4 pH primary on the stage-1 collectors, 28.3 pH secondary on the stage-2 bases.
* The pair is tuned as one loaded network: its two modes sit either side of 140 GHz
* with the stage capacitances, so the primary carries no added capacitor at all.
* The rest is the drawn geometry, as printed by budget/coils.py
xt c1p vcc c1n b2p vb2 b2n gnd dband_xfmr lp=97.40p ls=28.34p k=0.522 kr=0.704 khp=0.333 khs=-0.071
+ rdcp=1.068 rdcs=0.107 cee=1.79f cex=0.18f cet=2.02f cte=1.61f ctt=4.04f
+ llp=3.69p lls=3.40p klp=0.134 kls=0.334 ltp=0.55p lts=0.48p

* secondary tuning, 3.3 fF across the stage-2 bases
xctune b2p b2n cap_cmim w=1.48u l=1.48u

* vcc bypass at the primary tap, damped
xcvcc vcc nv cap_cmim w=25.80u l=25.80u
xrdv nv gnd gnd rppd w=30u l=0.5u

* vb2 bypass at the secondary tap: C_b = 2.0 pF, damped as at vb1
xcb vb2 nb cap_cmim w=36.50u l=36.50u
xrd nb gnd gnd rppd w=30u l=0.5u
.ends dband_interstage
