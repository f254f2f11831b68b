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

Stages 1 and 2 have two CE and two CB units a side and stage 3 has three, all at about 1.3 mA a unit at tt with 0.65 V across the CE units. One replica unit in the bias generator sets the base voltage of all three stages, each through its own feed resistor, clamp and bypass. The coils are lumped models outside the core, with their tuning and bypass capacitors, and every coil value comes from a drawn geometry (below). Signoff's area figure (see the results) is the bounding box of the core with the coil places, against 1.146 mm2 for one antenna cell.

![Drawn core](doc/dband_core_layout.png)

The picture is made by `make layout-png` from the GDS that `make layout` draws with `layout/dband_core.py`.

## Results

Every figure below is from `signoff run signoff/dband_amp.toml`, as `make check` runs it, with the core extracted from its layout (capacitance only) and the coils and passive blocks as schematics, unless the row names another run. The worst corner is given where the row holds at every corner. Signoff's own table marks these rows "on the schematic" because the passive blocks with the coils stay schematics; the core in every one of them is its extraction.

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| S21 at 140 GHz | at least 12 dB | 22.66 dB | 11.48 dB at slow_hot (32.08 dB at fast_cold) | open, six attempts recorded |
| -3 dB bandwidth containing 140 GHz | at least 15 GHz | 17.85 GHz (128.7 to 146.5 GHz, peak 136 GHz) | 16.65 GHz at fast_cold | met |
| S11 at 140 GHz | -8 dB or better | -10.15 dB | -9.42 dB at slow_hot | met |
| S22 at 140 GHz | -8 dB or better | -11.33 dB | -6.74 dB at fast_cold, -7.49 dB at fast_hot | open, six attempts recorded |
| mu, 1 to 300 GHz, enabled | above 1 | 1.0028 | 1.0028, at 1 GHz at every corner | met |
| mu, 1 to 300 GHz, disabled | above 1 | 1.0028 | 1.0028 | met |
| wake-up to 2 percent of each side's collector current, 10 pF on iref | 20 ns or less | 12.93 ns | 14.02 ns at slow_hot | met |
| wake-up with iref at 90 uA and at 110 uA (own rows) | 20 ns or less | 13.10 and 12.55 ns | 14.74 ns at slow_hot, 90 uA | met |
| Vcb of the CB units at rest, 90, 100 and 110 uA (own rows) | 0.15 V or more | | 0.173 V at slow_cold, 110 uA | met |
| Vce of the CE units at rest at slow_cold, 90 to 110 uA (own rows) | 0.6 V or more | | 0.641 V at 90 uA | met |
| enabled power, tt (row) and every corner (wakeup bench) | 50 mW or less at tt | 43.87 mW | slow_cold 38.38, slow_hot 38.10, fast_cold 48.88, fast_hot 49.31 mW; at 110 uA 47.58 mW at tt and 53.92 mW at fast_hot | met |
| disabled supply current, fast_hot | 20 uA or less | | 0.0092 uA (0.0011 uA at fast_cold) | met |
| current into iref while disabled (wakeup bench) | stated, no limit | 100 uA | 100 uA | |
| gain imbalance, 20 samples at every corner | 0.5 dB or less | | 0.321 dB | met |
| phase imbalance, 20 samples at every corner | 5 degrees or less | | 2.57 degrees | met |
| gain imbalance without mismatch (own row) | 0.1 dB or less | 0.014 dB | 0.034 dB at fast_hot | met |
| phase imbalance without mismatch (own row) | 1 degree or less | 1.16 degrees | 1.33 degrees at slow_cold | open, three attempts recorded |
| core area, bounding box with the coil places | 1,146,000 um2 or less | 101,920 um2 | | met |
| S21 with the drawn wire L and R (own row) | at least 12 dB | 21.28 dB | 9.67 dB at slow_hot | open |
| S11, S22, bandwidth and mu with the drawn wire L and R (own rows) | as above | -10.12 dB, -8.86 dB, 18.59 GHz, 1.0028 | S11 -8.83 dB at slow_hot, S22 -6.75 dB at slow_cold, bandwidth 18.38 GHz at fast_cold | S22 open, the rest met |
| common-mode ringing after a centre-tap kick (own row) | 0.5 or less | 0.152 | 0.154 at fast_hot | met |
| replica feed time constant, bias generator alone, schematic (own row) | 2 ns or less | 0.99 ns | 1.20 ns at slow_cold | met |
| highest node on an sg13_lv terminal, bias generator alone, schematic (own row) | 1.2 V or less | 0.93 V | 1.02 V at fast_cold | met |
| enabled supply current of the core alone (`signoff run signoff/dband_core.toml`, own row) | 26 mA or less | 23.09 mA | 24.65 mA at fast_hot | met |
| noise figure at 140 GHz (stretch, .noise estimate) | 10 dB or less | 8.93 dB | 11.77 dB at slow_hot | stretch, gates nothing |
| output 1 dB compression at 140 GHz (stretch, model) | -3 dBm or more | 3.83 dBm | 1.13 dBm at slow_hot | stretch, met |
| output 1 dB compression at 140 GHz, transistors at tt (`make compression`, outside CI) | stated, no limit | 3.74 dBm | | |
| model S21 against the transistors at 140 GHz, same corner (model and extracted core) | within 1 dB | 0.22 dB | 0.38 dB at slow_hot | met |
| model wake-up to the 140 GHz tone within 1 dB of steady state (model) | 20 ns or less | 11.15 ns | 12.59 ns at slow_hot | met |

