# D-band receive amplifier on IHP SG13G2

This IP is a compact receive amplifier for one element of a dense phased-array backhaul radio at 140 GHz. It is two differential npn13G2 cascode stages between three lumped transformers. The input transformer turns the single-ended 50 ohm input into a differential drive, the interstage transformer couples the stages with two stagger-tuned resonances, and the output transformer turns the stage-2 collectors back into a single-ended 50 ohm output. Every signal current flows in a differential loop, so the coil centre taps are virtual grounds and carry the supply and the base bias. A bias generator mirrors a 100 uA reference into both stages and switches them off when EN is low, so the amplifier can sleep between time-division bursts.

```
          vb1                        vcc   vb2                        vcc
           |                          |     |                          |
rfin --[balun_in]-- b1p/b1n --[stage1]-- c1p/c1n --[interstage]-- b2p/b2n --[stage2]-- c2p/c2n --[balun_out]-- rfout
                                  |vcas1                              |vcas2
         iref, en --[bias]--------+-----------------------------------+------- vb1, vb2
```

The drawn core is stage 1, stage 2 and the bias generator, 269 by 119 um (32,113 um2 by the bounding box in `signoff run signoff/dband_core.toml`). Each stage runs its npn13G2 units at 1.4 mA with 0.7 V across the CE units, three units a side in stage 1 and four in stage 2. The coils are lumped models outside the core, with their tuning and bypass capacitors, and every coil value comes from a drawn geometry (below). With the three coils of 25 to 39 um, 20 um of clearance round each and the bypass capacitors, the footprint is about 0.05 mm2 (an estimate from the coil table, nothing else is drawn), against 1.146 mm2 for one antenna cell.

![Drawn core](doc/dband_core_layout.png)

The picture is made by `make layout-png` from the GDS that `make layout` draws with `layout/dband_core.py`.

## Results

Every figure below is from `signoff run signoff/dband_amp.toml`, as `make check` runs it, with the core extracted from its layout (capacitance only) and the coils and passive blocks as schematics, unless the row names another run. The worst corner is given where the row holds at every corner. Signoff's own table marks these rows "on the schematic" because the passive blocks with the coils stay schematics; the core in every one of them is its extraction.

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| S21 at 140 GHz | at least 12 dB | 22.7 dB | 11.5 dB at slow_hot | open, three attempts recorded |
| -3 dB bandwidth containing 140 GHz | at least 15 GHz | 18.9 GHz (126.8 to 145.8 GHz) | 18.2 GHz at slow_cold | met |
| S11 at 140 GHz | -8 dB or better | -18.4 dB | -11.7 dB at fast_hot | met |
| S22 at 140 GHz | -8 dB or better | -10.8 dB | -6.4 dB at fast_cold | open, three attempts recorded |
| mu, 1 to 300 GHz, enabled | above 1 | 1.0025 | 1.0025, at 1 GHz at every corner | met |
| mu, 1 to 300 GHz, disabled | above 1 | 1.0025 | 1.0025 | met |
| wake-up to 2 percent of each side's collector current, 10 pF on iref | 20 ns or less | 10.1 ns | 15.9 ns at fast_cold | met |
| enabled power, tt | 50 mW or less | 43.9 mW | | met |
| disabled supply current, fast_hot | 20 uA or less | | 0.00074 uA | met |
| current into iref while disabled (wakeup bench) | stated, no limit | 100 uA | 100 uA | |
| gain imbalance, 20 samples at every corner (extracted core) | 0.5 dB or less | | 0.494 dB at slow_cold | met |
| phase imbalance, 20 samples at every corner (extracted core) | 5 degrees or less | | 2.80 degrees at slow_hot | met |
| core area | 1,146,000 um2 or less | 32,113 um2 | | met |
| S21, S11, S22, bandwidth and mu with the drawn wire L and R (own rows) | as above | 21.3 dB, -14.9, -8.9 dB, 18.5 GHz, 1.0025 | 9.8 dB at slow_hot, -7.0 dB S22 at slow_cold | S21 and S22 open |
| common-mode ringing after a centre-tap kick (own row) | 0.5 or less | | 0.162 at fast_hot | met |
| replica feed time constant, bias generator alone, schematic (own row) | 2 ns or less | | 1.19 ns at slow_cold | met |
| highest node on an sg13_lv terminal, bias generator alone, schematic (own row) | 1.2 V or less | | 1.05 V at fast_cold | met |
| enabled supply current of the core alone (`signoff run signoff/dband_core.toml`, own row) | 26 mA or less | 23.1 mA | 24.7 mA at fast_hot | met |
| noise figure at 140 GHz (stretch, .noise estimate) | 10 dB or less | 8.1 dB | 11.4 dB at slow_hot | stretch, gates nothing |
| output 1 dB compression at 140 GHz (stretch, model) | -3 dBm or more | 3.9 dBm | 1.1 dBm at slow_hot | stretch, met |
| output 1 dB compression at 140 GHz, transistors at tt (`make compression`, outside CI) | stated, no limit | 3.8 dBm | | |
| model S21 against the transistors at 140 GHz, same corner (model and extracted core) | within 1 dB | 0.54 dB | 0.57 dB at slow_cold | met |
| model wake-up to the 140 GHz tone within 1 dB of steady state (model) | 20 ns or less | 9.2 ns | 11.1 ns at slow_hot | met |

