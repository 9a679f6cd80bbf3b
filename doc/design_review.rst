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
     - yes
   * - The mismatch metric predicted the opposite bit (+28 mV on L0's
       inverter NMOS reads 1, MF said 0)
     - high
     - dP and dN are taken right less left, MF > 0 reads 1, and known-answer
       cases fix the signs
     - rows ``sign_nmos`` and ``sign_pmos`` of the offset bench; the model's
       own tests
     - yes
   * - Threshold sums alone cannot reach 90% agreement
     - high
     - The agree bench reads delvto, factuo, W and L of every device, and
       the model folds current factors into threshold shifts
     - agreement row, with one recorded run at factuo zero
     - yes (section 7)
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
     - yes, row ``hd_model`` of the model bench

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
     - ``tests/test_sequencer.py``; row ``logic_bench`` and fault
       ``read_with_eval``
     - yes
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
a linear Monte Carlo, and simulated no circuit.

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
     - partly: the block run is one mismatch-free copy stepped by ``alter``
       in the same deck, but a sample costs about 5.5 s, not 2 s
   * - The sign of the current-factor term was not pinned; with it flipped
       agreement fell to 82%
     - high
     - V_eq = delvto - (dfactuo + dW/W - dL/L) * Id/gm, with known-answer
       cases on factuo and W
     - the model's tests and a transistor bench; one agree run with the
       factor terms left out
     - yes, with W and L changed as in section 7
   * - Cell faults stop being caught once the cell is drawn, because a
       schematic-only patch either fails LVS or leaves the extracted cell
       unchanged; challenge A sets both bits 3 and 11
     - high
     - A cell fault patches the schematic and the layout script alike. The
       agree bench reads B as well as A
     - fault ``precharge_buffer`` (schematic and layout, LVS matched in the
       copy); fault ``challenge_swap`` on the agree bench
     - yes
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
     - a model test with a redraw-per-challenge model; row ``ab_distance``
     - yes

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
     - yes. On the first drawing, with 18.6 fF on each node, 50 aF moved the
       offset by only 0.06 to 0.12 sigma and ``pre_coupling`` was missed. On
       the lighter node tracks its 46 aF give 0.22 sigma at ff_hot, and the
       fault is caught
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

7. Findings while the model was built
-------------------------------------

The block runs of the model bench step W and L of every role as well as its
threshold and current factor. They showed that the plan's equivalent
threshold shift gets the geometry terms wrong for this kit.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered now
   * - At minimum size a wider device is weaker, because W moves it mainly
       through its threshold. A W step of the inverter NMOS acts like an
       Id/gm of -224 to -436 mV across the corners, against +151 mV from its
       factuo step, and L acts with a small coefficient of either sign. With
       the plan's dW/W and dL/L terms the agree bench read 0.870 over 200
       instances at tt, below the 0.90 limit
     - high
     - W and L enter through their own measured coefficients, V_eq = delvto
       - (factuo - 1) * IdGm + KW * dW + KL * dL, with KW and KL from the
       block runs of each role. The known-answer case becomes "a left
       inverter NMOS 10 nm wider reads 1"
     - row ``agreement`` (0.970 over the same 200 instances); the model's
       known-answer tests; ``kw_`` and ``kl_`` figures of the model bench at
       every corner
     - yes
   * - Threshold shifts alone read 0.8875 over the same 200 instances, the
       run with the current-factor, W and L terms left out
     - none
     - recorded only
     - ``CITAR_AGREE_THRESHOLD_ONLY=1`` run of the agree bench, outside CI
     - recorded

8. Review of the model, the logic and the lighter cell
------------------------------------------------------

