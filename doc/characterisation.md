# Characterisation

The sizer works from tables of the kit's devices rather than from hand formulas, so that the slope, headroom and offset budgets of the pixel come from the same models that signoff simulates. We tabulate the four transistors of the pixel and its column bias, the n+ junction of the photodiode and the lvt load's own source junction at the 15 corners of the specification (tt, ss, ff, sf and fs at -20, 27 and 85 C), from the kit's combined library (`libs.tech/combined/sky130.lib.spice`, sections tt to fs, and tt_mm to fs_mm for mismatch). Every table is built by `make tables` under build/tables and is never committed.

## Tables

Each transistor table holds one DC sweep of VGS for every combination of W, L, VDS and VSB. All four terminals are stacked on the source, so VDS and VSB stay fixed along the sweep. The pfet is tabulated in magnitudes (VSG, VSD and VBS). Widths are those of one instance (nf = 1), and the predictor reads a device of nf fingers at the width of one finger.

| Device | Used as | Finger widths (um) | Lengths (um) | VGS (V) |
|---|---|---|---|---|
| nfet_01v8_lvt | M1, the load | 1, 3, 5, 7, 40 | 0.15, 0.25, 0.35, 0.5, 0.7, 1, 2, 4 | -0.3 to 1.2 |
| pfet_01v8_lvt | the pfet load option | 0.42, 0.55, 1, 3, 5, 7, 20 | 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 | -0.3 to 1.2 |
| nfet_03v3_nvt | M2 and M3 | 0.42, 0.695, 0.7, 0.995, 1, 2, 3.995, 4, 8 | 0.5, 0.595, 0.6, 0.7, 0.8, 0.9, 0.905 | -0.9 to 1.2 |
| nfet_01v8 | M4, the column source | 4 | 0.5, 1, 2, 4, 8 | -0.3 to 1.2 |

| Axis | Points |
|---|---|
| VGS | 25 mV steps |
| VDS | 0.05 to 0.15 V in 10 mV steps, then 0.175, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0 and 1.2 V. The lvt nfet also has 20 to 45 mV in 5 mV steps. The native device has 0.5 mV to 50 mV at four points a decade, and between 0.05 and 0.15 V only 0.05, 0.08, 0.10, 0.12 and 0.15 V |
| VSB | 0 to 1.2 V in 0.2 V steps |

M1 sits at VDS 0.10 V and VSB 1.10 V at the dark, hot end, where gds/ID bends sharply, so the VDS axis is fine below 0.15 V and VSB reaches 1.2 V. The native device was thinned there to bring `make tables` under five minutes (see Runs); in check-prediction that moved the pixel rows' slope_dev by at most 0.09 points (small_m2 at sf_85, 1.08 V, +0.10 to +0.19 points, where M2 sits near 0.1 V of VDS) and no native case's VGS or gm at the printed precision. A load about 3.5 times wider than the first tile's sits near 50 mV there, hence the lvt's points down to 20 mV. The selected row switch M3 sits at a few millivolts of VDS, hence the native device's log-spaced low end.

### Model bins

The kit's transistors are binned BSIM4 cards, one `.model NAME.N` card for each range of L and W. lib/rainlight/bins.tcl reads the ranges (lmin, lmax, wmin and wmax) from the kit's `continuous/models_fet.spice` and picks a card as ngspice 45 does. The kit's start-up file sets `ngbehavior=hsa`, under which ngspice bins on the width of one finger, and a size belongs to a card when min <= size < max. A size exactly on an edge therefore belongs to the upper card, and the native device's top length edge (0.908 um) is refused. Sizes are held as whole counts of the 5 nm grid (lib/rainlight/grid.tcl) and compared with the edges in picometres, so a size stepped in floating point, such as 0.30000000000000004, lands on its grid point. tests/bins.test compares the card picked for twelve native sizes on and beside the edges with the card that ngspice's `showmod` names.

