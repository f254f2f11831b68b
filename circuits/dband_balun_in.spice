* Input balun network
.subckt dband_balun_in rfin b1p b1n vb1 gnd

* Two single turns of one 33.5 um outline stacked: 31.8 pH on TopMetal2 from rfin to gnd,
* 33.4 pH centre-tapped on TopMetal1 to the stage-1 bases. The common outline gives the coupling
* and the capacitors set the ratio. The rest is the drawn geometry, as printed by budget/coils.py
xt rfin ptap gnd b1p vb1 b1n gnd dband_xfmr lp=44.482p ls=46.816p k=0.562 kr=-8.699 khp=-0.054 khs=-0.052
+ rdcp=0.137 rdcs=0.224 cee=0.00f cex=1.67f cet=2.88f cte=2.88f ctt=2.74f
+ llp=3.40p lls=3.69p klp=0.334 kls=0.314 ltp=0.48p lts=0.55p

* input tuning, 12 fF
xctune rfin gnd cap_cmim w=2.06u l=2.06u

* base tuning, 8 fF across the stage-1 bases
xcbase b1p b1n cap_cmim w=3.00u l=3.00u

* vb1 bypass at the tap: C_b = 2.0 pF sets R_f*C_b of the bias feed; the series rppd
* (about 7 ohm) damps the base common mode
xcb vb1 nb cap_cmim w=25.80u l=25.80u
xrd nb gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwin rfin gnd cparasitic c=3f
.ends dband_balun_in
