* Input balun network
.subckt dband_balun_in rfin b1p b1n vb1 gnd

* Two single turns of one 33.5 um outline stacked: 31.8 pH on TopMetal2 from rfin to gnd,
* 33.4 pH centre-tapped on TopMetal1 to the stage-1 bases. The common outline gives the coupling
* and the capacitors set the ratio. The rest is the drawn geometry, as printed by budget/coils.py
xt rfin ptap gnd b1p vb1 b1n gnd dband_xfmr lp=31.84p ls=33.41p k=0.508 kr=-7.191 khp=-0.059 khs=-0.056
+ rdcp=0.135 rdcs=0.220 cee=0.00f cex=1.24f cet=2.08f cte=2.08f ctt=1.95f
+ llp=3.40p lls=3.69p klp=0.334 kls=0.314 ltp=0.48p lts=0.55p

* input tuning, 12 fF
xctune rfin gnd cap_cmim w=2.83u l=2.83u

* base tuning, 8 fF across the stage-1 bases
xcbase b1p b1n cap_cmim w=2.38u l=2.38u

* vb1 bypass at the tap: C_b = 2.0 pF sets R_f*C_b of the bias feed; the series rppd
* (about 7 ohm) damps the base common mode
xcb vb1 nb cap_cmim w=36.50u l=36.50u
xrd nb gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwin rfin gnd cparasitic c=3f
.ends dband_balun_in
