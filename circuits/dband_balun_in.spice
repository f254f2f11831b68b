* Input balun network
.subckt dband_balun_in rfin b1p b1n vb1 gnd

* 23.0 pH primary from rfin to gnd, 69.6 pH centre-tapped secondary to the stage-1 bases;
* the values come from a search of the whole chain over the five corners for the largest worst margin.
* The rest is the drawn geometry, as printed by budget/coils.py
xt rfin ptap gnd b1p vb1 b1n gnd dband_xfmr lp=23.03p ls=69.57p k=0.457 kr=1.760 khp=-0.082 khs=0.281
+ rdcp=0.094 rdcs=0.943 cee=0.19f cex=1.53f cet=1.55f cte=1.50f ctt=2.45f
+ llp=3.40p lls=3.69p klp=0.334 kls=0.134 ltp=0.48p lts=0.55p

* input tuning, 33.4 fF
xctune rfin gnd cap_cmim w=4.72u l=4.72u

* vb1 bypass at the tap: C_b = 2.0 pF sets R_f*C_b of the bias feed; the series rppd
* (about 7 ohm) damps the base common mode
xcb vb1 nb cap_cmim w=36.5u l=36.5u
xrd nb gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwin rfin gnd cparasitic c=3f
.ends dband_balun_in
