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

blesize sizes the cell from its device table, and picks each worst case from the table:

- the feedback inverter as strong as the write margin of 200 mV allows at every corner, at a guard point of
  4 sigma of the threshold mismatch;
- the pfet passgates and the forward inverter from the write time, taken with the feedback of the step above,
  so that the cell writes within 0.35 ns at every corner at the 4-sigma guard point with a wordline edge of
  0.1 ns (10 to 90%). The two steps repeat in rounds until both hold;
- the hold, as the predicted hold SNM at the leakiest corner with both write bitlines at either rail;
- the read stack from the bitline and sense step of the read access budget, with the head that rf_read_sense
  sizes for it (see "Read column"). The read stacks load QB, so where they widen the write time and the write
  margin are sized again in a second pass.

The write of a 1 at ss_m40 binds the write time. A stronger port lets the feedback nfet shorten, and the long
feedback gate was most of QB's load. The read stacks came out at 0.94 um (0.48 um before), because the head as
drawn trips at 0.63 VDD and its sense output rises slowly behind a slowly falling bitline. Their gates added to
QB's load, and the second pass widened the pfet passgates to 1.50 um (1.40 um before) and the forward pfet to
0.70 um (0.65 um), with the feedback nfet at L 1.48 um (1.60 um). The forward nfet and the nfet passgates stay at
the least size.

The layout is a tile of the array, 4.49 um wide and 6.74 um high, 30.3 um2. Wordlines and rails run in metal1
across the cell and the bitlines in metal2 down it. Rows mirror about the rails and columns abut. The n-well and
the substrate are tied inside the cell. The pfet passgates and the read strip run across the tile's height, so
the read stacks' growth of 0.46 um and the passgates' of 0.10 um added 0.56 um to it.

The n-well tap sits 0.33 um below the top edge, so that the n-well encloses it inside the tile and ends at the
edge, where the mirrored row's well continues. With the tap on the edge, as before, the well reached 0.33 um
past the edge and signoff's bounding box came to 30.42 um2, over the stretch row bitcell_area of 30 um2. With the
tap inside, the box was 29.68 um2 for the tile of 6.18 um. With the read stacks widened for the read access
budget it is 32.19 um2, which misses the stretch row. The stretch row gates nothing, and we kept the read access,
a binding row, ahead of it.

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
| tt_m40 | 471.4 | 468 | 315.5 | 316 |
| tt_85 | 393.9 | 391 | 423.5 | 423 |
| ss_m40 | 472.9 | 469 | 271.5 | 269 |
| ss_85 | 426.4 | 428 | 390.5 | 391 |
| ff_m40 | 445.9 | 443 | 355.5 | 356 |
| ff_85 | 328.2 | 324 | 463.5 | 467 |
| sf_m40 | 495.6 | 492 | 265.5 | 279 |
| sf_85 | 424.5 | 420 | 447.5 | 448 |
| fs_m40 | 359.6 | 356 | 321.5 | 321 |
| fs_85 | 301.6 | 291 | 374.5 | 377 |

The predicted figures are blesize's, from the same report (the worse bitline level of the SNM, the worse write
of the margin). The prediction of the hold SNM lies within 5 mV of ngspice at nine corners and 11 mV low at fs_85.
That of the write margin lies within 4 mV at nine corners. At sf_m40 it reads 14 mV high, where the nfet
passgate alone nearly writes a 1 and the margin bends.

With 40 mismatch samples at each typical corner (seeds 1 to 40 of `signoff run`; sigma from the samples):

| Corner | Hold SNM, least to greatest (mV) | Sigma | Write margin, least to greatest (mV) | Sigma |
|---|---|---|---|---|
| tt_m40 | 446.5 to 489.7 | 10.2 | 281.5 to 328.5 | 10.1 |
| tt_85 | 361.3 to 412.8 | 10.1 | 400.5 to 449.5 | 12.0 |

All four rows are met. At both corners the write of 1 has the least nominal margin, and blesize predicted its
sigma at 11 mV at tt_m40 and 14 mV at tt_85.

## Write time

The bench also bisects the write time on the same two extracted cells, with the forcing resistors open. Each
trial is a fresh transient from the old state, with the writing port's bitline at the new value, the other
port off with its bitline at the old value, and WWL and WWLB switched by a pulse with edges of 0.1 ns (10 to
90%). The 50% width of the pulse is bisected from 0 to 1.5 ns, both cells at once and one port at a time:
both ends of the bracket first, then 11 halvings, which leaves a bracket of 0.73 ps. The cell is read 3 ns
after the widest pulse has ended. `bin/blesize measure bitcell` sorts the 13 trials of each write and prints
`write_time_ns`, the shortest width that left the cell written, worst of a write of 0 and of 1 on ports A
and B. It stops with no figure when the narrowest trial did not leave the old state standing, when the widest
did not write the cell (a bracket that never flipped), when a narrower pulse writes and a wider one does not,
or when the bracket is wider than 2 ps.

