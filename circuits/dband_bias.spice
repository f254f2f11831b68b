* Bias generator: reference mirror, replica bias, vcas, recharge clamps, power-down
.subckt dband_bias iref en vcc gnd vb1 vb2 vcas1 vcas2

* EN-bar at vcc level
* 20 uA pull-up, drawn only while EN is high; 4u still wins it at ven = 1.08 V, ss, cold
xmenb enb en gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrenb vcc enb gnd rppd w=0.5u l=180u

* EN at vcc level
* 8u pull-up also feeds the cascode-gate stack
xminvp enh enb vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xminvn enh enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Cascode gate
* An hv diode over an lv diode near the densities of xmcasc and xmref, so xmgain sits at
* about the Vds of the reference diode; short-channel lv NMOS lose 3 percent per 0.1 V.
* Fed from enh, so it is dead when disabled and no lv drain sees vcc.
xrcg enh cg gnd rppd w=1u l=19u
xmcgh cg cg cgl gnd sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmcgl cgl cgl gnd gnd sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Reference diode
* It conducts in both states, so the pin and any decoupling on it stay at the enabled
* level and wake-up does not wait for 100 uA to recharge them. While disabled the NMOS
* mirror outputs are cut in their drains by the hv cascodes, whose gate cg follows enh,
* and the offset sinks see only the PMOS mirror, which xmpoff holds off.
xmref iref iref gnd gnd sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Mirror gain in lv NMOS
* 10 fingers of the reference: 1 mA into the PMOS diode
xmgain casc iref gnd gnd sg13_lv_nmos w=50u l=0.5u ng=10 as=8.5p ad=9.5p ps=72u pd=60u
xmcasc pgate cg casc gnd sg13_hv_nmos w=100u l=0.45u ng=10 as=19p ad=19p ps=110u pd=110u
* detector tails 100 uA, offset sinks about 8 uA
xmtail1 tail1 iref gnd gnd sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmtail2 tail2 iref gnd gnd sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmofs1 ofs1 iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmofs2 ofs2 iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS mirror
* 31 uA per 10u finger at about 0.25 V overdrive; the vcas outputs run at the edge of
* saturation at slow_cold (0.19 V). 1 mA diode, about 2.6 pF on pgate
xmpdio pgate pgate vcc vcc sg13_hv_pmos w=320u l=0.5u ng=32 as=57p ad=61p ps=396u pd=344u
* stage 1: 0.9 mA to the replica node and 0.5 mA through rv1 into it
xmprep1 rep1 pgate vcc vcc sg13_hv_pmos w=290u l=0.5u ng=29 as=55p ad=55p ps=337u pd=337u
xmpcas1 vcas1 pgate vcc vcc sg13_hv_pmos w=170u l=0.5u ng=17 as=30p ad=33p ps=211u pd=183u
* stage 2: 0.85 and 0.56 mA
xmprep2 rep2 pgate vcc vcc sg13_hv_pmos w=270u l=0.5u ng=27 as=51p ad=51p ps=315u pd=315u
xmpcas2 vcas2 pgate vcc vcc sg13_hv_pmos w=190u l=0.5u ng=19 as=33p ad=36p ps=236u pd=204u
xmpoff pgate enh vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Charge return to the reference line
* At enable the mirror outputs leave triode as their cascodes open and give about 25 fC
* back into the reference line, which lifts the collector currents by about 1 percent for
* some 10 ns. pgate falls about 1 V at the same moment, so 31 fF from it takes that charge
* back. Wiring that runs beside the reference line adds to the kick.
xcret iref pgate cap_cmim w=4.5u l=4.5u

