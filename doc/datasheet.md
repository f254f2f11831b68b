# dband_amp: D-band receive amplifier, IHP SG13G2

dband_amp is a receive amplifier for one element of a phased-array backhaul radio at 140 GHz, small enough to sit in every antenna cell. It has three differential npn13G2 cascode stages between four lumped transformers and runs from a single 1.9 V supply. The input transformer turns the 50 ohm input into a differential drive, the interstage transformer couples the stages with two stagger-tuned resonances, and the output transformer gives a single-ended 50 ohm output. The coil centre taps are virtual grounds and carry the supply and the base bias. A bias generator mirrors a 100 uA reference into both stages and turns them off while EN is low, so the amplifier can sleep between time-division bursts and wake from power-down within 20 ns.

```
          vb1                  vcc   vb2                    vcc   vb3                    vcc
           |                    |     |                      |     |                      |
rfin --[balun_in]-- b1 --[stage1]-- c1 --[interstage1]-- b2 --[stage2]-- c2 --[interstage2]-- b3 --[stage3]-- c3 --[balun_out]-- rfout
                             |vcas1                       |vcas2                       |vcas3
         iref, en --[bias]---+----------------------------+----------------------------+------ vb1, vb2, vb3
```

The three stages and the bias generator form the drawn core. The transformers with their tuning and bypass capacitors are lumped models placed outside it, and their values come from a drawn coil geometry (README, section Coils).

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vcc | supply | 1.9 V (1.8 to 2.0 V) | the only supply |
| gnd | ground | 0 V | substrate and ground |
| rfin | input | 50 ohm, DC at 0 V | the input coil gives the pin a DC path to gnd |
| rfout | output | 50 ohm, DC at 0 V | the output coil gives the pin a DC path to gnd |
| iref | input | 100 uA sunk, 90 to 110 uA, 0.47 to 0.57 V | 100 uA flows in both states, because the reference diode also conducts while the amplifier is disabled. At most 10 pF may load the pin. |
| en | input | high 1.08, 1.2 or 1.32 V, low 0 V | high enables. Its high level follows the array's 1.2 V logic over the corners. It was driven through 1 kohm with 100 ps edges in every run, and it reaches only an sg13_hv gate. |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vcc | 1.8 | 1.9 | 2.0 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current into iref | 90 | 100 | 110 | uA |
| Capacitance on iref | | | 10 | pF |
| Source and load impedance | | 50 | | ohm |

The five corners are tt (typical devices, 1.9 V, 27 C), slow_cold and slow_hot (slow devices and passives, 1.8 V, -20 and 85 C) and fast_cold and fast_hot (fast devices and passives, 2.0 V, -20 and 85 C). The EN high level is 1.2 V at tt, 1.08 V at the slow corners and 1.32 V at the fast ones.

## Electrical characteristics

The figures of every row, with the limit, the typical value and the worst corner, are in the README's results table, from one run of `signoff run signoff/dband_amp.toml` (the run that `make check` makes). `make datasheet` writes the same run's values as min, typ and max into doc/plots/tables.md. Each figure comes from one of these netlists:

- extracted core: the core as extracted from its layout (capacitance only) with the transformers and the other passive blocks as schematics,
- schematic: the bias generator's own schematic with load transistors in the testbench,
- model: the Verilog-A model of this datasheet, fitted at the same corner,
- layout: the drawn GDS.

The transistor compression point in the results table comes from `make compression` at tt, a sweep of 20 input levels of a 140 GHz tone on the whole amplifier with the extracted core. Each level is read over the last 8 periods of a 350 ps tone, started from the enabled operating point. On the first layout, tones of 3 ns at four levels near compression (exploration runs of the same deck, not kept) lost another 0.06 dB of gain while the bias feed settled, which put the steady-state point about 0.2 dB below the 350 ps figure.

## Gain against the reference current

The stage currents follow iref, so the gain does too. S21 at 140 GHz on the extracted core (`signoff sim signoff/dband_amp.toml sparam --corner CORNER --at iref=...`):

| iref (uA) | S21 at tt (dB) | S21 at slow_hot (dB) |
|---|---|---|
| 90 | 27.77 | 12.29 |
| 100 | README results | README results |
| 110 | 29.49 | 13.91 |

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

