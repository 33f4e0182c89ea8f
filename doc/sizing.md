# Sizing

`bin/rainlight size spec/pixel.spec` sizes the pixel and its column bias from the table store and writes build/views/pixel.sizing. The shipped record is the second sizing, made when the row isolation rows arrived (Row isolation, below); the sections before it describe the first. `make size` copies that record onto design/pixel.sizing, from which the schematics, the benches, the layout and sign-off follow. The record's first line says which command wrote it. The rest of its comment lines give every row's predicted figure at its worst condition with the margin kept, the figures of the direct check, the neighbours of every chosen size, the search, the pfet load option and the quarter-area fault.

## What the sizer reads

Limits, corners and supplies come from signoff/logpixel.toml, which includes the locked specification, through the project's own TOML reader (lib/rainlight/spec.tcl). A row's supply comes from its `at`. spec/pixel.spec is a Tcl dict and holds only what the specification does not say:

| Key | Holds |
|---|---|
| configuration, pending | signoff's configuration and its list of open rows |
| column | the column capacitance of the benches (pF) |
| margins | for each row held or pursued, a relative (per cent of the figure) or absolute margin, and the error it covers |
| pursue | the stretch rows the sizer pursues |
| objective | the rows whose least margin is maximised, each with a weight |
| rules | the follower's headroom, the column source's saturation and its share of the offset |
| fixed, start | M3's size, and the start of the search (the first sized record; the hand-set tile for the first sizing) |
| search | each axis as {low high step}, in um or in whole counts of fingers and nA |
| candidates, direct | the cap on the count of candidates, and how many best ones are simulated directly |
| pfet | the sizes tried for the pfet load option |

A missing, garbled or undocumented key stops the sizer with the key and the file named. Sizes are whole counts of the 5 nm grid, and D1 is a square.

## Constraints and objectives

Every binding row and every own row of signoff/logpixel.toml that signoff/pending does not list is a constraint, and a candidate must hold it with its margin. A pursued stretch row, a row listed in signoff/pending and a row whose table entry carries out_of_reach are objectives. The record marks each objective met or unmet with its best figure, and the sizer goes on either way.

| Row | Predicted from | Conditions | Margin | Covers |
|---|---|---|---|---|
| slope_mid | the pixel predictor's secants | 15 corners | 0.5 % | the predictor's slope_mid error (under 0.1 %) and extraction |
| log_range | the same | 15 corners | 0.5 point | the predictor's slope_dev error (up to 0.3 point at ss_m20, below) and extraction |
| log_range_hot_low_supply | the same | ff_85 and sf_85 at 1.08 V | 0.5 point | the same at the hot corners |
| sor_1n | the predictor's offset sigma in decades | tt_27 | 23 % | the predictor's sigma error against the 200-pixel Monte Carlo (+11.2 % on the hand-set record, -0.2 % on the sized one) and a 40-sample spread (about 11 %) |
| yield_low_supply | rows 1 and 2 with their own margins | ss_m20 at 1.08 V | none of its own | the samples spread by only 0.1 point |
| settle | the settling estimate of doc/prediction.md | 15 corners | 50 % | the estimate against the step deck (within 5 % at tt_27 and fs_85) |
| pitch_x, pitch_y | lib/rainlight/geometry.tcl | layout | none | the geometry is the one that draws the pixel |
| sor_1n_stretch (pursued) | as sor_1n | tt_27 | 11 % | a 40-sample spread alone, since the row is pursued, not held |
| fill_factor (pursued) | the geometry | layout | none | as the pitch |

Three rules hold beside the rows. VDD - V(FS) must be at least 4.5 UT at 50 pA at ff_85 and sf_85 at both supplies. M4's VDS at 500 nA, less its saturation voltage (2 ID/gm, never under 4 UT), must be at least 50 mV at every corner at 1.08 V, the lowest supply. The column source and its reference may give at most a third of the offset sigma at tt_27 and 1 nA.

