# First tile

This report is of the first drawing, a 10 um square pixel with hand-set offsets. The tile has since been redrawn from the shared geometry, and doc/layout.md gives the drawing and the figures of the tile as it is now.

The first tile is drawn from the hand-set sizes in design/pixel.sizing. The pixel is 10 um square. M1 (nfet_01v8_lvt, W 12 L 0.35) is two 6 um fingers laid across the top of the cell as drain, source, drain, so that PD is only the inner stripe (0.28 um by 6 um). The native follower M2 (W 4 L 0.9) and the row switch M3 (W 1 L 0.5) share one thick-oxide region below it, and D1 is a 1.2 um square on the left with nothing over it but its own contact. Each pixel has its own substrate tap under the VSS rail. Each column is biased with 1.3 uA.

| Layer | Runs | Carries |
|---|---|---|
| metal 1 | across each pixel row | VDD (top), SEL, VSS (bottom, over the tap) |
| metal 2 | down each pixel column | COL, and a VDD strap that ties the rows' VDD rails |
| li | inside the pixel | PD, FS and the device contacts |

The column bias sits under the array. The reference and the four column sources are nfet_01v8 W 4 L 8 with the gate vertical, the reference in the left half of the first column and each source under its own column line. The tile is 42.2 um by 52.8 um, closed by a p+ ring with contacts, li and metal 1 all the way round, to which the VSS rails of every row and of the bias run. The tile's PD_RrCc pins are labelled on the small metal 1 patch that each pixel already has on PD.

## Results on the extracted tile

The figures below come from one `signoff run signoff/logpixel.toml` on the RC-extracted tile with the benches that `bin/rainlight benches` writes (see the README), 1.2 V, row 0 selected, 1.3 uA into the reference and 1 pF on each column. The vout columns are COL0. The settling columns give the time from the start of each step (10 ns rise) to the last time COL0 is more than 2 mV from its final value.

| Corner | slope_mid (mV/dec) | slope_dev (%) | vout at 100 pA (mV) | at 1 nA (mV) | at 100 nA (mV) | settle_us, 1 to 10 nA | 10 to 1 nA (us) | 100 pA to 1 nA (us) |
|---|---|---|---|---|---|---|---|---|
| tt_m20 | 47.37 | 12.42 | 710.4 | 663.9 | 568.0 | 0.216 | 0.817 | 1.534 |
| tt_27 | 55.30 | 10.41 | 807.1 | 752.8 | 641.0 | 0.253 | 1.009 | 1.848 |
| tt_85 | 64.69 | 9.68 | 921.2 | 859.0 | 728.2 | 0.299 | 1.244 | 2.210 |
| ss_m20 | 47.30 | 12.62 | 664.3 | 617.9 | 522.1 | 0.223 | 0.847 | 1.589 |
| ss_27 | 55.23 | 10.56 | 760.6 | 706.4 | 594.8 | 0.261 | 1.045 | 1.913 |
| ss_85 | 64.60 | 9.80 | 874.4 | 812.2 | 681.7 | 0.309 | 1.288 | 2.286 |
| ff_m20 | 47.43 | 12.23 | 756.4 | 709.8 | 613.8 | 0.210 | 0.785 | 1.476 |
| ff_27 | 55.37 | 10.27 | 853.3 | 799.0 | 687.1 | 0.246 | 0.969 | 1.778 |
| ff_85 | 64.74 | 9.78 | 967.7 | 905.5 | 774.6 | 0.290 | 1.197 | 2.128 |
| sf_m20 | 47.35 | 12.64 | 791.4 | 744.9 | 649.1 | 0.207 | 0.758 | 1.424 |
| sf_27 | 55.22 | 10.61 | 887.7 | 833.6 | 721.9 | 0.241 | 0.935 | 1.715 |
| sf_85 | 64.48 | 10.51 | 1001.2 | 939.4 | 809.0 | 0.284 | 1.154 | 2.055 |
| fs_m20 | 47.36 | 12.23 | 629.4 | 582.8 | 487.0 | 0.227 | 0.874 | 1.641 |
| fs_27 | 55.33 | 10.24 | 726.2 | 671.9 | 560.1 | 0.266 | 1.079 | 1.977 |
| fs_85 | 64.80 | 9.48 | 840.9 | 778.4 | 647.4 | 0.314 | 1.332 | 2.363 |

Row 1 (slope_mid at least 45 mV/dec) holds with 5.1 % margin at its worst corner, ss_m20, and row 2 (slope_dev at most 15 %) with 2.4 points at sf_m20. Row 5 (settling at most 20 us) holds with a margin of about 60 at fs_85. slope_mid hardly moves with process and scales with temperature as UT does, which is expected of a load driven at its source.

The same run gives the Monte Carlo rows, each with the kit's mismatch and 40 fixed seeds:

| Row | Figure | Limit | Result |
|---|---|---|---|
| 3 | sigma of mc.offset_dec_1n at tt_27 | at most 0.125 decade | 0.0778 decade, a signal-to-offset ratio of 12.9 (the stretch ratio of 12 is met too) |
| 4 | mean of mc_low.keeps at ss_m20, 1.08 V | at least 0.95 | 1, with slope_mid from 46.98 to 47.06 mV/dec and slope_dev from 12.54 to 12.67 % |
| stretch | sigma of dev_100p, dev_1n, dev_100n | measured | 4.23, 4.25 and 4.27 mV |
| own | dc.slope_dev at ff_85 and sf_85, 1.08 V | at most 15 % | 10.51 % and 11.65 % |

The tile's mean slope at 1 nA (slope_1n) lies between 54.59 and 54.64 mV/dec over the 40 samples. The offset does not fall with photocurrent in millivolts, as the kit's threshold-only mismatch in weak inversion predicts.

## The hot corners at the low supply

With the first sizes (M1 W 16, 300 nA per column), slope_dev at sf_85 and 1.08 V was 16.0 %, in the first quarter decade above 50 pA. There the follower's drain headroom VDD - V(FS), which equals VGS1 + VGS2, is only about 2 UT, and M1 itself runs at a VDS of about 0.11 V. The 4.6 pA of dark current on PD (D1's edge and M1's source stripe) flattens the same end. We made this crossing an own row of signoff/logpixel.toml (log_range_hot_low_supply) and mended the record before it landed.

Every figure in the tables below is one `signoff sim signoff/logpixel.toml dc --corner CORNER [--at vdd=1.08]` on the extracted tile of a scratch copy of the project, with the column current set on the bench's Ibias line and the sizes set in the record. Each cell gives slope_mid (mV/dec) / slope_dev (%).

| Column current | sf_85, 1.08 V | ff_85, 1.08 V | ss_m20, 1.08 V | sf_m20, 1.08 V | fs_m20, 1.08 V | ss_m20, 1.2 V | sf_m20, 1.2 V |
|---|---|---|---|---|---|---|---|
| 300 nA | 64.12 / 16.03 | 64.42 / 12.19 | 47.20 / 11.17 | 47.17 / 11.31 | 47.26 / 10.82 | 47.48 / 11.18 | 47.46 / 11.29 |
| 600 nA | 63.99 / 13.93 | 64.27 / 11.78 | 47.02 / 11.18 | 47.01 / 11.30 | 47.07 / 10.84 | 47.30 / 11.20 | 47.30 / 11.29 |
| 900 nA | 63.87 / 13.44 | 64.15 / 11.70 | 46.89 / 11.19 | 46.92 / 11.29 | 46.95 / 10.84 | 47.18 / 11.21 | 47.20 / 11.28 |
| 1.3 uA | 63.72 / 13.25 | 64.01 / 11.71 | 46.77 / 11.20 | 46.82 / 11.28 | 46.82 / 10.84 | 47.06 / 11.22 | 47.11 / 11.27 |
| 2 uA | 63.45 / 13.23 | 63.76 / 11.81 | 46.59 / 11.20 | 46.70 / 11.28 | 46.65 / 10.83 | 46.89 / 11.24 | 46.99 / 11.27 |

Column current alone levels off near 13.2 % above 1.3 uA, and each step costs a little of row 1 at the cold corners. The lowest output at 100 nA, ss_m20, 1.08 V falls from 487 mV at 300 nA to 436 mV at 1.3 uA. A one-off op on the same deck put M4's saturation voltage at 118 mV there, so the column source stays saturated. The size changes were then tried at 1.3 uA, and at 900 nA for D1:

| Attempt | sf_85, 1.08 V | ff_85, 1.08 V | sf_m20, 1.08 V | ss_m20, 1.08 V |
|---|---|---|---|---|
| D1 a 1 um square, 900 nA | 63.88 / 12.87 | 64.16 / 11.10 | 46.92 / 11.29 | 46.89 / 11.19 |
| D1 a 1 um square, 1.3 uA | 63.73 / 12.67 | 64.01 / 11.11 | 46.82 / 11.28 | 46.77 / 11.20 |
| M1 W 12 L 0.35, 1.3 uA | 64.03 / 11.66 | 64.28 / 10.51 | 47.06 / 12.63 | 47.01 / 12.57 |
| M1 W 16 L 0.39, 1.3 uA | 63.41 / 13.14 | 63.66 / 11.70 | 46.64 / 12.13 | 46.61 / 12.02 |

M1 W 16 L 0.42 does not fit the 10 um pixel beside M2 and M3, and the layout script stops on it. Over the 15 corners at 1.2 V and the three points at 1.08 V, the three complete mends compare as follows:

| Mend | Worst slope_dev | Where | Least slope_mid | Where |
|---|---|---|---|---|
| 1.3 uA alone | 13.25 % | sf_85, 1.08 V | 46.77 mV/dec | ss_m20, 1.08 V |
| D1 a 1 um square and 1.3 uA | 12.67 % | sf_85, 1.08 V | 46.77 mV/dec | ss_m20, 1.08 V |
| M1 W 12 and 1.3 uA | 12.64 % | sf_m20, 1.2 V | 47.01 mV/dec | ss_m20, 1.08 V |

We chose M1 W 12 with 1.3 uA. It ties the smaller D1 on the worst deviation, keeps more of row 1 at the cold corners and keeps D1's area, and so its photocurrent for a given light. A narrower M1 raises VGS1 and with it the follower's headroom, and its shorter source stripe leaks less, while at -20 C the top end of the range pushes it further toward moderate inversion, which is where it now binds. The mend raises the offset from 0.0757 decade (signoff run before it) to 0.0778 decade, still a ratio of 12.9.

## Other crossings

The corners of the specification are all at 1.2 V, and the benches run with one column capacitance and the photodiode capacitance of each process corner. The script study/crossings.sh ran the dc and step benches once on the extracted tile at the crossings that the corners leave out. The junction capacitance of every n+ diffusion (D1 and M1's source) follows the process corner in the kit, from 1.04 fF/um2 (sf) to 1.64 fF/um2 (fs). The script sets it against the opposite transistors by running signoff's deck again with a copy of the corner's parameter file in which only that value is changed. A .param appended to the deck did not override the kit's value: with ten times the capacitance the settling stayed the same to five digits, while the changed file moved settle_us from 0.308 to 0.689 us.

Every run meets its rows. Row 1 keeps 4.5 % of margin at the cold corners with the low supply, and row 2 keeps 2.4 points. The slowest settling, 0.42 us at fs_85 with 2 pF and the low supply, is far inside the 20 us of row 5. The photodiode's junction capacitance moves the settling by about 1 %, because PD is loaded mostly by M2's thick-oxide gate. The whole script took 6 min 19 s on one core at a time.

| Bench | Corner | Supply | Column | Junctions | Figures |
|---|---|---|---|---|---|
| dc | ss_m20 | 1.08 V | 1 pF | ss | slope_mid 47.01 mV/dec, slope_dev 12.57 % |
| dc | fs_m20 | 1.08 V | 1 pF | fs | slope_mid 47.05 mV/dec, slope_dev 12.17 % |
| dc | sf_m20 | 1.08 V | 1 pF | sf | slope_mid 47.06 mV/dec, slope_dev 12.63 % |
| step | ss_m20 | 1.08 V | 1 pF | ss | settle_us 0.225, 10 to 1 nA 0.859 us, 100 pA to 1 nA 1.611 us |
| step | fs_m20 | 1.08 V | 1 pF | fs | settle_us 0.229, 10 to 1 nA 0.887 us, 100 pA to 1 nA 1.665 us |
| step | ss_m20 | 1.08 V | 2 pF | ss | settle_us 0.308, 10 to 1 nA 0.864 us, 100 pA to 1 nA 1.636 us |
| step | ss_m20 | 1.08 V | 2 pF | fs, 1.64 fF/um2 | settle_us 0.310, 10 to 1 nA 0.882 us, 100 pA to 1 nA 1.668 us |
| step | fs_85 | 1.08 V | 2 pF | fs | settle_us 0.423, 10 to 1 nA 1.354 us, 100 pA to 1 nA 2.421 us |
| step | ff_m20 | 1.2 V | 0.5 pF | sf, 1.04 fF/um2 | settle_us 0.178, 10 to 1 nA 0.770 us, 100 pA to 1 nA 1.436 us |
| step | ff_85 | 1.08 V | 0.5 pF | sf, 1.04 fF/um2 | settle_us 0.254, 10 to 1 nA 1.183 us, 100 pA to 1 nA 2.092 us |

## Planted faults

signoff plants three faults in a copy of the project and checks that each turns a passing item into a failing one.

| Fault | Planted as | Must fail | Result |
|---|---|---|---|
| quarter_load | tests/faults/quarter_load.patch, written by `bin/rainlight benches` from the record, halves M1's W and L (W 6 L 0.175) | spec:sor_1n | survives, as expected: sigma 0.0926 decade, a ratio of 10.8 against 12.9. M2 sets most of the offset. Listed as logpixel:faults:quarter_load |
| follower_gate_short | tests/faults/follower_gate_short.patch, a metal 1 jumper from M2's gate contact to the COL strap | lvs | caught |
| poly_spacing | tests/faults/poly_spacing.patch, M1's two gates 0.20 um apart (poly.2 wants 0.21 um) | drc | caught |

## What is not covered yet

The stretch rows fill_factor and temporal_noise have no benches yet, and the pixel predictor and the sizer do not exist yet. signoff/pending lists them.
