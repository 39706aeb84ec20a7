=============
Design review
=============

The plan was read by reviewers who looked for ways in which it could fail. We
keep their findings here together with the fix that
went into the plan. Every row names the test or run that covers it, or the row
of ``signoff/pending`` that says the test is not built yet.

Findings R1 to R8
=================

These come from the document Design review of the architecture. Three
reviewers each looked for one kind of failure, and R8 was found later on a
schematic prototype of the fixed plan.

.. list-table::
   :header-rows: 1
   :widths: 12 8 28 28 26 10

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R1: the GD tap cannot separate FF from SS
     - high
     - The RBL trip moves by 2.09x from ff_hot to ss_cold and an FO4 stage by
       2.04x, but X has to fall before the trip at FF and about 3.8 FF trip
       times later at SS. A chain of ordinary gates therefore gives either no
       push-out at FF or about 120 ps of penalty at SS.
     - The GD chain contains threshold-drop stages, whose pull-down gate is
       driven through an NMOS pass device. In a schematic simulation, two such
       stages with two inverters took 183 ps at ff_hot and 608 ps at tt, and
       made no transition within 3 ns at ss_cold. When no candidate fits, the
       tool exits non-zero with its tightest margin.
     - The characterization table prints the SS/FF ratio of each gate type and
       of the cell current. A unit test with equal gate and cell ratios expects
       a non-zero exit. Compare on the extracted netlist gives at least 50 ps of
       push-out at ff_hot and a penalty within 10 ps at ss_cold. Pending row
       ``review:R1``.
     - not built yet
   * - R2: X is slower than a light RBL at FF
     - high
     - Before any GD stage, the AND, one inverter and the NOR take about 95 ps
       at ff_hot, and the footer node draws about 1.5 fC per variable cell
       after X falls, which adds about 15 ps. One fixed and one variable cell
       trip a bitline-loaded RBL in 39 to 71 ps, so X arrives after the trip
       and there is no push-out.
     - The sizing model includes the whole X path and the footer charge. Where
       the RBL is light, it delays the start of the RBL discharge by a nearly
       corner-free time D rather than adding RBL load, because D costs the same
       at every corner and extra load costs 2.1 times more at SS. Case 2 below
       sets where D is taken from.
     - ``abbtrack --check`` prints X fall against DONE at ff_hot, ss_cold and
       the crossed corners for both instances, and compare gives a push-out
       above zero at ff_hot. Pending row ``review:R2``.
     - not built yet
   * - R3: a footer patch cannot fail bl_diff at 100 mV
     - high
     - At ff_hot a 3 sigma weak cell (about 84 uA) discharges a 13 to 22 fF
       bitline at 4 to 6 mV/ps, and the gates between the RBL trip and SAE take
       at least 100 ps. The differential stays above about 0.4 V, and a wide
       footer can at most restore the plain path.
     - No change to the limit. The 100 mV bar is what the sense amplifier needs
       (about 46 mV of 3 sigma offset for a 1/0.13 um pair, with margin).
       Raising it to a value between the plain and the adaptive FF differential
       was proposed and not taken, because that would set the bar from the
       design under test in a file that is never revised. Both footer patches
       are applied after the search, so the tool cannot re-size around them.
     - The wide-footer patch fails ff_pushout in ``signoff run``. The rows
       study prints the predicted FF bl_diff against the row count, and the
       bitline slope times the SAE window agrees with the simulated
       differential within a factor of 2. Pending row ``review:R3``.
     - not built yet. The wide-footer fault against bl_diff is expected to stay
       listed as a miss with the calculation above, as the plan explains in
       section Faults. The same patch is entered against ff_pushout.
   * - R4: a lone bitcell cannot be signed off
     - high
     - A lone bitcell has an n-well and a p-substrate without ties, so it
       breaks the kit's latch-up rules, and LVS finds sources fed only through
       a well. Its storage nodes are not ports, so no bench can force them.
     - The bitcell is signed off inside the bitcell tile, which has well and
       substrate ties and brings out Q and QB of one cell as ports. The
       butterfly comes from two DC sweeps that force Q, then QB, through those
       ports.
     - ``signoff run`` runs drc, lvs, pex and lef on the cell
       ``bitcell_tile``. The cell bench prints ``read_snm_mv`` and ``iread_ua``
       at tt, ff_hot and ss_cold.
     - covered in issue 2
   * - R5: precharge and WLEN sequencing
     - medium
     - If the RBL precharge turns on when WLEN falls, DONE clears while CLK is
       still high and WLEN fires a second time. If the bitline precharge
       follows WLEN low in a read, it can return before SAE has resolved, and
       with a 30 ps precharge time constant only about 0.3 V of the
       differential is left.
     - WLEN comes from a one-shot on the rising CLK edge that is locked out
       until CLK falls. The RBL precharge turns on only while CLK is low, and in
       a read the bitline precharge returns after the DOUT latch has closed.
     - The pattern bench counts exactly one wordline pulse in one long CLK high
       time. The read bench prints the margin from SAE to precharge. The
       early-precharge fault must fail the pattern row. Pending row
       ``review:R5``.
     - not built yet
   * - R6: no CI time budget
     - medium
     - Each instance needs about 33 reads, 4 compares, 3 pattern runs and 30
       fault reads, plus DRC, LVS and extraction of every layout and fault
       copy. That leaves about 25 s for each extracted 16x16 read on two cores.
       If the opposite values on the bitline were written by cycles, every read
       would be about 17 cycles long and CI would take ten times its budget.
     - Cell states are set by ``.ic`` on labelled storage nodes. Two ngspice
       runs go at once, and every corner and sample stays in. The budget is
       kept as a table from one timed extracted read and one timed pattern run
       of ``sram16x16`` at ss_cold on two cores.
     - ``.ci/run`` prints the wall time of each stage. The budget table and a
       two-core run that ends within 45 minutes do not exist yet and stay on
       pending row ``review:R6``.
     - partly built
   * - R7: the 10% point was not measurable
     - medium
     - If the RBL is restored soon after DONE, a light RBL never reaches 10% of
       VDD at ss_cold, and ``x_lag_ps`` has no value.
     - The RBL stays low until CLK falls (see R5), and the read bench holds CLK
       high for longer than the RBL takes to reach 10% at ss_cold.
     - The read bench prints ``x_lag_ps`` for every sample at ss_cold. Pending
       row ``review:R7``.
     - not built yet
   * - R8: X never falls at SS when the TWL follows WLEN
     - high
     - With the TWL driven from WLEN, DONE resets it after about 60 ps of RBL
       discharge at ss_cold, long before the RC far end can rise. X then stays
       high and the ss_x_lag row fails. A GD chain that starts after the TWL
       driver and an AND gate also reaches X 90 ps after the RWL at ff_hot,
       which leaves no push-out.
     - The TWL is driven from the rising CLK edge and held until CLK falls. The
       GD chain starts from the clock edge, with the AND folded into its first
       stage. With both changes the schematic prototype gave 61 ps of push-out
       at ff_hot and no penalty at ss_cold.
     - The read bench prints ``x_lag_ps`` at every ss_cold sample, and compare
       prints the push-out at ff_hot. Pending row ``review:R8``.
     - not built yet

