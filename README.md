# D-band receive amplifier on IHP SG13G2

This IP is a compact receive amplifier for one element of a dense phased-array backhaul radio at 140 GHz. It is three differential npn13G2 cascode stages between four lumped transformers. The input transformer turns the single-ended 50 ohm input into a differential drive, two interstage transformers couple stage 1 to stage 2 and stage 2 to stage 3, each with two stagger-tuned resonances, and the output transformer turns the stage-3 collectors back into a single-ended 50 ohm output. Every signal current flows in a differential loop, so the coil centre taps are virtual grounds and carry the supply and the base bias. A bias generator mirrors a 100 uA reference into the three stages and switches them off when EN is low, so the amplifier can sleep between time-division bursts.

```
          vb1                  vcc   vb2                    vcc   vb3                    vcc
           |                    |     |                      |     |                      |
rfin --[balun_in]-- b1 --[stage1]-- c1 --[interstage1]-- b2 --[stage2]-- c2 --[interstage2]-- b3 --[stage3]-- c3 --[balun_out]-- rfout
                             |vcas1                       |vcas2                       |vcas3
         iref, en --[bias]---+----------------------------+----------------------------+------ vb1, vb2, vb3
```

(b1 stands for b1p and b1n, and so on.) The specification describes two stages and names a third as later work. Two stages gave 11.5 dB at slow_hot after six recorded attempts, because the whole two-stage amplifier's maximum available gain there was 12.4 dB, so the design takes the third stage now (see doc/failures.md).

The drawn core is the three stages and the bias generator (`layout/dband_core.py`). The stages sit in one column on the mirror axis with a coil place between each pair: the input balun below stage 1, interstage 1 between stage 1 and stage 2, interstage 2 between stage 2 and stage 3, and the output balun above stage 3. Each place has a 10 um keep-out free of core metal, and every RF and tap pin sits at the core edge that faces its coil. The bias generator sits beside the column, and its lines reach each stage down the stage's axis. No closed metal loop encloses a coil place (a loop would be a shorted turn): the ground spine on one side is slotted at every place, and `layout/loops.py` checks the drawn GDS for such loops every time the core is drawn. The coil outlines and keep-outs are drawn on a marker layer, `layout/floorplan.py` holds them with the pin positions, and the coil model takes its end leads from there.

Stages 1 and 2 have two CE and two CB units a side and stage 3 has three, all at about 1.3 mA a unit at tt with 0.71 V across the CE units. One replica unit in the bias generator sets the base voltage of all three stages, each through its own feed resistor, clamp and bypass. The coils are lumped models outside the core, with their tuning and bypass capacitors, and every coil value comes from a drawn geometry (below). Signoff's area figure (see the results) is the bounding box of the core with the coil places, against 1.146 mm2 for one antenna cell.

![Drawn core](doc/dband_core_layout.png)

![Whole amplifier](doc/dband_amp_layout.png)

The whole amplifier, the core with its four transformers, their capacitors and the port lead, is 345.5 by 450.1 um (155,500 um2, row amp_area of `signoff run signoff/dband_amp_drawn.toml`), against 1,146,000 um2 for one antenna cell.

The pictures are made by `make layout-png` from the GDS files that `make layout` draws with `layout/dband_core.py` and `layout/dband_amp.py`.

## Results

