# dband_amp: D-band receive amplifier, IHP SG13G2

dband_amp is a receive amplifier for one element of a phased-array backhaul radio at 140 GHz, small enough to sit in every antenna cell. It has two differential npn13G2 cascode stages between three lumped transformers and gives 22.7 dB of gain at 140 GHz at the typical corner from a single 1.9 V supply. The input transformer turns the 50 ohm input into a differential drive, the interstage transformer couples the stages with two stagger-tuned resonances, and the output transformer gives a single-ended 50 ohm output. The coil centre taps are virtual grounds and carry the supply and the base bias. A bias generator mirrors a 100 uA reference into both stages and turns them off while EN is low, so the amplifier can sleep between time-division bursts and wake within 20 ns.

```
          vb1                        vcc   vb2                        vcc
           |                          |     |                          |
rfin --[balun_in]-- b1p/b1n --[stage1]-- c1p/c1n --[interstage]-- b2p/b2n --[stage2]-- c2p/c2n --[balun_out]-- rfout
                                  |vcas1                              |vcas2
         iref, en --[bias]--------+-----------------------------------+------- vb1, vb2
```

Stage 1, stage 2 and the bias generator form the drawn core. The transformers with their tuning and bypass capacitors are lumped models placed outside it, and their values come from a drawn coil geometry (README, section Coils).

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vcc | supply | 1.9 V (1.8 to 2.0 V) | the only supply |
| gnd | ground | 0 V | substrate and ground |
| rfin | input | 50 ohm, DC at 0 V | the input coil gives the pin a DC path to gnd |
| rfout | output | 50 ohm, DC at 0 V | the output coil gives the pin a DC path to gnd |
| iref | input | 100 uA sunk, 0.47 to 0.57 V | 100 uA flows in both states, because the reference diode also conducts while the amplifier is disabled. At most 10 pF may load the pin. |
| en | input | high 1.08, 1.2 or 1.32 V, low 0 V | high enables. Its high level follows the array's 1.2 V logic over the corners. It was driven through 1 kohm with 100 ps edges in every run, and it reaches only an sg13_hv gate. |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vcc | 1.8 | 1.9 | 2.0 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current into iref | | 100 | | uA |
| Capacitance on iref | | | 10 | pF |
| Source and load impedance | | 50 | | ohm |

The five corners are tt (typical devices, 1.9 V, 27 C), slow_cold and slow_hot (slow devices and passives, 1.8 V, -20 and 85 C) and fast_cold and fast_hot (fast devices and passives, 2.0 V, -20 and 85 C). The EN high level is 1.2 V at tt, 1.08 V at the slow corners and 1.32 V at the fast ones.

## Electrical characteristics

Every figure below comes from one run of `signoff run signoff/dband_amp.toml` (the run that `make check` makes), except where the condition column names another run. Min and max are taken over the five corners, and typ is the tt value. The source column says what was simulated:

- extracted core: the core as extracted from its layout (capacitance only) with the transformers and the other passive blocks as schematics,
- schematic: the bias generator's own schematic with load transistors in the testbench,
- model: the Verilog-A model of this datasheet, fitted at the same corner,
- layout: the drawn GDS.

| Parameter | Condition | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| S21 | 140 GHz | 11.5 | 22.7 | 31.9 | at least 12 | dB | extracted core |
| -3 dB bandwidth containing 140 GHz | | 18.2 | 19.0 | 20.6 | at least 15 | GHz | extracted core |
| S11 | 140 GHz | -18.6 | -18.4 | -11.7 | at most -8 | dB | extracted core |
| S22 | 140 GHz | -10.8 | -10.8 | -6.4 | at most -8 | dB | extracted core |
| Least mu, enabled | 1 to 300 GHz | 1.0025 | 1.0025 | 1.0025 | above 1 | | extracted core |
| Least mu, disabled | 1 to 300 GHz | 1.0025 | 1.0025 | 1.0025 | above 1 | | extracted core |
| Wake-up | EN edge to every collector current within 2 percent of final | 9.2 | 10.1 | 15.9 | at most 20 | ns | extracted core |
| Power, enabled | tt only | | 43.9 | | at most 50 | mW | extracted core |
| Supply current, disabled | fast_hot only | | | 0.00074 | at most 20 | uA | extracted core |
| Stage-2 gain imbalance | 140 GHz, 20 mismatch samples a corner | 0.002 | 0.18 | 0.49 | at most 0.5 | dB | extracted core |
| Stage-2 phase imbalance | 140 GHz, 20 mismatch samples a corner | 0.02 | 1.1 | 2.8 | at most 5 | deg | extracted core |
| Noise figure (stretch) | 140 GHz, estimated from .noise | 6.1 | 8.1 | 11.4 | at most 10 | dB | extracted core |
| Output 1 dB compression (stretch) | 140 GHz | 1.1 | 3.9 | 5.9 | at least -3 | dBm | model |
| Output 1 dB compression | 140 GHz, tt only, `make compression` | | 3.8 | | | dBm | extracted core |
| Model S21 error | 140 GHz, against the whole amplifier at the same corner | 0.53 | 0.54 | 0.57 | at most 1 | dB | model and extracted core |
| Model wake-up | EN edge to the 140 GHz output tone within 1 dB of steady state | 7.7 | 9.2 | 11.1 | at most 20 | ns | model |
| Common-mode ringing | late over first swing after a 2 fC kick into each tap | 0.14 | 0.16 | 0.16 | at most 0.5 | | extracted core |
| Replica feed time constant | 10 mV step at each base node | 0.83 | 0.99 | 1.19 | at most 2 | ns | schematic |
| Highest node on an sg13_lv terminal | over the wake-up run | 0.87 | 0.95 | 1.05 | at most 1.2 | V | schematic |
| Core supply current, enabled | `signoff run signoff/dband_core.toml` | 21.1 | 23.1 | 24.7 | at most 26 | mA | extracted core |

