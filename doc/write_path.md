# Write path

A write runs from the WATS pin and the write address and data pins to the cells of rf_array. The decode, made
of the dual-rail generators rf_dual_rail, the decoders rf_decoder_nor4 and the wordline cells rf_write_wordline
in their strip rf_write_rows, raises the write wordline of the addressed word of each port. The write drivers
rf_write_driver in their strip rf_write_drivers drive the write bitlines from the data pins. rf_write_control,
which makes the timing pulse TP, the enables WEA and WEB1, the cuts CUT_A and CUT_B and RESET, is not built
yet. This note gives the design of the decode and the drivers and the decode study, which drives those timing
nets from sources and checks the decode at every corner on extracted cells. The sizes and their equations are
in the generated size reports `cells/<cell>/sizes.md`.

## Decode

Each write port has four rf_dual_rail cells, one for each address bit. Two rails of each bit run the height of
the row strip, and each word's decoder takes the four rails that mismatch its number. Only the addressed
word's decoder output stays high. The wordline cell ANDs it with the port's enable and drives the wordline and
its complement for the 8 passgates of the row.

Every precharged node of the decode has a precharge pfet on a local inverter of RESET and a half-latch keeper,
a pfet driven by the node's own inverter. The keepers are sized at the leakiest corner of the device
table against the node's off pull-down and bounded by their contention at the corner of the largest pfet to
nfet current ratio.

### rf_dual_rail

A receiver inverts the address bit and a second inverter gives it back true. Two footed domino AND gates, one
of TP with the true bit and one with the complement, drive the rails RT and RF through their output inverters.
Both gates have the same sizes and the same device arrangement, so that either rail rises as fast as the other. TP sits at
the foot. Once TP falls, the node of the rail that fired has no path to either supply, and it holds its state
on its own charge until the reset precharges it.

| Port | Direction | Function |
|---|---|---|
| A | in | one write address bit |
| TP | in | the internal timing pulse |
| RESET | in | high to precharge |
| RT, RF | out | true and complement rails: RT rises with TP when A is 1, RF when A is 0, and stays high until the reset |
| VDD, VSS | inout | supplies |

### rf_decoder_nor4

A dynamic NOR of the four rails that mismatch the word. Its foot is the local precharge signal, so the
precharge never fights a rail that is still high when RESET rises, and the foot opens only once RESET has
fallen, when every rail is low. The node drives the keeper's inverter, and an output inverter gives DEC, which
stays high only in the addressed word.

| Port | Direction | Function |
|---|---|---|
| R0 to R3 | in | the rails of bits 0 to 3 that mismatch the word |
| RESET | in | high to precharge |
| DEC | out | high when the word is addressed |
| VDD, VSS | inout | supplies |

### rf_write_wordline

One cell holds both ports' wordlines of a word, because port A's priority term takes port B's decoder output
of the same word. The inhibit NAND of DECB and WEB1 gives INHB, low when port B writes this word. Port A's
domino stack takes DECA at the top, INHB in the middle and WEA at the foot. Port B's takes DECB and WEB1. INHB
falls before WEA rises, so an equal-address write discharges only port B's node. Each node drives its keeper's
inverter and a NOR with its port's CUT, whose output forks into two inverters to the wordline and one to its
complement. The fork is sized so that both legs take the same delay. CUT high holds both wordlines of its port
off, whatever the node does.

| Port | Direction | Function |
|---|---|---|
| DECA, DECB | in | decoder outputs of the word for ports A and B |
| WEA, WEB1 | in | enables of ports A and B |
| CUT_A, CUT_B | in | high to turn the port's wordline off |
| RESET | in | high to precharge |
| WWLA, WWLAB, WWLB, WWLBB | out | wordlines and their complements, to rf_array |
| VDD, VSS | inout | supplies |

### rf_write_driver

A static buffer of an even count of inverters from a data pin to a write bitline, so the bitline takes the
data's value. Sizing picked two inverters.

