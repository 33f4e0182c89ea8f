Design review
=============

The pixel is Mead's receptor on SKY130 at 1.2 V. The photodiode D1 pulls the
node PD down against the subthreshold load M1 (nfet_01v8_lvt, drain and gate at
VDD), and the native follower M2 copies PD onto the column line through the row
switch M3. One current source M4 biases each column. The first tile is drawn
with hand-set sizes, which are M1 W 16 L 0.35 in two fingers with PD as the
inner source stripe, M2 W 4 L 0.9, M3 W 1 L 0.5, D1 1.2 by 1.2 um (1.44 um2,
4.8 um of perimeter), M4 W 4 L 8 and 300 nA per column, with 1 pF on each
column in the benches.

This page keeps our answer to each review finding and says what covers it.
Where the check does not exist yet, the open row in signoff/pending stands for
it, and the row's key is given.

First review
------------

The first review ("Design review of the plan") read the plan and ran a few
hand op points. Its figures, repeated in the second column below, are planning
estimates from those hand sweeps and from the section "What the kit's models
say before any sizing" of rainlight-sizer architecture. None of them is a
result of this project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - 1
     - M1's source is an n+ junction on PD and leaks into it like D1 does.
       With one source stripe it adds about 6.9 pA at 85 C, and the dark-end
       deviation at ff, 85 C grows from -7.9 % to -16.0 % (planning estimate).
     - serious
     - We budget 3 pA for every junction on PD together. M1 is drawn drain,
       source, drain so that PD is only the inner stripe, and D1 takes what is
       left of the budget as a square. Signoff runs with gmin 1e-15, set in
       signoff/logpixel.toml. A covered p+ junction that cancels the leakage
       is the next attempt if this is not enough.
     - The dc bench (benches/dc.sp) on the extracted tile, row log_range,
       which holds at all 15 corners (12.45 % at sf_85 is the worst, see the
       first tile report). The extracted inner stripe is 2.24 um2 with
       0.56 um of edge away from the gates. Our own run in the second review
       below puts D1 and the stripe at about 4.6 pA at 85 C, over the 3 pA
       budget although row 2 holds, so the budget was dropped (finding 23)
       and the sizer holds slope_dev with every junction's leakage instead.
   * - 2
     - The kit widens the native device's threshold spread at small W
       (0.26/W + 0.974), so a table taken at one width predicts M2 at W 8
       about 23 % high (planning estimate).
     - serious
     - The native mismatch table carries a width axis for each L,
       interpolated in 1/W. It runs from 0.42 to 8 um with a node either
       side of each of the model's width edges.
     - check-prediction, cases nvt_w042 and nvt_w8 (sigma -5.6 % and
       +2.9 % against 200 instances, bound 25 %). The native DC table has a
       width axis too, because the native threshold also moves with width
       (see the characterisation report).
   * - 3
     - The output sigma counted M3's full threshold spread, although M3 sits
       in triode and passes about a thousandth of it. It also left out the
       follower gain and M4, so it could not be met.
     - serious
     - Each device's spread is weighted by its sensitivity at the operating
       point, and M4 with its reference is added and sized to a third of the
       total.
     - check-prediction against the tool's 200-pixel Monte Carlo at three
       photocurrents, within 25 % (+11 % on the tables of 2026-12-24 18:14,
       doc/prediction.md).
   * - 4
     - check-prediction compared only single devices, so the slope_factor
       fault could not change anything it ran.
     - serious
     - check-prediction also compares the pixel slope with a schematic dc
       sweep at tt 27 C, ss -20 C and ff 85 C. The fault takes gmb out of the
       follower gain.
     - The slope_factor fault under make check-prediction-pixel (the
       shipped record's pixel rows of check-prediction), which signoff's
       faults check plants and which must print MISS pixel_tt_27.slope_mid.
   * - 5
     - The quarter-area load fault cannot be caught with margin, because M2
       sets the offset. Signoff also refuses a fault against a goal.
     - serious
     - The design is not weakened to catch it. Row 3 is held as its
       reciprocal (sor_1n, at most 0.125 decade), so the fault can target
       spec:sor_1n, and the sizing record keeps the predicted ratio with the
       fault.
     - The quarter_load fault against spec:sor_1n. Open as
       brief:fault:quarter_load and logpixel:spec:sor_1n*, and as
       logpixel:faults:quarter_load once it is planted and survives.
   * - 6
     - With little column current M2 runs out of drain-source voltage at
       50 pA and 85 C (127 mV at 200 nA, planning estimate), and its gain
       drops at the dark end.
     - serious
     - 300 nA per column, and the sizer keeps VDD - V(FS) at 4.5 UT or more at
       50 pA, ff and sf, 85 C.
     - The dc bench on the extracted tile at ff_85 and sf_85 (row 2 holds,
       10.87 % and 12.45 %). The second review below found 300 nA short of
       4.5 UT at sf, 85 C. The sizer holds the rule at both supplies
       (tests/size.test size-5.10), and the sized record keeps 4.56 UT at
       sf_85 and 1.08 V with 1400 nA.
   * - 7
     - The first dc grid missed 50 pA, 500 nA and the ends of slope_mid, so
       the end secants ran outside the range.
     - moderate
     - benches/dc.sp uses 50 pA x 10^(k/4) for k = -2 to 18. slope_mid is
       the secant from k = 6 to 10, and slope_dev takes the neighbour secants
       from k = 0 to 16.
     - tests/dc_bench.test runs the grid and secant code against a made-up
       log law with known slopes and knees, and the bench runs on the
       extracted tile in signoff.
   * - 8
     - A 40-sample sigma is only good to about 22 %, so a 25 % agreement
       test would fail now and then with nothing wrong.
     - moderate
     - The agreement uses our own 200-pixel Monte Carlo in one netlist.
       Signoff's 40 samples serve row 3 only.
     - For single devices, check-prediction takes every direct sigma from
       200 instances in one netlist with its own seed, and the pixel's
       agreement the 200-pixel Monte Carlo. Signoff's mc bench serves row
       3.
   * - 9
     - Row 1 at ss and fs, -20 C has about 2 % margin (46 against
       45 mV/dec, planning estimate), and settling a margin of about 20
       rather than 100.
     - minor
     - The plan is corrected, and the sizer holds row 1 as a constraint with
       margin.
     - The dc bench on the extracted tile. slope_mid is 47.48 mV/dec at
       ss_m20, 47.55 at fs_m20 and 47.46 at sf_m20, the worst corner, so the
       margin is 5.5 %. The sizer holds row 1 with a 0.5 % margin
       (tests/size.test size-5.1), and the sized tile reads 48.28 mV/dec at
       ss_m20 (doc/sizing.md). The step bench gives the settling, 0.297 us
       at worst on the sized tile.
   * - 10
     - The kit's xschem diode symbol defaults to area=1e12, which the scaled
       models take as 1e12 um2, so D1 held PD near ground.
     - minor
     - The schematic writer (rainlight schematic) gives D1's area in um2 and
       its perimeter in um, passed as perim. The kit's diode subcircuit drops
       a pj= without a warning and keeps its default perimeter of 1 um, which
       we saw while writing the second review's decks.
     - LVS compares D1's size, and passes for the pixel and the tile. The
       dc bench on the extracted tile carries D1's real leakage.

Second review, case 1: drain headroom at the dark end
-----------------------------------------------------

A reviewer argued, without simulating, that row 2 is tightest at 50 pA, ff and
sf, 85 C. There M1 would have about 0.11 V of VDS and 1.09 V of VSB, and M2
0.127 V of VDS at 300 nA. gds/ID of M1 would follow exp(-VDS/UT), about 3 % of
1/UT at 0.11 V and 0.15 % at 0.2 V, which two tabulated VDS values could not
track. Tables that stop at VSB 0.8 V would not reach the point either, and a
wider M1 would lower its VDS and make the dark end worse.

We ran schematic decks at ff and sf, 85 C, 1.2 V (UT = 30.86 mV), with one
thread and gmin 1e-15. The decks are in tests/cases/review5 and run.tcl runs
them into build/runs/review5. m1_op.sp holds M1 alone with 50 pA drawn from
its source. m1_gds.sp fixes VGS and VSB at that point and sweeps VDS from 0.05
to 0.5 V. follower.sp adds M2 with an ideal 300 nA sink on FS (no M3) and
steps the photocurrent over the dc grid. It is run with M1 at W 16 and W 32,
once bare and once with D1 and M1's inner source stripe on PD. We took the
stripe as W/2 by 0.29 um with its gate edges in ps, which is our estimate
until the tile is extracted.

M1 at 50 pA (m1_op.sp), with gds/ID and gms/ID given as shares of 1/UT:

======  ========  ========  ============  ============
Corner  VDS1 (V)  VSB1 (V)  gds1/ID x UT  gms1/ID x UT
======  ========  ========  ============  ============
ff      0.109     1.091     0.043         0.937
sf      0.100     1.100     0.050         0.947
======  ========  ========  ============  ============

gds/ID x UT of M1 against VDS at fixed VGS and VSB (m1_gds.sp). The last
column is the subthreshold law exp(-x)/(1 - x) with x = VDS/UT.

======  =======  =======  =======  =======  =======  =======  ==========
Corner  0.08 V   0.11 V   0.15 V   0.2 V    0.3 V    0.5 V    Law at 0.11 / 0.2 V
======  =======  =======  =======  =======  =======  =======  ==========
ff      0.081    0.043    0.028    0.022    0.017    0.014    0.029 / 0.0015
sf      0.081    0.042    0.028    0.022    0.017    0.014    0.029 / 0.0015
======  =======  =======  =======  =======  =======  =======  ==========

Load and follower on the dc grid (follower.sp). A is M2's gain
gm/(gm + gmb + gds). The deviations compare the output's quarter-decade
secants with slope_mid, except the PD column, which compares PD's first secant
with PD's own secant from k = 6 to 10. k 0-1 is the first secant above 50 pA.

======  ====  =========  =========  =========  =====  =====  ========  ==========  =========  =============  ========
Corner  M1 W  Junctions  VDS1 (V)   VDS2 (V)   A at   A at   Dev k     slope_mid   Dev k 0-1  slope_dev (%)  Dark
                         at 50 pA   at 50 pA   50 pA  5 nA   0-1 at    (mV/dec)    (%)        and where      current
                                                             PD (%)                                          (pA)
======  ====  =========  =========  =========  =====  =====  ========  ==========  =========  =============  ========
ff      16    none       0.109      0.137      0.814  0.827  -3.4      65.3        -4.7       +8.3 (15-16)   0.0
ff      16    on PD      0.112      0.139      0.815  0.827  -9.4      65.2        -10.6      -10.6 (0-1)    4.6
ff      32    none       0.087      0.119      0.808  0.826  -4.8      64.8        -6.5       +6.7 (15-16)   0.0
ff      32    on PD      0.091      0.122      0.809  0.826  -12.8     64.7        -14.3      -14.3 (0-1)    6.6
sf      16    none       0.100      0.104      0.798  0.825  -4.0      65.0        -6.5       +8.6 (15-16)   0.0
sf      16    on PD      0.103      0.106      0.800  0.825  -9.9      64.9        -12.1      -12.1 (0-1)    4.6
sf      32    none       0.078      0.086      0.773  0.824  -6.0      64.5        -10.4      -10.4 (0-1)    0.0
sf      32    on PD      0.082      0.089      0.779  0.824  -13.8     64.5        -17.5      -17.5 (0-1)    6.6
======  ====  =========  =========  =========  =====  =====  ========  ==========  =========  =============  ========

The case holds in part. M1's operating point is as stated at ff, and 9 mV
lower in VDS at sf. M2 has 0.137 V at ff and only 0.104 V at sf, which is
3.4 UT, so 300 nA does not give the 4.5 UT of headroom asked for in the
Budgets section of rainlight-sizer architecture, at least in this deck without
M3. The exponential law describes only the part of gds/ID that falls off near
0.11 V. Above 0.15 V M1 keeps a short-channel drain conductance that the law
leaves out, 2.2 % of 1/UT at 0.2 V instead of 0.15 %, and still 1.4 % at
0.5 V. The curve bends sharply between 0.08 and 0.15 V, so two VDS points
cannot follow it. A straight line between 0.11 and 0.5 V gives 3.6 % at 0.2 V
against the simulated 2.2 %. VSB at the dark end is 1.09 to 1.10 V, beyond the
0.8 V the planned tables reach.

A wider M1 does lower both drain voltages, by about 22 mV for M1 and 18 mV for
M2, and moves the first quarter decade down by 1.8 points at ff and 3.9 at sf
without junctions. With the junctions the W 32 load reaches -17.5 % at sf,
85 C and breaks row 2, although part of that comes from its stripe leaking
twice as much.

In these decks the drain headroom alone does not make the dark end the worst
quarter decade at W 16. Without junctions the top end (+8.3 % and +8.6 %) is
larger. The dark current on PD is what pushes the dark end to -10.6 % and
-12.1 %, and with our stripe estimate it is 4.6 pA, above the 3 pA budget. We
ran only ff and sf at 85 C, so whether this is the tightest of the 15 corners
is not settled here.

The tables now reach this point. VDS runs from 0.05 V in 10 mV steps up to
0.15 V and VSB up to 1.2 V, and check-prediction's case m1_dark (W 16, L 0.35,
sf, 85 C, 50 pA, VDS 0.10 V, VSB 1.10 V) predicts gm, gds and sigma within
3.2 % of a direct run. The sizer holds the headroom rule at sf, 85 C
(tests/size.test size-5.10). The dc bench on the extracted tile, with M1's real
stripe, meets row 2 at every corner (worst 12.45 % at sf_85), so at these
sizes the case costs margin but does not break the row.

