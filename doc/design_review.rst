.. ==============================================================================
.. design_review.rst   Findings of the design reviews and their cover
.. ==============================================================================

Design review
=============

1. Review of the plan
---------------------

The plan was reviewed before design work by reviewers who had no part in it.
Their findings are listed in the following table with the fix taken and the
test or run that covers each. The last column says whether that cover runs
in CI now.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered now
   * - Rows on the extracted cell judged on the schematic: a Q-only wire
       detour would bias the ratio while every row passed
     - high
     - The drawn cell takes its layout key in the macro configuration, so
       every bench simulates the extracted netlist
     - cell, flip, offset, row and agree benches after the cell is drawn;
       the Q-detour fault
     - no, the cell is not drawn yet (pending)
   * - The mismatch metric predicted the opposite bit (+28 mV on L0's
       inverter NMOS reads 1, MF said 0)
     - high
     - dP and dN are taken right less left, MF > 0 reads 1, and known-answer
       cases fix the signs
     - rows ``sign_nmos`` and ``sign_pmos`` of the offset bench; the model's
       own tests
     - transistor side yes, model not built (pending)
   * - Threshold sums alone cannot reach 90% agreement
     - high
     - The agree bench reads delvto, factuo, W and L of every device, and
       the model folds current factors into threshold shifts
     - agreement row, with one recorded run at factuo zero
     - no, model not built (pending)
   * - A disabled column carried charge into the next read
     - high
     - Switches placed next to the output
     - row ``history`` (B after A equals B from a clean start, every
       sample, every corner)
     - yes
   * - The CPU budget left out the offset searches and fault reruns
     - high
     - One bisection for the trip current, one short run per device role
       and parameter for the sensitivities
     - bench times recorded in the README from the CI run
     - yes
   * - The offset budget used up the ratio margin
     - medium
     - Target of 0.05 sigma, with the 45 to 55% band left to stretch rows
     - row ``offset`` at every corner
     - yes
   * - The energy estimate left out the drivers and leakage
     - medium
     - Itemised budget, energy measured over the B read after A and printed
       for the read that raises the most lines (with CEN every read raises
       all 16 line pairs afresh; 0x0101 raises 14 complement lines)
     - rows ``energy`` and the row bench's ``energy_one_branch_pj``
     - yes
   * - The footer budget measured VG from the wrong start
     - low
     - VG held to 10% of VDD from 1 ns after PRE crosses 50%, challenge
       0xFFFF
     - row ``footer`` of the offset bench, every corner
     - yes
   * - No 64 challenges of 16 bits are all eight bits apart
     - low
     - The HD row is taken over the pairs at least eight bits apart
     - ``far_pairs`` and ``predicted_hd`` in the challenge helpers and their
       tests
     - helpers yes, model not built (pending)

2. Second review of the plan
----------------------------

A second reading of the plan gave one case.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered now
   * - No bench read a cell whose low side has fewer than four branches,
       where the low node rises most when WL opens (0.38 V by the square
       law with one branch and an access device as strong as the inverter)
     - medium
     - Access NMOS drawn 0.15/1.0 um. The cell bench reads 0x0101 and 0x0303
       in every instance at every corner and requires the value read
       through the bit line to equal Q just before WL rises
     - rows ``read_ok`` and ``low_node`` of the cell bench
     - yes

3. Review of the challenge enable
---------------------------------

