* Input balun network
.subckt dband_balun_in rfin b1p b1n vb1 gnd

* 25.7 pH primary from rfin to gnd, 65.3 pH centre-tapped secondary to the stage-1 bases;
* the values come from the chain match at 140 GHz (stage-1 input about 38 - j65 ohm differential).
* The rest is the drawn geometry, as printed by budget/coils.py
xt rfin ptap gnd b1p vb1 b1n gnd dband_xfmr lp=25.70p ls=65.30p k=0.486 kr=0.493 khp=-0.076 khs=0.246
+ rdcp=0.101 rdcs=0.799 cee=1.81f cex=0.10f cet=1.19f cte=1.85f ctt=3.47f
+ llp=9.27p lls=9.88p klp=0.419 kls=0.190 ltp=3.40p lts=3.69p

* input tuning, 32.5 fF
xctune rfin gnd cap_cmim w=4.65u l=4.65u

* vb1 bypass at the tap: C_b = 2.0 pF sets R_f*C_b of the bias feed; the series rppd
* (about 7 ohm) damps the base common mode
xcb vb1 nb cap_cmim w=36.5u l=36.5u
xrd nb gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwin rfin gnd cparasitic c=3f
.ends dband_balun_in
