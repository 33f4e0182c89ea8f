# rainlight-sizer

rainlight-sizer sizes a continuous-time logarithmic pixel and its column bias on SKY130 for a 1.2 V supply, draws the pixel and a 4x4 tile in Magic, and proves the tile with the kit's models over corners and mismatch. The pixel is Mead's receptor: a photodiode whose current is supplied by a subthreshold nfet load, so the photodiode node sits a logarithmic function of the light below the supply. A native source follower and a row switch copy that node onto the column line, and each column is biased by a current source of the column bias. The tile is meant for high-dynamic-range machine-vision sensors.

## Use

    make         # device tables, the sizer into build/views/pixel.sizing, then schematics, netlists and the layout of rl_pixel, rl_colbias and rl_tile from design/pixel.sizing
    make test    # the Tcl test suites, the prediction check, the sizer, then signoff run signoff/logpixel.toml, then the open rows
    make size    # size the pixel from spec/pixel.spec and copy the record onto design/pixel.sizing

`make tables` characterises the kit's transistors, the photodiode junction and the lvt load's own source junction at the 15 corners. Each run writes its own small SQLite file under build/tables, and the runs are merged into one store, build/tables/tables.db, which the predictor reads a node at a time. The wall time of every run goes to build/tables/profile.txt, summed by device and kind; the whole took about five minutes on 8 cores when doc/characterisation.md (Runs) was written and about a minute and a half in the CI runs of 2026-12-24 evening. `bin/rainlight predict nfet_03v3_nvt 4 0.9 300e-9 tt 27 0.4 0.8` prints gm, gds, VGS and sigma(VGS) of one device from the store, and `bin/rainlight predict-pixel design/pixel.sizing sf 85 1.08` the pixel's operating point, slope_mid, slope_dev and offset sigma. `make check-prediction` compares the device predictions with direct ngspice runs of sizes that no table holds, and the pixel's slope, slope deviation and sigma with direct dc sweeps (the shipped record and the records in tests/cases/records) and with the tool's own Monte Carlo of 200 pixels in one netlist. `make check-prediction-pixel` runs the shipped record's pixel rows alone, which is what the planted fault slope_factor runs. `make bench-predict` times the pixel predictor against the direct dc sweep of the same record at the same corners, one after the other on one core, and prints the ratio. doc/characterisation.md describes the tables and the device check, doc/prediction.md the pixel predictor.

`bin/rainlight size -j 8 spec/pixel.spec` sizes M1, D1, M2, M4 and the column current from the tables against every row of signoff/logpixel.toml with the margins of spec/pixel.spec, simulates the best candidates directly, and writes build/views/pixel.sizing with each row's predicted figure, margin and binding corner. It prints its count of candidates and its wall time on one line; it took about a minute on 8 cores on 2026-12-24 (52 to 70 s in the runs of that evening). `make size` copies the record onto design/pixel.sizing, and signoff holds the two equal. `make test` writes nothing outside build/, and .ci/run fails when the tree differs from the commit after it. doc/sizing.md compares the sized tile with the hand-set one.

The sizes live in design/pixel.sizing (W and L in um, D1's area in um2 and perimeter in um, the column current in nA and the column capacitance of the benches in pF). The placement of every device, strap and rail of the three cells is worked out from those sizes by lib/rainlight/geometry.tcl, with the kit's layout rules taken by name from lib/rainlight/rules.tcl, and layout/tile.tcl has Magic paint it into build/gds and build/mag. The pixel is as large as its devices need, up to the 15 um pitch, and a record that does not fit stops the layout with the device named. `bin/rainlight pitch design/pixel.sizing` prints the pixel's width and height, D1's drawn area and the fill factor without running Magic, and the same geometry gives the junction areas and perimeters that check-prediction's pixel deck uses. The schematics in xschem/ are written from the sizes by `bin/rainlight schematic`. doc/layout.md describes the drawing.

`make veriloga` writes veriloga/rl_pixel.va, a Verilog-A model of the pixel with the ports of rl_pixel: a log law with the dark current, the offset of each instance and PD's time constant, fitted to the predictor at every process and temperature. `make check-model` compiles it with OpenVAF and compares it in ngspice with the transistor-level pixel at tt 27 C, ss -20 C and ff 85 C (output within 2 mV, local slope within 2 %, the 1 nA to 10 nA settling within 25 %, and the offset sigma of 200 model pixels within 10 % of the predictor's). doc/model.md has the law and the comparison.