| Port | Direction | Function |
|---|---|---|
| D | in | one write data bit |
| WBL | out | write bitline of the column, to rf_array |
| VDD, VSS | inout | supplies |

### rf_write_rows

The write row strip is the cell that the macro places left of rf_array. Each row holds port A's decoder, port
B's decoder and the word's rf_write_wordline, drawn to the bitcell's row pitch of 6.74 um and mirrored about
shared rails as the array's rows are. The row cells are drawn by the gate drawer in one frame, so that their
wells and implants meet where they abut. The rails of each port, RESET and the enables run the strip's height in
metal2 in the cells' left margins, and a via2 in each row picks a decoder's four rails. RESET and the decoder
outputs cross the row in metal4. A spacer at the right edge carries CUT_A and CUT_B and takes each wordline down
to rf_array's metal1 track. The strip is 66.6 um wide with the present sizes, nearly twice the array's width,
because each row holds 65 transistors in one row of devices.

| Port | Direction | Function |
|---|---|---|
| RTA[3:0], RFA[3:0], RTB[3:0], RFB[3:0] | in | rails of ports A and B |
| WEA, WEB1, CUT_A, CUT_B, RESET | in | timing from rf_write_control |
| WWLA[15:0], WWLAB[15:0], WWLB[15:0], WWLBB[15:0] | out | write wordlines, to rf_array |
| VDD, VSS | inout | supplies |

### rf_write_drivers

The driver strip sits below rf_array. Each column holds port A's driver in the lower row and port B's above it,
at the column pitch of 4.49 um. The data inputs enter at the bottom edge and the bitlines leave at the top edge
on the array's WBLA and WBLB tracks. The strip leaves the read bitlines and their shields alone, so its VDD
does not meet the array's at the shared edge, and the macro must join the two.

| Port | Direction | Function |
|---|---|---|
| DA[7:0], DB[7:0] | in | write data of ports A and B |
| WBLA[7:0], WBLB[7:0] | out | write bitlines, to rf_array |
| VDD, VSS | inout | supplies |

signoff's drc, lvs and pex check every cell and both strips, so every abutment inside a strip is checked as it
is placed. The strips' abutment with rf_array was checked in scratch builds only. The macro's assembly will
check it in the project.

## Sizing

Every path is sized by logical effort at ss_85, as the read path is. The wordline path starts from a foot of
1.3 fF, which keeps each stack device within one finger of the row cell's nfet row. The decoder starts from a
rail input of 1 fF, the rail from a TP foot of 4 fF, and the driver from the 8 fF of a data pin. The wordline's
fork took two inverters to the wordline and one to its complement, the least delay of the three splits tried.
The driver took two inverters. The keepers and precharge pfets follow the rules above. The size reports give
each equation with its numbers.

The write path holds 1,248 transistors: 18 in each rf_dual_rail, 13 in each decoder, 39 in each rf_write_wordline
and 4 in each driver. With the array, the read path and the column heads the macro counts 3,473 before
rf_write_control, against the 3,000 that the simulation budget assumed. The write bench and the pattern will cost
more than their budget lines, and their first runs must measure by how much.

## Decode study

The study bench `benches/write_decode.spice` holds the extracted rf_dual_rail cells of both ports, rf_write_rows,
rf_write_drivers and rf_array, 2,784 transistors. TP, WEA, WEB1, CUT_A, CUT_B and RESET come from sources,
timed as rf_write_control must order them:

| Step | Time |
|---|---|
| Addresses and data change | WATS's rise |
| TP rises | 0.6 ns later, standing for WATS_D |
| WEB1 rises | 1.5 ns after TP, standing for the replica of the rails and decoders |
| WEA rises | 0.25 ns after WEB1, standing for the copy of the inhibit gate |
| CUT_B and CUT_A rise | 1.2 ns after WEB1 and WEA |
| RESET rises, WEA and WEB1 fall | 0.2 ns after the later of TP's fall and CUT_A's rise |
| RESET, CUT_A and CUT_B fall | 1.0 ns later |

