# Linear-log pixel study

The linear-log pixel is the 3T active pixel of Hamasaki, Terauchi and Horii, "A Novel Operation Scheme for Realizing Combined Linear-Logarithmic Response in Photodiode-Type Active Pixel Sensor Cells" (section Basic Concepts): a reset transistor M1 with its source on the photodiode node PD, the photodiode D1, a native follower M2 and a native row switch M3, read through a column source. After the reset the gate of M1 idles at an intermediate voltage VM. While PD stays above the level where M1 starts to conduct, PD falls linearly with the collected charge; under stronger light M1 carries the photocurrent in weak inversion and PD settles logarithmically, as in Mead's receptor. At 1.2 V the scheme as the paper draws it loses one of its two parts, so this study compares reset and readout schemes at every corner and writes down the scheme, the figures and the rows that the block's specification will hold. No signoff configuration exists for the block yet.

We chose a native M1 with its drain on a reset line VRST of 1.0 V (a hard reset), a VM that a replica of M1 sets, and a readout by the end sample alone against a dark reference pixel. design/linlog.sizing holds it. The other schemes are the records in study/linlog.

## The pixel and its bias

| Port of rl_ll_pixel | Use |
|---|---|
| VDD | supply, 1.2 V (1.08 V at the low-supply crossings), M2's drain |
| VSS | ground, the substrate |
| RST | M1's gate: VDD during the reset, VM through the integration |
| VRST | M1's drain: the reset line (the supply in the soft-reset schemes) |
| PD | the photodiode node, for the benches' photocurrent |
| SEL | row select, VDD in every bench here |
| COL | the column line |

| Device | Chosen size | Model |
|---|---|---|
| M1, reset | W 2, L 0.9 um | nfet_03v3_nvt |
| D1 | 4 um2, 8 um of perimeter | diode_pw2nd_05v5 |
| M2, follower | W 4, L 0.9 um | nfet_03v3_nvt |
| M3, row switch | W 1, L 0.55 um | nfet_03v3_nvt |
| M4, column source | W 2, L 4 um, 500 nA from a mirror | nfet_01v8 |
| Replica of M1 | W 2, L 0.9 um, 20 pA, source on VLOW = 0.5 V | nfet_03v3_nvt |
| Level shifter | W 1, L 1 um, on a 20 nA sink | nfet_01v8 |

The replica has the size, body and VSB of M1 at the onset of the log part, so VM is the gate voltage at which M1 carries 20 pA with its source at 0.5 V, whatever the process and temperature. A native gate sits a few hundred millivolts below its source at a few pA, so the replica cannot be diode-connected. Its drain is fed the 20 pA instead, and an nfet follower from that drain down to VM closes the loop. The replica, the shifter and their two bias currents belong to the block. The row driver that switches RST between VDD and VM is outside the tile, as are VRST, VLOW and the reference currents, and the benches model them with sources. xschem/rl_ll_pixel.sch is written from the record by `make linlog-views`; its xschem netlist has the same devices, sizes and nets as the benches' subcircuit (checked once on 2026-12-25).

## Frame sequence and sampling

A frame lasts 101 us: RST rises to VDD in 10 ns, stays there until 1 us after the frame's start, falls to VM in 10 ns, and PD integrates for the remaining 100 us. The integration is that short because at 85 C the photodiode's dark current removes 75 to 95 mV of PD in 100 us. Every bench runs two identical frames and reads the second, from a start in which PD sits at its reset level. The end sample is COL at the end of the integration, 202 us after the start. The signal of a pixel is the dark reference pixel's end sample less its own, and the dark-subtracted signal is that less the dark pixel's own (zero for this readout, but not for the cds records). The photocurrents are 1 pA x 10^(k/4) for k = 0 to 24, 2 pA, and dark. Each pixel sits on its own column with 500 nA and 1 pF.

The transients run with a largest step of 20 ns. The probes saw a reset sample move by up to 13 mV between ngspice's default step and a 20 ns step, so `study/linlog_tolerance.tcl` repeats the chosen scheme's frame bench (run of 2026-12-25, 03:46):

| Variant | knee_pa at tt_27 | swing_mv at tt_27 | decade_mv | quarter_mv | knee_pa at ff_85 |
|---|---|---|---|---|---|
| 20 ns, default tolerances (the study) | 29.26 | 297.8 | 48.13 | 46.06 | 18.43 |
| no largest step | +0.008 | +0.07 | 0 | 0 | -0.002 |
| 5 ns | -0.20 | -1.7 | 0 | 0 | -0.026 |
| reltol 1e-4 | -0.42 | -3.7 | 0 | 0 | -0.038 |

