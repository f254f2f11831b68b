* Wake-up of the amplifier from power-down
.include circuits/dband_core.spice
.include circuits/dband_amp.spice
xamp rfin rfout vcc 0 iref en dband_amp

* supply ramp with EN low, and its ammeter; vddop lifts the supply for the operating point
vdd vramp 0 pwl(0 0 20n {vdd})
vddop vsup vramp 0
vmeter vsup vcc 0
vsupply supply 0 {vdd}
rsupply supply 0 1meg

* reference from the bench's own rail, with the largest allowed decoupling and an ammeter at the pin
vrail rail 0 1.5
iiref rail irefsrc 100u
cref irefsrc 0 10p
vmeteriref irefsrc iref 0

* EN: long power-down, on, 100 ns gap, on again; 100 ps edges through 1 kohm.
* venop lifts EN for the DC operating point that gives the final currents.
vlevel level 0 {ven}
rlevel level 0 1meg
ven ensrc 0 pwl(0 0 300n 0 300.1n {ven} 500n {ven} 500.1n 0 600n 0 600.1n {ven})
venop ensrc2 ensrc 0
ren ensrc2 en 1k

* 50 ohm terminations
rsrc rfin 0 50
rload rfout 0 50

.include benches/thermal_nodes.inc
.options method=gear reltol=1e-4
.save @q.xamp.xcore.xs1.xqce_p1.qnpn13g2[ic]
.save @q.xamp.xcore.xs1.xqcb_p1.qnpn13g2[ic]
.save @q.xamp.xcore.xs1.xqce_p2.qnpn13g2[ic]
.save @q.xamp.xcore.xs1.xqcb_p2.qnpn13g2[ic]
.save @q.xamp.xcore.xs1.xqce_p3.qnpn13g2[ic]
.save @q.xamp.xcore.xs1.xqcb_p3.qnpn13g2[ic]
.save @q.xamp.xcore.xs1.xqce_n1.qnpn13g2[ic]
.save @q.xamp.xcore.xs1.xqcb_n1.qnpn13g2[ic]
.save @q.xamp.xcore.xs1.xqce_n2.qnpn13g2[ic]
.save @q.xamp.xcore.xs1.xqcb_n2.qnpn13g2[ic]
.save @q.xamp.xcore.xs1.xqce_n3.qnpn13g2[ic]
.save @q.xamp.xcore.xs1.xqcb_n3.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqce_p1.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqcb_p1.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqce_p2.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqcb_p2.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqce_p3.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqcb_p3.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqce_p4.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqcb_p4.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqce_n1.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqcb_n1.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqce_n2.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqcb_n2.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqce_n3.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqcb_n3.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqce_n4.qnpn13g2[ic]
.save @q.xamp.xcore.xs2.xqcb_n4.qnpn13g2[ic]
.save v(en) i(vmeter) i(vmeteriref) v(iref) v(xamp.vb1) v(xamp.vb2) v(xamp.xcore.vcas1) v(xamp.xcore.vcas2) v(level) v(supply)

.control
set wr_singlescale
set wr_vecnames

