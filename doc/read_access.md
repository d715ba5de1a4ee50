# Read access

A read runs from RCLK and the read address pins of a port to its output pins. The read decode, the predecoders
rf_read_predecode, the wordline cells rf_read_wordline in their strip rf_read_rows and the clocks of
rf_read_control, raises the read wordline of the addressed word. The read column, the selected cell's read stack,
the read bitline of 16 words, the bitline head rf_read_sense and the output latch rf_read_latch with its buffer
into the 50 fF of the pin, turns it into data. This note gives the design of the decode and of the column, the
droop bench that signs off the bitline's hold, the column read study, and the read slice that measures the whole
path on extracted cells at every corner beside blesize's prediction. The sizes and their equations are in the
generated size reports `cells/<cell>/sizes.md`.

## Read decode

Each read port has two predecoders, four predecoded lines for address bits 1..0 and four for bits 3..2. A word's
wordline cell ANDs one line of each with the port's word clock, which rises only once the address has settled.

### rf_read_predecode

A receiver inverts each address bit, and a second inverter gives it back true. For each of the four lines a NAND
of one rail of each bit and an inverter drive the line, which is high when the two bits read the line's number.
The line runs the height of the array in metal2 to the word gates of a quarter of the words.

| Port | Direction | Function |
|---|---|---|
| A0, A1 | in | two address bits of a read port |
| P0 to P3 | out | predecoded lines, P3 high for A1 A0 = 11 |
| VDD, VSS | inout | supplies |

### rf_read_wordline and rf_read_rows

rf_read_wordline is a footed domino AND. While the word clock WCLK is low, a precharge pfet holds the node N
high and the foot is off. When WCLK rises, N falls only in the word whose two lines PA and PB are both high, and
the output inverter raises RWL. The stack tapers towards the rail, the foot widest. A half-latch keeper, a long
pfet whose gate is RWL, holds N high in the unselected words while WCLK is high, against the leakage of their
stacks. Only the selected word's node moves, so no enable waits for the decode.

| Port | Direction | Function |
|---|---|---|
| PA, PB | in | one line of each predecoder |
| WCLK | in | the port's word clock |
| RWL | out | the read wordline of the row's 8 cells |
| VDD, VSS | inout | supplies |

rf_read_rows is the strip that the macro places right of rf_array. Each row holds port 0's cell next to the
array and port 1's cell beside it, drawn to the bitcell's row pitch of 6.74 um and mirrored about shared rails as
the array's rows are. Port 0's wordline leaves on the array's RWL0 track. Port 1's drops to the RWL1 track between
the two cells and crosses port 0's cell on that track, which the cell keeps free. The predecoded lines, the word
clock and supply straps of each port run the strip's height in metal2 over that port's cells, and one via per
input picks a word's lines. signoff's drc, lvs and pex check the strip as a cell of its own, so every abutment of
the wordline cells is checked as it is placed.

| Port | Direction | Function |
|---|---|---|
| WCLK0, WCLK1 | in | word clocks of ports 0 and 1 |
| PA0[3:0], PB0[3:0], PA1[3:0], PB1[3:0] | in | predecoded lines of ports 0 and 1 |
| RWL0[15:0], RWL1[15:0] | out | read wordlines, to rf_array |
| VDD, VSS | inout | supplies |

### rf_read_control

RCLK_D is RCLK through a copy of a predecoder's slowest path: the receiver, the second inverter, the NAND switched
on its input next to the rail, and the line driver. The copy's driver carries four word gates and a replica of
the predecoded line, a metal2 line as long as the array, folded, with a supply line 200 nm off each side as the
line has its neighbours in the strip. RCLK_D also carries the inputs of the clock paths, so it rises after a
predecoded line would. In the extraction of `signoff run signoff/rf16x8.toml --only drc,lvs,pex,rebuilt` RCLK_D
has 34.7 fF of wire, the replica and the tracks to the clock paths, against 28.7 fF on a predecoded line of the
strip. Each port then has its own three clocks:

- the word clock, a NAND of RCLK and RCLK_D and an inverter. It rises a NAND and an inverter after RCLK_D, when
  the address has settled, and falls a NAND and an inverter after RCLK, before a new address reaches the lines
  through its receiver, second inverter, NAND and driver (review finding 27);
- the latch clock, RCLK_D through two inverters, which opens the latches while it is high;
- the precharge enable PCHB, a NAND of RCLK's complement and the output of a copy of the latch's clock inverter
  on the latch clock, loaded as the latch's CLKB. The bitlines are restored only once RCLK is low and the copy
  reads the latches closed (review finding 9).

RCLK must stay low for at least 3 ns, because PCHB falls only once RCLK_D has fallen and the latch copy reads the
latches closed. With a shorter low time the bitlines are not restored at the slow corners, and a read of 1 after a
read of 0 fails. Every corner reads correctly with RCLK high for 4 ns and low for 3 ns, the cycle of the read slice.

| Port | Direction | Function |
|---|---|---|
| RCLK | in | read clock, high to read |
| WCLK0, WCLK1 | out | word clocks, RCLK AND RCLK_D |
| RCLKD0, RCLKD1 | out | latch clocks |
| PCHB0, PCHB1 | out | precharge enables of the column heads, active low |
| VDD, VSS | inout | supplies |

Both predecoders and the control are drawn by one generator from their gate lists: the gates side by side between
a VSS and a VDD rail, wide devices folded into fingers, each net on a metal3 track of its own with each pin
rising to it in metal2. The schematics are drawn from the same lists, pfets over nfets, gate by gate.

### Sizing

blesize sizes the decode by logical effort at ss_85 from its device table:

- the wordline cell's domino gate and output inverter at a stage effort of 2.2 each from the wordline's 20.6 fF,
  the output inverter skewed for the rising wordline and the stack tapered by 1.2 per device;
- the keeper as the least width, at the shortest length that keeps its contention with a selected stack within
  10% at fs_85, the corner with the largest pfet to nfet current ratio, while it carries ten times the leakage of
  an unselected stack at ff_85, the leakiest corner (0.42 / 1.0 um);
- the predecoder from an address pin of 8 fF to the 30.0 fF of a line, over four stages at a stage effort of 2.36;
- each clock path from a first gate of 8 fF (4 fF for the latch clock) to its load, with the stage count of
  least N f + P among those that keep its sense.

| Cell | Device | Size (from `make`, W / L in um) |
|---|---|---|
| rf_read_wordline | stack, top to foot | 1.91, 2.29, 2.75 / 0.15 |
| rf_read_wordline | output inverter | pfet 3.56 / 0.35, nfet 0.66 / 0.15 |
| rf_read_wordline | precharge, keeper | 0.42 / 0.35, 0.42 / 1.0 |
| rf_read_predecode | receiver, second inverter | pfet 3.04, nfet 1.68; pfet 2.13, nfet 1.18 |
| rf_read_predecode | NAND, line driver | pfets 2.05, nfets 2.26; pfet 4.83, nfet 2.66 |
| rf_read_control | word clock NAND and inverter | pfets 2.47, nfets 2.72; pfet 8.86, nfet 4.89 |
| rf_read_control | latch clock inverters | pfet 1.52, nfet 0.84; pfet 4.51, nfet 2.49 |
| rf_read_control | precharge enable NAND | pfets 2.47, nfets 2.72 |

RCLK drives 32 fF of gates in the control, four inputs of 8 fF.

## Read column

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
- the precharge pfet as the least width that restores a discharged bitline to 90% of VDD within 0.5 ns of PCHB's
  fall at every corner, in blesize's model;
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

### Keeper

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

### Droop bench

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

### Column read study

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
0.25 ns for wiring after extraction, which the column alone would take up. The read slice below measures the
whole path with the decode built.