The imbalance rows are over 100 samples (20 at each corner), and their typ is the mean of the 20 tt samples. The least mu lies at 1 GHz, where the coils make the network nearly lossless. Above 50 GHz it is 1.013 to 1.014 at every corner, enabled and disabled. The same S-parameter rows with the series inductance and resistance of the drawn core wires added (bench sparam_wires) give S21 of 9.8 to 30.6 dB, S11 of -16.2 to -10.5 dB, S22 of -10.2 to -7.0 dB, a bandwidth of 17.7 to 19.3 GHz and a least mu of 1.0025.

The transistor compression point comes from `make compression` at tt, a sweep of 22 input levels of a 140 GHz tone on the whole amplifier with the extracted core. Each level is read over the last 8 periods of a 350 ps tone, started from the enabled operating point. Tones of 3 ns at four levels near compression (exploration runs of the same deck, not kept) lost another 0.06 dB of gain while the bias feed settled, which puts the steady-state point at about 3.6 dBm. At tt the model's point is 3.9 dBm.

## Plots

S21, S11 and S22 at every corner (extracted core), with the limits dashed:

![S-parameters](plots/sparam.png)

Stability factor mu, enabled, at every corner:

![mu](plots/mu.png)

The model against the whole amplifier at every corner:

![Model against transistors](plots/model.png)

Compression at 140 GHz, the model at every corner and the transistors at tt:

![Compression](plots/compression.png)

`make datasheet` draws these plots and the wake-up plot with `python3 -m dband.datasheet` from the last `signoff run signoff/dband_amp.toml` and from the `make compression` run. Each plot names its run in its footnote.

## Area

The drawn core measures 269 by 119 um, 32,113 um2 by its bounding box in `signoff run signoff/dband_core.toml`. With the three coils (25 to 39 um outer side), 20 um of clearance round each and the bypass capacitors, the amplifier is estimated to take about 0.05 mm2. That estimate comes from the coil table, because only the core is drawn. One antenna cell, a half-wavelength square at 140 GHz, is 1.146 mm2, so the amplifier takes under 5 percent of it.

![Drawn core](dband_core_layout.png)

## Power-down

While EN is low the stages and the bias generator draw 0.00074 uA from vcc at fast_hot, the leakiest corner. The reference diode keeps conducting, so the 100 uA into iref flows in both states and the iref line stays at its enabled level (0.47 to 0.57 V over the corners). This keeps the line's 10 pF from having to be recharged at each wake-up.

After the EN edge the collector currents stay near zero for 5 to 8 ns, depending on the corner, and then rise within about 2 ns as the clamps charge both base nodes. They overshoot by about 2 percent and are within 2 percent of final after 10.1 ns at tt and 15.9 ns at worst (fast_cold). Over 20 mismatch samples at slow_cold the worst wake-up is 18.9 ns (`make dr5`, extracted core). The model's output tone comes within 1 dB after 9.2 ns at tt and 11.1 ns at worst (slow_hot).

![Wake-up](plots/wakeup.png)

## Behavioural model

model/dband_amp.va is the amplifier as a unilateral two-port with an EN input, for system simulations of the array. The gain is the product of two resonators,

    x1 = g1 b V(rfin) / (1 + j q1 (f/f1 - f1/f))
    x2 = g2 x1 / (1 + j q2 (f/f2 - f2/f)),

and x2 passes through vsat tanh(x2/vsat) into a Norton source behind the output admittance. Resonator 1 stands for stage 1 with the input network (g1 in A/V, from the voltage at rfin to the stage-1 differential current). Resonator 2 stands for the interstage, stage 2 and the output network (g2 in ohm, from that current to the output source voltage). Each port is a conductance with a capacitor or an inductor that gives the block's impedance at 140 GHz. The bias level b follows EN with one pole, tau db/dt + b = (1 + tanh((V(en) - ven_on)/ven_width))/2, so the gain turns on from the EN edge.