Review of the amended plan
--------------------------

The findings are entered here as the parts they concern are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - 11
     - The crossing row log_range_hot_low_supply would land failing (16.0 % at
       sf_85, 1.08 V, 300 nA per column on the extracted tile), and an own row
       cannot be listed as pending except under the locked wildcard
       logpixel:spec:log_range*.
     - serious
     - The hand-set record was mended before the row landed. M1 went from W 16
       to W 12 (L 0.35) and the column current from 300 nA to 1.3 uA, chosen
       from a study of five currents, a smaller D1 and two other M1 sizes on
       the extracted tile (doc/first_tile.md).
     - The own row log_range_hot_low_supply in signoff/logpixel.toml, met in
       signoff run at 11.65 % (sf_85, 1.08 V). Rows 1 and 2 at the 15 corners
       hold at 47.30 mV/dec (ss_m20) and 12.64 % (sf_m20).
   * - 12
     - The slope formula used M1's ID, which is Iph + Idark. Against log Iph
       the slope is ln 10 Iph / (gms1 + gj) A, and the ID form reads several
       points of slope_dev too few at sf_85, 1.08 V.
     - serious
     - lib/rainlight/predict.tcl puts Iph in the numerator and evaluates M1 at
       Iph + Idark, with Idark and gj from the junction table for D1 and M1's
       inner source stripe.
     - check-prediction's slope_dev rows at ff_85 and sf_85, 1.2 V and 1.08 V,
       on the shipped record and three more, bound 0.5 points: 11.69 %
       predicted against 11.62 % direct at sf_85, 1.08 V, with M1's stripe
       from the lvt card and the row switch's share of the step. With the
       dark current left out the predictor reads 9.73 %, a miss of 1.89
       points. tests/pixel.test checks the formula against hand values with
       and without the dark current and gmb, and tests/check.test the bound
       just inside and past.
   * - 13
     - The selected row switch M3 sits at about 1.3 mV of VDS, below a VDS
       axis that starts at 0.05 V, so its gm/gds would be read 46 to 910
       times too large.
     - serious
     - The native table's VDS axis also runs from 0.5 mV to 50 mV at four
       points a decade, and a point off any axis stops the predictor.
     - check-prediction, case m3_triode: gm/gds 0.00221 predicted against
       0.00222 direct. Below 50 mV each VDS node is read at the current
       density scaled by its VDS, as a device in triode carries a current
       proportional to VDS, so the pixel predictor can place M3 at 1.3 uA.
       Its sigma(VGS) missed (-27.6 %) while the mismatch tables held
       saturation only, because the spread grows with the current over VDS
       in deep triode. The native mismatch table now has a triode column
       (VDS 2 mV, VSB 0.8 V), and the case reads -4.4 %.
       tests/predict.test refuses a point just past each end of every axis
       and holds the triode column's reading.
   * - 14
     - A hand-written quarter_load patch stops applying once the sizer
       rewrites the record, and a pending row kept for a surviving fault would
       hide that nothing was planted. With L under 0.30 um the halved L leaves
       the lvt models.
     - serious
     - bin/rainlight benches writes tests/faults/quarter_load.patch from the
       current record, and refuses a record whose halved L would fall under
       0.15 um. [[rebuilt]] holds the committed patch equal to a fresh write.
     - tests/benches.test applies the patch to a copy of a record and checks
       that exactly a quarter of M1's area is left with L at least 0.15 um,
       and that L 0.30 is accepted and L 0.29 refused. signoff's faults check
       plants it. The fault survives (ratio 10.8 against 12.9), which the
       row logpixel:faults:quarter_load records.
   * - 15
     - The sizer was to repeat row 4's supply in its own spec file, would not
       see the project's own crossing rows, and its reader would refuse
       out_of_reach, the only way to release an unmet row.
     - moderate
     - The sizer reads the corners and rows of signoff/logpixel.toml, which
       includes the locked table, through the project's TOML reader, and
       takes a row's supply from its ``at``. spec/pixel.spec holds no limit,
       corner or supply. A row carrying out_of_reach becomes an objective.
     - tests/size.test size-2.1 (the crossing row is held at ff_85 and
       sf_85 at 1.08 V), size-2.8 (row 4 at 1.08 V from ``at``), size-2.3
       (a row with three attempts out of reach becomes an objective),
       size-1.2 to size-1.21 (every key of the spec file missing,
       undocumented or garbled), and tests/spec.test for out_of_reach.