* Stage 1 replica
* One unit at 1.4 mA. rcol1 brings its Vce down to that of the RF CE units, about 0.7 V,
* so both heat alike and vb1 follows the thermal drift through rf1.
xqrep1 repc1 repb1 gnd gnd npn13G2 Nx=1
* 145 ohm
xrcol1 rep1 repc1 gnd rppd w=4u l=2.1u
* 6 times rf1 matches the drop of the 6 CE base currents
xrbase1 rep1 repb1 gnd rppd w=1u l=11.4u
* 500 ohm, 1.0 ns with the 2.0 pF base bypass, 1.2 ns at wcs
xrf1 rep1 vb1 gnd rppd w=2u l=3.7u
* vcas1 about 0.7 V above the replica node; its current goes on into the replica
xrv1 vcas1 rep1 gnd rppd w=2u l=11u

* Stage 2 replica
xqrep2 repc2 repb2 gnd gnd npn13G2 Nx=1
* 145 ohm
xrcol2 rep2 repc2 gnd rppd w=4u l=2.1u
* 8 times rf2
xrbase2 rep2 repb2 gnd rppd w=1u l=15.3u
xrf2 rep2 vb2 gnd rppd w=2u l=3.7u
xrv2 vcas2 rep2 gnd rppd w=2u l=9.63u

* vcas clamps
* With the rv offset alone, which follows iref, 10 percent more iref leaves the CB barely
* 0.15 V of Vcb at slow_cold. Each PMOS sits on the mirror gate with its source at vcas and
* conducts once Vcb falls to about the mirror overdrive, so vcas stops following iref there.
* Its current goes to the replica node like that of rv, so the replica current is unchanged.
xmvcl1 rep1 pgate vcas1 vcc sg13_hv_pmos w=120u l=0.5u ng=12 as=23.5p ad=22.8p ps=163u pd=129u
xmvcl2 rep2 pgate vcas2 vcc sg13_hv_pmos w=120u l=0.5u ng=12 as=23.5p ad=22.8p ps=163u pd=129u

* Stage 1 clamp
* ofs1 sits about 54 mV below the replica node, 46 mV below the final vb1. mpk1 sources
* half the tail, so the diode and the clamps carry current only while the ofs1 side of
* the pair takes more than half: they taper near release and are dead above it.
* The pair is lv, so it works with its inputs near 0.5 V; hv cascodes keep its drains low.
xrofs1 rep1 ofs1 gnd rppd w=1u l=25u
xmdin1 din1 vb1 tail1 gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=1.9p ad=1.9p ps=14u pd=11u
xmdref1 dref1 ofs1 tail1 gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=1.9p ad=1.9p ps=14u pd=11u
xmdcin1 vcc cg din1 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdcref1 det1 cg dref1 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpk1 det1 pgate vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=3.0p ad=3.0p ps=22u pd=18u
xmddio1 det1 det1 vcc vcc sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* about 0.45 mA at full drive; xmclampc1 helps vcas1 up meanwhile
xmclamp1 vb1 det1 vcc vcc sg13_hv_pmos w=30u l=0.5u ng=4 as=5.4p ad=5.4p ps=37u pd=34u
xmclampc1 vcas1 det1 vcc vcc sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdoff1 det1 enh vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Stage 2 clamp
xrofs2 rep2 ofs2 gnd rppd w=1u l=25u
xmdin2 din2 vb2 tail2 gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=1.9p ad=1.9p ps=14u pd=11u
xmdref2 dref2 ofs2 tail2 gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=1.9p ad=1.9p ps=14u pd=11u
xmdcin2 vcc cg din2 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdcref2 det2 cg dref2 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpk2 det2 pgate vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=3.0p ad=3.0p ps=22u pd=18u
xmddio2 det2 det2 vcc vcc sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmclamp2 vb2 det2 vcc vcc sg13_hv_pmos w=30u l=0.5u ng=4 as=5.4p ad=5.4p ps=37u pd=34u
xmclampc2 vcas2 det2 vcc vcc sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdoff2 det2 enh vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Base pull-downs
* hv NMOS from the vcc-level EN-bar with source at gnd. EN itself reaches 1.32 V at the
* fast corners, so nothing sg13_lv may sit on it.
xmpull1 vb1 enb gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpull2 vb2 enb gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends dband_bias