The objective is the least of slope_mid's margin in per cent of its limit and log_range's margin in points, both without the spec's margins. A candidate ranks by feasibility first, then by the count of pursued rows it meets, then by the objective. The best ranked candidates are simulated with check-prediction's pixel deck at the 18 conditions of the dc rows, every device with the junctions the geometry draws. A candidate that misses a row there is rejected and recorded, and the next one is tried. When no candidate holds every constraint, the sizer names each row that none held with its best figure and writes nothing, so the committed record stays as it was.

## Search

The search is a coordinate descent from the start sizes, which were the hand-set ones for the first sizing. Each axis in turn is swept over all its values with the other sizes at the best point so far, and rounds repeat until a whole round moves nothing or the cap of 260 candidates is spent. It is deterministic. Candidates are spread over one worker a core, each in its own run folder under build/runs/size, and the figures are evaluated cheapest first, so a candidate that breaks a rule or misses a held row is dropped without the rest of its prediction. A candidate that leaves the tables or does not fit the pixel is infeasible with the reason.

| Axis | Values |
|---|---|
| M1 W (um) | 6 to 16 in 0.5 |
| M1 L (um) | 0.2 to 0.5 in 0.05 |
| M1 fingers | 2, 4 |
| D1 side (um) | 1.2 to 1.6 in 0.1 |
| M2 W (um) | 3 to 8 in 0.5 |
| M2 L (um) | 0.7 to 0.9 in 0.1 |
| M4 W (um) | 2 to 6 in 1 |
| M4 L (um) | 4 to 10 in 2 |
| column current (nA) | 600 to 1600 in 100 |

D1 never shrinks below the first tile's 1.2 um square. A smaller D1 leaks less and would win on row 2, but the photocurrent of a real scene scales with its area, which rows given in amperes do not see. M3 stays at W 1, L 0.5 in the first sizing and W 1, L 0.55 in the second.

`make size` at 2026-12-24 21:07, on the tables of that day, took 230 candidates in 4 rounds and one direct check, in 195.8 s on 8 workers (the sizer's own line). The same search took 236.8 s in an earlier run of that evening, because the machine's speed varies. In CI on a clean clone of a77a27f it took 218.6 s, with the same record.

The sizer's second line is its benchmark. It sets the wall time of the search over its candidates against the wall time of the direct check of one candidate, both on the same 8 workers in the same run. In that CI run a predicted candidate took 0.91 s and a direct check at the 18 dc conditions 1.25 s, a ratio of 1.4. The predicted candidate does more than the direct check (row 3's sigma, the settling at 15 corners and the three rules besides the 18 dc conditions), but the ratio is still small. Two things keep it small. Since every deck holds the kit's library section written out, one direct dc sweep takes about half a second, and the descent sweeps one axis at a time, so a line of 3 to 21 candidates often leaves workers idle. In the `make size` that took 236.8 s the processes used 15 min 28 s of CPU in 3 min 57 s of wall time on 8 cores, about half of what the cores could give. A search that simulated every candidate directly would still lack row 3, the settling and the rules, which need the Monte Carlo and the step deck, so the predictor stays the search's model and the direct check its guard. 85 candidates were infeasible: 66 broke the follower rule, 9 missed log_range, 1 missed the crossing row, 5 did not fit the pixel and 4 left the tables. The first candidate of the ranking held every row in the direct check, so none was rejected there.

## The first sized pixel

| Device | Hand-set | Sized |
|---|---|---|
| M1 | W 12, L 0.35, 2 fingers | W 10.5, L 0.25, 2 fingers |
| M2 | W 4, L 0.9 | W 6, L 0.9 |
| M3 | W 1, L 0.5 | W 1, L 0.5 |
| M4 | W 4, L 8 | W 2, L 4 |
| D1 | 1.44 um2 | 1.44 um2 |
| column current | 1300 nA | 1400 nA |
| pixel | 7.035 by 8.73 um | 6.285 by 10.53 um |