So the figures need no finer step than 20 ns: the knee moves by 1.4 % and the swing by 3.7 mV at most, against margins of 50 % and 75 mV, and the secants by 0.1 mV a decade at most (quarter_mv at ff_85 with reltol 1e-4).

## Figures

Each figure is computed by lib/rainlight/linlog.tcl from the frame bench's printed samples, and tests/linlog.test holds the extraction.

| Figure | Definition |
|---|---|
| knee_pa | The photocurrent where the dark-subtracted signal first departs by 5 % from the line through the origin fitted by least squares to its values at 1 and 2 pA, going up from 1 pA. Between two grid points the departure is interpolated linearly in log photocurrent. A curve that departs already at 1 pA, or never, has no knee. |
| swing_mv | The dark-subtracted signal at the knee, interpolated the same way. |
| decade_mv | The least decade secant of the signal from 1 nA to 1 uA: S(10 I) - S(I) for I = 1 nA x 10^(k/4), k = 0 to 12. |
| quarter_mv | The least secant between neighbouring grid points from 2 pA to 1 uA, in mV a decade (2 pA to 3.16 pA is 0.2 decade, the others a quarter decade). It finds a flat spot in the hand-over from the linear to the log part. |
| lag_mv | A pixel at 1 uA for three frames and at 10 pA from the fourth (the light changes inside the fourth frame's reset) against a pixel at 10 pA throughout, both read at the end of the fourth frame. drift_mv is the largest move of the 1 pA signal at frames 3, 4, 5, 10 and 20 from frame 2. |
| offset_dec | 40 pixels at tt 27 C under the kit's mismatch (section tt_mm, seed 2300), each on its own column source: the standard deviation of the end sample at 100 nA, with no per-pixel dark frame, over the mean local slope from 100 nA / 10^0.25 to 100 nA x 10^0.25. |
| yield | 40 pixels at ss -20 C and 1.08 V under mismatch (ss_mm, seed 2300), each read over the whole grid with its own dark step subtracted. A sample keeps when its knee_pa, swing_mv, decade_mv and quarter_mv all hold their limits below. The yield is the share that keeps. |

The yield Monte Carlo splits its 27 photocurrents among nine decks of one netlist and seed. ngspice draws the same mismatch for the same netlist and seed, and one check of two such decks gave every sample the same end sample at 1 nA to the last digit (0 V apart, against a spread of 6.1 mV).

## The schemes

Every record was run by `make linlog` on 2026-12-25 (03:40, 191 s on 8 cores) at the 15 corners and at 1.08 V at ss and fs, -20 C and ff, sf and fs, 85 C. The table gives each figure's worst over those 20 conditions, from `bin/rainlight linlog-summary build/linlog`, and the lag bench at tt 27 C and ff 85 C.

| Record | M1, reset, VM, readout | knee_pa | swing_mv | decade_mv | quarter_mv | COL at 1 uA (mV) | lag, drift (mV) |
|---|---|---|---|---|---|---|---|
| soft_cds | lvt W 1 L 0.5, drain on VDD, VM 0.6 V, reset sample less end sample | none at 14 conditions | none at 14 | -1.4 at fs_m20 | -2.1 at fs_m20 | 134 | 0.072, 4.51 at tt_27; 1.96, 5.52 at ff_85 |
| soft_dark | as soft_cds, end sample against the dark output | none at 15 conditions | none at 15 | 52.3 | 48.9 | 134 | 3.78, 87.3 at tt_27; 4.62, 8.51 at ff_85 |
| hard_native_after | native W 2 L 0.9, VRST 1.0 V, VM 0.2 V, sample 0.5 us after the reset less end sample | none at 2 conditions | none at 2 | -147 at sf_85_1v08 | -225 at ff_85_1v08 | 219 | 0, 0 |
| hard_native_fixed | native, VRST 1.0 V, fixed VM 0.2 V, dark reference | 10.5 at sf_85 | 119 at sf_85 | 40.7 at fs_m20_1v08 | 39.0 | 47 at fs_m20_1v08 | 0.001, 0.001 |
| hard_lvt_replica | lvt W 1 L 0.5, VRST 0.7 V, lvt replica at 20 pA from 0.45 V, dark reference | 3.3 at ss_m20_1v08 | 40 at sf_85 | 49.8 | 46.6 | 86 at fs_m20_1v08 | 0, 0.005 |
| hard_native_replica | native, VRST 1.0 V, replica at 20 pA from 0.7 V, dark reference | 4.3 at sf_85 | 47 at sf_85 | 41.8 | 39.0 | 321 | 0, 0.001 |
| hard_native_replica_cds | as hard_native_replica, sample at the end of the reset less end sample | 4.3 at sf_85 | 47 at sf_85 | -0.9 at fs_m20_1v08 | -1.1 | 321 | 0, 0.001 |
| linlog (chosen) | native, VRST 1.0 V, replica at 20 pA from 0.5 V, dark reference | 15.0 at sf_85 | 175 at sf_85 | 41.4 at fs_m20_1v08 | 39.2 at ss_m20_1v08 | 166 at fs_m20_1v08 | 0.001, 0.001 at ff_85 |

The benches see what the plan's probes saw, each at one corner:

- soft_cds at tt_27: the signal is 432, 436 and 440 mV at 1 nA, 10 nA and 1 uA (the probe: 412, 413 and 413 mV). The soft reset follows the light, so the same-frame signal is flat from 1 nA up.
- soft_dark at tt_27: the 1 pA signal is 94.9, 105.8, 127.4, 169.5 and 182.2 mV after 2, 3, 5, 10 and 20 frames (the probe: 94, 106, 130, 172 and 180 mV). The reset level carries earlier frames, and at the other 14 conditions the fit at 1 and 2 pA already misses the 1 pA point by more than 5 %.
- hard_native_after at tt_27: the signal falls from 391.6 mV at 1 nA to 312.0 mV at 10 nA, a decade secant of -79.6 mV. It is negative at all 20 conditions, because PD has already moved when the sample is taken 0.5 us after the reset.

A hard reset removes the history at every condition (lag and drift at most 0.005 mV). The readout must then use the end sample alone. Sampling the reset level while RST is still high (hard_native_replica_cds) keeps the follower's offset out, but the top decade flattens at the cold corners (decade_mv -0.9 at fs -20 C, 1.08 V), most likely because M1, with 0.08 V between RST and VRST there, cannot hold PD at VRST against 1 uA during the reset. A fixed VM of 0.2 V works at the hot corners but leaves COL at 47 mV at fs -20 C, 1.08 V, where the column source is out of saturation. The replica holds the log onset at its source voltage at every corner, so COL at 1 uA stays at 166 mV or more. With its source at 0.7 V the linear part is too short at the hot corners (knee 4.3 pA at sf 85 C). At 0.5 V the swing at sf 85 C grows from 47 to 175 mV and the knee is 15 pA or more everywhere. An lvt M1 reaches its knee at only 3.3 pA at ss -20 C, 1.08 V, where RST at VDD gives it 0.38 V of gate drive over its 0.7 V reset line. A current of 5 pA in the replica instead of 20 pA moved the knee by under 10 % and lowered COL at 1 uA by 7 to 22 mV, in single frame-bench runs of 2026-12-25 (about 03:33) at sf 85 C, sf 85 C at 1.08 V, fs -20 C at 1.08 V and ss -20 C, so 20 pA stays.

## The chosen scheme at every condition

From the `make linlog` run of 2026-12-25 (03:40), build/linlog/linlog.tsv. gain is the fitted line's slope at 1 and 2 pA.

| Condition | knee_pa | swing_mv | gain (mV/pA) | decade_mv | quarter_mv | COL at 1 uA (mV) |
|---|---|---|---|---|---|---|
| tt_m20 | 31.9 | 325 | 10.73 | 41.6 | 39.4 | 224 |
| tt_27 | 29.3 | 298 | 10.56 | 48.1 | 46.1 | 239 |
| tt_85 | 19.9 | 197 | 10.29 | 56.0 | 50.7 | 259 |
| ss_m20 | 32.9 | 310 | 9.95 | 41.7 | 39.4 | 196 |
| ss_27 | 32.6 | 302 | 9.78 | 48.2 | 46.1 | 211 |
| ss_85 | 22.9 | 214 | 9.53 | 56.1 | 50.7 | 229 |
| ff_m20 | 22.1 | 253 | 11.74 | 41.6 | 39.4 | 252 |
| ff_27 | 21.4 | 241 | 11.57 | 48.1 | 46.1 | 268 |
| ff_85 | 18.4 | 197 | 11.28 | 56.0 | 50.1 | 292 |
| sf_m20 | 20.5 | 245 | 12.42 | 41.6 | 39.4 | 279 |
| sf_27 | 20.2 | 237 | 12.24 | 48.1 | 46.1 | 296 |
| sf_85 | 15.0 | 175 | 11.94 | 56.1 | 48.5 | 332 |
| fs_m20 | 33.2 | 300 | 9.53 | 41.6 | 39.4 | 169 |
| fs_27 | 33.0 | 293 | 9.36 | 48.1 | 46.1 | 184 |
| fs_85 | 26.5 | 236 | 9.12 | 56.0 | 50.7 | 201 |
| ss_m20 at 1.08 V | 34.1 | 313 | 9.70 | 41.5 | 39.2 | 192 |
| fs_m20 at 1.08 V | 33.8 | 302 | 9.39 | 41.4 | 39.2 | 166 |
| ff_85 at 1.08 V | 19.0 | 199 | 11.06 | 55.7 | 50.4 | 288 |
| sf_85 at 1.08 V | 17.9 | 199 | 11.68 | 55.8 | 48.4 | 327 |
| fs_85 at 1.08 V | 32.1 | 272 | 8.95 | 55.8 | 50.5 | 198 |

The lag bench reads 0 and 0.001 mV of lag and 0.001 mV of drift at tt 27 C and ff 85 C. The offset Monte Carlo gives a spread of 6.11 mV at 100 nA over a local slope of 57.5 mV a decade, 0.106 decade. All 40 samples at ss -20 C, 1.08 V keep the four figures, the least of them reading a knee of 33.9 pA, a swing of 312 mV, a decade secant of 41.5 and a quarter-decade secant of 39.2 mV a decade.

## Hand calculation

At tt 27 C the linear part is ΔCOL = A x I x T / C_PD, with T = 99.99 us. C_PD with PD 15 mV under VRST: D1 3.995 fF and M1's source 0.702 fF (the photodiode's junction table, by area and perimeter: an approximation for M1's n+ source, which sits in the native device's unimplanted substrate rather than in p-well), the gate overlaps 1.937 fF (0.290 fF a um from the native card's cgso and cgsl: M1's 2 um to RST, M2's 4 um to VDD, and M2's 4 um to FS times 1 - A), and M2's intrinsic gate charge 1.242 fF (cgg less A times cgs, from the op, since the tables hold no gate charge), 7.876 fF in all. The tables give the follower's gain A = gm / (gm + gmb + gds) = 0.832 at 500 nA. The linear gain is then 0.832 x 99.99 us / 7.876 fF = 10.56 mV/pA, against 10.56 mV/pA fitted on the frame bench (10.557 against 10.561).

