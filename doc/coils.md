# Coils

Both windings of each of the four transformers share one outline, one winding on TopMetal2 stacked over the other on TopMetal1, and the tuning capacitors take up the ratio. The input balun is two single turns 9.5 um wide on the whole of its 40 um place, which reach a coupling of 0.56. The two interstages and the output balun are a symmetric two-turn winding on TopMetal1 with a single 12 um turn on TopMetal2 1 to 2.5 um inside its outline, at couplings of 0.55, 0.56 and 0.45. A two-turn winding has its crossover at the top, where one link drops to a Metal5 underpass, and its centre tap at the bottom of the inner turn.

| Coil | Primary | Secondary |
|---|---|---|
| balun_in | rfin to gnd, single turn | b1p, b1n, tap vb1 |
| interstage1 | c1p, c1n, tap vcc, two turns | b2p, b2n, tap vb2 |
| interstage2 | c2p, c2n, tap vcc, two turns | b3p, b3n, tap vb3 |
| balun_out | c3p, c3n, tap vcc, two turns | rfout to gnd, single turn |

Each end lead runs from its pin on the core to the outline of the coil's place, 10 um for every coil in the floor plan of `layout/floorplan.py`, which the script reads along with the place sides (40, 50, 50 and 45 um), and then on to the winding, because each coil sits centred in its place and an inset winding lies further in. Each tap bypass capacitor sits at its tap, so only 3 um of tap lead carries RF, and the line from there to the core pin carries DC and the bias feed. The balanced windings leave on the side facing the core. The single-ended winding of each balun (rfin, rfout) is turned to face its RF pad instead, so both ends of the balanced winding lie under its middle.

## Choosing the geometry

The script starts from a table of target inductances at 140 GHz, a primary and a secondary for each coil, and searches for the geometry that gives them in the coil's place. It varies the outline side in 0.1 um steps up to the place side, the width of each winding in 0.5 um steps from 2 to 12 um, and the inset of a single turn inside the other winding in 0.5 um steps, never past that winding's inner edge. The turn counts stay fixed. Among the geometries within 1.5 percent of both targets it takes the one with the highest k, so the chosen coil often sits near the edge of that tolerance (interstage 1 is 1.1 and 1.4 percent high). The widths stop at 12 um because k keeps rising with the width of the single turn, while at 140 GHz its current crowds to the inner edge, which the segment sums leave out.

When no geometry in the place meets both targets, the script prints the nearest one all the same, gives the least outline side that would meet both (searched up to twice the place side), and exits with an error. After a retune the targets are edited, the script is run again (about 20 s), and the parameter lines it prints are copied onto the four `xt` lines.

The table below was printed by `python3 budget/coils.py` for the targets in the table at its top.

