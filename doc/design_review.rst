Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst corner. Each finding below was fixed in the plan before design, and the table names the make target that covers it. The runs that act at the typical corner were made on the schematic with ``signoff sim`` and ``signoff run``; the corner runs will be recorded here when the corners are closed, and until then the result column says so.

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
     - Budget closes on paper at 13.3 dB. The schematic gives 21.8 dB at tt and 10.3 dB at slow_hot, so the fmax rule is optimistic by about 3 dB per stage. Open, listed in signoff/pending.
   * - DR2
     - Interstage sides tuned one by one to 128 and 155 GHz split into modes near 111 and 213 GHz, and the band misses 140 GHz.
     - serious
     - The interstage is planned by the poles of the loaded chain, with 140 GHz centred at tt.
     - ``make dr2`` (sparam at tt, slow_cold and fast_hot, printing the peak and both edges)
     - At tt the peak is at 137 GHz and the -3 dB band runs from 126.3 to 148.9 GHz, so the upper edge is 6 percent above 140 GHz rather than 8. The corner runs are recorded when the corners are closed.
   * - DR3
     - Unit mismatch of 10 percent per unit unbalances stage 2 beyond 0.5 dB and 5 degrees when the collector common mode is reactive.
     - serious
     - A small resistive collector common mode or a common-mode tail, a stated half-to-half coupling of 0.25, and a matching line in the budget.
     - ``make dr3`` (imbalance over 20 seeds, then again with a coupling of 0.2)
     - 0.85 dB and 6.0 degrees at tt, both over the limits. Three attempts are recorded in doc/failures.md. Open, listed in signoff/pending.
   * - DR4
     - A switch that opens the iref path never conducts with its source on the reference junction, and one at gnd lets the pin rise to the bench rail.
     - serious
     - The iref path is never opened. A vcc-level EN-bar drives an hv NMOS shunt on the reference line, every NMOS that EN drives has its source at gnd, and no sg13_lv terminal sees more than 1.2 V.
     - ``make dr4`` (wakeup at slow_cold with ven = 1.08 V)
     - Recorded when the corners are closed. In the ``signoff run`` the wakeup row is met at every corner, the worst being 16.3 ns at slow_cold.
   * - DR5
     - A detector clamp with 6 mV of offset cannot release within the 1.2 mV that 2 percent of collector current allows.
     - serious
     - The clamp releases 40 to 50 mV below the replica level and the replica feed finishes the approach.
     - ``make dr5`` (wakeup at slow_cold and fast_hot over 20 seeds)
     - Not run yet; recorded when the corners are closed.
   * - DR6
     - A feed with R_f·C_b of 10 ns lags the replica's thermal drift past 20 ns.
     - serious
     - R_f·C_b of 2 ns or less at every corner, and the planted fault is a base bypass capacitor with a wrong SI prefix.
     - ``make dr6`` (wakeup at every corner)
     - At tt the wakeup bench gives 14.1 ns. The planted bypass fault waits for the model, and is listed in signoff/pending.
   * - DR7
     - A PMOS mirror fed from the 100 uA reference needs about 10 ns to slew and settle its gate.
     - serious
     - The mirror gain is taken in sg13_lv NMOS ahead of an sg13_hv PMOS diode of about 1 mA.
     - ``make dr7`` (bias generator alone at slow_cold)
     - Recorded when the corners are closed.
   * - C1
     - Each CB base sits about 10 pH of wire from the virtual ground, which reflects a negative resistance into the CB emitter, and extraction is capacitance only.
     - serious
     - Run sparam at every corner with series L and R of the CB-base, CE-emitter and signal wires taken from drawn lengths.
     - not built yet (needs the layout)
     - Listed in signoff/pending.
   * - C2
     - A growing common-mode pole would pass every port S-parameter and the wake-up run.
     - serious
     - A kick into each centre tap and vcas node at every corner, with sub-picosecond steps, a stated supply inductance and a row on the residual ringing.
     - not built yet
     - Listed in signoff/pending.
   * - C3
     - Capacitance on the iref pin must be recharged by the 100 uA reference at every wake-up.
     - serious
     - Keep the reference diode conducting while disabled, cut the mirror outputs instead, and state a maximum iref capacitance in the wake-up bench.
     - wakeup with a capacitor on iref
     - Held: 2 pF gives 23.6 ns and 10 pF 99.9 ns at slow_cold. Open, listed in signoff/pending.
   * - C4
     - Settling judged against the end of the same transient passes a bias that stops at the wrong current or never starts.
     - serious
     - The final value of each collector current is the EN-high DC operating point of the same circuit, and a window that ends outside 2 percent of it fails the run.
     - every wakeup run (``dband.settle``)
     - Fixed. The pytest case with a wrong final value fails as it should.