The least mu sits at 1 GHz, where the coils make the network nearly lossless. Above 50 GHz, where the amplifier has gain, the least is 1.0136 to 1.0141 enabled and disabled at every corner, each time at 50 GHz itself, so mu only rises through the band (printed by the sparam benches as mu_above50_min and mu_above50_ghz). The core's own configuration, `signoff run signoff/dband_core.toml`, ends SIGNOFF PASS: DRC clean, LVS matched, the supply row met and the planted layout fault caught.

The stages draw 4.2 and 5.6 mA a side, more than the 3 and 3.5 mA of the specification's bias plan, because the cascode's gain at slow_hot levels off only near 1.4 mA a unit. Power is still under the limit at tt, and the power at each corner is stated above. The reference current may be 90 to 110 uA, and the wake-up and the cascode headroom hold over that range.

The planted faults are all caught at every corner in the same run: the interstage tuning capacitor with a wrong SI prefix fails s21_tt, and the input balun's vb1 bypass capacitor with a wrong SI prefix (about 2 nF) fails wakeup on the transistors and model_wakeup through the fitted turn-on pole.

The datasheet, `doc/datasheet.md`, gives the pins and operating conditions, the power-down behaviour, the plots and the behavioural model, and refers to this table for the figures.

Every open figure and every part not built yet is listed with its reason in `signoff/pending`, which CI prints. The design failures and the attempts at missed limits are in `doc/failures.md`, and the review of the plan and its corner runs in `doc/design_review.rst`.

### Coil tolerance and crossings

`make coils` runs sparam at every corner with every coil inductance 5 percent low and 5 percent high (extracted core, run on this design). With the coils 5 percent low every row holds except S22 at the fast corners (-4.07 dB at fast_cold, -4.93 dB at fast_hot). With the coils 5 percent high the band still holds 140 GHz at every corner (its upper edge is 140.4 GHz at slow_cold and 140.7 GHz at slow_hot), and S22 misses at the slow corners (-7.57 dB at slow_cold, -7.79 dB at slow_hot). S21 at slow_hot is 11.53 and 10.95 dB. The coil tolerance stands on the pending list.

`make crossings` runs each block's shortest bench once, on the extracted core, at slow and cold, at fast and hot with a 1.8 V supply, and with slow devices on fast passives and the reverse (run on this design). Every block works there, but some results miss. S22 is -7.98 dB at fast, 85 C and 1.8 V and -7.45 dB at fast devices with slow passives. Vce of the CE units is 0.561 V with slow devices on fast passives at 90 uA. With fast devices on slow passives the wake-up takes 19.45 ns at 110 uA, and the settling script refuses the disabled current at 90 and 100 uA there as still moving. They stand on the pending list as crossings, and `doc/design_review.rst` (X2) gives the rest.

## Coils

