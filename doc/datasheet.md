<!-- Written by `rainlight views design/pixel.sizing DIR build/signoff/logpixel`; `make datasheet` refreshes doc/datasheet.md and its pictures -->
# rl_tile: logarithmic pixel tile on SKY130 at 1.2 V

rl_tile is a 4 by 4 array of continuous-time logarithmic pixels with their column bias, for high-dynamic-range machine vision. Each pixel is Mead's receptor: the photodiode current is supplied by a subthreshold nfet, so the photodiode node sits a logarithmic function of the light below the supply, with no reset and no integration time. A native source follower and a row switch put that voltage on the pixel's column line, where a current source of the column bias loads it. The output falls by 48.2 mV per decade of photocurrent at mid-range at ss_m20 and by 66.0 mV at fs_85, over the range of 50 pA to 500 nA that the specification covers.

The figures below come from the signoff run of 2026-12-25 11:21 (verdict OPEN) on the RC-extracted tile, drawn from design/pixel.sizing, at the 15 corners of the kit's five processes at -20 C, 27 C and 85 C. Predicted figures come from the sizing tool's tables of the kit's models.

## Devices

| Device | Kit device | Size | Role |
|---|---|---|---|
| D1 | sky130_fd_pr__diode_pw2nd_05v5 | 1.44 um2, 4.8 um of edge | photodiode, cathode on PD |
| M1 | sky130_fd_pr__nfet_01v8_lvt | W 9.5 um, L 0.25 um, 2 fingers | load, gate and drain at VDD, source on PD |
| M2 | sky130_fd_pr__nfet_03v3_nvt | W 6 um, L 0.9 um | source follower |
| M3 | sky130_fd_pr__nfet_03v3_nvt | W 1 um, L 0.55 um | row switch, gate on SEL |
| M4 | sky130_fd_pr__nfet_01v8 | W 2 um, L 4 um | column current source, one a column, and the reference |

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 1.2 V, and down to 1.08 V |
| VSS | ground | substrate and the guard ring |
| IBIAS | current in | 1300 nA into the reference, copied 1:1 into each column source |
| SEL0 to SEL3 | input | row select: VDD connects the row's pixels to the columns, 0 V releases them |
| COL0 to COL3 | output | column lines, each driven by the selected pixel of its column |
| PD_R0C0 to PD_R3C3 | test access | photodiode node of each pixel, for injecting photocurrent in benches; leave open in use |

rl_pixel has the ports VDD, VSS, PD, SEL and COL, and veriloga/rl_pixel.va is a behavioural model with the same ports (doc/model.md).

## Supply and bias

Run the tile from 1.2 V, with the rows that must hold at 1.08 V proven there too. Feed 1300 nA into IBIAS: the reference M4 mirrors it 1:1 into every column, and the benches load each column with 1 pF. Select one row at a time by taking its SEL to VDD, with the other SEL lines at 0 V. The output then follows the light continuously, and a new row is ready to read once its column has settled. After a row change the dark end of the range settles far more slowly than the light steps below, because the select edges move PD through the follower's gate charge and only the photocurrent restores it, so the row time must allow for that.

## Transfer curve

![COL0 against photocurrent at the 15 corners](datasheet/transfer.png)

In both pictures the colour gives the temperature (blue -20 C, green 27 C, red 85 C) and the line and point type the process.

| Corner | COL at 100 pA (mV) | at 1 nA (mV) | at 100 nA (mV) | slope_mid (mV/dec) | slope_dev (%) |
|---|---|---|---|---|---|
| tt_27 | 807.4 | 752.0 | 638.0 | 56.44 | 9.20 |
| tt_m20 | 709.7 | 662.1 | 564.3 | 48.39 | 10.64 |
| tt_85 | 922.3 | 859.2 | 726.3 | 65.81 | 9.64 |
| ss_27 | 759.2 | 703.9 | 590.3 | 56.26 | 9.40 |
| ss_m20 | 661.7 | 614.3 | 516.8 | 48.23 | 10.90 |
| ss_85 | 873.9 | 810.9 | 678.3 | 65.62 | 9.45 |
| ff_27 | 855.8 | 800.4 | 686.4 | 56.50 | 9.11 |
| ff_m20 | 758.1 | 710.4 | 612.5 | 48.47 | 10.46 |
| ff_85 | 970.7 | 907.7 | 774.8 | 65.81 | 10.21 |
| sf_27 | 891.0 | 835.8 | 722.1 | 56.32 | 9.44 |
| sf_m20 | 793.8 | 746.3 | 648.5 | 48.35 | 10.89 |
| sf_85 | 1005.1 | 942.5 | 810.1 | 65.53 | 11.04 |
| fs_27 | 723.4 | 667.9 | 553.9 | 56.48 | 9.00 |
| fs_m20 | 625.4 | 577.8 | 480.1 | 48.37 | 10.42 |
| fs_85 | 839.1 | 775.5 | 642.3 | 65.97 | 8.95 |

