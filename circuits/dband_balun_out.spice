* Output balun network
.subckt dband_balun_out c2p c2n rfout vcc gnd

* 130 pH centre-tapped primary on the stage-2 collectors, 30.8 pH secondary from rfout to gnd
xt c2p vcc c2n rfout stap gnd gnd dband_xfmr lp=130p ls=30.8p

* output tuning, 3 fF
xctune rfout gnd cap_cmim w=1.41u l=1.41u

* vcc bypass at the primary tap, damped
xcvcc vcc nv cap_cmim w=25.8u l=25.8u
xrdv nv gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwout rfout gnd cparasitic c=3f
.ends dband_balun_out