The bench model of `signoff/dband_amp.toml` fits the parameters at each corner from four block runs on the extracted core, never from the whole amplifier:

1. stage 1 with the input network, collectors held at vcc (input impedance and the resonator-1 curve),
2. the interstage, stage 2 and the output network driven by a differential current at the stage-1 collectors, with stage 1 at rest and its bases on vb1 (output impedance and the resonator-2 curve),
3. the bias generator with the base bypass capacitors of the passive blocks and the stages as its load, from a 100 ps EN edge (tau),
4. stage 2 with its networks driven by a 140 GHz current stepped over 13 levels (vsat).

Each resonator's centre and Q are a least-squares fit of its block's magnitude from 120 to 160 GHz, and its gain makes the magnitude exact at 140 GHz. tau is set so that the model's gain comes within 1 dB when the product of the two stages' collector currents (each over its final value) last does. The bias generator delays the rise by several ns, which no single pole follows, and this is the figure the model is used for. vsat puts the tanh 1 dB point at the drive where stage 2 compresses by 1 dB. The port impedances are the block values at 140 GHz. ven_on (0.6 V), ven_width (30 mV) and the EN pin capacitance cen (20 fF) are not fitted.

| Corner | f1 (GHz) | q1 | g1 (A/V) | f2 (GHz) | q2 | g2 (ohm) | Zin (ohm) | Zout (ohm) | vsat (V) | tau (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 127.9 | 1.81 | 0.0308 | 137.8 | 7.84 | 1257 | 55.1 + j7.0 | 63.6 - j29.5 | 2.01 | 4.12 |
| slow_cold | 126.6 | 2.13 | 0.0255 | 134.7 | 7.94 | 789 | 56.8 - j14.2 | 35.1 - j21.4 | 1.41 | 4.56 |
| slow_hot | 127.2 | 2.31 | 0.0178 | 134.3 | 7.67 | 490 | 64.2 - j13.5 | 33.1 - j16.9 | 1.08 | 4.98 |
| fast_cold | 128.7 | 1.63 | 0.0526 | 141.8 | 9.61 | 3382 | 42.6 + j13.3 | 132.2 + j29.8 | 3.65 | 3.48 |
| fast_hot | 127.9 | 1.57 | 0.0371 | 141.7 | 8.49 | 2173 | 43.4 + j19.3 | 121.2 + j21.8 | 3.17 | 3.75 |

The model reads 0.53 to 0.57 dB above the transistors at 140 GHz at every corner. Most of that is stage 1's collector admittance, which depends on what its bases see and which block run 2 takes with the bases on vb1. From 130 to 150 GHz the model stays within 1 dB of the transistors at tt and the slow corners, and within -2.5 to +1.2 dB at the fast corners. Away from the band a single resonator for each block is too flat (about 10 dB high at 100 GHz at tt), so the model is not meant for out-of-band blockers. It carries no noise, no reverse transmission and no supply dependence beyond its corner card.

To use it, compile the model once and load the card of the corner:

```
openvaf model/dband_amp.va -o dband_amp.osdi
```

```
.include model/cards/dband_amp_tt.model
namp rfin rfout en 0 dband_amp_tt
.control
pre_osdi dband_amp.osdi
.endc
```

The cards in model/cards/ are written by `make datasheet` from the model bench of the last `signoff run`, one for each corner.

## Unmet rows

These rows are still missed. Each stays on the pending list, which CI prints, and the attempts at each are recorded in the project's design failures.

| Row | Limit | Best figure | Reason |
|---|---|---|---|
| S21 | at least 12 dB | 11.5 dB at slow_hot | The cascode loses about 7 dB a stage from tt to slow_hot on the slow HBT card. Three attempts are recorded, and the next moves (a third stage, gain boosting at the CB bases) change the architecture. |
| S22 | at most -8 dB | -6.4 dB at fast_cold, -7.0 dB at fast_hot | The stage-2 collector has a Q near 10, and its capacitance moves by 13 percent over the HBT corners. Three attempts are recorded. |
| S21 with the drawn wires | at least 12 dB | 9.8 dB at slow_hot | the cause of row S21, with 3 to 6 pH more in series at each lead |
| S22 with the drawn wires | at most -8 dB | -7.0 dB at slow_cold, -7.1 dB at slow_hot | The wires move the band 2 to 3 GHz down from the capacitance-only extraction. |
| Noise figure (stretch) | at most 10 dB | 11.4 dB at slow_hot | It follows the gain at slow_hot and gates nothing. |

Two design margins are also open. With every coil inductance 5 percent low, S22 is -4.2 dB at fast_cold, and 5 percent high moves the band off 140 GHz at the slow corners (`make coils`). With 1.5 times the computed interwinding capacitance the worst gain imbalance is 0.55 dB at fast_cold (`make dr3`).