It writes through A alone, B alone, A and B to different words and A and B to the same word with unequal data in
both orders, each once with TP of 0.3 ns and once with TP of 10 ns, and once more after 100 us with every timing
input low. Every address bit of both ports is 0 in one write and 1 in another, and the data of each port flips
every bit from one write to the next. `errors` counts every wrong stored bit of the 128 cells after each write,
every wordline or complement that pulses on a word it does not address or misses the word it does, and every
rail or decoder output that fails to fire or to hold.

The table comes from `make decode`, which runs `signoff sim signoff/rf16x8.toml write_decode` at every corner and
`benches/write_decode_table.tcl`. Delays are the worst over the writes, between the 50% points of TP, the rails,
the slowest unselected decoder output, the enable, the wordline and the slowest cell that flips.

| Corner | Errors | TP to rail (ns) | Rail to slowest decoder (ns) | Enable to wordline (ns) | Wordline to cell (ns) | Width A (ns) | Width B (ns) |
|---|---|---|---|---|---|---|---|
| tt_m40 | 0 | 0.255 | 0.482 | 0.899 | 0.148 | 0.906 to 0.939 | 0.904 to 0.956 |
| tt_85 | 0 | 0.281 | 0.538 | 0.933 | 0.143 | 0.912 to 0.940 | 0.897 to 0.928 |
| ss_m40 | 0 | 0.343 | 0.654 | 1.132 | 0.204 | 0.825 to 0.881 | 0.799 to 0.881 |
| ss_85 | 0 | 0.346 | 0.705 | 1.171 | 0.186 | 0.828 to 0.871 | 0.820 to 0.863 |
| ff_m40 | 0 | 0.222 | 0.384 | 0.714 | 0.110 | 0.959 to 0.968 | 0.960 to 1.003 |
| ff_85 | 0 | 0.226 | 0.430 | 0.793 | 0.103 | 0.927 to 0.959 | 0.944 to 0.983 |
| sf_m40 | 0 | 0.294 | 0.485 | 0.969 | 0.119 | 0.827 to 0.920 | 0.865 to 0.902 |
| sf_85 | 0 | 0.287 | 0.508 | 0.930 | 0.109 | 0.884 to 0.917 | 0.870 to 0.911 |
| fs_m40 | 0 | 0.283 | 0.550 | 0.923 | 0.179 | 0.936 to 0.988 | 0.915 to 0.951 |
| fs_85 | 0 | 0.294 | 0.634 | 1.031 | 0.167 | 0.886 to 0.964 | 0.889 to 0.920 |

Every corner writes every word correctly, port B wins all four equal-address writes, two at each TP width, port
A's wordline does not pulse on them, and the write after the idle is correct. No wordline pulses on a word that is
not addressed, at power-up, through the idle or in any write. The wordline widths lie between 0.80 and 1.00 ns
for a CUT 1.2 ns after its enable, because the wordline rises through the domino gate and falls from CUT through
the NOR only. The chopper in rf_write_control must allow for that difference.

### Margins against the order of the write path

Each margin below is the worst over the writes, measured against the times of the sources:

- Address settled before TP: from the later of the true and complement address signals at the rail cells' gates
  to TP. The address settles 0.47 ns after its pin at ss_m40, so WATS_D must be longer than that.
- Decoders discharged before WEB1: from the slowest unselected decoder output's fall to WEB1. The replica in
  rf_write_control needs about 1.05 ns from TP at ss_85.
- Enables low before the wordline precharge: from the enables' fall through half the supply, at RESET's rise,
  to the addressed word's wordline node rising through half the supply, precharged by RESET through the cell's
  inverter.
- Rails low before the decoders' feet open: from the last rail's fall in the reset to the rise of the local
  precharge signal of word 0's port A decoder, which opens its foot as RESET falls.
- Bitline settled before the wordline: from the last changing write bitline of a port within 10% of its new
  rail to the port's wordline rising through half the supply. Data change as WATS rises, so the driver has the
  whole decode to settle its bitline.