| Device | Model | L edges (um) | W edges (um) |
|---|---|---|---|
| nfet_03v3_nvt | ntvnative_model, 8 cards | 0.5, 0.6, 0.908 | 0.42, 0.7, 1, 4, 101 |
| nfet_01v8_lvt | nlowvt_model, 40 cards | 0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8, 20.2 | 0.42, 1, 3, 5, 7, 1010 |
| pfet_01v8_lvt | plowvt_model, 42 cards | 0.35, 0.5, 1, 1.5, 2, 4, 8, 20.2 | 0.42, 0.55, 1, 3, 5, 7, 1010 |
| nfet_01v8 | nshort_model, 48 cards | 0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8, 20.2 | 0.42, 0.55, 1, 3, 5, 7, 1010 |

The native cards were converted from discrete models and do not join. Across its length edge at 0.6 um the threshold steps by about 0.3 V, and inside the short bin the weak-inversion gm/ID is 25 per volt against 34. The native table therefore has a node a grid step either side of every edge (a node on the edge belongs to the upper card), and the predictor blends only the nodes of the size's own card. A card without nodes of its own stops the predictor rather than borrowing a neighbour's. The nodes follow from the cards, so a change of kit shows up as a change of nodes.

The lvt cards join. In one-off runs of the gate servo below (W 8, VDS 0.3 V, VSB 0.5 V, tt 27 C and sf 85 C, 0.1 nA and 100 nA a square), VGS at L 0.245 and 0.495 um differed from L 0.25 and 0.5 um by at most 0.7 mV, and gm/ID by 0.3 %. Inside each width card the lvt threshold moves linearly in 1/W and it is flat above 7 um. A finger of W 6 sits 1.1 to 2.7 mV above W 8 in VGS, with gms/ID up to 1.4 % apart at the dark end (sf 85 C, 1 pA a square), which enters the slope there directly. The lvt devices therefore have nodes on their width edges, interpolated in 1/W, but blend across their cards.

### The store

Every run writes its rows into a small SQLite file of its own (`DEVICE/CORNER.db`, `.mismatch.db` and `.source.db`), because runs side by side must not share a database. `rainlight store` then merges them into build/tables/tables.db with Tcl's own sqlite3 package (Debian's libsqlite3-tcl), together with the bins of every transistor. The merge fails, naming the file, when a table is missing or empty, a key repeats, a transistor table lacks a node of its full grid, or a sweep is not as long as its VGS axis. The predictor opens the store read-only and reads only the nodes around the point it is asked for, and keeps them for the rest of the run.

| Table | Key | Holds |
|---|---|---|
| sweeps | device, process, temperature | the VGS axis |
| nodes | device, process, temperature, w, l, vds, vsb | id_wl (ID over W/L, A), gm_id, gms_id, gmb_id and gds_id (1/V), each along VGS |
| mismatch | device, process, temperature, w, l, vds, vsb, density | vgs (mean, V), sigma_vgs (V), sigma_area (sigma x sqrt(WL), V um) |
| junctions | device, process, temperature, vr | leakage, conductance and capacitance per um2, per um of perimeter and per um of gate width |
| bins | device, card | lmin, lmax, wmin and wmax (pm) |

Lengths are counts of the 5 nm grid, voltages whole microvolts and temperatures whole degrees, so every key compares exactly and one corner's rows never mix with another's. A node's sweeps are blobs of little-endian 32-bit floats, which keep about seven digits. Reading a node checks that each blob is whole and holds no NaN or infinity, and names the device, corner and node where one does. gms is gm + gmb + gds, the conductance seen from the source. The store is about 720 MB and build/tables 1.4 GB in all.

## Mismatch

The mismatch tables come from 200 instances of each size in one netlist, because the kit draws an independent threshold for every instance. Each instance carries a fixed share of one master current (W/L times a current density) at the condition's VDS and VSB. Its gate has no other path than a current-controlled source that returns the drain current, so the operating point sets VGS exactly where the drain carries that share.