The least mu sits at 1 GHz, where the coils make the network nearly lossless. Above 50 GHz, where the amplifier has gain, the least is 1.013 to 1.014 enabled and disabled at every corner, each time at 50 GHz itself, so mu only rises through the band (printed by the sparam benches as mu_above50_min and mu_above50_ghz). The core's own configuration, `signoff run signoff/dband_core.toml`, ends SIGNOFF PASS: DRC clean, LVS matched (84 devices, 14 ports), the supply row met and the planted layout fault caught.

The planted faults are all caught at every corner in the same run: the interstage tuning capacitor with a wrong SI prefix fails s21_tt, and the input balun's vb1 bypass capacitor with a wrong SI prefix (about 2 nF) fails wakeup on the transistors (at least 200 ns, the length of the enable window) and model_wakeup through the fitted turn-on pole (at least 60 ns, the length of the model's tone run).

The datasheet, `doc/datasheet.md`, gives these figures as min, typ and max over the corners with their sources, the pins and operating conditions, the power-down behaviour, the plots and the behavioural model with its parameters at each corner.

Every open figure and every part not built yet is listed with its reason in `signoff/pending`, which CI prints. The design failures and the attempts at missed limits are in `doc/failures.md`, and the review of the plan and its corner runs in `doc/design_review.rst`.

### Coil tolerance and crossings

`make coils` runs sparam at every corner with every coil inductance 5 percent low and 5 percent high (extracted core). With the coils 5 percent low every row holds except S22 at the fast corners (-4.2 dB at fast_cold, -4.8 dB at fast_hot). With the coils 5 percent high the band moves down to 121.3 to 139.1 GHz at slow_cold and 120.5 to 139.4 GHz at slow_hot, so the bandwidth row reads 0 there, and S22 is -7.6 dB at slow_cold. The coil tolerance stands on the pending list.

`make crossings` runs each block's shortest bench once, on the extracted core, at slow and cold, at fast and hot with a 1.8 V supply, and with slow devices on fast passives and the reverse. Every block works there. S22 misses at fast, 85 C and 1.8 V (-7.5 dB) and at fast devices with slow passives (-7.3 dB), like row s22, and the wake-up takes 19.1 ns with slow devices on fast passives, the closest any run comes to 20 ns. `doc/design_review.rst` gives the rest.

## Coils

Each transformer is a single turn on TopMetal2 over a one- or two-turn winding on TopMetal1, drawn against the core with 10 um end leads and the tap bypass at the tap. The values below are printed by `python3 budget/coils.py` (inductance by Greenhouse's segment method with Grover's bar formulas, interwinding capacitance by a 2-D field solve), and `doc/coils.md` gives the geometry and assumptions in full. Q is 16 at 140 GHz in every winding and rises with frequency through a skin-effect ladder.

