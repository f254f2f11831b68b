* Bias generator alone: wake-up, levels, supply current and feed time constant
.include circuits/dband_bias.spice
xbias iref en vcc 0 vb1 vb2 vcas1 vcas2 dband_bias

* supply ramp with EN low
* HBT self-heating can stall at zero current, so the run starts from the ramp, not an operating point.
vvcc vcc 0 pwl(0 0 20n {vdd})
vload vl 0 pwl(0 0 20n {vdd})

* reference from its own rail
vrail rail 0 1.5
iiref rail iref 100u

* largest allowed iref decoupling
cref iref 0 10p

* EN: long power-down, 200 ns on, 100 ns gap, 200 ns on
ven enx 0 pwl(0 0 300n 0 300.1n {ven} 500n {ven} 500.1n 0 600n 0 600.1n {ven} 800n {ven})
ren enx en 1k

* feed time constant
* 14 uA into each base node after the run lifts it about 10 mV through R_f. The replica
* node behind R_f is stiff, so this pole is the one a step of the replica level sees.
istep1 0 vb1 pwl(0 0 810n 0 810.01n 14u)
istep2 0 vb2 pwl(0 0 810n 0 810.01n 14u)

* stage 1 load: base bypass, 6 CE units under 6 CB units
xcb1 vb1 0 cap_cmim w=36.5u l=36.5u
xcv1 vcas1 0 cap_cmim w=25.8u l=25.8u
vsense1 vl col1 0
xce1_1 m1_1 vb1 0 0 npn13G2 Nx=1
xce1_2 m1_2 vb1 0 0 npn13G2 Nx=1
xce1_3 m1_3 vb1 0 0 npn13G2 Nx=1
xce1_4 m1_4 vb1 0 0 npn13G2 Nx=1
xce1_5 m1_5 vb1 0 0 npn13G2 Nx=1
xce1_6 m1_6 vb1 0 0 npn13G2 Nx=1
xcb1_1 col1 vcas1 m1_1 0 npn13G2 Nx=1
xcb1_2 col1 vcas1 m1_2 0 npn13G2 Nx=1
xcb1_3 col1 vcas1 m1_3 0 npn13G2 Nx=1
xcb1_4 col1 vcas1 m1_4 0 npn13G2 Nx=1
xcb1_5 col1 vcas1 m1_5 0 npn13G2 Nx=1
xcb1_6 col1 vcas1 m1_6 0 npn13G2 Nx=1

* stage 2 load: 8 CE units under 8 CB units
xcb2 vb2 0 cap_cmim w=36.5u l=36.5u
xcv2 vcas2 0 cap_cmim w=25.8u l=25.8u
vsense2 vl col2 0
xce2_1 m2_1 vb2 0 0 npn13G2 Nx=1
xce2_2 m2_2 vb2 0 0 npn13G2 Nx=1
xce2_3 m2_3 vb2 0 0 npn13G2 Nx=1
xce2_4 m2_4 vb2 0 0 npn13G2 Nx=1
xce2_5 m2_5 vb2 0 0 npn13G2 Nx=1
xce2_6 m2_6 vb2 0 0 npn13G2 Nx=1
xce2_7 m2_7 vb2 0 0 npn13G2 Nx=1
xce2_8 m2_8 vb2 0 0 npn13G2 Nx=1
xcb2_1 col2 vcas2 m2_1 0 npn13G2 Nx=1
xcb2_2 col2 vcas2 m2_2 0 npn13G2 Nx=1
xcb2_3 col2 vcas2 m2_3 0 npn13G2 Nx=1
xcb2_4 col2 vcas2 m2_4 0 npn13G2 Nx=1
xcb2_5 col2 vcas2 m2_5 0 npn13G2 Nx=1
xcb2_6 col2 vcas2 m2_6 0 npn13G2 Nx=1
xcb2_7 col2 vcas2 m2_7 0 npn13G2 Nx=1
xcb2_8 col2 vcas2 m2_8 0 npn13G2 Nx=1