Both windings of each transformer share one outline, stacked on TopMetal2 and TopMetal1, and the tuning capacitors take up the ratio. The input balun is two single turns, the interstage and output baluns a two-turn winding with a single turn a few micrometres inside it. The output primary stays at 59 pH because its two halves are the stage-2 collector common-mode load, which sets the balance (see doc/failures.md). Each end lead runs 10 um from its core pin to the outline (`layout/floorplan.py`), and each tap bypass sits at its tap. The values below are printed by `python3 budget/coils.py` (inductance by Greenhouse's segment method with Grover's bar formulas, interwinding capacitance by a 2-D field solve), and `doc/coils.md` gives the geometry and assumptions in full. Q is 16 at 140 GHz in every winding and rises with frequency through a skin-effect ladder.

| Coil | Primary | Secondary | k | Outer side (um) | R_dc (ohm) | Interwinding C (fF) |
|---|---|---|---|---|---|---|
| balun_in | 31.8 pH, 1 turn, 8 um (rfin) | 33.4 pH, 1 turn, 8 um, tap vb1 | 0.51 | 33.5 and 33.5 | 0.14 and 0.22 | 12.7 |
| interstage | 83.0 pH, 2 turns, 6 um, tap vcc | 27.0 pH, 1 turn, 10 um, tap vb2 | 0.51 | 37.6 and 34.6 | 0.87 and 0.10 | 15.4 |
| balun_out | 58.9 pH, 2 turns, 5 um, tap vcc | 13.6 pH, 1 turn, 10 um (rfout) | 0.39 | 30.6 and 26.6 | 0.89 and 0.07 | 10.4 |

## Use

Two commands do the whole set-up on a fresh machine:

```
make sim       # set-up, the core drawn, then the S-parameter bench at typical, printing the figures
make check     # set-up, build (the core's GDS too), pytest, signoff run on each configuration in signoff/, then signoff/pending
```

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`), together with ngspice, OpenVAF, KLayout, Magic, Netgen and the IHP SG13G2 kit under `PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` installs what is missing, then runs `make sim` and `make check` as a new user would on a fresh clone. Both commands first run `make setup`, which installs the measurement code's Python packages; run it once before any `signoff sim` or `signoff run` by hand.

While designing, `signoff sim signoff/dband_amp.toml BENCH --corner CORNER` runs one bench at one corner with the same models and netlists. `make layout` draws the core into build/gds/, `make budget` runs the unit and cascode sweeps at every corner and prints the gain budget, `make coils` runs sparam with every coil 5 percent low and high, `make crossings` runs each block's shortest bench at the crossings of the ranges, `make oplog` checks that every operating point of the last run converged, `make compression` runs the transistor compression sweep at tt (about 10 minutes), and `make datasheet` draws the datasheet's plots and writes the model cards from the last `signoff run` and compression run. The design review runs are `make dr1` to `make dr7`.

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block: dband_balun_in, dband_stage1, dband_interstage1, dband_stage2, dband_interstage2, dband_stage3, dband_balun_out, dband_bias, dband_core, dband_amp, and the coil model dband_xfmr |
| layout/ | `dband_core.py`, the klayout.db script of the core, its drawing helpers, `floorplan.py`, the coil places and pin positions, and `loops.py`, the check that no closed metal loop encloses a coil place |
| benches/ | ngspice decks: sparam, sparam_off, wakeup, imbalance, noise, bias_alone, core_supply, compression, unit_ft and cascode |
| model/ | the Verilog-A model `dband_amp.va`, its block runs, fit and benches (`python3 -m model.bench`, the bench model; `python3 -m model.compression`, the model's own compression sweep), and the parameter cards of each corner in model/cards/ (written by `make datasheet`) |
| dband/ | measurement code: S-parameters, mu, bandwidth and the channel match (`dband.sparam`), settling and supply figures (`dband.settle`), the bench with the drawn wire inductance (`dband.wires`), the common-mode and differential kicks in one transient with the drawn wires (`dband.kick`), tone fundamentals (`dband.tone`), compression points (`dband.compression`) and the datasheet plots and tables (`dband.datasheet`) |
| budget/ | the gain budget (`gain_budget.py`), the coil geometry and its search for target inductances (`coils.py`), and the configurations of the unit sweep, the crossing corners and the compression sweep |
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