The own row bitcell_write_time of `signoff/rf16x8.toml` holds the figure to 0.35 ns at every corner, 70% of
the shortest wordline pulse of the specification. The cell of commit a933cc3, before this sizing, needed
0.468 ns at ss_m40 in the same bench (`signoff sim signoff/rf16x8.toml bitcell --samples 0`).

blesize predicts the write time by integrating Q and QB through the same pulse with the currents and gate
capacitances of its device table, and bisecting the width to 1 ps (see the size report). The table compares
it with the write times of each port on the extracted cell, read by `blesize measure bitcell` from the run
folders of `signoff run signoff/rf16x8.toml` at every corner. The prediction is for port A; the error is taken
against the slower port. The device table's nfet channel
capacitance at tt_85, 9.25 fF/um2 from its long and short gates, lies 11% above 3.9 e0 over the kit's oxide
thickness of 4.148 nm, 8.32 fF/um2 (unit test devices-2.4).

| Corner | Write 1, A / B (ps) | Predicted (ps) | Error | Write 0, A / B (ps) | Predicted (ps) | Error |
|---|---|---|---|---|---|---|
| tt_m40 | 195 / 198 | 204 | +3% | 177 / 175 | 195 | +10% |
| tt_85 | 163 / 166 | 175 | +5% | 185 / 184 | 204 | +10% |
| ss_m40 | 261 / 266 | 275 | +3% | 223 / 221 | 255 | +14% |
| ss_85 | 207 / 211 | 221 | +5% | 229 / 227 | 262 | +14% |
| ff_m40 | 158 / 160 | 165 | +3% | 149 / 148 | 161 | +8% |
| ff_85 | 134 / 135 | 146 | +8% | 159 / 158 | 171 | +8% |
| sf_m40 | 227 / 231 | 240 | +4% | 146 / 144 | 162 | +11% |
| sf_85 | 172 / 175 | 186 | +6% | 163 / 160 | 179 | +10% |
| fs_m40 | 183 / 186 | 188 | +1% | 217 / 215 | 240 | +11% |
| fs_85 | 153 / 155 | 174 | +12% | 209 / 207 | 225 | +8% |

The prediction lies within 14% at every corner and reads high on every write. We compared earlier versions
of the integration with the same bench on the cell of commit a933cc3, with scripts that are not kept. With each
gate as a fixed capacitance it read 21 to 40% low on the write of 0, because the long feedback gate loads QB
little while it is still off. With the gate's C-V curve and the Meyer split the errors were -1 to -18%, and
with the 0.3 fF of wire between Q and QB, as the extraction of that tile gives it, -13 to +7%.

The slowest corner is ss_m40, for the write of 1. With 100 mismatch samples there (`signoff sim
signoff/rf16x8.toml bitcell --corner ss_m40 --samples 100`, seeds 1 to 100), the write time ran from 0.241 to
0.300 ns with a sigma of 13.2 ps. The largest sample is 50 ps inside the target of 0.35 ns. blesize predicted a
sigma of 14 ps there and 344 ps at the 4-sigma guard point. The same run gave write margins from 210.5 to
279.5 mV and hold SNMs from 440.9 to 503.9 mV.

## Second methods

`make crosscheck` extracts the cell, runs the bench at tt_85 and compares each figure with a second method. It
exits non-zero when they disagree.

| Write bitlines | Lobe | Diagonal method (mV) | Grid search (mV) |
|---|---|---|---|
| 0 | upper | 397.6 | 398.0 |
| 0 | lower | 427.0 | 428.0 |
| VDD | upper | 393.9 | 394.0 |
| VDD | lower | 430.0 | 430.0 |

The grid search assumes nothing about the shape of the curves and finds the largest square of grid points on a
2 mV grid, so it must agree within one step.

| Write | Margin (mV) | Bitline 20 mV inside (V) | Transient | Bitline 20 mV outside (V) | Transient |
|---|---|---|---|---|---|
| 1, ports A and B | 423.5 | 0.796 | flips | 0.756 | holds |
| 0, ports A and B | 503.5 | 0.484 | flips | 0.524 | holds |

A slow bitline ramp flipped 0.9 mV after the operating-point flip of a write of 1 and 0.7 mV after that of a
write of 0. With `-offset -0.02`, which puts each held bitline on the wrong side, the script reported every
transient write as a disagreement when it was tried on an earlier netlist of the cell. The figures above are
from `make crosscheck` on the cell with the read stacks of 0.94 um.

## Passgate fault

