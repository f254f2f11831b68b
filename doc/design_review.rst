Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst corner, and the first cut was reviewed again as netlists and bench runs. Each finding below was fixed in the plan or the circuit, and the table names the make target or row that covers it. Every result is from ``signoff run signoff/dband_amp.toml`` on the extracted core with the coils and passive blocks as schematics, or from the make target named, on the design as it now stands. A result that does not hold at every corner says so and is on the pending list.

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
     - Fixed, a case for each; 55 cases pass.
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
