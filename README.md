# D-band receive amplifier on IHP SG13G2

This IP is a compact receive amplifier for one element of a dense phased-array backhaul radio at 140 GHz. It is two differential npn13G2 cascode stages between three lumped transformers. The input transformer turns the single-ended 50 ohm input into a differential drive, the interstage transformer couples the stages with two stagger-tuned resonances, and the output transformer turns the stage-2 collectors back into a single-ended 50 ohm output. Every signal current flows in a differential loop, so the coil centre taps are virtual grounds and carry the supply and the base bias. A bias generator mirrors a 100 uA reference into both stages and switches them off when EN is low, so the amplifier can sleep between time-division bursts.

```
          vb1                        vcc   vb2                        vcc
           |                          |     |                          |
rfin --[balun_in]-- b1p/b1n --[stage1]-- c1p/c1n --[interstage]-- b2p/b2n --[stage2]-- c2p/c2n --[balun_out]-- rfout
                                  |vcas1                              |vcas2
         iref, en --[bias]--------+-----------------------------------+------- vb1, vb2
```

The drawn core will be stage 1, stage 2 and the bias generator. The coils are lumped models (Q = 16 at 140 GHz, k = 0.55, half-to-half coupling 0.25, 3 fF per terminal to the shield) and stay outside the core with their tuning and bypass capacitors.

## Results

All figures are from the schematic (no layout is drawn yet) and from `signoff run signoff/dband_amp.toml` as run by `make check`, unless the row names another run. The worst corner is given where the row holds at every corner.

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| S21 at 140 GHz | at least 12 dB | 20.9 dB | 9.9 dB at slow_hot | tt met, corners open |
| -3 dB bandwidth containing 140 GHz | at least 15 GHz | 18.6 GHz (131.2 to 149.8 GHz) | 16.8 GHz at fast_cold | met |
| S11 at 140 GHz | -8 dB or better | -22.4 dB | -15.5 dB at fast_cold | met |
| S22 at 140 GHz | -8 dB or better | -10.8 dB | -3.7 dB at fast_cold | open |
| mu, 1 to 300 GHz, enabled | above 1 | 1.031 | 1.031 (at 1 GHz, where the coils dominate) | met |
| mu, 1 to 300 GHz, disabled | above 1 | 1.031 | 1.031 | met |
| wake-up to 2 percent of every collector current, 10 pF on iref | 20 ns or less | 9.5 ns | 11.4 ns at slow_hot | met |
| enabled power, tt | 50 mW or less | 30.6 mW | | met |
| disabled supply current, fast_hot | 20 uA or less | | 0.0087 uA | met |
| gain imbalance, 20 samples, tt | 0.5 dB or less | 0.27 dB | | met |
| phase imbalance, 20 samples, tt | 5 degrees or less | 1.31 degrees | | met |
| common-mode ringing after a centre-tap kick (own row) | 0.5 or less | 0.164 | 0.165 at fast_hot | met |
| replica feed time constant, bias generator alone (own row) | 2 ns or less | 1.35 ns | 1.59 ns at slow_cold | met |
| highest node on an sg13_lv terminal, bias generator alone (own row) | 1.2 V or less | 0.98 V | 1.08 V at fast_cold | met |
| noise figure at 140 GHz (stretch, .noise estimate) | 10 dB or less | 7.3 dB | 10.3 dB at slow_hot | stretch, gates nothing |
| output 1 dB compression (stretch, model) | -3 dBm or more | | | model not built |
| model S21 against transistors | within 1 dB | | | model not built |
| model wake-up | 20 ns or less | | | model not built |
| core area | 1.146 mm2 or less | | | core not drawn |

Every open figure and every part not built yet is listed with its reason in `signoff/pending`, which CI prints. The design failures and the attempts at missed limits are in `doc/failures.md`, and the review of the plan in `doc/design_review.rst`.

## Use

Two commands do the whole set-up on a fresh machine:

```
make sim       # set-up, then the S-parameter bench at typical, printing the figures
make check     # set-up, build, pytest, signoff run on each configuration in signoff/, then signoff/pending
```

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`), together with ngspice and the IHP SG13G2 kit under `PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` installs what is missing and calls `make check`. Both commands first run `make setup`, which installs the measurement code's Python packages; run it once before any `signoff sim` or `signoff run` by hand.

While designing, `signoff sim signoff/dband_amp.toml BENCH --corner CORNER` runs one bench at one corner with the same models and netlists. `make budget` runs the fT and fmax sweep of one unit at every corner and prints the gain budget. The design review runs are `make dr1` to `make dr7`.

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block: dband_balun_in, dband_stage1, dband_interstage, dband_stage2, dband_balun_out, dband_bias, dband_core, dband_amp, and the coil model dband_xfmr |
| benches/ | ngspice decks: sparam, sparam_off, wakeup, imbalance, noise, cmkick (a sub-picosecond kick into each centre tap and vcas node, vcc through 100 pH), bias_alone and unit_ft |
| dband/ | measurement code run after each bench: S-parameters, mu and bandwidth (`dband.sparam`), settling and supply figures (`dband.settle`) |
| budget/ | the gain, loss, corner and matching budget (`gain_budget.py`) and the configuration of its unit sweep |
| signoff/ | the sign-off configuration, the locked limits it includes, and the pending list |
| tests/ | pytest cases with their inputs in tests/cases/, and the planted faults in tests/faults/ |

## Ports

| Pin | Level | Notes |
|---|---|---|
| vcc | 1.9 V (1.8 to 2.0 V) | the only supply |
| gnd | 0 V | substrate and ground |
| rfin, rfout | 50 ohm, DC at 0 V | each balun coil gives its port a DC path to gnd |
| iref | 100 uA sunk | fed from the user's own rail; the reference diode conducts in both states, so the pin stays between 0.47 and 0.57 V over the corners (wakeup bench); at most 10 pF on the pin, the value the wakeup bench carries |
| en | 1.2 V CMOS, high enables | driven with real edges |

The measurement code uses scikit-rf 2.3.0 and numpy from PyPI.
