# Pixel prediction

The pixel predictor in lib/rainlight/predict.tcl works out a selected pixel's operating point, its output slope against the photocurrent and its output offset sigma from the characterisation tables and the sizing record. `bin/rainlight predict-pixel design/pixel.sizing CORNER TEMP [VDD]` prints them, and `make check-prediction` compares them with direct ngspice runs.

## Operating point

Each node is found by bisection between the ends of the tables' axes, from PD down to COL:

| Node | Device | Equation |
|---|---|---|
| PD | M1, gate and drain at VDD | VGS of M1 at Iph + Idark(PD), VDS = VGS = VDD - PD and VSB = PD, equals VDD - PD |
| FS | M2, drain at VDD | VGS of M2 at the column current, VDS = VDD - FS and VSB = FS, equals PD - FS |
| COL | M3, gate at VDD | VGS of M3 at the column current, VDS = FS - COL and VSB = COL, equals VDD - COL |

M4 and its reference carry the column current, M4 with VDS = COL. Idark and its conductance gj come from the junction table for D1 (its area and perimeter) and for M1's inner source stripe (0.28 um times the finger width, with only its two ends as perimeter, because its long edges lie under the gates). For M1 at W 12 at sf, 85 C and 0.95 V that gives 0.93 pA for the stripe, where the lvt card's own source junction leaks 1.55 pA. The full extracted perimeter (12.56 um) would give 5.75 pA. M3 sits at a few millivolts of VDS, in deep triode. There each VDS node of the native table is read at the current density scaled by that node's VDS, since the current is proportional to VDS.

## Slope and offset

The local output slope in V/dec is

    S = ln 10 x Iph / (gms1 + gj) x A,    A = gm2 / (gm2 + gmb2 + gds2 + gds4)

with gms1 = gm1 + gmb1 + gds1 of M1 at Iph + Idark. Only Iph of M1's current moves with the light, which is why the numerator holds Iph and the dark current only enters through M1's bias and gj. The follower's body effect enters through gmb2. The secants of the dc bench's grid (50 pA x 10^(k/4)) are integrated from S at every grid point and half point by Simpson's rule, and slope_mid and slope_dev follow as the bench takes them.

The offset sigma adds in quadrature each device's threshold spread from the mismatch tables, times its sensitivity at the operating point:

| Device | Sensitivity of COL |
|---|---|
| M1 | gm1 / (gms1 + gj) x A |
| M2 | A |
| M3 | gm3 / gds3 |
| M4 and its reference | gm4 / (gms2 + gds4), each |

Divided by S it gives the offset in decades. At tt, 27 C and 1 nA (`bin/rainlight predict-pixel design/pixel.sizing tt 27`) the parts are 1.98 mV from M1, 3.56 mV from M2, 0.11 mV from M3 and 0.28 mV each from M4 and the reference, 4.09 mV in all.

## Hand calculation of the follower's gain

A one-off op of check-prediction's pixel deck at tt, 27 C, 1.2 V and 1 nA (build/runs/probe/gain) gave for M2 gm 27.03 uS, gmb 3.84 uS and gds 1.59 uS, and gds 0.042 uS for M4. By hand

    A = 27.03 / (27.03 + 3.84 + 1.59 + 0.04) = 0.8315

The predictor gives 0.8315 at the same point. The same run moved COL by 6.825 mV for 8.275 mV at PD between 10^(-1/8) nA and 10^(1/8) nA, a ratio of 0.825. The 0.8 % between the two is the triode resistance of M3 and the curvature over the step. Without gmb the gain would read 0.995, which is the planted fault slope_factor.

## Against simulation

The direct dc sweeps are op points of one pixel with its own column source and reference, written by check-prediction from the record with M1 as two fingers and the diffusions that Magic extracts. The sigma comes from the tool's own Monte Carlo of 200 pixels in one netlist (lib/rainlight/montecarlo.tcl), each with its own column source and reference, at tt, 27 C with seed 7000. The kit draws every instance's mismatch independently, so one op gives 200 samples. Figures from `make check-prediction` on 2026-12-24:

| Row | Figure | Predicted | Simulated | Error | Bound |
|---|---|---|---|---|---|
| tt_27 | slope_mid | 55.60 mV/dec | 55.30 mV/dec | +0.5 % | 10 % |
| ss_m20 | slope_mid | 47.47 mV/dec | 47.30 mV/dec | +0.4 % | 10 % |
| ff_85 | slope_mid | 65.25 mV/dec | 64.73 mV/dec | +0.8 % | 10 % |
| ff_85 | slope_dev | 8.92 % | 9.73 % | -0.81 points | 2 points |
| sf_85 | slope_dev | 9.21 % | 10.47 % | -1.26 points | 2 points |
| ff_85, 1.08 V | slope_dev | 9.19 % | 10.47 % | -1.27 points | 2 points |
| sf_85, 1.08 V | slope_dev | 10.30 % | 11.62 % | -1.32 points | 2 points |
| tt_27, 100 pA | sigma | 4.090 mV | 4.210 mV | -2.9 % | 25 % |
| tt_27, 1 nA | sigma | 4.094 mV | 4.219 mV | -3.0 % | 25 % |
| tt_27, 100 nA | sigma | 4.097 mV | 4.226 mV | -3.0 % | 25 % |
| tt_27, 100 pA | sigma in decades | 0.0751 | 0.0780 | -3.7 % | printed |
| tt_27, 1 nA | sigma in decades | 0.0745 | 0.0772 | -3.6 % | printed |
| tt_27, 100 nA | sigma in decades | 0.0703 | 0.0728 | -3.4 % | printed |

The predicted slope_dev is 0.8 to 1.3 points low at the hot corners. About half of that is the stripe's leakage, which the junction table gives 0.6 pA lower than the lvt card does. With the dark current left out the predictor reads 9.28 % at sf_85 and 1.08 V (one-off run with the junction terms set to zero), 2.34 points from the sweep, so the 2-point bound catches it. At the first tile's sizes the dark current weighed more (4.6 pA on PD with a follower headroom of about 2 UT), and the mend to M1 W 12 and 1.3 uA took much of its effect away.

The direct sweep agrees with the extracted tile. At sf_85 and 1.08 V it gives 11.62 %, where signoff's dc bench on the RC-extracted tile gives 11.65 %.

## Sigma against photocurrent

check-prediction asserts that the simulated sigma in mV falls from each photocurrent to the next. It stays flat in millivolts (4.210, 4.219 and 4.226 mV at 100 pA, 1 nA and 100 nA), because the kit models mismatch as a threshold shift alone, and in weak inversion a threshold step moves PD by the same VT/n at any current. check-prediction prints the row as a miss, and signoff/pending lists it as brief:sigma_falls with these figures. In decades the spread does fall (0.0780, 0.0772 and 0.0728), because the local slope rises toward the top end, and the predictor follows it (0.0751, 0.0745 and 0.0703).

## Tests

tests/pixel.test solves PD on made-up tables with an exact subthreshold law and compares it with a bisection on the law itself (0.8379 V, within 1 mV). It also checks the gain and slope formulas against hand values with and without gmb and the dark current, the Simpson secants, the worst-corner pick in both orders, the quadrature sum, a size off the tables and a garbled table. tests/check.test holds the pixel rows' bounds just inside and just past each limit, the secants of the direct sweep and the trend test, and tests/montecarlo.test the Monte Carlo's statistics and its raw-file reader.