blesize's prediction is faster than the extracted column at every corner: by 11 to 26% on the bitline and sense
step, 15 to 28% on the read of 0 and 25 to 32% on the read of 1. Its model carries the bitline's wire over the
array and 1 fF of it in the strip, but no wire on the sense output, X, Y or the output pin. Magic's extraction of
the strip puts 4.8 fF (port 0) and 7.9 fF (port 1) on the sense outputs, which run up past the other port's sense
cell to the latches, 3.2 fF on RBL1 in the strip against the 1 fF of the model, 2.3 fF on X, 3.8 fF on Y and 4 to
6 fF on the output pins. Port 1 is slower than port 0 for the same reason. The next step is to take these wires
from the strip's floorplan into the model, as the bitcell already takes its tile height.

### Hand check of the column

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

## Read slice

`benches/read_slice.spice` holds the whole read path on extracted cells: rf_read_control, the four
predecoders, rf_read_rows, rf_array and rf_read_heads, wired as the macro will wire them. Every input is driven
with an edge of 0.2 ns from 10 to 90% and every output pin carries 50 fF. The deck is generated by
`benches/read_slice.tcl` from the schedule in blesize, and `make` writes it again so that signoff's rebuilt
check holds the committed copy to it.

- RCLK rises every 7 ns and stays high for 4 ns. Both ports read in every cycle, and the words of 16 store 0x55
  or 0xAA by the parity of their address, so every output changes in every read after the first.
- In phase A (six reads, the first untimed) each address changes at the same instant as RCLK rises. In phase B
  (five reads) each address changes as RCLK falls before its read, which is the case of review finding 27.
  From one read to the next an odd number of address bits changes, and in each phase every address bit of both
  ports rises and falls.
- Between the phases RCLK stays low for 100 us, every timing input low, and the first read of phase B follows.
- Through phase B every write bitline of the array toggles every 1 ns with its wordlines off.

`blesize measure slice` reads the waveforms. For each read it checks the latched value of every bit against the
stored word, that the addressed wordline rose, and that no other wordline of the port rose past 25% of VDD
anywhere in the cycle; each miss counts in `errors`, and `stray_peak_mv` is the largest excursion of an
unaddressed wordline. `access_ns` is the largest time from RCLK's rise, which is
the address edge in phase A, to the 50% point of an output's last transition in the cycle, and `access_min_ns`
the smallest. The measurement also splits the slowest read of a 0 into its steps: RCLK to RCLK_D, RCLK_D to the
wordline, the wordline to the sense output, and the sense output to the pin.

### Access at every corner

`make slice` runs `signoff sim signoff/rf16x8.toml read_slice`, one run for each corner, and then
`tclsh benches/read_slice_table.tcl`, which measures each run again and sets blesize's prediction from the sizing
of `make` beside it. The tables below come from those two commands, run after `make views`.

| Corner | Access (ns) | Predicted (ns) | Prediction error | Least access (ns) | Reads | Errors | Largest stray (mV) |
|---|---|---|---|---|---|---|---|
| tt_m40 | 2.132 | 1.631 | -23% | 1.581 | 22 | 0 | 66 |
| tt_85 | 2.354 | 1.740 | -26% | 1.736 | 22 | 0 | 63 |
| ss_m40 | 2.730 | 2.163 | -21% | 2.047 | 22 | 0 | 56 |
| ss_85 | 2.911 | 2.234 | -23% | 2.111 | 22 | 0 | 66 |
| ff_m40 | 1.719 | 1.262 | -27% | 1.282 | 22 | 0 | 51 |
| ff_85 | 1.921 | 1.396 | -27% | 1.426 | 22 | 0 | 62 |
| sf_m40 | 2.218 | 1.685 | -24% | 1.740 | 22 | 0 | 46 |
| sf_85 | 2.305 | 1.686 | -27% | 1.761 | 22 | 0 | 54 |
| fs_m40 | 2.286 | 1.763 | -23% | 1.616 | 22 | 0 | 82 |
| fs_85 | 2.520 | 1.969 | -22% | 1.812 | 22 | 0 | 73 |

