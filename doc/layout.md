# Layout

The three cells are drawn from the sizing record. lib/rainlight/geometry.tcl works out every shape of rl_pixel, rl_colbias and rl_tile in whole steps of the 5 nm grid, and layout/tile.tcl has Magic paint them, label the ports and write the GDS, the .mag files and the tile's LEF. The tool loads the same module, so `bin/rainlight pitch`, the junctions of check-prediction's pixel deck and, later, the sizer see exactly what is drawn.

## The pixel

From the bottom, the pixel holds the VSS rail over its own substrate tap, the SEL rail, the row switch M3, the follower M2, the PD row that carries M2's gate contact, and M1 under the VDD rail. D1 hangs under the PD row on the left, beside M2, with no metal or li over it but its contact. Left to right, the lower part holds the li run of PD, D1, the VDD strap on metal 2, M2, M3 and the COL strap on metal 2.

| Layer | Runs | Carries |
|---|---|---|
| metal 1 | across each pixel | VDD (top), SEL, VSS (bottom, over the tap), and pads for the vias and the PD pin |
| metal 2 | down each pixel | COL, and a VDD strap that ties the rows' VDD rails |
| li | inside the pixel | PD, FS, M1's gate tie and the device contacts |

M1 is drawn as nf fingers across the top, each as wide as W/nf, with nf + 1 stripes. The outer stripes and every other inner stripe are VDD, and the rest are PD, so that PD is only ever an inner source stripe. nf must be even. Its gates are tied to VDD by a poly strap on the right, whose li joins the VDD stripes. An outer stripe is 0.29 um (a contact with licon.5c on either side) and an inner one 0.28 um (a contact with licon.11 on either side). M2 and M3 share their FS stripe column, one under the other, and M3's gate runs down to a contact on the SEL rail.

The width is the wider of two rows: M1 with its gate tie, and the lower row of PD run, D1, strap, M2, M3 and strap. The height is the stack of rails, M3, M2, the PD row and M1, or, where D1 is taller than M3 and M2 together, of D1 under the PD row. Every gap in those stacks is a named rule of lib/rainlight/rules.tcl or one of a few drawing choices kept in one list at the top of the geometry (rail and strap widths, the 0.3 um that keeps metal off D1's edge, the ring's size). Two places need more than the obvious rule. M1 sits nsdm.1 plus twice nsd.5a above M2 rather than licon.14 above M2's gate contact, because Magic otherwise joins their implants into a notched shape where M1 is narrow (nsdm.2 failed on the smallest record at licon.14). M1's top stripe stays nsd.5a inside the cell, so that its implant does not cross the pitch.

A record that needs more than the 15 um pitch stops the layout and `bin/rainlight pitch` with the devices named, for example `rl_pixel: m1 (a finger of 13.97 um) needs a pixel 15.005 um wide, more than the 15 um pitch`. A finger or device under diff/tap.2, an odd nf, a size off the grid, and a D1 that is not a square on the grid (or whose perimeter is not four sides) stop it too.

The geometry also gives each device's junction areas and perimeters as Magic extracts them: each finger of M1 takes its share of a stripe's area and whole perimeter, gate edges included, and an inner stripe is shared by the two fingers beside it. For the shipped record that is as 0.84 um2, ps 6.28 um, ad 1.74 um2 and pd 12.58 um a finger of M1, 1.16 um2 and 8.58 um on each side of M2 and M4, and 0.29 um2 and 2.58 um on each side of M3, the same numbers as the extracted netlist (`signoff extract`). check-prediction's pixel deck takes them from the geometry.

## The column bias and the tile

The column bias has the reference in a slot of its own on the left, and under each pixel column one source, centred on the column's strap where its slot allows. Its drain pad on metal 1 runs over to the strap, which takes the column line up into the pixels, so M4 can be as wide as its slot, W + 0.86 um, and no wider. The bias line crosses the middle of the gates on metal 1, which needs M4's L to be at least 0.605 um. The tile puts the column bias at the bottom and the 4 by 4 pixels over its columns, right of the reference slot, and closes a p+ ring with contacts, li and metal 1 around both, to which every VSS rail runs. Its box includes the ring's implant.

## The guard ring

The ring is 0.5 um of p+ tap, 0.6 um outside the column bias and the pixels, with li and metal 1 over its whole length. Its licons and mcons run as one array along each side at the kit's least spacing (0.17 um and 0.19 um), and the side arrays stop 0.335 um short of the inner corners, so that they keep clear of the top and bottom arrays. The VSS port is labelled on the ring's metal 1 at the lower left corner.

rules/guard_ring.drc checks the ring in KLayout, and `make guard-ring` runs it on build/gds/rl_tile.gds through `bin/rainlight guard-ring`, which reads the report back and fails on any marker. The deck takes the tap shape with the largest bounding box as the ring, and judges five rules.