The follower rule binds the search. The shorter, narrower load raises VGS1 and the slope at the cold corners, and the wider follower lowers the offset, and both take headroom from the follower at sf_85 and 1.08 V (4.56 UT against 4.5). Each neighbour of the chosen point is in the record. M1 W 11, M1 L 0.2, M2 W 6.5, M2 L 0.8 and 1300 nA each break the follower rule there. M1 L 0.3 drops the objective to 3.41 and W 10 to 4.73. Four fingers give 4.82, and a 1.3 um D1 4.54. M4 barely moves the objective (4.862 at W 3 or L 6 against 4.863), so the smallest M4 wins, and its share of the offset (0.19) stays under the third.

## Against the hand-set tile

Predicted figures are the sizer's, with the same plan and tables for both records (tests/cases/size/hand_set.sizing holds the hand-set one). Signed-off figures are after RC extraction: the hand-set tile's from the CI run of c57915f (2026-12-24 18:43), the sized tile's from `signoff run signoff/logpixel.toml` on 2026-12-24 20:57.

| Row | Limit | Hand-set predicted | Hand-set signed off | Sized predicted | Sized signed off |
|---|---|---|---|---|---|
| slope_mid (mV/dec) | at least 45 | 47.31 at ss_m20 | 47.30 at ss_m20 | 48.29 at ss_m20 | 48.28 at ss_m20 |
| log_range (%) | at most 15 | 12.24 at sf_m20 | 12.56 at sf_m20 | 10.14 at sf_85 | 10.38 at ss_m20 |
| log_range_hot_low_supply (%) | at most 15 | 11.69 at sf_85, 1.08 V | 11.65 | 11.23 at sf_85, 1.08 V | 11.23 |
| sor_1n (dec) | at most 0.125 | 0.0858 | 0.0822 | 0.0736 | 0.0653 |
| sor_1n_stretch (dec) | at most 0.0833 | 0.0858, unmet with margin | 0.0822, met | 0.0736, met | 0.0653, met |
| yield_low_supply | at least 0.95 | 1 | 1 | 1 | 1 |
| settle (us) | at most 20 | 0.295 at fs_85 | 0.314 at fs_85 | 0.286 at fs_85 | 0.297 at fs_85 |
| pitch (um) | at most 15 | 7.035 by 8.73 | 7.035 by 8.73 | 6.285 by 10.53 | 6.285 by 10.53 |
| fill_factor (%) | at least 30 (stretch) | 2.35 | 2.34 | 2.18 | 2.18 |

The least margin on rows 1 and 2 after extraction grows from 5.1 % to 7.3 % on slope_mid and from 2.44 to 4.62 points on log_range. The signal-to-offset ratio at 1 nA is 15.3 in signoff's 40 samples (12.2 for the hand-set tile), so the stretch ratio of 12 is kept.

The predictor reads log_range 0.34 point low at ss_m20 on the sized tile (10.04 predicted there, 10.38 signed off), and 0.32 point low at sf_m20 on the hand-set one, so the worst corner moves from sf_85 in the prediction to ss_m20 after extraction. Both errors lie inside the 0.5-point margin. The fill factor falls because the cell grew taller for the wider follower and D1 stayed the same.

## The pfet load option

Each of nine pfet loads (W 1, 4 and 16 um by L 0.35, 1 and 2 um, one finger) is predicted on the chosen record at the dc rows, and every one is rejected. The closest is W 4, L 2: slope_mid 44.82 mV/dec at fs_85 and log_range 242.6 % at fs_85, and the crossing row 108.7 % at ff_85, 1.08 V. W 1, L 2 holds slope_mid but misses log_range with 235.2 % at fs_85. The diode-connected pfet has VSD = VSG, which falls under a few UT at the dark end, so its local slope bends at every corner. The pfet predictor is held against direct runs in tests/pfet.test.

## The quarter-area fault

The planted fault cuts M1 to a quarter of its area, L' = max(L/2, 0.15 um) and W' for the area a finger at a time, which is W 4.38, L 0.15 for the sized record. Quartering M1's area at most quadruples its share f of the offset variance, so the fault can be caught only when 1 + 3f exceeds S^2/64 for a clean ratio S, which is f > (S^2/64 - 1)/3. By the predictor's parts at tt_27 and 1 nA, f is 0.316 (M1 2.32 mV of 4.12 mV) and S is 13.59, where f would have to exceed 0.629. With signoff's clean ratio of 15.3 it would have to exceed 0.89. The predicted ratio with the quarter-area load is 10.71, and signoff measured 0.0931 decade, a ratio of 10.74 (faults check of the run above). The fault survives and stays listed in signoff/pending. M1's W/L is held by the top of the log range and the follower's headroom, and its L by the slope, so M1 cannot be made to dominate, and the design is never made weaker to catch the fault.