| Device | Widths (um) | Lengths (um) | Conditions |
|---|---|---|---|
| nfet_01v8_lvt | 1, 5, 40 | 0.15, 0.25, 0.35, 0.5, 1, 4 | VDS 0.6 V, VSB 0 at 0.1 pA, 1 pA, 1 nA, 1 uA and 10 uA a square |
| pfet_01v8_lvt | 0.42, 1, 20 | 0.35, 0.5, 1, 2, 4 | VDS 0.6 V, VSB 0 at 1 pA, 1 nA, 1 uA and 10 uA a square |
| nfet_03v3_nvt | 0.42, 0.695, 0.7, 0.995, 1, 3.995, 4, 8 | 0.5, 0.595, 0.6, 0.75, 0.905 | the same four, then the triode column |
| nfet_01v8 | 4 | as its DC table | the same four |

A wide load reaches about 0.5 pA a square at 50 pA, so the lvt starts a decade lower. The nfet_01v8 at fs, 27 C failed its op there in both orders we tried (gmin and source stepping both fail), and M4 never works there, so it keeps the four densities.

The triode column serves the selected row switch M3. In deep triode the spread of VGS grows with the current over VDS. At W 1, L 0.5, tt 27 C and VSB 0.8 V it is 15.7 mV in saturation, 18.8 mV at 300 nA and 2 mV, 25.0 mV at 300 nA and 1 mV. A one-off study of 200 instances at 84 bias points (VDS 0.5 to 20 mV, VSB 0, 0.4 and 0.8 V, 30 nA to 3 uA, and two more sizes) found that the spread depends on the current over VDS alone, within 0.3 % for points of equal ratio, and that VSB moves it by at most 2 % where M3 works. The kit draws mismatch as a threshold shift only, and in triode VGS moves by up to 2.7 times that shift. The column is therefore one VDS and one VSB (2 mV, 0.8 V) at four densities half a decade apart, 17.8, 56.2, 178 and 562 nA a square, and the predictor reads it at the density scaled by 2 mV over the point's VDS. With seven densities a quarter of a decade apart the column's interpolation was within 1.6 % of the study's 159 reachable points over M3's range; the column was halved to bring `make tables` under five minutes, and the study was not run again against the four. check-prediction's m3_triode (300 nA at 1.3 mV) reads +0.2 % with them. Below its lowest density the spread is within 2 % of saturation's, and the column's lowest value is taken.

A deck's time is the kit's parse (about 0.4 s), the setting up of its instances (about 1 ms each) and its ops (about 40 ms an op for 400 native instances), and it grows faster than the count of instances: ten native sizes at 11 conditions took 27 s in one deck of 2000 instances and 10 s in five decks of 400 (one-off runs side by side with three others, 2026-12-24). The sizes are therefore shared among decks of 400 instances, two sizes a deck. Each deck runs its conditions at -20, 27 and 85 C in turn (`option temp`), so its instances are set up once and keep their draws at the three temperatures, as a real set of devices would. The subcircuits of these four devices in the kit's model file do not use `temper`, so temperature enters through BSIM4 alone; in a one-off comparison the ops of a native deck switched from -20 C to 85 C wrote the same raw file, digit for digit, as the same deck written at 85 C. A mismatch run is therefore one device at one process, 20 runs in all. The conditions run in one deck from low to high density, because an op at a high triode density fails from a cold start. Each deck has its own fixed seed (`.option seed`), 100000 plus 10000 times the device's index, 1000 times the process's and the deck's share.

