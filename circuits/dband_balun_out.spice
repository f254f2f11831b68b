* Output balun network
.subckt dband_balun_out c3p c3n rfout vcc gnd

* 58.8 pH centre-tapped primary on the stage-3 collectors, 13.7 pH secondary from rfout to gnd.
* The primary is kept small because its two halves are also the collector common-mode
* load: at 130 pH they resonated with the collector capacitance near 170 GHz, and unit
* mismatch then gave 0.85 dB and 6 degrees of stage-3 imbalance. The rest is the drawn
* geometry, as printed by budget/coils.py
xt c3p vcc c3n rfsec stap gnd gnd dband_xfmr lp=84.330p ls=16.862p k=0.446 kr=1.280 khp=0.298 khs=-0.118
+ rdcp=0.980 rdcs=0.067 cee=0.28f cex=1.50f cet=1.50f cte=1.81f ctt=3.03f
+ llp=7.02p lls=8.09p klp=0.168 kls=0.406 ltp=0.55p lts=0.48p

* primary tuning, 3.1 fF across the collectors
xcdiff c3p c3n cap_cmim w=1.48u l=1.48u

* secondary tuning
xctune rfsec gnd cap_cmim w=3.14u l=3.14u

* Port resonator: the TopMetal2 lead to the pad and a capacitor at the pad give the match a
* second resonance. The lead's loss is that of a winding, Q = 16 at 140 GHz.
lport rfsec nport 21.44p
rport nport rfout 1.179
xcpad rfout gnd cap_cmim w=3.70u l=3.70u

* Balance trim, about 1 fF from c3p to gnd. It matches what the interwinding capacitance to the
* single-ended secondary adds at c3n, which left 0.26 dB of stage-3 imbalance without mismatch.
* One MIM is 2 fF at the smallest, so two sit in series, with 10 kohm to hold their middle at DC.
xctrim1 c3p ntrim cap_cmim w=1.14u l=1.14u
xctrim2 ntrim gnd cap_cmim w=1.14u l=1.14u
xrtrim ntrim gnd gnd rppd w=0.5u l=19u

* vcc bypass at the primary tap, damped
xcvcc vcc nv cap_cmim w=25.80u l=25.80u
xrdv nv gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwout rfout gnd cparasitic c=3f
.ends dband_balun_out