| Rule | Fails when |
|---|---|
| closed | the ring is not one loop of tap, or there is no tap at all |
| contacted | a stretch of the ring's centre line is farther than half of licon.2 from every licon on the ring, or has no li over it |
| strapped | the same for mcon (half of mcon.2) and metal 1 |
| tied | the metal 1 reached from the ring through licon, li and mcon carries no VSS label |
| encloses | a diffusion or poly shape reaches past the ring's inner edge |

The inner edge is the hole that is left once gaps of up to 1 um in the ring are bridged, so a cut ring fails closed alone and the devices inside it still count as enclosed. The contact rules leave out a square reaching 0.84 um for licon and 0.86 um for mcon (the ring's width plus a contact and a space) either side of each corner and each end of the ring, where the drawn arrays stop. A missing contact that close to a corner is not found.

The deck does not check latch-up distances, from a device to the ring or to the nearest substrate tap, nor the ring's resistance, n-well rings, or the p+ implant over the tap, which the kit's decks check. It finds the ring's width from the bounding boxes of the ring and its inner edge, so it is meant for rectangular rings such as this one.

tests/guard_ring.test draws small layouts into build/ with tests/cases/guard_ring/draw.rb and holds the deck to them: a closed ring passes, a 5 nm gap fails closed, a missing contact group fails contacted and strapped, licons 5 nm further apart than licon.2 fail contacted, a diffusion on the inner edge passes and one 5 nm outside fails encloses, a ring without the VSS label fails tied, and a file with no ring fails all five. On the shipped tile all five pass. Two planted faults on layout/tile.tcl run `make guard-ring` in signoff's faults check: ring_gap cuts 0.3 um of tap and licons out of the ring's left side and must fail closed alone, and device_outside_ring places the column bias 0.6 um below the ring and must fail encloses alone. Both faulted tiles are clean in the kit's decks (`signoff run --only drc` on patched copies, 2026-12-24), so only the ring rule can find them.

## Records drawn

`make layout-records` (study/layout_records.sh) draws the tile of each record in a scratch copy of the project, with the schematic written from the same record, and runs `signoff run --only drc,lvs,spec` there with the benches taken out of the copy's configuration, so that only the pitch rows are judged. The table below is that run, made on 2026-12-24: every record is DRC clean in KLayout and Magic and matches its schematic in netgen.

| Record | Sizes changed from the hand-set record | `rainlight pitch` (um) | signoff pitch_x by pitch_y (um) | D1 (um2) | Fill (%) | DRC | LVS |
|---|---|---|---|---|---|---|---|
| hand-set (the shipped record then) | none | 7.035 by 8.73 | 7.035 by 8.73 | 1.44 | 2.345 | clean | match |
| long_m1 | M1 L 0.7 | 7.035 by 9.43 | 7.035 by 9.43 | 1.44 | 2.171 | clean | match |
| wide_m1 | M1 W 24 | 13.035 by 8.73 | 13.035 by 8.73 | 1.44 | 1.265 | clean | match |
| four_fingers | M1 W 24 in 4 fingers | 7.035 by 9.99 | 7.035 by 9.99 | 1.44 | 2.049 | clean | match |
| large_d1 | D1 a 3 um square (9 um2) | 7.035 by 8.73 | 7.035 by 8.73 | 9 | 14.654 | clean | match |
| smallest | M1 W 0.84 L 0.15, M2 and M3 W 0.42 L 0.5, M4 W 0.42 L 0.605, D1 a 0.29 um square | 3.8 by 4.17 | 3.8 by 4.17 | 0.0841 | 0.531 | clean | match |

The records are in tests/cases/layout, and tests/geometry.test holds `rainlight pitch` to the figures above. Every pixel of the hand-set sizes is 7.035 um wide, because M1's 6 um fingers set the width and D1, M2 and M3 fit under them. A 3 um D1 fits under M1 too, but a tile with it would fail row 2 (see the fill bench below), so it stays a layout case. The first sized record of doc/sizing.md (M1 W 10.5 L 0.25 in two fingers, M2 W 6, M4 W 2 L 4) drew a pixel of 6.285 by 10.53 um, which `rainlight pitch` and signoff agreed on, DRC clean and matching its schematic in the signoff run of 2026-12-24 20:57. Its narrower M1 fingers made the cell narrower, and the wider follower made it taller. The shipped second sizing (M1 W 9.5, M3 L 0.55) draws 5.785 by 10.53 um, DRC clean and matching its schematic in the signoff run of 2026-12-24 23:54.

## The fill bench

The stretch row fill_factor is measured by the bench fill, a command that `bin/rainlight fill build/gds/rl_pixel.gds rl_pixel` runs with signoff's extraction of rl_pixel in SIGNOFF_NETLIST. It adds up the area of the pw2nd photodiodes in that netlist and reads the pixel's box from the BOUNDARY records of its GDS. A cell that places paths or other cells, a GDS cut short and a diode whose area is not a plain number in um2 stop it. The bench has no_corners, but signoff still runs it at each of the 15 corners; it takes a fraction of a second.

The hand check is tests/fill.test fill-1.1: 1.44 um2 of D1 in a 10 um square cell gives 1.44 %. On the hand-set pixel the bench gave 2.3447 % in the `make test` run of 2026-12-24, and `bin/rainlight pitch` gives 2.345 %, which is 1.44 um2 over 7.035 um by 8.73 um. On the first sized pixel it gave 2.17585 % (signoff run of 2026-12-24 20:57), and `bin/rainlight pitch` 2.176 %, 1.44 um2 over 6.285 um by 10.53 um. On the shipped pixel it gives 2.36391 % (the signoff run of 2026-12-24 23:54), and `bin/rainlight pitch` 2.364 %, 1.44 um2 over 5.785 um by 10.53 um. The 30 % of the stretch row is out of reach with row 2, because D1's dark current sets the dark end of the range at the hot corners (wide_d1 in tests/cases/records, a 3 um square, reads 19.1 % at sf_85 in check-prediction's direct sweep). It is listed under brief:fill_factor, the locked key of the missed stretch row, with the measured figure.

