<!-- Written by `rainlight views design/pixel.sizing DIR build/signoff/logpixel`; `make datasheet` refreshes doc/datasheet.md and its pictures -->
# rl_tile: logarithmic pixel tile on SKY130 at 1.2 V

rl_tile is a 4 by 4 array of continuous-time logarithmic pixels with their column bias, for high-dynamic-range machine vision. Each pixel is Mead's receptor: the photodiode current is supplied by a subthreshold nfet, so the photodiode node sits a logarithmic function of the light below the supply, with no reset and no integration time. A native source follower and a row switch put that voltage on the pixel's column line, where a current source of the column bias loads it. The output falls by 48.3 mV per decade of photocurrent at mid-range at ss_m20 and by 66.3 mV at fs_85, over the range of 50 pA to 500 nA that the specification covers.

The figures below come from the signoff run of 2026-12-24 23:28 (verdict OPEN) on the RC-extracted tile, drawn from design/pixel.sizing, at the 15 corners of the kit's five processes at -20 C, 27 C and 85 C. Predicted figures come from the sizing tool's tables of the kit's models.

## Devices

| Device | Kit device | Size | Role |
|---|---|---|---|
| D1 | sky130_fd_pr__diode_pw2nd_05v5 | 1.44 um2, 4.8 um of edge | photodiode, cathode on PD |
| M1 | sky130_fd_pr__nfet_01v8_lvt | W 10.5 um, L 0.25 um, 2 fingers | load, gate and drain at VDD, source on PD |
| M2 | sky130_fd_pr__nfet_03v3_nvt | W 6 um, L 0.9 um | source follower |
| M3 | sky130_fd_pr__nfet_03v3_nvt | W 1 um, L 0.5 um | row switch, gate on SEL |
| M4 | sky130_fd_pr__nfet_01v8 | W 2 um, L 4 um | column current source, one a column, and the reference |

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 1.2 V, and down to 1.08 V |
| VSS | ground | substrate and the guard ring |
| IBIAS | current in | 1400 nA into the reference, copied 1:1 into each column source |
| SEL0 to SEL3 | input | row select: VDD connects the row's pixels to the columns, 0 V releases them |
| COL0 to COL3 | output | column lines, each driven by the selected pixel of its column |
| PD_R0C0 to PD_R3C3 | test access | photodiode node of each pixel, for injecting photocurrent in benches; leave open in use |

rl_pixel has the ports VDD, VSS, PD, SEL and COL, and veriloga/rl_pixel.va is a behavioural model with the same ports (doc/model.md).

## Supply and bias

Run the tile from 1.2 V, with the rows that must hold at 1.08 V proven there too. Feed 1400 nA into IBIAS: the reference M4 mirrors it 1:1 into every column, and the benches load each column with 1 pF. Select one row at a time by taking its SEL to VDD, with the other SEL lines at 0 V. The output then follows the light continuously, and a new row is ready to read once its column has settled (below).

## Transfer curve

![COL0 against photocurrent at the 15 corners](datasheet/transfer.png)

| Corner | COL at 100 pA (mV) | at 1 nA (mV) | at 100 nA (mV) | slope_mid (mV/dec) | slope_dev (%) |
|---|---|---|---|---|---|
| tt_27 | 809.2 | 753.5 | 639.3 | 56.60 | 8.69 |
| tt_m20 | 710.5 | 662.8 | 565.0 | 48.45 | 10.12 |
| tt_85 | 925.8 | 861.9 | 728.3 | 66.22 | 8.85 |
| ss_27 | 761.1 | 705.5 | 591.7 | 56.43 | 8.87 |
| ss_m20 | 662.8 | 615.2 | 517.7 | 48.28 | 10.38 |
| ss_85 | 877.3 | 813.5 | 680.3 | 66.03 | 8.59 |
| ff_27 | 857.6 | 801.9 | 687.6 | 56.65 | 8.63 |
| ff_m20 | 758.8 | 711.0 | 613.0 | 48.52 | 9.96 |
| ff_85 | 974.2 | 910.5 | 776.9 | 66.20 | 9.52 |
| sf_27 | 892.8 | 837.3 | 723.2 | 56.51 | 8.91 |
| sf_m20 | 794.6 | 746.9 | 649.1 | 48.42 | 10.35 |
| sf_85 | 1008.6 | 945.2 | 812.0 | 65.98 | 10.19 |
| fs_27 | 725.3 | 669.5 | 555.3 | 56.63 | 8.51 |
| fs_m20 | 626.4 | 578.6 | 480.9 | 48.42 | 9.92 |
| fs_85 | 842.5 | 778.3 | 644.5 | 66.34 | 8.27 |