## Row isolation

A real column carries 255 unselected pixels besides the selected one, and an unselected native row switch still leaks where its gate drive is only a few hundred millivolts below zero. The bench isolation (written by `rainlight benches`) selects row 0 at 500 nA and hangs the tile's other rows and 252 more unselected rl_pixel instances on each column, all fed from one photocurrent that goes from 500 nA to dark. col_shift_mv is the largest move of a selected output between the two. The own rows col_isolation (15 corners) and col_isolation_low_supply (1.08 V at ss and fs, -20 C and ff, sf and fs, 85 C) hold it at 1 mV, a quarter of the tile's offset sigma.

The first sized record missed the second row. `signoff sim --schematic` of the bench gave at most 0.094 mV at 1.2 V (fs_85) and, at 1.08 V:

| Corner at 1.08 V | ss_m20 | fs_m20 | ff_85 | sf_85 | fs_85 |
|---|---|---|---|---|---|
| col_shift_mv, M3 W 1 L 0.5 | 0.077 | 0.166 | 0.578 | 0.196 | 1.173 |

The attempts to mend it, each on the schematic at fs_85 and 1.08 V or by the sizer with the rest of the plan held:

| Attempt | Isolation at fs_85, 1.08 V | The rest |
|---|---|---|
| 2000 nA a column, to lift COL | 1.468 mV, worse: COL falls with more current | - |
| M3 L 0.6 to 0.9 (W 1) | 2e-4 mV at L 0.6, 3e-5 mV at L 0.9 | the sizer found no record: log_range at best 15.64 % at sf_85 |
| M3 W 2, L 0.6 | - | log_range at best 15.05 % at sf_85 |
| M3 W 1.5, L 0.6 | - | the crossing row at best 15.40 % at sf_85, 1.08 V |
| M3 L 0.55 (W 1), searched from the hand-set start | 0.169 mV (direct check) | every row held, but the stretch ratio lost (0.0915 decade, ratio 10.9) |
| M3 L 0.55 (W 1), searched from the first sized record | 0.089 mV (direct check) | every row held, the stretch ratio kept: shipped |

The native model leaks four orders of magnitude less at L 0.6 than at L 0.5. Its L 0.5 bin has a weak-inversion gm/ID of about 25 /V against about 34 /V from L 0.6 up (doc/characterisation.md, the gm/ID plot), so at a negative gate drive its current falls far more slowly. The longer channel drops more voltage at 1.3 to 1.4 uA, though, and the slope deviation at the hot corners runs out. L 0.55 sits between. A drain-side row switch, which would cut the unselected followers off entirely, was not tried, because it changes the pixel's topology and layout.

The second sizing holds both rows as constraints. The column decks make the direct check slower: in the CI run of the commit that brought them (467 s in all) the sizer took 111 candidates in 42.9 s, 0.29 s a predicted candidate against 7.18 s for one direct check of the dc rows and the isolation column, a ratio of 25. The predictor has no leakage of an unselected switch, so the sizer holds them in its direct check alone: for each candidate checked directly it runs one selected pixel and 255 unselected ones on one COL (lib/rainlight/check.tcl, isolation_deck) at the rows' 20 conditions, against the limit less a 0.2 mV margin for the tile's extraction. The search starts from the first sized record, which keeps the stretch ratio, and the spec fixes M3 at W 1, L 0.55.

| Device | First sizing | Second sizing (shipped) |
|---|---|---|
| M1 | W 10.5, L 0.25, 2 fingers | W 9.5, L 0.25, 2 fingers |
| M2 | W 6, L 0.9 | W 6, L 0.9 |
| M3 | W 1, L 0.5 | W 1, L 0.55 |
| M4 | W 2, L 4 | W 2, L 4 |
| column current | 1400 nA | 1300 nA |
| pixel | 6.285 by 10.53 um | 5.785 by 10.53 um |