Every figure below is from `signoff run signoff/dband_amp.toml` in the clean-clone run of `.ci/run` on the drawn design, with the core extracted from its layout (capacitance only), the coils and passive blocks as schematics whose coil values and coupling come from the geometry table, unless the row names another run. The worst corner is given where the row holds at every corner. Signoff's own table marks these rows "on the schematic" because the passive blocks with the coils stay schematics; the core in every one of them is its extraction. Rows marked "own" are the project's own rows beside the specification's.

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| S21 at 140 GHz | at least 12 dB | 28.84 dB | 13.72 dB at slow_hot (41.37 dB at fast_cold) | met |
| S21 at 140 GHz at slow_hot, iref 90 uA (own) | at least 12 dB | | 12.80 dB | met |
| -3 dB bandwidth containing 140 GHz | at least 15 GHz | 17.48 GHz | 16.43 GHz at slow_cold | met |
| S11 at 140 GHz | -8 dB or better | -14.51 dB | -13.12 dB at fast_cold | met |
| S22 at 140 GHz | -8 dB or better | -13.12 dB | -11.87 dB at fast_hot | met |
| worst S11 over 135 to 145 GHz (own) | -8 dB or better | -12.55 dB | -9.34 dB at fast_cold | met |
| worst S22 over 135 to 145 GHz (own) | -8 dB or better | -9.43 dB | -8.22 dB at fast_cold | met |
| mu, 1 to 300 GHz, enabled and disabled | above 1 | 1.0073 | 1.0073 at every corner | met |
| mu, 1 to 300 GHz, every coupling between the coils doubled (own) | above 1 | 1.0073 | 1.0073 at every corner | met |
| wake-up to 2 percent of all six collector currents, 10 pF on iref | 20 ns or less | 12.11 ns | 13.55 ns at slow_hot | met |
| wake-up with iref at 90 uA and at 110 uA (own) | 20 ns or less | 12.48 and 11.65 ns | 14.41 ns at slow_hot, 90 uA | met |
| Vcb of the CB units at rest, stages 1 to 3, 90 to 110 uA (own) | 0.15 V or more | 0.294 V | 0.171 V at slow_cold, 110 uA, stage 1 | met |
| Vce of the CE units at rest at slow_cold, 90 to 110 uA (own) | 0.6 V or more | | 0.642 V at 90 uA, stage 3 | met |
| enabled power, tt | 50 mW or less (own 42 mW) | 41.83 mW | | met |
| disabled supply current, fast_hot | 20 uA or less | | 0.0062 uA | met |
| gain imbalance at the stage-2 collectors, 20 samples at every corner | 0.5 dB or less | | 0.865 dB at fast_cold, 15 of 100 samples over | missed, pending |
| phase imbalance at the stage-2 collectors, 20 samples at every corner | 5 degrees or less | | 1.55 degrees | met |
| stage-2 imbalance at three sigma, 100 samples at every corner (own) | 0.5 dB, 5 degrees | | 1.02 dB at fast_cold; 2.18 degrees | gain pending, phase met |
| stage-2 imbalance without mismatch (own) | 0.1 dB, 1 degree | 0.023 dB, 0.15 degrees | 0.058 dB and 0.39 degrees at slow_hot | met |
| stage-3 imbalance, 20 samples at every corner (own) | 0.5 dB, 5 degrees | | 1.26 dB at slow_cold; 4.04 degrees | gain pending, phase met |
| stage-3 imbalance without mismatch (own) | 0.1 dB, 1 degree | 0.35 dB, 3.03 degrees | 0.37 dB at fast_hot, 3.29 degrees at slow_hot | pending |
| core area, bounding box with the four coil places | 1,146,000 um2 or less | 117,213 um2 | | met |
| whole amplifier area (`signoff run signoff/dband_amp_drawn.toml`, own) | 1,146,000 um2 or less | 155,502 um2 | | met |
| S21 with the drawn wire L and R (own) | at least 12 dB (own 13 dB at slow_hot) | 27.51 dB | 12.80 dB at slow_hot | 12 dB met, 13 dB pending |
| S11, S22, bandwidth and mu with the drawn wire L and R (own) | as above | -16.00 dB, -11.76 dB, 18.00 GHz, 1.0073 | S11 -14.95 dB and S22 -10.31 dB at slow_hot, bandwidth 16.92 GHz at slow_cold | met |
| worst S11 and S22 over 135 to 145 GHz with the drawn wire L and R (own) | -8 dB or better | -14.02 and -7.82 dB | S11 -12.68 dB at fast_cold; S22 -6.96 dB at slow_hot | S22 pending |
| common-mode ringing after a kick into each centre tap and vcas node (own) | 0.5 or less | 0.084 | 0.294 at fast_cold (0.293 with the coupling doubled) | met |
| differential ringing after a kick into each stage's bases and collectors (own) | 0.5 or less | below 1e-4 | 2e-4 at fast_cold, also with the coupling doubled | met |
| replica feed time constant, bias generator alone, schematic (own) | 2 ns or less | 1.19 ns | 1.43 ns at slow_cold | met |
| highest node on an sg13_lv terminal, bias generator alone, schematic (own) | 1.2 V or less | 0.91 V | 0.95 V at slow_cold | met |
| noise figure at 140 GHz (stretch, .noise estimate) | 10 dB or less | 8.32 dB | 11.82 dB at slow_hot | stretch, gates nothing |
| output 1 dB compression at 140 GHz (stretch, model) | -3 dBm or more | 1.40 dBm | -2.65 dBm at slow_hot | stretch, met |
| model compression sweep against its closed form (own stretch) | 0.2 dB or less | 0.019 dB | 0.026 dB at fast_cold | stretch, met |
| model S21 against the transistors at 140 GHz, same corner (model and extracted core) | within 1 dB | 0.98 dB | 1.07 dB at slow_cold | missed, pending |
| model wake-up to the 140 GHz tone within 1 dB of steady state (model) | 20 ns or less | 11.12 ns | 12.75 ns at slow_hot | met |

