# Read column

The read column runs from a read wordline of rf_array to the output pin of its read port. It holds the selected
cell's read stack, the read bitline of 16 words, the bitline head rf_read_sense, and the output latch
rf_read_latch with its buffer into the 50 fF of the pin. This note gives the design of the two head cells and of
the strip that places them, the droop bench that signs off the bitline's hold, and the column read study that
measures the column's share of the read access budget at every corner beside blesize's prediction. The sizes
and their equations are in the generated size reports, `cells/rf_read_sense/sizes.md`,
`cells/rf_read_latch/sizes.md` and, for the read stack, `cells/rf_bitcell/sizes.md`.

## Design

rf_read_sense is the head of one read bitline. A precharge pfet restores the bitline while PCHB is low. A keeper
pfet, with its gate on the sense output, holds the bitline high against leakage, coupling and charge sharing.
The sense inverter is skewed to trip above VDD/2, so that it turns over early in a falling bitline.

| Port | Direction | Function |
|---|---|---|
| PCHB | in | precharge enable, active low |
| RBL | inout | read bitline |
| SENSE | out | high when the bitline has discharged, a stored 0 |
| VDD, VSS | inout | supplies |

rf_read_latch turns the dynamic sense output into a static output. A clocked inverter passes SENSE to node X
while CLK (RCLK_D) is high. A forward inverter and a feedback clocked inverter hold X while CLK is low. The output
inverter drives the pin from Y, so Q is the stored bit. A local inverter makes the complement clock.

| Port | Direction | Function |
|---|---|---|
| CLK | in | RCLK_D, transparent while high |
| D | in | the sense output |
| Q | out | R0_DATA or R1_DATA of one bit |
| VDD, VSS | inout | supplies |

rf_read_heads is the strip that the macro places above the array. Each of its 8 columns holds the sense cells
of ports 0 and 1 and, above them, their latches, abutted at the array's column pitch of 4.49 um and mirrored
about shared rails. The read bitlines continue from the array's tracks in metal2 with a supply line on each side,
as in the array, and the sense outputs and the output pins run up the column in metal2. signoff's drc, lvs and
pex check the strip as a cell of its own, so every abutment of the leaf cells is checked as it is placed.

| Port | Direction | Function |
|---|---|---|
| PCHB0, PCHB1 | in | precharge enables of ports 0 and 1 |
| RCLKD0, RCLKD1 | in | latch clocks of ports 0 and 1 |
| RBL0[7:0], RBL1[7:0] | inout | read bitlines, from rf_array |
| R0_DATA[7:0], R1_DATA[7:0] | out | output pins, 50 fF each |
| VDD, VSS | inout | supplies |

blesize sizes the column from its device table and picks each worst case from the table:

- the sense inverter's input as 15% of the bitline's capacitance, with the nfet at the least size and the pfet
  taking the rest, which puts the trip at 0.63 VDD at ss_85;
- the precharge pfet as the least width that restores a discharged bitline to 90% of VDD within 0.5 ns at every
  corner, which sets the least RCLK low time;
- the latch and its output inverter by logical effort from the latch's input to the 50 fF of the pin, over three
  stages with a stage effort of 2.76;
- the keeper between its two bounds, as described below;
- and, in the bitcell's sizing, the read stack, as the least width whose bitline and sense step meets the 0.60 ns
  of the read access budget at ss_85 with this head.

The read stack is the costly part. With the head as it is drawn (a trip of 0.63 VDD rather than the 0.7 VDD that
the bitcell's first sizing assumed, about 5 fF of head on the bitline, and a sense inverter whose output rises
slowly behind a slowly falling bitline), the stacks of 0.48 um of the previous cell took 0.78 ns for the
bitline and sense step at ss_85 in blesize's model even without a keeper. The step needs 0.94 um. The read strip
runs across the tile's height, so the tile grew from 6.18 to 6.74 um and signoff's bounding box of rf_bitcell from
29.68 to 32.19 um2. That misses the stretch row bitcell_area of 30 um2, which gates nothing. We chose the read
access budget over the stretch row, because read access is the tightest binding row of the specification.

| Cell | Size (from `make`) |
|---|---|
| read stack of rf_bitcell | 0.94 / 0.15 um, both devices |
| precharge pfet | 2.57 / 0.35 um |
| keeper pfet | 0.46 / 0.35 um |
| sense inverter | pfet 2.28 / 0.35 um, nfet 0.42 / 0.15 um |
| latch input clocked inverter | pfets 1.93 / 0.35 um, nfets 1.06 / 0.15 um |
| latch forward inverter | pfet 2.67 / 0.35 um, nfet 1.47 / 0.15 um |
| output inverter | pfet 6.87 / 0.35 um, nfet 3.79 / 0.15 um |
| feedback clocked inverter, clock inverter | least sizes |

