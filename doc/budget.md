# Simulation budget on a stand-in netlist

The CI budget of the plan rests on three estimates: an ngspice run of the sky130A library takes about 7 s before
it simulates anything, each transistor adds about 45 ms of loading, and the pattern bench costs about 1.9 s of
analysis per simulated ns for 3,000 transistors. Together they give about 5 CPU-minutes for one 80 ns pattern
run and 50 for the ten corners. We measured all three on a generated stand-in of 3,082 devices at tt_85 before
the macro exists.

Loading is far cheaper than estimated and the transient far dearer. With the deck written as a plain ngspice
deck, one 80 ns pattern run costs 17 to 18 CPU-minutes, more than three times the plan's figure. With
`.option klu` and a 50 ps time step it costs 2.3 to 2.7 CPU-minutes, and the pattern line fits its budget with
room to spare.

## The stand-in

`benches/standin.tcl` writes the stand-in and its variant decks; the decks are generated and not committed.
Every device is `sky130_fd_pr__nfet_01v8_lvt` or `sky130_fd_pr__pfet_01v8_lvt`, with pfet L of at least
0.35 um and W of at least 0.42 um on both, and drain and source areas as Magic would extract them. The cells
have the structure of the plan's cells but not their signed-off sizes.

| Part | Instances | Devices each | Devices |
|---|---|---|---|
| 12-transistor cell: cross-coupled pair, two passgates, two read stacks | 128 (16 x 8) | 12 | 1,536 |
| address receiver (true and complement) | 16 | 4 | 64 |
| dual-rail footed domino of a write address bit | 8 | 12 | 96 |
| dynamic NOR4 write decoder with keeper | 32 | 8 | 256 |
| write wordline, footed domino and driver chain (port A, port B) | 16, 16 | 12, 11 | 368 |
| write bitline driver | 16 | 4 | 64 |
| static 2-to-4 read predecoder | 4 | 24 | 96 |
| read wordline, footed domino and driver chain | 32 | 11 | 352 |
| read bitline precharge, keeper and sense inverter | 16 | 4 | 64 |
| clocked output latch with buffer | 16 | 10 | 160 |
| clock, enable and latch clock chains | 4 | 2 to 8 | 26 |
| Total | | | 3,082 |

Pulse sources drive a 4 ns cycle for 20 cycles (80 ns): RCLK at 0.2 ns for 1.8 ns, WATS at 1.0 ns for 1.4 ns.
Port A writes word n in cycle n and port B word 15 - n, so each word gets a value and later its complement.
Read port 0 reads what port A wrote a cycle before, and port 1 what port B wrote. Bitlines carry a lumped
15 fF, wordlines 8 fF and clock nets 30 fF. The extracted macro will carry more parasitic elements than these
lumped capacitors, so its figures may come out higher.

In one 80 ns run of the default deck, the watched nodes switched as below (run 1 of the command in the next
section). Each write and read wordline pulsed once per cycle on the addressed word, and each write bitline
switched in 19 of the 20 cycles.

| Watched nodes | Count | Edges in 80 ns |
|---|---|---|
| write wordlines, port A and port B | 16, 16 | 40, 40 |
| read wordlines, port 0 and port 1 | 16, 16 | 40, 40 |
| write bitlines, port A and port B | 8, 8 | 152, 152 |
| read bitlines, port 0 and port 1 | 8, 8 | 168, 168 |
| output latches, port 0 and port 1 | 8, 8 | 164, 164 |
| storage nodes Q | 128 | 256 |

## How we measured

One command generates the decks and times them:

    tclsh benches/standin.tcl build/standin -time 2 -jobs 2

It writes `build/standin/.spiceinit` with `set num_threads=1`, `set ng_nomodcheck`, `set norefvalue` and
`set ngbehavior=hsa`, as signoff does, and runs each deck twice, each repeat in its own folder, as
`ngspice -b DECK.spice > DECK.log`. Every deck includes
`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` (expanded when written) and `.temp 85`, and
VDD is 1.2 V. No more than two runs went at once, on 8 cores shared with other workers. The command prints
the tables of the next section and writes them to `build/standin/budget.md`.