Simulation of the first cell showed that a response depended on the previous
challenge (Design failures, sections 1 and 2). The fix added the challenge
enable CEN, and that change was reviewed in the same way by a reviewer who
had no part in it and got only the specification and the changed plan. The
reviewer built a one-cell simulation of their own and reported the cases
below.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered now
   * - Array-wide true lines rise in unselected rows on every read of
       another row. With the footer off, their virtual ground and stack
       nodes stay near VDD - Vtn, and B read after four reads of other rows
       moved in 2 of 39 instances
     - high
     - A row gate per row, C = CG and RSEL, and ROW changed on the falling
       clock edge inside PRECHARGE
     - row ``history_rows`` of the cell bench (B after two reads of
       another row equals B from a clean start); the sequencer testbench's
       ROW checks
     - yes
   * - No sign-off row sees a sequencer that holds CEN high or raises it
       with EVAL
     - medium
     - The sequencer testbench checks CEN in every phase, at reset and on
       every edge, and runs in the test suite. The planted logic fault and
       the model's CEN check come with the sequencer bench around the model
     - ``tests/test_sequencer.py``; row ``logic_bench`` later
     - testbench yes, sign-off row pending
   * - The energy target of 0.6 pJ per bit is broken by the extra line
       rises (estimate 0.73 pJ)
     - medium
     - Measured instead of estimated
     - row ``energy`` (0.41 pJ per bit at tt before the row gate)
     - yes
   * - After 10 to 20 us of idle, a read with a 0.5 ns maximum step and
       default tolerances ignored a +-60 mV offset
     - medium
     - Every bench runs with reltol 1e-4, and the offset bench steps at
       0.2 ns at most through EVALUATE. No bench idles that long yet
     - rows ``sign_nmos`` and ``sign_pmos``; idle reads not yet covered
     - partly
   * - The CPU budget grows with the added reads
     - low
     - Sampled benches drive the cell through source impedances, and the
       measured times are recorded
     - bench times in the README
     - yes
   * - The 0.15/1.0 um access device adds about 31 fF to WL, so the 0.5 ns
       WL edge may be missed with the plan's driver
     - low
     - WL driver 1.7/3.4 um. The WL edge on the real load has not been
       measured alone; the row bench reads correctly at tt and ss_cold
     - row bench
     - partly

4. Review of the row gates
--------------------------

The row gates and the falling-edge ROW register were reviewed in the same
way, by a second reviewer with the specification and the changed plan only.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered now
   * - Ten cell reads instead of five: about 12,900 CPU seconds in all, over
       100 minutes on a machine with 2 cores
     - medium
     - Measured times recorded. The ten reads stay, because the history
       reads are what catch the faults above
     - bench times in the README
     - no, open for 2-core machines
   * - Test mode cannot prove the 128 row gates. A true line of row 3 stuck
       at 0 on bit 12 passes T1 and T0, yet every cell of the row then reads
       0 for any challenge that uses bit 12
     - medium
     - Per-row test challenges of two against one, where each line decides
       the result (for example L0 and L1 against R0 reads 0)
     - not built
     - no, listed in the pending list
   * - CH and CEN changed on the same rising edge, so CG could pulse (T1 to
       T0 on one row)
     - low
     - CH registered on the falling edge with ROW, while CEN is low
     - sequencer testbench
     - yes
   * - The energy row no longer reads the worst case. A one-against-one
       challenge raises 14 complement lines
     - low
     - The row bench's third read is 0x0101 and prints its energy
     - row bench figure ``energy_one_branch_pj``
     - yes
   * - The plan's tables still show C = CH and no CEN
     - low
     - The README holds the ports, blocks and phases as built
     - README
     - yes
   * - The stated reason (every stack node starts each read from the same
       state) was wrong, although the result holds: VG floats in PRECHARGE
       and CONFIGURE charges it from below
     - low
     - Reason restated in the driver's comment and in the design failures
     - rows ``history`` and ``history_rows``
     - yes

5. Review of the plan for the drawn cell and the model
------------------------------------------------------