slope_mid is the secant over the decade from 1.6 nA to 16 nA, and slope_dev the largest deviation of a quarter-decade secant from it between 50 pA and 500 nA. The local slope follows the thermal voltage, so it rises with temperature, and it climbs toward the top of the range, where the load leaves weak inversion. The derivative of the curve deviates further than these secants at the ends of the range, so the margins of log_range and log_range_hot_low_supply on the local slope itself are smaller than the specification table gives.

![Quarter-decade secants against photocurrent at the 15 corners](datasheet/slope.png)

## Step response

![COL after a 1 nA to 10 nA step at 1 us, tt 27 C, one pixel with its column source and 1 pF](datasheet/step.png)

Settling to within 2 mV of the final output on the extracted tile:

| Corner | 1 nA to 10 nA (us) | 10 nA to 1 nA (us) | 100 pA to 1 nA (us) |
|---|---|---|---|
| tt_27 | 0.236 | 0.944 | 1.787 |
| tt_m20 | 0.202 | 0.759 | 1.479 |
| tt_85 | 0.280 | 1.171 | 2.146 |
| ss_27 | 0.243 | 0.974 | 1.840 |
| ss_m20 | 0.207 | 0.784 | 1.522 |
| ss_85 | 0.288 | 1.208 | 2.208 |
| ff_27 | 0.230 | 0.909 | 1.727 |
| ff_m20 | 0.196 | 0.731 | 1.429 |
| ff_85 | 0.271 | 1.129 | 2.074 |
| sf_27 | 0.226 | 0.875 | 1.667 |
| sf_m20 | 0.192 | 0.703 | 1.378 |
| sf_85 | 0.266 | 1.089 | 2.010 |
| fs_27 | 0.248 | 1.010 | 1.905 |
| fs_m20 | 0.211 | 0.813 | 1.576 |
| fs_85 | 0.293 | 1.253 | 2.286 |

The picture is the pixel-level step deck of the sizing tool (schematic devices with the junctions as drawn), which settles in 0.212 us at tt 27 C.

## Offset

Each pixel's output differs from its neighbours' by a fixed offset, which the kit models as threshold spread. Over 40 Monte Carlo samples at tt 27 C the offset of pixel R0C0 from its tile's mean has a sigma of 4.112 mV at 1 nA, or 0.0737 decade, a signal-to-offset ratio of 13.6. In millivolts it hardly changes with the light, because a threshold step moves a weak-inversion node by the same voltage at any current.

![Offsets of R0C0 from its tile mean at 1 nA over the samples](datasheet/offsets.png)

## Low supply

At 1.08 V, ss, -20 C, 100 % of the Monte Carlo samples keep both the slope and the slope deviation rows. At the hot corners and 1.08 V the quarter-decade slope deviation reaches 12.15 % (sf_85 vdd=1.08).

## Temporal noise

At 1 nA and tt 27 C the output noise is 0.6 mV rms (the transient of the bench scatters by about 2 % from run to run). The bench reads the noise density at PD from a small-signal noise analysis (25.7 fA/rtHz from the devices at 100 kHz), adds the photocurrent's shot noise, and runs a transient with white noise of that density. The hand calculation from the same density, PD's capacitance of 12.66 fF and the follower's gain of 0.820 gives 0.58 mV, within 25 % of the bench as `make test` requires. With the physical shot noise of the load alone, kT / C at PD would give 0.47 mV: the kit's model gives M1 about twice that noise in weak inversion. Flicker noise is left out of the transient.