Every deck calls `rusage all` before and after its analysis. In ngspice-45, `rusage` reports wall time, not CPU
time: a deck that ran `shell sleep 2` between two `rusage all` reported 2.003 s since the last call. The CPU
time of each run is therefore taken from the shell's `times` (user plus system of the ngspice process), and the
`rusage` figures are given beside it.

| Deck | Contents |
|---|---|
| one | the library and one nfet, `op` |
| standin_load | the stand-in, no analysis |
| standin_short | the stand-in, `tran 0.01n 0.01n` (setup, operating point and 59 time points) |
| standin | the stand-in, `tran 0.01n 80n` |
| standin_klu_short, standin_klu | the same two with `.option klu` |
| standin_klu_coarse | `.option klu` and `tran 0.05n 80n` |
| standin_ic_short | standin_short with `.ic` on Q and QB of all 128 cells |

ngspice 45 in this build uses Sparse 1.3 unless the deck asks for KLU. It takes the time step of `tran` as the
largest step too, so `tran 0.01n 80n` cannot take fewer than 8,000 time points.

## Results

Both runs of the command above, at tt_85.

| Deck | Run | CPU s | rusage at analysis s | rusage at end s | Analysis s | Iterations | Time points |
|---|---|---|---|---|---|---|---|
| one | 1, 2 | 5.38, 4.48 | 5.37, 4.47 | 5.37, 4.47 | 0.0002, 0.0003 | 6 | 0 |
| standin_load | 1, 2 | 10.98, 10.38 | 10.72, 10.14 | 10.72, 10.14 | 0 | 0 | 0 |
| standin_short | 1, 2 | 26.24, 26.06 | 10.10, 9.71 | 26.00, 25.84 | 15.9, 16.1 | 303 | 59 |
| standin | 1, 2 | 1,105, 994 | 10.31, 9.83 | 1,104.6, 992.9 | 1,094, 983 | 28,746 | 8,602 |
| standin_klu_short | 1, 2 | 15.36, 13.45 | 11.63, 9.91 | 15.04, 13.17 | 3.42, 3.25 | 200 | 59 |
| standin_klu | 1, 2 | 448.6, 421.3 | 10.86, 9.28 | 447.7, 420.6 | 436.9, 411.3 | 28,648 | 8,602 |
| standin_klu_coarse | 1, 2 | 161.8, 139.9 | 10.32, 9.11 | 161.3, 139.5 | 151.0, 130.4 | 9,897 | 2,322 |
| standin_ic_short | 1, 2 | 223.0, 193.2 | 9.78, 8.97 | 222.8, 193.0 | 213.0, 184.0 | 297 | 59 |

| Figure, CPU | Run 1 | Run 2 | From |
|---|---|---|---|
| library load | 5.4 s | 4.5 s | one |
| loading per transistor | 1.8 ms | 1.9 ms | (standin_load - one) / 3,081 |
| loading of the 3,082-device stand-in | 11.0 s | 10.4 s | standin_load |
| setup and operating point, Sparse | 15.3 s | 15.7 s | standin_short - standin_load |
| setup and operating point, KLU | 4.4 s | 3.1 s | standin_klu_short - standin_load |
| transient per simulated ns, Sparse, 10 ps step | 13.5 s | 12.1 s | (standin - standin_short) / 80 |
| transient per simulated ns, KLU, 10 ps step | 5.4 s | 5.1 s | (standin_klu - standin_klu_short) / 80 |
| transient per simulated ns, KLU, 50 ps step | 1.8 s | 1.6 s | (standin_klu_coarse - standin_klu_short) / 80 |
| `.ic` on 256 storage nodes | 197 s | 167 s | standin_ic_short - standin_short |

The two runs differ by up to 20%, since other workers shared the machine. A first pass of the same command,
made before the repeats had their own folders, gave 1,213 and 1,281 s for the default deck and 483 and 503 s
with KLU. The repeats of each deck gave identical waveforms.

In run 1 of the default deck, ngspice spent 459 s of its 1,081 s transient in the device load, 411 s in
factoring and 157 s in solving. With KLU, at nearly the same count of iterations, it took 320 s of load, 45 s
of factoring and 10 s of solving. The device load dominates once KLU is used, so the next saving comes from
fewer time points.

The 50 ps step moved no watched node's half-supply crossing by more than 14 ps against the 10 ps step with the
same solver, and no read output or wordline by more than 9 ps, and every node crossed equally often.