Review of the sizing stage
--------------------------

The third review read the plan amended for the predictor repairs, the shared
geometry and the sizer, and worked cases through it by reading. Its findings
join this table as the parts they concern are built. The predictor repairs
cover 24 to 26, the shared pixel geometry 27, and the sizer 16 to 23.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - 16
     - The sizer's direct check could miss what extraction adds, and a check
       at the binding corners alone would skip sf_85 at 1.08 V, where the
       predictor errs most.
     - serious
     - The best candidates are simulated with check-prediction's pixel deck,
       every device with the junctions the shared geometry draws, at all 18
       conditions of the dc rows. A candidate that misses a row there is
       rejected, recorded, and the next one is tried.
     - tests/size.test size-9.1 (a run whose record carries the direct
       figures), the direct column of design/pixel.sizing, and signoff on
       the sized tile (doc/sizing.md).
   * - 17
     - The quarter_load generator halved L, which leaves the lvt models for a
       sized L of 0.25 um, and halved fingers could leave the grid.
     - serious
     - L' = max(L/2, 0.15 um) on the grid, and W' for a quarter of the area,
       rounded a finger at a time (lib/rainlight/benches.tcl quarter_cut,
       which the sizer's quarter-area analysis uses too). The search does
       not hold L at 0.30 um to keep the fault plantable.
     - tests/benches.test (a quarter within one grid step, L 0.25 held at
       0.15 um, W' between grid steps, a garbled record), tests/size.test
       size-3.2 and size-3.3, and signoff's faults check.
   * - 18
     - A pursued stretch row, a listed row or an out_of_reach row that no
       candidate meets would stop the sizer, and a direct-check miss would
       end the run.
     - serious
     - Binding rows and own rows not listed are constraints. Pursued
       stretch rows, listed rows and rows out of reach are objectives,
       recorded met or unmet with their best figure. A direct-check miss
       rejects that candidate. The sizer stops only when a held row cannot
       be met, names it with its best figure, and writes nothing.
     - tests/size.test size-2.2 (a listed row), size-5.12 and size-9.1 (the
       fill factor out of reach is recorded unmet and the run goes on),
       size-9.2 (row 1 raised to 60 mV/dec stops the sizer, naming the row
       and its best figure, and the record is left as it was).
   * - 19
     - CI's budget had no line for the sizer.
     - serious
     - The search is a coordinate descent from the hand-set sizes with a
       cap of 260 candidates, spread over one worker a core, each in its own
       run folder, and a held row missed ends a candidate's prediction
       early. ``bin/rainlight size`` prints its candidates and wall time as
       a benchmark line.
     - The sizer's line in CI's log (doc/sizing.md, Search), and CI's total
       in the closing notes.
   * - 20
     - Make wrote committed paths in ``make test`` when their sources looked
       newer, so [[rebuilt]] could compare a file with itself.
     - serious
     - The netlists are made from the fresh views under build/views, the
       sizer writes build/views/pixel.sizing, and only ``make size``,
       ``make schematic``, ``make benches`` and ``make lef`` write committed
       files. .ci/run fails when the tree differs from the commit after
       ``make test``. The quarter_load build runs only the drawing steps.
     - .ci/run's clean-tree check on a clean clone, and [[rebuilt]] on
       design/pixel.sizing, the views, the decks and the patch.
   * - 21
     - A nominal slope_dev over 15 % at ss, -20 C and 1.08 V fails all 40
       samples of row 4.
     - moderate
     - Row 4 is held at its condition with the margins of rows 1 and 2.
     - tests/size.test size-5.8 and size-5.9, each row of row 4 just inside
       and just past at that condition.
   * - 22
     - fs, not ss, is the slowest corner for all four nfets, so M4's
       saturation checked at ss_m20 alone would miss the lowest output.
     - moderate
     - M4's VDS less its saturation voltage is held at 500 nA over every
       corner at 1.08 V. The shipped record binds at fs_m20.
     - tests/size.test size-2.9 (the rule runs at all 15 corners at 1.08 V)
       and size-5.11 (just inside and just past, at fs_m20), and
       study/crossings.sh.
   * - 23
     - The fixed 3 pA dark-current budget was stale.
     - moderate
     - There is no budget. The predictor carries each junction's leakage on
       PD into slope_dev, which the sizer holds.
     - check-prediction's slope_dev rows, and the direct check's slope_dev
       at the hot corners in design/pixel.sizing.
   * - 24
     - A candidate can leave the tables, for example a load about 3.5 times
       wider whose VDS falls under 0.05 V at the dark, hot end, or fail to
       fit the pixel, and a stop there would end the sizer's search.
     - moderate
     - The lvt table's VDS axis reaches down to 20 mV in 5 mV steps, its
       width axis runs from 1 to 40 um a finger, and its mismatch table
       down to 0.1 pA a square. A point off any axis still stops the
       predictor with the axis named, so the sizer can mark that candidate
       infeasible with the reason.
     - check-prediction's case lvt_low_vds (W 30 in two fingers, 50 pA,
       VDS 32 mV, sf 85 C: VGS 0.2 mV off, gds +0.1 %), tests/tables.test
       nodes-3, and tests/predict.test axis-1 to axis-13 for points off
       each axis. tests/size.test size-7.1 and size-7.2 mark a candidate
       off the tables and one that does not fit the pixel infeasible with
       the reason.
   * - 25
     - Tcl's sqlite3 package is not on the machine, and a table key without
       the temperature would mix corners.
     - moderate
     - .ci/run installs Debian's libsqlite3-tcl and checks that Tcl finds
       it, and the README names it. Every table's key holds device,
       process and temperature, and the nodes' key W, L, VDS and VSB too,
       as whole grid counts and microvolts, and the store refuses a
       repeated key.
     - CI on a clean clone. tests/tables.test store-1 to store-12 (a table
       given twice breaks the unique key, a missing table, a missing node,
       a corner that is not there, garbled rows), and tests/predict.test
       input-3 to input-7.
   * - 26
     - Sizes on a bin edge (M2 W 4, M3 W 1, M3 L 0.5) and sizes stepped in
       floating point (0.30000000000000004) can fall into the wrong bin.
     - moderate
     - Sizes are whole counts of the 5 nm grid (lib/rainlight/grid.tcl), the
       sizing reader refuses a W or L off the grid, and the card is picked
       by the kit's own lmin, lmax, wmin and wmax with ngspice's rule (min
       <= size < max, on the width of one finger). The native table has a
       node either side of every edge, and the predictor blends only the
       nodes of the size's card.
     - check-prediction's cases m2_follower (W 4, L 0.9) and m3_edges and
       m3_triode (W 1, L 0.5) against direct runs, within 0.2 mV in VGS,
       and the cases either side of each native width edge.
       tests/bins.test compares the card of twelve native sizes on and
       beside the edges with the card ngspice names. tests/grid.test takes
       0.30000000000000004 as 60 grid steps, and tests/sizing.test accepts
       it as a length and refuses a width a nanometre off the grid.
   * - 27
     - The fill bench was planned in KLayout Python, outside the Tcl tool,
       with no hand check, and would run once for every corner.
     - moderate
     - The bench is a Tcl command of the tool, ``bin/rainlight fill``, with
       no_corners. It reads D1's area from signoff's Magic extraction of
       rl_pixel and the pixel's box from its GDS. signoff still runs the
       command at each of the 15 corners, which costs a fraction of a
       second each.
     - The bench fill in signoff/logpixel.toml (2.3447 % on the shipped
       pixel, against 2.345 % from ``bin/rainlight pitch``, see the layout
       report). tests/fill.test fill-1.1 is the hand check (1.44 um2 in a
       10 um square is 1.44 %), fill-1.2 sums two diodes and passes over
       another cell's, and fill-2.1 to fill-2.11 fail on a missing or
       garbled netlist or GDS.

The same review kept the guard ring rule as a KLayout deck for signoff to run
as an own deck. signoff runs own decks only for digital blocks (an analog
configuration with ``[decks]`` is refused as an unknown setting), so
rules/guard_ring.drc runs in ``make test`` as ``make guard-ring``, and the
faults ring_gap and device_outside_ring run the same target as their command.
The open row is brief:guard_ring_own_deck, and tests/guard_ring.test holds
the deck to the small layouts that tests/cases/guard_ring/draw.rb draws.

Review of the later blocks
--------------------------

The fourth review read the plan for the later blocks and ran probe decks of the
linear-log, pnp-load and logarithmic tiles. Its findings join this table as the
parts they concern are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Finding
     - Severity
     - Answer
     - Covered by
   * - 35
     - An unselected native row switch (W 1, L 0.5, gate at 0 V) leaks
       where its gate drive is only a few hundred millivolts below zero. No
       bench saw it, because every bench lights a column uniformly. On the
       logarithmic tile 255 unselected switches moved the selected output at
       500 nA by 0.03 to 0.23 mV at 1.2 V and by 0.5 to 2.5 mV at 1.08 V
       (fs 85 C worst).
     - moderate
     - The tool writes benches/isolation.sp: row 0 at 500 nA, and on each
       column the tile's other rows and 252 more unselected pixels, all
       going from 500 nA to dark. The own rows col_isolation (15 corners)
       and col_isolation_low_supply (1.08 V at ss and fs, -20 C and ff, sf
       and fs, 85 C) hold the move at 1 mV. The first sized record missed
       the second (1.17 mV at fs_85, 1.08 V on the schematic tile), so M3
       went to L 0.55 um and the pixel was sized again; the sizer holds both
       rows in its direct check with a pixel-level column of 256.
     - The isolation bench in signoff on the extracted tile, the sizer's
       direct check, and tests/isolation.test (the writer, the column deck,
       and the hand estimate from one switch's leakage against the column
       within 25 %). doc/sizing.md, Row isolation, has the figures and the
       attempts.
   * - 28
     - Linear-log pixel with M1 an lvt nfet and its drain on VDD: the soft
       reset carries the light and earlier frames (the 1 pA signal 94 to
       180 mV after 2 to 20 frames at tt 27 C). A hard reset to a 1.0 V line
       sampled 0.5 us after the reset moves above about 1 nA, and a fixed VM
       cannot serve both the hot and the cold corners.
     - serious
     - The study compares seven schemes at the 15 corners and five 1.08 V
       crossings. It reproduces the three probes (soft_cds, soft_dark and
       hard_native_after in study/linlog) and chooses a native M1 reset to a
       1.0 V line, VM from a replica of M1 at 20 pA with its source at 0.5 V,
       and the end sample against a dark reference (design/linlog.sizing).
     - ``make linlog`` (the frame and lag benches of every record, the Monte
       Carlo of the chosen one); doc/linlog.md has the tables.
   * - 32
     - A yield row that says it "keeps the log slope and knee rows" can be
       read as either knee row, and at ss -20 C, 1.08 V one passes while the
       other fails.
     - serious
     - The study's yield names the figures a sample must keep, each with its
       proposed limit (knee_pa, swing_mv, decade_mv and quarter_mv, the
       variable ``kept`` in lib/rainlight/linlog.tcl), and counts the samples
       that keep all four.
     - The yield Monte Carlo of ``make linlog`` (40 samples at ss -20 C,
       1.08 V); tests/linlog.test linlog-8.1 and 8.2 (one sample keeps, one
       misses, in both orders).
   * - 33
     - With a soft reset the lag was +4.06 mV at tt 27 C and +5.43 mV at
       ff 85 C against 5 mV, and it moved by 0.8 mV with the simulator's
       tolerance.
     - moderate
     - The hard reset removes the history: the lag bench (three frames at
       1 uA, then 10 pA, against 10 pA throughout) reads at most 0.001 mV for
       every hard-reset record. The benches run with a 20 ns largest step,
       and study/linlog_tolerance.tcl gives each figure's move against no
       largest step, a 5 ns one and reltol 1e-4.
     - The lag bench of ``make linlog`` at tt 27 C and ff 85 C;
       study/linlog_tolerance.tcl; tests/linlog.test linlog-5.x.
   * - 36
     - knee_pa on a quarter-decade grid read 10 pA (last grid point) or
       about 16 pA (interpolated crossing) for one run.
     - moderate
     - The knee is defined as the photocurrent where the dark-subtracted
       signal first departs 5 % from the line through the origin fitted at 1
       and 2 pA, the departure interpolated linearly in log photocurrent
       between grid points, and the swing is the signal interpolated there
       the same way.
     - tests/linlog.test linlog-2.1 to 2.9 (the interpolation by hand, 4.9
       then 5.1 % of departure, and the failing inputs).

Datasheet wording
-----------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Finding
     - Severity
     - Answer
     - Covered by
   * - Row 2's quarter-decade secants were given as the local slope, and the
       light steps' settling read as the row time.
     - minor
     - The datasheet names both; no figure changed.
     - compare-datasheet in ``make test``.