.options method=gear reltol=1e-4
.control
save vb1 vb2 vcas1 vcas2 iref i(vvcc) i(vsense1) i(vsense2)
+ xbias.rep1 xbias.repc1 xbias.rep2 xbias.repc2
+ xbias.casc xbias.cgl xbias.tail1 xbias.tail2 xbias.din1 xbias.dref1 xbias.din2 xbias.dref2
+ xbias.ofs1 xbias.ofs2
+ @n.xbias.xmclamp1.nsg13_hv_pmos[ids] @n.xbias.xmclamp2.nsg13_hv_pmos[ids]
tran 20p 840n 0 20p

* replica currents, as the drop across their collector resistors
let replica1 = v(xbias.rep1) - v(xbias.repc1)
let replica2 = v(xbias.rep2) - v(xbias.repc2)
let load1 = i(vsense1)
let load2 = i(vsense2)

* settling to 2 percent of the mean over the last ns of each enabled window
let first = (time ge 300n) * (time le 500n)
let again = (time ge 600n) * (time le 800n)
let last_first = (time ge 498n) * (time le 499n)
let last_again = (time ge 798n) * (time le 799n)
foreach name replica1 replica2 load1 load2
  let end_first = mean($name * last_first) / mean(last_first)
  let end_again = mean($name * last_again) / mean(last_again)
  let late_first = first * (abs($name / end_first - 1) gt 0.02)
  let late_again = again * (abs($name / end_again - 1) gt 0.02)
  let {$name}_settle_ns = (vecmax(time * late_first) - 300n) * 1e9
  let {$name}_settle_gap_ns = (vecmax(time * late_again) - 600n) * 1e9
  print {$name}_settle_ns {$name}_settle_gap_ns
end

* levels and currents at the end of the run and of the long power-down
let at_end = last_again / mean(last_again)
let off = (time ge 290n) * (time le 299n)
let at_off = off / mean(off)
let vb1_v = mean(v(vb1) * at_end)
let vb2_v = mean(v(vb2) * at_end)
let vcas1_v = mean(v(vcas1) * at_end)
let vcas2_v = mean(v(vcas2) * at_end)
let load1_ma = mean(load1 * at_end) * 1e3
let load2_ma = mean(load2 * at_end) * 1e3
let bias_enabled_ma = abs(mean(i(vvcc) * at_end)) * 1e3
let vcc_disabled_ua = abs(mean(i(vvcc) * at_off)) * 1e6
let clamp1_end_ua = abs(mean(@n.xbias.xmclamp1.nsg13_hv_pmos[ids] * at_end)) * 1e6
let clamp2_end_ua = abs(mean(@n.xbias.xmclamp2.nsg13_hv_pmos[ids] * at_end)) * 1e6
let iref_peak_gap_v = vecmax(v(iref) * again)
print vb1_v vb2_v vcas1_v vcas2_v load1_ma load2_ma bias_enabled_ma vcc_disabled_ua
print clamp1_end_ua clamp2_end_ua iref_peak_gap_v

* highest node on any sg13_lv terminal over the run
let lv_peak_v = 0
foreach node iref vb1 vb2 xbias.casc xbias.cgl xbias.tail1 xbias.tail2 xbias.din1 xbias.dref1 xbias.din2 xbias.dref2 xbias.ofs1 xbias.ofs2
  let peak = vecmax(v($node))
  if peak > lv_peak_v
    let lv_peak_v = peak
  end
end
print lv_peak_v

* feed time constant, to 63 percent of the step
let before_step = (time ge 805n) * (time le 809n)
let after_step = (time ge 835n) * (time le 839n)
let step_window = (time ge 810n)
foreach stage 1 2
  let start = mean(v(vb$stage) * before_step) / mean(before_step)
  let final = mean(v(vb$stage) * after_step) / mean(after_step)
  let rising = step_window * ((v(vb$stage) - start) / (final - start) lt 0.632)
  let rfcb{$stage}_ns = (vecmax(time * rising) - 810n) * 1e9
  let step{$stage}_mv = (final - start) * 1e3
  print rfcb{$stage}_ns step{$stage}_mv
end
let rfcb_ns = max(rfcb1_ns, rfcb2_ns)
print rfcb_ns
.endc
.end
