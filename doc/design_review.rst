Design review
=============

The plan was reviewed twice before and during design, by reading and hand calculation. Each
finding below states the failing case, its severity, the fix taken in the design, and the bench
or run that covers it. Severity is one of: blocks (the macro fails), risks a row, risks yield,
risks every landing, minor.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A read wordline held until a fixed delay after CLK drains BL to 0 V within 0.5 ns at tt,
       and RBL well below the input threshold of the sense amplifier at ss_cold, so it makes no
       decision.
     - blocks
     - The read W and RWL are a pulse ended by WLOFF from a replica bitline that tracks the cell
       current. At SAE, BL and RBL stay above VDD - 0.4 V and BL - RBL is at least 140 mV
       (budget). The pulse is at least 0.25 ns at ff_hot.
     - access bench (diff_min_mv, bl_min_v, rbl_min_v) and checkerboard at every corner
   * - DR2
     - With SAE in every cycle, a column writing 1 has BL = RBL and Q changes on writes. Without
       a write end before CLK falls, the precharge lifts a write-0 bitline while F is still low.
     - blocks
     - WLOFF ends W, F and RWL in every enabled cycle. SAE is raised on reads only and alone
       loads Q. PRE_b and WDEN change only after a replica of F is back high.
     - checkerboard at every corner, access bench (q_moved over an idle and a write cycle)
   * - DR3
     - Hold leakage at ff_hot with QB = 1 through the wide M3 with A3 on, and with QB = 0 through
       M1, M4, A1 and A2, reaches 13 to 18 nA a bit against 15 nA. A longer channel raises NMOS
       leakage in this kit.
     - risks a row
     - Both hold states budgeted. M3 and A3 only as wide as the read ratio needs. Device lengths
       from a one-device off-current sweep at ff_hot, and one cell simulated in both states.
     - leakage row at ff_hot, ``make offcurrent`` and ``make cell-leakage``
   * - DR4
     - Series doubling gives a reference current of 0.55 to 0.6 of the cell's. With RBL
       capacitance low and coupling to BL, a read-0 keeps only 50 to 78 mV of differential.
     - risks yield
     - Reference current set to half the cell's by simulation at tt and printed at five corners.
       RBL carries the diffusions of 16 cells and a VSS shield. Project row on the differential
       at SAE over 200 mismatch samples at fs_hot, where read-1 is least, and at ss_cold and
       sf_cold, where read-0 has the largest sigma.
     - sense bench, row read_differential, ``make refcell``
   * - DR5
     - A write-margin sweep of W alone with F = 0 finds no flip for write-1, and a DC sweep through
       the fold of the cell can fail to converge.
     - risks a row
     - W = u and F = VDD - u ramp together slowly in a transient from an .ic state. A cell that
       never flips prints 0 mV.
     - wm bench and the tests of the flip-point routine
   * - DR6
     - An operating point of the 256-cell array can settle at the metastable point of some
       cells, which then draw microamps.
     - risks a row
     - Leakage is taken from a transient after the data is written, and the bench first counts
       storage nodes more than 10 % of VDD from a rail.
     - leakage bench (nodes_off_rail_0, nodes_off_rail_1)
   * - DR7
     - Five checkerboard corners, a long retention run, planted faults on long rows and large
       mismatch runs exceed the CI time on a 2-core machine.
     - risks every landing
     - Whole-macro inputs through a resistor and one kit inverter with 10 fF on each Q. Retention
       under 350 ns. Planted faults aim at single-run rows. Bench CPU time recorded and
       ``minutes`` set from it.
     - CPU table in the verification record
   * - DR8
     - With minimum M4 and A1 the read SNM sigma leaves only 3 to 10 mV over 90 mV at mean minus
       3 sigma.
     - minor
     - M2 and M4 above minimum size.
     - snm_read row
   * - DR9
     - A decoder that ignores one address bit passes the checkerboard, because the aliased rows
       hold the same checkerboard word in both passes.
     - risks a row
     - A bench writes a different word to each of the 16 addresses and reads all of them back.
     - addressing bench, row addressing
   * - DR10
     - An address that changes just before the rising edge meets latch setup, but the predecode
       can still select the previous row when the row enable arrives, so a write reaches the
       wrong word.
     - blocks
     - A setup time for A, EN, WEN and D that covers latch and predecode is stated. The
       whole-macro benches drive every input valid only from that setup to the stated hold and
       drive the complement outside that window.
     - checkerboard, access and addressing benches (stimulus generator)
   * - DR11
     - A read pulse timed from CLK alone is the small difference of two delays that do not
       track (decode with PMOS edges against an NMOS delay line), so the swing leaves its window
       at one skewed corner or the other, and mismatch of the line moves all columns together.
     - risks yield
     - The read pulse is ended by a replica bitline discharged by reference cells on RWL, which
       is itself a copy of the row path. The sense bench holds the decoder and control, so its
       mismatch samples include the line and the row path.
     - sense bench and row read_differential
   * - DR12
     - A write pulse that follows NMOS current is short at fs_hot while the PMOS M2 is slow, so
       a weak cell can keep its old value at speed although the slow write-margin ramp passes.
     - risks yield
     - The write pulse is budgeted at 1 ns or more at every corner. A mismatch row at fs_hot
       writes both values into cells of the column with the real pulse.
     - sense bench, rows write_pulse and write_at_speed
   * - DR13
     - The offset row runs at tt only, while the offset of a current latch changes with overdrive
       over supply, process and temperature.
     - risks a row
     - Short offset runs at all five corners found the worst corner, and a project row holds
       100 samples there to the same 10 mV limit.
     - offset bench, row sa_offset_worst
