* Input balun network
.subckt dband_balun_in rfin b1p b1n vb1 gnd

* 25.7 pH primary from rfin to gnd, 65.3 pH centre-tapped secondary to the stage-1 bases;
* the values come from the chain match at 140 GHz (stage-1 input about 38 - j65 ohm differential).
* The rest is the drawn geometry, as printed by budget/coils.py
xt rfin ptap gnd b1p vb1 b1n gnd dband_xfmr lp=25.70p ls=65.30p k=0.460 kr=2.108 khp=-0.076 khs=0.246
+ rdcp=0.101 rdcs=0.799 cee=0.16f cex=1.76f cet=1.65f cte=1.74f ctt=2.43f
+ llp=3.40p lls=3.69p klp=0.334 kls=0.134 ltp=0.48p lts=0.55p

* input tuning, 32.5 fF
xctune rfin gnd cap_cmim w=4.65u l=4.65u

* vb1 bypass at the tap: C_b = 2.0 pF sets R_f*C_b of the bias feed; the series rppd
* (about 7 ohm) damps the base common mode
xcb vb1 nb cap_cmim w=36.5u l=36.5u
xrd nb gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwin rfin gnd cparasitic c=3f
.ends dband_balun_in
