Design review of rf16x8
=======================

This is our own table of the findings of "Design review of the rf16x8 plan", one row for each finding and
numbered as the review numbers them, so that row n follows section n of the review. Rows 1 to 16 are the
findings of the first review of the plan. Rows 17 to 22 come from a second reading of the plan against the
specification, and rows 25 to 28 from the review of the revision that answered them. Rows 23, 24 and 29 come
from checks of the landed bitcell, alone and as an array, and row 30 from a check of the landed read path. Each
row says what fails, how serious it is, what we do about it, which test or run covers it and where it stands
now. The two points that the review notes without counting them have no row.

A status of *done* means that the fix is in the built cells and the named check runs in CI. *Open* means that
the fix belongs to a part that is not built yet. Every such part stands in ``signoff/pending`` under a name that
begins with ``unbuilt:``, and an open row names the part or its pending row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 28 22 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 1
     - The enables fall after the decoders precharge, so every wordline of a port can rise.
     - blocking
     - RESET clears WEA and WEB1 first, then precharges rails, decoders and wordline nodes; READY clears CUT.
     - write bench and pattern, counting every pulse on an unaddressed word
     - decode part done: each precharged node of rf_dual_rail, rf_decoder_nor4 and rf_write_wordline is
       precharged through a local inverter of RESET, and the decoder is footed by its own precharge signal. The
       write decode study (``make decode``, every corner) clears the enables as RESET rises, as rf_write_control
       must, and finds the addressed wordline node precharged 0.30 to 0.48 ns after the enables' fall and the
       decoders' feet opened 0.60 to 0.86 ns after the last rail fell, with no pulse on an unaddressed word.
       The enables' clearing and READY are open, in rf_write_control.
   * - 2
     - An address and its timing edge arrive together at a footed domino gate, and a stale rail fires.
     - blocking
     - WATS and RCLK are delayed through a copy of the receiver and first decoder stage (WATS_D, RCLK_D).
     - write bench and pattern, changing addresses at the timing edge in both directions; the read slice's phase A
     - read side done: rf_read_control makes RCLK_D through a copy of the predecoder's path, and the read slice
       (``make slice``, every corner) changes each read address as RCLK rises, every bit in both directions, with
       no error. Write side in part: the write decode study (``make decode``, every corner) changes every write
       address bit in both directions as WATS rises and raises TP 0.6 ns later; the address reaches the rail
       gates 0.127 ns or more before TP at every corner, with no error. WATS_D itself is open, in
       rf_write_control.
   * - 3
     - The pattern bench is too long for the CI budget.
     - blocking
     - A pattern of about 20 cycles; the stand-in netlist of 3,000 devices is timed before the macro exists.
     - the stand-in run of ``make budget`` and the CI time, see the CI budget note
     - stand-in measured; pattern open
   * - 4
     - The fault stage does not fit on 2 cores.
     - blocking
     - The priority and passgate faults aim at the cheaper rows collision_errors and write_margin_corners.
     - CI time
     - passgate fault done; priority fault open
   * - 5
     - The keeper fault cannot fail the droop row, because leakage droops the bitline by a few mV only.
     - blocking for the fault
     - The keeper is bounded below by restoring the coupled step and the selected stack's shared charge within
       one write bitline toggle, and above by its contention in a read; the fault's miss is listed with its figures.
     - the droop bench (row bitline_droop at ff_85 in ``signoff run``) and the fault keeper_min_width, both in CI
     - done. The droop bench gives 0.87% of VDD on the extracted array and strip. The fault cuts the keeper from
       0.46 to 0.42 um and stays uncaught, listed in ``signoff/pending`` under its own key.
   * - 6
     - Read access is over budget at ss_85.
     - serious
     - Predecoded read path and the budget table of 2.8 ns at ss_85.
     - read slice on extracted cells, then the pattern
     - read slice done: 2.911 ns at ss_85 on the extracted read path (``make slice``), the slowest corner, after
       five recorded changes of the decode's sizing from 3.690 ns. The steps are 0.11 ns over the budget's
       2.80 ns in all. Row 2 of the specification stays pending on the pattern.
   * - 7
     - Port A's wordline is narrower than port B's.
     - serious
     - CUT_A is CUT_B delayed through a copy of the element that delays WEA.
     - write bench, both ports at six WATS widths
     - open, in rf_write_control. The write decode study (``make decode``) gives CUT_A the same delay after WEA
       as CUT_B after WEB1 and measures both ports' widths at every corner: 0.80 to 1.00 ns, with the least and
       the greatest widths of the two ports within 0.04 ns of each other at each corner.
   * - 8
     - The write reset does not complete on its own.
     - serious
     - READY powers up low and CUT powers up set, so a reset runs first. READY rises when a replica node and
       the last chopper stage read precharged. Since finding 25 a write starts only on GO.
     - write cases bench, with a WATS during reset, an idle WATS, an A-only write and a forced wrong start
     - open, in rf_write_control
   * - 9
     - The latch close races the bitline precharge.
     - serious
     - Precharge waits for a replica of the latch close.
     - pattern at the fs corners; the read slice at every corner
     - built: the precharge enable of rf_read_control is a NAND of RCLK's complement and a copy of the latch's
       clock inverter on the latch clock. The read slice latched every word at every corner, the fs corners
       among them. The pattern is to come.
   * - 10
     - Keeper contention was taken at the mildest corner.
     - serious
     - Every worst case is picked from the device table, never from a corner's name.
     - the size reports of rf_bitcell, rf_read_sense and rf_read_wordline, which pick each worst corner from the
       table; both keepers' contention bounds are taken at fs_85, the table's largest pfet to nfet current ratio,
       and the wordline keeper's hold at ff_85, the leakiest corner
     - done
   * - 11
     - The passgate fault escapes, and a weak feedback lets a stored 0 rise at fs_85.
     - serious
     - Passgates from the write time, the feedback from the write margin with a 4 sigma guard, bounded below by
       the predicted hold SNM with both write bitlines at either rail at the leakiest corner of the table.
     - bitcell bench (hold SNM with the write bitlines at 0 and at VDD) and the fault passgate_min_width
     - done
   * - 12
     - The transistor count and the macro runs were left out of the budget.
     - serious
     - The cells are recounted and blesize prints each count; Liberty is characterised outside CI.
     - stand-in run; blesize's counts of the bitcell and of rf_array
     - bitcell and array counts done; macro count open
   * - 13
     - The spec file's corners were not tied to the locked corners.
     - minor
     - blesize stops on a missing, extra or changed corner and on a supply that differs, naming file, line and key.
     - unit tests in ``tests/spec.test``, including a spec at 0.9 V
     - done
   * - 14
     - The restorer relies on a floating rail node after a narrow WATS.
     - minor
     - The mechanism is stated and simulated at 0.3 ns.
     - write bench at every corner
     - rf_dual_rail built: the write decode study (``make decode``, every corner) writes six times with TP of
       0.3 ns, so the fired rail's node floats 2.85 ns until the reset, and no rail falls early and no write is
       lost at any corner, fs_85 included. The write bench at 0.3 ns is open, in rf_write_control.
   * - 15
     - The work items were too large.
     - minor
     - Ten steps of work.
     - the issues
     - done
   * - 16
     - ``m=`` is ignored on an instance of an own subcircuit.
     - minor
     - Every instance is drawn; the trap is in the plan.
     - the stand-in netlist and the benches draw every instance
     - done

