* Common-mode kick into each centre tap and vcas node
.include circuits/dband_core.spice
.include circuits/dband_amp.spice
xamp rfin rfout vcc 0 iref en dband_amp

* supply through 100 pH and 0.5 ohm, a short strap to the pad ring
vdd vsup 0 {vdd}
lsupply vsup vstrap 100p
rsupply vstrap vcc 0.5

* reference and enable
vrail rail 0 1.5
iiref rail iref 100u
ven ensrc 0 {ven}
ren ensrc en 1k

* 50 ohm terminations
rsrc rfin 0 50
rload rfout 0 50

* 2 fC kicks, one node every 2 ns
ikick_vb1 0 xamp.vb1 pwl(0 0 200p 0 201p 1m 202p 1m 203p 0)
ikick_vb2 0 xamp.vb2 pwl(0 0 2200p 0 2201p 1m 2202p 1m 2203p 0)
ikick_vcc 0 vcc pwl(0 0 4200p 0 4201p 1m 4202p 1m 4203p 0)
ikick_vcas1 0 xamp.xcore.vcas1 pwl(0 0 6200p 0 6201p 1m 6202p 1m 6203p 0)
ikick_vcas2 0 xamp.xcore.vcas2 pwl(0 0 8200p 0 8201p 1m 8202p 1m 8203p 0)

.options method=gear reltol=1e-4
.save v(vcc) v(xamp.vb1) v(xamp.vb2) v(xamp.xcore.vcas1) v(xamp.xcore.vcas2) v(xamp.c1p) v(xamp.c1n) v(xamp.c2p) v(xamp.c2n) v(xamp.b1p) v(xamp.b1n) v(xamp.b2p) v(xamp.b2n)

.control
tran 0.05p 1.020e-08 0 0.2p
let cm_c1 = (v(xamp.c1p) + v(xamp.c1n)) / 2
let cm_c2 = (v(xamp.c2p) + v(xamp.c2n)) / 2
let cm_b1 = (v(xamp.b1p) + v(xamp.b1n)) / 2
let cm_b2 = (v(xamp.b2p) + v(xamp.b2n)) / 2
let worst = 0

* kick into vb1
let first = 0
let last = 0
meas tran first_vb1_c1 pp cm_c1 from=200p to=450p
meas tran last_vb1_c1 pp cm_c1 from=1450p to=2190p
let first = max(first, first_vb1_c1)
let last = max(last, last_vb1_c1)
meas tran first_vb1_c2 pp cm_c2 from=200p to=450p
meas tran last_vb1_c2 pp cm_c2 from=1450p to=2190p
let first = max(first, first_vb1_c2)
let last = max(last, last_vb1_c2)
meas tran first_vb1_b1 pp cm_b1 from=200p to=450p
meas tran last_vb1_b1 pp cm_b1 from=1450p to=2190p
let first = max(first, first_vb1_b1)
let last = max(last, last_vb1_b1)
meas tran first_vb1_b2 pp cm_b2 from=200p to=450p
meas tran last_vb1_b2 pp cm_b2 from=1450p to=2190p
let first = max(first, first_vb1_b2)
let last = max(last, last_vb1_b2)
meas tran first_vb1_node_vb1 pp v(xamp.vb1) from=200p to=450p
meas tran last_vb1_node_vb1 pp v(xamp.vb1) from=1450p to=2190p
let first = max(first, first_vb1_node_vb1)
let last = max(last, last_vb1_node_vb1)
let worst = max(worst, last / first)

* kick into vb2
let first = 0
let last = 0
meas tran first_vb2_c1 pp cm_c1 from=2200p to=2450p
meas tran last_vb2_c1 pp cm_c1 from=3450p to=4190p
let first = max(first, first_vb2_c1)
let last = max(last, last_vb2_c1)
meas tran first_vb2_c2 pp cm_c2 from=2200p to=2450p
meas tran last_vb2_c2 pp cm_c2 from=3450p to=4190p
let first = max(first, first_vb2_c2)
let last = max(last, last_vb2_c2)
meas tran first_vb2_b1 pp cm_b1 from=2200p to=2450p
meas tran last_vb2_b1 pp cm_b1 from=3450p to=4190p
let first = max(first, first_vb2_b1)
let last = max(last, last_vb2_b1)
meas tran first_vb2_b2 pp cm_b2 from=2200p to=2450p
meas tran last_vb2_b2 pp cm_b2 from=3450p to=4190p
let first = max(first, first_vb2_b2)
let last = max(last, last_vb2_b2)
meas tran first_vb2_node_vb2 pp v(xamp.vb2) from=2200p to=2450p
meas tran last_vb2_node_vb2 pp v(xamp.vb2) from=3450p to=4190p
let first = max(first, first_vb2_node_vb2)
let last = max(last, last_vb2_node_vb2)
let worst = max(worst, last / first)

