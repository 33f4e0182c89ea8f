# First tile

The first tile is drawn from the hand-set sizes in design/pixel.sizing. The pixel is 10 um square. M1 (nfet_01v8_lvt, W 16 L 0.35) is two 8 um fingers laid across the top of the cell as drain, source, drain, so that PD is only the inner stripe (0.28 um by 8 um). The native follower M2 (W 4 L 0.9) and the row switch M3 (W 1 L 0.5) share one thick-oxide region below it, and D1 is a 1.2 um square on the left with nothing over it but its own contact. Each pixel has its own substrate tap under the VSS rail.

| Layer | Runs | Carries |
|---|---|---|
| metal 1 | across each pixel row | VDD (top), SEL, VSS (bottom, over the tap) |
| metal 2 | down each pixel column | COL, and a VDD strap that ties the rows' VDD rails |
| li | inside the pixel | PD, FS and the device contacts |

The column bias sits under the array. The reference and the four column sources are nfet_01v8 W 4 L 8 with the gate vertical, the reference in the left half of the first column and each source under its own column line. The tile is 42.2 um by 52.8 um, closed by a p+ ring with contacts, li and metal 1 all the way round, to which the VSS rails of every row and of the bias run. The tile's PD_RrCc pins are labelled on the small metal 1 patch that each pixel already has on PD.

## DC results on the extracted tile

The figures below come from `signoff run signoff/logpixel.toml` on the extracted tile (RC parasitics), bench benches/dc.sp, 1.2 V, 300 nA per column from an ideal source, row 0 selected. The vout columns are COL0.

| Corner | slope_mid (mV/dec) | slope_dev (%) | vout at 100 pA (mV) | at 1 nA (mV) | at 100 nA (mV) |
|---|---|---|---|---|---|
| tt_m20 | 47.53 | 11.04 | 767.9 | 721.2 | 625.1 |
| tt_27 | 55.53 | 9.34 | 872.1 | 817.5 | 705.4 |
| tt_85 | 64.96 | 9.82 | 995.6 | 933.1 | 801.9 |
| ss_m20 | 47.48 | 11.18 | 722.6 | 675.9 | 579.9 |
| ss_27 | 55.51 | 9.42 | 826.7 | 772.1 | 660.1 |
| ss_85 | 64.99 | 9.43 | 950.3 | 887.6 | 756.4 |
| ff_m20 | 47.56 | 10.91 | 813.1 | 766.3 | 670.2 |
| ff_27 | 55.54 | 9.28 | 917.3 | 862.8 | 750.6 |
| ff_85 | 64.89 | 10.87 | 1040.5 | 978.3 | 847.2 |
| sf_m20 | 47.46 | 11.29 | 848.5 | 801.9 | 705.9 |
| sf_27 | 55.37 | 9.59 | 952.1 | 897.8 | 785.9 |
| sf_85 | 64.61 | 12.45 | 1074.2 | 1012.5 | 882.0 |
| fs_m20 | 47.55 | 10.84 | 687.2 | 640.4 | 544.3 |
| fs_27 | 55.62 | 9.14 | 791.8 | 737.1 | 624.8 |
| fs_85 | 65.17 | 9.10 | 916.1 | 853.2 | 721.7 |

Row 1 (slope_mid at least 45 mV/dec) holds with 5.5 % margin at its worst corner, sf_m20, and row 2 (slope_dev at most 15 %) with 2.5 points at sf_85. slope_mid hardly moves with process (47.46 to 47.56 mV/dec over the five cold corners) and scales with temperature as UT does, at 0.91 to 0.95 of UT ln 10. That is expected of a load driven at its source, whose slope does not depend on its threshold.

## What is not covered yet

The Monte Carlo rows (sor_1n and yield_low_supply), the settling row and the stretch rows have no benches yet, and signoff/pending lists them. The benches read 300 nA and 1 pF as literal values that match design/pixel.sizing. They will be written from the sizing record once the bench writer exists. The dc bench has not been run at the crossings of supply, process and photodiode capacitance (brief:crossings).
