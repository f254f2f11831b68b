* Stagger-tuned interstage transformer, stage 1 to stage 2
.subckt dband_interstage1 c1p c1n b2p b2n vcc vb2 gnd

* 59.9 pH primary on the stage-1 collectors (two turns on TopMetal1, 45.2 um), 40.9 pH
* secondary on the stage-2 bases (one turn on TopMetal2 on the same outline). The pair is tuned
* as one loaded network, its two modes either side of 140 GHz. The primary's halves are the
* stage-1 collector common-mode load, and the common mode that stage-1 mismatch makes there
* reaches the stage-2 collectors through this coil, so the primary is kept near 60 pH and a
* capacitor across the collectors tunes it: at 98 pH the stage-2 collectors reached 0.85 dB and
* 7.2 degrees over 20 seeds. Values and the drawn geometry come from
* budget/coils.py
xt c1p vcc c1n b2p vb2 b2n gnd dband_coil_interstage1

* primary tuning, 5.4 fF across the stage-1 collectors
xcprim c1p c1n cap_cmim w=1.90u l=1.90u

* vcc bypass at the primary tap, damped
xcvcc vcc nv cap_cmim w=25.80u l=25.80u
xrdv nv gnd gnd rppd w=30u l=0.5u

* vb2 bypass at the secondary tap: C_b = 1.0 pF, damped as at vb1
xcb vb2 nb cap_cmim w=25.80u l=25.80u
xrd nb gnd gnd rppd w=30u l=0.5u
.ends dband_interstage1
