Design review of rf16x8
=======================

This is our own table of the findings made on the plan of rf16x8. The first sixteen rows are the findings of the
first design review of the plan. The rows headed R2 are the cases of the second review, which was made by
reading the plan and the specification. Each row says what was found, how serious it is, what we do about it,
which test or run covers it and where it stands now.

A status of *done* means that the fix is in the built cells and the named check runs in CI. *Open* means that
the fix belongs to a cell that is not built yet; such rows stand in ``signoff/pending`` under the name
``unbuilt``.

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
     - open, in rf_write_control
   * - 2
     - An address and its timing edge arrive together at a footed domino gate, and a stale rail fires.
     - blocking
     - WATS and RCLK are delayed through a copy of the receiver and first decoder stage (WATS_D, RCLK_D).
     - write bench and pattern, changing addresses at the timing edge in both directions
     - open, in rf_write_control and rf_read_control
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
     - The keeper is sized for coupling and charge sharing; the fault's miss is to be listed with its arithmetic.
     - droop bench and the fault entry
     - open, in rf_read_sense
   * - 6
     - Read access is over budget at ss_85.
     - serious
     - Predecoded read path and the budget table of 2.8 ns at ss_85.
     - read slice on extracted cells, then the pattern
     - open; the bitcell's read stack is sized to the bitline step of the budget
   * - 7
     - Port A's wordline is narrower than port B's.
     - serious
     - CUT_A is CUT_B delayed through a copy of the element that delays WEA.
     - write bench, both ports at six WATS widths
     - open, in rf_write_control
   * - 8
     - The write reset does not complete on its own.
     - serious
     - READY gates the timing pulse, powers up low and is set by a replica node and the last chopper stage.
     - write bench: WATS during reset, idle WATS, A-only write, forced wrong start
     - open, in rf_write_control
   * - 9
     - The latch close races the bitline precharge.
     - serious
     - Precharge waits for a replica of the latch close.
     - pattern at the fs corners
     - open, in rf_read_sense and rf_read_control
   * - 10
     - Keeper contention was taken at the mildest corner.
     - serious
     - Every worst case is picked from the device table, never from a corner's name.
     - the bitcell sizing report picks each worst corner from the table; the keeper follows in rf_read_sense
     - done for the bitcell; open for the keeper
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
     - stand-in run; blesize's count of the bitcell
     - bitcell count done; macro count open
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
     - open, in rf_dual_rail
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

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 28 22 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - R2.1
     - Precharged nodes of the write path and the read wordlines float while idle, since READY clears RESET.
       A decoder node leaks low within microseconds and a later write is lost, or a wordline rises unasked.
     - serious
     - A half-latch keeper on every precharged node of the write path and the read wordlines, sized against the
       largest nfet leakage of the device table, and a 100 us idle before a write and a read in the write bench.
     - write bench with the idle
     - open; ``unbuilt:case_idle_keepers``
   * - R2.2
     - READY's fall is not defined, so a wide WATS can start a second write, or a second WATS merges with the first.
     - serious
     - READY falls at write start and rises at the end of reset. The timing pulse is latched until CUT, and a new
       start needs WATS_D to have been low.
     - write bench, every WATS width, with the pulse count taken per WATS
     - open; ``unbuilt:case_ready_fall``
   * - R2.3
     - A WATS that ends just after READY rises gives a runt pulse that discharges some rails, and the next write
       is lost.
     - serious
     - WATS_D AND READY sets a latch that drives the timing pulse until CUT, so a start is whole or absent.
     - write bench sweeping the WATS edge across READY's rise in small steps
     - open; ``unbuilt:case_runt_start``
   * - R2.4
     - The write bench loads the shared nets with 2 words instead of 16, so the wordline width can read 0.52 ns
       where the macro gives 0.47 ns.
     - serious
     - The write bench loads WEA, WEB1, CUT_A, CUT_B and RESET with the gates of the other 14 words and the wire
       capacitance extracted from the macro.
     - write bench
     - open; ``unbuilt:case_shared_net_load``
   * - R2.5
     - The write bench's special cases print no figure that can fail.
     - serious
     - Every wrong stored value and every missing or extra wordline pulse of any write bench case counts in
       collision_errors.
     - write bench, row collision_errors
     - open; ``unbuilt:case_special_errors``
   * - R2.6
     - Read access has no defined output load, so a bench with open pins can pass where a user's load misses 3 ns.
     - serious
     - A maximum load and an input slew for R0_DATA and R1_DATA, used in the buffer sizing, the pattern bench and
       the Liberty range.
     - pattern bench and Liberty
     - open; ``unbuilt:case_output_load``

None of the second review's cases could be simulated yet, because each lies in a cell that is not built. The
bitcell, the only cell built, takes part in none of them.
