# rf_bitcell

rf_bitcell is the 12-transistor storage cell of rf16x8, with two single-ended write ports and two decoupled read
ports. This note gives its design, its bench, the figures of the signed-off layout and the checks that stand
behind them, then the array rf_array built from the tile and the coupling of its read bitlines. The sizes and
their equations are in the generated size report, `cells/rf_bitcell/sizes.md`.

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

The layout is a tile of the array, 4.51 um wide and 5.50 um high, 24.8 um2. Wordlines and rails run in metal1
across the cell and the bitlines in metal2 down it. Rows mirror about the rails and columns abut. The n-well and
the substrate are tied inside the cell. Signoff gives a bounding box of 27.49 um2, which holds the half rails,
taps and well shared with the mirrored rows.

The metal2 tracks run from left to right as follows.

| Track | Net | Joined to |
|---|---|---|
| left edge shield | VSS | the VSS rail by a via |
| RBL0 | read bitline 0 | the read strip's left end |
| middle shield | VDD | the VDD rail by a via |
| RBL1 | read bitline 1 | the read strip's right end |
| right shield | VSS | the VSS rail by a via, and in li1 down between the read and write strips |
| WBLA | write bitline A | the left ends of the write strips |
| WBLB | write bitline B | the right ends of the write strips |

Every read bitline therefore has a supply on each side, and the left edge shield stands between RBL0 and the
WBLB of the column to its left. The write strips sit 0.12 um further right than before, which leaves room for the
right shield and its via between the end contacts, and the tile width did not grow. The shields also join every
VDD rail and every VSS rail of the array.

The nsdm and psdm implants are drawn as bands from edge to edge of the tile (Magic's mask hints), nsdm over the
nfet bands and psdm over the pfet band. Magic derives implants cell by cell, so the tile used to end them 0.07 and
0.30 um short of its neighbours, under the spacing rule of 0.38 um. The n-well already ran from edge to edge, and
the bands stay well apart across the mirrored rails.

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
| tt_m40 | 433.2 to 488.5 | 11.5 | 266.5 to 332.5 | 14.7 |
| tt_85 | 329.2 to 374.4 | 11.2 | 344.5 to 430.5 | 20.1 |

The corner figures did not move when the shields and the implant bands were added. The mismatch samples moved
by at most 6 mV at their extremes.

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

## Array

rf_array holds the 16 words of 8 bits as 16 rows and 8 columns of the tile. blesize writes its Magic script
(`cells/rf_array/rf_array_layout.tcl`), its schematic of 128 instances and its netlist. Word 0 is the bottom row.
Columns abut at the tile pitch of 4.51 um. Every odd word is mirrored about the VDD rail that it shares with the
word below, so each pair of rows shares one n-well and each VSS rail serves the rows on both sides of it.

| Pins | Layer | Edge |
|---|---|---|
| WWLA[w], WWLAB[w], WWLB[w], WWLBB[w] | metal1 | left, where the write row periphery is placed |
| RWL0[w], RWL1[w] | metal1 | right, where the read row periphery is placed |
| WBLA[b], WBLB[b] | metal2 | bottom, where the write drivers are placed |
| RBL0[b], RBL1[b] | metal2 | top, where the bitline heads are placed |
| VDD, VSS | metal1 | left, on the first VDD rail and on the bottom VSS rail |

The index w runs over the words 0 to 15 and b over the bits 0 to 7. The supply pins need one label each, because
the shields join all rails of a net. The array is 36.08 um by 88.00 um at the tile pitch, 3175 um2 or 24.8 um2
per bit. Signoff gives a bounding box of 3194.5 um2, which also holds the substrate taps beyond the outer VSS
rails. signoff's drc (the kit's KLayout deck and Magic's full rules), lvs (1536 devices, 130 ports) and pex pass
on it in `signoff run signoff/rf16x8.toml`.

We also placed the rebuilt rf_bitcell GDS 8 columns by 4 rows in KLayout, as the array places it, and ran the
kit's deck (`sky130A_mr.drc` with feol, beol and offgrid) on it, with no marker. The same check on the tile of
the earlier layout gave 28 nsdm.1 and 28 psdm.1 markers at the column boundaries.

## Read bitline coupling

The coupling study `make coupling` extracts rf_array with `signoff extract` and runs
`benches/coupling.tcl -corner tt_85`. It precharges every read bitline through a switch, which opens at 0.5 ns
and leaves the bitline with no head, and stores 0 in every cell. It then runs three cases.

- writes: every write bitline of the array falls from VDD to 0 in 50 ps, with every wordline off. Both read
  bitlines of every column must hold.
- read0: word 0 stores 0 and word 1 stores 1. RWL0 of word 0 and RWL1 of word 1 rise together, so RBL0
  discharges in every column while RBL1 reads the stored 1 and must hold.
- read1: the same with the ports swapped.

The figure is the largest fall below VDD of a bitline that must hold, from the release to 4 ns. The aim is 3% of
VDD, and the script exits non-zero above it. It also stops with no figure when the extracted array lists its
ports in another order than the deck wires them, or when a reading port's bitline does not end below half of
VDD, because such a case would not test its neighbour.

| Layout | writes (mV) | read0 (mV) | read1 (mV) | Largest fall |
|---|---|---|---|---|
| earlier tile, no shields | 442.2 | 149.5 | 170.5 | 36.9% of VDD, RBL1[7] |
| shielded tile | 19.3 | 4.2 | 4.4 | 1.6% of VDD, RBL1[7] |

The shielded figures are from `make coupling` at tt_85. The earlier figures are from `benches/coupling.tcl
-corner tt_85 -netlist FILE` on an extraction of the earlier tile (the layout of commit e2f6072), placed by the
same array script. For that run the script's WBLA and WBLB labels were moved to the earlier tracks, and a
metal2 strap outside the array's left edge joined the VDD rails, because the earlier tile has no vertical VDD
and signoff's match refuses the split rails.

In the extraction the coupling of RBL1 to WBLA fell from 0.44 fF to 0.023 fF per cell. The metal2 shield took
most of it. In the lone tile's extraction the li1 part of the right shield, between the end contacts of the two
strips, took the coupling from 0.043 fF to 0.023 fF per cell. We did not split up what remains. The metal1 via
pads of the two end contacts face each other 0.42 um apart, with no room for a shield between them. RBL0 couples
0.012 fF per cell to the WBLB of the column to its left and 0.009 fF to RBL1.

As a hand check of the writes case, the fall is VDD times the coupling over the bitline's whole capacitance. For
RBL1[7] the extraction gives 0.375 fF to the write bitlines and 20.4 fF of wiring in all, and the 16 drains of the
read stacks add 16 x 0.44 um x 0.69 fF/um = 4.9 fF (the device table's junction capacitance at tt_85). That gives
1.2 V x 0.375 / 25.3 = 17.8 mV against the 19.3 mV of ngspice, and 394 mV against 442 mV for the earlier tile.