Second review and review of the revision
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 28 22 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 17
     - Between writes every precharge device is off, so the precharged nodes of the write path and of the read
       wordlines float through an idle of any length. A decoder node leaks low within about 11 us at ff_85, and
       a wordline node that leaks low raises a wordline that no write asked for.
     - serious
     - A half-latch keeper, a pfet driven by the node's own output inverter, on every precharged node of the
       write path and of the read wordlines. It is sized against the leakage of the off pull-down devices at the
       leakiest corner of the device table and bounded by its contention.
     - write cases bench and read slice, each after an idle of 100 us
     - read wordlines done: each rf_read_wordline has its keeper, and the read slice reads correctly after 100 us
       with every timing input low. Write decode in part: every precharged node of rf_dual_rail,
       rf_decoder_nor4 and rf_write_wordline has its keeper, and the write decode study (``make decode``, every
       corner) writes correctly after 100 us with every timing input low, with no wordline pulse through the
       idle. The write cases bench is open, pending as ``unbuilt:case_idle_keepers``.
   * - 18
     - READY's fall is not defined. If it falls with the last chopper stage, a WATS of 10 ns starts the timing
       pulse again after the reset and writes twice. If it falls only with RESET, a second WATS during the
       wordline pulse merges with the first and is never written.
     - serious
     - The rising edge of WATS_D sets a pending flag through a pulse of fixed width made inside the macro, so one
       WATS gives one request. The start latch holds TP until CUT_A rises. READY's fall is settled by finding 25.
     - write bench with a WATS of 10 ns, and the write cases bench
     - open, pending as ``unbuilt:case_ready_fall``
   * - 19
     - A WATS of 0.3 ns late in the reset overlaps READY by about 60 ps. Some rails of one word discharge while
       the enable replica does not fire, so CUT and RESET never rise and the next write finds both rails of a bit
       active.
     - serious
     - A write starts only from the pending flag and GO, so it is either whole or delayed, never partial.
     - write cases bench, with both edges of WATS stepped across GO's rise
     - open, pending as ``unbuilt:case_runt_start``
   * - 20
     - The write bench loaded WEA, WEB1, CUT_A, CUT_B and RESET with two words, although each of them serves 16.
       WEB1 also drives the inhibit gates, so its delay and that of CUT_B do not cancel, and a wordline width of
       0.52 ns on the bench can be 0.47 ns in the macro.
     - serious
     - The write bench holds the extracted write row periphery of all 16 words of both ports, as the column that
       is placed in the macro, so that the shared nets carry their real gate and wire load. Bitcells sit on two
       words.
     - write bench, rows wordline_width_min and wordline_width_max
     - open, pending as ``unbuilt:case_shared_net_load``
   * - 21
     - The special write cases print no figure that can fail. A WATS during reset that writes a wrong word, or an
       idle WATS that raises a wordline, leaves every figure of the write bench good.
     - serious
     - The special cases run in a write cases bench of their own. Its errors, wrong stored values and missing or
       extra wordline pulses, are held to 0 at every corner by an own row, write_case_errors. The write bench
       counts the same errors into collision_errors.
     - write cases bench, row write_case_errors, and the write bench, row collision_errors
     - open, pending as ``unbuilt:case_special_errors``
   * - 22
     - Read access has no defined output load. With open pins a bench could read 2.9 ns at ss_85, and a user's
       load of 100 fF behind an output buffer of 3 kOhm would add about 0.2 ns.
     - serious
     - R0_DATA and R1_DATA each drive at most 50 fF, and every input has a transition of 0.2 ns. The output
       buffers are sized for this load, the benches apply it, and Liberty covers loads from 2 to 50 fF.
     - read slice, pattern bench and Liberty
     - The output inverter of rf_read_latch is sized by logical effort for 50 fF, and the droop bench, the
       column read study and the read slice load each output pin with 50 fF. The read slice drives every input
       with 0.2 ns. Liberty is open with its views, pending as ``unbuilt:liberty_tt``, ``unbuilt:liberty_ss``
       and ``unbuilt:liberty_ff``.
   * - 23
     - Abutted columns of the tile break the implant spacing. An array of the landed rf_bitcell gave nsdm and
       psdm gaps below the 0.38 um rule at every column boundary in the kit's KLayout deck. Magic's full DRC
       found none, because it derives the implants itself, and the lone cell was clean in both.
     - blocking
     - The tile draws its implants so that abutted tiles keep the spacing. The array rf_array, 16 rows by 8
       columns of rf_bitcell placed by blesize with rows mirrored about the rails and columns abutted, is signed
       off as a cell of its own. Each periphery strip is to be checked abutted in the same way when it is built.
     - signoff's drc of rf_array, with the kit's KLayout deck and Magic's full rules
     - done
   * - 24
     - Read bitline RBL1 runs beside write bitline WBLA. With 16 cells of the extracted tile at tt_85, a fall of
       WBLA to 0 pulled a released RBL1 down by about a third of VDD. Write data may change while a read
       evaluates, so a stored 1 can be read as 0.
     - blocking
     - A supply track in metal2 beside every read bitline, across the column boundary too, to keep the coupled
       step of a read bitline below 3% of VDD.
     - coupling study on the extracted rf_array at tt_85 (``make coupling``, run outside CI and reported in the
       note "rf_bitcell"), and later the droop bench, which toggles every write bitline while one port reads a 1
       and the other discharges its bitline in the same column
     - done. The coupling study gives a largest fall of 1.2% of VDD at tt_85 on the tile with the read stacks of
       0.94 um, against 36.9% before the shields. The droop bench, with every write bitline toggling every 2 ns,
       gives 0.87% of VDD at ff_85 on the extracted array and column head strip.
   * - 25
     - With the start latch set by WATS_D and READY, the READY edge that releases the reset also starts a write
       that was held off. TP opens the rail feet while the release of RESET is still travelling to about 80
       precharge devices, so an unselected far word can be written. READY's fall and the set condition of RESET
       also race at every start.
     - serious
     - READY only clears CUT and RESET, and falls when TP is seen high at the RESET gate. GO is the only signal
       that lets a write start. It rises when RESET has been released at the far end of its net and CUT_A is
       low, and it falls when TP rises.
     - write cases bench, back-to-back writes with the second WATS rising during the first reset
     - open, in rf_write_control, pending as ``unbuilt:case_go_release``
   * - 26
     - The revised write bench does not fit the CI budget. It holds about 1,000 devices, and with every special
       case in it and two faults running it again at ten corners the run came to 160 to 200 CPU-minutes.
     - serious
     - The write bench measures widths and collisions in one transient per corner with KLU and a stated step. The
       special cases are a bench of their own that no fault runs again. The cost of each bench is measured with
       its first version and entered in the budget table of "blesize architecture", section Budget.
     - CI time, and the measured cost of the write bench and the write cases bench
     - open, pending as ``unbuilt:bench_write`` and ``unbuilt:bench_write_cases``
   * - 27
     - Read addresses are held only while RCLK is high, but RCLK_D falls a receiver, a predecoder and a margin
       later. A new address that reaches the predecoders in that window fires its word's domino, so a read
       wordline pulses on a word that is not addressed.
     - serious
     - The foot of each read word domino is the word clock RCLK AND RCLK_D, which rises after the address has
       settled and falls as soon as RCLK falls.
     - read slice, and the pattern bench, which changes addresses with RCLK in both directions and counts every
       pulse on an unaddressed word
     - read slice done: the word clock of rf_read_control is RCLK AND RCLK_D, and the read slice's phase B changes
       each read address as RCLK falls, at every corner with no stray wordline pulse. The pattern is to come.
   * - 28
     - The boundary of the start latch gives a runt set, and the planned sweep misses it. The boundary is set by
       the falling edge of WATS_D, while the sweep stepped only the rising edge of WATS in steps of 40 ps.
     - minor
     - The pending flag is set by a pulse of fixed width made inside the macro, so the width of WATS decides
       nothing. The write cases bench steps the rising and then the falling edge of WATS across GO's rise in
       steps of 25 ps over 0.2 ns.
     - write cases bench
     - open, pending as ``unbuilt:case_start_sweep``
   * - 29
     - The bitcell needs most of the shortest wordline pulse to write at ss_m40. The write time was computed with
       the sizes of the first sizing step, before the feedback nfet grew and loaded QB. A transient write of the
       extracted cell needs about 0.43 to 0.46 ns at ss_m40, and the worst of 100 mismatch samples came to
       about 0.52 ns, past the shortest wordline pulse of 0.5 ns.
     - serious
     - blesize integrates the write on Q and QB with the final sizes, and the write time and the write margin
       are sized together in rounds. The pfet passgates widened to 1.50 um, which let the feedback nfet shorten to
       1.48 um, and the forward pfet to 0.70 um, with the read stacks of 0.94 um on QB. The cell is sized to write
       within 0.35 ns at every corner at the 4-sigma guard point with a wordline edge of 0.1 ns.
     - the own row bitcell_write_time of the bitcell bench, which bisects the write on the extracted cell at
       every corner
     - done
   * - 30
     - The documents gave 0.5 ns as the least RCLK low time. PCHB falls only after RCLK_D and the latch copy, so
       the bitlines are not restored and a read of 1 after a 0 fails.
     - serious
     - The read access note asks for 3 ns.
     - read slice, RCLK low 3 ns, and later the pattern bench
     - documents done. The read slice, a study outside CI, reads correctly at every corner with this cycle. The
       pattern bench, pending as ``unbuilt:bench_pattern``, will run in CI.

Of rows 17 to 30, rows 23, 24 and 29 are done, and 17, 22, 27 and 30 in part. Every other row waits for a cell or a
bench that is not built.
