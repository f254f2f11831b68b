* Bias generator alone: wake-up, levels, supply current and feed time constant
.include circuits/dband_bias.spice
xbias iref en vcc 0 vb1 vb2 vb3 vcas1 vcas2 vcas3 dband_bias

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
* A current step into each base node after the run lifts it by about 8 mV through its R_f (14 uA
* into the 500 ohm rf1 and rf2, 21 uA into the 333 ohm rf3). The replica node behind R_f is stiff,
* so this pole is the one a step of the replica level sees.
istep1 0 vb1 pwl(0 0 810n 0 810.01n 14u)
istep2 0 vb2 pwl(0 0 810n 0 810.01n 14u)
istep3 0 vb3 pwl(0 0 810n 0 810.01n 21u)

* stage 1 load: base and vcas bypass, 4 CE units under 4 CB units (2 a side)
xcb1 vb1 0 cap_cmim w=36.5u l=36.5u
xcv1 vcas1 0 cap_cmim w=25.8u l=25.8u
vsense1 vl col1 0
xce1_1 m1_1 vb1 0 0 npn13G2 Nx=1
xce1_2 m1_2 vb1 0 0 npn13G2 Nx=1
xce1_3 m1_3 vb1 0 0 npn13G2 Nx=1
xce1_4 m1_4 vb1 0 0 npn13G2 Nx=1
xcb1_1 col1 vcas1 m1_1 0 npn13G2 Nx=1
xcb1_2 col1 vcas1 m1_2 0 npn13G2 Nx=1
xcb1_3 col1 vcas1 m1_3 0 npn13G2 Nx=1
xcb1_4 col1 vcas1 m1_4 0 npn13G2 Nx=1

* stage 2 load: 4 CE units under 4 CB units (2 a side)
xcb2 vb2 0 cap_cmim w=36.5u l=36.5u
xcv2 vcas2 0 cap_cmim w=25.8u l=25.8u
vsense2 vl col2 0
xce2_1 m2_1 vb2 0 0 npn13G2 Nx=1
xce2_2 m2_2 vb2 0 0 npn13G2 Nx=1
xce2_3 m2_3 vb2 0 0 npn13G2 Nx=1
xce2_4 m2_4 vb2 0 0 npn13G2 Nx=1
xcb2_1 col2 vcas2 m2_1 0 npn13G2 Nx=1
xcb2_2 col2 vcas2 m2_2 0 npn13G2 Nx=1
xcb2_3 col2 vcas2 m2_3 0 npn13G2 Nx=1
xcb2_4 col2 vcas2 m2_4 0 npn13G2 Nx=1

* stage 3 load: 6 CE units under 6 CB units (3 a side)
xcb3 vb3 0 cap_cmim w=36.5u l=36.5u
xcv3 vcas3 0 cap_cmim w=25.8u l=25.8u
vsense3 vl col3 0
xce3_1 m3_1 vb3 0 0 npn13G2 Nx=1
xce3_2 m3_2 vb3 0 0 npn13G2 Nx=1
xce3_3 m3_3 vb3 0 0 npn13G2 Nx=1
xce3_4 m3_4 vb3 0 0 npn13G2 Nx=1
xce3_5 m3_5 vb3 0 0 npn13G2 Nx=1
xce3_6 m3_6 vb3 0 0 npn13G2 Nx=1
xcb3_1 col3 vcas3 m3_1 0 npn13G2 Nx=1
xcb3_2 col3 vcas3 m3_2 0 npn13G2 Nx=1
xcb3_3 col3 vcas3 m3_3 0 npn13G2 Nx=1
xcb3_4 col3 vcas3 m3_4 0 npn13G2 Nx=1
xcb3_5 col3 vcas3 m3_5 0 npn13G2 Nx=1
xcb3_6 col3 vcas3 m3_6 0 npn13G2 Nx=1

.options method=gear reltol=1e-4
.control
save vb1 vb2 vb3 vcas1 vcas2 vcas3 iref i(vvcc) i(vsense1) i(vsense2) i(vsense3)
+ xbias.rep xbias.repc xbias.casc xbias.cgl
+ xbias.tail1 xbias.tail2 xbias.tail3 xbias.din1 xbias.din2 xbias.din3
+ xbias.dref1 xbias.dref2 xbias.dref3 xbias.ofs1 xbias.ofs2 xbias.ofs3
+ @n.xbias.xmclamp1.nsg13_hv_pmos[ids] @n.xbias.xmclamp2.nsg13_hv_pmos[ids] @n.xbias.xmclamp3.nsg13_hv_pmos[ids]
tran 20p 840n 0 20p

* replica current, as the drop across its collector resistor
let replica = v(xbias.rep) - v(xbias.repc)
let load1 = i(vsense1)
let load2 = i(vsense2)
let load3 = i(vsense3)

* settling to 2 percent of the mean over the last ns of each enabled window
let first = (time ge 300n) * (time le 500n)
let again = (time ge 600n) * (time le 800n)
let last_first = (time ge 498n) * (time le 499n)
let last_again = (time ge 798n) * (time le 799n)
foreach name replica load1 load2 load3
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
let vb3_v = mean(v(vb3) * at_end)
let vcas1_v = mean(v(vcas1) * at_end)
let vcas2_v = mean(v(vcas2) * at_end)
let vcas3_v = mean(v(vcas3) * at_end)
let load1_ma = mean(load1 * at_end) * 1e3
let load2_ma = mean(load2 * at_end) * 1e3
let load3_ma = mean(load3 * at_end) * 1e3
let bias_enabled_ma = abs(mean(i(vvcc) * at_end)) * 1e3
let vcc_disabled_ua = abs(mean(i(vvcc) * at_off)) * 1e6
let clamp1_end_ua = abs(mean(@n.xbias.xmclamp1.nsg13_hv_pmos[ids] * at_end)) * 1e6
let clamp2_end_ua = abs(mean(@n.xbias.xmclamp2.nsg13_hv_pmos[ids] * at_end)) * 1e6
let clamp3_end_ua = abs(mean(@n.xbias.xmclamp3.nsg13_hv_pmos[ids] * at_end)) * 1e6
let iref_peak_gap_v = vecmax(v(iref) * again)
print vb1_v vb2_v vb3_v vcas1_v vcas2_v vcas3_v load1_ma load2_ma load3_ma bias_enabled_ma vcc_disabled_ua
print clamp1_end_ua clamp2_end_ua clamp3_end_ua iref_peak_gap_v

* highest node on any sg13_lv terminal over the run
let lv_peak_v = 0
foreach node iref vb1 vb2 vb3 xbias.casc xbias.cgl xbias.tail1 xbias.tail2 xbias.tail3 xbias.din1 xbias.din2 xbias.din3 xbias.dref1 xbias.dref2 xbias.dref3 xbias.ofs1 xbias.ofs2 xbias.ofs3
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
foreach stage 1 2 3
  let start = mean(v(vb$stage) * before_step) / mean(before_step)
  let final = mean(v(vb$stage) * after_step) / mean(after_step)
  let rising = step_window * ((v(vb$stage) - start) / (final - start) lt 0.632)
  let rfcb{$stage}_ns = (vecmax(time * rising) - 810n) * 1e9
  let step{$stage}_mv = (final - start) * 1e3
  print rfcb{$stage}_ns step{$stage}_mv
end
let rfcb_ns = max(rfcb1_ns, max(rfcb2_ns, rfcb3_ns))
print rfcb_ns
.endc
.end