Before the cell was drawn and the model built, the plan's sections on
budgets, the model and the layout were given with the specification to one
reviewer who had no part in them. The reviewer worked cases by arithmetic and
a linear Monte Carlo, and simulated no circuit. Cover that belongs to the
model and the agree bench is not built yet and stays in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered now
   * - The agree bench would cost 10 to 20 times its budget, since each
       sample would repeat the block runs (18 s a sample)
     - high
     - The agree bench takes its model parameters from one short run of
       mismatch-free copies in its own deck, about 2 s a sample, measured
       with two samples first
     - bench CPU table of the README
     - no, the agree bench is not built (pending)
   * - The sign of the current-factor term was not pinned; with it flipped
       agreement fell to 82%
     - high
     - V_eq = delvto - (dfactuo + dW/W - dL/L) * Id/gm, with known-answer
       cases on factuo and W
     - the model's tests and a transistor bench; one agree run with the
       factor terms left out
     - no, the model is not built (pending)
   * - Cell faults stop being caught once the cell is drawn, because a
       schematic-only patch either fails LVS or leaves the extracted cell
       unchanged; challenge A sets both bits 3 and 11
     - high
     - A cell fault patches the schematic and the layout script alike. The
       agree bench reads B as well as A
     - fault ``precharge_buffer`` (schematic and layout, LVS matched in the
       copy); fault 2 with the agree bench
     - fault 1 yes; fault 2 no (pending)
   * - Inner nets and devices of the extracted cell cannot be found, since
       the netlist is flat and renumbered
     - high
     - Q, QB and VG are labelled on metal in the top cell. The benches find
       each role's device by its nets
     - ``tests/test_finder.py`` on a flat, renumbered netlist with anonymous
       inner nets; the offset bench on the extracted cell at every corner
     - yes
   * - A short layout detour passes the offset row (1 um of Metal1 gives
       0.03 to 0.1 sigma)
     - medium
     - The planted detour is sized by its extracted capacitance, at least
       0.5 fF (0.85 fF drawn), and the offset bench prints the Q and QB
       wiring capacitance
     - fault ``q_detour`` in the cell's configuration, all five corners
     - yes
   * - hd_model passes by construction for weight-2 challenges, even for a
       model that redraws its mismatch for every challenge
     - medium
     - Project rows on the model's HD at distances 2, 4 and 6 against
       arccos(1 - d/8)/pi within 0.03, and on A and B against the
       transistors
     - a model test with a redraw-per-challenge model
     - no, the model is not built (pending)

6. Review of the first circuit
------------------------------

The first circuit as built was read by one reviewer who had no part in it,
with short runs of its own of the cell, flip, row and offset benches at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered now
   * - The offset budget is a few tens of attofarads: 50 aF more from PRE
       to Q than to QB gave 0.25 sigma, 100 aF more from Q to VSS 0.13
     - high
     - PRE runs on the centre line. The drawn cell must hold PRE-to-Q less
       PRE-to-QB within 10 aF and Q less QB within 40 aF
     - rows ``pre_coupling_match`` and ``node_match`` and ``offset`` of the
       cell's configuration; faults ``q_detour`` and ``pre_coupling_budget``
       (50 aF); fault ``pre_coupling`` on the offset row
     - yes, except that 50 aF moves the extracted cell's offset by only 0.06
       to 0.12 sigma, so ``pre_coupling`` is a listed miss (pending)
   * - The energy row left out the restore of the read, 23% low
       (0.287 against 0.374 pJ per bit at tt)
     - medium
     - Energy is integrated from a read's PRECHARGE edge to the next
       read's, for the B read and the 0x0101 read alike
     - row ``energy`` and the figure ``energy_one_branch_pj`` of the row
       bench
     - yes
   * - The offset, sign and flip benches named schematic instances that do
       not exist in the extracted netlist; for B the bench counted L4 for
       R0 to R3
     - high
     - Devices are found by their nets. Each enabled column is read on
       both sides
     - ``tests/test_finder.py``; rows ``offset``, ``sign_nmos``,
       ``sign_pmos`` and ``flip_mismatch_kept`` on the extracted cell
     - yes
   * - No read after test mode was checked, although test mode drives eight
       branches against one before any response is trusted
     - medium
     - The cell bench reads B again after T0
     - row ``history_test`` (every instance, every corner)
     - yes