slope_mid is the secant over the decade from 1.6 nA to 16 nA, and slope_dev the largest deviation of a quarter-decade secant from it between 50 pA and 500 nA. The local slope follows the thermal voltage, so it rises with temperature, and it climbs toward the top of the range, where the load leaves weak inversion.

![Quarter-decade secants against photocurrent at the 15 corners](datasheet/slope.png)

## Step response

![COL after a 1 nA to 10 nA step at 1 us, tt 27 C, one pixel with its column source and 1 pF](datasheet/step.png)

Settling to within 2 mV of the final output on the extracted tile:

| Corner | 1 nA to 10 nA (us) | 10 nA to 1 nA (us) | 100 pA to 1 nA (us) |
|---|---|---|---|
| tt_27 | 0.239 | 0.997 | 1.876 |
| tt_m20 | 0.204 | 0.802 | 1.552 |
| tt_85 | 0.283 | 1.237 | 2.253 |
| ss_27 | 0.246 | 1.028 | 1.932 |
| ss_m20 | 0.209 | 0.828 | 1.598 |
| ss_85 | 0.291 | 1.275 | 2.318 |
| ff_27 | 0.232 | 0.960 | 1.812 |
| ff_m20 | 0.198 | 0.772 | 1.499 |
| ff_85 | 0.273 | 1.192 | 2.177 |
| sf_27 | 0.227 | 0.925 | 1.749 |
| sf_m20 | 0.193 | 0.744 | 1.446 |
| sf_85 | 0.268 | 1.151 | 2.109 |
| fs_27 | 0.251 | 1.066 | 2.001 |
| fs_m20 | 0.213 | 0.858 | 1.655 |
| fs_85 | 0.297 | 1.323 | 2.401 |

The picture is the pixel-level step deck of the sizing tool (schematic devices with the junctions as drawn), which settles in 0.213 us at tt 27 C.

## Offset

Each pixel's output differs from its neighbours' by a fixed offset, which the kit models as threshold spread. Over 40 Monte Carlo samples at tt 27 C the offset of pixel R0C0 from its tile's mean has a sigma of 3.656 mV at 1 nA, or 0.0653 decade, a signal-to-offset ratio of 15.3. In millivolts it hardly changes with the light, because a threshold step moves a weak-inversion node by the same voltage at any current.

![Offsets of R0C0 from its tile mean at 1 nA over the samples](datasheet/offsets.png)

## Low supply

At 1.08 V, ss, -20 C, 100 % of the Monte Carlo samples keep both the slope and the slope deviation rows. At the hot corners and 1.08 V the slope deviation reaches 11.23 % (sf_85 vdd=1.08).

## Temporal noise

At 1 nA and tt 27 C the output noise is 0.5 mV rms (the transient of the bench scatters by about 2 % from run to run). The bench reads the noise density at PD from a small-signal noise analysis (25.6 fA/rtHz from the devices at 100 kHz), adds the photocurrent's shot noise, and runs a transient with white noise of that density. The hand calculation from the same density, PD's capacitance of 13.35 fF and the follower's gain of 0.824 gives 0.57 mV, within 25 % of the bench as `make test` requires. With the physical shot noise of the load alone, kT / C at PD would give 0.46 mV: the kit's model gives M1 about twice that noise in weak inversion. Flicker noise is left out of the transient.