* final values: the EN-high operating point
op
let en_level = v(level)
let vdd_level = v(supply)
alter venop dc = $&en_level
alter vddop dc = $&vdd_level
op
let ic_s1cep1 = @q.xamp.xcore.xs1.xqce_p1.qnpn13g2[ic]
let ic_s1cbp1 = @q.xamp.xcore.xs1.xqcb_p1.qnpn13g2[ic]
let ic_s1cep2 = @q.xamp.xcore.xs1.xqce_p2.qnpn13g2[ic]
let ic_s1cbp2 = @q.xamp.xcore.xs1.xqcb_p2.qnpn13g2[ic]
let ic_s1cep3 = @q.xamp.xcore.xs1.xqce_p3.qnpn13g2[ic]
let ic_s1cbp3 = @q.xamp.xcore.xs1.xqcb_p3.qnpn13g2[ic]
let ic_s1cen1 = @q.xamp.xcore.xs1.xqce_n1.qnpn13g2[ic]
let ic_s1cbn1 = @q.xamp.xcore.xs1.xqcb_n1.qnpn13g2[ic]
let ic_s1cen2 = @q.xamp.xcore.xs1.xqce_n2.qnpn13g2[ic]
let ic_s1cbn2 = @q.xamp.xcore.xs1.xqcb_n2.qnpn13g2[ic]
let ic_s1cen3 = @q.xamp.xcore.xs1.xqce_n3.qnpn13g2[ic]
let ic_s1cbn3 = @q.xamp.xcore.xs1.xqcb_n3.qnpn13g2[ic]
let ic_s2cep1 = @q.xamp.xcore.xs2.xqce_p1.qnpn13g2[ic]
let ic_s2cbp1 = @q.xamp.xcore.xs2.xqcb_p1.qnpn13g2[ic]
let ic_s2cep2 = @q.xamp.xcore.xs2.xqce_p2.qnpn13g2[ic]
let ic_s2cbp2 = @q.xamp.xcore.xs2.xqcb_p2.qnpn13g2[ic]
let ic_s2cep3 = @q.xamp.xcore.xs2.xqce_p3.qnpn13g2[ic]
let ic_s2cbp3 = @q.xamp.xcore.xs2.xqcb_p3.qnpn13g2[ic]
let ic_s2cep4 = @q.xamp.xcore.xs2.xqce_p4.qnpn13g2[ic]
let ic_s2cbp4 = @q.xamp.xcore.xs2.xqcb_p4.qnpn13g2[ic]
let ic_s2cen1 = @q.xamp.xcore.xs2.xqce_n1.qnpn13g2[ic]
let ic_s2cbn1 = @q.xamp.xcore.xs2.xqcb_n1.qnpn13g2[ic]
let ic_s2cen2 = @q.xamp.xcore.xs2.xqce_n2.qnpn13g2[ic]
let ic_s2cbn2 = @q.xamp.xcore.xs2.xqcb_n2.qnpn13g2[ic]
let ic_s2cen3 = @q.xamp.xcore.xs2.xqce_n3.qnpn13g2[ic]
let ic_s2cbn3 = @q.xamp.xcore.xs2.xqcb_n3.qnpn13g2[ic]
let ic_s2cen4 = @q.xamp.xcore.xs2.xqce_n4.qnpn13g2[ic]
let ic_s2cbn4 = @q.xamp.xcore.xs2.xqcb_n4.qnpn13g2[ic]
wrdata wakeup_final.txt ic_s1cep1 ic_s1cbp1 ic_s1cep2 ic_s1cbp2 ic_s1cep3 ic_s1cbp3 ic_s1cen1 ic_s1cbn1 ic_s1cen2 ic_s1cbn2 ic_s1cen3 ic_s1cbn3 ic_s2cep1 ic_s2cbp1 ic_s2cep2 ic_s2cbp2 ic_s2cep3 ic_s2cbp3 ic_s2cep4 ic_s2cbp4 ic_s2cen1 ic_s2cbn1 ic_s2cen2 ic_s2cbn2 ic_s2cen3 ic_s2cbn3 ic_s2cen4 ic_s2cbn4
alter venop dc = 0
alter vddop dc = 0