| Corner | Address settled before TP (ns) | Decoders discharged before WEB1 (ns) | Enables low before wordline precharge (ns) | Rails low before decoder feet open (ns) | Data to bitline settled (ns) | Bitline settled before wordline (ns) | Largest rail skew (ns) |
|---|---|---|---|---|---|---|---|
| tt_m40 | 0.250 | 0.764 | 0.369 | 0.779 | 0.353 | 2.470 | 0.056 |
| tt_85 | 0.257 | 0.690 | 0.381 | 0.709 | 0.389 | 2.502 | 0.070 |
| ss_m40 | 0.127 | 0.504 | 0.480 | 0.746 | 0.440 | 2.594 | 0.096 |
| ss_85 | 0.154 | 0.449 | 0.483 | 0.643 | 0.459 | 2.612 | 0.088 |
| ff_m40 | 0.325 | 0.896 | 0.296 | 0.799 | 0.297 | 2.383 | 0.057 |
| ff_85 | 0.323 | 0.845 | 0.313 | 0.734 | 0.335 | 2.404 | 0.039 |
| sf_m40 | 0.205 | 0.721 | 0.407 | 0.861 | 0.415 | 2.470 | 0.088 |
| sf_85 | 0.244 | 0.716 | 0.398 | 0.796 | 0.416 | 2.471 | 0.078 |
| fs_m40 | 0.251 | 0.672 | 0.383 | 0.677 | 0.345 | 2.519 | 0.073 |
| fs_85 | 0.242 | 0.572 | 0.399 | 0.600 | 0.386 | 2.569 | 0.069 |

The rail skew is the spread of a bit's rail delay from TP over all writes, both rails together. Most of it is the
rail's load, which changes with how many decoders discharge in the write: at ss_m40 all eight complement rails of
the write to word 0 rose 237 to 277 ps after TP and all eight true rails of the write to word 15 rose 249 to
281 ps after TP, read from the run's waveforms, so the two gates of a bit match within about 12 ps when their
loads do.

### The rail node after a narrow TP

With TP of 0.3 ns, the node of a rail that fired floats from TP's fall until the reset, 2.85 ns in this bench,
because its foot is off and its keeper is off while the rail is high. The leakage of its precharge and keeper
pfets pulls it up, fastest at fs_85, where the pfets leak most. A rail that fell before the reset would count as
an error. None did at any corner, in six writes with TP of 0.3 ns.

### Checks by hand and by a second simulation

The rail gate's delay follows logical effort. Its path from TP takes a stage effort of 2.09 through the domino
gate and its output inverter, about (2.09 + 2) + (2.09 + 1) = 7.2 inverter delays, taking the two-high stack's
parasitic delay as a NAND2's. With an inverter delay of a fifth of the FO4 of 0.20 ns at tt that the design review measured, that is about
0.29 ns, against 0.281 ns from TP to the slowest rail at tt_85 in the table.

The driver's two inverters take a stage effort of 2.29 into the write bitline, 2 (2.29 + 1) = 6.6 inverter
delays or about 0.26 ns to the bitline's 50% point at tt. The bitline's edge of about two stage delays puts its
90% point about 0.13 ns later, about 0.39 ns after the data pin, against 0.389 ns at tt_85 in the table.

One extracted rf_write_wordline with 8 extracted bitcells on its port A wordlines, WEA and CUT_A 1 ns apart, was
timed with ngspice's own `.meas` at tt_85 and set beside the bench run at the same timing (an earlier setting of
the bench, with CUT 1.0 ns after its enable). The width of port A was 0.708 ns alone and 0.701 to 0.725 ns in the
bench, and the delay from WEA to WWLA 0.911 ns alone against 0.924 ns in the bench (the greater of both ports).

### Cost

One corner costs about 4 CPU-minutes through `signoff sim` at tt_85 and about 1.9 GB of memory. All ten corners
took 6.2 minutes of wall time on 8 cores for the table above. No row uses the bench, so CI does not run it.
