Design review
=============

The plan was reviewed twice before and during design, by reading and hand calculation, and the
built design once more after every row was met (DR21 to DR33). Each finding below states the
failing case, its severity, the fix taken in the design, and the bench or run that covers it.
Where the fix is not in the design yet, the last column names the check that will cover it.
Severity is one of: blocks (the macro fails), blocks tiling, risks a row, risks yield, risks
reliability, risks every landing, area, minor.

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
   * - DR14
     - W and RWL stayed high for 0.2 to 0.5 ns after SAE. The pair's kickback then pulled the
       bitline of a read-1 column down while A1 was still on, which a cell with a weak M1 sees as
       a weak write-0 in every read.
     - risks yield
     - SAE is the AND of read_done, CLK and RWL having fallen (a NAND3 with an inverter on RWL),
       so the amplifier fires only once the row is closed.
     - access bench (sae_after_w_ps, project row sae_after_w at every corner) and the sense bench
       (qb_read1_min_v, the read-1 cell's lowest QB during its read over the mismatch samples at
       fs_hot)
   * - DR15
     - The write driver held BL high for a write-1 with a PMOS of its own, so it was not the
       NMOS write driver that the specification names.
     - minor
     - The write-1 hold is a PMOS of the precharge, gated by a NAND of D and WDEN. The write
       driver keeps its NMOS alone. The RBL balance devices moved with the hold and the driver,
       out of the amplifier.
     - checkerboard and write_at_speed on the changed column
   * - DR16
     - The read pulse was mostly gate delay after an early replica trip, so the differential
       spread over corners, and the reference ratio moved from 0.456 to 0.534 because its series
       device had another length than A1.
     - risks a row
     - The replica drives the row-enable gate directly. A MOS line capacitor on BL, RBL and the
       replica sets the swing. The reference's series device has A1's geometry, and its ratio
       now stays within 0.484 to 0.510. After three recorded attempts the read-margin budget
       stays pending with its figures.
     - access bench (diff_min_mv, bl_min_v at every corner), sense bench, row read_differential
   * - DR17
     - A column was BL, VSS and RBL on Metal2, so on abutment one column's RBL faced the next
       column's BL, and a column extracted alone would never show that coupling.
     - risks yield
     - VSS on Metal2 at both column edges, drawn half in each column and shared on abutment, and
       between BL and RBL. Every bitline faces only VSS or its own column's line.
     - DRC, LVS and extraction of the column (signoff/column.toml), the drawing script
   * - DR18
     - The kickback turns any difference between the BL and RBL capacitances into offset, about
       5 mV for each percent, and no mismatch sample draws wire capacitance.
     - risks yield
     - The dummy slice repeats the cell's diffusion and gate tracks on RBL, and the periphery
       mirrors its loads about the column axis. A simulated discharge of the extracted column
       holds BL and RBL within 2%.
     - column bench (bl_rbl_cap_ratio, row line_match) and read_differential on the extracted
       column
   * - DR19
     - A model whose bitlines stop at the replica's trip, with no delay from the trip to W
       falling or from RWL falling to SAE, reads 13 to 31% fast and gives about a fifth of the
       real differential. A C_BL summed from extracted capacitors holds only the wiring.
     - risks a row
     - The model's bitlines move until W and RWL fall, both delays are parameters taken at the
       access bench's 50% points, and C_BL comes from a simulated discharge of the extracted
       column. The read currents are the mean currents of a read pulse of the row path's width
       on a line of that capacitance.
     - model bench, rows model_access (3.8% at tt) and reference_ratio
   * - DR20
     - An engine that launches EN, WEN, A and D on the rising edge puts its clock-to-output
       inside the macro's 0.3 ns hold window at the fast corner.
     - risks yield
     - The engine launches its outputs to the macro on the falling edge, and its constraints
       give both the maximum and the minimum output delay.
     - rows flow_setup_slack and flow_hold_slack, and the setup and hold count of the engine's
       bench over the model, which turns an access with an input inside the window into X
   * - DR21
     - The model's access bench timed the last change of Q to any value, X included, and its read
       errors stopped nothing. With an offset larger than the differential it printed 32 read
       errors, an access time of 1.66 ns and exit status 0.
     - risks a row
     - The bench times the last change of Q to the word that the read must return, and prints no
       access time when Q never takes it. The model bench exits non-zero when the model reads any
       bit wrong.
     - model bench at tt (0 read errors, 1.665 ns, row model_access 3.83%), the model tests with
       the large-offset and late-SAE parameters, which must fail
   * - DR22
     - The engine's bench never checked what the engine issues. Copies whose down elements stop
       at address 1, that run two backgrounds, that never compare the final r0 or that keep the
       last failure all gave no failure.
     - risks a row
     - The bench compares EN, WEN, A and D (D on writes) at every rising edge with a March C- list
       of 800 operations that it builds itself, and requires 801 cycles a run. New cases are
       found only by the final up(r0), only by down(r1,w0) (bit 15 of word 0), and at three
       addresses, where the first must be reported.
     - row bist_failures, and the four engine copies as planted faults
       (``tests/faults/march_*.patch``), each giving failures above 0 in ``benches/bist.sh``
   * - DR23
     - The model treated an unknown EN as an access: a write with EN = X stored its word and a read
       with EN = X returned it.
     - minor
     - Only EN = 1 accesses. An unknown EN makes the addressed word, or every word when A is
       unknown, and Q unknown.
     - the model test of an unknown enable (``tests/cases/model/enable_tb.sv`` in Icarus)
   * - DR24
     - The column has no outline and its box is 7.21 um against a 7.2 um pitch. Two copies placed
       at the box's width give 78 DRC errors and cut every row line, and a mirrored neighbour
       gives 14 V1.b errors.
     - blocks tiling
     - An outline (prBoundary) at the 4.8 um pitch holds every shape, copies abut by translation
       only, and the placement rule is written in ``layout/column.py`` and the datasheet.
     - DRC and LVS of the tiled array (``array``, 3168 devices) in ``signoff/column.toml``
   * - DR25
     - VSS stops at Metal2 while VDD has Metal4 straps, and the kit's macros give both supplies as
       Metal4 stripes.
     - blocks tiling
     - One Metal4 VDD strap and one Metal4 VSS strap over the column's height, with a via stack to
       every rail of its net.
     - LVS of the column and of the array in ``signoff/column.toml``
   * - DR26
     - The N-wells of the amplifier's bleed devices flank some input fingers and not others. The
       kit's model has no well-proximity term, so no bench can see the offset this adds.
     - risks yield
     - The pair is drawn AA BB BB AA (ABBA by finger pairs, since adjacent fingers share a drain)
       with two dummy fingers at each end. The bleed devices share one well on the pair's axis,
       3.0 um above its first active finger, and the latch well lies 5.5 um below the last.
     - the drawing script and the rendered column, read against this finding; no bench can show
       the offset
   * - DR27
     - The reference row is 1.75 um tall against the 2.17 um row pitch, so its RWL driver cannot
       be a decoder row slice.
     - blocks tiling
     - The reference row is drawn at the 2.17 um row pitch, and the decoder's RWL slice is an
       ordinary row slice beside it.
     - DRC and LVS of the decoder in ``signoff/decoder.toml``; the kit's DRC on the decoder abutted
       to columns was run by hand, not in CI
   * - DR28
     - W and F of a row run 0.28 um apart on Metal3, and each W edge drives F beyond the rails,
       onto the gates of A2 and A3 in every cell of the row.
     - risks reliability
     - A VSS shield on Metal3 between W and F of each row cut their coupling from 1.34 to 0.21 fF
       a column. The access bench measures the largest excursion of any F line beyond the rails.
     - row f_excursion (access.f_excursion_mv, at most 120 mV at every corner), 142.0 to 191.1 mV
       before the shield; the decoder bench's f_beyond_rails_mv
   * - DR29
     - At the crossing of ss, 1.32 V and -40 C the reference ratio is 0.555, outside the project's
       0.45 to 0.55 window, and the record did not flag it.
     - minor
     - M3 and A3 of the reference narrowed from 0.30 to 0.27 um, which puts the ratio within
       0.467 to 0.541 over the five corners and sixteen crossings.
     - row reference_ratio at tt, the refratio bench at every crossing (verification record)
   * - DR30
     - The documents claimed more than was run: schematic periphery called extracted, the count of
       crossings left out, line_match at ff_hot, and standby retention from cells set by .ic.
     - minor
     - Each figure says what it comes from (extracted columns and decoder, schematic control),
       the crossings run and not run are named, line_match is given at every corner, retention is
       shown by the hold SNM at 0.8 V over the corners, and the absence of feedback amplifiers
       and self-biased blocks is stated.
     - the datasheet, the verification record and ``make hold-snm``
   * - DR31
     - The array takes 15.6 um2 a bit, and the RBL dummy slice copies the cell's whole Metal1 and
       Metal2 to carry 0.71 um2 of diffusion and takes 46% of the column's width.
     - area
     - An RBL strip 0.92 um wide carries the diffusion of A1 and A2, and the column is 4.8 um wide
       (10.4 um2 a bit in the array) after four recorded attempts.
     - line_match (0.998 to 1.006) and every row of the macro on the 4.8 um column
   * - DR32
     - The 16-column block lies far below the kit's density windows and has no fill, so a chip's
       fill would enter the macro and upset the BL to RBL match.
     - risks yield
     - The macro carries its own fill, symmetric about each BL and RBL pair. The fill comes with
       the assembled macro, which is not built yet.
     - the kit's density rules on the assembled macro (not built yet)
   * - DR33
     - The offset bench held PRE_b at VDD, so the bleed never lowered the pair drains. Driven
       as in the column, ff_hot gives 10.0 mV.
     - risks a row
     - PRE_b driven as in the column, tail current halved.
     - sa_offset, sa_offset_worst