## Against the plan's estimates

| Estimate | Plan | Measured, runs 1 and 2 |
|---|---|---|
| library load | about 7 s | 5.4 s, 4.5 s |
| loading per transistor | about 45 ms | 1.8 ms, 1.9 ms |
| loading of a 3,000-transistor run | about 2.4 min | 11.0 s, 10.4 s |
| analysis per simulated ns, 3,000 transistors | about 1.9 s | 13.5 s, 12.1 s (Sparse, 10 ps); 5.4 s, 5.1 s (KLU, 10 ps); 1.8 s, 1.6 s (KLU, 50 ps) |
| one 80 ns pattern run | about 5 CPU-min | 18.4, 16.6 (Sparse, 10 ps); 7.5, 7.0 (KLU, 10 ps); 2.7, 2.3 (KLU, 50 ps) CPU-min |

## Against the budget table

CPU-minutes at tt_85, from runs 1 and 2, for the two pattern lines of the table and the three ways of writing
the deck. The other corners were not measured, and the pattern at 0.9 V is taken as one run at 1.2 V. The
total keeps the plan's figures for every other line.

| Item | Runs | Plan | Sparse, 10 ps | KLU, 10 ps | KLU, 50 ps |
|---|---|---|---|---|---|
| pattern at every corner, 80 ns each | 10 | 50 | 184, 166 | 75, 70 | 27, 23 |
| pattern at 0.9 V (stretch) | 1 | 5 | 18, 17 | 7.5, 7.0 | 2.7, 2.3 |
| CI total | | 120 | 268, 247 | 147, 142 | 95, 91 |

The other simulation lines pay the library load once for every ngspice run before any analysis. The faults no
longer re-run the pattern: the chopper and priority faults each re-run the write bench at ten corners, the
passgate fault the bitcell bench ten times and the keeper fault the droop bench once. Rebuild and extraction,
which we did not measure, take the rest of the fault line.

| Item | Runs | Plan CPU-min | Library load alone, CPU-min | Run time of one bench |
|---|---|---|---|---|
| faults (rebuild, extraction and their rows) | 31 bench runs | 20 | 2.8, 2.3 | not measured |
| bitcell mismatch and corners | 90 | 13 | 8.1, 6.7 | 2.9 to 3.1 s CPU, whole run |
| write bench at every corner | 10 | 8 | 0.9, 0.75 | not measured |

The bitcell bench was timed on the extracted cell at tt_85 by repeating the deck that `signoff run` wrote
for that corner, with signoff's init file: the whole ngspice run took 2.9 and 3.1 s of CPU, and
`signoff sim signoff/rf16x8.toml bitcell --corner tt_85 --samples 0 -j 1` took 4.1 and 4.3 s of wall time.
The 90 runs of a CI pass therefore cost about 4.5 CPU-minutes against the 13 of the table, and most of each run
is the library load. The library load alone of the one-device deck took 3.5 and 3.8 s when we repeated it with
the machine quieter than during the runs above, so the load figures of the tables may read up to a third high.

## What this means for CI

The wall times below use the plan's own ratios: 120 CPU-minutes take about 20 minutes on 8 cores and about 60
on 2.

| Pattern deck | CI CPU-min | 8 cores | 2 cores |
|---|---|---|---|
| plain deck (Sparse, 10 ps) | 247 to 268 | 41 to 45 min | 124 to 134 min, over the 120 min limit of a CI run |
| `.option klu`, 10 ps | 142 to 147 | 24 to 25 min | 71 to 74 min, over the planned 60 |
| `.option klu`, 50 ps | 91 to 95 | 15 to 16 min | 45 to 48 min |

On 8 cores the eleven pattern runs of the plain deck, 17 to 18 minutes each, also need two waves, so that deck
cannot finish in under about 35 minutes. On a 2-core machine it would not finish inside the 120 minutes of a CI
run, and no submission would land. With KLU and a 50 ps step the pattern line comes to about half of its 50
CPU-minutes, and the budget keeps 25 to 29 CPU-minutes of headroom for the corners that run slower than tt_85
and for the extracted parasitics.

We take four points for the pattern bench and every macro-sized deck from this:

- Ask for KLU with `.option klu`. At this size the default Sparse solver spends more time factoring and
  solving than evaluating the devices.
- Give `tran` a 50 ps step, which allows about 2,300 time points in 80 ns where 10 ps forces over 8,000, and
  moves no crossing by more than 14 ps.
- Set no `.ic` on many inner nodes. On 256 storage nodes it cost 167 to 197 s in the operating point
  alone (the matrix load time of the operating point rose from 5 s to 203 s). The pattern writes its
  background through the ports instead.
- Write every cell before checking a read. Without `.ic`, Sparse started all 128 cells at Q = 0, while KLU
  started 44 at 1 and 12 at 0.63 V, so the two solvers gave different waveforms for 68 watched nodes.
  The plan's pattern already writes a background and its complement first.

The figures hold for tt_85 only. The slow and cold corners, the 0.9 V stretch and the extracted macro each
need one run of their own before the table is final.

## The CI run as it stands

`.ci/run` on a clean clone with an empty HOME, with one other worker using two of the 8 cores, took about
7 minutes of wall time. It ran the unit tests, `make` (device table, bitcell sizing, views and layout) and
`signoff run`, whose bitcell rows took 49 s and whose passgate fault, with its rebuild, took 128 s.

With rf_array added, `.ci/run` on a clean clone with an empty HOME took 5.0 minutes of wall time and 10.6
CPU-minutes on 8 cores. signoff's drc, lvs and pex of rf_bitcell and rf_array together took 6, 4 and 4 s, the
bitcell rows 44 s and the passgate fault 108 s. The coupling study of `make coupling` runs outside CI. Its
three transients of the extracted array, each with `.ic` on the 256 storage nodes, took about 35 s of wall time
together and 1.6 CPU-minutes at tt_85.

With the bitcell's write time, blesize sizes the cell in rounds, and each round integrates many transient writes
in Tcl. `make` on a build folder with the device table cached took 4.1 minutes of wall time, nearly all of it
the sizing on one core. In `signoff run signoff/rf16x8.toml` the bitcell rows took 75 s, because every run of the
bench now bisects four writes over 26 transients, and the passgate fault took 302 s, because its rebuild sizes
the cell again. `.ci/run` on a clean clone with an empty HOME then took 12.4 minutes of wall time and 21.8
CPU-minutes on 8 cores, with 67 s for the bitcell rows and 359 s for the passgate fault.

With the read column heads, `make` also sizes rf_read_sense and rf_read_latch and builds the strip, and the
bitcell's read stack is sized from the column model, which adds a second and a third pass of the write time and
margin rounds. On this machine, with signoff's runs and ngspice studies sharing the cores, `make` from an empty
sizing cache took 18.2 minutes of wall time, of which 1,051 s was the bitcell's sizing and 31 s the column's
(`tclsh bin/blesize build`, times as it prints them). A second `make` with nothing changed took 7.6 s, because
each cell's sizes are cached under a key of its spec, device table and sizing sources.

`signoff run signoff/rf16x8.toml` on that build took 5.2 minutes of wall time and 25 CPU-minutes: drc, lvs and
pex of the five cells 17, 9 and 10 s, the spec rows 175 s with the droop bench's one run of about 2 minutes at
ff_85, and the faults 132 s. Both fault patches leave the bitcell's sizing sources alone, so each copy reads the
cached sizes: the passgate patch cuts the passgates in the build step, and the keeper patch changes only the
keeper's own sizing, which takes the column's 31 s again. The unit tests took 1.8 minutes. A clean clone sizes
the bitcell from scratch, so the bitcell's sizing is now the largest single item of CI, on one core.

`.ci/run` on a clean clone of e303c93 with an empty HOME then took 22.9 minutes of wall time and 46 CPU-minutes
on 8 cores, over the plan's 20 minutes of wall time. The unit tests took 2.0 minutes, the device table 33 s, the
bitcell's sizing from scratch 849 s on one core, the column's 32 s, and `signoff run` about 6 minutes, with 180 s
for the spec rows and 152 s for the faults. The bitcell's sizing is the item to shorten first, since it runs on one
core while the other seven wait.