## Keeper

The keeper's lower bound is the hold. It must restore the step that a holding bitline takes, the coupled step of
the extracted array (14.7 mV, from `make coupling` at tt_85) plus the charge that the selected stack's middle
node takes from the bitline (40.4 mV), within one toggle of the write bitlines (2 ns), while it carries the
leakage of the 15 other stacks. That asks for 1.1 uA at ss_85, or 0.20 um at L = 0.35 um. The leakage is the
smallest part of it, 0.14 nA there, as the design review's finding 5 foresaw.

Its upper bound is its contention in a read of 0. blesize finds the largest share of the stack current that the
keeper may take while the bitline and sense step still meets 0.60 ns at ss_85 (12.7%), and applies that share at
fs_85, the corner of the table with the largest pfet to nfet current ratio, not at a corner named in advance.
That gives W <= 0.48 um at L = 0.35 um. The keeper takes the whole bound, since it is the bitline's only defence
against noise while RCLK is high and the bound already caps what it costs the read, and it narrows to 0.46 um
so that the step with the latch's devices in place also meets 0.60 ns.

## Droop bench

`benches/droop.spice` holds the extracted rf_array and rf_read_heads at ff_85. Both ports precharge, then port 1
reads word 0, which stores 1, while port 0 reads word 1 of the same columns, which stores 0. After 21 ns between
the 50% points of the precharge enable, both precharge again and the ports swap. The other 15 words store 0, every
write bitline of the array toggles every 2 ns with its wordlines off, and every output pin carries 50 fF.
`blesize measure droop` reads the waveforms and prints the largest fall of a holding bitline while the precharge
enable stays within 5% of VDD (droop_pct), and the shorter of the two such windows (hold_ns). The precharge pfet's
gate couples the bitline down as it turns on again, so that edge ends the window. A holding port whose sense
output crosses VDD/2 counts as a droop of 100%, and a reading port whose bitline stays above VDD/2 makes the run
fail.

| Row | Limit | Figure | Run |
|---|---|---|---|
| bitline_droop | at most 10% | 0.87% | `signoff run signoff/rf16x8.toml`, ff_85 |
| droop_hold_time | at least 20 ns | 20.775 ns | the same run |