| Coil | Winding | Target (pH) | L (pH) | Turns | Metal | Width, space (um) | Outer side (um) | Mohan L (pH) | R_dc (ohm) | kh | End lead (pH), pair k | Tap lead (pH) | k | kr | C_ps (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| balun_in | primary (no tap) | 45.2 | 45.7 | 1 | TopMetal2 | 7.5 | 39.40 | 56.6 | 0.181 | -0.044 | 3.68, 0.340 | 0.48 | 0.552 | -9.896 | 15.9 |
|  | secondary | 46.8 | 47.3 | 1 | TopMetal1 | 8 | 39.90 | 55.1 | 0.278 | -0.043 | 3.71, 0.315 | 0.55 |  | |  |
| interstage1 | primary | 59.9 | 59.9 | 2 | TopMetal1 | 10, 2 | 45.20 | 79.1 | 0.557 | 0.154 | 5.04, 0.149 | 0.55 | 0.524 | 0.250 | 20.6 |
|  | secondary | 40.4 | 40.9 | 1 | TopMetal2 | 12 | 45.20 | 48.4 | 0.118 | -0.058 | 4.68, 0.359 | 0.48 |  | |  |
| interstage2 | primary | 66.7 | 67.6 | 2 | TopMetal1 | 9, 2 | 43.90 | 87.5 | 0.612 | 0.195 | 5.43, 0.153 | 0.55 | 0.526 | 0.344 | 19.9 |
|  | secondary | 36.2 | 36.4 | 1 | TopMetal2 | 12 | 42.90 | 43.5 | 0.110 | -0.064 | 5.61, 0.374 | 0.48 |  | |  |
| balun_out | primary | 84.8 | 85.1 | 2 | TopMetal1 | 5, 2 | 34.90 | 109.9 | 1.014 | 0.313 | 6.64, 0.164 | 0.55 | 0.469 | 1.288 | 14.3 |
|  | secondary (no tap) | 18.5 | 18.7 | 1 | TopMetal2 | 12 | 32.90 | 23.8 | 0.073 | -0.105 | 7.40, 0.399 | 0.48 |  | |  |

## How the values are found

Inductance, k and the half-to-half coupling kh are partial inductances of straight segments, summed with Grover's bar and parallel-filament formulas for a uniform current (Greenhouse's method), for the outline given. kr is the coupling between halves on opposite sides over that between halves on the same side. The current-sheet expression of Mohan et al. ("Simple accurate expressions for planar spiral inductances", IEEE JSSC, 1999) is given at the same size for comparison. It reads 20 to 31 percent high here, because it takes the winding as a thin sheet without a port gap, and the 2 to 3 um metal and the 4 to 16 um gaps are not small against these coils. A single turn has a small negative kh, since its two halves face each other across the loop with opposite currents. The two-turn windings come out at 0.30 to 0.32.

R_dc is the sheet resistance times length over width, plus a Metal5 underpass with a TopVia1 array at each end on the two-turn windings. The interwinding capacitance comes from a 2-D finite-difference field solve of one side of the coil in cross-section, times the length of each ring. It is lumped onto the ends and taps with weights linear along each winding (cee, cex, cet, cte and ctt on the `xt` lines), so most of it lands between the taps and between an end and the other winding's tap. The leads are straight bars, with the coupling of the two leads of a pair.

The process figures are from the SG13G2 Process Specification, rev. 1.2: sheet resistance in section 2.13 (TopMetal2 11, TopMetal1 18, Metal5 88 mohm/sq), TopVia1 resistance in section 2.14 (2.2 ohm), and thickness in section 2.16 and Fig. 1.1.1 (TopMetal2 3.0 um, TopMetal1 2.0 um, 2.8 um of oxide between them at a relative permittivity of 4.1, then 1.5 um of oxide and 0.4 um of nitride at 6.6). Widths, spaces and via sizes follow the SG13G2 Layout Rules, rev. 0.4, sections 5.21 to 5.25. The TopMetal2 to TopMetal1 area capacitance in section 2.17 (13 aF/um2) matches the parallel-plate part of the field solve.

## Model

`circuits/dband_xfmr.spice` keeps each winding as two coupled halves, so the taps carry the common mode. Each half has R_dc/2 in series with two R||L sections with corners at 70 and 280 GHz, sized so that Q is 16 at 140 GHz exactly. Q rises with frequency. A check deck of each coil alone, run once on the first set of targets and not kept, gave Q of 0.45 to 1.8 at 1 GHz, 16.0 at 140 GHz and 20 to 22 at 300 GHz, with the inductance at DC 7 to 9 percent above its 140 GHz value. The coupled inductors are trimmed by what the sections still hold at 140 GHz, so lp, ls and k are exact there. Each terminal keeps 3 fF to the shield wall.

The model leaves out three things of the drawn coil. The underpass (0.29 to 0.39 ohm) sits in one half of the two-turn winding, where the model splits it evenly. The couplings are DC values, while at 140 GHz the current crowds to the inner edge of the 12 um single turn. The end leads are taken to the outline of the place, so a coil smaller than its place, or a turn set inside the outline, has longer leads than the model (interstage 1 is 41.7 um across in its 50 um place).