## Predicted against signed off

| Row | Where | Predicted | Signed off | Unit | Difference |
|---|---|---|---|---|---|
| slope_mid | ss_m20 | 48.29 | 48.28 | mV/dec | +0.0 % |
| log_range | ss_m20 | 10.04 | 10.38 | % | -3.3 % |
| log_range_hot_low_supply | sf_85 vdd=1.08 | 11.23 | 11.23 | % | -0.0 % |
| settle | fs_85 | 0.2857 | 0.2973 | us | -3.9 % |
| sor_1n | tt_27, sigma of 40 samples | 0.07357 | 0.06527 | dec | +12.7 % |

## Layout

![rl_tile as drawn, the column bias at the bottom and the p+ guard ring around it](datasheet/layout.png)

The pixel is 6.285 um wide and 10.53 um tall, the tile with its ring 30.45 by 50.665 um. D1 takes 1.44 um2, 2.176 % of the pixel. A closed p+ ring, contacted along its whole length and tied to VSS, surrounds the array and the column bias.

## Specification

| Row | Description | Limit | Worst | Unit | Where | Margin | Status |
|---|---|---|---|---|---|---|---|
| slope_mid | Output slope at mid-range (secant over the decade centred on 5 nA) | at least 45 | 48.28 | mV/dec | ss_m20 | +7.3 % | met |
| log_range | Largest deviation of the local slope from its mid-range value, 50 pA to 500 nA | at most 15 | 10.38 | % | ss_m20 | +30.8 % | met |
| sor_1n | Offset at 1 nA in decades, one over the signal-to-offset ratio | at most 0.125 | 0.06527 | dec | tt_27, sigma of 40 samples | +47.8 % | met |
| dev_100p | Spread of the pixel's deviation from its tile's mean output at 100 pA | no limit | 3.655 | mV | tt_27, sigma of 40 samples |  | measured (stretch) |
| dev_1n | Spread of the pixel's deviation from its tile's mean output at 1 nA | no limit | 3.656 | mV | tt_27, sigma of 40 samples |  | measured (stretch) |
| dev_100n | Spread of the pixel's deviation from its tile's mean output at 100 nA | no limit | 3.652 | mV | tt_27, sigma of 40 samples |  | measured (stretch) |
| yield_low_supply | Share of samples at 1.08 V, ss, -20 C that keep rows 1 and 2 | at least 0.95 | 1 |  | ss_m20 vdd=1.08, mean of 40 samples | +5.3 % | met |
| settle | Settling of the output to 2 mV after a 1 nA to 10 nA step | at most 20 | 0.2973 | us | fs_85 | +98.5 % | met |
| pitch_x | Pixel pitch, horizontal | at most 15 | 6.285 | um | the bounding box of rl_pixel | +58.1 % | met |
| pitch_y | Pixel pitch, vertical | at most 15 | 10.53 | um | the bounding box of rl_pixel | +29.8 % | met |
| fill_factor | Photodiode area over pixel area | at least 30 | 2.176 | % | tt_27 | -92.7 % | missed (stretch) |
| temporal_noise | Output temporal noise, transient with trnoise sources sized by .noise, at 1 nA | no limit | 0.5 | mV | tt_27 |  | measured (stretch) |
| sor_1n_stretch | Offset at 1 nA in decades, against a signal-to-offset ratio of 12 | at most 0.08333 | 0.06527 | dec | tt_27, sigma of 40 samples | +21.7 % | met (stretch) |
| log_range_hot_low_supply | Largest deviation of the local slope from its mid-range value, 50 pA to 500 nA, hot corners at 1.08 V | at most 15 | 11.23 | % | sf_85 vdd=1.08 | +25.1 % | met |