In the log part M1's gate is fixed and its source is PD, so PD moves by UT ln 10 a decade (59.5 mV at 27 C), and COL by that times A. With the follower at the PD that COL reads at 3.16 nA (0.487 V), A = 0.835 and the secant is 49.7 mV a decade, against 48.1 mV from 1 to 10 nA on the bench. We did not trace the 3 %; the hand figure leaves out M1's drain and body terms in weak inversion. A factor of 2 in either capacitance or gain would show as 50 % or more, and a slope factor n of about 1.3 wrongly taken into the log part as about 30 %. The calculation runs in `make linlog` (build/linlog/linlog.tsv, lines "hand").

## Proposed rows

Each limit is proposed from this study. Margins are against the worst of the 20 conditions in the `make linlog` run above.

| Row | Figure | Limit | Binding condition | Figure there | Margin |
|---|---|---|---|---|---|
| knee | knee_pa | at least 10 pA | sf_85 | 15.0 pA | +50 % |
| swing | swing_mv | at least 100 mV | sf_85 | 175 mV | +75 % |
| log slope | decade_mv | at least 38 mV/dec | fs_m20 at 1.08 V | 41.4 mV/dec | +9.0 % |
| hand-over | quarter_mv | at least 30 mV/dec | ss_m20 at 1.08 V | 39.2 mV/dec | +31 % |
| lag | lag_mv after 3 frames at 1 uA | at most 1 mV | ff_85 | 0.001 mV | - |
| offset | offset_dec at 100 nA, tt 27 C, 40 samples | at most 0.15 decade | tt_27 | 0.106 decade | +29 % |
| low-supply yield | share of 40 samples at ss -20 C, 1.08 V keeping knee, swing, log slope and hand-over | at least 0.95 | ss_m20 at 1.08 V | 1.00 | +0.05 |

The log slope's margin is small by nature: at -20 C, UT ln 10 times the follower's gain is 50.2 x 0.83 = 41.7 mV a decade, and only a follower with less body effect would raise it. The offset has the 11 % spread of a 40-sample sigma within its margin. The tile that follows is drawn from design/linlog.sizing, and its benches are these benches on the extracted tile, so each row reads the same figure there.
