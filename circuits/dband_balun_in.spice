* Input balun network
.subckt dband_balun_in rfin b1p b1n vb1 gnd

* Two single turns of one 40 um outline stacked: 45.7 pH on TopMetal2 from rfin to gnd,
* 47.3 pH centre-tapped on TopMetal1 to the stage-1 bases. The common outline gives the coupling
* and the capacitors set the ratio. The rest is the drawn geometry, as printed by budget/coils.py
xt rfin ptap gnd b1p vb1 b1n gnd dband_xfmr lp=45.70p ls=47.32p k=0.552 kr=-9.896 khp=-0.044 khs=-0.043
+ rdcp=0.181 rdcs=0.278 cee=0.00f cex=1.49f cet=2.60f cte=2.60f ctt=2.48f
+ llp=3.68p lls=3.71p klp=0.340 kls=0.315 ltp=0.48p lts=0.55p

* input tuning, 7.9 fF
xctune rfin gnd cap_cmim w=2.29u l=2.29u

* base tuning, 13.3 fF across the stage-1 bases
xcbase b1p b1n cap_cmim w=2.98u l=2.98u

* vb1 bypass at the tap: C_b = 1.0 pF sets R_f*C_b of the bias feed; the series rppd
* (about 7 ohm) damps the base common mode
xcb vb1 nb cap_cmim w=25.80u l=25.80u
xrd nb gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwin rfin gnd cparasitic c=3f
.ends dband_balun_in
