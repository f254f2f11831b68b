* Output balun network
.subckt dband_balun_out c3p c3n rfout vcc gnd

* 85.1 pH centre-tapped primary on the stage-3 collectors (two turns on TopMetal1, 34.9 um),
* 18.7 pH secondary from the pad lead to gnd (one turn on TopMetal2, 2 um inside it). The rest is
* the drawn geometry, as printed by budget/coils.py
xt c3p vcc c3n rfsec stap gnd gnd dband_xfmr lp=85.06p ls=18.70p k=0.469 kr=1.288 khp=0.313 khs=-0.105
+ rdcp=1.014 rdcs=0.073 cee=0.31f cex=1.62f cet=1.65f cte=1.94f ctt=3.28f
+ llp=6.64p lls=7.40p klp=0.164 kls=0.399 ltp=0.55p lts=0.48p

* primary tuning, 2.8 fF across the collectors
xcdiff c3p c3n cap_cmim w=1.37u l=1.37u

* secondary tuning, 16.1 fF
xctune rfsec gnd cap_cmim w=3.28u l=3.28u

* Port resonator: the TopMetal2 lead to the pad (33.8 pH, about 52 um at 4 um wide) and
* 18.7 fF at the pad give the match a second resonance. The lead's loss is that of a
* winding, Q = 16 at 140 GHz.
lport rfsec nport 33.83p
rport nport rfout 1.860
xcpad rfout gnd cap_cmim w=3.53u l=3.53u

* vcc bypass at the primary tap, damped
xcvcc vcc nv cap_cmim w=25.80u l=25.80u
xrdv nv gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwout rfout gnd cparasitic c=3f
.ends dband_balun_out