doc/datasheet.md is the tile's datasheet for its users: pins, supply and bias, the transfer curve and local slope at the 15 corners, the step response, the offset, the low-supply yield, the temporal noise with its hand calculation, predicted against signed-off figures, the layout and every row of the specification with its worst corner and margin. `make datasheet` writes it and its pictures (gnuplot and KLayout) from the last whole signoff run. `make test` writes it again into build/views/doc after sign-off and fails where a figure differs from the committed one by more than its last printed digit, so a change of the design must come with a new datasheet.

`make guard-ring` runs the guard ring rule, rules/guard_ring.drc, on the drawn tile with KLayout. It checks that the p+ ring is one closed loop of tap, contacted by licon and mcon along its whole length at the spacing it is drawn with, tied to the VSS label, and that every diffusion and poly shape lies inside it. It does not check latch-up distances, the ring's resistance or well rings. signoff runs own decks only for digital blocks, so the rule runs in `make test` and through the planted faults ring_gap and device_outside_ring. doc/layout.md gives the rules in full.

The testbenches in benches/ are written by `bin/rainlight benches design/pixel.sizing benches` (or `make benches`), which takes the column current and capacitance from the sizing record and the limits of rows 1 and 2 from signoff/logpixel.limits.toml. The same command writes tests/faults/quarter_load.patch, the planted fault that cuts M1 to a quarter of its area in the record (L halved but never under 0.15 um, W set for the area). signoff holds the committed decks and the patch equal to a fresh write under build/views.