The changes of this round (the model's W and L terms, the block runs, the
model and agree benches, the lighter node tracks of the cell, the row-bench
clock, the flip-bench stop, faults 2 and 4) were given with the
specification and the plan to one reviewer who had no part in them. The
reviewer read the changed files and ran, on one core, single-device W and L
steps at tt, ss and ff, the cell bench at tt (2 instances), the agree bench
at tt (80 instances), the model bench at tt, fault 2 on a copy (8 instances)
and the PRE-coupling fault on a copy at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered now
   * - The matching bench printed the same figures at every corner without
       reading the corner's header, so signoff refused to judge
       ``pre_coupling_match`` and ``node_match``, and the PRE-coupling budget
       fault could never be caught
     - high
     - The matching bench declares that no corner bears on it
     - rows ``pre_coupling_match``, ``node_match`` and fault
       ``pre_coupling_budget`` in the cell's configuration
     - yes
   * - Pending rows for ``resolve`` and the PRE-coupling fault no longer
       fail on the lighter cell (10.7 ns; offset 0.22 sigma at ff_hot), and
       a pending row under which nothing fails fails itself
     - medium
     - Both rows removed from the pending list
     - ``signoff run`` of both configurations
     - yes
   * - The agree bench costs 5.1 to 5.5 CPU s a sample, and with fault 2
       about 2,050 s against 800 s, so CI needs about 15,500 CPU s against
       9,000
     - high
     - None that keeps the bench whole. The block run is the same in every
       sample, but benches share no results and nothing writes a cache, so
       it is repeated. The total is recorded and the budget stays in the
       pending list
     - bench CPU table of the README
     - no, listed in the pending list
   * - The quoted model figures (agreement 0.970, WF 0.163, KW) were taken
       on the cell before its node tracks were lightened. On the drawn cell
       WF is 0.079, the pre-charge weight -0.59, and the W and L terms left
       out for the minor roles come to about 2.3 mV rms of MF against an MF
       sigma of about 75 mV (0.981 agreement over 80 instances)
     - low
     - Figures taken again from the CI run on the drawn cell, and the
       model's default parameters set from its model bench at tt
     - rows ``agreement`` and ``ab_distance``; the model bench
     - yes
   * - Under fault 2, B enables five inverters against three, so the block
       run on the faulty copy reads a large offset and the model answers 0
       everywhere, which matches the cell on B. The fault is caught through
       A alone (about 0.75)
     - low
     - None. A defect that unbalances both challenges alike moves the '1'
       ratio rows, which catch it
     - fault ``challenge_swap``; rows ``ratio_a`` and ``ratio_b``
     - yes
   * - The lower IN track sits 0.35 um from VG, so Q-to-VG rose from 149 to
       1,276 aF, the same on QB within 3 aF, while VG swings about 0.75 V in
       the race and no row held the difference. The lighter node also
       doubles the offset per attofarad, so the 10 aF PRE budget now stands
       for about 0.047 sigma
     - low
     - Row ``vg_coupling_match`` holds VG-to-Q less VG-to-QB within 15 aF,
       about the charge of the PRE budget. The PRE and node budgets stay,
       since they still map to the 0.05 sigma target
     - rows ``vg_coupling_match``, ``pre_coupling_match``, ``node_match``
       and ``offset``
     - yes

Checked and clean by the same reviewer: the signs and units of the model
equation, with ``alter`` of W and L giving the same current as the netlist
value; the distance rows at every corner; the digital clock of the row bench
(same edges as the analog clock, reaching only the sequencer); the flip
bench's stop time, since every figure is read by 349 ns; and the symmetry of
the new node tracks and their Metal3 ties. The digital clock and the 5 ns
maximum step of the row bench were later taken out again, after one CI run
stopped in the co-simulation at ff_hot (Design failures, section 7).

9. Review of the drawn cell, the model and the logic
----------------------------------------------------

