* Input balun network
.subckt dband_balun_in rfin b1p b1n vb1 gnd

* 22.2 pH primary from rfin to gnd, 74.0 pH centre-tapped secondary to the stage-1 bases;
* the values come from a search of the whole chain over the five corners for the largest worst margin.
* The rest is the drawn geometry, as printed by budget/coils.py
xt rfin ptap gnd b1p vb1 b1n gnd dband_xfmr lp=22.24p ls=73.99p k=0.461 kr=1.591 khp=-0.085 khs=0.291
+ rdcp=0.092 rdcs=0.964 cee=0.22f cex=1.52f cet=1.64f cte=1.51f ctt=2.65f
+ llp=3.40p lls=3.69p klp=0.334 kls=0.134 ltp=0.48p lts=0.55p

* input tuning, 34.8 fF
xctune rfin gnd cap_cmim w=4.82u l=4.82u

* vb1 bypass at the tap: C_b = 2.0 pF sets R_f*C_b of the bias feed; the series rppd
* (about 7 ohm) damps the base common mode
xcb vb1 nb cap_cmim w=36.50u l=36.50u
xrd nb gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwin rfin gnd cparasitic c=3f
.ends dband_balun_in
