* Output balun network
.subckt dband_balun_out c2p c2n rfout vcc gnd

* 61.7 pH centre-tapped primary on the stage-2 collectors, 13.7 pH secondary from rfout to gnd.
* The primary is kept small because its two halves are also the collector common-mode
* load: at 130 pH they resonated with the collector capacitance near 170 GHz, and unit
* mismatch then gave 0.85 dB and 6 degrees of stage-2 imbalance. The rest is the drawn
* geometry, as printed by budget/coils.py
xt c2p vcc c2n rfout stap gnd gnd dband_xfmr lp=61.70p ls=13.70p k=0.397 kr=1.357 khp=0.262 khs=-0.120
+ rdcp=0.905 rdcs=0.069 cee=0.20f cex=1.21f cet=1.17f cte=1.45f ctt=2.40f
+ llp=3.69p lls=3.40p klp=0.134 kls=0.334 ltp=0.55p lts=0.48p

* primary tuning, 6.2 fF across the collectors
xcdiff c2p c2n cap_cmim w=2.04u l=2.04u

* output tuning, 29.6 fF
xctune rfout gnd cap_cmim w=4.44u l=4.44u

* vcc bypass at the primary tap, damped
xcvcc vcc nv cap_cmim w=25.8u l=25.8u
xrdv nv gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwout rfout gnd cparasitic c=3f
.ends dband_balun_out