The landed macro was read by three reviewers who had no part in it, one on
the drawn cell and its extraction, one on the model and its agreement, and
one on the sequencer, the flow and the row bench. A fourth measured where
the CI time goes. Each ran short benches of its own in a separate clone.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered now
   * - The model takes its systematic offset at B and adds it to every
       challenge. The transistors' own offset is -0.97 mV of MF at A and
       +1.70 mV at B (tt), so a left PMOS +30 mV at A reads 1 on the model at
       ss_cold and 0 on the cell. The WF probe at ss_cold fell before the
       PMOS conduct (WF 0.0095), and agreement at ss_cold was 0.925
     - high
     - The block run balances its copy with a current into Q before it
       probes, and probes where the known current alone has split Q and QB
       by 25 mV, after the PMOS conduct (WF 0.020 at ss_cold, 0.088 at tt).
       The model holds a term for each column and side from fifteen runs
       with one column a side, and the offset of a challenge is the sum over
       its enabled columns (fit error 0.035 mV of MF over 17 challenges)
     - row ``model_known`` at every corner; row ``agreement`` at tt;
       agreement at ss_cold and ff_hot recorded in the datasheet, section 9
     - yes
   * - Only 12,869 challenges are balanced, and the sequencer passes any
       challenge, so a reader that draws random ones stores predictable
       pairs. On the model over 4,000 random challenges the '1' ratio
       followed right less left ones alone: 0.000 at -2 or less, 0.029 at
       -1, 0.490 at 0, 0.977 at +1 and 1.000 at +2 or more
     - high
     - Outside test mode the sequencer refuses a read whose halves differ
       in ones or that enables nothing, pulses refused and leaves the macro
       idle
     - sequencer bench: a refused request at every difference of ones from
       -8 to +8, with no inverter and with all eight on one side, each
       followed by a good read; SymbiYosys task read_votes (no EVAL for a
       refused request), row ``logic_formal``
     - yes
   * - The PRE-coupling fault alone moved the offset by 0.187 sigma at
       ff_hot and was caught only because the cell's own offset points the
       same way
     - medium
     - The stub hangs 1 um down the Q side and across the Q cross link
       (about 120 aF), so the patch alone moves the offset by at least
       0.355 sigma at every corner and challenge
     - fault ``pre_coupling`` on the offset row of the drawn cell
     - yes
   * - Intra-HD was taken against a read without noise, which no chip has
     - medium
     - The enrolment read carries noise as well, and the bench prints the
       comparison with a noise-free enrolment beside it
     - stretch row ``intra_hd_model`` and the figure beside it
     - yes
   * - A decoded CEN or EVAL, and swapped request priorities, passed the
       sequencer bench
     - low
     - Proof from the synthesised netlist that the macro controls come
       from flops, and a check that raises both requests at once
     - sequencer bench: each of the 23 bits of CEN, EVAL, READ, OE, CH and
       ROW is driven by a flop on clk in the Yosys netlist, and both
       requests are raised in one cycle twice. Faults ``cen_decoded`` and
       ``request_priority`` on row ``logic_bench``
     - yes
   * - RESP floats while OE is low
     - medium
     - A weak keeper on each RESP bit in the read buffer
     - a read-buffer row on RESP held with OE low
     - no, left to the later work on the drawn periphery
   * - The flow leaves its electrical violations unjudged, and its output
       loads are light
     - low
     - A row on electrical violations, loads from citar_row
     - row ``flow_electrical`` (slew, capacitance and fanout at both
       corners), with each macro pin loaded as the pin-load deck measured
       citar_row (CEN 67.3 fF, OE 53.1 fF)
     - yes
   * - The CI time goes to the PSP evaluation of 126 devices, the agree
       block run, fault 2 on the 200-sample agree bench, and the offset
       search (15 bisections and 56 probe runs a challenge)
     - medium
     - Fault 2 on the known-answer bench, the configurations side by side,
       the row bench listed first (signoff does not follow the order of the
       file, Design failures, section 16), and a shorter offset search
     - bench CPU record of the README, from the final CI run
     - yes

10. Review of the plan for the floorplan, the modes and the model's offset
--------------------------------------------------------------------------

The changed plan was read by one reviewer who had no part in it, with short
calculations and no simulation.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered now
   * - The CPU budget did not add up and left the cell, flip and row
       benches uncut, so CI could not land on a 2-core machine
     - high
     - A budget table from one measured run, fault 2 on a short bench, and
       a solver setting only where a whole CI run shows every response
       unchanged
     - bench CPU record of the README; a 2-core run with taskset
     - yes, and the budget is not met: 13,856 s on 8 cores, and 2 h 1 min
       17 s on 2 cores (Design failures, section 16)
   * - Sixteen per-row challenge tracks do not fit a 7.2 um tile
     - medium
     - Each address row drawn as a vertical stack of 16 tiles
     - the floorplan and the drawn leaves' pitches
     - partly: the four periphery leaves are drawn at the stack's pitches
       (section 13), the tile and the assembly are not drawn yet
   * - Uneven stubs over the nodes break the 40 aF node match
     - medium
     - Every wire across a tile on its centre line, across its whole width
       or mirrored
     - ``node_match`` and ``pre_coupling_match`` on the drawn tile
     - no, the tile is not drawn yet
   * - Fault 2 is invisible at A, which sets both bits 3 and 11
     - medium
     - The known-answer bench reads every case at A and at B. Its block run
       is taken at A, so the model is not fitted to the fault, and at B the
       faulty cell enables five left columns against three right
     - fault ``challenge_swap`` on row ``model_known`` (4 of 10 cases
       differ at every corner)
     - yes
   * - Sixteen one-column runs a sample would cost the agree bench more
       than its reads
     - high
     - The model bench makes the one-column runs once a corner, and the
       agree bench balances its copy at A and at B directly
     - the agree bench's CPU a sample, measured on two samples
     - yes