| Coil | Primary | Secondary | k | Outer side (um) | R_dc (ohm) | Interwinding C (fF) |
|---|---|---|---|---|---|---|
| balun_in | 11.8 pH, 1 turn (rfin) | 63.5 pH, 2 turns, tap vb1 | 0.38 | 25 and 28 | 0.06 and 1.11 | 9.1 |
| interstage | 91.4 pH, 2 turns, tap vcc | 29.8 pH, 1 turn, tap vb2 | 0.52 | 39 and 36 | 0.90 and 0.11 | 16.3 |
| balun_out | 58.8 pH, 2 turns, tap vcc | 13.7 pH, 1 turn (rfout) | 0.39 | 31 and 27 | 0.89 and 0.07 | 10.3 |

## Use

Two commands do the whole set-up on a fresh machine:

```
make sim       # set-up, then the S-parameter bench at typical, printing the figures
make check     # set-up, build (the core's GDS too), pytest, signoff run on each configuration in signoff/, then signoff/pending
```

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`), together with ngspice, OpenVAF, KLayout, Magic, Netgen and the IHP SG13G2 kit under `PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` installs what is missing and calls `make check`. Both commands first run `make setup`, which installs the measurement code's Python packages; run it once before any `signoff sim` or `signoff run` by hand.

While designing, `signoff sim signoff/dband_amp.toml BENCH --corner CORNER` runs one bench at one corner with the same models and netlists. `make layout` draws the core into build/gds/, `make budget` runs the unit and cascode sweeps at every corner and prints the gain budget, `make coils` runs sparam with every coil 5 percent low and high, `make crossings` runs each block's shortest bench at the crossings of the ranges, `make oplog` checks that every operating point of the last run converged, `make compression` runs the transistor compression sweep at tt (about 10 minutes), and `make datasheet` draws the datasheet's plots and writes the model cards from the last `signoff run` and compression run. The design review runs are `make dr1` to `make dr7`.

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block: dband_balun_in, dband_stage1, dband_interstage, dband_stage2, dband_balun_out, dband_bias, dband_core, dband_amp, and the coil model dband_xfmr |
| layout/ | `dband_core.py`, the klayout.db script of the core, and its drawing helpers |
| benches/ | ngspice decks: sparam, sparam_off, wakeup, imbalance, noise, cmkick (a sub-picosecond kick into each centre tap and vcas node, vcc through 100 pH), bias_alone, core_supply, compression, unit_ft and cascode |
| model/ | the Verilog-A model `dband_amp.va`, its block runs, fit and bench (`python3 -m model.bench`, the bench model), and the parameter cards of each corner in model/cards/ (written by `make datasheet`) |
| dband/ | measurement code: S-parameters, mu and bandwidth (`dband.sparam`), settling and supply figures (`dband.settle`), the bench with the drawn wire inductance (`dband.wires`), tone fundamentals (`dband.tone`), compression points (`dband.compression`) and the datasheet plots and tables (`dband.datasheet`) |
| budget/ | the gain budget (`gain_budget.py`), the coil geometry (`coils.py`), and the configurations of the unit sweep, the crossing corners and the compression sweep |
| signoff/ | the configurations of the amplifier and of the drawn core, the locked limits, and the pending list |
| tests/ | pytest cases with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its plots in doc/plots/ (written by `make datasheet`), failures, design review, coils, and the layout picture |

## Ports

| Pin | Level | Notes |
|---|---|---|
| vcc | 1.9 V (1.8 to 2.0 V) | the only supply |
| gnd | 0 V | substrate and ground |
| rfin, rfout | 50 ohm, DC at 0 V | each balun coil gives its port a DC path to gnd |
| iref | 100 uA sunk, in both states, within plus and minus 10 percent | the wake-up and the cascode headroom are held at 90 and 110 uA as well (wakeup bench); fed from the user's own rail; the reference diode conducts while disabled too, so 100 uA flows into the pin beside the 0.00074 uA of disabled supply current, and the pin stays between 0.47 and 0.57 V over the corners (wakeup bench); at most 10 pF on the pin, the value the wakeup bench carries |
| en | 1.2 V CMOS, high enables | 1.08, 1.2 and 1.32 V high at the slow, typical and fast corners, driven with real edges through 1 kohm; it drives only an sg13_hv gate |

The measurement code uses scikit-rf 2.3.0, numpy, scipy and matplotlib from PyPI.
