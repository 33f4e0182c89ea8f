# Verilog-A model of the pixel

veriloga/rl_pixel.va is a behavioural rl_pixel for system simulations of the sensor. It has the pixel's ports (VDD, VSS, PD, SEL, COL) in the order of xschem/rl_pixel.sym, so a bench can put it where the transistor-level pixel was. `bin/rainlight views design/pixel.sizing` writes it from the sizing record and the predictor, OpenVAF compiles it into build/veriloga/rl_pixel.osdi, and ngspice loads it with `pre_osdi`. `make veriloga` refreshes the committed copy, and signoff holds it equal to a fresh write under build/views.

## The law

The photocurrent enters at PD as in the benches, from a current source between PD and VSS. The model's load carries it together with the pixel's dark current idark, with an exponential law of one thermal voltage per e-fold, so PD sits one load VGS below the supply and has the conductance (iph + idark) / UT. With PD's capacitance C_PD on the node, a light step settles with the time constant C_PD UT / (iph + idark), as the pixel's PD does.

The output follows u = log10((iph + idark) / 1 nA), read back from PD:

    vout = V0 + k_vdd (VDD - 1.2 V) - S u + c2 u^2 + c3 u^3 + c4 u^4 + mismatch * sigma

S is the slope at 1 nA as the benches print it (the output falls with light, so it enters with a minus sign). The plan's law stops at the linear term. We added the three higher terms because the pixel's local slope moves by up to 10 % over the range (row 2), and a straight log law would leave the output up to about 5 mV off at the ends. The model drives COL with the column current it was fitted at (the record's, 1300 nA) plus the follower's output conductance times (vout - V(COL)), so with the column source of rl_colbias on COL it settles at vout. SEL switches that current on around VDD / 2.

Each figure (V0, S, c2 to c4, the logarithm of idark, M1's VGS at 1 nA, k_vdd, C_PD, the output conductance and sigma) is fitted for each of the five processes at -20 C, 27 C and 85 C, and the model runs a quadratic through the three temperatures, selected by the model parameter `corner` (0 tt, 1 ss, 2 ff, 3 sf, 4 fs). The fit is a least-squares polynomial of degree 4 in u over the predictor's output from 28 pA to 1.6 uA, an eighth of a decade a point, at the corners' 1.2 V. k_vdd is the output's change at 1 nA between 1.2 V and the 1.08 V of row 4, C_PD is the settling estimate's PD capacitance at 10 nA, and sigma is the predictor's offset sigma at 1 nA. The instance parameter `mismatch` is the instance's offset in standard deviations, drawn by the bench.

## Against the transistor-level pixel

`make check-model` compiles the model and runs it beside check-prediction's pixel deck (every device with the junctions that the layout draws, and its own column source and reference) at tt 27 C, ss -20 C and ff 85 C. Both decks take op points on the dc bench's grid of 50 pA x 10^(k/4), k = 0 to 16, and the model deck has the same column source. The bounds are the project's own: the output within 2 mV at every point, every quarter-decade secant within 2 %, the settling of the 1 nA to 10 nA step within 25 % of the pixel-level step deck of doc/prediction.md (the step bench's stimulus and 2 mV band on one pixel), and the offset sigma of 200 model pixels within 10 % of the predictor's. The table is the `make check-model` run of 2026-12-24 at 23:51, for the shipped record of the second sizing (doc/sizing.md, Row isolation), on the tables of that build.

| Condition | Output, worst (mV) | at | Local slope, worst (%) | at | Verdict |
|---|---|---|---|---|---|
| tt 27 C | +0.349 | k = 10 | +0.432 | k = 13 to 14 | hold |
| ss -20 C | +0.431 | k = 0 | +0.746 | k = 0 to 1 | hold |
| ff 85 C | +0.615 | k = 9 | +0.312 | k = 13 to 14 | hold |

| Figure at tt 27 C | Model | Transistor level | Difference | Verdict |
|---|---|---|---|---|
| Settling, 1 nA to 10 nA (us) | 0.2152 | 0.2120 (pixel step deck) | +1.5 % | hold |
| Offset sigma at 1 nA, 200 pixels (mV) | 4.0816 | 4.1733 (predictor) | -2.2 % | hold |

The offsets come from a fixed seed (7100), so the sigma of 200 draws is the same on every run, and it lies 2.2 % under the predictor's, within the 5 % that 200 samples scatter by. On the extracted tile the step bench reads 0.293 us at its slowest corner (signoff run of 2026-12-24 at 23:54). The tile's column wiring is in neither pixel-level deck.

The planted fault slope_temperature writes the model with its slope held at the 27 C value at every temperature. Applied to a copy of the project with the shipped record (2026-12-24 23:52), check-model misses at ss -20 C (output -21.4 mV, slope +17.6 %) and at ff 85 C (output +23.9 mV, slope -14.0 %), and signoff's faults check requires the line `MISS ff_85 slope`.

## Limits of the model

The model is fitted at 1.2 V and shifts only its level with the supply, so the slope and its deviation at 1.08 V are those of 1.2 V. Between the three temperatures the figures are interpolated, and only the tabulated temperatures are checked. The column current is fixed at the record's value. The row switch is a smooth on-off of the output current, with no charge injection and no leakage from an unselected pixel, and the model has no noise.