11. Larger runs of the review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered now
   * - Over 1,000 instances at tt the cell bench read A 0.500 and B 0.505,
       and missed the three history rows in instance 727 alone, the most
       balanced of the thousand for B (decision 0.88 ns)
     - medium
     - The bit-equality rows stay. A history shift of B's trip point in
       millivolts of MF, after A and after T0 against after B, with
       mismatch off, is held below a tenth of the noise-equivalent offset
     - row ``history_shift`` at every corner
     - yes
   * - A left inverter PMOS with factuo 1.10 at A read 0 at tt, ss_cold, sf
       and fs, and 1 at ff_hot only: it moves MF by 0.3 to 1.3 mV, less
       than the cell's own offset at A (-1.0 to -1.2 mV)
     - low
     - The row takes the factor of the known-answer bench, factuo 12; the
       factuo 1.10 case is printed beside it without a row (Design
       failures, section 14)
     - row ``sign_pmos_factuo`` at every corner
     - yes
   * - A left inverter PMOS 30 mV high reads 0 at A with the PMOS sign wrong
       as well, since the cell's offset at A points the same way
     - low
     - None in the sign bench: the plan's answer stands. The PMOS sign is
       fixed by the known-answer bench's two PMOS cases, which make the
       device stronger and read 1 against the offset at A and at B
     - row ``model_known`` at every corner
     - yes

12. Findings while the sequencer was built
------------------------------------------

The refusal, the majority reads and the reset synchroniser follow the plan
as reviewed in section 10, so no new review of the plan was held. The
findings below came up while the sequencer, its proof and its flow loads
were built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered now
   * - The row decoder named the outputs of its EVAL and READ buffer pairs
       eval and read, which SPICE takes for the ports, so each pair latched
       onto its own pin and fought the sequencer on every edge. EVAL and
       READ measured 18.1 and 15.1 fF against 0.9 fF for one inverter input
     - medium
     - The buffered copies are named eval_buf and read_buf (Design failures,
       section 18)
     - a test that no node of a hand-written subcircuit names one of its
       ports in another case; the row bench's rows
     - yes
   * - test_done stayed high after a test, so the strobe of a later read
       came with test_done set, and a host that tells a test result by
       test_done took the read for one (SymbiYosys counterexample at step
       37)
     - low
     - A read request clears test_done. test_fail and test_pass keep the
       last test's result
     - sequencer bench, a check after every read
     - yes
   * - A reset in the middle of a read clears ROW at the instant that CEN
       falls, so a row gate can pass a short pulse to the true lines of row
       0 while CEN is still high inside the drivers
     - low
     - None. The read is abandoned, row 0 is not evaluating, and the next
       read pre-charges every cell with CEN low. The proof of CH and ROW
       stability leaves the reset instant out and says so
     - SymbiYosys task ch_row_stable outside reset
     - not needed
   * - flow/constraint.sdc held the pin-load deck's figures as a copy that
       nothing checked, so a change to a block of the row would leave the
       flow timing and judging its electrical row on stale loads
     - low
     - The flow bench runs the pin-load deck before the flow and stops when
       a load in the SDC differs from the deck's by more than 0.1 fF, the
       SDC's rounding
     - the flow bench; tests of the comparison with a grown CEN load and
       one CH bit off, on the deck's tt output
     - yes
   * - The reset pulse of the row bench ended before the first clock edge,
       and the co-simulated sequencer saw no falling edge of a reset held
       from time zero, so it never left reset
     - low
     - The pulse starts with a falling edge at 1 ns (Design failures,
       section 17)
     - the row bench's rows
     - yes


13. Review of the plan for the drawn periphery
----------------------------------------------

