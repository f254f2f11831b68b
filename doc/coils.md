# Coils

Both windings of each transformer share one outline, one winding on TopMetal2 stacked over the other on TopMetal1, and the tuning capacitors take up the ratio. The input balun is two single turns 8 um wide, which reach a coupling of 0.51 on a 33.5 um outline. The interstage and the output balun are a symmetric two-turn winding on TopMetal1 with a single 10 um turn on TopMetal2 3 and 4 um inside its outline. A two-turn winding has its crossover at the top, where one link drops to a Metal5 underpass, and its centre tap at the bottom of the inner turn. The output balun keeps its 59 pH primary, and so its coupling of 0.39, because the primary's halves are the stage-2 collector common-mode load (doc/failures.md).

Each end lead runs from its pin on the core to the coil outline, 10 um in the floor plan of `layout/floorplan.py`, which the script reads. Each tap bypass capacitor sits at its tap, so only 3 um of tap lead carries RF, and the line from there to the core pin carries DC and the bias feed. The balanced windings leave on the side facing the core. The single-ended winding of each balun (rfin, rfout) is turned to face its RF pad instead, so both ends of the balanced winding lie under its middle.

The table below was printed by `python3 budget/coils.py`. The script starts from the outline, turns and widths of each coil in a small table at its top, so after a retune that table is edited, the script is run again and the parameters it prints are copied onto the three `xt` lines.

| Coil | Winding | L (pH) | Turns | Metal | Width, space (um) | Outer side (um) | Mohan L (pH) | R_dc (ohm) | kh | End lead (pH), pair k | Tap lead (pH) | k | kr | C_ps (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| balun_in | primary (no tap) | 31.8 | 1 | TopMetal2 | 8 | 33.50 | 39.8 | 0.135 | -0.059 | 3.40, 0.334 | 0.48 | 0.508 | -7.191 | 12.7 |
|  | secondary | 33.4 | 1 | TopMetal1 | 8 | 33.50 | 39.8 | 0.220 | -0.056 | 3.69, 0.314 | 0.55 |  | |  |
| interstage | primary | 83.0 | 2 | TopMetal1 | 6, 2 | 37.60 | 105.6 | 0.870 | 0.286 | 3.69, 0.134 | 0.55 | 0.507 | 0.626 | 15.4 |
|  | secondary | 27.0 | 1 | TopMetal2 | 10 | 34.60 | 33.8 | 0.104 | -0.073 | 3.40, 0.334 | 0.48 |  | |  |
| balun_out | primary | 58.9 | 2 | TopMetal1 | 5, 2 | 30.60 | 79.3 | 0.890 | 0.254 | 3.69, 0.134 | 0.55 | 0.393 | 1.425 | 10.4 |
|  | secondary (no tap) | 13.6 | 1 | TopMetal2 | 10 | 26.60 | 18.4 | 0.069 | -0.120 | 3.40, 0.334 | 0.48 |  | |  |

## How the values are found

Inductance, k and the half-to-half coupling kh are partial inductances of straight segments, summed with Grover's bar and parallel-filament formulas for a uniform current (Greenhouse's method), for the outline given. kr is the coupling between halves on opposite sides over that between halves on the same side. The current-sheet expression of Mohan et al. ("Simple accurate expressions for planar spiral inductances", IEEE JSSC, 1999) is given at the same size for comparison. It reads 25 to 35 percent high here, because it takes the winding as a thin sheet without a port gap, and the 2 to 3 um metal and the 4 to 16 um gaps are not small against these coils. A single turn has a small negative kh, since its two halves face each other across the loop with opposite currents. The two-turn windings come out at 0.25 to 0.35.

R_dc is the sheet resistance times length over width, plus a Metal5 underpass with a TopVia1 array at each end on the two-turn windings. The interwinding capacitance comes from a 2-D finite-difference field solve of one side of the coil in cross-section, times the length of each ring. It is lumped onto the ends and taps with weights linear along each winding (cee, cex, cet, cte and ctt on the `xt` lines), so most of it lands between the taps and between an end and the other winding's tap. The leads are straight bars, with the coupling of the two leads of a pair.

The process figures are from the SG13G2 Process Specification, rev. 1.2: sheet resistance in section 2.13 (TopMetal2 11, TopMetal1 18, Metal5 88 mohm/sq), TopVia1 resistance in section 2.14 (2.2 ohm), and thickness in section 2.16 and Fig. 1.1.1 (TopMetal2 3.0 um, TopMetal1 2.0 um, 2.8 um of oxide between them at a relative permittivity of 4.1, then 1.5 um of oxide and 0.4 um of nitride at 6.6). Widths, spaces and via sizes follow the SG13G2 Layout Rules, rev. 0.4, sections 5.21 to 5.25. The TopMetal2 to TopMetal1 area capacitance in section 2.17 (13 aF/um2) matches the parallel-plate part of the field solve.

## Model

`circuits/dband_xfmr.spice` keeps each winding as two coupled halves, so the taps carry the common mode. Each half has R_dc/2 in series with two R||L sections with corners at 70 and 280 GHz, sized so that Q is 16 at 140 GHz exactly. Q rises with frequency. A check deck of each coil alone, run once on the first set of targets and not kept, gave Q of 0.45 to 1.8 at 1 GHz, 16.0 at 140 GHz and 20 to 22 at 300 GHz, with the inductance at DC 7 to 9 percent above its 140 GHz value. The coupled inductors are trimmed by what the sections still hold at 140 GHz, so lp, ls and k are exact there. Each terminal keeps 3 fF to the shield wall.

The model leaves out two things of the drawn coil. The underpass (0.33 to 0.39 ohm) sits in one half of the two-turn winding, where the model splits it evenly, and the couplings are DC values, while at 140 GHz the current crowds to the inner edge of the 10 um single turn.
