# Characterisation

The sizer works from tables of the kit's devices rather than from hand formulas, so that the slope, headroom and offset budgets of the pixel come from the same models that signoff simulates. We tabulate the four transistors of the pixel and its column bias and the n+ junction of the photodiode at the 15 corners of the specification (tt, ss, ff, sf and fs at -20, 27 and 85 C), from the kit's combined library (`libs.tech/combined/sky130.lib.spice`, sections tt to fs, and tt_mm to fs_mm for mismatch). Every table is built by `make tables` under build/tables and is never committed.

## Tables

Each transistor table holds one DC sweep of VGS for every combination of W, L, VDS and VSB. All four terminals are stacked on the source, so VDS and VSB stay fixed along the sweep. The pfet is tabulated in magnitudes (VSG, VSD and VBS).

| Device | Used as | Finger widths (um) | Lengths (um) | VGS (V) |
|---|---|---|---|---|
| nfet_01v8_lvt | M1, the load | 8 | 0.15, 0.25, 0.35, 0.5, 0.7, 1, 2, 4 | -0.3 to 1.2 |
| pfet_01v8_lvt | the pfet load option | 2 | 0.35, 0.5, 1, 2, 4 | -0.3 to 1.2 |
| nfet_03v3_nvt | M2 and M3 | 0.42, 1, 4, 8 | 0.5, 0.6, 0.7, 0.8, 0.9 | -0.9 to 1.2 |
| nfet_01v8 | M4, the column source | 4 | 0.5, 1, 2, 4, 8 | -0.3 to 1.2 |

| Axis | Points |
|---|---|
| VGS | 25 mV steps |
| VDS | 0.05 to 0.15 V in 10 mV steps, then 0.175, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0 and 1.2 V. The native device also has 0.5 mV to 50 mV at four points a decade |
| VSB | 0 to 1.2 V in 0.2 V steps |

M1 sits at VDS 0.10 V and VSB 1.10 V at the dark, hot end, where gds/ID bends sharply, so the VDS axis is fine below 0.15 V and VSB reaches 1.2 V. The selected row switch M3 sits near 1.3 mV of VDS, hence the native device's log-spaced low end.

The native device is the only one with a width axis. The kit's native model adds 0.26/W and 0.0058/W terms to its threshold. In one-off runs of check-prediction's op deck at M3's bias (tt, 27 C, 150 nA a square, VDS 1.3 mV, VSB 0.82 V), VGS moved by 84 mV between W 1 and W 8. A table taken at W 4 alone predicted M3's gm 12 % high. The other devices change far less with width and are tabulated at one finger width, with W scaling the current.

The junction is tabulated on two diodes of equal area, a 100 um square (10000 um2, 400 um) and a 1 um by 10000 um strip (20002 um), so that the difference between them is edge alone. Leakage and conductance are taken less gmin, which ngspice puts across every junction.

| File | Columns |
|---|---|
| build/tables/DEVICE/CORNER_TEMP.csv, transistors | w, l (um), vds, vsb, vgs (V), id_wl (ID over W/L, A), gm_id, gms_id, gmb_id, gds_id (1/V) |
| build/tables/DEVICE/CORNER_TEMP.mismatch.csv | w, l (um), density (A a square), vgs (mean, V), sigma_vgs (V), sigma_area (sigma x sqrt(WL), V um) |
| build/tables/diode_pw2nd_05v5/CORNER_TEMP.csv | vr (reverse bias, 0.1 to 1.2 V), leak_area (A/um2), leak_perimeter (A/um), g_area, g_perimeter (S/um2, S/um), cap_area, cap_perimeter (F/um2, F/um) |

CORNER_TEMP follows signoff's corner names, for example tt_27 or sf_m20. gms is gm + gmb + gds, the conductance seen from the source.

## Mismatch

The mismatch tables come from 200 instances of each size in one netlist, because the kit draws an independent threshold for every instance. Each instance carries a fixed share of one master current (W/L times a current density) at VDS 0.6 V and VSB 0. Its gate has no other path than a current-controlled source that returns the drain current, so the operating point sets VGS exactly where the drain carries that share. One op at each of 1 pA, 1 nA, 1 uA and 10 uA a square gives 200 gate voltages a size. The last reaches the column source M4 at 1.3 uA (2.6 uA a square). The seed is fixed in the deck (`.option seed`), 3000 plus the index of the device, corner and temperature.

The native device's spread follows the kit's width factor. At tt, 27 C and 1 nA a square, sigma x sqrt(WL) at L 0.5 um is 14.3 mV um at W 0.42 and 9.1 at W 8 (build/tables/nfet_03v3_nvt/tt_27.mismatch.csv), so the predictor interpolates it in 1/W.