Every read latched its word, with no stray wordline pulse, at every corner, including the read after the idle
and the reads of phase B with the address changing as RCLK falls and the write bitlines toggling. The largest
excursion of any unaddressed wordline in any cycle (`stray_peak_mv`) is 46 to 82 mV, against the 300 mV that
counts as a stray pulse. The slowest
corner is ss_85 at 2.911 ns, 89 ps inside the 3.0 ns of specification row 2. That row is judged on the macro's
pattern later; the slice shows that the read path as designed can meet it.

### Steps against the budget

The steps of the slowest read of a 0 at each corner, from the same runs, with blesize's prediction of each:

| Corner | RCLK_D (ns) | Predicted | Word clock, domino and driver (ns) | Predicted | Bitline and sense (ns) | Predicted | Latch and buffer (ns) | Predicted |
|---|---|---|---|---|---|---|---|---|
| tt_m40 | 0.485 | 0.361 | 0.582 | 0.514 | 0.576 | 0.423 | 0.489 | 0.333 |
| tt_85 | 0.516 | 0.381 | 0.669 | 0.548 | 0.597 | 0.428 | 0.573 | 0.384 |
| ss_m40 | 0.611 | 0.456 | 0.756 | 0.688 | 0.776 | 0.593 | 0.588 | 0.427 |
| ss_85 | 0.633 | 0.464 | 0.818 | 0.704 | 0.789 | 0.585 | 0.671 | 0.481 |
| ff_m40 | 0.396 | 0.292 | 0.502 | 0.396 | 0.439 | 0.309 | 0.382 | 0.265 |
| ff_85 | 0.438 | 0.320 | 0.554 | 0.436 | 0.466 | 0.325 | 0.463 | 0.314 |
| sf_m40 | 0.544 | 0.400 | 0.655 | 0.561 | 0.556 | 0.400 | 0.463 | 0.323 |
| sf_85 | 0.543 | 0.388 | 0.667 | 0.538 | 0.578 | 0.413 | 0.518 | 0.347 |
| fs_m40 | 0.469 | 0.368 | 0.609 | 0.541 | 0.644 | 0.465 | 0.564 | 0.390 |
| fs_85 | 0.540 | 0.415 | 0.702 | 0.614 | 0.636 | 0.460 | 0.643 | 0.480 |

At ss_85 against the budget of the architecture:

| Step | Budget at ss_85 (ns) | Read slice (ns) | Predicted (ns) |
|---|---|---|---|
| RCLK_D | 0.80 | 0.633 | 0.464 |
| word clock, domino and driver | 0.60 | 0.818 | 0.704 |
| bitline and sense | 0.60 | 0.789 | 0.585 |
| latch and output buffer | 0.55 | 0.671 | 0.481 |
| wiring after extraction | 0.25 | in the steps above | |
| Total | 2.80 | 2.911 | 2.234 |

RCLK_D comes in under its budget, because the margin inverters were taken out (below). The word clock's NAND and
inverter now stand between RCLK_D and the feet, so the word step carries them and is over its 0.60 ns. The
column's two steps are over theirs by 0.19 and 0.12 ns, as the column study found; the extracted path as a whole
is 0.11 ns over the budget's 2.80 ns and 0.089 ns inside the specification.

### Design changes

The first sizing gave 3.690 ns at ss_85. The slowest step each time was read from the breakdown above, and the
design changed as follows, each figure from `make views` and then
`signoff sim signoff/rf16x8.toml read_slice --corner ss_85`:

| Attempt | Change | Access at ss_85 (ns) |
|---|---|---|
| 1 | first sizing: word stage effort 4, clock path inputs 4 fF, two margin inverters after the copy, address pins 4 fF, wordline inverter nfet at 1/2 of the ratio | 3.690 |
| 2 | margin inverters removed, clock path inputs 8 fF, word stage effort 3 | 3.247 |
| 3 | address pins 8 fF, word stage effort 2.5, wordline inverter nfet at 1/3 of the ratio | 3.031 |
| 4 | latch clock path input 4 fF, which takes load off RCLK_D | 2.991 |
| 5 | word stage effort 2.2 | 2.911 |