* power-down, wake-up, gap, wake-up
tran 0.1n 800n 0 0.2n
let ic_s1cep1 = @q.xamp.xcore.xs1.xqce_p1.qnpn13g2[ic]
let ic_s1cbp1 = @q.xamp.xcore.xs1.xqcb_p1.qnpn13g2[ic]
let ic_s1cep2 = @q.xamp.xcore.xs1.xqce_p2.qnpn13g2[ic]
let ic_s1cbp2 = @q.xamp.xcore.xs1.xqcb_p2.qnpn13g2[ic]
let ic_s1cep3 = @q.xamp.xcore.xs1.xqce_p3.qnpn13g2[ic]
let ic_s1cbp3 = @q.xamp.xcore.xs1.xqcb_p3.qnpn13g2[ic]
let ic_s1cen1 = @q.xamp.xcore.xs1.xqce_n1.qnpn13g2[ic]
let ic_s1cbn1 = @q.xamp.xcore.xs1.xqcb_n1.qnpn13g2[ic]
let ic_s1cen2 = @q.xamp.xcore.xs1.xqce_n2.qnpn13g2[ic]
let ic_s1cbn2 = @q.xamp.xcore.xs1.xqcb_n2.qnpn13g2[ic]
let ic_s1cen3 = @q.xamp.xcore.xs1.xqce_n3.qnpn13g2[ic]
let ic_s1cbn3 = @q.xamp.xcore.xs1.xqcb_n3.qnpn13g2[ic]
let ic_s2cep1 = @q.xamp.xcore.xs2.xqce_p1.qnpn13g2[ic]
let ic_s2cbp1 = @q.xamp.xcore.xs2.xqcb_p1.qnpn13g2[ic]
let ic_s2cep2 = @q.xamp.xcore.xs2.xqce_p2.qnpn13g2[ic]
let ic_s2cbp2 = @q.xamp.xcore.xs2.xqcb_p2.qnpn13g2[ic]
let ic_s2cep3 = @q.xamp.xcore.xs2.xqce_p3.qnpn13g2[ic]
let ic_s2cbp3 = @q.xamp.xcore.xs2.xqcb_p3.qnpn13g2[ic]
let ic_s2cep4 = @q.xamp.xcore.xs2.xqce_p4.qnpn13g2[ic]
let ic_s2cbp4 = @q.xamp.xcore.xs2.xqcb_p4.qnpn13g2[ic]
let ic_s2cen1 = @q.xamp.xcore.xs2.xqce_n1.qnpn13g2[ic]
let ic_s2cbn1 = @q.xamp.xcore.xs2.xqcb_n1.qnpn13g2[ic]
let ic_s2cen2 = @q.xamp.xcore.xs2.xqce_n2.qnpn13g2[ic]
let ic_s2cbn2 = @q.xamp.xcore.xs2.xqcb_n2.qnpn13g2[ic]
let ic_s2cen3 = @q.xamp.xcore.xs2.xqce_n3.qnpn13g2[ic]
let ic_s2cbn3 = @q.xamp.xcore.xs2.xqcb_n3.qnpn13g2[ic]
let ic_s2cen4 = @q.xamp.xcore.xs2.xqce_n4.qnpn13g2[ic]
let ic_s2cbn4 = @q.xamp.xcore.xs2.xqcb_n4.qnpn13g2[ic]
let i_vcc = i(vmeter)
wrdata wakeup_tran.txt v(en) i_vcc ic_s1cep1 ic_s1cbp1 ic_s1cep2 ic_s1cbp2 ic_s1cep3 ic_s1cbp3 ic_s1cen1 ic_s1cbn1 ic_s1cen2 ic_s1cbn2 ic_s1cen3 ic_s1cbn3 ic_s2cep1 ic_s2cbp1 ic_s2cep2 ic_s2cbp2 ic_s2cep3 ic_s2cbp3 ic_s2cep4 ic_s2cbp4 ic_s2cen1 ic_s2cbn1 ic_s2cen2 ic_s2cbn2 ic_s2cen3 ic_s2cbn3 ic_s2cen4 ic_s2cbn4

* reference line after the gap, and the lv bases
meas tran iref_peak_v max v(iref) from=600n to=800n
* the reference diode conducts while disabled too
meas tran iref_disabled_a avg i(vmeteriref) from=290n to=299n
let iref_disabled_ua = iref_disabled_a * 1e6
echo "iref_disabled_ua = $&iref_disabled_ua"
meas tran vb1_v find v(xamp.vb1) at=799n
meas tran vb2_v find v(xamp.vb2) at=799n
echo "iref_peak_v = $&iref_peak_v"
echo "vb1_v = $&vb1_v"
echo "vb2_v = $&vb2_v"
.endc
.end
