* Output balun network
.subckt dband_balun_out c3p c3n rfout vcc gnd

* 85.1 pH centre-tapped primary on the stage-3 collectors (two turns on TopMetal1, 34.9 um),
* 18.7 pH secondary from the pad lead to gnd (one turn on TopMetal2, 2 um inside it). The rest is
* the drawn geometry in budget/coils.py
xt c3p vcc c3n gnd stap rfsec gnd dband_coil_balun_out

* primary tuning, 2.7 fF across the collectors
xcdiff c3p c3n cap_cmim w=1.34u l=1.34u

* secondary tuning, 21.9 fF
xctune rfsec gnd cap_cmim w=3.82u l=3.82u

* Port resonator: the TopMetal2 lead to the pad (33.8 pH, about 52 um at 4 um wide) and
* 18.7 fF at the pad give the match a second resonance. The lead's loss is that of a
* winding, Q = 16 at 140 GHz.
xport rfsec rfout dband_port_lead
xcpad rfout gnd cap_cmim w=3.06u l=3.06u

* vcc bypass at the primary tap, damped
xcvcc vcc nv cap_cmim w=25.80u l=25.80u
xrdv nv gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwout rfout gnd cparasitic c=3f
.ends dband_balun_out