The changed plan (the order of the leaves below each stack, their pins and
keep-outs, the keeper on RESP, the larger challenge driver, one row on each
leaf, the keeper fault and the leaves' use in the macro's configuration) was
read by one reviewer who had no part in it, with short ngspice runs on the
kit's models. The figures in the last two columns come from the CI run of
commit 5041958 unless a run outside CI is named.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered now
   * - A keeper NMOS of 1.0/2.0 um leaves a held 0 at 0.41 V against the
       output PMOS stack at ss_cold, below the forward inverter's trip of
       0.54 V, so RESP never flips; the same at fs, 1.08 V, -20 C
     - medium
     - The feedback NMOS is 0.50/3.00 um, half the PMOS's width, and the
       override is a row at every corner
     - row ``keeper_override`` (at most 2 ns): 0.548 ns at ss_cold, and
       0.444 ns at fs, 1.08 V, -20 C in a run outside CI
     - yes
   * - The row gate's bench loaded each true line with grounded tile
       capacitance, so it could not see the complement lines beside it
       (1.55 and 0.52 fF a tile) kick a held-low line at each CEN rise,
       10.9% of VDD at ff_hot once in the bench
     - medium
     - The bench couples each true line to CB[i] and CB[i+1], driven by
       challenge drivers, and the row gate's output NMOS is 0.8 um
       (Design failures, section 21)
     - row ``c_unselected`` (at most 10% of VDD): 5.6% at ff_hot
     - yes
   * - The energy budget took 300 fF per CB line and no CG bus, and took
       all 16 bits changed as the worst case. Every read pulses the CB line
       of each disabled bit, so a weight-2 challenge costs most, and the
       floorplan's lines (about 500 fF of CB, 190 fF of CG) put it near
       the 1 pJ limit
     - medium
     - The row bench's estimates follow the floorplan and the extraction of
       the drawn cell (Design failures, section 22), and a project row holds
       the 0x0101 read. Gating CB per row, so that unselected stacks keep
       their CB lines low, would remove 7/8 of the tile load. It changes
       the array and its periphery, so it is left to the assembly with a
       review of its own
     - rows ``energy`` (B) and ``energy_worst`` (0x0101), at most 1 pJ
       at tt: 0.844 and 0.981 pJ
     - yes, with 2% of margin on 0x0101; the plan's targets of 0.6 and
       0.95 pJ are missed
   * - The challenge driver's CB pin at x = 9.91 um lands 0.17 um from the
       CB and CG feed-throughs in even drivers and on one in odd drivers;
       the decoder row's inputs sit too near the feed-throughs for a via2;
       the PRE tree root has no pins, and RSEL and PRE_IN pass its centre
     - low
     - The CB pin is at x = 12.5 um, in the band from 12.34 to 13.5 um that
       clears every feed-through. The decoder inputs meet Metal1 buses
       through via1 only. The root's stack to Metal5 stands beside the
       centre line and turns onto it on Metal5
     - the drawn leaves; the assembly
     - partly: the root and the assembly are not drawn
   * - The keeper's four devices add about 3% to every cell, flip and agree
       run and 64 devices to the row bench, about 340 CPU s that the budget
       does not hold
     - low
     - None in the budget. The bench CPU record of the README gives the
       measured times
     - README, bench CPU time
     - yes, measured

Findings while the leaves were drawn are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered now
   * - The challenge driver, sized for 300 fF and 100 um, gave CB edges of
       3.52 ns and CG edges of 3.65 ns at ss_cold on the floorplan's lines
     - medium
     - CB stage 4.8/2.4 um and CG stage 1.8/0.9 um (Design failures,
       section 19)
     - rows ``cb_edge`` and ``cg_edge``: 1.33 and 1.26 ns at ss_cold
     - yes
   * - The cell fixture and the row bench gave each bit line 8 or 9 fF of
       wire, where 7 tiles and 216 um of Metal4 across the stacks give
       17.5 fF. The low node rose 8.5 mV more at fs with 17.5 fF
     - low
     - Both at 17.5 fF
     - row ``low_node``
     - yes
   * - The flip and agree benches read the read buffer's netlist through a
       plain include, so signoff labelled their figures met while the
       buffer was simulated as a schematic
     - low
     - Both benches list read_buffer as a cell, and simulate it extracted
     - rows ``flips`` and ``agreement``
     - yes
   * - A 0x0180 read right after test mode took 1.043 pJ per bit at tt,
       since every change of RESP swung 4.5 um2 of keeper gate
     - medium
     - Keeper feedback devices 0.15/1.00 um
     - rows ``energy_0180_after_test`` and ``energy_0101_after_test``
     - yes
   * - The energy and flip figures did not say what they leave out: the
       charge that the sequencer puts into the input pins, and evaluation
       noise
     - low
     - Their conditions name the macro's VDD alone and a noiseless transient
     - datasheet, sections 5 and 6; README, section 2
     - yes