Cases of the second review
==========================

A second review of the plan gave four cases, filed as issue 4 (Cases from a
second review of the plan). We call them case 1 to case 4, in the order of
the issue. They were found by reading the plan and the specification, and
nothing was simulated for them. Read against the plan as written, all four
hold. For each one we now put a rule into the description of the part it
touches, in our note Timing path: rules for the blocks, and the case stays on the pending list
until that part is built.

Severity is our own judgement. Cases 2-1 and 2-3 are high, because each lets a
block with a timing or data error pass every row, and case 2 is high because
it breaks the timing scheme as soon as sizing selects the RWL tap. Case 4
is medium, because the plan already defines CE correctly and only the pattern
bench fails to catch a block that ignores it.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 8 30 12

   * - Case
     - Failing case
     - Held for the plan
     - Severity
     - Rule for the part it touches
     - Status
   * - Case 1: plain reference contains D
     - Suppose sizing picks an RWL delay D of 80 ps. At ss_cold the adaptive
       path fires SAE 80 ps after a plain replica path would, but ``_plain``
       has the same tap, so ss_penalty reads about 0 ps instead of eight times
       its limit. The sae_delay row does not catch it either, because the
       prototype's 766 ps only grows to 846 ps.
     - yes, by reading
     - high
     - The ``_plain`` variant drives its RWL straight from its WLEN-gated
       driver, with no RC tap, so ss_penalty includes any delay D. D is not
       counted towards push-out, which is taken against a plain reference
       that keeps the same RC branch.
     - not built yet. Pending row ``review:issue4-1``.
   * - Case 2: tapped RWL follows CLK, not WLEN
     - The RC line is driven by the TWL from the CLK edge, so an RWL tapped
       from it bypasses WLEN. With D = 80 ps and a one-shot of two FO4 delays,
       the RWL rises 20 ps early at ff_hot and 124 ps early at ss_cold, so X
       loses time instead of gaining 80 ps. The RWL also stays high after DONE,
       and the replica cells fight the RBL precharge when CLK falls.
     - yes, by reading
     - high
     - Any RWL delay sits in its own RC branch after the WLEN-gated RWL
       driver. The TWL line serves TWL_RC only.
     - not built yet. Pending row ``review:issue4-2``.
   * - Case 3: no setup or hold times
     - The datasheet gives only minimum high, low and cycle times. At ss_cold,
       if ADDR moves from row 5 to row 6 only 20 ps before CLK rises, and latch
       and predecoder take 408 ps against 204 ps from CLK to WLEN, row 5
       stays selected for about 180 ps with the write drivers on and can be
       overwritten. An input that changes just after the edge can also pass
       the latch before it closes. No bench moves inputs near the edge.
     - yes, by reading
     - high
     - The datasheet gets setup and hold times for CE, WE, ADDR and DIN,
       simulated at all three corners. The pattern bench moves inputs at those
       limits.
     - not built yet. Pending row ``review:issue4-3``.
   * - Case 4: pattern never takes CE low
     - A block whose control logic leaves CE out of the WLEN one-shot writes
       row 3 in a cycle with CE low and WE high, or replaces DOUT with CE low
       and WE low. Every bench only makes enabled reads and writes, so all rows
       pass, and LVS passes because the layout matches the faulty netlist.
     - yes, by reading
     - medium
     - The pattern bench gets CE-low cycles with WE high and with WE low. A
       changed stored bit, or a DOUT bit that changes before the next read,
       counts as an error.
     - not built yet. Pending row ``review:issue4-4``.