| Bench | Runs | Prints |
|---|---|---|
| dc | op points of row 0 at 50 pA x 10^(k/4), k = -2 to 18 | slope_mid, slope_dev, vout_100p, vout_1n, vout_100n |
| step | 1 nA to 10 nA, 10 nA to 1 nA and 100 pA to 1 nA steps of every photocurrent, row 0, 40 us each | settle_us, settle_10n_1n_us, settle_100p_1n_us |
| mc | op points of all 16 pixels, one row selected at a time, at 100 pA, 1 nA, 100 nA and a quarter decade either side of 1 nA | offset_dec_1n, dev_100p, dev_1n, dev_100n, slope_1n |
| mc_low | the dc sweep of R0C0 under mismatch | slope_mid, slope_dev, keeps |
| isolation | row 0 at 500 nA, and on each column the tile's other rows and 252 more unselected pixels of a 256-row column, all going from 500 nA to dark | col_shift_mv, col_lit_mv |
| noise | a noise analysis of row 0 at 1 nA, then a transient with white noise of that density (plus the photocurrent's shot noise) into R0C0's photodiode | vout_rms, onoise_uv, density_fa, device_fa |
| fill | `bin/rainlight fill`: D1's area in signoff's extraction of rl_pixel over the pixel's box in its GDS | fill_pct, d1_area_um2, width_um, height_um |

## Linear-log pixel study

The linear-log pixel (rl_ll_pixel) is the next block. Its reset and readout scheme was chosen by a study, and its specification is not locked yet, so it has no signoff configuration. design/linlog.sizing holds the chosen scheme, and study/linlog the others it was compared with. `make linlog` runs the study's frame and lag benches of every record at the 15 corners and the 1.08 V crossings, and the Monte Carlo of the chosen record, into build/linlog (about five minutes on 8 cores). It is not a test. `make linlog-views` writes xschem/rl_ll_pixel.sch and .sym from design/linlog.sizing, and `make test` writes fresh copies into build/views/xschem, which signoff holds equal to the committed ones. doc/linlog.md has the schemes, the figures' definitions and the proposed rows.

## Running on a cluster

Every simulation that the tool starts itself goes through one command, `ngspice` by default, or the command in the environment variable NGSPICE when it is set. On a Slurm cluster, for example, `NGSPICE="srun -n1 ngspice" make tables JOBS=64` sends each table run to a node of its own, with up to 64 of them in flight. The same holds for `make check-prediction`, `make check-model`, the sizer's direct checks (`bin/rainlight size -j 64 ...`) and the datasheet's step deck. Each run reads and writes only its own folder under build/runs or build/tables, which must therefore lie on a file system that the nodes share, and it finds its .spiceinit through SPICE_USERINIT_DIR, which srun passes on with the rest of the environment.

The rest stays on the local machine. The sizer's predicted candidates are evaluated by Tcl workers that the sizer starts beside itself, and `-j` sets their count as well, so on a login node a `-j` much larger than its cores only slows the search. signoff runs its own ngspice, Magic, netgen and KLayout and never reads NGSPICE. xschem, Magic, KLayout, OpenVAF and gnuplot are run locally by make.

## Tools

The project needs Tcl 8.6 with its sqlite3 and tdom packages (Debian's libsqlite3-tcl and tdom), GNU Make, ngspice 45, gnuplot (Debian's gnuplot-nox) for the plots in doc/, xschem, Magic, netgen, KLayout, OpenVAF, the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` judges DRC, LVS, extraction and the specification's rows on the extracted tile, and only a last line of `SIGNOFF PASS` is signed off. Rows that are not met yet are listed in signoff/pending with their reasons, and `make test` prints them. CI runs `.ci/run`, which installs the Debian packages it uses and calls `make test` with an empty HOME.

## Layout

| Path | Contents |
|---|---|
| design/pixel.sizing | the sizes of every device, written by the sizer |
| design/linlog.sizing | the linear-log pixel's scheme and sizes, chosen by the study |
| spec/pixel.spec | the sizer's margins, objective, rules and search ranges |
| lib/rainlight/ | the Tcl package: sizing reader, the layout rules and the geometry of the three cells, the fill bench, the guard ring rule's runner, the Verilog-A model writer and its check, reader of signoff's corners and rows, schematic and bench writers, ngspice driver, the 5 nm grid and the reader of the kit's model bins, characterisation tables and their SQLite store, device and pixel predictor, the 200-pixel Monte Carlo, the prediction check, plots |
| bin/rainlight | the command-line front end |
| xschem/ | schematics and symbols, written by `rainlight schematic` |
| layout/ | Magic Tcl that paints the pixel, the column bias and the tile from lib/rainlight/geometry.tcl |
| lef/ | the tile's LEF abstract, written by layout/tile.tcl and copied here by `make lef` |
| veriloga/ | the Verilog-A model of the pixel, written by `rainlight views` |
| benches/ | ngspice decks that signoff runs on the extracted tile, written by `bin/rainlight benches` |
| rules/ | the guard ring rule, a KLayout DRC script |
| signoff/ | the sign-off configuration, the locked limits and the open rows |
| tests/ | tcltest suites, own cases in tests/cases (the untabulated devices, the extra sizing records of the prediction check and the layout records in tests/cases/layout among them), planted faults in tests/faults |
| doc/ | the datasheet, the design review, the layout report, the first tile's report, the characterisation report, the pixel prediction report, the sizing report, the model report, the noise report and the linear-log study |
| study/ | scripts run once outside CI, such as the benches at the crossings that the corners leave out, the linear-log study's other records (study/linlog), and `make layout-records`, which draws the tile of each record in tests/cases/layout in a scratch copy and has signoff judge its DRC, LVS and pitch |
