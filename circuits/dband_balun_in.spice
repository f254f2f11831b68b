* Input balun network
.subckt dband_balun_in rfin b1p b1n vb1 gnd

* 11.8 pH primary from rfin to gnd, 63.5 pH centre-tapped secondary to the stage-1 bases;
* the values come from a search of the whole chain, extracted core and drawn wires, over the five
* corners for the largest worst margin.
* The rest is the drawn geometry, as printed by budget/coils.py
xt rfin ptap gnd b1p vb1 b1n gnd dband_xfmr lp=11.75p ls=63.47p k=0.379 kr=1.256 khp=-0.133 khs=0.289
+ rdcp=0.063 rdcs=1.107 cee=0.20f cex=1.05f cet=1.26f cte=1.00f ctt=2.13f
+ llp=3.40p lls=3.69p klp=0.334 kls=0.134 ltp=0.48p lts=0.55p

* input tuning, 64.6 fF
xctune rfin gnd cap_cmim w=6.56u l=6.56u

* vb1 bypass at the tap: C_b = 2.0 pF sets R_f*C_b of the bias feed; the series rppd
* (about 7 ohm) damps the base common mode
xcb vb1 nb cap_cmim w=36.50u l=36.50u
xrd nb gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwin rfin gnd cparasitic c=3f
.ends dband_balun_in