One run of 200 instances is much faster than 200 runs of one (`rainlight mismatch-speed nfet_03v3_nvt tt 27 20`, W 0.42, L 0.5, one op at 1 nA a square, runs one after another on one core):

| Way | Runs | Wall time |
|---|---|---|
| 200 instances in one netlist | 1 | 5.7 s |
| one instance a run | 20 | 86.3 s, so 863 s for 200 |
| ratio | | 151 |

Most of a single run is spent loading the kit's library.

## Runs

`make tables` starts one ngspice run per table, side by side under `make -j`. Each run has its own folder under build/runs/characterise, one thread (`set num_threads=1`) and every input written before it starts. A run fails on any error or failed-measure line in its log, a missing or non-numeric value, a sweep or raw file with the wrong count of points, or a non-zero exit, and the error names its folder. Where gmin and source stepping fail, ngspice 45 would take the last point of a short transient as the operating point; every deck turns that off with `optran 1 1 1 0 1u 0`, so such an op fails instead.

| Tables | Runs |
|---|---|
| Transistor DC tables | 60 (4 devices at 15 corners) |
| Junction tables | 15 |
| Mismatch tables | 60 (4 devices at 15 corners) |

The plan asked for the three pixel transistors and the junction (60 tables and 45 mismatch sets). We added nfet_01v8 for the column source M4, whose current spread enters the pixel's offset.

On this machine (8 cores) a clean `make tables` took 180 s and wrote 469 MB under build/tables (run of 2026-12-23). One run alone takes 4.6 s for a junction table, 6.2 s for the lvt table, 16.1 s for the native table (20 sizes), 13.3 s for the lvt mismatch set and 27.4 s for the native one (4000 instances). The native mismatch deck writes its gate voltages with `write` to an ASCII raw file, because looking up thousands of vectors by name in ngspice (`wrdata`, `let`) took longer than the simulation itself (103 s against 27 s for the whole run, in a one-off timing of the two decks).

## Prediction

`rainlight predict DEVICE W L ID CORNER TEMP [VDS VSB]` gives gm, gms, gmb, gds, VGS and sigma(VGS). At every neighbouring node of W, L, VDS and VSB it finds the current density ID L / W along the VGS sweep, interpolating in log density, and then blends the nodes with weights taken in 1/W, log L, log VDS and VSB. The conductance ratios are blended in log, VGS in volts. sigma(VGS) is the tabulated sigma x sqrt(WL), interpolated in log density, log L and (for the native device) 1/W, over sqrt(WL). A point off any axis, or a density outside a node's sweep, stops the predictor with the axis named. Nothing is extrapolated.

As a hand check, in deep weak inversion and at a length where DIBL is small, gm/ID should be 1/(n UT) with n = 1 + gmb/gm. For the lvt nfet at W 10, L 1.5, 1 pA a square, VDS 0.6 V and VSB 0 at tt, 27 C the predictor gives gm/ID 31.12 per volt and gmb/gm 0.238, and 1/(n UT) with UT 25.865 mV is 31.23 per volt, 0.4 % apart (tests/predict.test, hand-1). The relation is a long-channel one. At L 0.35 the same point gives gm/ID 28.25 against 31.01 (-8.9 %), and gms/ID is 35.7 per volt rather than 1/UT = 38.7, so M1's source-driven slope must be read from the table and not from 1/UT.

## Prediction against ngspice

`make check-prediction` runs every case of tests/cases/untabulated.tcl directly in ngspice and compares. The op run holds the case's VDS and VSB and solves the gate for the case's drain current, the same way as the mismatch bench, and fails if the drain current is more than a part in a thousand off. The sigma run uses 200 instances at the same bias under the mismatch library, with seed 5000 plus the case's index, so it shares no draws with the tables. Bounds are 10 % for gm, leakage and capacitance and 25 % for sigma, gds, gm/gds and the junction conductance. VGS is printed in mV and not bounded.

Results of `bin/rainlight check-prediction -j 8` on 2026-12-23 (checked figures only):