The fault keeper_min_width cuts the keeper to 0.42 um after sizing. With it the droop bench gives 0.87% as well
(signoff's fault run of keeper_min_width), so the row still holds and the fault is not caught. Shielding keeps the coupled step small and charge sharing is
restored within a toggle, so even the least keeper holds the bitline. The miss is listed in `signoff/pending`
under the fault's own key, and the design was left as it is.

## Column read study

`make column` extracts rf_array and rf_read_heads with `signoff extract` and runs `benches/read_column.tcl` at
every corner, one ngspice run per corner. It drives the read wordlines of words 2 and 13 of both ports through
an inverter (nfet 1.50 um, pfet 3.00 um) from a source with an edge of 0.15 ns, and clocks the latches with a
source that rises together with the inverter's input, as RCLK_D will. Words 2 and 13 store complementary
patterns, and the run reads 2, 13 and 2 again, so that every output changes in every cycle after the first. The
study times, from the read wordline's 50% point, each sense output (a read of 0) and each output pin, and reports
the slowest of each port. blesize's prediction integrates the same column with the device table's currents, with
the inverter and pin load of the bench.

| Corner | Port | Bitline and sense step (ps) | Predicted | Read of 0 (ps) | Predicted | Read of 1 (ps) | Predicted |
|---|---|---|---|---|---|---|---|
| tt_m40 | 0 | 497 | 435 | 936 | 767 | 515 | 362 |
| tt_m40 | 1 | 569 | 435 | 1021 | 767 | 510 | 362 |
| tt_85 | 0 | 516 | 439 | 1047 | 823 | 578 | 405 |
| tt_85 | 1 | 591 | 439 | 1134 | 823 | 572 | 405 |
| ss_m40 | 0 | 672 | 609 | 1211 | 1035 | 667 | 474 |
| ss_m40 | 1 | 768 | 609 | 1326 | 1035 | 660 | 474 |
| ss_85 | 0 | 688 | 599 | 1327 | 1080 | 715 | 508 |
| ss_85 | 1 | 786 | 599 | 1443 | 1080 | 709 | 508 |
| ff_m40 | 0 | 374 | 318 | 739 | 583 | 415 | 288 |
| ff_m40 | 1 | 429 | 318 | 803 | 583 | 411 | 288 |
| ff_85 | 0 | 395 | 334 | 834 | 648 | 477 | 336 |
| ff_85 | 1 | 453 | 334 | 901 | 648 | 472 | 336 |
| sf_m40 | 0 | 468 | 414 | 897 | 737 | 546 | 371 |
| sf_m40 | 1 | 539 | 414 | 981 | 737 | 538 | 371 |
| sf_85 | 0 | 496 | 424 | 983 | 772 | 565 | 381 |
| sf_85 | 1 | 570 | 424 | 1067 | 772 | 557 | 381 |
| fs_m40 | 0 | 555 | 475 | 1064 | 866 | 552 | 404 |
| fs_m40 | 1 | 635 | 475 | 1159 | 866 | 548 | 404 |
| fs_85 | 0 | 545 | 470 | 1161 | 950 | 631 | 474 |
| fs_85 | 1 | 623 | 470 | 1256 | 950 | 625 | 474 |

The simulated figures are from `make column` (`tclsh benches/read_column.tcl`, every corner), the predicted ones
from the size report of `make`. Each simulated figure is the slowest of the port's 8 bits over the two timed
cycles.

A stored 1 leaves the bitline high, so the output of a read of 1 rises when the latch opens, and its delay is
the latch's clock to output delay less the wordline driver's delay.

At ss_85 the budget gives the bitline and sense step 0.60 ns and the latch step 0.55 ns. On the extracted cells the column misses both:

| Step at ss_85 | Budget (ns) | Port 0 (ns) | Port 1 (ns) | Predicted (ns) |
|---|---|---|---|---|
| bitline and sense step | 0.60 | 0.69 | 0.79 | 0.60 |
| latch step, sense output to pin | 0.55 | 0.64 | 0.66 | 0.48 |
| read wordline to pin, read of 0 | 1.15 | 1.33 | 1.44 | 1.08 |

The latch steps are the read of 0 less the bitline and sense step of the same port. The budget also holds
0.25 ns for wiring after extraction, which the column alone would take up. The read slice of the next step, with
the decode half built, must show whether the whole path meets 3.0 ns at ss_85, and the column is where the
overrun stands now.

blesize's prediction is faster than the extracted column at every corner: by 11 to 26% on the bitline and sense
step, 15 to 28% on the read of 0 and 25 to 32% on the read of 1. Its model carries the bitline's wire over the
array and 1 fF of it in the strip, but no wire on the sense output, X, Y or the output pin. Magic's extraction of
the strip puts 4.8 fF (port 0) and 7.9 fF (port 1) on the sense outputs, which run up past the other port's sense
cell to the latches, 3.2 fF on RBL1 in the strip against the 1 fF of the model, 2.3 fF on X, 3.8 fF on Y and 4 to
6 fF on the output pins. Port 1 is slower than port 0 for the same reason. The next step is to take these wires
from the strip's floorplan into the model, as the bitcell already takes its tile height.

## Hand check

The table below is a hand calculation of a read of 0 at ss_85, set beside blesize's prediction. It uses the node
capacitances of blesize's model and the currents of its device table. Each stage is taken as C dV / I to half of
VDD with the mean current of its pull-down or pull-up, plus half of its input's own 0 to 50% time, since a stage
driven by a ramp starts late.

| Stage | Hand calculation | Hand (ps) | blesize (ps) |
|---|---|---|---|
| bitline to the trip | 40.6 fF x (1.2 - 0.757) V / (74.7 - 8.0) uA, stack less keeper, plus half of the wordline's 105 ps | 322 | |
| sense output to 0.6 V | 7.6 fF x 0.6 V / 104 uA (sense pfet, 2.28 um), plus half of the bitline's 270 ps | 179 | |
| bitline and sense step | | 501 | 599 |
| X falls | 9.4 fF x 0.6 V / 82 uA (two nfets of 1.06 um in series), plus half of 179 ps | 159 | 162 |
| Y rises | 22.0 fF x 0.6 V / 122 uA (forward pfet, 2.67 um), plus half of 69 ps | 143 | 159 |
| output falls | 56.6 fF x 0.6 V / 589 uA (output nfet, 3.79 um), plus half of 108 ps | 112 | 160 |
| read of 0 | | 915 | 1080 |

The hand figures come out 16% under blesize's on the step and 15% under on the whole read, where blesize
integrates the slowly rising gate of the sense pfet that the hand rule takes at full drive. A model off by a
factor of 2, or timing the output's rising edge through the pfet instead of the falling one through the nfet,
would show here. The currents are the device table's at ss_85 (`blesize table`), and the capacitances those that
blesize's model gives the nodes.