## The tile's figures after the redraw

The figures below come from one `make test` run on 2026-12-24, with `signoff run signoff/logpixel.toml` on the RC-extracted tile, beside the first tile's figures from doc/first_tile.md. The pixel shrank from 10 um by 10 um to 7.035 um by 8.73 um and the tile from 42.2 um by 52.8 um to 35.45 um by 47.465 um. Every device kept its size and M1 kept its 0.28 um PD stripe, while M1's outer VDD stripes went from 0.36 um to 0.29 um and M2's and M3's stripes from 0.32 um to 0.29 um.

| Corner | slope_mid (mV/dec) | first tile | slope_dev (%) | first tile | settle_us | first tile |
|---|---|---|---|---|---|---|
| tt_m20 | 47.37 | 47.37 | 12.34 | 12.42 | 0.216 | 0.216 |
| tt_27 | 55.30 | 55.30 | 10.34 | 10.41 | 0.253 | 0.253 |
| tt_85 | 64.69 | 64.69 | 9.62 | 9.68 | 0.299 | 0.299 |
| ss_m20 | 47.30 | 47.30 | 12.53 | 12.62 | 0.223 | 0.223 |
| ss_27 | 55.23 | 55.23 | 10.49 | 10.56 | 0.261 | 0.261 |
| ss_85 | 64.60 | 64.60 | 9.74 | 9.80 | 0.309 | 0.309 |
| ff_m20 | 47.43 | 47.43 | 12.14 | 12.23 | 0.210 | 0.210 |
| ff_27 | 55.37 | 55.37 | 10.20 | 10.27 | 0.246 | 0.246 |
| ff_85 | 64.74 | 64.74 | 9.78 | 9.78 | 0.290 | 0.290 |
| sf_m20 | 47.35 | 47.35 | 12.56 | 12.64 | 0.207 | 0.207 |
| sf_27 | 55.22 | 55.22 | 10.54 | 10.61 | 0.241 | 0.241 |
| sf_85 | 64.48 | 64.48 | 10.51 | 10.51 | 0.284 | 0.284 |
| fs_m20 | 47.36 | 47.36 | 12.14 | 12.23 | 0.227 | 0.227 |
| fs_27 | 55.33 | 55.33 | 10.16 | 10.24 | 0.266 | 0.266 |
| fs_85 | 64.80 | 64.80 | 9.42 | 9.48 | 0.314 | 0.314 |

slope_mid and the settling did not move at this precision; the settling is set by the 1 pF of the bench, not by the shorter column wiring. slope_dev falls by up to 0.09 points at -20 C and by up to 0.06 points at 85 C. At -20 C the top end of the range binds, and the shorter PD wiring and contacts in series with M1 are the likely cause; we did not trace it further. The own row log_range_hot_low_supply reads 11.65 % at sf_85 and 10.51 % at ff_85, as before, and every sample of row 4 keeps rows 1 and 2 (mean 1).

Row 3 reads 0.0822 decade, a ratio of 12.2, where the first tile read 0.0778 (12.9), and dev_100p, dev_1n and dev_100n read 4.48, 4.49 and 4.50 mV against 4.23, 4.25 and 4.27. The devices and their operating points are the same, and neither the predictor (4.19 mV at 1 nA on the tables of that run) nor the tool's own 200-pixel Monte Carlo (4.22 mV, check-prediction) moved. The extracted netlist of the redrawn tile lists its devices in another order, so signoff's 40 samples draw other mismatch values for each device, and a sigma from 40 samples has a standard error of about 11 %: 4.49 mV is 6 % above the 200-pixel figure. The stretch ratio of 12 is still met, with less room (0.0822 against 0.0833). With the quarter-area load the same run reads 0.0984 decade (ratio 10.2), so that fault still survives, as listed.

The planted faults that the redraw touched were rewritten against lib/rainlight/geometry.tcl and are caught in that run: poly_spacing by drc (poly.2 in KLayout and Magic, and licon.11 in Magic) and follower_gate_short by lvs (PD and COL shorted).
