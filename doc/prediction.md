# Pixel prediction

The pixel predictor in lib/rainlight/predict.tcl works out a selected pixel's operating point, its output slope against the photocurrent and its output offset sigma from the table store and the sizing record. `bin/rainlight predict-pixel design/pixel.sizing CORNER TEMP [VDD]` prints them, `make check-prediction` compares them with direct ngspice runs, and `make bench-predict` times them against the direct dc sweep.

## Operating point

Each node is found from PD down to COL, by a root search (Brent's method, to 0.1 uV) between the ends of the tables' axes:

| Node | Device | Equation |
|---|---|---|
| PD | M1, gate and drain at VDD | VGS of M1 at Iph + Idark(PD), VDS = VGS = VDD - PD and VSB = PD, equals VDD - PD |
| FS | M2, drain at VDD | VGS of M2 at the column current, VDS = VDD - FS and VSB = FS, equals PD - FS |
| COL | M3, gate at VDD | VGS of M3 at the column current, VDS = FS - COL and VSB = COL, equals VDD - COL |

M4 and its reference carry the column current, M4 with VDS = COL. M1 is read at the width of one finger. Idark and its conductance gj are the leakage of every junction on PD at the PD voltage. D1 comes from the diode table with its area and perimeter. M1's inner source stripe comes from the lvt card's own source junction, finger by finger with the as and ps that the layout geometry gives and Magic extracts (half the 0.28 um stripe times the finger width, and the finger width plus 0.28 um), less the gate edges that the card takes out of ps. For M1 at W 12 in two fingers that is 0.765 pA a finger at the dark end of sf_85, 1.08 V (PD at 0.98 V, one-off op of the pixel deck), where the diode table with the stripe's two ends as edge gave 0.47 pA a finger at 0.95 V. The hand-set record (tests/cases/size/hand_set.sizing) carries 4.04 pA of dark current at the dark end of sf_85, 1.08 V. M3 sits at a few millivolts of VDS, in deep triode, and there each VDS node of the native table is read at the current density scaled by that node's VDS, since the current is proportional to VDS.

## Slope and offset

The local output slope in V/dec is

    S = ln 10 x Iph / (gms1 + gj) x A,    A = k x gm2 / (gm2 + gmb2 + gds2 + k gds4),    k = gds3 / (gms3 + gds4)

with gms = gm + gmb + gds of each device and M1 taken at Iph + Idark. Only Iph of M1's current moves with the light, which is why the numerator holds Iph and the dark current only enters through M1's bias and gj. The follower's body effect enters through gmb2. k is the share of a step at FS that the selected switch passes on to COL. M3 carries a fixed current with its gate at the supply, so where COL falls its gate drive and body effect rise and its VDS shrinks. At 1.3 uA per column and 1.08 V its gate drive at the dark end is only 0.16 V, and k is 0.979 there against 0.992 at tt, 27 C and 1 nA, so leaving k out read slope_dev 0.8 points low at sf_85, 1.08 V. The secants of the dc bench's grid (50 pA x 10^(k/4)) are integrated from S at every grid point and half point by Simpson's rule, and slope_mid and slope_dev follow as the bench takes them.

The offset sigma adds in quadrature each device's threshold spread from the mismatch tables, times its sensitivity at the operating point:

| Device | Sensitivity of COL |
|---|---|
| M1 | gm1 / (gms1 + gj) x A |
| M2 | A |
| M3 | gm3 / gds3, its spread read from the triode column |
| M4 and its reference | gm4 / (gms2 + gds4), each |

Divided by S it gives the offset in decades. At tt, 27 C and 1 nA for the hand-set record (`bin/rainlight predict-pixel tests/cases/size/hand_set.sizing tt 27`) the parts are 1.94 mV from M1, 4.24 mV from M2, 0.17 mV from M3 and 0.32 mV each from M4 and the reference, 4.68 mV or 0.0858 decade in all, a signal-to-offset ratio of 11.7 (tables of 2026-12-24 18:14; the tables before them gave 4.19 mV, 0.0767 decade and 13.0, and the difference is the tables' draws, doc/characterisation.md, Mismatch). With the quarter-area load of the planted fault (M1 W 6, L 0.175) the predictor gives 5.66 mV, 0.0932 decade, a ratio of 10.7.

## Hand calculation of the follower's gain

A one-off op of check-prediction's pixel deck for the hand-set record at tt, 27 C, 1.2 V and 1 nA gave for M2 gm 27.03 uS, gmb 3.84 uS and gds 1.59 uS, for M3 gm 1.89 uS, gmb 0.24 uS and gds 268.07 uS, and gds 0.042 uS for M4. By hand

    k = 268.07 / (1.89 + 0.24 + 268.07 + 0.04) = 0.9920
    A = 0.9920 x 27.03 / (27.03 + 3.84 + 1.59 + 0.9920 x 0.04) = 0.8248

The predictor gives k 0.9920 and A 0.8248 at the same point. The same runs moved COL by 13.650 mV for 16.550 mV at PD between 10^(-1/8) nA and 10^(1/8) nA, a ratio of 0.8248, and FS by 13.761 mV, so COL over FS is 0.9919. Without gmb the gain would read 0.9931 x k, which is the planted fault slope_factor.

## Against simulation

The direct dc sweeps are op points of one pixel with its own column source and reference, written by check-prediction from a record, with M1 in its fingers and every device's junction areas and perimeters taken from the layout geometry (lib/rainlight/geometry.tcl), which are the ones Magic extracts. The junctions of M2, M3 and M4 joined the deck with the redraw of the tile and moved no figure of the table below by more than 0.01. The shipped record is checked at tt 27 C, ss -20 C and ff 85 C for slope_mid and at ff and sf, 85 C, at 1.2 V and 1.08 V for slope_dev. Three records of our own in tests/cases/records are checked for both at the four hot points: wide_d1 (M1 W 20 in two fingers, D1 a 3 um square), short_m1 (M1 W 8, L 0.25 at 400 nA) and small_m2 (M2 W 1, L 0.7 at 300 nA). The sigma comes from the tool's own Monte Carlo of 200 pixels in one netlist (lib/rainlight/montecarlo.tcl), each with its own column source and reference, at tt, 27 C with seed 7000. The kit draws every instance's mismatch independently, so one op gives 200 samples. Bounds are 10 % on slope_mid, 0.5 points on slope_dev and 25 % on sigma. The table below is from `bin/rainlight check-prediction -j 8` on 2026-12-24 18:20, on the tables of doc/characterisation.md (Runs) (run folders build/runs/check/pixel), when the shipped record was still the hand-set one (tests/cases/size/hand_set.sizing):

| Record | Point | slope_mid predicted / simulated (mV/dec) | Error | slope_dev predicted / simulated (%) | Error |
|---|---|---|---|---|---|
| hand-set | tt_27 | 55.30 / 55.30 | -0.0 % | | |
| hand-set | ss_m20 | 47.31 / 47.30 | +0.0 % | | |
| hand-set | ff_85 | 64.72 / 64.73 | -0.0 % | 9.78 / 9.73 | +0.05 pt |
| hand-set | sf_85 | | | 10.50 / 10.47 | +0.03 pt |
| hand-set | ff_85, 1.08 V | | | 10.53 / 10.47 | +0.07 pt |
| hand-set | sf_85, 1.08 V | | | 11.69 / 11.62 | +0.07 pt |
| wide_d1 | ff_85 | 64.19 / 64.21 | -0.0 % | 18.24 / 18.20 | +0.04 pt |
| wide_d1 | sf_85 | 63.89 / 63.91 | -0.0 % | 19.20 / 19.14 | +0.06 pt |
| wide_d1 | ff_85, 1.08 V | 63.72 / 63.75 | -0.0 % | 19.25 / 19.19 | +0.06 pt |
| wide_d1 | sf_85, 1.08 V | 63.41 / 63.45 | -0.1 % | 20.93 / 20.79 | +0.14 pt |
| short_m1 | ff_85 | 66.78 / 66.76 | +0.0 % | 8.73 / 8.72 | +0.01 pt |
| short_m1 | sf_85 | 66.67 / 66.65 | +0.0 % | 9.38 / 9.32 | +0.06 pt |
| short_m1 | ff_85, 1.08 V | 66.23 / 66.22 | +0.0 % | 9.27 / 9.25 | +0.02 pt |
| short_m1 | sf_85, 1.08 V | 66.09 / 66.08 | +0.0 % | 10.55 / 10.47 | +0.08 pt |
| small_m2 | ff_85 | 63.66 / 63.65 | +0.0 % | 10.00 / 9.94 | +0.06 pt |
| small_m2 | sf_85 | 63.37 / 63.36 | +0.0 % | 10.77 / 10.73 | +0.04 pt |
| small_m2 | ff_85, 1.08 V | 63.16 / 63.16 | +0.0 % | 10.73 / 10.68 | +0.06 pt |
| small_m2 | sf_85, 1.08 V | 62.87 / 62.86 | +0.0 % | 12.17 / 11.98 | +0.19 pt |

| Point | Figure | Predicted | Simulated | Error |
|---|---|---|---|---|
| tt_27, 100 pA | sigma | 4.668 mV | 4.210 mV | +10.9 % |
| tt_27, 1 nA | sigma | 4.684 mV | 4.219 mV | +11.0 % |
| tt_27, 100 nA | sigma | 4.699 mV | 4.226 mV | +11.2 % |
| tt_27, 100 pA | sigma in decades | 0.0865 | 0.0780 | +10.9 % |
| tt_27, 1 nA | sigma in decades | 0.0858 | 0.0772 | +11.0 % |
| tt_27, 100 nA | sigma in decades | 0.0809 | 0.0728 | +11.2 % |

The largest errors are +0.19 points on slope_dev (small_m2 at sf_85, 1.08 V), -0.1 % on slope_mid and +11.2 % on sigma. On the tables before doc/characterisation.md (Runs) they were +0.10 points, -0.1 % and -0.8 %. The slope_dev rows moved with the native device's thinned VDS axis, by at most 0.09 points, a fifth of the bound. The sigma rows moved by 12 points, more than the third of the 25 % bound that the change was meant to keep: the table sizes were drawn again, and the predicted sigma alone spreads by 5.8 % (one standard deviation) over five seed bases of the same tables, from -3.3 % to +11.0 % against the Monte Carlo (study/mismatch_seeds.sh). No change of the draws can promise less than that. Halving that spread would take four times as many instances a size, since it falls with the square root of their count, about 3000 s more of runs, where the whole change saved about 7600 s. Before this version the stripe's leakage came from the diode table and k was left out, and the hand-set record read slope_dev 1.32 points low at sf_85, 1.08 V (10.30 % against 11.62 %). The stripe from the lvt card took that to -0.80 points and k to +0.07. wide_d1 breaks row 2 at every hot point (18 to 21 %), which both ways agree on; it is there to load PD with four times the dark current. With the dark current set to zero the predictor reads 9.73 % for the hand-set record at sf_85, 1.08 V (a one-off run), 1.89 points under the sweep, so the 0.5-point bound cannot pass a predictor that drops it.

The first sized record of doc/sizing.md (M1 W 10.5 L 0.25, M2 W 6, M4 W 2 L 4, 1400 nA), checked by `make check-prediction` on 2026-12-24 20:58 on fresh tables, gives:

| Point | Figure | Predicted | Simulated | Error |
|---|---|---|---|---|
| tt_27 | slope_mid | 56.61 mV/dec | 56.60 mV/dec | +0.0 % |
| ss_m20 | slope_mid | 48.29 mV/dec | 48.28 mV/dec | +0.0 % |
| ff_85 | slope_mid | 66.19 mV/dec | 66.19 mV/dec | -0.0 % |
| ff_85 | slope_dev | 9.47 % | 9.48 % | -0.00 pt |
| sf_85 | slope_dev | 10.14 % | 10.15 % | -0.01 pt |
| ff_85, 1.08 V | slope_dev | 10.13 % | 10.10 % | +0.03 pt |
| sf_85, 1.08 V | slope_dev | 11.23 % | 11.18 % | +0.05 pt |
| tt_27, 100 pA | sigma | 4.107 mV | 4.125 mV | -0.4 % |
| tt_27, 1 nA | sigma | 4.121 mV | 4.129 mV | -0.2 % |
| tt_27, 100 nA | sigma | 4.133 mV | 4.128 mV | +0.1 % |

The other records' rows did not change. The sigma error of +11.2 % on the hand-set record and -0.2 % on the sized one, on the same tables and seed, shows the spread of the table draws described above.

The direct sweep agrees with the extracted tile. At sf_85 and 1.08 V it gives 11.62 %, where signoff's dc bench on the RC-extracted tile gave 11.65 % in the last landed run.

## Speed

`make bench-predict` predicts slope_mid and slope_dev of the shipped record at the 15 corners and at ss -20 C, ff and sf 85 C at 1.08 V from a cold start on the store, then runs the direct dc sweep of the same record at the same 18 points, one ngspice run after another on one core, and prints both times and their ratio. The predictor reads about 130 nodes a corner from the store. Each op point costs about 7 root evaluations for PD, 9 for FS and 11 for M3's VDS.

| Version | Predictor | ngspice | Ratio | Run |
|---|---|---|---|---|
| CSV tables read whole, bisection to 2^-32 | 257.71 s | 79.06 s | 0.31 | the same timing as a one-off script on the code before the store (commit 5938619 and its own tables), 2026-12-24 |
| SQLite store read by node, Brent's method | 3.16 s | 83.10 s | 26.3 | `make bench-predict`, 2026-12-24, run right after the one above |

The old predictor read each corner's CSV tables whole, about 13 s a corner for the native table alone, and took 32 bisection steps for every node of every op point.

## Sigma against photocurrent

check-prediction asserts that the simulated sigma in mV falls from each photocurrent to the next. It stays flat in millivolts (4.125, 4.129 and 4.128 mV at 100 pA, 1 nA and 100 nA for the sized record), because the kit models mismatch as a threshold shift alone, and in weak inversion a threshold step moves PD by the same VT/n at any current. check-prediction prints the row as a miss, and signoff/pending lists it as brief:sigma_falls with these figures. In decades the spread does fall (0.0744, 0.0737 and 0.0700), because the local slope rises toward the top end, and the predictor follows it (0.0741, 0.0736 and 0.0701).

## Tests

tests/pixel.test solves PD on made-up tables with an exact subthreshold law, with D1 and both fingers of M1's stripe on PD, and compares it with a bisection on the law itself (0.8204 V, within 1 mV). It also checks the root search against bisection on the tables, the dark current by hand, the gain, the switch's share and the slope against hand values with and without gmb and the dark current, the Simpson secants, the worst-corner pick in both orders, the quadrature sum, a size off the tables and a garbled row of the store. tests/predict.test holds the bin rule on a made-up card with a step at its edge, the triode column, and every axis just past both ends. tests/check.test holds the pixel rows' bounds just inside and just past each limit, the VGS bound, the secants of the direct sweep and the trend test, and tests/montecarlo.test the Monte Carlo's statistics and its raw-file reader.

## Settling estimate

Row 5 asks how long COL takes to come within 2 mV of its final value after the photocurrent steps from 1 nA to 10 nA. `rainlight::settle::estimate RECORD CORNER TEMP VDD` in lib/rainlight/settle.tcl answers from the predictor's op points at 1 nA and 10 nA and the column's current and capacitance in the record (column current_na and cap_pf). It takes about 25 ms a corner once the store is warm, so the sizer can call it at every corner of every candidate.

PD and COL each approach their final value by the same law. The device that pulls the node (M1 for PD, the follower for COL) carries I exp(-x/U) when the node is x away from the end, and the node's capacitance takes the rest, so

    C dx/dt = -I (1 - exp(-x/U)),    tau = C U / I
    t = tau ln((exp(step/U) - 1) / (exp(band/U) - 1))

Far from the end this is a slew at I/C, and close to it an exponential of tau. The two stages are read as follows:

| Stage | I / U | C | Step | Band |
|---|---|---|---|---|
| PD | gms1 + gj at 10 nA, with I = Iph + Idark | PD's capacitance, below | PD(1 nA) - PD(10 nA) | 2 mV / A |
| COL | gms3 gms2 / (gms2 + gds3) + gds4, with I the column current | the column capacitance | COL(1 nA) - COL(10 nA) | 2 mV |

COL follows PD while PD is still moving, so the two times overlap, and we add them in quadrature as the rise times of cascaded stages add:

    settle_us = sqrt(t_PD^2 + t_COL^2)

Adding them outright read 42 % high at the hand-set point (tt_27), and the slower time plus the faster stage's tau read up to 14 % low where the two stages are alike (one-off runs, build/runs/settle/probe).

PD's capacitance has four parts. Cox is epsrox times the vacuum permittivity over toxm, read from each card in the kit's continuous/models_fet.spice (11.6 nm for the native device, 4.148 nm for the lvt), and the overlaps are the cards' cgso, cgsl and cgdo.

| Part | Taken as | tt_27 (fF) | fs_85 (fF) |
|---|---|---|---|
| D1 | diode table at PD | 1.57 | 1.93 |
| M1 source stripes | the lvt card's source table, as and ps of both fingers from the geometry | 2.74 | 3.33 |
| M1 gate | (cgso + cgsl + 0.1 Cox L) W | 6.65 | 6.65 |
| M2 gate | cgdo W + (Cox L + cgso + cgsl) W (1 - A2), A2 the follower's gain onto FS | 3.00 | 3.05 |
| Total | | 13.96 | 14.95 |
| Deck, ac reading at 10 nA | | 13.57 | 14.35 |

M1's gate sits at the supply, so its whole gate-source capacitance loads PD. A charge-sheet model gives the channel almost no share of it in weak inversion, but the lvt card's CV model (capMod 2, noff 3.87, voffcv -0.17) keeps 0.09 to 0.12 of the oxide at 10 nA over the M1 sizes we probed (BSIM4's op values, one-off runs), and that is a quarter of PD's capacitance, so the estimate takes 0.1. Without it the estimate read PD's capacitance 20 to 23 % low. M2's channel and source overlap follow FS, so only 1 - A2 (about 0.17) of them counts. The thick oxide taken whole would have given M2 10.7 fF at W 4 and twice that at W 8, where the deck reads 2.6 and 5.1 fF.

### Against the direct deck

The direct deck is one selected pixel with its own column source and reference, every device with the junctions of the layout geometry (as check-prediction's pixel deck), and the column capacitance on COL. The photocurrent steps from 1 nA to 10 nA at 1 us in 10 ns, as in the step bench, from the op point at 1 nA, and the transient runs to 11 us with steps of at most 2 ns. Settling is the last time COL is more than 2 mV from its value at 11 us, counted from 1 us. After the transient a second source adds 9 nA, and an ac point at 10 kHz reads PD's capacitance from its admittance. Figures from `tclsh tests/settle.test` on 2026-12-24 20:00 (run folders build/runs/tests/settle/tt_27, fs_85 and tt_27_200n_4p):

| Record | Corner | Estimate (us) | Deck (us) | Error | PD estimate / deck (fF) |
|---|---|---|---|---|---|
| hand-set | tt_27 | 0.233 | 0.228 | +1.9 % | 13.96 / 13.57 |
| hand-set | fs_85 | 0.295 | 0.284 | +4.1 % | 14.95 / 14.35 |
| hand-set, 200 nA and 4 pF on the column | tt_27 | 2.748 | 2.685 | +2.4 % | 13.91 / 13.51 |

At the hand-set point PD sets most of the time (t_PD 0.189 us, t_COL 0.136 us at tt_27). With 200 nA and 4 pF the column slews at 0.05 V/us and t_COL is 2.742 us. A one-off sweep at tt_27 over column currents of 200 to 1300 nA and capacitances of 0.5 to 4 pF (16 points), and seven other records (M2 W 8 or L 0.5, M1 W 24, W 8 L 0.25, L 0.7 or four fingers, D1 of 4 um2) at tt_27, fs_85, ss_m20, ff_m20 and ff and sf 85 C at 1.08 V, stayed within -6.3 % and +9.5 % of the deck (build/runs/settle/probe).

Signoff's step bench on the extracted tile gave 0.253 us at tt_27 and 0.314 us at fs_85 (build/signoff/logpixel/spec/step, run of 2026-12-24 18:41), so the estimate reads 8 % and 6 % under it. The deck leaves out the tile's wiring and the unselected pixels on the column line. Over the 15 corners the estimate runs from 0.184 us (sf_m20) to 0.295 us (fs_85), against 0.207 to 0.314 us from signoff with the same best and worst corners.

tests/settle.test holds the estimate within 20 % of the deck at the three points above, which a factor of 2 either way breaks, and PD's capacitance within 10 % of the deck's reading at tt_27 and fs_85. It also checks the law against a numerical integration, the oxide of the native card, that the estimate rises when the column current falls (650 against 1300 nA) and with the column capacitance (2 against 1 pF), and that a missing or garbled column capacitance, a zero current or capacitance and the pfet load are refused with the key named.