* kick into vcc
let first = 0
let last = 0
meas tran first_vcc_c1 pp cm_c1 from=4200p to=4450p
meas tran last_vcc_c1 pp cm_c1 from=5450p to=6190p
let first = max(first, first_vcc_c1)
let last = max(last, last_vcc_c1)
meas tran first_vcc_c2 pp cm_c2 from=4200p to=4450p
meas tran last_vcc_c2 pp cm_c2 from=5450p to=6190p
let first = max(first, first_vcc_c2)
let last = max(last, last_vcc_c2)
meas tran first_vcc_b1 pp cm_b1 from=4200p to=4450p
meas tran last_vcc_b1 pp cm_b1 from=5450p to=6190p
let first = max(first, first_vcc_b1)
let last = max(last, last_vcc_b1)
meas tran first_vcc_b2 pp cm_b2 from=4200p to=4450p
meas tran last_vcc_b2 pp cm_b2 from=5450p to=6190p
let first = max(first, first_vcc_b2)
let last = max(last, last_vcc_b2)
meas tran first_vcc_node_vcc pp v(vcc) from=4200p to=4450p
meas tran last_vcc_node_vcc pp v(vcc) from=5450p to=6190p
let first = max(first, first_vcc_node_vcc)
let last = max(last, last_vcc_node_vcc)
let worst = max(worst, last / first)

* kick into vcas1
let first = 0
let last = 0
meas tran first_vcas1_c1 pp cm_c1 from=6200p to=6450p
meas tran last_vcas1_c1 pp cm_c1 from=7450p to=8190p
let first = max(first, first_vcas1_c1)
let last = max(last, last_vcas1_c1)
meas tran first_vcas1_c2 pp cm_c2 from=6200p to=6450p
meas tran last_vcas1_c2 pp cm_c2 from=7450p to=8190p
let first = max(first, first_vcas1_c2)
let last = max(last, last_vcas1_c2)
meas tran first_vcas1_b1 pp cm_b1 from=6200p to=6450p
meas tran last_vcas1_b1 pp cm_b1 from=7450p to=8190p
let first = max(first, first_vcas1_b1)
let last = max(last, last_vcas1_b1)
meas tran first_vcas1_b2 pp cm_b2 from=6200p to=6450p
meas tran last_vcas1_b2 pp cm_b2 from=7450p to=8190p
let first = max(first, first_vcas1_b2)
let last = max(last, last_vcas1_b2)
meas tran first_vcas1_node_vcas1 pp v(xamp.xcore.vcas1) from=6200p to=6450p
meas tran last_vcas1_node_vcas1 pp v(xamp.xcore.vcas1) from=7450p to=8190p
let first = max(first, first_vcas1_node_vcas1)
let last = max(last, last_vcas1_node_vcas1)
let worst = max(worst, last / first)

* kick into vcas2
let first = 0
let last = 0
meas tran first_vcas2_c1 pp cm_c1 from=8200p to=8450p
meas tran last_vcas2_c1 pp cm_c1 from=9450p to=10190p
let first = max(first, first_vcas2_c1)
let last = max(last, last_vcas2_c1)
meas tran first_vcas2_c2 pp cm_c2 from=8200p to=8450p
meas tran last_vcas2_c2 pp cm_c2 from=9450p to=10190p
let first = max(first, first_vcas2_c2)
let last = max(last, last_vcas2_c2)
meas tran first_vcas2_b1 pp cm_b1 from=8200p to=8450p
meas tran last_vcas2_b1 pp cm_b1 from=9450p to=10190p
let first = max(first, first_vcas2_b1)
let last = max(last, last_vcas2_b1)
meas tran first_vcas2_b2 pp cm_b2 from=8200p to=8450p
meas tran last_vcas2_b2 pp cm_b2 from=9450p to=10190p
let first = max(first, first_vcas2_b2)
let last = max(last, last_vcas2_b2)
meas tran first_vcas2_node_vcas2 pp v(xamp.xcore.vcas2) from=8200p to=8450p
meas tran last_vcas2_node_vcas2 pp v(xamp.xcore.vcas2) from=9450p to=10190p
let first = max(first, first_vcas2_node_vcas2)
let last = max(last, last_vcas2_node_vcas2)
let worst = max(worst, last / first)

* late swing over first swing, worst of all kicks; a growing or undamped pole gives 1 or more
echo "ring_ratio = $&worst"
.endc
.end
