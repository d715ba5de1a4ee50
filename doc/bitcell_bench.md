# Bitcell bench

The bench `bitcell` (deck `benches/bitcell.spice`, post `bin/blesize measure bitcell`) measures the hold static
noise margin and the write margin of rf_bitcell for the rows hold_snm, hold_snm_corners, write_margin and
write_margin_corners. It prints `hold_snm_mv` and `write_margin_mv`. The measurement code is
`lib/blesize/measure.tcl`, tested by `tests/measure.test`.

## Method

Two cells are instantiated. Cell xq has Q forced and gives the curve QB(Q); cell xqb has QB forced and gives
Q(QB). Both nodes are forced from one source through 1 mOhm resistors, swept from 0 to VDD in 1 mV steps with
the passgates off, the read wordlines off and the read bitlines at VDD. The sweep is taken once with both write
bitlines at 0 and once with both at VDD, and each pair of curves is written to `hold_wbl_0.txt` and
`hold_wbl_1.txt` in the run folder.

The side of the largest square in a lobe is found along lines of constant y - x: it is half the largest gap in
x + y between the two curves on such a line, which holds because both curves fall monotonically. The hold SNM
is the smaller lobe, and the figure is the worse of the two bitline conditions.

For the write margin, the forcing resistors are opened to 1e15 Ohm, so no node of a written cell is forced.
Cell xq writes 1 from Q = 0 and cell xqb writes 0 from Q = VDD, once through each port, with the other port off
and its bitline at the old value. Under `ngbehavior=hsa` a plain dc sweep of a free cell can jump between
solutions, so each point is a fresh operating point (`alter` and `op`) started from nodesets at the old
state. The bitline is stepped by 10 mV from the old rail to the first flip and then by 1 mV from the last held
point. The flip point is the midpoint of the last held and the first flipped point. The margin is VDD minus
the flip point for a write 1 and the flip point for a write 0, and the figure is the worst of the four writes.
The sweeps are written to `write1_a.txt`, `write1_b.txt`, `write0_a.txt` and `write0_b.txt`.

A missing, empty or garbled file, a NaN, too few points, a falling curve that rises, a butterfly with one lobe, a
sweep that does not start at its rail, a cell that never flips, flips back or starts flipped, or a flip bracketed
more coarsely than 2 mV stops the post with a message and a non-zero exit, and no figure is printed.

Under mismatch, each curve and each write comes from one whole cell, but the butterfly pairs the forward
inverter of xq with the feedback inverter and passgates of xqb, and the write 1 cases come from another cell
than the write 0 cases. The butterfly has the same distribution as that of one cell, since the mismatch of the
two inverters is independent in one cell too. The worst write of two cells can differ slightly in distribution
from the worst write of one cell, where the shared forward inverter couples write 1 and write 0.

## Netlist

The figures below were taken on the placeholder schematic `build/cells/rf_bitcell/rf_bitcell.spice` as it
stood at the start of the work. That file was then rewritten every few seconds by other work on the cell, so the
placeholder was kept as a snapshot in `build/bitcell_bench/placeholder/rf_bitcell.spice` and run through a
configuration `build/bitcell_bench/rf16x8.toml` that differs from `signoff/rf16x8.toml` only in that schematic
path and an empty layout.

| Device | W (um) | L (um) |
|---|---|---|
| forward inverter nfet, pfet | 0.42, 0.42 | 0.15, 0.35 |
| feedback inverter nfet, pfet | 0.42, 0.42 | 3, 0.7 |
| passgate nfet (each port) | 0.42 | 0.15 |
| passgate pfet (each port) | 0.84 | 0.35 |
| read stack nfets | 0.42 | 0.15 |

## Results at every corner

Command: `signoff sim build/bitcell_bench/rf16x8.toml bitcell --schematic --samples 0 -j 3`, the snapshot
configuration. The same figures had been given by `signoff sim signoff/rf16x8.toml bitcell --schematic
--samples 0 -j 3` while the shared file still held the placeholder. Ports A and B are drawn alike in this
netlist, so both ports give the same write figures.

| Corner | Hold SNM (mV) | Worse bitlines | Write margin (mV) | Write 1 (mV) | Write 0 (mV) |
|---|---|---|---|---|---|
| tt_m40 | 474.4 | 0 | 335.5 | 335.5 | 393.5 |
| tt_85 | 444.3 | VDD | 461.5 | 461.5 | 502.5 |
| ss_m40 | 474.1 | 0 | 281.5 | 281.5 | 322.5 |
| ss_85 | 447.7 | 0 | 419.5 | 419.5 | 451.5 |
| ff_m40 | 479.4 | 0 | 384.5 | 384.5 | 458.5 |
| ff_85 | 369.8 | VDD | 510.5 | 510.5 | 527.5 |
| sf_m40 | 474.9 | 0 | 337.5 | 337.5 | 469.5 |
| sf_85 | 451.2 | VDD | 487.5 | 600.5 | 487.5 |
| fs_m40 | 367.1 | 0 | 339.5 | 339.5 | 684.5 |
| fs_85 | 329.9 | 0 | 400.5 | 400.5 | 691.5 |