With the read decode, `make` also sizes rf_read_predecode, rf_read_wordline and rf_read_control (about 20 s,
most of it blesize's prediction of the read path at ten corners) and builds the three cells and the strip
rf_read_rows, and signoff checks nine cells. `.ci/run` on a clean clone of 82e6c10 with an empty
HOME took 13.4 minutes of wall time and 26 CPU-minutes on 8 cores: the unit tests, the bitcell's sizing from
scratch in 474 s, drc, lvs and pex of the nine cells in 9, 5 and 5 s, the spec rows in 90 s and the faults in
94 s. The read slice is outside CI: `signoff sim signoff/rf16x8.toml read_slice` at the ten corners took 4.5
minutes of wall time and 22 CPU-minutes on 8 cores, about 2.2 CPU-minutes a corner for its 2,225 transistors.

With the write path but for its control, `make` also sizes and builds rf_dual_rail, rf_decoder_nor4,
rf_write_wordline and rf_write_driver (2 s of sizing) and the strips rf_write_rows and rf_write_drivers, and signoff
checks 15 cells. `.ci/run` on a clean clone of 140d411 with an empty HOME took 6.8 minutes of wall time and 24
CPU-minutes on 8 cores: the bitcell's sizing from scratch in 39 s, drc, lvs and pex of the 15 cells in 12, 9 and
9 s, the spec rows in 101 s and the faults in 88 s. The write path counts 1,248 transistors, so the macro will
hold about 3,500 with rf_write_control, more than the stand-in's 3,082. The write decode study is outside CI:
`signoff sim signoff/rf16x8.toml write_decode` at the ten corners took 6.2 minutes of wall time on 8 cores, and
one corner about 4 CPU-minutes at tt_85 for its 2,784 transistors and 100 us of idle.

## The bitcell's sizing

The bitcell's sizing from scratch was the longest step of CI and of every rebuild that touched its model, and it
ran on one core. We profiled it, made each evaluation cheaper, evaluated less, and handed the corners to worker
processes. Its sizes and its whole size report came out the same as before, byte for byte after the report's
first line, which names the spec's path.

### Profile before the change

The profile wraps each named sizing proc in a Tcl counter of its calls and of its time, its callees included.
`-repo` names a worktree of ecb3e78, for example one made by `git worktree add ../base ecb3e78`, and the device
table is cached in build/:

    tclsh benches/sizing_time.tcl -repo ../base -workers 1 -profile yes

It took 541.6 s with the counters, on 8 cores shared with three clean `make` runs of ecb3e78.

| Proc | Calls | Seconds |
|---|---|---|
| rf_bitcell::size | 1 | 535 |
| rf_bitcell::feedback, meets, guarded (write margin searches) | 8, 182, 182 | 291 |
| rf_bitcell::margin | 20,034 | 289 |
| rf_bitcell::margin_spread | 1,926 | 270 |
| rf_bitcell::slowest_guarded, write_time | 16, 552 | 190 |
| rf_bitcell::pulse_writes | 6,352 | 177 |
| rf_bitcell::time_spread | 63 | 146 |
| rf_bitcell::span | 20,034 | 61 |
| rf_bitcell::read_step, rf_read_sense::head | 18, 18 | 41 |
| transient::crossings | 1,918 | 39 |
| rf_bitcell::predicted_snm | 80 | 16 |

Two findings set the work. The device table's lookup took 16 to 22 us a call, and most of it was Tcl's `min`
and `max`, which Tcl 8.6 implements as Tcl procs. The searches evaluated far more than their answers needed: a
margin took 13 evaluations of the least net current over its stretch, a write time 11.5 pulse transients after
its held one, and each read stack tried about 106 runs of the column's solver, most of them in the precharge
search.

### What changed

- The lookup clamps with plain comparisons, and each device size is resolved once into the list that
  `devices::drain` reads (4.7 us a call). The transient solver of the column runs on lists indexed by node
  rather than on dicts. The write transient's gate capacitances take their constant parts from the device
  record. Every one of these gives the same numbers as before; tests compare the currents and the solver's
  times with those that ecb3e78 printed.
- The margin's bisection is replaced by a search on its own grid (lib/blesize/search.tcl): the least net
  current is interpolated between the ends of a bracket of grid points, by the Anderson and Bjorck rule, until the
  bracket closes on one cell, and the cell's ends are computed step by step as the bisection computes them. It
  takes 7 to 8 evaluations where the bisection took 13, and gives its result to the last bit.
- The write time, the precharge width and the read stack width keep their bisections, but each first tries two
  points around a hint (the held path's split at the last write time of the same corner, the last precharge
  width, one step above the last stack width). A step of the bisection that falls outside the bracket found is
  then answered without a transient. Since a wider pulse or device never writes or restores less, the result is
  the same.
- The corner tests stop at the first corner that fails, trying the one that failed last first. The feedback
  lengths are searched from the present length in steps that double, so that a length that does not move costs
  two margin tests.
- `make` starts one worker process for each core (`blesize worker`, lib/blesize/pool.tcl). Each loads the device
  table once and takes jobs of one corner: a write time, a guarded margin, a restore or a hold SNM. The write
  times of a round go out in three batches (the nominal times of both data values, the moved thresholds of the
  corners that are guarded, their guard points), and the margin tests go out as many corners at a time as there
  are workers. A write time's hint travels with its job and is kept again in the order of the jobs, so the
  sizes do not depend on the count of workers; a test sizes the slowest guarded write on two workers and in
  one process and compares them.

The profile of the change on one worker (`tclsh benches/sizing_time.tcl -workers 1 -profile yes`), taken beside
the same three runs of `make` on the working tree just before ede1d26, whose later edits moved no evaluation,
took 108.0 s with the counters: the write transients took 57 s (4,982 paths, 4,430 pulses), the margins
35 s (10,169 margins in 131 tests), the read stack 7 s (13 read steps, 595 solver runs) and the hold SNM 4 s.

### Benchmark

`tclsh benches/sizing_time.tcl` times the bitcell's sizing from scratch with the device table cached. Both
sides ran at the same time on this machine of 8 cores: three runs of ecb3e78 on one worker each, and beside them
three runs of ede1d26, one after another, on five workers so that the eight cores were not oversubscribed.

| Commit | Command | Runs (s) | Best (s) |
|---|---|---|---|
| ecb3e78 | `tclsh benches/sizing_time.tcl -repo ../base -workers 1` | 618.3, 628.9, 625.9 | 618.3 |
| ede1d26 | `tclsh benches/sizing_time.tcl -workers 5` | 58.9, 59.0, 50.4 | 50.4 |

The best runs differ by a factor of 12.3. On the machine with nothing else running, ede1d26 sized the cell in
41.0, 44.9 and 48.4 s on its 8 workers, in 71.9 s on two workers and in 127.5 s in one process.

A clean `make` in a fresh clone, device table included:

| Commit | Runs (s) | Best (s) | Of which the bitcell's sizing (s) |
|---|---|---|---|
| ecb3e78, three runs side by side, with the profiled run above and the unit tests beside them | 603.7, 608.0, 609.9 | 603.7 | 536.6 |
| ede1d26, one run at a time beside the three sizing runs of ecb3e78 above | 98.3, 90.5, 125.0 | 90.5 | 44.4 |

The best clean `make` of ede1d26 takes 15% of the wall time of ecb3e78's, with the read decode's sizing and views
that ecb3e78 did not have. The column's sizing fell from about 18 s to 7 s, since its precharge search uses the
same bracketed bisection and the workers.

The workers trade CPU time for wall time: the margin tests of a batch run to the end where one process would
stop at the first failing corner, and each worker keeps its own cache of transfer curves. The sizing took about
160 CPU-seconds on eight workers against 108 to 128 s in one process. On a machine of 2 cores, `make` starts two
workers.

### CI

`.ci/run` on a clean clone of ede1d26 with an empty HOME took 6.6 minutes of wall time and 25.4 CPU-minutes on
8 cores, against 12.8 minutes and 25 CPU-minutes on a2b3df6. The unit tests took 1.5 minutes, the device table
14.9 s, the bitcell's sizing from scratch 29.1 s on eight workers, the column's 4.8 s and the read path's 8.0 s;
signoff's drc, lvs and pex of the nine cells took 9, 6 and 6 s, the spec rows 119 s and the faults 118 s. The
bitcell's rows hold_snm, hold_snm_corners, write_margin, write_margin_corners and bitcell_write_time pass, and the
fault passgate_min_width is caught.
