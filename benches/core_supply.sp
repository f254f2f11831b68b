* Enabled supply current of the drawn core
xcore b1p b1n c1p c1n b2p b2n c2p c2n b3p b3n c3p c3n vb1 vb2 vb3 iref en vcc 0 dband_core

* supply ramp and its ammeter; the collectors draw through the same meter
* HBT self-heating can stall at zero current, so the run starts from the ramp. It starts
* with every node at zero (uic): an operating point away from 27 C hands the kit's
* temperature limiter a NaN, and the extracted netlist has no thermal node names to nodeset.
vvcc vsup 0 pwl(0 0 20n {vdd})
vmeter vsup vcc 0

* Coil halves as their DC resistance alone, half of each winding's R_dc as budget/coils.py
* gives it to the passive blocks
rc1p vcc c1p 0.435
rc1n vcc c1n 0.435
rc2p vcc c2p 0.435
rc2n vcc c2n 0.435
rc3p vcc c3p 0.445
rc3n vcc c3n 0.445
rb1p vb1 b1p 0.11
rb1n vb1 b1n 0.11
rb2p vb2 b2p 0.05
rb2n vb2 b2n 0.05
rb3p vb3 b3p 0.05
rb3n vb3 b3n 0.05

* 2 pF base bypass at the centre taps, damped as in the passive blocks
xcb1 vb1 nb1 cap_cmim w=36.5u l=36.5u
xrd1 nb1 0 0 rppd w=30u l=0.5u
xcb2 vb2 nb2 cap_cmim w=36.5u l=36.5u
xrd2 nb2 0 0 rppd w=30u l=0.5u
xcb3 vb3 nb3 cap_cmim w=36.5u l=36.5u
xrd3 nb3 0 0 rppd w=30u l=0.5u

* reference from its own rail, EN high through 1 kohm
vrail rail 0 1.5
iiref rail iref 100u
cref iref 0 10p
ven ensrc 0 {ven}
ren ensrc en 1k

.options method=gear reltol=1e-4
.control
save i(vmeter)
tran 20p 200n 0 20p uic
meas tran supply avg i(vmeter) from=180n to=200n
let core_supply_ma = abs(supply) * 1e3
print core_supply_ma
.endc
.end
