Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst corner, and the first cut was reviewed again as netlists and bench runs (DR1 to X1). The drawn core and the model were then reviewed on a clean clone (R10 to R17), the plan changed for them was reviewed by working five faults through it (F1 to F5), and the changed design was reviewed once more from the specification and a written plan of the change alone, with no simulation (F6 to F12). The results of DR1 to X1 are those of the first layout, from ``signoff run signoff/dband_amp.toml`` at that time. The results of R10 onwards are from ``signoff run signoff/dband_amp.toml`` on the redrawn core with the coils and passive blocks as schematics, or from the make target named. A finding that is still open says so, and its row is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 12 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - DR1
     - At slow_hot fT and fmax of a unit fall by about a quarter, so S21 after extraction lands near 10 dB against 12 dB.
     - serious
     - The budget takes each corner from fT and fmax sweeps of one unit, and the typical schematic target is 20 dB.
     - ``make dr1`` (``make budget`` and sparam at slow_hot)
     - The budget now takes its corner line from ``benches/cascode.sp`` (one side of a cascode with 10 pH and 1 ohm at the CB bases, 5 pH and 0.5 ohm at the emitters) and prints 16.1 dB for the extracted core at slow_hot (two cascodes at 11.05 dB with the wires, 4.95 dB for the networks and band shaping), so it closes on paper. The circuit shows the networks costing about 4.6 dB more there than the Q and k line allows, once they also hold the band at every corner. The extracted core gives 22.7 dB at tt and 11.5 dB at slow_hot. Open after three recorded attempts, listed in signoff/pending.
   * - DR2
     - Interstage sides tuned one by one to 128 and 155 GHz split into modes near 111 and 213 GHz, and the band misses 140 GHz.
     - serious
     - The interstage is planned by the poles of the loaded chain, with 140 GHz inside the band at every corner.
     - ``make dr2`` (sparam at tt, slow_cold and fast_hot, printing the peak and both edges)
     - At tt the -3 dB band runs from 126.8 to 145.8 GHz. It holds 140 GHz at every corner: 124.3 to 142.5 GHz at slow_cold, 123.5 to 142.8 at slow_hot, 129.7 to 148.4 at fast_cold and 129.3 to 149.9 at fast_hot. With every coil 5 percent high the band ends at 139.1 and 139.4 GHz at the slow corners (``make coils``), see R2.
   * - DR3
     - Unit mismatch of 10 percent per unit unbalances stage 2 beyond 0.5 dB and 5 degrees when the collector common mode is reactive.
     - serious
     - A small collector common mode (a small output primary, short leads, the tap bypass at the tap), half-to-half couplings from the coil geometry, and a matching line in the budget.
     - ``make dr3`` (imbalance over 20 seeds at every corner, then again with every interwinding capacitance 1.5 times larger)
     - Over 20 seeds at every corner the worst stage-2 imbalance is 0.494 dB (slow_cold) and 2.80 degrees (slow_hot). Met. With every interwinding capacitance 1.5 times larger (``make dr3``) it is 0.49 to 0.55 dB and 2.7 to 4.5 degrees over the corners, so the gain imbalance passes 0.5 dB at tt, fast_cold and fast_hot. The 1 fF trim on c2p is set for the computed winding capacitance, and a drawn coil needs its trim set from its own field solve. Listed as balance_winding_capacitance.
   * - DR4
     - A switch that opens the iref path never conducts with its source on the reference junction, and one at gnd lets the pin rise to the bench rail.
     - serious
     - The iref path is never opened. A vcc-level EN-bar drives an hv NMOS shunt on the reference line, every NMOS that EN drives has its source at gnd, and no sg13_lv terminal sees more than 1.2 V.
     - ``make dr4`` (wakeup at slow_cold with ven = 1.08 V), and row lv_peak of the project's configuration (bias_alone at every corner)
     - Wake-up at slow_cold with ven = 1.08 V: 15.6 ns, iref at 0.575 V, 0.0066 uA disabled. The highest node on an sg13_lv terminal in the bias generator alone is 0.87 to 1.05 V over the corners, the worst at fast_cold, and EN now reaches no sg13_lv terminal (R4).
   * - DR5
     - A detector clamp with 6 mV of offset cannot release within the 1.2 mV that 2 percent of collector current allows.
     - serious
     - The clamp releases 40 to 50 mV below the replica level and the replica feed finishes the approach.
     - ``make dr5`` (wakeup at slow_cold and fast_hot over 20 seeds)
     - Over 20 mismatch samples the wake-up takes 11.3 to 18.9 ns at slow_cold and 9.0 to 14.3 ns at fast_hot, each judged against its own EN-high operating point. Met in every sample, with 1.1 ns to spare in the worst.
   * - DR6
     - A feed with R_f·C_b of 10 ns lags the replica's thermal drift past 20 ns.
     - serious
     - R_f·C_b of 2 ns or less at every corner, and the planted fault is a base bypass capacitor with a wrong SI prefix.
     - ``make dr6`` (bias_alone and wakeup at every corner), and row feed_tau of the project's configuration
     - The feed time constant of the bias generator alone is 0.83 to 1.19 ns over the corners, the worst at slow_cold (row feed_tau). The wakeup row is met at every corner, 9.2 to 15.9 ns. The planted bypass fault (a base bypass capacitor with a wrong SI prefix) fails row wakeup and, through the fitted turn-on pole, row model_wakeup at every corner.
   * - DR7
     - A PMOS mirror fed from the 100 uA reference needs about 10 ns to slew and settle its gate.
     - serious
     - The mirror gain is taken in sg13_lv NMOS ahead of an sg13_hv PMOS diode of about 1 mA.
     - ``make dr7`` (bias generator alone at slow_cold)
     - The bias generator alone settles its replicas within 8.5 ns and its loads within 9.0 ns at slow_cold, from a long power-down and after a 100 ns gap, with 4 mA of its own.
   * - C1
     - Each CB base sits about 10 pH of wire from the virtual ground, which reflects a negative resistance into the CB emitter, and extraction is capacitance only.
     - serious
     - Split the vcas bypass so that each side's CB bases have their own capacitor, and run sparam at every corner with series L and R of the CB-base, CE-emitter and signal wires taken from drawn lengths.
     - bench sparam_wires and its rows s21_wires, bandwidth_wires, s11_wires, s22_wires and mu_wires
     - Each side keeps its own vcas bypass. sparam_wires puts the drawn wires in series with the extracted core (3.3 pH to the neighbouring CB base, 2.8 pH of emitter strap, 2.5 to 5.6 pH of lead). mu stays 1.0025 at every corner (1.014 above 50 GHz). S21 falls to 9.8 dB at slow_hot and S22 to -7.0 dB at slow_cold, both listed in signoff/pending.
   * - C2
     - A growing common-mode pole would pass every port S-parameter and the wake-up run.
     - serious
     - A kick into each centre tap and vcas node at every corner, with sub-picosecond steps, a stated supply inductance and a row on the residual ringing.
     - cmkick bench, row cm_ring of the project's configuration
     - Fixed. A 2 fC kick into vb1, vb2, vcc, vcas1 and vcas2 with vcc through 100 pH leaves a late-to-first swing ratio of 0.14 to 0.16 at every corner, against 0.5.
   * - C3
     - Capacitance on the iref pin must be recharged by the 100 uA reference at every wake-up.
     - serious
     - Keep the reference diode conducting while disabled, cut the mirror outputs instead, and state a maximum iref capacitance in the wake-up bench.
     - wakeup bench, which carries 10 pF on iref
     - Held: with the line shunted while disabled, 2 pF gave 23.6 ns and 10 pF 99.9 ns at slow_cold. Fixed: the diode conducts in both states, the mirror outputs are cut by hv cascodes, and with 10 pF the wake-up is 15.9 ns at worst (fast_cold).
   * - C4
     - Settling judged against the end of the same transient passes a bias that stops at the wrong current or never starts.
     - serious
     - The final value of each collector current is the EN-high DC operating point of the same circuit, and a window that ends outside 2 percent of it fails the run.
     - every wakeup run (``dband.settle``)
     - Fixed. The final current of each side is the EN-high DC operating point of the same circuit. The pytest case with a wrong final value fails as it should.
   * - R1
     - The gain budget does not close at slow_hot: the units ran at 1 mA and the budget scaled the stages by the unit's fmax.
     - serious
     - Corner line from cascode runs with the drawn-wire estimate, then redesign for gain at slow_hot with each attempt recorded.
     - ``make budget``, rows s21 and s21_wires
     - Three attempts are in doc/failures.md (1.4 mA units, a search of the chain over the corners, 0.7 V across the CE units). S21 at slow_hot went from 9.9 to 11.5 dB on the extracted core. Open.
   * - R2
     - The band has no room for coil tolerance.
     - serious
     - Lead inductance in the coil model from a floor plan, a retune for margin, and every row held with all coils 5 percent low and high.
     - ``make coils``
     - With every coil 5 percent low S22 falls to -4.2 dB at fast_cold and -4.8 dB at fast_hot. With every coil 5 percent high the band misses 140 GHz at both slow corners (edges at 139.1 and 139.4 GHz) and S22 is -7.6 dB at slow_cold. Everything else holds. Listed as coil_tolerance.
   * - R3
     - The coil model flatters mu and balance: constant R, no interwinding capacitance, no leads.
     - serious
     - A skin-effect ladder for Q = 16 at 140 GHz, interwinding capacitance, leads and half-to-half coupling from a stated geometry, and mu above 50 GHz printed with its frequency.
     - every row, ``make dr3``
     - The geometry gives k of 0.38 to 0.52 and single-turn half-to-half couplings of -0.07 to -0.13. mu is 1.0025 at 1 GHz and 1.013 to 1.014 above 50 GHz at every corner. The interwinding capacitance to the single-ended secondary unbalanced stage 2 (0.42 dB and 7.2 degrees without mismatch); shorter leads, the tap bypass at the tap and a 1 fF trim on c2p brought it to 0.01 dB and 1.2 degrees.
   * - R4
     - An sg13_lv pull-down sees EN at 1.32 V.
     - serious
     - The base pull-downs are hv NMOS gated by the vcc-level EN-bar with their sources at gnd, and lv_peak covers every sg13_lv terminal.
     - row lv_peak
     - EN drives only the hv gate of the EN-bar inverter. The highest sg13_lv node is 1.05 V at fast_cold.
   * - R5
     - The imbalance rows ran at tt alone.
     - moderate
     - The locked rows name all five corners.
     - rows gain_imbalance and phase_imbalance
     - Met at every corner over 20 seeds: 0.494 dB and 2.80 degrees at worst.
   * - R6
     - The Touchstone reader passes a 75 ohm file, all-zero S, 0 Hz and a coarse grid.
     - moderate
     - Renormalise other reference impedances to 50 ohm, and refuse infinite mu, non-positive frequencies and grids that are uneven or coarser than 1 GHz.
     - pytest (tests/test_sparam.py)
     - Fixed, a case for each (tests/test_sparam.py).
   * - R7
     - Power-down keeps 100 uA flowing into iref, and nothing states it.
     - moderate
     - Print it as a figure of the wakeup bench and state it in the pin table beside the disabled supply current.
     - wakeup bench (iref_disabled_ua)
     - 100 uA at every corner, stated in the README.
   * - R8
     - HBT operating points log NaN temperatures, and kit resistor vmax warnings appear.
     - minor
     - Show that every operating point converged.
     - ``make oplog``
     - Thermal nodesets do not reach the extracted core, whose units are renumbered, so the NaN stays. Of the 138 run logs of ``make check``, 127 have the NaN and 30 have vmax warnings from the rppd models. Both come from the first Newton steps of an operating point, each of those operating points then completes dynamic gmin stepping, and no run falls back to a transient operating point (``make oplog``).
   * - R9
     - The planted fault's text gives the wrong value.
     - minor
     - Fix the text.
     - tests/faults/interstage_tuning_prefix.patch
     - Fixed; it now says about 2 pF for the 1.15 mm capacitor of the retuned interstage.
   * - X1
     - Crossings of the ranges: slow and cold, fast and hot at 1.8 V, slow devices with fast passives and the reverse.
     - moderate
     - Each block's shortest bench once at each crossing, outside CI.
     - ``make crossings``
     - Run once (``make crossings``, results in build/crossings/results.txt). Every block works at every crossing. S21 at 140 GHz is 17.9, 25.6, 14.9 and 29.9 dB and the band at least 16.4 GHz. S22 misses at fast, 85 C and 1.8 V (-7.5 dB) and at fast devices with slow passives (-7.3 dB), the same fault as row s22. The wake-up takes 19.1 ns with slow devices and fast passives, the closest to 20 ns of any run, and was not run over mismatch there. The bias generator alone settles within 13.4 ns and keeps every sg13_lv node at 0.99 V or less, and cm_ring stays at 0.15 to 0.16.
   * - R10
     - The interstage coil had no place but over the bias generator: c1p and c1n 78 um from b2p and b2n with the bias rows between.
     - serious
     - Stage 1, the interstage coil place and stage 2 in one column; each RF and tap pin at the edge facing its coil; the bias generator beside the column; coil outlines and keep-outs on a marker layer; end leads from the drawn pins.
     - ``signoff run signoff/dband_core.toml``, ``make layout-png``, layout/floorplan.py
     - The core is 416 by 121 um with a clear 50 um square plus 10 um keep-out for the interstage coil. DRC clean, LVS matched, the layout fault caught, SIGNOFF PASS. Every end lead is 10 um; the picture labels pins, blocks and coil outlines.
   * - R11
     - S21 spreads 11.5 to 31.9 dB over the corners and misses at slow_hot; S22 is a notch that the fast corners move off 140 GHz.
     - serious
     - Design for the corners: balun couplings, band placement, a double-tuned output, a bias share, each attempt recorded.
     - rows s21, s22, s21_wires, s22_wires; doc/failures.md
     - Three new attempts (stacked input balun, band moved up, double-tuned output with a port resonator). S21 at slow_hot is 11.48 dB extracted and 9.67 dB with the wires; S22 is -6.74 dB at fast_cold and -6.75 dB at slow_cold with the wires. The port resonator met S22 at every corner but broke the stage-2 balance. All four rows stay pending with the analysis in doc/failures.md.
   * - R12
     - The balun couplings are 0.38 and 0.39 against about 0.55.
     - serious
     - Windings of one outline stacked on TopMetal2 and TopMetal1, the ratio taken up by the capacitors.
     - ``python3 budget/coils.py``, README coil table
     - Input balun 0.51 (two stacked single turns), interstage 0.51. The output balun stays at 0.39, because a larger or stacked output primary raised the stage-2 imbalance over 20 seeds to 0.54 to 1.02 dB.
   * - R13
     - Wake-up fails with the reference current 10 percent low; the EN edge kicks iref through the mirror.
     - serious
     - A 31 fF charge return from the PMOS mirror gate to iref, iref routed on its own track, a stated tolerance of plus and minus 10 percent, rows at 90 and 110 uA.
     - rows wakeup_iref90, wakeup_iref110, vcb_stage1, vcb_stage2, vce_stage1, vce_stage2
     - Met at every corner: wake-up at most 14.7 ns at 90 uA and 13.4 ns at 110 uA, Vcb of the CB at least 0.173 V, Vce of the CE at least 0.641 V at slow_cold.
   * - R14
     - Six bad inputs still gave a figure (Y-parameter Touchstone, mu printed as 1, a run ending unsettled, a supply of 0 V), and two test gaps.
     - moderate
     - Refuse non-S files and non-positive supplies, print every digit, give an unsettled run's window as a failing figure, add the known answers.
     - pytest (tests/test_sparam.py, tests/test_settle.py, tests/test_io.py)
     - Fixed, with a case for each and a known answer with S11 unlike S22 and one with the worst settling in the second window. The disabled current is now read before EN moves and must be flat; an EN kick past its high level no longer cuts a window.
   * - R15
     - Documents carried stale and contradicted figures.
     - moderate
     - Each figure once, in the README results table or the datasheet; stale text corrected; limits drawn on the compression and model plots.
     - README, doc/datasheet.md, ``make datasheet``
     - Figures are in the README results table and the datasheet refers to it. The disabled current is 0.0092 uA at fast_hot and 0.0011 uA at fast_cold, read settled. The model plot shows the model less the transistors against the 1 dB limit, the compression plot the -3 dBm limit.
   * - R16
     - Enabled power is 43.9 mW against a plan of about 25 mW.
     - moderate
     - Spend current where it buys gain at slow_hot, take it out of the bias generator where the replicas allow, state the power at every corner.
     - row power_enabled, README results
     - Unchanged at 43.9 mW at tt; the power at every corner is in the README. Two cuts of the bias generator's current slowed the wake-up by 1.2 to 3 ns and were not kept. A process-following share was measured as a stand-in only (doc/failures.md).
   * - R17
     - ``make sim`` failed on a fresh clone because it did not draw the core.
     - serious
     - The sim target draws the core first, and CI runs it on its fresh clone.
     - .ci/run (``make sim`` before ``make check``)
     - Fixed; a fresh clone with an empty HOME prints the sparam figures.
   * - F1
     - A temperature share adds the same current at fast_hot as at slow_hot.
     - serious
     - Power row at tt, power stated at every corner; a share that follows process preferred.
     - README results
     - No share was built; fast_hot draws 49.3 mW at 100 uA and 53.9 mW at 110 uA (wakeup bench), the row is at tt.
   * - F2
     - The vcas offset scales with iref, so no nominal offset survives plus and minus 10 percent.
     - serious
     - A clamp per stage (an hv PMOS from pgate, source on vcas, drain on the replica) that conducts only when Vcb falls to about the mirror overdrive.
     - rows vcb_stage1, vcb_stage2 at 90, 100 and 110 uA
     - Vcb at least 0.173 V at every corner and both ends; the offset itself still follows iref, and the clamp sets Vcb where it would fall below that.
   * - F3
     - A 15 GHz S22 band from one resonance needs Q near 8 and costs about 3.3 dB.
     - serious
     - A second resonance rather than a lower Q.
     - row s22, doc/failures.md
     - The port resonator gave S22 below -8.5 dB at every corner at 0.8 to 1.1 dB of S21, and broke the balance, so it was not kept.
   * - F4
     - 1 fF at one stage-2 collector moves the gain imbalance by 0.26 dB; bias lines must reach the stages on their axes.
     - serious
     - Bias lines along the stage axes, none under a coil; rows for the imbalance without mismatch.
     - rows gain_imbalance_systematic, phase_imbalance_systematic
     - Gain part 0.006 to 0.034 dB, met. Phase part 0.98 to 1.33 degrees against 1 degree, pending; trims move the gain only. Over 20 seeds 0.321 dB and 2.57 degrees at worst.
   * - F5
     - From 9.78 dB with the wires, the band and the couplings reach about 12.3 dB at best.
     - serious
     - The budget's slow_hot line from measured changes, recorded before the circuit work.
     - ``make budget`` (slow_hot line)
     - Measured steps are in budget/gain_budget.py. The band moved up costs 0.06 to 0.36 dB instead of gaining, and the couplings gave 0.6 to 0.8 dB, so the sum of every gain found is 12.6 dB extracted and 11.2 dB with the wires.
   * - F6
     - By the changed plan's own figures S21 at slow_hot is 10.6 dB, 10.24 dB with every coil 5 percent smaller, and about 9.8 dB at 90 uA; a 30 percent current share would reach only 11.7 dB.
     - serious
     - Find about 2.2 dB at slow_hot or record the row as out of reach with three attempts.
     - rows s21, s21_wires; doc/failures.md
     - Recorded. The final design gives 11.48 dB extracted and 9.67 dB with the wires at 100 uA; the attempts and the analysis are in doc/failures.md, and both rows stay pending.
   * - F7
     - The output coil cannot be drawn as the changed plan states: by the reviewer's count 59 pH of two 5 um turns needs a 28.4 um outline, which leaves the 10 um secondary 4 um inside it about 7 pH.
     - moderate
     - Derive every coil from one drawn geometry and rerun the balance.
     - ``python3 budget/coils.py``, README coil table
     - The changed plan gave no outlines. budget/coils.py, which counts the 16 um port gap of a two-turn winding and the crossover, gives 58.9 pH at 30.6 um and 13.6 pH for the 10 um turn at 26.6 um, and every xt line is printed from it. The two estimates differ by 2 um of outline, which is why the coil tolerance run exists; an EM solve of the drawn coils would settle it.
   * - F8
     - At slow_cold the vcas window is about 90 mV while the offset spreads over about 150 mV, so the clamp sets Vcb at 100 uA too, on a level not budgeted.
     - moderate
     - Budget the clamp level, or take the offset from a source independent of iref and the rppd corner.
     - rows vcb_stage1, vcb_stage2, vce_stage1, vce_stage2
     - Measured on the extracted core at 90, 100 and 110 uA at every corner: Vcb of the CB at least 0.173 V and Vce of the CE at least 0.641 V at slow_cold. An offset independent of iref is not built.
   * - F9
     - The CB base current (7 to 31 uA a stage) leaves vcas, so the replica current follows beta: low at slow_hot.
     - moderate
     - State the feed current, buffer vcas, or make the feed at least ten times the base current.
     - row core_supply of signoff/dband_core.toml
     - Confirmed in part: the stages draw about 9 percent less at slow_hot than at tt (core supply 21.2 against 23.1 mA, bias generator included), worth about 0.4 dB of S21 there by the current steps of the budget. Open; no fix built.
   * - F10
     - The vb1 tap of a single turn sits opposite its ends, so its lead to the core pin is about 42 um (24 pH), not 10 um.
     - minor
     - Model that lead in the stage-1 common-mode path, or put the pin at the far side.
     - budget/coils.py (tap leads), row cm_ring
     - Each tap bypass sits at its tap, so only 3 um of lead carries RF and the line on to the core pin carries DC and the bias feed, in series with its 500 ohm. A 10 um tap lead in the model took the stage-2 imbalance over 20 seeds to 0.65 dB, so this placement is a rule for the drawn amplifier. cm_ring is 0.15 at worst.
   * - F11
     - A 1 fF trim needs a MIM below the kit's smallest.
     - minor
     - Use the smallest MIM and rebalance.
     - circuits/dband_balun_out.spice
     - The trim is two smallest MIMs (1.14 um, about 2 fF each) in series with 10 kohm holding their middle, about 1 fF.
   * - F12
     - 4.2 and 5.6 mA a side depart from the specification's bias plan of 3 and 3.5 mA and about 25 mW.
     - minor
     - State the departure and its reason.
     - README
     - Stated: the units run at 1.4 mA because the cascode's gain at slow_hot levels off there, and the power at every corner is in the README results.
   * - X2
     - Crossings of the ranges on the changed design: slow and cold, fast and hot at 1.8 V, slow devices with fast passives and the reverse, each at 90, 100 and 110 uA where the wakeup bench runs.
     - moderate
     - Each block's shortest bench once at each crossing, outside CI.
     - ``make crossings``
     - Run once on this design (results in build/crossings/results.txt). S21 at 140 GHz is 17.8, 25.8, 15.0 and 29.8 dB and the band at least 15.5 GHz. S22 misses at fast, 85 C and 1.8 V (-7.98 dB) and at fast devices with slow passives (-7.45 dB). Vce of the CE is 0.561 V at slow devices with fast passives and 90 uA. At fast devices with slow passives the wake-up takes 19.45 ns at 110 uA, and the settling script refuses the disabled current there as still moving (8.7 then 6.7 nA over the two halves of its window), so 90 and 100 uA give no figure. Listed as crossings on the pending list.

