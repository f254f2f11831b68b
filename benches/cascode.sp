* One side of a stage cascode at 140 GHz: available gain with and without the drawn wires
.include circuits/dband_core.spice

* core at rest
* The coils are DC shorts, so each base sits on its vb and each collector on vcc. The stage-2
* collector currents give the corner's current a unit, and vcas2 the CB base level.
xcore vb1 vb1 vcc vcc vb2 vb2 c2p c2n vb3 vb3 vcc vcc vb1 vb2 vb3 iref en vcc 0 dband_core
vdd vcc 0 {vdd}
vc2p vcc c2p 0
vc2n vcc c2n 0
vrail rail 0 1.5
iiref rail iref 100u
ven ensrc 0 {ven}
ren ensrc en 1k

* two CE and two CB units of one side; the emitters and CB bases end on virtual grounds in differential drive
xce1 m b e 0 npn13G2 Nx=1
xce2 m b e 0 npn13G2 Nx=1
xcb1 c cb m 0 npn13G2 Nx=1
xcb2 c cb m 0 npn13G2 Nx=1

* drawn wires of dband/wires.py: 7 um of 1.8 um TopMetal1 to the emitters, 5.05 um of 4.84 um Metal1 to the CB bases
le e er 2.78p
re er 0 0.070
lcb cb cbr 1.51p
rcb cbr cbi 0.115
vcas cbi 0 dc 1.5

* base bias behind 1 H, signal through 1 F
vbase nb 0 dc 0.88
lbias nb b 1
cin b p1 1
vp1 p1 0 dc 0 ac 1
vsense vcol c 0
vp2 vcol 0 dc {vdd} ac 0

.nodeset v(xce1.t)=10 v(xce2.t)=10 v(xcb1.t)=10 v(xcb2.t)=10
.options method=gear reltol=1e-4
.control
let target = 0
let vbe = 0
let vcas_now = 0
let error = 1
let n = 0

* current a unit and bias levels of stage 2
op
let target = (i(vc2p) + i(vc2n)) / 4
let vbe = v(vb2)
let vcas_now = v(xcore.vcas2)
destroy all
if target < 0.5e-3 | target > 2.5e-3
  echo "cascode: stage 2 of the core runs at $&target A a unit"
  quit 1
end
alter vcas dc = $&vcas_now

* base voltage for the stage's current
while n < 40 & abs(error) > 1e-4
  alter vbase dc = $&vbe
  op
  let error = ln(2 * target) - ln(i(vsense))
  let vbe = vbe + 0.02 * error
  let n = n + 1
  destroy all
end
if abs(error) > 1e-4
  echo "cascode: the base bias did not reach the stage's current"
  quit 1
end
alter vbase dc = $&vbe

* with and without the wires
let gmax = vector(2)
let ustable = vector(2)
let kfactor = vector(2)
let pass = 0
while pass < 2
  if pass = 1
    alter le = 1e-16
    alter lcb = 1e-16
    alter re = 1e-6
    alter rcb = 1e-6
  end

  * two-port Y from a drive at each port in turn
  alter vp1 acmag = 1
  alter vp2 acmag = 0
  ac lin 1 140e9 140e9
  set drive_base = $curplot
  let y11 = -i(vp1)
  let y21 = -i(vp2)
  alter vp1 acmag = 0
  alter vp2 acmag = 1
  ac lin 1 140e9 140e9
  let y11 = {$drive_base}.y11
  let y21 = {$drive_base}.y21
  let y12 = -i(vp1)
  let y22 = -i(vp2)

  * MAG where unconditionally stable, else MSG; Mason's U as a ratio, negative where the wires give a negative resistance
  let k = (2*real(y11)*real(y22) - real(y12*y21)) / mag(y12*y21)
  let msg = mag(y21) / mag(y12)
  let gain = msg
  if k > 1
    let gain = msg * (k - sqrt(k*k - 1))
  end
  let u = mag(y21 - y12)^2 / (4*(real(y11)*real(y22) - real(y12)*real(y21)))
  let const.gmax[pass] = 10*log10(gain)
  let const.ustable[pass] = u
  let const.kfactor[pass] = k
  setplot const
  destroy all
  let pass = pass + 1
end

let ic_unit = 1e3 * target
let gmax_wires = gmax[0]
let gmax_bare = gmax[1]
let u_wires = ustable[0]
let u_bare = ustable[1]
let k_wires = kfactor[0]
let k_bare = kfactor[1]
echo "ic_unit_ma = $&ic_unit"
echo "vcas_v = $&vcas_now"
echo "gmax_wires_db = $&gmax_wires"
echo "gmax_bare_db = $&gmax_bare"
echo "u_wires = $&u_wires"
echo "u_bare = $&u_bare"
echo "k_wires = $&k_wires"
echo "k_bare = $&k_bare"
.endc
.end
