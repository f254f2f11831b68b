* Wake-up of the amplifier from power-down
.include circuits/dband_core.spice

* The amplifier from its blocks, with an ammeter in each collector pin of the core. The units of
* one side are parallel, so extraction merges them and each side's current is what can be seen.
xin rfin b1p b1n vb1 0 dband_balun_in
xis1 k1p k1n b2p b2n vcc vb2 0 dband_interstage1
xis2 k2p k2n b3p b3n vcc vb3 0 dband_interstage2
xout k3p k3n rfout vcc 0 dband_balun_out
xcore b1p b1n c1p c1n b2p b2n c2p c2n b3p b3n c3p c3n vb1 vb2 vb3 iref en vcc 0 dband_core
vc1p k1p c1p 0
vc1n k1n c1n 0
vc2p k2p c2p 0
vc2n k2n c2n 0
vc3p k3p c3p 0
vc3n k3n c3n 0

* supply ramp with EN low, and its ammeter; vddop lifts the supply for the operating point
vdd vramp 0 pwl(0 0 20n {vdd})
vddop vsup vramp 0
vmeter vsup vcc 0
vsupply supply 0 {vdd}
rsupply supply 0 1meg

* reference from the bench's own rail, with the largest allowed decoupling and an ammeter at the pin
.param iref=100u
vrail rail 0 1.5
iiref rail irefsrc {iref}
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

.options method=gear reltol=1e-4
.save v(en) i(vmeter) i(vmeteriref) i(vc1p) i(vc1n) i(vc2p) i(vc2n) i(vc3p) i(vc3n)
.save v(iref) v(vb1) v(vb2) v(vb3) v(level) v(supply)
.save v(c1p) v(c1n) v(c2p) v(c2n) v(c3p) v(c3n) v(xcore.vcas1) v(xcore.vcas2) v(xcore.vcas3)
.save v(xcore.xs1.m1p) v(xcore.xs1.m1n) v(xcore.xs2.m2p) v(xcore.xs2.m2n) v(xcore.xs3.m3p) v(xcore.xs3.m3n)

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
let ic_c1p = i(vc1p)
let ic_c1n = i(vc1n)
let ic_c2p = i(vc2p)
let ic_c2n = i(vc2n)
let ic_c3p = i(vc3p)
let ic_c3n = i(vc3n)
wrdata wakeup_final.txt ic_c1p ic_c1n ic_c2p ic_c2n ic_c3p ic_c3n

* cascode headroom at the final operating point, the lower side of each pair
let vcb1_v = min(v(c1p), v(c1n)) - v(xcore.vcas1)
let vcb2_v = min(v(c2p), v(c2n)) - v(xcore.vcas2)
let vcb3_v = min(v(c3p), v(c3n)) - v(xcore.vcas3)
let vce1_v = min(v(xcore.xs1.m1p), v(xcore.xs1.m1n))
let vce2_v = min(v(xcore.xs2.m2p), v(xcore.xs2.m2n))
let vce3_v = min(v(xcore.xs3.m3p), v(xcore.xs3.m3n))
echo "vcb1_v = $&vcb1_v"
echo "vcb2_v = $&vcb2_v"
echo "vcb3_v = $&vcb3_v"
echo "vce1_v = $&vce1_v"
echo "vce2_v = $&vce2_v"
echo "vce3_v = $&vce3_v"
alter venop dc = 0
alter vddop dc = 0

* power-down, wake-up, gap, wake-up
tran 0.1n 800n 0 0.2n
let ic_c1p = i(vc1p)
let ic_c1n = i(vc1n)
let ic_c2p = i(vc2p)
let ic_c2n = i(vc2n)
let ic_c3p = i(vc3p)
let ic_c3n = i(vc3n)
let i_vcc = i(vmeter)
wrdata wakeup_tran.txt v(en) i_vcc ic_c1p ic_c1n ic_c2p ic_c2n ic_c3p ic_c3n

* reference line after the gap, and the lv bases
meas tran iref_peak_v max v(iref) from=600n to=800n
* the reference diode conducts while disabled too
meas tran iref_disabled_a avg i(vmeteriref) from=290n to=299n
let iref_disabled_ua = iref_disabled_a * 1e6
echo "iref_disabled_ua = $&iref_disabled_ua"
meas tran vb1_v find v(vb1) at=799n
meas tran vb2_v find v(vb2) at=799n
meas tran vb3_v find v(vb3) at=799n
echo "iref_peak_v = $&iref_peak_v"
echo "vb1_v = $&vb1_v"
echo "vb2_v = $&vb2_v"
echo "vb3_v = $&vb3_v"
.endc
.end