| Case | Device, W/L (um) | Corner | Bias | gm | sigma | Other |
|---|---|---|---|---|---|---|
| m1_dark | lvt, 16/0.35 in 2 fingers | sf_85 | 50 pA, VDS 0.10, VSB 1.10 | -0.0 % | -3.2 % | gds +0.0 % |
| m3_triode | native, 1/0.5 | tt_27 | 300 nA, VDS 1.3 mV, VSB 0.82 | +0.0 % | -27.6 %, miss | gm/gds +0.0 % (0.00222 direct) |
| lvt_l030 | lvt, 12/0.3 | tt_27 | 5 nA, VDS 0.3, VSB 0.85 | -0.1 % | +0.1 % | |
| lvt_vsb060 | lvt, 3/0.6 | ss_m20 | 100 nA, VDS 0.6, VSB 0.6 | +1.4 % | -1.5 % | |
| lvt_long | lvt, 20/1.5 | ff_85 | 1 uA, VDS 0.2, VSB 0 | -0.4 % | -5.1 % | |
| lvt_bright | lvt, 5/0.45 | fs_27 | 500 nA, VDS 0.12, VSB 0.5 | +0.3 % | -5.0 % | |
| nvt_w042 | native, 0.42/0.9 | tt_27 | 100 nA, VDS 0.4, VSB 0.4 | -0.1 % | +10.5 % | |
| nvt_w8 | native, 8/0.9 | sf_85 | 1.3 uA, VDS 0.25, VSB 0.9 | -0.1 % | +6.8 % | |
| nvt_l075 | native, 6/0.75 | fs_m20 | 300 nA, VDS 0.3, VSB 0.6 | -0.0 % | +1.6 % | |
| nvt_l055 | native, 2/0.55 | ss_27 | 10 nA, VDS 0.08, VSB 0.3 | +2.2 % | +8.2 % | |
| pfet_option | pfet, 1/2 | tt_27 | 50 pA, VSD 0.15, VBS 0 | -0.2 % | -0.6 % | |
| pfet_mid | pfet, 3/0.75 | ss_85 | 10 nA, VSD 0.5, VBS 0.2 | +3.1 % | -1.5 % | |
| pfet_strong | pfet, 0.8/3 | ff_m20 | 200 nA, VSD 0.8, VBS 0 | +0.3 % | -2.2 % | |
| m4_source | nfet_01v8, 6/6 | ss_m20 | 300 nA, VDS 0.3, VSB 0 | -0.8 % | +5.3 % | |
| d1_hot | junction, 1.44 um2, 4.8 um | sf_85 | 1.1 V reverse | | | leakage +0.0 %, capacitance -0.0 %, conductance +0.0 % |
| d1_warm | junction, 4 um2, 8 um | tt_27 | 0.55 V reverse | | | leakage -0.0 %, capacitance +0.0 %, conductance +1.7 % |

The largest gm error is +3.1 % (pfet_mid) and the largest sigma error that holds is +10.5 % (nvt_w042). The unchecked gds of the pfet and of the short lvt devices is off by up to 28 % (pfet_option, +28 %), which the sizer must keep in mind for the pfet option's output conductance.

One case misses and is listed in signoff/pending as brief:prediction:m3_triode.sigma. The mismatch tables are taken in saturation, and M3 in deep triode carries 300 nA at about 0.5 V of overdrive, where the spread of VGS grows with overdrive. One-off runs of the check's mismatch deck for M3 at VDS 1.3 mV and VSB 0.82 V gave 15.7, 15.9, 16.8 and 22.1 mV at 10, 30, 100 and 300 nA, and 15.9 mV at VDS 0.6 V and VSB 0. M3's threshold reaches the output only through gm3/gds3, 0.0022 here, so the miss moves the pixel's predicted offset by about 0.05 mV. Below 50 mV of VDS the predictor now reads each VDS node at the current density scaled by that node's VDS, because a device in deep triode carries a current proportional to VDS. Read at equal density, M3's VGS was 42 mV off, and at the pixel's 1.3 uA the lower VDS node of a bracket could not carry the current at any tabulated VGS. With the scaling the same case gives VGS 0.1 mV off and gm/gds 0.00222 against 0.00222 (make check-prediction, after the column current became 1.3 uA).

## Findings for the sizer

- The native model's short bin (L from 0.5 to 0.6 um) is a different device. At tt, 27 C and 1 pA a square its VGS is about 0.29 V more negative than at L 0.6, and its weak-inversion gm/ID is 25 per volt against 34 (see the plot). M3 at L 0.5 sits in that bin.
- The lvt nfet's source junction in its BSIM4 card leaks less than the diode table says. In a one-off op deck (W 8, L 0.35, as 2.32 um2, ps 8.58 um, ad and pd 0, gate off, source and drain 1 V above the body, tt, 85 C) the card's source junction gives 2.06 pA, while the diode table's 0.42 pA/um2 and 0.40 pA/um give 4.4 pA. The dark current of M1's inner stripe should be taken from the MOS card, not from the junction table.
- The junction table agrees with the kit's diode parameters by hand. js 2.75e-15 with xti 2, eg 1.05 and n 1.2928 scales from 30 C to 4.217e-13 A/um2 at 85 C, and the table gives 4.215e-13 at 1 V (tt_85).

![gm/ID against current density of the four transistors at tt, 27 C](gmid_tt_27.png)

The plot is drawn from the tables by `rainlight plot-gmid tt 27 doc/gmid_tt_27.png` (gnuplot), at VDS 0.6 V and VSB 0, with the native device at W 4.
