# rf_bitcell

rf_bitcell is the 12-transistor storage cell of rf16x8, with two single-ended write ports and two decoupled read
ports. This note gives its design, its bench, the figures of the signed-off layout and the checks that stand
behind them. The sizes and their equations are in the generated size report, `cells/rf_bitcell/sizes.md`.

## Design

Q is held by a cross-coupled pair. The forward inverter drives QB from Q, and the weaker feedback inverter
drives Q from QB. Each write port is a complementary passgate from its write bitline to Q, so Q takes the value
of the bitline. Each read port is a two-transistor stack from its read bitline to VSS, with the read wordline on
the top device and QB on the bottom one.

| Port | Direction | Function |
|---|---|---|
| WWLA, WWLAB | in | write wordline of port A, true and complement |
| WWLB, WWLBB | in | write wordline of port B, true and complement |
| RWL0, RWL1 | in | read wordlines |
| WBLA, WBLB | inout | write bitlines |
| RBL0, RBL1 | inout | read bitlines, discharged when Q is 0 |
| VDD, VSS | inout | supplies |

blesize sizes the cell in three steps from its device table, and picks each worst case from the table:

- the passgates from the write time within half of the narrowest wordline pulse of 0.5 ns;
- the feedback inverter as strong as the write margin of 200 mV allows at every corner, at a guard point of
  4 sigma of the threshold mismatch, bounded below by the predicted hold SNM at the leakiest corner with both
  write bitlines at either rail;
- the read stack from the bitline step of the read access budget.

The write of a 1 at ss_m40 binds. The feedback nfet came out at L 2.99 um, near the cap of 3 um that the tile
width sets, and the pfet passgates widened to 0.76 um. The forward inverter stays at the least size, because QB
drives gates only.

The layout is a tile of the array, 4.51 um wide and 5.50 um high, 24.8 um2. Wordlines and rails run in metal1 across the
cell and the bitlines in metal2 down it. Rows mirror about the rails and columns abut. The n-well and the
substrate are tied inside the cell. Signoff gives a bounding box of 27.49 um2, which holds the half rails, taps
and well shared with the mirrored rows.

## Bench

The bench `bitcell` (`benches/bitcell.spice`, measured by `bin/blesize measure bitcell`) holds two extracted
cells, one with Q forced and one with QB forced, through 1 mOhm resistors from one source.

- The hold SNM comes from the two transfer curves, taken once with both write bitlines at 0 and once at VDD. It
  is the side of the largest square in the smaller lobe, the worse of the two bitline levels.
- For the write margin the forcing resistors are opened to 1e15 Ohm. From the opposite state, one write
  bitline is stepped with its wordline on and the other port off, as operating points started from nodesets at
  the old state. The flip point's distance from the rail is the margin. The figure is the worst of a write of 0
  and of 1 on ports A and B.
- The sweep runs 0.4 V past the rail, so a cell that the rail cannot write gives a margin below zero. A sweep
  that finds no flip there, a missing or garbled file or a curve without two lobes stops the run with no figure.

We step operating points rather than run a dc sweep, because a dc sweep of a free cell under ngspice's
`ngbehavior=hsa`, which signoff sets, jumped between solutions at ss_m40 in a probe deck of one such cell with one port.

## Results

All figures are from `signoff run signoff/rf16x8.toml` on the extracted layout.

| Corner | Hold SNM (mV) | Predicted (mV) | Write margin (mV) | Predicted (mV) |
|---|---|---|---|---|
| tt_m40 | 482.9 | 475 | 321.5 | 318 |
| tt_85 | 356.7 | 354 | 406.5 | 406 |
| ss_m40 | 483.3 | 473 | 265.5 | 263 |
| ss_85 | 426.6 | 424 | 348.5 | 342 |
| ff_m40 | 425.5 | 424 | 370.5 | 367 |
| ff_85 | 279.5 | 275 | 446.5 | 444 |
| sf_m40 | 483.8 | 478 | 326.5 | 361 |
| sf_85 | 397.9 | 397 | 428.5 | 427 |
| fs_m40 | 369.3 | 372 | 330.5 | 328 |
| fs_85 | 246.7 | 241 | 405.5 | 408 |

The predicted figures are blesize's, from the same report (the worse bitline level of the SNM, the worse write
of the margin). The prediction lies within 10 mV of ngspice at nine corners. At sf_m40 it reads 35 mV high on
the write margin, where the nfet passgate alone nearly writes a 1 and the margin bends.

With 40 mismatch samples at each typical corner:

| Corner | Hold SNM, least to greatest (mV) | Sigma | Write margin, least to greatest (mV) | Sigma |
|---|---|---|---|---|
| tt_m40 | 433.2 to 488.5 | 11.5 | 266.5 to 326.5 | 15.5 |
| tt_85 | 328.7 to 373.3 | 11.3 | 344.5 to 429.5 | 21.9 |

All four rows are met. blesize predicted a sigma of the write margin of 15 mV at tt_m40 (write of 1) and 20 mV at
tt_85 (write of 0).

## Second methods

`make crosscheck` extracts the cell, runs the bench at tt_85 and compares each figure with a second method. It
exits non-zero when they disagree.

| Write bitlines | Lobe | Diagonal method (mV) | Grid search (mV) |
|---|---|---|---|
| 0 | upper | 360.2 | 362.0 |
| 0 | lower | 462.1 | 462.0 |
| VDD | upper | 356.7 | 358.0 |
| VDD | lower | 464.4 | 464.0 |

The grid search assumes nothing about the shape of the curves and finds the largest square of grid points on a
2 mV grid, so it must agree within one step.

| Write | Margin (mV) | Bitline 20 mV inside (V) | Transient | Bitline 20 mV outside (V) | Transient |
|---|---|---|---|---|---|
| 1, ports A and B | 451.5 | 0.768 | flips | 0.728 | holds |
| 0, ports A and B | 406.5 | 0.386 | flips | 0.426 | holds |

A slow bitline ramp flipped 1.0 mV after the operating-point flip of a write of 1 and 0.4 mV after that of a
write of 0. With `-offset -0.02`, which puts each held bitline on the wrong side, the script reported every
transient write as a disagreement when it was tried on an earlier netlist of the cell.

## Passgate fault

The fault `passgate_min_width` (`tests/faults/passgate_min_width.patch`) cuts the four write passgates to the
least width at twice the least length after sizing. blesize predicts that the rail can no longer write a 1 at
ss_m40. signoff's fault run measured -40.5 mV at ss_m40, with 6 of the 10 corners below the limit of 200 mV, so
write_margin_corners fails and the fault is caught.
