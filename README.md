# blesize

blesize sizes and generates multiport register files on the sky130A low-threshold devices
(`sky130_fd_pr__nfet_01v8_lvt`, `sky130_fd_pr__pfet_01v8_lvt`) at 1.2 V. It reads a spec file and the kit's device
models, characterises the devices at every corner of the spec, sizes each cell by equation, and writes the cell's
size report, xschem schematic and symbol, SPICE netlist and Magic layout script. Magic turns the script into the
layout.

The tool is proven on rf16x8, a register file of 16 words of 8 bits with write ports A and B and two single-ended
dynamic read ports. Its specification is `signoff/rf16x8.limits.toml`, a copy of the locked file, and
`signoff/rf16x8.toml` adds rows of our own, such as bitcell_write_time, which holds the bitcell's write time to
0.35 ns at every corner. So far the read half is built and signed off: the bitcell rf_bitcell, the array
rf_array of 16 by 8 bitcells, the read column heads rf_read_sense and rf_read_latch with their strip
rf_read_heads above the array, and the read decode, rf_read_predecode, rf_read_wordline with its strip
rf_read_rows beside the array, and rf_read_control. The write path is built but for its control: the dual-rail
generators rf_dual_rail, the decoders rf_decoder_nor4 and the wordline cells rf_write_wordline with their strip
rf_write_rows beside the array, and the write drivers rf_write_driver with their strip rf_write_drivers below
it. Every other cell, bench, fault and view of the macro stands in `signoff/pending`.

## Set-up

On a fresh machine two commands do the whole set-up:

    make        # device table, sizing and every view, into build/
    make test   # the Tcl unit tests, then signoff run signoff/rf16x8.toml

`make test` runs the unit tests, then `make`, then `signoff run`. `make` reuses the cached device table, and
the sizes of each cell whose spec, device table and sizing sources are unchanged, and prints the time that each
cell took. A rebuild with nothing changed takes seconds. The sizing of the bitcell and of the column heads hands
its corners to worker processes, one for each core (`blesize worker`, started by `make` and stopped when it ends),
and gives the same sizes on any number of workers; `doc/budget.md` gives the times. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.

Other targets:

| Target | What it does |
|---|---|
| `make views` | copies the rebuilt views of build/ over the committed ones in cells/ |
| `make bitcell` | builds rf_bitcell alone, for the passgate fault, whose bitcell row is too low for the write decode's cells |
| `make mc` | 500 mismatch samples of the bitcell bench at tt_m40 and tt_85 with `signoff sim` |
| `make crosscheck` | the second-method checks of the hold SNM and write margin on the extracted bitcell at tt_85 |
| `make coupling` | the read bitline coupling study on the extracted rf_array at tt_85 |
| `make column` | the column read study on the extracted rf_array and rf_read_heads at every corner, beside blesize's prediction |
| `make slice` | the read slice, from RCLK and the read addresses to the output pins on the extracted read path, with `signoff sim` at every corner, beside blesize's prediction |
| `make decode` | the write decode study, from TP, the enables, CUT and RESET driven by sources to the stored words on the extracted write path, with `signoff sim` at every corner |
| `make budget` | the ngspice timing of a generated stand-in netlist of about 3,000 devices |
| `make sizing` | times rf_bitcell's sizing from scratch; `benches/sizing_time.tcl -repo DIR -profile yes` times another checkout and counts the time of its sizing procs |
| `make clean` | removes build/ |

## Tools

| Tool | Used for |
|---|---|
| ngspice | device table, benches |
| Magic | layout from the generated script, extraction and DRC under signoff |
| netgen | LVS under signoff |
| xschem | netlisting the generated schematics |
| KLayout | the kit's DRC deck under signoff |
| tclsh 8.6 with tcllib | blesize itself (`package require sha256`) |
| signoff | the project's sign-off, installed on the machine |

The kit is found through `PDK_ROOT`, and the spec names it (`kit sky130A`). CI (`.ci/run`) installs the Debian
packages tcl, tcllib, make and patch, checks that the tools above are on the image, runs `make test` and prints
`signoff/pending`. Every package named here is served by Debian's registry or lies on the machine's image, so
none stands in for another. CACE is not installed yet, because no CACE datasheet exists yet; it comes with the
datasheets.

## Layout of the repository

| Path | Contents |
|---|---|
| `bin/blesize` | command-line entry: `build`, `table`, `check`, `measure bitcell`, `measure droop`, `measure slice`, `measure decode`, and `worker` for the sizing's worker processes |
| `lib/blesize/` | the Tcl package: spec reader, device table, ngspice runs, xschem and Magic writers, bench measurements |
| `lib/blesize/cells/` | one sizing and layout recipe for each cell |
| `spec/rf16x8.spec` | the spec of rf16x8 |
| `cells/` | committed views that blesize generated, held to the rebuilt ones by signoff |
| `benches/` | ngspice benches and their helper scripts |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `tests/` | unit tests, own test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | design notes, the CI budget and the design review table |
