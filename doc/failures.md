# Design failures

Each entry gives what failed, its cause and the fix, with the run that showed it. Attempts at a missed limit are numbered per row, so a row can be judged out of reach only after three of them.

## Interstage tuning capacitors cost gain

The first chain match put a tuning capacitor of at least 8 fF across each side of the interstage. S21 at 140 GHz fell from 22.2 dB to 16.5 dB in a nodal chain model of the coils around the stage Z-parameters taken from ngspice at tt (a working script, not kept in the project). The stage-1 collectors carry only about 9 fF of their own, so every femtofarad there lowers the impedance level of the primary. Even 3 fF on both sides cost 2 dB. The fix tunes the primary with the stage capacitances alone and keeps a single 3 fF capacitor across the stage-2 bases, where 19 fF of base capacitance already sits. S21 at tt is then 21.8 dB (`signoff run signoff/dband_amp.toml`, schematic).

## Noise deck could not read the temperature

`temper` is not a vector in an ngspice control block, so the first noise deck stopped with "RHS invalid". The deck now reads the circuit temperature through a behavioural source (`btemp tc 0 v=temper`) before the noise run.

## Wake-up final currents read zero

The first wake-up deck took its final currents from an operating point with EN lifted, but the supply ramp also starts at 0 V, so every collector current read about 1e-20 A and the settling script refused the run. A DC source in series with the ramp now lifts the supply for that operating point too, and both are set back to zero before the transient.

## S21 at slow_hot (row s21)

The first cut gave 9.9 dB at slow_hot against 20.9 dB at tt (`signoff run signoff/dband_amp.toml`). The cascode bench (`benches/cascode.sp`, run by `make budget`) shows why. One side of a cascode at 140 GHz has an available gain of 16.6 dB at tt and 9.5 dB at slow_hot without wires, and most of the drop comes from the hbt_wcs card (base current up 33 percent, junctions up 13 to 17 percent, tf up 11 percent) rather than from the temperature. Each stage therefore loses about 7 dB between the two corners, and no retuning of the networks brings that back.