The least mu sits at 1 GHz, where the coils make the network nearly lossless. Above 50 GHz, where the amplifier has gain, the least is 1.046 to 1.050 at every corner, each time at 50 GHz itself, so mu only rises through the band (printed by the sparam bench as mu_above50_min and mu_above50_ghz). The core's own configuration, `signoff run signoff/dband_core.toml`, ends SIGNOFF PASS: DRC clean, LVS matched, the supply row met and the planted layout fault caught.

The stages run about 1.3 mA a unit at tt and 1.17 mA at slow_hot, where the PMOS mirror's gain is 3.5 percent lower and the CB base currents leave the vcas feeds. The specification's bias plan of about 3 and 3.5 mA a side and 25 mW was written for two stages; three stages at 2.6, 2.6 and 3.9 mA a side and the bias generator's 2.9 mA draw 41.8 mW at tt, below the two-stage design's 43.9 mW. The reference current may be 90 to 110 uA, and the wake-up and the cascode headroom hold over that range.

The planted faults of the amplifier's configuration are all caught at every corner in the same run: the interstage-2 tuning capacitor with a wrong SI prefix fails s21_tt, and the input balun's vb1 bypass capacitor with a wrong SI prefix (about 1 nF) fails wakeup on the transistors and model_wakeup through the fitted turn-on pole, each on a finite lower bound.

The datasheet, `doc/datasheet.md`, gives the pins and operating conditions, the power-down behaviour, the plots and the behavioural model, and refers to this table for the figures.

Every open figure and every part not built yet is listed with its reason in `signoff/pending`, which CI prints. The design failures and the attempts at missed limits are in `doc/failures.md`, and the review of the plan and its corner runs in `doc/design_review.rst`.

### Coil tolerance and crossings