The fault `passgate_min_width` (`tests/faults/passgate_min_width.patch`) cuts the four write passgates to the
least width at twice the least length after sizing. blesize predicts that the rail can no longer write a 1 at
tt_m40. signoff's fault run measured -256.5 mV at sf_m40, with all 10 corners below the limit of 200 mV (the
greatest is 61.5 mV), so write_margin_corners fails and the fault is caught. The patch cuts the passgates in
`make` once the sizes are read, so its copy reuses the cached sizing. Where no pulse up to 1.5 ns writes the faulty cell, the
bench gives no write time and says so, and the other figures of the run still stand.

## Array

rf_array holds the 16 words of 8 bits as 16 rows and 8 columns of the tile. blesize writes its Magic script
(`cells/rf_array/rf_array_layout.tcl`), its schematic of 128 instances and its netlist. Word 0 is the bottom row.
Columns abut at the tile pitch of 4.49 um. Every odd word is mirrored about the VDD rail that it shares with the
word below, so each pair of rows shares one n-well and each VSS rail serves the rows on both sides of it.

| Pins | Layer | Edge |
|---|---|---|
| WWLA[w], WWLAB[w], WWLB[w], WWLBB[w] | metal1 | left, where the write row periphery is placed |
| RWL0[w], RWL1[w] | metal1 | right, where the read row periphery is placed |
| WBLA[b], WBLB[b] | metal2 | bottom, where the write drivers are placed |
| RBL0[b], RBL1[b] | metal2 | top, where the bitline heads are placed |
| VDD, VSS | metal1 | left, on the first VDD rail and on the bottom VSS rail |

The index w runs over the words 0 to 15 and b over the bits 0 to 7. The supply pins need one label each, because
the shields join all rails of a net. The array is 35.92 um by 107.84 um at the tile pitch, 3874 um2 or 30.3 um2
per bit. Signoff gives a bounding box of 3893 um2, which also holds the substrate taps beyond the outer VSS
rails. signoff's drc (the kit's KLayout deck and Magic's full rules), lvs (1536 devices, 130 ports) and pex pass
on it in `signoff run signoff/rf16x8.toml`.

For the tile of commit a933cc3, before the resizing for the write time, we also placed the rf_bitcell GDS
8 columns by 4 rows in KLayout, as the array places it, and ran the kit's deck (`sky130A_mr.drc` with feol,
beol and offgrid) on it, with no marker. The same check on the tile before the implant bands gave 28 nsdm.1 and 28 psdm.1 markers at the column boundaries.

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
| shielded tile, commit a933cc3 | 19.3 | 4.2 | 4.4 | 1.6% of VDD, RBL1[7] |
| shielded tile, resized for the write time | 18.3 | 4.0 | 4.2 | 1.5% of VDD, RBL1[1] |
| shielded tile with read stacks of 0.94 um | 14.7 | 4.0 | 4.2 | 1.2% of VDD, RBL1[1] |

The shielded figures are from `make coupling` at tt_85. The tile resized for the write time is 0.68 um taller
than that of commit a933cc3, and the tile with the wider read stacks 0.56 um taller again. The wider stacks add
drain capacitance to each read bitline, which we take to be why the coupled step fell; we did not split up the
new extraction. The earlier figures are from `benches/coupling.tcl
-corner tt_85 -netlist FILE` on an extraction of the earlier tile (the layout of commit e2f6072), placed by the
same array script. For that run the script's WBLA and WBLB labels were moved to the earlier tracks, and a
metal2 strap outside the array's left edge joined the VDD rails, because the earlier tile has no vertical VDD
and signoff's match refuses the split rails.

The extracted capacitances below and the hand check are from the tile of commit a933cc3. In that extraction
the coupling of RBL1 to WBLA fell from 0.44 fF to 0.023 fF per cell. The metal2 shield took
most of it. In the lone tile's extraction the li1 part of the right shield, between the end contacts of the two
strips, took the coupling from 0.043 fF to 0.023 fF per cell. We did not split up what remains. The metal1 via
pads of the two end contacts face each other 0.42 um apart, with no room for a shield between them. RBL0 couples
0.012 fF per cell to the WBLB of the column to its left and 0.009 fF to RBL1.

As a hand check of the writes case, the fall is VDD times the coupling over the bitline's whole capacitance. For
RBL1[7] the extraction gives 0.375 fF to the write bitlines and 20.4 fF of wiring in all, and the 16 drains of the
read stacks add 16 x 0.44 um x 0.69 fF/um = 4.9 fF (the device table's junction capacitance at tt_85). That gives
1.2 V x 0.375 / 25.3 = 17.8 mV against the 19.3 mV of ngspice, and 394 mV against 442 mV for the earlier tile.