One run of 200 instances is much faster than 200 runs of one (`rainlight mismatch-speed nfet_03v3_nvt tt 27 20`, W 0.42, L 0.5, one op at 1 nA a square, runs one after another on one core, run of 2026-12-24 after the changes of this section; the run of 2026-12-23 gave 151, when every run read the kit's whole library):

| Way | Runs | Wall time |
|---|---|---|
| 200 instances in one netlist | 1 | 0.52 s |
| one instance a run | 20 | 4.52 s, so 45.2 s for 200 |
| ratio | | 87 |

The tables' own sampling noise is that of 200 draws a size: about 5 % on each sigma. `study/mismatch_seeds.sh` draws the tt mismatch tables of the lvt and the native device again in scratch copies with four other seed bases and prints the shipped pixel's predicted offset sigma at tt, 27 C and 1 nA from each (run of 2026-12-24, on the tables of the Runs section below):

| Seed base | Predicted sigma at 1 nA |
|---|---|
| the project's | 4.684 mV, 0.0858 decade |
| 2 | 4.394 mV, 0.0804 decade |
| 3 | 4.122 mV, 0.0755 decade |
| 4 | 4.079 mV, 0.0747 decade |
| 5 | 4.481 mV, 0.0820 decade |

Their mean is 4.352 mV and their standard deviation 0.253 mV, 5.8 %. The tables before this section's changes (other decks, other seeds) gave 4.191 mV. M2 sets about 80 % of the variance, and its sigma comes from a single size of the table (W 4, L 0.905 and L 0.75), so the prediction carries about one table entry's noise. Against the tool's own 200-pixel Monte Carlo (4.219 mV) the six draws read -3.3 % to +11.0 %.

## Junctions

The photodiode junction is tabulated on two diodes of equal area, a 100 um square (10000 um2, 400 um) and a 1 um by 10000 um strip (20002 um), so that the difference between them is edge alone. Leakage and conductance are taken less gmin, which ngspice puts across every junction.

M1's source stripe on PD is an n+ junction of the lvt card itself, whose leakage differs from the diode card's (about half of it for the stripe). It is tabulated from the card's own source-junction figures (ibs, gbs and capbs) of four off devices (as, ps and W of 10, 20, 8; 30, 40, 8; 10, 40, 16; 20, 60, 12, in um2 and um, L 0.35 um), with source and drain at the reverse bias. BSIM4 with perMod 1 takes the sidewall as ps less the gate width, so each figure splits into parts per um2 of as, per um of ps and per um of W, and a constant part that must stay under a thousandth of the figure (or under the tenth digit of the gmin taken off it). At tt, 85 C and 1 V the card gives 0.837 pA/um2 and 0.183 pA/um of field edge. For one finger of W 6 as Magic extracts it (as 0.84 um2, ps 6.28 um) that is 0.75 pA.

## Runs

`make tables` starts one run per table under `make -j`, the mismatch runs first because they are the longest. Each ngspice run has its own folder under build/runs/characterise, one thread (`set num_threads=1`) and every input written before it starts. A run fails on any error or failed-measure line in its log, a missing or non-numeric value, a sweep or raw file with the wrong count of points or a value that is not finite, or a non-zero exit, and the error names its folder. Where gmin and source stepping fail, ngspice 45 would take the last point of a short transient as the operating point; every deck turns that off with `optran 1 1 1 0 1u 0`, so such an op fails instead.

| Tables | Runs |
|---|---|
| Transistor DC tables | 60 (4 devices at 15 corners) |
| Junction tables | 15 |
| Source junction tables of the lvt | 15 |
| Mismatch tables | 20 (4 devices at 5 processes, each at the three temperatures), in decks of 400 instances |

Every deck of the tool (tables, check-prediction and the Monte Carlo) holds the kit's library section of its corner written out line by line, its `.param` lines and its includes made absolute, rather than a `.lib` line. For one `.lib` line ngspice reads every section of sky130.lib.spice and all their includes, about 8 s for the 19 sections, where the section's own lines take under half a second. lib/rainlight/ngspice.tcl reads the section and refuses anything in it but comments, `.param` and includes. tests/ngspice.test runs a native device both ways at tt, and two instances both ways under tt_mm with one seed, and holds them equal digit for digit; a native DC table and a mismatch deck written both ways also gave the same files (one-off runs, 2026-12-24). The DC sweeps and the mismatch ops are written as binary raw files and read in Tcl, which took about a third of a DC run less than ngspice's text output; the tables' figures are the same to the 32-bit floats that the store keeps.

Each table run writes its wall time under build/tables/profile, and the table rule prints the profile, summed by device and kind, into build/tables/profile.txt (`bin/rainlight profile`). On this 8-core machine, before and after the changes of this section (the DC sweeps of the same tables, the mismatch tables in new decks):

| Device | Kind | Runs before | Sum before (s) | Runs after | Sum after (s) |
|---|---|---|---|---|---|
| nfet_03v3_nvt | mismatch | 15 | 3100.0 | 5 | 536.9 |
| nfet_01v8_lvt | mismatch | 15 | 1999.2 | 5 | 269.8 |
| pfet_01v8_lvt | mismatch | 15 | 1842.5 | 5 | 253.9 |
| nfet_03v3_nvt | dc | 15 | 961.2 | 15 | 494.3 |
| pfet_01v8_lvt | dc | 15 | 561.0 | 15 | 240.1 |
| nfet_01v8_lvt | dc | 15 | 502.7 | 15 | 249.0 |
| nfet_01v8 | mismatch | 15 | 323.4 | 5 | 70.2 |
| nfet_01v8 | dc | 15 | 169.4 | 15 | 33.7 |
| diode_pw2nd_05v5 | dc | 15 | 166.5 | 15 | 7.0 |
| nfet_01v8_lvt | source | 15 | 157.7 | 15 | 7.4 |
| every run | | 150 | 9783.6 | 110 | 2162.2 |
| `make tables`, wall | | | 20 min 44 s | | 4 min 44 s |

Before is `make tables` of 2026-12-24 15:39 on the code of commit c76615d with the timing added; after is a clean `make tables` of 2026-12-24 18:14, both with nothing else running. The junction, source and nfet_01v8 runs were almost all the kit's library read for a `.lib` line. The means, one at a time:

- the library section written out, which took about 8 s off every ngspice run;
- mismatch decks of 400 instances rather than 2000, each at the three temperatures, which cut the native mismatch from 3100 s to about 580 s of runs;
- binary raw files for the DC sweeps and the mismatch ops;
- the native device's VDS axis thinned between 0.05 and 0.15 V (29 points to 23), its triode column halved (seven densities to four), and the mismatch lengths of the lvt (eight to six) and the pfet (eight to five) thinned. These cost some accuracy, which check-prediction shows (below and in doc/prediction.md).

The same machine is not always as fast: the same code before the last item took 4 min 26 s in one build and 5 min 15 s in another (sums of 2002 s and 2420 s), so the wall time above carries about a fifth of noise. KLU, tried on the DC sweeps, was slower than ngspice's own solver in repeated runs and its first op of an lvt mismatch deck at 0.1 pA a square failed at ff, -20 C, so it is not used.

## Prediction

`rainlight predict DEVICE W L ID CORNER TEMP [VDS VSB [NF]]` gives gm, gms, gmb, gds, VGS and sigma(VGS). It picks the size's card, and at every neighbouring node of W, L, VDS and VSB that the card allows it finds the current density ID L / W along the VGS sweep, interpolating in log density. It then blends the nodes with weights taken in 1/W (of one finger), log L, log VDS and VSB. The conductance ratios are blended in log, VGS in volts. Below 50 mV of VDS the native device is read at each VDS node at the density scaled by that node's VDS over the point's, because in deep triode its current is proportional to VDS. sigma(VGS) is the tabulated sigma x sqrt(WL), interpolated in log density, log L and 1/W, over sqrt(WL). A point off any axis, a density outside a node's sweep or a size in no card stops the predictor with the axis or size named. Nothing is extrapolated.

As a hand check, in deep weak inversion and at a length where DIBL is small, gm/ID should be 1/(n UT) with n = 1 + gmb/gm. For the lvt nfet at W 10, L 1.5, 1 pA a square, VDS 0.6 V and VSB 0 at tt, 27 C the predictor gives gm/ID within 5 % of 1/(n UT) with UT 25.865 mV (tests/predict.test, hand-1). The relation is a long-channel one. At L 0.35 gms/ID is 35.7 per volt rather than 1/UT = 38.7, so M1's source-driven slope must be read from the table and not from 1/UT.

## Prediction against ngspice

`make check-prediction` runs every case of tests/cases/untabulated.tcl directly in ngspice and compares. The op run holds the case's VDS and VSB and solves the gate for the case's drain current, the same way as the mismatch decks, and fails if the drain current is more than a part in a thousand off. The sigma run uses 200 instances at the same bias under the mismatch library, with seed 5000 plus the case's index, so it shares no draws with the tables. A source case runs the lvt card's junction alone at its bias. Bounds are 10 mV for VGS on every transistor case (our own bound), 10 % for gm, leakage and capacitance and 25 % for sigma, gds, gm/gds and the junction conductance.

The cases hold the load at its dark, hot point and in two fingers of W 6, the lvt a grid step either side of its L edge at 0.25 um and at 32 mV of VDS, one native size inside each of the eight native cards, a grid step either side of each native width edge, the follower at W 4 and the switch at W 1, L 0.5 (both exactly on edges), the selected switch in deep triode, the pfet option, the column source, M1's stripe and D1. Results of `bin/rainlight check-prediction -j 8` on 2026-12-24 18:20, on the tables of the Runs section (run folders build/runs/check):

| Case | Device, W/L (um) | Corner | Bias | VGS | gm | sigma | Other |
|---|---|---|---|---|---|---|---|
| m1_dark | lvt, 16/0.35 in 2 fingers | sf_85 | 50 pA, VDS 0.10, VSB 1.10 | -0.8 mV | -0.0 % | +3.4 % | gds +0.0 % |
| m1_fingers | lvt, 12/0.35 in 2 fingers | ff_85 | 200 pA, VDS 0.15, VSB 1.0 | -0.5 mV | -0.0 % | -4.3 % | gds +0.0 % |
| lvt_l0245 | lvt, 8/0.245 | tt_27 | 1 nA, VDS 0.3, VSB 0.5 | -1.5 mV | -0.2 % | -0.0 % | |
| lvt_l0255 | lvt, 8/0.255 | tt_27 | 1 nA, VDS 0.3, VSB 0.5 | -0.2 mV | -0.1 % | -6.4 % | |
| lvt_low_vds | lvt, 30/0.3 in 2 fingers | sf_85 | 50 pA, VDS 32 mV, VSB 1.15 | +0.2 mV | -0.2 % | +0.8 % | gds +0.1 % |
| lvt_l030 | lvt, 12/0.3 | tt_27 | 5 nA, VDS 0.3, VSB 0.85 | +1.0 mV | -0.2 % | +4.4 % | |
| lvt_vsb060 | lvt, 3/0.6 | ss_m20 | 100 nA, VDS 0.6, VSB 0.6 | +0.5 mV | -0.1 % | +1.4 % | |
| lvt_long | lvt, 20/1.5 | ff_85 | 1 uA, VDS 0.2, VSB 0 | +2.1 mV | -0.4 % | -3.6 % | |
| lvt_bright | lvt, 5/0.45 | fs_27 | 500 nA, VDS 0.12, VSB 0.5 | +1.1 mV | -0.1 % | +4.8 % | |
| m3_triode | native, 1/0.5 | tt_27 | 300 nA, VDS 1.3 mV, VSB 0.82 | +0.1 mV | +0.0 % | +0.2 % | gm/gds +0.0 % |
| m3_edges | native, 1/0.5 | tt_27 | 100 nA, VDS 0.5, VSB 0.3 | -0.2 mV | -0.2 % | -0.3 % | |
| m2_follower | native, 4/0.9 | sf_85 | 1.3 uA, VDS 0.3, VSB 0.8 | +0.2 mV | -0.1 % | +2.2 % | |
| nvt_w042 | native, 0.42/0.9 | tt_27 | 100 nA, VDS 0.4, VSB 0.4 | +0.2 mV | -0.1 % | +13.4 % | |
| nvt_w8 | native, 8/0.9 | sf_85 | 1.3 uA, VDS 0.25, VSB 0.9 | -0.0 mV | -0.1 % | -5.7 % | |
| nvt_l075 | native, 6/0.75 | fs_m20 | 300 nA, VDS 0.3, VSB 0.6 | -0.1 mV | -0.0 % | -0.9 % | |
| nvt_l055 | native, 2/0.55 | ss_27 | 10 nA, VDS 0.08, VSB 0.3 | -3.9 mV | -0.7 % | -4.9 % | |
| nvt_bin_narrow_short | native, 0.55/0.55 | tt_27 | 30 nA, VDS 0.3, VSB 0.5 | -3.4 mV | -1.3 % | -5.9 % | |
| nvt_bin_narrow_long | native, 0.6/0.65 | ff_85 | 100 nA, VDS 0.2, VSB 0.7 | -0.5 mV | -0.1 % | +3.0 % | |
| nvt_bin_mid_short | native, 0.85/0.58 | sf_m20 | 200 nA, VDS 0.4, VSB 0.3 | -1.0 mV | -1.4 % | +3.7 % | |
| nvt_bin_mid_long | native, 0.8/0.9 | tt_27 | 100 nA, VDS 0.3, VSB 0.5 | -0.1 mV | -0.1 % | +2.1 % | |
| nvt_bin_wide_short | native, 2.5/0.52 | fs_85 | 1 uA, VDS 0.15, VSB 0.9 | -2.9 mV | -1.2 % | +20.9 % | |
| nvt_bin_wide_long | native, 3/0.85 | ss_m20 | 3 nA, VDS 0.5, VSB 0.4 | -0.1 mV | -0.0 % | -3.1 % | |
| nvt_bin_widest_short | native, 4/0.58 | tt_27 | 1 uA, VDS 0.3, VSB 0.5 | -1.6 mV | -1.1 % | -4.2 % | |
| nvt_bin_widest_long | native, 5.5/0.62 | sf_85 | 500 nA, VDS 0.25, VSB 0.8 | -0.1 mV | -0.0 % | +13.3 % | |
| nvt_w069, nvt_w071 | native, 0.69 and 0.71/0.75 | tt_27 | 50 nA, VDS 0.3, VSB 0.5 | -0.4 mV, -0.4 mV | -0.1 % | -5.7 %, -8.5 % | |
| nvt_w099, nvt_w101 | native, 0.99 and 1.01/0.75 | tt_27 | 50 nA, VDS 0.3, VSB 0.5 | -0.3 mV, -0.3 mV | -0.1 % | +13.2 %, +11.6 % | |
| nvt_w399, nvt_w401 | native, 3.99 and 4.01/0.75 | tt_27 | 300 nA, VDS 0.3, VSB 0.5 | -0.4 mV, -0.4 mV | -0.0 % | +8.4 %, -3.3 % | |
| pfet_option | pfet, 1/2 | tt_27 | 50 pA, VSD 0.15, VBS 0 | +0.1 mV | -0.0 % | -8.2 % | |
| pfet_mid | pfet, 3/0.75 | ss_85 | 10 nA, VSD 0.5, VBS 0.2 | +0.1 mV | -0.0 % | +3.8 % | |
| pfet_strong | pfet, 0.8/3 | ff_m20 | 200 nA, VSD 0.8, VBS 0 | +1.3 mV | -0.2 % | -11.3 % | |
| m4_source | nfet_01v8, 6/6 | ss_m20 | 300 nA, VDS 0.3, VSB 0 | +5.1 mV | -0.8 % | +3.7 % | |
| m1_stripe_hot | lvt source junction, as 0.84, ps 6.28, W 6 | sf_85 | 0.95 V reverse | | | | leakage -1.2 %, capacitance +0.3 % |
| m1_stripe_wide | lvt source junction, as 1.4, ps 10.28, W 10 | tt_27 | 0.65 V reverse | | | | leakage -0.8 %, capacitance +0.2 % |
| d1_hot | junction, 1.44 um2, 4.8 um | sf_85 | 1.1 V reverse | | | | leakage +0.0 %, capacitance -0.0 %, conductance +0.0 % |
| d1_warm | junction, 4 um2, 8 um | tt_27 | 0.55 V reverse | | | | leakage -0.0 %, capacitance +0.0 %, conductance +1.7 % |

The largest errors are 5.1 mV in VGS (m4_source, a W 6 column source read from the W 4 table), 1.4 % in gm (nvt_bin_mid_short), 20.9 % in sigma (nvt_bin_wide_short), 1.2 % in leakage and 1.7 % in the junction conductance. Every case holds. The two issue probes that read the old tables across the native edges now agree: nvt_bin_widest_short (W 4, L 0.58, 1 uA) was -0.3 mV against -63.8 mV direct and is 1.6 mV off, and nvt_bin_mid_long (W 0.8, L 0.9, 100 nA) was 57.1 mV against 45.5 mV and is 0.1 mV off. m3_triode's sigma, a listed miss at -27.6 % while the tables held saturation only, is +0.2 % with the triode column.

On the tables before the changes of the Runs section the largest errors were the same but for sigma, 18.3 % (nvt_bin_wide_short, the same case); VGS, gm, gds, gm/gds, leakage, capacitance and conductance did not move at the printed precision. Every sigma moved, because every table size has new draws: single cases by up to 19 points (nvt_w042 from -5.6 % to +13.4 %), which is the noise of two sets of 200 draws, the table's and the case's own (about 7 % for their difference).

The largest sigma errors (+11 % to +21 %) are native sizes in moderate inversion with VSB 0.5 to 0.9 V (nvt_w099, nvt_w101, nvt_bin_wide_short), where the saturation rows at VSB 0 stand for them. The follower at its own bias (m2_follower) is 2.2 % high, and the pixel's output sigma is 11 % above the Monte Carlo (doc/prediction.md), within the noise of the tables' draws shown under Mismatch. The unchecked gds of the short lvt at L 0.3 is 8.9 % high, between nodes at 0.25 and 0.35 um.

## Findings for the sizer

- The native model's short bin (L from 0.5 to 0.6 um) is a different device. At tt, 27 C and 1 pA a square its VGS is about 0.29 V more negative than at L 0.6, and its weak-inversion gm/ID is 25 per volt against 34 (see the plot). M3 at L 0.5 sits in that bin.
- The lvt card's own source junction leaks differently from the diode card. At tt, 85 C and 1 V it gives 0.837 pA/um2 and 0.183 pA/um of field edge, against 0.42 pA/um2 and 0.39 pA/um for the diode, and the stripe's edges under the gates do not count. The pixel predictor takes M1's stripe from the card's table.
- The junction table agrees with the kit's diode parameters by hand. js 2.75e-15 with xti 2, eg 1.05 and n 1.2928 scales from 30 C to 4.217e-13 A/um2 at 85 C, and the table gives 4.215e-13 at 1 V (tt_85).
- The predicted offset sigma carries the noise of the mismatch tables' own draws, 5.8 % (one standard deviation over five seed bases, study/mismatch_seeds.sh), on top of the predictor's error, because M2's sigma comes from one table size. Row 3's margin must hold it.
- A load whose current density falls under 0.1 pA a square at 50 pA (W/L above about 500) leaves the lvt's mismatch table, so such a candidate is off the tables.

![gm/ID against current density of the four transistors at tt, 27 C](gmid_tt_27.png)

The plot is drawn from the tables by `rainlight plot-gmid tt 27 doc/gmid_tt_27.png` (gnuplot), at VDS 0.6 V and VSB 0, each device at its width nearest 4 um. The committed picture was drawn again on 2026-12-24 at 23:58 from that evening's tables, once .ci/run installed gnuplot-nox for the datasheet.