Both rows are met at every corner: the least hold SNM is 329.9 mV at fs_85 (limit 150 mV) and the least write
margin is 281.5 mV, a write 1 at ss_m40 (limit 200 mV).

With 40 mismatch samples (`signoff sim signoff/rf16x8.toml bitcell --schematic --corner tt_85 -j 3`, and
likewise at tt_m40, while the shared file still held the placeholder):

| Corner | Hold SNM, least to greatest (mV) | Sigma (mV) | Write margin, least to greatest (mV) | Sigma (mV) |
|---|---|---|---|---|
| tt_m40 | 434.8 to 500.6 | 13.5 | 305.5 to 350.5 | 10.1 |
| tt_85 | 411.8 to 449.3 | 9.4 | 419.5 to 497.5 | 13.6 |

## Second methods

The script `benches/bitcell_crosscheck.tcl` runs the bench at one corner (tt_85 unless `-corner` is given) on
the extracted netlist when `build/extracted/rf_bitcell.spice` exists and on the schematic otherwise, takes the
cells from the bench's run folder, and exits non-zero when the methods disagree. The hold SNM of each lobe is
compared with a grid search (2 mV grid) for the largest square of points below QB(Q) and right of Q(QB), which
assumes nothing about the curves' shape; they must agree within one grid step and 1 mV. Each write is repeated
as a 200 ns transient write with the bitline held 20 mV inside the reported margin, where the cell must flip,
and 20 mV outside it, where the cell must hold. A slow bitline ramp (0.05 mV/ns over 60 mV each side of the
flip point) must flip no earlier than 2 mV before the reported flip point and no later than 15 mV after it.

Command: `tclsh benches/bitcell_crosscheck.tcl -config build/bitcell_bench/rf16x8.toml` (tt_85, schematic
snapshot).

| Write bitlines | Lobe | Diagonal method (mV) | Grid search (mV) |
|---|---|---|---|
| 0 | upper | 450.2 | 450.0 |
| 0 | lower | 447.4 | 448.0 |
| VDD | upper | 444.3 | 444.0 |
| VDD | lower | 451.0 | 452.0 |

| Write | Margin (mV) | Bitline 20 mV inside (V) | Transient | Bitline 20 mV outside (V) | Transient |
|---|---|---|---|---|---|
| write 1, port A | 461.5 | 0.758 | flips | 0.718 | holds |
| write 1, port B | 461.5 | 0.758 | flips | 0.718 | holds |
| write 0, port A | 502.5 | 0.482 | flips | 0.522 | holds |
| write 0, port B | 502.5 | 0.482 | flips | 0.522 | holds |

| Write | Flip, operating points (V) | Flip, ramp (V) | Ramp later by (mV) |
|---|---|---|---|
| write 1 | 0.7385 | 0.7403 | 1.8 |
| write 0 | 0.5025 | 0.5013 | 1.2 |

All comparisons agree. Run with `-offset -0.02`, which puts each held bitline on the wrong side, the script
reported all eight transient writes as disagreeing and exited with 1.

At ss_m40, where the hsa mode was seen to misbehave, the same script (`-corner ss_m40`) agreed as well: the ramp
flipped 2.0 mV after the operating-point flip of a write 1 (0.9185 V) and 0.6 mV after that of a write 0
(0.3225 V), and the transient writes flipped 20 mV inside and held 20 mV outside. A full-range ramp ten times
faster flipped 7.1 and 3.8 mV late, so the lag shrinks with the ramp rate as expected of a bistable cell near its
flip point. A plain dc sweep of the free cell under hsa at ss_m40 gave the same flip points as the operating
points on this netlist (0.919 V and 0.322 V) in our single trial, so the jump that the operating points guard
against was not reproduced here.

On a later version of the shared netlist with unequal ports (passgate nfet of port A L 0.275 um, of port B
W 1.5 um), the script told the ports apart (write 1 margins of 226.5 and 102.5 mV at tt_85) and agreed within
7.9 mV on the ramp.

## Run time

One bench run at tt_85 without mismatch (`signoff sim signoff/rf16x8.toml bitcell --schematic --corner tt_85
--samples 0 -j 1`) took 4.0 to 4.4 s of wall time. The ngspice run inside it, repeated from its
`run.log.cmd` with signoff's init file, took 3.3 to 3.5 s, of which about 0.3 s is loading the models and
cells, about 2.1 s the two hold sweeps (0.4 s without hsa) and about 1 s the 328 write operating points. ngspice's log records no run time. The ten corners took 13 s of
wall time and 33 s of CPU time with `-j 3`, and 41 runs at tt_85 with mismatch took 50 s of wall time with
`-j 3`, so the 90 bitcell runs of a CI pass cost about 5 CPU-minutes against the 13 of the budget.
