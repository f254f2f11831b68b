* Output balun network
.subckt dband_balun_out c2p c2n rfout vcc gnd

* 60 pH centre-tapped primary on the stage-2 collectors, 14 pH secondary from rfout to gnd.
* The primary is kept small because its two halves are also the collector common-mode
* load: at 130 pH they resonated with the collector capacitance near 170 GHz, and unit
* mismatch then gave 0.85 dB and 6 degrees of stage-2 imbalance.
xt c2p vcc c2n rfout stap gnd gnd dband_xfmr lp=60p ls=14p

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
