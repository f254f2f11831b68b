* Stagger-tuned interstage transformer, stage 2 to stage 3
.subckt dband_interstage2 c2p c2n b3p b3n vcc vb3 gnd

* 67.6 pH primary on the stage-2 collectors (two turns on TopMetal1, 43.9 um), 36.4 pH
* secondary on the stage-3 bases (one turn on TopMetal2, 1 um inside it). The primary's two
* halves are the stage-2 collector common-mode load, which mismatch in stages 1 and 2 works
* against, so the primary is kept near 60 pH and a capacitor across the collectors tunes it:
* at 110 pH the stage-2 collectors reached 6.5 degrees over 20 seeds. The rest is the drawn
* geometry in budget/coils.py
xt c2p vcc c2n b3p vb3 b3n gnd dband_coil_interstage2

* primary tuning, 3.6 fF across the stage-2 collectors
xcprim c2p c2n cap_cmim w=1.54u l=1.54u

* secondary tuning, 3.0 fF across the stage-3 bases
xctune b3p b3n cap_cmim w=1.42u l=1.42u

* vcc bypass at the primary tap, damped
xcvcc vcc nv cap_cmim w=25.80u l=25.80u
xrdv nv gnd gnd rppd w=30u l=0.5u

* vb3 bypass at the secondary tap: C_b = 1.0 pF, damped as at vb1
xcb vb3 nb cap_cmim w=25.80u l=25.80u
xrd nb gnd gnd rppd w=30u l=0.5u
.ends dband_interstage2