The drawn core holds the three stages in one column with the places of the four coils below, between and above them, and the bias generator beside the column (README, first section). The area row is the bounding box of the core with the four coil places. One antenna cell, a half-wavelength square at 140 GHz, is 1.146 mm2.

![Drawn core](dband_core_layout.png)

## Power-down

While EN is low the stages and the bias generator draw only leakage from vcc. The reference diode keeps conducting, so the reference current into iref flows in both states and the iref line stays at its enabled level. This keeps the line's 10 pF from having to be recharged at each wake-up. The 20 ns wake-up holds from power-down, with vcc applied and the reference current already flowing. When the reference current is first applied, the iref line charges from that current alone, so the first EN edge must wait until the iref pin has settled.

After the EN edge the collector currents stay near zero for several nanoseconds, depending on the corner, while the PMOS mirror gate settles and the shared replica node charges the three base bypasses, and then they rise within about 2 ns as the clamps take over. The last percent is the vcas nodes settling through rv. A 31 fF capacitor from the PMOS mirror gate to iref returns the charge that the mirror outputs pull from the reference line at the edge, so the currents approach their final values from below rather than overshooting. The wake-up is held at 90, 100 and 110 uA of reference current (README results).

![Wake-up](plots/wakeup.png)

## Behavioural model

model/dband_amp.va is the amplifier as a unilateral two-port with an EN input, for system simulations of the array. The gain is a chain of five resonators in three blocks, one for each stage with its networks,

    x1  = g1 b V(rfin) / (1 + j q1 (f/f1 - f1/f))
    x2  = g2 x1 / ((1 + j q2a (f/f2a - f2a/f)) (1 + j q2b (f/f2b - f2b/f)))
    x3  = g3 x2 / ((1 + j q3a (f/f3a - f3a/f)) (1 + j q3b (f/f3b - f3b/f))),

and x3 passes through vsat tanh(x3/vsat) into a Norton source behind the output admittance. b is the bias level, which follows EN with one time constant tau. Block 1 is stage 1 with the input balun (g1 in A/V, from the voltage at rfin to the stage-1 differential current). Block 2 is interstage 1 with stage 2 (A/A), and block 3 is interstage 2, stage 3 and the output balun (g3 in ohm). Each interstage is a double-tuned transformer, so its block takes two resonators; the input balun shows one in the band. Both ports are a conductance with a capacitance or an inductance, fitted at 140 GHz.

The bench model of `signoff/dband_amp.toml` fits the parameters at each corner from block runs on the extracted core, never from the whole amplifier:

1. stage 1 with the input balun, collectors held at vcc (input impedance and the block-1 curve),
2. interstage 1 and stage 2 driven by a differential current at the stage-1 collectors, with the other stages at rest (the block-2 curve),
3. interstage 2, stage 3 and the output balun driven at the stage-2 collectors (output impedance and the block-3 curve),
4. the bias generator with the base bypass capacitors of the passive blocks and the stages as its load, from a 100 ps EN edge (tau),
5. stages 2 and 3 with their networks driven by a 140 GHz current stepped over 7 levels (vsat). Stage 2 is driven too, because with two units a side it compresses near the output stage's level.

Each block's resonators are a least-squares fit of its magnitude in dB from 120 to 160 GHz, and its gain makes the magnitude exact at 140 GHz. tau is set so that the model's gain comes within 1 dB when the product of the three stages' collector currents (each over its final value) last does. The output compression point of the row op1db is the model's own in closed form, from vsat and the output network. The bench model_compression sweeps the model's 140 GHz tone in a transient and checks that closed form (own stretch row op1db_closed_form).

The fitted parameters of each corner are in doc/plots/tables.md and in the cards of model/cards/. The model's S21 at 140 GHz against the transistors is in the README results. Away from 140 GHz a single resonator for each block is too flat (about 10 dB high at 100 GHz at tt on the first layout), so the model is not meant for out-of-band blockers. It carries no noise, no reverse transmission and no supply dependence beyond its corner card.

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

The rows still missed are marked open in the README results table. Each stays on the pending list, which CI prints, with its best figure, and the attempts at each are recorded in the project's design failures (doc/failures.md).