## Predicted against signed off

| Row | Where | Predicted | Signed off | Unit | Difference |
|---|---|---|---|---|---|
| slope_mid | ss_m20 | 48.25 | 48.23 | mV/dec | +0.0 % |
| log_range | sf_85 | 11.2 | 11.04 | % | +1.5 % |
| log_range_hot_low_supply | sf_85 vdd=1.08 | 12.35 | 12.15 | % | +1.7 % |
| settle | fs_85 | 0.2818 | 0.293 | us | -3.8 % |
| sor_1n | tt_27, sigma of 40 samples | 0.07484 | 0.07374 | dec | +1.5 % |

## Layout

![rl_tile as drawn, the column bias at the bottom and the p+ guard ring around it](datasheet/layout.png)

The pixel is 5.785 um wide and 10.53 um tall, the tile with its ring 28.45 by 50.665 um. D1 takes 1.44 um2, 2.364 % of the pixel. A closed p+ ring, contacted along its whole length and tied to VSS, surrounds the array and the column bias.

## Specification

| Row | Description | Limit | Worst | Unit | Where | Margin | Status |
|---|---|---|---|---|---|---|---|
| slope_mid | Output slope at mid-range (secant over the decade centred on 5 nA) | at least 45 | 48.23 | mV/dec | ss_m20 | +7.2 % | met |
| log_range | Largest deviation of the local slope from its mid-range value, 50 pA to 500 nA | at most 15 | 11.04 | % | sf_85, quarter-decade secants | +26.4 % | met |
| sor_1n | Offset at 1 nA in decades, one over the signal-to-offset ratio | at most 0.125 | 0.07374 | dec | tt_27, sigma of 40 samples | +41.0 % | met |
| dev_100p | Spread of the pixel's deviation from its tile's mean output at 100 pA | no limit | 4.1 | mV | tt_27, sigma of 40 samples |  | measured (stretch) |
| dev_1n | Spread of the pixel's deviation from its tile's mean output at 1 nA | no limit | 4.112 | mV | tt_27, sigma of 40 samples |  | measured (stretch) |
| dev_100n | Spread of the pixel's deviation from its tile's mean output at 100 nA | no limit | 4.123 | mV | tt_27, sigma of 40 samples |  | measured (stretch) |
| yield_low_supply | Share of samples at 1.08 V, ss, -20 C that keep rows 1 and 2 | at least 0.95 | 1 |  | ss_m20 vdd=1.08, mean of 40 samples | +5.3 % | met |
| settle | Settling of the output to 2 mV after a 1 nA to 10 nA step | at most 20 | 0.293 | us | fs_85 | +98.5 % | met |
| pitch_x | Pixel pitch, horizontal | at most 15 | 5.785 | um | the bounding box of rl_pixel | +61.4 % | met |
| pitch_y | Pixel pitch, vertical | at most 15 | 10.53 | um | the bounding box of rl_pixel | +29.8 % | met |
| fill_factor | Photodiode area over pixel area | at least 30 | 2.364 | % | tt_27 | -92.1 % | missed (stretch) |
| temporal_noise | Output temporal noise, transient with trnoise sources sized by .noise, at 1 nA | no limit | 0.6 | mV | tt_27 |  | measured (stretch) |
| sor_1n_stretch | Offset at 1 nA in decades, against a signal-to-offset ratio of 12 | at most 0.08333 | 0.07374 | dec | tt_27, sigma of 40 samples | +11.5 % | met (stretch) |
| log_range_hot_low_supply | Largest deviation of the local slope from its mid-range value, 50 pA to 500 nA, hot corners at 1.08 V | at most 15 | 12.15 | % | sf_85 vdd=1.08, quarter-decade secants | +19.0 % | met |
| col_isolation | Move of the selected output at 500 nA when the 255 other pixels of its 256-row column go from 500 nA to dark | at most 1 | 0.02039 | mV | fs_85 | +98.0 % | met |
| col_isolation_low_supply | Move of the selected output at 500 nA when the 255 other pixels of its 256-row column go from 500 nA to dark, at 1.08 V | at most 1 | 0.1058 | mV | fs_85 vdd=1.08 | +89.4 % | met |