Signed-off figures of the second sizing come from the signoff run of 2026-12-24 at 23:54 on the RC-extracted tile, those of the first from the signoff run of 20:57 above.

| Row | Limit | First, signed off | Second, predicted | Second, signed off |
|---|---|---|---|---|
| slope_mid (mV/dec) | at least 45 | 48.28 at ss_m20 | 48.25 at ss_m20 | 48.23 at ss_m20 |
| log_range (%) | at most 15 | 10.38 at ss_m20 | 11.20 at sf_85 | 11.04 at sf_85 |
| log_range_hot_low_supply (%) | at most 15 | 11.23 | 12.35 at sf_85, 1.08 V | 12.15 at sf_85, 1.08 V |
| sor_1n (dec) | at most 0.125 | 0.0653 | 0.0748 | 0.0737 |
| settle (us) | at most 20 | 0.297 at fs_85 | 0.282 at fs_85 | 0.293 at fs_85 |
| col_isolation_low_supply (mV) | at most 1 | 1.17 at fs_85 (schematic) | 0.089 (direct check) | 0.106 at fs_85 |
| pitch (um) | at most 15 | 6.285 by 10.53 | 5.785 by 10.53 | 5.785 by 10.53 |

The least margins on rows 1 and 2 after extraction are now 7.2 % on slope_mid and 3.96 points on log_range, still above the hand-set tile's 5.1 % and 2.44 points, and the signal-to-offset ratio at 1 nA is 13.6 against the stretch of 12. The price of the isolation is about 0.7 point of log_range at sf_85 and a ratio of 13.6 instead of 15.3.

The hand estimate: one unselected pixel with COL held at the selected output, its switch's current with the pixel at 500 nA and dark, times 255, over the conductance at COL of the selected follower through M3 and the column source. At fs_85 and 1.08 V it gives 0.0888 mV against 0.0886 mV from the direct check's column for the shipped record, and 1.345 mV against 1.296 mV for M3 at L 0.5 (tests/isolation.test holds the two within 25 %). The extracted tile's bench reads 0.106 mV there.

On the extracted tile col_isolation reads about 0.015 mV at every corner at 1.2 V, cold ones included, where the switches leak far too little for it. That floor is the tile's own VDD wiring. When the other rows go dark, the twelve lit tile pixels outside row 0 stop drawing their 500 nA through M1 from the tile's VDD rails, so the selected pixel's local supply, and PD with it, rises by the drop that current made. `study/isolation_floor.sh CORNER` reruns signoff's isolation deck of the last `make test` run (2026-12-25, 02:28) with the resistors on VDD nets scaled, and with a tenfold tighter reltol:

| Variant of the deck | tt_27 | ss_m20 | ff_85 | fs_85 at 1.08 V |
|---|---|---|---|---|
| as signed off | 0.0157 | 0.0153 | 0.0163 | 0.1064 |
| reltol 1e-4 | 0.0157 | no operating point | 0.0163 | 0.1064 |
| VDD wire resistance doubled | 0.0309 | 0.0304 | 0.0316 | 0.1214 |
| VDD wire resistance times 1e-3 | 0.00048 | 0.00013 | 0.00097 | 0.0913 |
| VSS wire resistance times 1e-3 | 0.0157 | 0.0153 | 0.0163 | 0.1064 |

The floor doubles with the VDD wiring and all but vanishes without it, and the tolerance does not move it, so it is neither leakage nor the simulator's error. It is a real part of the row's figure: a column whose other pixels go dark moves the selected output by their current's drop in the supply wiring as well as by the switches' leakage. A full array has more pixels on its VDD grid than the tile, so the sensor's own grid, which the tile does not draw, sets that part there. At fs_85 and 1.08 V the leakage part is the 0.091 mV that remains without the VDD wiring, against the hand estimate's 0.089 mV.

