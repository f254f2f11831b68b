* Output balun network
.subckt dband_balun_out c2p c2n rfout vcc gnd

* 60 pH centre-tapped primary on the stage-2 collectors, 14 pH secondary from rfout to gnd.
* The primary is kept small because its two halves are also the collector common-mode
* load: at 130 pH they resonated with the collector capacitance near 170 GHz, and unit
* mismatch then gave 0.85 dB and 6 degrees of stage-2 imbalance. The rest is the drawn
* geometry, as printed by budget/coils.py
xt c2p vcc c2n rfout stap gnd gnd dband_xfmr lp=60.00p ls=14.00p k=0.398 kr=1.424 khp=0.257 khs=-0.118
+ rdcp=0.896 rdcs=0.070 cee=0.18f cex=1.25f cet=1.20f cte=1.43f ctt=2.33f
+ llp=3.69p lls=3.40p klp=0.134 kls=0.334 ltp=0.55p lts=0.48p

* primary tuning, 7.4 fF across the collectors
xcdiff c2p c2n cap_cmim w=2.22u l=2.22u

* output tuning, 27.5 fF
xctune rfout gnd cap_cmim w=4.28u l=4.28u

* vcc bypass at the primary tap, damped
xcvcc vcc nv cap_cmim w=25.8u l=25.8u
xrdv nv gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwout rfout gnd cparasitic c=3f
.ends dband_balun_out
