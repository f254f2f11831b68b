Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst corner. Each finding below was fixed in the plan before design, and the table names the make target that covers it. Every result below is from the schematic, by the make target named or by ``signoff run signoff/dband_amp.toml``, which runs every bench at all five corners. The corners are not closed yet: a result that holds at every corner says so, and one that does not is on the pending list.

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
     - Budget closes on paper at 13.3 dB. The schematic gives 20.9 dB at tt and 9.9 dB at slow_hot, so the fmax rule is optimistic by about 3 dB per stage. Open, listed in signoff/pending.
   * - DR2
     - Interstage sides tuned one by one to 128 and 155 GHz split into modes near 111 and 213 GHz, and the band misses 140 GHz.
     - serious
     - The interstage is planned by the poles of the loaded chain, with 140 GHz centred at tt.
     - ``make dr2`` (sparam at tt, slow_cold and fast_hot, printing the peak and both edges)
     - At tt the peak is at 140 GHz and the -3 dB band runs from 131.2 to 149.8 GHz. The band holds 140 GHz at every corner: 126.1 to 144.8 GHz at slow_cold, 124.8 to 145.2 at slow_hot, 138.0 to 154.8 at fast_cold and 136.8 to 155.6 at fast_hot, so at fast_cold 140 GHz is only 2 GHz inside the lower edge.
   * - DR3
     - Unit mismatch of 10 percent per unit unbalances stage 2 beyond 0.5 dB and 5 degrees when the collector common mode is reactive.
     - serious
     - A small resistive collector common mode or a common-mode tail, a stated half-to-half coupling of 0.25, and a matching line in the budget.
     - ``make dr3`` (imbalance over 20 seeds, then again with a coupling of 0.2)
     - Held on the first cut: 0.85 dB and 6.0 degrees at tt, with the collector common mode set by the 130 pH output coil halves. After four recorded attempts the output primary is 60 pH, and the worst of 20 samples at tt is 0.27 dB and 1.31 degrees. Met. ``make dr3`` repeats the run with a coupling of 0.2.
   * - DR4
     - A switch that opens the iref path never conducts with its source on the reference junction, and one at gnd lets the pin rise to the bench rail.
     - serious
     - The iref path is never opened. A vcc-level EN-bar drives an hv NMOS shunt on the reference line, every NMOS that EN drives has its source at gnd, and no sg13_lv terminal sees more than 1.2 V.
     - ``make dr4`` (wakeup at slow_cold with ven = 1.08 V), and row lv_peak of the project's configuration (bias_alone at every corner)
     - Wake-up at slow_cold with ven = 1.08 V: 9.9 ns, iref at 0.57 V, 0.0045 uA disabled. The wakeup row is met at every corner, the worst being 11.4 ns at slow_hot. The highest node on an sg13_lv terminal in the bias generator alone is 0.87 to 1.08 V over the corners, the worst at fast_cold, under 1.2 V with 125 mV to spare (``make dr6``).
   * - DR5
     - A detector clamp with 6 mV of offset cannot release within the 1.2 mV that 2 percent of collector current allows.
     - serious
     - The clamp releases 40 to 50 mV below the replica level and the replica feed finishes the approach.
     - ``make dr5`` (wakeup at slow_cold and fast_hot over 20 seeds)
     - Over 20 mismatch samples the wake-up takes 9.5 to 14.8 ns at slow_cold and 8.0 to 10.8 ns at fast_hot, each judged against its own EN-high operating point. Met in every sample.
   * - DR6
     - A feed with R_f·C_b of 10 ns lags the replica's thermal drift past 20 ns.
     - serious
     - R_f·C_b of 2 ns or less at every corner, and the planted fault is a base bypass capacitor with a wrong SI prefix.
     - ``make dr6`` (bias_alone and wakeup at every corner), and row feed_tau of the project's configuration
     - The feed time constant measured by a 10 mV step at each base node of the bias generator alone is 1.15 to 1.59 ns over the corners, the worst at slow_cold (``make dr6``). The wakeup row is met at every corner, 7.1 to 11.4 ns. The planted bypass fault waits for the model, and is listed in signoff/pending.
   * - DR7
     - A PMOS mirror fed from the 100 uA reference needs about 10 ns to slew and settle its gate.
     - serious
     - The mirror gain is taken in sg13_lv NMOS ahead of an sg13_hv PMOS diode of about 1 mA.
     - ``make dr7`` (bias generator alone at slow_cold)
     - The bias generator alone settles its replicas and loads within 9.8 ns at slow_cold, from a long power-down and after a 100 ns gap, with 3.0 mA of its own.
   * - C1
     - Each CB base sits about 10 pH of wire from the virtual ground, which reflects a negative resistance into the CB emitter, and extraction is capacitance only.
     - serious
     - Split the vcas bypass so that each side's CB bases have their own capacitor, and run sparam at every corner with series L and R of the CB-base, CE-emitter and signal wires taken from drawn lengths.
     - sparam with estimated wire L and R on a copy of the stages; the run from drawn lengths is not built yet (needs the layout)
     - Held: with 10 pH at each CB base and one shared bypass, mu fell to -0.63 at fast_cold. With the split bypass mu stayed at 1.06 and S21 at tt lost 3.5 dB, mostly to 5 pH of emitter wire. The split bypass is in the stages; the run from drawn lengths is listed in signoff/pending.
   * - C2
     - A growing common-mode pole would pass every port S-parameter and the wake-up run.
     - serious
     - A kick into each centre tap and vcas node at every corner, with sub-picosecond steps, a stated supply inductance and a row on the residual ringing.
     - cmkick bench, row cm_ring of the project's configuration
     - Fixed. A 2 fC kick into vb1, vb2, vcc, vcas1 and vcas2 with vcc through 100 pH leaves a late-to-first swing ratio of 0.16 to 0.17 at every corner, against 0.5.
   * - C3
     - Capacitance on the iref pin must be recharged by the 100 uA reference at every wake-up.
     - serious
     - Keep the reference diode conducting while disabled, cut the mirror outputs instead, and state a maximum iref capacitance in the wake-up bench.
     - wakeup bench, which carries 10 pF on iref
     - Held: with the line shunted while disabled, 2 pF gave 23.6 ns and 10 pF 99.9 ns at slow_cold. Fixed: the diode conducts in both states, the mirror outputs are cut by hv cascodes, and with 10 pF the wake-up is 11.4 ns at worst (slow_hot).
   * - C4
     - Settling judged against the end of the same transient passes a bias that stops at the wrong current or never starts.
     - serious
     - The final value of each collector current is the EN-high DC operating point of the same circuit, and a window that ends outside 2 percent of it fails the run.
     - every wakeup run (``dband.settle``)
     - Fixed. The pytest case with a wrong final value fails as it should.