Three stages
------------

Two stages could not reach 12 dB at slow_hot, so the plan took the third stage that the specification names for later work. Before the circuit work the corner-margin landing was reviewed on a clean clone (R18 to R23), and one fresh reviewer worked five faults through the three-stage plan (G1 to G5). The design as built was then reviewed by a fresh reviewer who read only the specification and a written plan of the change (the unit counts, the shared replica, the port resonator and the coil geometry), with small decks of the reviewer's own but none of the project's circuits (H1 to H5). The changes made after that review (the faster wake-up, the interstage primaries near 60 pH, the output trim removed, the search with the imbalance in its objective) were reviewed the same way by another fresh reviewer (J1 to J3). The results below are from ``signoff run signoff/dband_amp.toml`` on the three-stage core (the run of the README results table), or from the make target or bench named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 12 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R18
     - The Metal5 ground spines and the stage straps closed a 115 by 96 um loop round the interstage coil place, a shorted turn of about k = 0.2 that the coil model left out.
     - moderate
     - No closed metal loop round any coil place; a GDS check.
     - ``layout/loops.py``, run by ``make layout``, and tests/test_loops.py
     - The left ground spine is slotted at every coil place and vcc is a tree. loops.py joins each net's metal through its vias and reports any hole that contains a coil place: none on the three-stage core, and it finds the 114.7 by 97.9 um loop on the two-stage GDS. Met.
   * - R19
     - With the base bypass fault the wakeup bench printed settle_ns = inf, which signoff reads as no value, the same as a crashed bench.
     - moderate
     - The window's length as a finite lower bound that fails the row, with a note that it is one.
     - fault base_bypass_prefix_wakeup, tests/test_settle.py
     - With the fault the settling script gives the window's length, 199.95 ns, with a note that it is a lower bound, and fails the row at every corner (see the README). Where the faulty circuit's disabled current has not settled either, that reading alone is left out, so its own row reads no value while settle_ns still fails wakeup. Met.
   * - R20
     - CI took 32.5 minutes: the model fault reran the whole model bench with its compression sweep at five corners, cmkick took 4.5 to 7.5 minutes a corner, and the wakeup ran twice at 100 uA.
     - moderate
     - Compression sweep in its own bench, the kicks in one transient with 0.5 ns windows, no duplicate wakeup run.
     - .ci/run
     - The model bench keeps the small-signal fit, the wake-up and the closed-form compression point (about 1 minute a corner), and the model's compression sweep is the bench model_compression, which no fault reruns. The kicks share one transient of 13 windows of 0.5 ns at 0.4 ps steps (about 100 s a corner under load). The wakeup runs once at 100 uA. CI time is in the closing record of this change.
   * - R21
     - The output match was a notch: S22 reached -2.9 dB within 5 GHz of 140 GHz at fast_cold.
     - serious
     - Own rows for the worst S11 and S22 over 135 to 145 GHz; a second resonance at the output.
     - rows s11_band, s22_band, s11_band_wires, s22_band_wires
     - S11 over 135 to 145 GHz holds -8.86 dB or better at every corner. S22 over the channel is -9.93 dB at tt but -4.08 dB at fast_cold and -5.44 dB at fast_hot, with -8.16 dB or better at the slow corners, after three recorded attempts with a port resonator at the output (doc/failures.md). Pending.
   * - R22
     - Two stages cannot reach 12 dB at slow_hot: the whole amplifier's maximum available gain there was 12.38 dB.
     - serious
     - A third stage.
     - rows s21, s21_wires, s21_wires_margin
     - S21 at 140 GHz is 13.24 dB at slow_hot and 28.76 dB at tt on the extracted core, and 12.27 dB at slow_hot with the drawn wires, so s21 and s21_wires are met. The own target of 13 dB with the wires at slow_hot is missed by 0.73 dB and stays pending with three attempts.
   * - R23
     - Over 100 seeds at slow_cold the two-stage stage 2 reached 0.533 dB with no margin, and fewer units a side would raise the spread.
     - serious
     - Set the stage-2 unit count together with the collector common-mode impedance, shown over 100 seeds.
     - ``signoff sim signoff/dband_amp.toml imbalance --corner CORNER --samples 100`` at slow_cold and fast_hot
     - Two units a side in stage 2 did not set the spread: stage 1's mismatch reached the stage-2 collectors as common mode through interstage 1 (doc/failures.md). With both interstage primaries near 60 pH and tuned by capacitors across the collectors, the locked rows hold over 20 seeds at every corner (0.351 dB and 4.58 degrees at worst). Over 100 seeds: slow_cold mean 0.143 dB, sigma 0.109 dB, worst 0.502 dB (1 of 100 over 0.5 dB); fast_hot mean 0.176 dB, sigma 0.127 dB, worst 0.552 dB and 5.38 degrees (3 and 2 of 100 over). At the stage-3 collectors: slow_cold mean 0.342 dB, worst 1.08 dB; fast_hot mean 0.393 dB, worst 1.15 dB. The 100-seed figures stay on the pending list.
   * - G1
     - The generator with a replica per stage draws 4.5 to 5.1 mA, and cutting the PMOS diode or the detector tails slows the wake-up.
     - moderate
     - Budget the generator at 4 to 5 mA with the diode and tails kept; share replicas where density and count allow.
     - rows power_enabled, power_tt, core_supply
     - One replica serves all three stages, each with its own feed resistor, clamp, bypass and pull-down, and the PMOS diode and detector tails are kept. The generator draws about 2.9 mA, the core 22.0 mA at tt, and the amplifier 41.83 mW at tt (below 43.9 mW and the own 42 mW row), 47.77 mW at the fast corners. Met.
   * - G2
     - A fourth network narrows the band to 13 to 15 GHz, and with every coil 5 percent high the slow corners' upper edge falls below 140 GHz.
     - serious
     - Place the poles of all four networks together with the coil tolerance among the cases, and carry the band-shaping cost in the budget.
     - the search over the passive values (doc/failures.md), ``make coils``, ``make budget``
     - The passive values were set by a search over the extracted amplifier at slow_cold, slow_hot and fast_cold, with and without the drawn wires, and with the 20-seed stage-2 imbalance at slow_cold in its objective (an exploration script, not a Z-parameter chain model). The band is 16.6 GHz or more at every corner. The same chain searched for slow_hot alone gives 15.7 dB against 13.2 dB, so the band shaping for the corners costs about 2.4 dB, a line of the budget. With every coil 5 percent high every locked row holds (upper band edge 141.2 GHz at slow_cold); with every coil 5 percent low S22 at 140 GHz misses at the fast corners. The coil tolerance stays pending.
   * - G3
     - The stage-3 collectors see the output balun as the stage-2 collectors did, about 0.62 dB over 20 seeds with three units a side.
     - serious
     - Choose the output balun on the output stage first over 20 seeds at every corner; what cannot meet both balance and channel match stays pending.
     - rows gain3_imbalance, phase3_imbalance and their systematic rows
     - The output balun keeps a single-ended secondary with the port resonator, and its trim on c3p was removed. Without mismatch the stage-3 collectors differ by 0.29 to 0.35 dB and 2.38 to 2.73 degrees, and over 20 seeds by up to 1.17 dB and 4.98 degrees. The trims tried move gain and phase together (doc/failures.md). The three rows at the stage-3 collectors stay pending; the locked rows at the stage-2 collectors are met.
   * - G4
     - The budget left out the port resonator and the coil tolerance, so at 1.0 mA a unit S21 with the wires is 11.9 dB.
     - moderate
     - Both are lines of the budget; about 1.2 mA a unit; S21 with the wires at slow_hot held to 13 dB.
     - ``make budget``, row s21_wires_margin
     - ``make budget`` carries the port resonator (0.70 dB extracted, 0.63 dB with the wires, measured by taking it out), the coil tolerance (0.23 dB with every coil 5 percent high) and the band shaping (2.4 dB). The units run 1.3 mA at tt and 1.17 mA at slow_hot. S21 with the wires at slow_hot is 12.27 dB, and 12.04 dB with the coil step added, against the own target of 13 dB, which stays pending.
   * - G5
     - cmkick grows from 5 to 7 nodes and a differential kick adds 6, about 49 core-minutes more.
     - moderate
     - Both kicks in one transient with short windows.
     - bench kick (rows cm_ring, dm_ring)
     - One transient carries seven common-mode kicks and six differential ones, 0.5 ns apart, with the drawn wires and vcc through 100 pH. cm_ring is 0.106 at worst and dm_ring 4.9e-6 (the differential response dies out within the window). Met.
   * - H1
     - At slow_cold and 1.8 V an iref-proportional vcas offset leaves the CE under 0.6 V at 90 uA and the CB under 0.15 V at 110 uA.
     - serious
     - Tie vcas to vcc or make its drop follow a Vbe.
     - rows vcb_stage1 to vcb_stage3 and vce_stage1 to vce_stage3, plain and at 90 and 110 uA
     - Not seen in the built circuit: each vcas has a clamp PMOS on the mirror gate that stops it following iref. Vcb is 0.171 V or more and Vce 0.642 V or more at slow_cold over 90 to 110 uA. Met.
   * - H2
     - The vcas PMOS outputs run out of headroom near 1.8 V, and through the shared replica every unit loses 7 to 10 percent of its current; the replica heats more than a unit.
     - serious
     - Sink the rv currents separately and run the replica at the units' current and Vce.
     - wakeup bench (enabled_mw at every corner), rows s21 and wakeup
     - Confirmed in part: the units run 1.17 mA at slow_hot and 1.21 mA at slow_cold against 1.31 mA at tt (3.5 percent from the PMOS mirror's gain, the rest from the CB base currents leaving the vcas feeds), which the budget counts. The replica runs at 1.45 mA with rcol bringing its Vce to that of the CE units; the wake-up, which would show a thermal mismatch as a tail, is 13.57 ns at worst. No fix built.
   * - H3
     - With two units a side in stage 2 the 20-seed imbalance row fails with about 60 to 80 percent probability.
     - serious
     - Run 100 seeds before fixing the count; three or four units, or a lower collector common-mode impedance.
     - rows gain_imbalance, phase_imbalance; the 100-seed runs of R23
     - Confirmed for the first tuning (0.85 dB and 7.2 degrees over 20 seeds at slow_cold) and repaired by the interstage primaries near 60 pH, not by more units; see R23. Met on the locked rows.
   * - H4
     - The port-resonator output balun with three units a side in stage 3 gives about 0.62 dB over 20 seeds.
     - moderate
     - Choose the output balun on stage 3 first.
     - rows gain3_imbalance and the stage-3 systematic rows
     - Confirmed: 1.17 dB over 20 seeds at fast_cold at the stage-3 collectors. Pending, see G3.
   * - H5
     - S21 at slow_hot has no margin once every coil is 5 percent high, and the search left out the coil cases, tt and fast_hot.
     - moderate
     - State S21 at slow_hot with the wires and the coils 5 percent high; add those cases.
     - ``make coils``, row s21_wires_margin
     - Confirmed in part: with every coil 5 percent high S21 at slow_hot is 13.01 dB extracted; with the wires it would be about 12.0 dB by the budget's coil step. tt and fast_hot were not cases of the search; the signoff run checks them, and ``make coils`` the coil cases. Pending as s21_wires_margin and coil_tolerance.
   * - J1
     - With the drawn wires and every coil 5 percent high, S21 at slow_hot would be 12.3 - 0.7 = 11.6 dB, under 12 dB.
     - serious
     - Back to 13 dB with the wires (wider CB-base wires, a TopMetal2 turn in the interstage primaries, more stage-3 current), and the coil case as a recorded row.
     - ``make coils``, ``make budget``, row s21_wires_margin
     - Confirmed in part. The measured coil step at slow_hot is 0.23 dB, not 0.7 dB: S21 is 13.01 dB extracted with every coil 5 percent high, and about 12.0 dB with the wires by that step. The 13 dB own target stays pending as s21_wires_margin with three attempts; the CB-base wires are already 4.8 um wide.
   * - J2
     - The 20-seed pass is no margin, because the search had the same seeds in its objective; over 100 seeds stage 2 reaches 0.55 dB, and stage 3 carries 0.3 dB and 2.5 degrees without mismatch.
     - serious
     - Judge the balance on unseen seeds and the 100-seed worst; restore the output trim or feed the secondary at the mirror axis.
     - the 100-seed runs of R23, rows gain3_imbalance and the stage-3 systematic rows
     - Confirmed. The 20-seed locked rows hold (0.351 dB, 4.58 degrees), and the 100-seed runs, which the search never saw, give 1 and 3 of 100 over 0.5 dB at slow_cold and fast_hot; they stay on the pending list as imbalance_100_seeds. On the design of the time the trim gave 0.5 dB and 1.8 degrees without mismatch at the stage-3 collectors, against 0.05 to 0.15 dB and 2.5 to 2.7 degrees without it (doc/failures.md), so it stays out; the stage-3 rows are pending (G3).
   * - J3
     - With the vcas drop proportional to iref, Vcb at slow_cold, 1.8 V and 110 uA is about 0.085 V against 0.15 V.
     - moderate
     - A vcas drop independent of iref and the rppd corner.
     - rows vcb_stage1 to vcb_stage3 at 90 and 110 uA
     - Not seen in the built circuit: each vcas has a clamp PMOS on the mirror gate that stops it following iref, and Vcb at slow_cold and 110 uA is 0.171 V (stage 2, the lowest). Met; the offset itself still follows iref below the clamp.

The whole amplifier drawn
-------------------------

The three-stage landing was reviewed on a clean clone (R24 to R28), and one fresh reviewer worked five faults through the plan to draw the whole amplifier (K1 to K5). Two statements of the documents were then checked against runs of the drawn design (L1). The results below are from the bench runs named, on the extracted core with the coils drawn from the geometry table of ``layout/coil_geometry.py``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 12 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R24
     - Twice the computed coupling between the coils makes the fast corners potentially unstable (mu -0.30 at fast_cold).
     - serious
     - Coupling from the drawn shapes in every amplifier bench, one parameter to scale it, own rows with it doubled.
     - rows mu_coupling_doubled, cm_ring_coupling_doubled, dm_ring_coupling_doubled
     - Confirmed and repaired. Element-by-element segment sums first gave mu -0.17 at fast_cold with the coupling as drawn and 0.75 dB of stage-2 imbalance without mismatch (doc/failures.md). With the port lead between ground returns and the coils coupled through their closed loops, mu stays 1.0073 from 1 to 300 GHz with the coupling doubled at every corner, and the kicks decay (0.064 and 0.083 at fast_cold and fast_hot, doubled).
   * - R25
     - The stage-2 balance holds only on the seeds it was tuned on.
     - serious
     - Own rows at three sigma over 100 samples; tuning on another draw.
     - rows gain_imbalance_3sigma, phase_imbalance_3sigma
     - Confirmed. On the search's own draw (seed 2) the drawn design gives 0.61 to 0.79 dB and 4.5 to 6.1 degrees; common-mode degeneration brings it to 0.44 to 0.51 dB and 1.2 to 1.7 degrees in a study, but was not taken into the amplifier in time. Pending.
   * - R26
     - The search that set the passive values is not in the project.
     - moderate
     - ``budget/tune.py`` and ``make tune``.
     - ``make tune``
     - Done. The capacitor sizes of this design come from its run on the drawn coils (166 trials, S21 13.72 dB at slow_hot).
   * - R27
     - ``make setup`` fails on a system Python.
     - moderate
     - A virtual environment under build/ for every target and bench command.
     - ``.ci/run`` with Debian's python3 first on PATH
     - Done; ``make setup`` and pytest passed on a fresh clone with /usr/bin/python3.
   * - R28
     - The loop check does not see a missing coil place, and the coil search ranks by k alone.
     - low
     - Fail on an unmarked place; rank the interstage primaries by k plus their half-to-half coupling.
     - tests/test_loops.py, ``budget/coils.py --search``
     - Done. The drawn primaries reach a half-to-half coupling of 0.26 to 0.32.
   * - K1
     - A three-sigma row tuned on its own seeds judges nothing new.
     - serious
     - No search reads seeds 1 to 100; ``budget/tune.py`` reports the balance on seed draw 2.
     - ``make tune``
     - Done.
   * - K2
     - No balance lever is left within the power rows.
     - serious
     - Common-mode degeneration first, then the primaries' half-to-half coupling.
     - rows gain_imbalance_3sigma, phase_imbalance_3sigma
     - The coupling lever is in the drawn geometry (0.26 to 0.32). Degeneration was drawn in the core (DRC, LVS) and studied, not taken in; pending.
   * - K3
     - The coupling moves S21 at slow_hot by up to 0.9 dB against 0.27 dB in hand, and iref at 90 uA is unrun.
     - serious
     - Coupling budget 0.2 dB at slow_hot; S21 at slow_hot with 90 uA as an own row.
     - row s21_iref90, sparam with coupling 0, 1 and 2
     - S21 at slow_hot is 13.72 dB with the coupling as drawn and 12.80 dB at 90 uA; the doubled coupling moves it by 0.2 dB.
   * - K4
     - Doubled coupling judged by mu alone.
     - serious
     - The kicks at fast_cold and fast_hot with the coupling doubled.
     - rows cm_ring_coupling_doubled, dm_ring_coupling_doubled
     - Met (0.064 and 0.083).
   * - K5
     - Nothing ties the drawing to the netlist.
     - serious
     - Read-back XOR of the drawn windings against the table; a planted slip in the drawing script.
     - ``layout/readback.py`` in ``make layout``, tests/faults/winding_turn_short.patch
     - Every coil reads back with 0.000 um2 of XOR; the planted slip gives 345 um2 on interstage 2. signoff cannot run these as rows (pending, 'tool:').
   * - L1
     - S21 under 12 dB on slow transistors, fast passives, 85 C, 1.8 V, 90 uA; 20 ns wake-up assumed a charged iref line.
     - serious
     - Both stated in the documents.
     - sparam at that crossing; wakeup bench with iref ramped
     - Pending (crossings).
