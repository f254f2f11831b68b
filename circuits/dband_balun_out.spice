* Output balun network
.subckt dband_balun_out c2p c2n rfout vcc gnd

* 58.8 pH centre-tapped primary on the stage-2 collectors, 13.7 pH secondary from rfout to gnd.
* The primary is kept small because its two halves are also the collector common-mode
* load: at 130 pH they resonated with the collector capacitance near 170 GHz, and unit
* mismatch then gave 0.85 dB and 6 degrees of stage-2 imbalance. The rest is the drawn
* geometry, as printed by budget/coils.py
xt c2p vcc c2n rfout stap gnd gnd dband_xfmr lp=58.86p ls=13.56p k=0.393 kr=1.425 khp=0.254 khs=-0.120
+ rdcp=0.890 rdcs=0.069 cee=0.18f cex=1.24f cet=1.18f cte=1.42f ctt=2.32f
+ llp=3.69p lls=3.40p klp=0.134 kls=0.334 ltp=0.55p lts=0.48p

* primary tuning, 3.1 fF across the collectors
xcdiff c2p c2n cap_cmim w=1.43u l=1.43u

* output tuning, 31.9 fF
xctune rfout gnd cap_cmim w=4.61u l=4.61u

* Balance trim, about 1 fF from c2p to gnd. It matches what the interwinding capacitance to the
* single-ended secondary adds at c2n, which left 0.26 dB of stage-2 imbalance without mismatch.
* One MIM is 2 fF at the smallest, so two sit in series, with 10 kohm to hold their middle at DC.
xctrim1 c2p ntrim cap_cmim w=1.14u l=1.14u
xctrim2 ntrim gnd cap_cmim w=1.14u l=1.14u
xrtrim ntrim gnd gnd rppd w=0.5u l=19u

* vcc bypass at the primary tap, damped
xcvcc vcc nv cap_cmim w=25.80u l=25.80u
xrdv nv gnd gnd rppd w=30u l=0.5u

* estimated wire loads
xwout rfout gnd cparasitic c=3f
.ends dband_balun_out
