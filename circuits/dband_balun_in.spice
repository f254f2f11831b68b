* Input balun network
.subckt dband_balun_in rfin b1p b1n vb1 gnd

* Two single turns of one 40 um outline stacked: 45.7 pH on TopMetal2 from rfin to gnd,
* 47.3 pH centre-tapped on TopMetal1 to the stage-1 bases. The common outline gives the coupling
* and the capacitors set the ratio. Values and the drawn geometry come from
* budget/coils.py
xt rfin ptap gnd b1p vb1 b1n gnd dband_coil_balun_in

* input tuning, 9.7 fF
xctune rfin gnd cap_cmim w=2.54u l=2.54u

* base tuning, 13.2 fF across the stage-1 bases
xcbase b1p b1n cap_cmim w=2.97u l=2.97u

* vb1 bypass at the tap: C_b = 1.0 pF sets R_f*C_b of the bias feed; the series rppd
* (about 7 ohm) damps the base common mode
xcb vb1 nb cap_cmim w=25.80u l=25.80u
xrd nb gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwin rfin gnd cparasitic c=3f
.ends dband_balun_in
