* Bias generator: reference mirror, replica bias, vcas, recharge clamps, power-down
.subckt dband_bias iref en vcc gnd vb1 vb2 vb3 vcas1 vcas2 vcas3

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
xmtail3 tail3 iref gnd gnd sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmofs1 ofs1 iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmofs2 ofs2 iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmofs3 ofs3 iref gnd gnd sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS mirror
* 31 uA per 10u finger at about 0.25 V overdrive; the vcas outputs run at the edge of
* saturation at slow_cold. 1 mA diode
xmpdio pgate pgate vcc vcc sg13_hv_pmos w=320u l=0.5u ng=32 as=57p ad=61p ps=396u pd=344u
* replica: 0.39 mA straight in and 0.36 mA through each rv, 1.45 mA in all; the RF units
* take about 1.3 mA each at tt
xmprep rep pgate vcc vcc sg13_hv_pmos w=130u l=0.5u ng=13 as=25p ad=25p ps=152u pd=152u
xmpcas1 vcas1 pgate vcc vcc sg13_hv_pmos w=120u l=0.5u ng=12 as=23p ad=24p ps=146u pd=128u
xmpcas2 vcas2 pgate vcc vcc sg13_hv_pmos w=120u l=0.5u ng=12 as=23p ad=24p ps=146u pd=128u
xmpcas3 vcas3 pgate vcc vcc sg13_hv_pmos w=120u l=0.5u ng=12 as=23p ad=24p ps=146u pd=128u
xmpoff pgate enh vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Charge return to the reference line
* At enable the mirror outputs leave triode as their cascodes open and give charge back
* into the reference line, which lifts the collector currents by about 1 percent for some
* 10 ns. pgate falls about 1 V at the same moment, so a small capacitor from it takes that
* charge back.
xcret iref pgate cap_cmim w=4.5u l=4.5u

* Replica
* One unit at 1.45 mA serves all three stages, which run at the same density. rcol brings its
* Vce down to that of the RF CE units, about 0.7 V, so both heat alike and each vb follows
* the thermal drift through its rf.
xqrep repc repb gnd gnd npn13G2 Nx=1
* 170 ohm
xrcol rep repc gnd rppd w=4u l=2.5u
* 2 kohm: 4 times rf1 and rf2 and 6 times rf3 match the drop of the CE base currents
xrbase rep repb gnd rppd w=1u l=7.5u
* 500 ohm, 0.5 ns with the 1.0 pF base bypass
xrf1 rep vb1 gnd rppd w=2u l=3.7u
xrf2 rep vb2 gnd rppd w=2u l=3.7u
* 333 ohm for the six CE units of stage 3
xrf3 rep vb3 gnd rppd w=3u l=3.7u
* Each vcas sits about 0.7 V above the replica node, and its current goes on into the replica.
* rv C_vcas is the last time constant of the wake-up (0.36 mA into 0.67 pF of vcas bypass),
* so rv is kept near 1.9 kohm and the vcas outputs carry half of the replica current.
xrv1 vcas1 rep gnd rppd w=1u l=7.75u
xrv2 vcas2 rep gnd rppd w=1u l=7.75u
xrv3 vcas3 rep gnd rppd w=1u l=7.75u

* vcas clamps
* With the rv offset alone, which follows iref, 10 percent more iref leaves the CB barely
* 0.15 V of Vcb at slow_cold. Each PMOS sits on the mirror gate with its source at vcas and
* conducts once Vcb falls to about the mirror overdrive, so vcas stops following iref there.
* Its current goes to the replica node like that of rv, so the replica current is unchanged.
xmvcl1 rep pgate vcas1 vcc sg13_hv_pmos w=60u l=0.5u ng=6 as=11.7p ad=11.4p ps=81u pd=65u
xmvcl2 rep pgate vcas2 vcc sg13_hv_pmos w=60u l=0.5u ng=6 as=11.7p ad=11.4p ps=81u pd=65u
xmvcl3 rep pgate vcas3 vcc sg13_hv_pmos w=60u l=0.5u ng=6 as=11.7p ad=11.4p ps=81u pd=65u

* Stage 1 clamp
* ofs1 sits about 54 mV below the replica node, 46 mV below the final vb1. mpk1 sources
* half the tail, so the diode and the clamps carry current only while the ofs1 side of
* the pair takes more than half: they taper near release and are dead above it.
* The pair is lv, so it works with its inputs near 0.5 V; hv cascodes keep its drains low.
xrofs1 rep ofs1 gnd rppd w=1u l=25u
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
xrofs2 rep ofs2 gnd rppd w=1u l=25u
xmdin2 din2 vb2 tail2 gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=1.9p ad=1.9p ps=14u pd=11u
xmdref2 dref2 ofs2 tail2 gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=1.9p ad=1.9p ps=14u pd=11u
xmdcin2 vcc cg din2 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdcref2 det2 cg dref2 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpk2 det2 pgate vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=3.0p ad=3.0p ps=22u pd=18u
xmddio2 det2 det2 vcc vcc sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmclamp2 vb2 det2 vcc vcc sg13_hv_pmos w=30u l=0.5u ng=4 as=5.4p ad=5.4p ps=37u pd=34u
xmclampc2 vcas2 det2 vcc vcc sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdoff2 det2 enh vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Stage 3 clamp
xrofs3 rep ofs3 gnd rppd w=1u l=25u
xmdin3 din3 vb3 tail3 gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=1.9p ad=1.9p ps=14u pd=11u
xmdref3 dref3 ofs3 tail3 gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=1.9p ad=1.9p ps=14u pd=11u
xmdcin3 vcc cg din3 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdcref3 det3 cg dref3 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpk3 det3 pgate vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=3.0p ad=3.0p ps=22u pd=18u
xmddio3 det3 det3 vcc vcc sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmclamp3 vb3 det3 vcc vcc sg13_hv_pmos w=30u l=0.5u ng=4 as=5.4p ad=5.4p ps=37u pd=34u
xmclampc3 vcas3 det3 vcc vcc sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdoff3 det3 enh vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Base pull-downs
* hv NMOS from the vcc-level EN-bar with source at gnd. EN itself reaches 1.32 V at the
* fast corners, so nothing sg13_lv may sit on it.
xmpull1 vb1 enb gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpull2 vb2 enb gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpull3 vb3 enb gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends dband_bias