`make coils` (sparam with every coil inductance 5 percent low and high) and `make crossings` (each block's shortest bench at the crossings of the ranges) were run on the three-stage design before the coils were drawn, and not again on the drawn design. Their last results are in the pending list as coil_tolerance and crossings. On the drawn design, S21 at 140 GHz fails the 12 dB row with slow transistors on fast passives at 85 C and 1.8 V with 90 uA into iref, and holds there at 100 uA.

## Coils

The four transformers are drawn around the core in the top cell dband_amp (`layout/dband_amp.py`). Both windings of each transformer share one outline, stacked on TopMetal2 and TopMetal1, and the tuning capacitors take up the ratio. The input balun is two single turns, the interstages and the output balun a two-turn primary on TopMetal1 (its crossover on a Metal5 underpass) inside a single turn on TopMetal2. The interstage secondaries' ends face the next stage's bases, and each primary's supply bypass starts in the outer turn's port gap right under its tap. The output balun's secondary reaches rfout through a 33.3 pH TopMetal2 port lead between two ground lines, with the pad capacitor at its end.

One geometry table, `layout/coil_geometry.py`, holds every coil's outline, widths, insets and orientation. The drawing reads it, and `budget/coils.py --write` (`make coil-netlists`) computes the values from the same shapes and writes `circuits/dband_coils.spice` (each coil's dband_xfmr parameters) and `circuits/dband_coupling.spice` (the K cards between windings and leads of different coils, with one parameter, coupling, that scales them all). A pytest case fails when either file differs from what the table gives, and `layout/readback.py` in `make layout` XORs the drawn windings against the table's shapes (0.000 um2 on every coil). Inductance comes from Greenhouse's segment method with Grover's bar formulas, interwinding capacitance from a 2-D field solve, and Q is 16 at 140 GHz in every winding. Coils couple through their closed loops, each loop's mutual inductance spread over its elements, since the return current of a lone segment is in no element (doc/failures.md). `budget/coils.py --search` finds a geometry for target inductances and ranks the interstage primaries by k and their half-to-half coupling, and `make tune` searches the tuning capacitors over the corners. doc/coils.md gives the assumptions in full. The values, as `build/venv/bin/python budget/coils.py` prints them:

| Coil | Winding | L (pH) | Turns | Metal | Width, space (um) | Outer side (um) | Mohan L (pH) | R_dc (ohm) | kh | End lead (pH), pair k | Tap lead (pH) | k | kr | C_ps (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| balun_in | primary (no tap) | 45.7 | 1 | TopMetal2 | 7.5 | 39.40 | 56.6 | 0.181 | -0.044 | 3.78, 0.299 | 0.48 | -0.552 | -0.101 | 15.9 |
|  | secondary | 47.3 | 1 | TopMetal1 | 8 | 39.90 | 55.1 | 0.278 | -0.043 | 4.27, 0.255 | 1.55 |  | |  |
| interstage1 | primary | 60.8 | 2 | TopMetal1 | 7, 2 | 34.10 | 64.2 | 0.737 | 0.264 | 9.06, 0.163 | 1.34 | -0.438 | 0.316 | 10.2 |
|  | secondary | 40.5 | 1 | TopMetal2 | 9.5 | 40.60 | 49.2 | 0.139 | -0.053 | 6.47, 0.339 | 9.91 |  | |  |
| interstage2 | primary | 67.5 | 2 | TopMetal1 | 8, 2 | 38.00 | 70.2 | 0.686 | 0.267 | 7.79, 0.151 | 1.55 | -0.489 | 0.352 | 12.7 |
|  | secondary | 36.6 | 1 | TopMetal2 | 12 | 43.00 | 43.7 | 0.110 | -0.064 | 5.77, 0.325 | 9.94 |  | |  |
| balun_out | primary | 85.7 | 2 | TopMetal1 | 5, 2 | 33.90 | 102.5 | 1.094 | 0.324 | 7.51, 0.148 | 0.94 | -0.466 | 0.775 | 12.8 |
|  | secondary (no tap) | 18.7 | 1 | TopMetal2 | 12 | 32.90 | 23.8 | 0.073 | -0.105 | 7.02, 0.369 | 0.48 |  | |  |

## Use

Two commands do the whole set-up on a fresh machine:

```
make sim       # set-up, the core drawn, then the S-parameter bench at typical, printing the figures
make check     # set-up, build (the core's GDS too), pytest, signoff run on each configuration in signoff/, then signoff/pending
```

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`), together with ngspice, OpenVAF, KLayout, Magic, Netgen and the IHP SG13G2 kit under `PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` installs what is missing, then runs `make sim` and `make check` as a new user would on a fresh clone. Both commands first run `make setup`, which creates a virtual environment in build/venv with the first python3 on the PATH and installs the measurement code's Python packages into it. The benches run their Python from build/venv, so run `make setup` once before any `signoff sim` or `signoff run` by hand.

While designing, `signoff sim signoff/dband_amp.toml BENCH --corner CORNER` runs one bench at one corner with the same models and netlists. `make layout` draws the core and the whole amplifier into build/gds/ and checks the drawing, `make budget` runs the unit and cascode sweeps at every corner and prints the gain budget, `make coils` runs sparam with every coil 5 percent low and high, `make crossings` runs each block's shortest bench at the crossings of the ranges, `make oplog` checks that every operating point of the last run converged, `make compression` runs the transistor compression sweep at tt (about 10 minutes), `make coil-netlists` writes the coil values and the coupling from the geometry table, `make tune` searches the tuning capacitors over the corners (about 15 minutes), and `make datasheet` draws the datasheet's plots and writes the model cards from the last `signoff run` and compression run. The design review runs are `make dr1` to `make dr7`.

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block: dband_balun_in, dband_stage1, dband_interstage1, dband_stage2, dband_interstage2, dband_stage3, dband_balun_out, dband_bias, dband_core, dband_amp, and the coil model dband_xfmr |
| layout/ | `dband_core.py` and `dband_amp.py`, the klayout.db scripts of the core and of the whole amplifier, their drawing helpers, `floorplan.py`, the coil places and pin positions, `coil_geometry.py`, the geometry table of the coils, and the checks of the drawing: `loops.py` (no closed metal loop round a coil place, every place marked), `readback.py` (the drawn windings against the table) and `terminals.py` (each coil terminal on the net the schematic gives it) |
| benches/ | ngspice decks: sparam, sparam_off, wakeup, imbalance, noise, bias_alone, core_supply, compression, unit_ft and cascode |
| model/ | the Verilog-A model `dband_amp.va`, its block runs, fit and benches (`python3 -m model.bench`, the bench model; `python3 -m model.compression`, the model's own compression sweep), and the parameter cards of each corner in model/cards/ (written by `make datasheet`) |
| dband/ | measurement code: S-parameters, mu, bandwidth and the channel match (`dband.sparam`), settling and supply figures (`dband.settle`), the bench with the drawn wire inductance (`dband.wires`), the common-mode and differential kicks in one transient with the drawn wires (`dband.kick`), tone fundamentals (`dband.tone`), compression points (`dband.compression`) and the datasheet plots and tables (`dband.datasheet`) |
| budget/ | the gain budget (`gain_budget.py`), the coil values and their netlists from the geometry table and the search for target inductances (`coils.py`), the search of the tuning capacitors (`tune.py`), and the configurations of the unit sweep, the crossing corners and the compression sweep |
| signoff/ | the configurations of the amplifier and of the drawn core, the locked limits, and the pending list |
| tests/ | pytest cases with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its plots in doc/plots/ (written by `make datasheet`), failures, design review, coils, and the layout picture |

## Ports

| Pin | Level | Notes |
|---|---|---|
| vcc | 1.9 V (1.8 to 2.0 V) | the only supply |
| gnd | 0 V | substrate and ground |
| rfin, rfout | 50 ohm, DC at 0 V | each balun coil gives its port a DC path to gnd |
| iref | 100 uA sunk, in both states, within plus and minus 10 percent | the wake-up and the cascode headroom are held at 90 and 110 uA as well (wakeup bench); fed from the user's own rail; the reference diode conducts while disabled too, so the reference current flows into the pin beside the disabled supply current (results above); at most 10 pF on the pin, the value the wakeup bench carries; pin voltage in the datasheet |
| en | 1.2 V CMOS, high enables | 1.08, 1.2 and 1.32 V high at the slow, typical and fast corners, driven with real edges through 1 kohm; it drives only an sg13_hv gate |

The measurement code uses scikit-rf 2.3.0, numpy, scipy and matplotlib from PyPI.