The first run showed RCLK_D at 1.00 ns and the wordline's edge at about 0.5 ns from 10 to 90%. Taking out the
margin pair leaves the word clock's NAND and inverter as the margin between the settled lines and the feet. A
larger wordline inverter sharpens the wordline's edge, which shortens the bitline step that follows it, and
larger address receivers bring RCLK_D and the lines earlier together. Phase A of every run, with each address
changing as RCLK rises, latched every word with no stray pulse, so the margin that is left covers the race of
review finding 2 at every corner.

### Prediction

blesize integrates the decode half of a read with its device table's currents: the control's copy of the
predecoder with the replica's capacitance, the word clock, one selected word's domino and driver with the
wordline's load, and the latch clock (`::blesize::read_path::predictions`). It adds the column from the
wordline, driven by this wordline inverter with the domino node's fall, for a read of 0, and the latch's opening
after the latch clock for a read of 1. The access is the later of the two.

The prediction is 21 to 27% faster than the read slice at every corner: by 9 to 21% on the word step and by 22 to
33% on the other three. Its model charges wire at 0.2 fF/um along the predecoded lines, the word clock and the wordlines, but has none on
the control's metal3 tracks, the clocks between the cells or the strip's sense outputs, latch nodes and pins
(see the column study). At tt the error is -23% at -40 C and -26% at 85 C, against the 25% of the stretch row
access_prediction_error, which the pattern will judge.

### Hand check of the decode

The table below is a hand calculation of the decode at ss_85, beside blesize's solver. It uses the node
capacitances of blesize's model and the currents of its device table, by the rule of the column's hand check:
each stage is C dV / I to half of VDD with the mean of its driving device's current at VDS of VDD and of VDD/2,
plus half of its input's own 0 to 50% time. A stack is taken as one nfet whose width is the reciprocal of the
sum of the reciprocals of its devices' widths.

| Stage | Hand calculation | Hand (ps) | blesize (ps) |
|---|---|---|---|
| receiver copy, C1 falls | 8.55 fF x 0.6 V / 261 uA, plus half of RCLK's 125 ps | 82 | |
| second inverter, C2 rises | 8.71 fF x 0.6 V / 97.3 uA, plus half of 20 ps | 64 | |
| NAND copy, C3 falls | 16.67 fF x 0.6 V / 175.5 uA, plus half of 54 ps | 84 | |
| line driver, RCLK_D rises | 58.69 fF x 0.6 V / 220.7 uA, plus half of 57 ps | 189 | |
| RCLK_D | | 419 | 464 |
| word clock NAND falls | 28.10 fF x 0.6 V / 211.2 uA, plus half of 160 ps | 160 | |
| word clock rises | 92.35 fF x 0.6 V / 404.8 uA, plus half of 80 ps | 177 | |
| word clock | | 756 | 872 |
| domino node falls | 9.83 fF x 0.6 V / 108.8 uA, plus half of 137 ps | 123 | |
| wordline rises | 22.10 fF x 0.6 V / 162.6 uA, plus half of 54 ps | 109 | |
| wordline | | 988 | 1169 |

The hand figures come out 10 to 16% under blesize's, as the column's did, where blesize integrates the slow
input edges that the rule takes at full drive. A model off by a factor of 2, or one that timed a rising edge
through the wrong device, would show here.

### What the slice leaves out

The slice reads with the cells' nominal devices; mismatch is not sampled. It times each port's wordlines and the
sense outputs and pins of all 16 bits, but not the wire between the cells, which the macro's floorplan will
add. Its RCLK high time of 4 ns holds the unselected wordline nodes on their keepers for 4 ns a cycle; the keeper
is sized for an RCLK held high without limit. During the idle RCLK is low, so every wordline node is held by its
precharge pfet and every bitline by its precharge.