1. Current density raised from 1.0 to 1.4 mA a unit in both stages, with the bias mirror and replicas scaled to match (stage 1 at 4.2 mA a side, stage 2 at 5.6 mA). The cascode bench gave about 0.9 dB more per stage at slow_hot, and the chain on the first coil model rose from 9.9 to 11.8 dB at slow_hot (exploration runs of the sparam deck on the project's netlists, networks untuned). Enabled power went from 30.6 to 44.3 mW at tt (wakeup bench at tt). Kept.
2. Coil model made realistic (skin-effect ladder, interwinding capacitance, leads, k of 0.40 to 0.52 from the geometry) and the whole chain retuned by a search over the five corners for the largest worst margin of every row. S21 at slow_hot is 10.6 dB on the new coils (same exploration runs). The lower coupling and the lead inductance cost about 1.2 dB against the first coil model.
3. Vce of the CE units raised from 0.6 to 0.7 V (vcas 0.7 V above the replica node, which still leaves the CB 0.18 V of Vcb at slow_cold), then the chain searched again. S21 at slow_hot is 11.1 dB on the schematic (sparam bench at slow_hot). Going to 0.75 V gave only 0.1 dB more.

Analysis: the stages reach about 10.7 dB each at slow_hot at best (cascode bench with the drawn-wire estimate), and the three networks at Q = 16 and k = 0.38 to 0.52 cost about 1.5 to 2 dB each when they also hold a 15 GHz band at every corner. That puts the schematic near 11 to 12 dB at slow_hot. After the core was drawn and the chain searched again on its extraction, S21 at slow_hot is 11.5 dB on the extracted core and 9.8 dB with the drawn wire inductance added (`signoff run signoff/dband_amp.toml`). The row stays on the pending list with its best figure. A third stage, which the specification names as later work, or gain boosting at the CB bases would be the next moves, and both change the architecture.

## S22 at fast_cold (row s22)

With the 130 pH output primary the output match reached -11.9 dB at tt but -5.7 dB at fast_cold, and the 60 pH primary taken for the balance rows made it -3.7 dB at fast_cold (`signoff run signoff/dband_amp.toml`, first cut). The stage-2 collector is a parallel RC with a Q near 10, and the collector capacitance moves by about 13 percent between the slow and fast HBT cards, so the output resonance moves by about 6 percent.

1. The output network was searched together with the rest of the chain over the five corners (first coil model, 1.4 mA units). S22 at fast_cold reached -5.5 dB while S21 at slow_hot held 11.2 dB (exploration runs of the sparam deck).
2. On the geometry coil model the same search, weighted for S22, gave -7.9 dB at fast_cold with every other corner at -8.3 dB or better (sparam bench, schematic). With all coil inductances 5 percent low it falls to about -5 dB at fast_cold (same search, coils scaled).
3. A larger output primary (80 and 90 pH) with less tuning capacitance across the collectors, to lower the transformation ratio left to the resonance, searched on the output network alone against the worst S22 over the corners and the coil tolerance: -4.7 to -5.5 dB worst, with more stage-2 imbalance (0.36 to 0.41 dB without mismatch). Rejected.

Analysis: the Bode-Fano bound of the collector allows about 48 GHz below -8 dB for an ideal network, but a match with two coupled resonators gets near 25 GHz, and the corners and the coil tolerance together need more than that. On the extracted core, with the chain searched for both the capacitance-only extraction and the run with the drawn wires, S22 is -6.4 dB at fast_cold and -7.0 dB at fast_hot, and -7.0 dB at slow_cold with the wires (`signoff run signoff/dband_amp.toml`). The row stays on the pending list with its best figure.

## Stage-2 balance (rows gain_imbalance and phase_imbalance)

At tt over the 20 fixed-seed samples the stage-2 collectors differ by up to 0.85 dB and 6.0 degrees (`signoff run signoff/dband_amp.toml`). Without mismatch both are zero. The common-mode voltage at the collectors reaches 3.3 percent of the differential one, which alone gives about 1 dB.

1. Series damping at the vb2 tap removed (rppd made ten times wider), with the ideal bias stand-in used while the bias generator was being built: 0.84 dB and 7.4 degrees, against 0.88 dB and 5.9 degrees before (`signoff sim` of the imbalance bench at tt, 20 samples). The base side is not the cause.
2. A common-mode tail on both stages (CE emitters of both sides on one node, 7.7 and 6.7 ohm of rppd to gnd, vb raised 45 mV to keep the current): 1.05 dB and 3.9 degrees. The phase improved and the amplitude did not, so the common-mode current of the CE pair is not the main source either.
3. A common-mode network on the stage-2 collectors (10 or 20 fF from each collector to a node with an rppd of about 10 ohm to gnd, output primary retuned to 110 and 120 pH): 0.87 to 1.38 dB and 6.7 to 11 degrees, with S21 down by 4 to 10 dB. Rejected.

Analysis: raising the half-to-half coupling of the output coil from 0.25 to 0.6, as a diagnostic only, gave 0.20 dB and 1.3 degrees. The cause is the common-mode inductance of the two output-coil halves (about 20 pH), which resonates with the collector capacitance near 190 GHz and so presents about j37 ohm to the collector common mode at 140 GHz. Mismatch of the collector capacitance and of gm then turns part of the differential current into a common-mode voltage. The coupling stays at its stated value of 0.25. A lower common-mode impedance at the stage-2 collectors that costs no differential gain was needed.

4. Output primary reduced from 130 pH to 60 pH, tuned by 7.4 fF across the collectors, with the secondary at 14 pH and 27.5 fF, and the input balun and interstage retuned so that the chain peaks at 140 GHz again. The common-mode resonance of the coil halves moves well above the band, and the collector common mode is far lower: 0.27 dB and 1.31 degrees (`signoff run signoff/dband_amp.toml`, worst of the 20 samples at tt). Both rows are met. The cost is gain and bandwidth: S21 at tt went from 21.8 to 20.9 dB and the -3 dB band from 22.6 to 18.6 GHz, and the output match narrowed (see the S22 entry).

## Coil tolerance (make coils)

The coils are not drawn, so every row should also hold with all coil inductances 5 percent low and 5 percent high. It does not yet, and the item stands on the pending list.

1. The chain search of the S22 entry (attempt 2) with four extra runs in its objective (slow_hot and slow_cold 5 percent high, fast_cold and slow_hot 5 percent low): S22 stayed near -5.2 dB at fast_cold 5 percent low and -5.9 dB at slow_cold 5 percent high, while S21 at slow_hot fell 0.5 dB (exploration runs of the sparam deck, schematic core).
2. The output-network search of the S22 entry (attempt 3), whose objective held every case of the tolerance: -4.7 to -5.5 dB worst. Rejected.
3. The design as it stands (`make coils`, extracted core): 5 percent low gives S22 of -4.2 dB at fast_cold and -4.8 dB at fast_hot; 5 percent high moves the band to 121.3 to 139.1 GHz at slow_cold and 120.5 to 139.4 GHz at slow_hot, so the bandwidth row reads 0 there, and S22 is -7.6 dB at slow_cold. Every other row holds in both runs.

Analysis: 5 percent of inductance moves every resonance by 2.5 percent, 3.5 GHz, on top of the 5 GHz that the corners move the band, and the output match is already the narrowest part of the chain. Drawing the coils and taking their inductance from a field solver would remove most of this margin.

## Stage-2 balance on the geometry coil model

The first run of the geometry coil model, with 20 um end leads and 10 um tap leads, gave 0.42 dB and 7.2 degrees of stage-2 imbalance without any mismatch, and 4 of 20 seeds over 0.5 dB at tt (`signoff sim` of the imbalance bench at tt). With every interwinding capacitance set to zero it was 0.008 dB. The single-ended secondary of the output balun couples its own potential into both collectors through the winding capacitance, and the leads had raised the common-mode inductance at the collectors to about 37 pH, which resonates with the collector capacitance near 166 GHz and so turns that current into a large common-mode voltage. Capacitors from one collector to gnd or to rfout alone could not null it. The fix shortens the end leads to 10 um, puts each tap bypass at its tap, turns the single-ended winding of each balun to face its pad, and adds a 1 fF trim (two minimum MIMs in series) from c2p to gnd. Without mismatch it is now 0.01 dB and 1.2 degrees, and over 20 seeds at every corner 0.494 dB and 2.80 degrees at worst (`signoff run signoff/dband_amp.toml`).

## Extracted core detuned the chain

The first extraction of the drawn core put 11 to 14 fF on the base nets, 13 to 16 fF on the collector nets and 16 to 21 fF on the nets between the CE and CB units, against 3 to 6 fF of estimated wire load. The chain tuned on the schematic then peaked at 110 GHz and gave 5.5 dB at 140 GHz at tt (`signoff sim` of the sparam bench at tt). The core was redrawn with the signal buses narrower and apart from the ground metal and each CE collector rising straight into the CB emitter above it (5 to 10 fF and 9 to 12 fF now), and the chain was searched again on the extraction and on the run with the drawn wires together.

## Wake-up on the extracted core

On the first extraction the wake-up took 17.7 ns at slow_cold against 14.9 ns on the schematic (`signoff sim` of the wakeup bench), close to 20 ns once mismatch is added. The replica feed was made faster (R_f from 700 to 500 ohm, and the base-current compensation resistors with it), which took it to 15.6 ns, and over 20 seeds it is 11.3 to 18.9 ns at slow_cold (`make dr5`).

## Wake-up with a capacitor on iref

With 2 pF on the iref pin the wake-up at slow_cold took 23.6 ns, and with 10 pF 99.9 ns, against 20 ns (`signoff sim` of the wake-up bench with the capacitor added, slow_cold). The reference line was shunted to gnd while disabled, so the 100 uA reference alone recharged the pin at every wake-up. Fix: the line shunt is removed and the reference diode conducts in both states; while disabled the NMOS mirror outputs are cut in their drains by hv cascodes driven from the vcc-level enable. The pin now stays between 0.47 and 0.57 V over the corners, and the wake-up bench carries 10 pF on iref, the maximum the interface states. The wake-up row is then met at every corner (figures in the README results table).

## Wire inductance at the CB bases and CE emitters

The schematic has no wire inductance, and extraction adds capacitance only. With the 130 pH output primary of the first cut, a copy of both stages was run with 10 pH and 1 ohm in series with each side's CB bases (to the shared vcas node) and 5 pH and 0.5 ohm in series with each side's CE emitters (`signoff sim` of the sparam bench with the copied stages). With one shared vcas bypass, S22 at tt fell to -5.1 dB, and at fast_cold mu dropped to -0.63, so the amplifier was potentially unstable. With the bypass split into 0.5 pF beside each side's CB bases, mu stayed at 1.06 at fast_cold. The stages carry the split bypass. The drawn core keeps the path from each CB base to its neighbour of the other side at 5 um and the emitter strap at 7 um between neighbours, and the sparam_wires bench puts those wires and the leads in series with the extracted core. mu holds at every corner there, while S21 and S22 lose about 1.5 dB against the capacitance-only extraction (`signoff run signoff/dband_amp.toml`).

## Model turn-on fitted by least squares

The first fit of the model's bias time constant was a least-squares single pole over the 200 ns after the EN edge of the bias run. The bias generator's enable path holds the stage currents near zero for about 6 ns and then they rise within 2 ns and overshoot by 3 percent, which no single pole follows. The fitted pole was 7.9 ns, so the model came within 1 dB of its gain 17.5 ns after the edge, while the block's gain proxy did so at 9.1 ns (model bench at tt, scratch run). The fit now sets the pole so that it comes within 1 dB exactly when the block's gain proxy last does, and the model gives 9.15 ns at tt.

## Stage-2 block with stage 1 on its input network

Stage 1 is part of the extracted core, so it sits in the stage-2 block run as the interstage's source. With its bases on the input network and a 50 ohm termination the composed S21 equals the whole amplifier's within 0.01 dB at tt, because the two block runs are then an exact Norton split of the same netlist and the comparison tells nothing about the model. The stage-2 run puts the stage-1 bases on vb1 instead. The model then reads 0.53 to 0.57 dB above the transistors at every corner (`signoff sim signoff/dband_amp.toml model`, one corner a run), which is the effect of the input network on stage 1's collector admittance.

## Wake-up bench stopped on a fault

With the bypass capacitor fault the collector currents are still far from their final values when each 200 ns enable window closes, and the settling script stopped with an error. A stopped bench is no catch for a planted fault, and it gave no figure either. The script now gives the window's length as the settling time with a note that it is a lower bound, so the row fails on a figure (199.96 ns at tt with the fault, `signoff sim` in a patched copy). The model bench does the same when its 60 ns tone run ends outside 1 dB (59.93 ns at tt with the fault, fitted pole 1.89 us).

## Corner margin on the changed design (rows s21, s21_wires, s22, s22_wires)

The core was redrawn with the interstage coil between the stages, which lengthened the stage-1 collector and stage-2 base leads. On that core the first-layout networks give 10.88 dB at slow_hot on the extracted core and 8.87 dB with the drawn wires (`signoff sim` of sparam and sparam_wires at slow_hot). The attempts below continue the numbering of the two entries above. Each was run with the sparam and sparam_wires decks at all five corners on a copy of the tree with only the passive blocks changed, and the chosen design again with `signoff sim` and `signoff run signoff/dband_amp.toml`.

4. Balun couplings. The input balun became two single turns of one 33.5 um outline, stacked on TopMetal2 and TopMetal1 (k 0.51, against 0.38), with the ratio taken up by 12 fF at rfin and 8.5 fF across the bases. S21 at slow_hot rose to 11.5 dB extracted and 9.7 dB with the wires, S11 stayed below -8.8 dB, and the stage-2 gain imbalance over 20 seeds fell to 0.32 dB. Kept. The same stacking on the output balun failed the balance, see attempt 6.
5. Band moved up for the slow corners. With every coil 5 percent smaller the slow_hot peak moves from 134 to 138 GHz, but S21 at 140 GHz falls from 10.60 to 10.24 dB (extracted) and from 8.99 to 8.93 dB (wires), and a 10 percent step moves the peak to 141 GHz and gives 9.27 dB. The stages' own gain falls faster with frequency than centring the band recovers, so the band is left where the gain is highest, with 140 GHz inside it at every corner. Rejected.
6. Double-tuned output with a port resonator. A TopMetal2 lead to the pad (21 pH at 36.5 um, Q of 16) with 22 fF at the pad and 10 fF on the secondary adds a second resonance, and S22 stays below -8.5 dB at every corner on both the extracted core and with the wires. It costs about 0.9 dB of S21 at slow_hot (10.65 and 8.61 dB), and the stage-2 gain imbalance over 20 seeds rises to 0.54 dB at slow_cold. With the output primary raised to 70 pH (k 0.43) or to 99 pH on one stacked outline (k 0.49) the match is broader still, but the imbalance over 20 seeds reaches 0.73 to 1.02 dB, and 0.5 to 0.8 dB and 7 degrees without any mismatch at 99 pH, because the primary's halves are the collector common-mode load. Rejected.

Analysis: the available gain of the two cascodes at slow_hot on the hbt_wcs card, less three networks at Q = 16, leaves the amplifier's own maximum available gain about 1.3 dB above its S21, so no network tuning recovers the 0.5 dB (extracted) and 2.3 dB (wires) that are missing. The reference current 15 and 30 percent higher at slow_hot, a stand-in for a bias share that follows the HBT corner, gives 0.65 and 1.08 dB more, and a CB-base wire with a fifth of its drawn resistance 0.52 dB more with the wires. Neither is built: the kit's corners tie the HBT card to the MOS and resistor cards, so a share taken from a MOS or a resistor would follow those cards rather than the HBT. S22 is limited by the balance rows: a match broad enough for the corners needs either a lower collector Q, which costs gain where it is short, or a larger output primary, which raises the collector common-mode impedance that mismatch works against. The four rows stay on the pending list with their best figures.

## Tap leads from the floor plan unbalanced stage 2

The first coil parameters taken from the new floor plan gave every tap a 10 um lead, the distance from the core pin to the coil outline. With 3.7 pH in each tap lead instead of 0.5 pH the stage-2 gain imbalance over 20 seeds rose from 0.32 to 0.61 to 0.65 dB at every corner (`signoff sim` of the imbalance bench). The tap bypass capacitors sit at the taps, so only the few micrometres from a tap to its capacitor carry RF, and the line from there to the core pin carries DC and the bias feed. budget/coils.py now takes the end leads from the floor plan and the tap leads at 3 um.

## Phase balance without mismatch (row phase_imbalance_systematic)

Without mismatch the stage-2 collectors differ by 0.98 to 1.33 degrees, over the row's 1 degree at four corners, while the gain part is 0.006 to 0.034 dB (`signoff sim` of the imbalance bench, no samples).

1. Capacitance from c2p to gnd (0.5 and 1 fF) or to the output secondary: the gain imbalance moves by about 0.5 dB per femtofarad, the phase by less than 0.3 degrees.
2. 1 fF at b2p, b2n or c1p, and 2 fF at b1p or b1n, with the output trim in place: the phase stays within 0.2 degrees of where it was.
3. The output primary raised from 59 to 70 pH with a retuned trim: 2.5 to 2.6 degrees, worse.

Analysis: the phase error is a common-mode voltage in quadrature with the differential one, injected through the interwinding capacitance of the single-ended output secondary, and a capacitor to gnd at one node adds an in-phase term only. It stays on the pending list. The locked rows hold with it: the worst over 20 seeds is 2.6 degrees against 5.

## Disabled supply current read across the enable edge

The disabled current was averaged up to the point where EN had risen by 10 percent. The supply current jumps by microamperes in the first picoseconds of the edge, and that sliver moved the nanoampere reading by about 8 nA, so fast_cold printed 0.0071 uA and fast_hot 0.00074 uA, where the flat current is 1.08 nA and 9.02 nA (wakeup bench, transient files read again). The reading now stops at the last sample before EN has moved 1 percent, and both halves of the averaging window must agree within 2 percent.

## Enable windows cut by an EN kick

With the window stop taken 1 percent below the highest EN sample, the circuit's kick of EN about 1.3 percent past its settled level ended the first enable window about 1 ns after the edge, so only the second window was judged (wakeup bench on the redrawn core at tt and the fast corners). The EN levels are now the medians of its high and low halves, and a pytest case with a kicked EN keeps the first window.

## Bias generator current

Two cuts of the bias generator's own current were tried on the schematic. A 0.5 mA PMOS diode saved about 0.5 mA and slowed the wake-up by 1.2 ns at slow_hot, and detector tails of half size slowed it by 2 to 3 ns (`signoff sim` of the wakeup bench). Neither was kept, and the generator still draws 3.8 to 4.3 mA.

# Three stages

The two-stage attempts above end with S21 at slow_hot out of reach on two stages: the whole extracted amplifier's maximum available gain there was 12.38 dB. The design now has a third stage, as the specification names for later work. The entries below belong to the three-stage design. Unless an entry names another run, its figures come from `signoff sim` of the named bench on the extracted three-stage core, one corner a run, or from the search over the passive values (an exploration script run on the signoff run folders of the sparam and sparam_wires benches, not kept in the project).

## One replica woke the stages late

With one replica for the three stages and each stage's base bypass at 2 pF, the wake-up took 22.1 ns at slow_cold, 23.8 ns at 90 uA and 20.4 ns at 110 uA (wakeup bench). The collector currents stayed at zero for 10 ns after the EN edge and then crept in over another 10 ns. The shared replica node charged the three base bypasses through their feed resistors with the 0.78 mA of its straight PMOS output alone, and the detector clamps only act once vb is above the lv pair's threshold, about 0.5 V. The tail was the vcas nodes, each a 0.22 mA source into 1 pF behind a 3.1 kohm rv (3.1 ns). The fix takes the base bypasses to 1 pF (R_f C_b 0.5 ns), the vcas bypasses to 0.33 pF a side, and half the replica current through the vcas outputs (0.36 mA each into a 1.9 kohm rv, 1.3 ns). On the schematic with wire estimates the wake-up went from 20.6 to 12.3 ns at slow_cold (13.2 ns at 90 uA), and on the extracted core it is 13.3 ns, 14.3 ns at 90 uA and 12.5 ns at 110 uA. The final figures are in the README results table.

## S21 at slow_hot on three stages (rows s21 and s21_wires)

1. First cut: two units a side in stages 1 and 2, three in stage 3, one replica at 1.25 mA, which left the units at 1.17 mA at tt and 1.04 mA at slow_hot. With the two-stage networks scaled and searched on the schematic with estimated wire loads, S21 at slow_hot was 12.0 dB, 13.9 dB at best over the search, against 31 to 40 dB at fast_cold.
2. Replica raised to 1.45 mA, so the units run 1.31 mA at tt and 1.17 mA at slow_hot, and the coils drawn again from targets on stacked outlines (k 0.55 to 0.56 in the input balun and interstages, 0.45 to 0.47 in the output balun). On the extracted core the corner search gives 13.0 to 13.9 dB at slow_hot and 12.3 to 12.9 dB with the drawn wires, where the same chain searched for slow_hot alone reaches 15.7 dB. Holding 140 GHz inside the band at every corner therefore costs about 2.4 dB at slow_hot.
3. Port resonator at the output and the drawn CB-base wire at 4.8 um instead of 0.24 um. Taking the port resonator out of the final design lowers S21 at slow_hot by 0.70 dB extracted and 0.63 dB with the wires, and S22 at 140 GHz rises to -5.8 dB there (sparam and sparam_wires on a copy). The wide CB-base wire brings the loss of the drawn wires down to about 1.0 dB over three stages, against 1.8 dB over two stages before.

Analysis: the locked row holds with 1.24 dB in hand on the extracted core, and s21_wires with 0.27 dB (README results table). The own target of 13 dB with the drawn wires at slow_hot is missed by 0.73 dB. The stages run at 1.17 mA a unit there because the PMOS mirror's gain falls by 3.5 percent at slow_hot and the CB base currents leave the vcas feeds, the band shaping for the corners costs 2.4 dB, and the smaller interstage primaries that hold the stage-2 balance cost about 1 dB (see the next entry). More current at slow_hot would cost power at every corner, where the own power row at tt has 0.17 mW left. It stays on the pending list as s21_wires_margin.

## Stage-2 balance with two units a side (rows gain_imbalance and phase_imbalance)

Over 20 seeds at slow_cold the first tuned chain gave 0.42 dB and 6.45 degrees at the stage-2 collectors, so the locked phase row failed (imbalance bench, extracted core).

1. Three units a side in stage 2, schematic with wire estimates: the spread did not change (gain sigma 0.224 and 0.226 dB, phase sigma 1.92 and 1.91 degrees), so the stage-2 units themselves do not set it. Four units a side in stage 1 took the gain sigma to 0.127 dB. Most of the imbalance at the stage-2 collectors comes from stage 1, as common mode carried through interstage 1.
2. The half-to-half coupling of interstage 2's primary raised from 0.32 to 0.6 as a diagnostic: the gain sigma fell from 0.224 to 0.100 dB and the phase sigma from 1.92 to 0.84 degrees. The damping resistor at the vcc tap and the interwinding capacitance of interstage 1 made no difference. The common-mode inductance of the primary's halves is what turns common-mode current into common-mode voltage at the stage-2 collectors.
3. Interstage 2's primary taken from 110 to 61 pH, with a capacitor across the stage-2 collectors to tune it, and the chain searched again. Over 20 seeds at every corner the stage-2 collectors then stay within 0.23 to 0.33 dB and 2.4 to 3.3 degrees, at a cost of about 0.5 dB of S21 at slow_hot against the search with the larger primary. Kept.
4. With the coils drawn again from targets the interstage couplings changed (interstage 1's kr from 0.62 to 0.52 and khp from 0.31 to 0.27), and the stage-2 collectors went back to 0.85 dB and 7.2 degrees over 20 seeds at slow_cold. Interstage 1's primary was then taken from 98 to 60 pH as well, with 5.8 fF across the stage-1 collectors, which lowers the common-mode voltage that stage 1's mismatch makes at its collectors, and the chain was searched with the 20-seed imbalance at slow_cold in the objective. Over 20 seeds at every corner the stage-2 collectors stay within 0.351 dB and 4.58 degrees, and S21 at slow_hot is 13.24 dB against about 14.3 dB with the larger primary. Kept. The 100-seed runs are in the README results and the design review (R23).

## Stage-3 balance at the output balun (own rows gain3_imbalance and the stage-3 systematic rows)

With the 1 fF trim on c3p that the two-stage output balun carried, the stage-3 collectors differ by about 0.5 dB and 1.8 degrees without mismatch and by up to 0.8 dB over 20 seeds at slow_cold.

1. Trim moved to c3n or removed: without the trim the gain part is 0.05 to 0.15 dB and the phase 2.5 to 2.7 degrees at tt, slow_cold and fast_cold; on c3n 0.6 dB and 3.4 degrees.
2. Trims that even out the interwinding capacitance to the single-ended secondary's hot end (about 1 fF from c3p to the secondary and from c3n to gnd): the phase grows to 3.4 to 3.5 degrees.
3. A scan of ideal capacitors from each collector to gnd and to the secondary's hot end: each femtofarad moves the gain by about 0.4 dB and the phase by less than 0.4 degrees, in the same direction for both, so no capacitor trim brings both within 0.1 dB and 1 degree.

Analysis: without mismatch the stage-2 collectors and the stage-3 bases are within 0.02 and 0.13 degrees (imbalance deck with the nodes printed, tt), so the output balun itself puts about 2.5 degrees into the stage-3 collectors. The remedies the plan names (a grounded shield under the secondary's hot end, the secondary fed at the mirror axis, four units in stage 3) change the coil's geometry or the power: a shield needs a metal between TopMetal1 and TopMetal2, which the stack does not have, and four units a side in stage 3 cost 2.6 mA. The trim is removed. On the final design the stage-3 collectors differ by 0.29 to 0.35 dB and 2.38 to 2.73 degrees without mismatch and by up to 1.17 dB over 20 seeds (`signoff run signoff/dband_amp.toml`), and the three stage-3 rows stay on the pending list.

## Output match over the channel (own rows s22_band and s22_band_wires)

1. The two-stage output balun scaled and searched with the rest of the chain: S22 over 135 to 145 GHz reaches -5.5 dB at fast_cold while every other corner holds -8 dB.
2. Port resonator (a TopMetal2 lead of 17 to 34 pH to the pad with about 19 to 21 fF at the pad) searched with the chain: -4.1 to -6.3 dB at fast_cold, -8.2 dB or better at the slow corners, and S22 at 140 GHz itself -9.4 dB or better at every corner. The final design gives -4.08 dB at fast_cold and -5.44 dB at fast_hot (`signoff run signoff/dband_amp.toml`).
3. The same search weighting the channel as heavily as S21 at slow_hot: -6.3 dB at fast_cold while S21 at slow_hot fell below 10 dB. Rejected.

Analysis: the collector capacitance of stage 3 moves by about 13 percent between the slow and fast HBT cards, so the output resonances move by 6 percent, 8 GHz, and a match over 10 GHz then needs a third resonance or a lower output Q, which costs gain where slow_hot is short. The row stays on the pending list with its best figure.

# The whole amplifier drawn

## Two-turn windings with no room for a crossover

The primaries of 7 to 10 um in outlines of 35 to 45 um left an inner turn with its centre line 5 to 8 um from the axis, too short to carry the crossover of the two halves. The crossover is now drawn (one half on a Metal5 underpass, the other stepping between the turns on TopMetal1), the least outline of a two-turn winding is 4 widths plus 3 spaces, and the search found primaries of 5 to 8 um set inside the single turn.

## Interstage secondaries facing the next stage

With the secondaries' ends at the next stage's bases, as the floor plan puts them, the first drawn geometry lowered the band by 8 GHz (peak at 130 GHz at tt, bandwidth 0), since the winding capacitance now joins points of opposite potential. The new geometry and the capacitor search (`budget/tune.py`) put the band back, 126.7 to 143.8 GHz at slow_hot and 131.1 to 149.5 GHz at fast_hot.

## Coupling from bare segment sums

The first coupling cards coupled every half and lead of one coil to every half and lead of another. The fast_cold mu fell to -0.17 at 231 GHz with the coupling as drawn, the stage-2 collectors went to 0.72 dB and 4.3 degrees without mismatch, and with the 52 um port lead alone coupled to the input balun mu fell to 0.47. The cause was the 1/d field of open segments whose return current the model did not carry. The port lead now runs between two ground lines (82 um for the same 33 pH), and coils couple through their closed loops, each loop's mutual inductance spread over its elements. Mirroring a coil was first taken for a change of winding sense; with symmetric windings it only moves the crossover.

## Tap leads of the supply bypass

The first drawing put the vcc bypass 16 to 21 um from the primaries' taps, which are on the inner turn. With those leads (7 to 11 pH) the stage-3 collectors reached 1.08 dB and 11.2 degrees without mismatch. The first bypass piece now sits in the outer turn's port gap right under the tap (0.9 to 1.6 pH).

## Stage-2 balance at three sigma (own rows gain_imbalance_3sigma and phase_imbalance_3sigma)

All runs on seed draw 2 or 3, never on the seeds that the rows judge.

1. Drawn primaries with a half-to-half coupling of 0.26 to 0.27 and the capacitors searched again: mean plus three sigma 0.61, 0.68 and 0.79 dB and 4.48, 6.09 and 5.11 degrees at slow_cold, fast_cold and fast_hot (imbalance bench, 100 samples, seed 2).
2. Half-to-half coupling raised to 0.30 on the previous design, as a diagnostic: phase still 5.1 to 5.5 degrees at the fast corners (seed 3).
3. Common-mode degeneration: each stage's CE emitters joined on a pin e1 to e3 and taken to gnd through a TopMetal2 return line, studied on the extracted netlist. At 42 pH 0.47 to 0.50 dB and 1.1 to 1.4 degrees, at 65 pH 0.42 to 0.46 dB, at 97 pH with the loop moved away from the coils 0.44 to 0.51 dB and 1.2 to 1.7 degrees (seed 2), with S21 at slow_hot 13.6 dB. A line on one side of the column first raised the stage-2 imbalance without mismatch from 0.036 to 0.103 dB through its coupling to the coils. The core with the emitters on their own pins was drawn (DRC clean, LVS matched, core configuration SIGNOFF PASS) on a copy, but not taken into the amplifier in time.

The rows stay on the pending list with these figures.

## S21 with slow transistors on fast passives at 85 C (row s21)

The crossing corners of `make crossings` put slow transistors on fast passives at 27 C only. At slow MOS, wcs HBT, bcs resistors and capacitors, 1.8 V and 85 C, S21 at 140 GHz is 11.05, 12.34 and 13.32 dB at 90, 100 and 110 uA into iref, and 10.87 dB at 90 uA with the coupling doubled (`signoff sim` of the sparam bench at that corner, extracted core, coupling as drawn). The peak stays at 139 GHz and the band is 128.7 to 148.2 GHz at 100 uA. Against slow_hot at 100 uA (README results) the fast passives take about 1.4 dB at 140 GHz. The cause was not analysed further and nothing was mended; the crossing is on the pending list (crossings).

## Wake-up at the first EN edge after the reference is applied

The wakeup bench starts with the reference current already flowing, so it never charged the iref line from zero. `signoff sim` of a copy of that bench at tt, with vcc and a 100 uA reference both ramped from zero in 1 ns and EN raised 20 ns after the ramp, gives the iref pin within 2 percent of its 0.517 V 79 ns after the ramp starts, and the p-side collector current of each stage within 2 percent 79 ns after the EN edge (extracted core, 10 pF on iref). The 10 pF is charged by the reference current alone. Fix: the datasheet's Power-down section states that the 20 ns wake-up holds from power-down with the reference already flowing, and that the first EN edge waits until the iref pin has settled.
