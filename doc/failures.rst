.. ==============================================================================
.. failures.rst   Design failures met, with cause and fix
.. ==============================================================================

Design failures
===============

1. Response depended on the previous challenge
----------------------------------------------

A first one-cell simulation at tt, with every device at minimum size and the
challenge held on C and CB between reads, read challenge B three ways: from a
clean start, after A and after B. In 4 to 5 of 40 mismatch instances the
three readings did not agree, and the '1' ratio of B moved from 0.575 to 0.675
after A.

The cause is the node between the NMOS switch and the inverter NMOS of an
enabled column. While PRE is low it is held only by subthreshold conduction,
because both devices sit at threshold with VG floating near VDD - Vtn. When C
of a newly enabled column rises, the switch's gate overlap kicks the node up
by about 160 mV (1.04 V against 0.88 V), and it stays there until PRE rises.
Going from A to B enables four new left columns and no right one, so the extra
charge is one-sided. The decision takes only 0.2 to 0.4 ns, and the extra
charge of about 0.06 fC is near 0.15 of the mismatch signal.

The fix is a challenge enable CEN. The drivers make C = CH and CEN, and the
sequencer holds CEN low in PRECHARGE and raises it in CONFIGURE, so every
enabled switch is turned on afresh in every read, in equal numbers on the two
sides. VG and the stack nodes still float in PRECHARGE, but CONFIGURE then
charges them from below through the newly enabled switches. In the second
review's one-cell runs (tt, and ss at -20 C and 1.08 V), a VG start of 0 V
or 0.3 V left VG within 2 mV at PRE rise. With the fix, all three readings of B agreed in 40 of 40 instances at
tt, fs and ss_cold. The cell bench keeps the case as the row ``history``.

2. Disabled columns still carried history on the PMOS side
----------------------------------------------------------

With C gated by CEN and CB held at not CH, 1 of 40 instances at tt still read
B differently after A than from a clean start. The node between the inverter
PMOS and the PMOS switch of a disabled column floats while its switch is off.
It sat at 1.20 V after a clean start but at 0.70 to 0.90 V in the columns
that A had enabled, and at 1.30 V in columns whose CB had just risen. When
the opposite node falls during EVALUATE, the inverter PMOS turns on and
charges that node, and the gate charge it draws differs with the node's
start. Only cells within a few millivolts of balance were moved.

The fix gates CB with CEN as well, CB = not CH and CEN. In PRECHARGE every
PMOS switch is on and every such node is pulled to VDD through Q or QB. The
cost is that every read now raises 16 challenge lines, whatever the previous
challenge was. With the fix, 200 of 200 instances at tt agreed.

3. Unselected rows were pumped by the reads of other rows
---------------------------------------------------------

A review of the CEN change worked this case. The true challenge lines ran
over the whole array, so every read of another row raised them in rows whose
PRE stays low. There the NMOS switch connects the stack node to Q at VDD, and
with the footer off the virtual ground charges to about VDD - Vtn and stays.
B read after four reads of other rows put every enabled stack node at
1.00 V instead of 0.87 V at PRE rise and moved 2 of 39 instances. The cell
bench reproduced it: with the true lines raised in every row, 1 of 40
instances at tt read B differently after two reads of another row.

The fix is a row gate at the end of each row, C = CG and RSEL, where CG is
the gated challenge trunk and RSEL the decoded row select. The true lines of
an unselected row stay low. The sequencer changes ROW on the falling clock
edge in the middle of PRECHARGE, when CEN and every CG line are already
low, so a newly selected row sees no pulse on its true lines. The cell bench
keeps the case as the row ``history_rows``, which 40 of 40 instances met at
tt with the fix.

4. Sampled runs stopped with a time step too small
--------------------------------------------------

In the first full sign-off run, 1 of the 1,000 cell-bench runs (ss_cold,
instance 73) stopped 0.9 ns after PRE rose with "timestep too small", so its
corner could not be judged. A maximum step of 0.5 ns instead of 5 ns cured
that instance, but in the next run instance 137 at ss_cold stopped in the
same way. Both stop while the stack nodes and VG float in PRECHARGE and
CONFIGURE, held only by subthreshold conduction, which leaves the matrix
nearly singular. The cell bench now adds a 1 Tohm shunt from every node to
ground (rshunt), which draws 1 pA at 1 V, well below the subthreshold
currents that hold those nodes. Both instances then ran through with steps of
up to 5 ns and gave the same responses as with 0.5 ns steps.

5. Looser solver settings changed responses
-------------------------------------------

The cell bench costs about 5 s of CPU a sample, and 1,000 samples a CI run,
so its tolerances were the first place tried to save time. The settings were
compared on the same 200 instances at tt (schematic cell, eleven reads).

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Settings
     - CPU, 200 runs
     - Result against reltol=1e-4
   * - reltol=1e-4 (kept)
     - 1,021 s
     - reference
   * - reltol=1e-3
     - not summed (one run 2.7 s against 4.1 s)
     - instance 108 held Q and QB at 0.56 and 0.57 V through the 0x0303
       read until WL, so the run failed; at 1e-4 it resolved in 0.52 ns
   * - reltol=2e-4, vntol=1e-5
     - 866 s
     - instance 80 read B as 0 instead of 1 and lost its history row, and
       three runs stopped unresolved
   * - reltol=1e-4 with KLU
     - same as 1e-4
     - no gain on a one-cell deck

The cause is the integration method. Gear's backward formulas damp a mode
that grows faster than the time step can follow, so with the looser
tolerance the step grows at the balanced point and the latch is held there.
Only instances within a few millivolts of balance are moved, which is
exactly where the response is decided. The cell and flip benches keep
reltol=1e-4. The row bench keeps reltol=1e-4 as well and takes only the
1 Tohm shunt and a 2 ns maximum step. On the extracted cell at tt, instances
1 and 2 read the same three responses (0xE78E, 0x6D06, 0xE388 and 0xBD59,
0xD849, 0x9D69), the same 16 columns and the same test mode with and without
that change, and the energy per bit moved by less than 0.001%.

6. One-branch reads resolve slowly on the extracted cell
--------------------------------------------------------

The project's own row ``resolve`` asks Q and QB to split by 0.8 VDD within
20 ns of PRE at every corner, a budget taken to leave the 50 ns before READ
with margin. On the schematic the worst read took 6.1 ns at ss_cold. On the
extracted cell the cell bench at ss_cold (200 instances, a run of .ci/run on
commit 38e1de1, stopped during the row bench) took up to 24.0 ns (instance 109),
and 30 instances took over 10 ns. Every one of these is the one-branch read
0x0101, in which a single inverter on each side regenerates. The reads of A
and B took at most 4.4 ns, and every read through the bit line still gave Q
(row ``read_ok``).

The cause is the load on Q and QB. Extraction puts 18.6 fF on each, with the
diffusion and wiring of all 16 columns, against an estimate of 4 fF of wire
on the schematic, so a single branch at ss_cold and -20 C regenerates slowly
from a small imbalance. Of the 18.6 fF, 7.7 fF couple Q to QB, which counts
twice in the differential regeneration. About 2 fF came from the two Metal2
node tracks running side by side along the cell, and most of the rest from
each column's Metal1 input wire, which ran 0.21 um from the output stack of
the same column and belongs to the far node.

Three layouts were tried, each clean in DRC and LVS and inside both matching
budgets, and the cell bench ran at ss_cold on mismatch instances 1 to 120 for
each (200 for the one kept).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Layout
     - Q (fF)
     - Q to QB (fF)
     - Worst resolve (ns)
     - Result
   * - as drawn first
     - 18.58
     - 7.70
     - 24.0
     - missed
   * - IN track moved up, away from the OUT track
     - 17.60
     - 5.65
     - 20.1
     - missed
   * - also the input wire split, the NMOS gates on a lower IN track
     - 12.13
     - 0.93
     - 12.5
     - one run stopped with a time step too small
   * - also the upper IN track on the PMOS gate row, no Metal1 input wire
     - 10.19
     - 0.88
     - 10.7 (200 instances)
     - kept

The kept layout has no Metal1 input wire along the strip. Each inverter gate
takes its own IN track on Metal2, the PMOS gates the upper one and the NMOS
gates the lower one, and the two are tied on Metal3 past the last strip at
each end. The copy of the PRE via stack between the cross links sits 0.02 um
above the mirror image of the gate stack, since the gate stack's Metal1 and
via1 have no copy and left PRE-to-QB 12 aF high. Instance 109 now resolves
in 4.8 ns, and the figures of every corner are those of the README.

7. The benches take more CPU than budgeted
------------------------------------------

The design budget is 9,000 CPU seconds of benches in one CI run, so that CI
stays within 30 minutes on 8 cores. On the extracted cell the CI run of
commit 5bee734 took about 15,000 s: the cell bench 5,945 s (1,000 runs), the
row bench 4,257 s (10 runs), the flip bench 2,794 s (200 runs) and the offset
runs of both configurations and their faults about 1,700 s. The model, agree,
sequencer and flow benches and faults 2 and 4 add about 1,800 s.

Every run's time goes into evaluating the kit's PSP devices (91% of the cell
bench's analysis time), once for each Newton iteration, so the count of
iterations is what a change can cut. The changes below were tried on one
run each, at tt with mismatch instance 1, by counting iterations and time
points with ngspice's rusage, and were kept only where every figure stayed
the same.

.. list-table::
   :header-rows: 1
   :widths: 36 14 50

   * - Change
     - Iterations
     - Result
   * - cell bench, reference (reltol=1e-4, charge tolerance 1e-14 C)
     - 8,892
     - reference
   * - charge tolerance 2e-14, 5e-14, 1e-13 C
     - -11%, -26%, -32%
     - not kept: the one-branch read resolved 1%, 6% and 12% later, so the
       error control is what times the race (its steps fall to 2 to 20 ps
       after PRE rises)
   * - trtol 10 instead of 7
     - -9%
     - not kept, for the same reason
   * - bypass, Gear order 3, abstol 1e-11 A, vntol 1e-5 V
     - 0 to -3%
     - no gain
   * - line edges of 0.1 ns instead of 0.5 ns
     - -3%
     - not kept, no gain worth a change of stimulus
   * - row bench, the clock into the sequencer made a digital source, and
       a maximum step of 5 ns instead of 2 ns
     - -22%
     - not kept: instances 1 and 2 at tt read the same words, columns and
       test mode, but in the CI run of commit c0876ae instance 2 at ff_hot
       stopped when the analog solver stepped back 1.1 ps behind an event
       already given to Icarus (time reversal in the co-simulation)
   * - flip bench, each condition stopped at 350 ns, before the READ phase
       of B, which no figure uses
     - -12% of the time simulated
     - kept: four instances gave the same figures
   * - the PRE and node coupling figures moved from the offset bench to a
       bench of their own that only reads the extraction
     - one fault rerun of 285 s becomes a second
     - kept

The earlier tolerance study (section 5) stands: the cell and flip benches
keep their solver settings, and no read, sample or corner is dropped. The
same CI run also stopped one flip-bench run (instance 111 at tt) with a time
step too small just after PRE rose, the failure of section 4 on the lighter
cell. The flip and agree benches now take the same 1 Tohm shunt as the cell
bench, and the 120 flip instances rerun with it gave the same figures as
before wherever both ran. In the next CI run (commit c2596c3) instance 189 of the
flip bench held Q and QB at 0.530 and 0.524 V through the whole EVALUATE
phase of B at 1.08 V and 27 C, so ``flip_resolved`` read 0. The same deck
with a maximum step of 0.5 ns resolved in the usual time and read B as at
1.2 V. This is the hold of section 5, where the step grows at the balanced
point, so the flip bench steps at 0.5 ns at most. The bench costs more for
it, and the figure is in the README.

The cell bench can be held in the same way. In the crossing runs on the
lighter cell (``make crossings`` on commit c78b194), instance 19 at
sf_high_hot (1.32 V, 85 C) kept Q and QB together through the 0x0303 read
until WL, so the run stopped. The same deck with a 0.5 ns maximum step
resolved in 1.13 ns. None of the 2,000 cell-bench runs of the two CI runs on
the lighter cell was held. The cell bench keeps its 5 ns step for now,
because 0.5 ns adds time points in every quiet phase of its eleven reads and
would roughly double its 5,400 s, and the case stayed in the pending list
until the pace source of section 10. The budget is therefore not met, and the
measured total is recorded in the README with the CI run that made it.

8. The model missed agreement with the plan's W and L terms
-----------------------------------------------------------

The first agree run (200 instances at tt, on the first drawing of the cell)
read 0.870 against the 0.90 limit. The plan folded dW/W and dL/L into the
current factor, so a wider device counted as stronger. The block runs show
that at minimum size W and L move a device mainly through its threshold, and
a wider device of this kit is weaker. W and L now enter through coefficients
KW and KL measured for each role, and the same bench reads 0.975 on the
drawn cell (Design review, section 7).

9. The matching rows were refused
---------------------------------

The wiring-capacitance figures first moved to a bench of their own that read
only the extracted netlist. It printed the same figures at every corner
without reading the corner's header, so signoff refused to judge
``pre_coupling_match`` and ``node_match``. The bench now declares that no
corner bears on it, and the rows are judged once.

10. Long steps held balanced cells, short steps everywhere cost too much
------------------------------------------------------------------------

The holds of section 7 come from the solver, not the circuit: at the balanced
point Q and QB barely move, the error control lets the step grow to its
maximum, and a long implicit step damps the growth that should resolve the
cell. A maximum step of 0.5 ns cures it but pays for short steps in every
quiet phase as well. The line files of the cell, flip and agree benches now
carry a pace source that drives nothing. Its corners are breakpoints, one
every 1 ns for 12 ns after each EVAL edge of the cell's own row, and after
each breakpoint the solver restarts at a tenth of the gap, so no step in a
race is longer than about 0.4 ns. Outside the races the maximum step is
20 ns. The row bench has the same source, written for the sequencer's
schedule and checked against its EVAL edges.

Every change below was measured by the Newton iterations of one run, which
do not depend on the load of the machine, on the extracted cell of commit
c2596c3.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Change
     - Iterations
     - Result
   * - cell bench, tt instance 1: 5 ns maximum step, no pace source
     - 8,374
     - reference
   * - pace source and 5 ns maximum step
     - 9,460
     - not kept, +13%; it resolved instance 19 at the crossing
       sf_high_hot, held before, in 1.35 ns
   * - pace source and 20 ns maximum step (50 ns: 8,776)
     - 8,790
     - kept, +5%; 200 instances at tt read every bit as in the CI run of
       c2596c3, and in the crossing runs of commit 3169466 instance 19
       resolved in 1.19 ns
   * - the same at reltol 1e-3
     - 5,228
     - not kept: instance 111 at tt (B decided in 0.76 ns) read 1 instead
       of 0
   * - line edges as smooth tanh steps instead of PWL ramps
     - 15,398
     - not kept
   * - pace source, 20 ns, reltol 1e-4 and trtol 30 instead of 7
     - 6,488
     - not kept: -26%, but the truncation error allowed in the race grows
       fourfold. Instance 111 kept its B response, while its decision time
       moved from 0.75 to 0.84 ns (0.87 ns at reltol 1e-5), and the flip
       bench's common-mode fall times moved by 2.7 ps; the total would still
       miss the budget
   * - flip bench, instance 189 (the held one), nine conditions: 0.5 ns
       maximum step
     - 29,167
     - reference
   * - pace source and 20 ns maximum step
     - 12,663
     - kept, -57%; 200 instances gave the same flips, responses and
       resolutions as the 0.5 ns run (flips 0.045)
   * - row bench, tt instance 1: reltol 1e-4, 2 ns maximum step
     - 21,105
     - reference (347 s)
   * - pace source and 5 ns maximum step
     - 21,351
     - no gain: the clock edges, not the maximum step, set the steps of
       the quiet phases
   * - reltol 1e-3, 2 ns maximum step, pace source
     - 12,239 (no pace source: 12,085)
     - kept, -43%; all ten runs (two instances at each corner) captured the
       same 30 words, 16 columns and test mode as at 1e-4, energy 0.5% lower
   * - clock edges of 1 ns instead of 0.1 ns
     - 11,481
     - not kept, -5% for a change of stimulus

The row bench can take the looser tolerance because none of its figures
depends on which way a near-balanced cell falls: each column is judged
against its own cell's state. The cell and flip benches keep 1e-4, since
their figures are those directions. The agree bench reads A and B with the
pace source and a 20 ns maximum step: its 200 instances gave the same
responses and the same agreement, 0.975. Its block run keeps its 0.2 ns
step.

The CI run of commit 3169466 then took 14,526 s of CPU and 40 minutes 42
seconds, against about 17,500 s and 48 minutes before, and ended SIGNOFF PASS
on both configurations with the same ratios, flips, agreement and fault
results. The budget of 9,000 s is still not met: the cell bench alone took
6,007 s, and its tolerance stays.

11. The model took one offset for every challenge and probed too early
----------------------------------------------------------------------

The block run took its systematic offset at challenge B and added it to
every challenge, and it probed where its unbalanced reference first split Q
and QB by 25 mV. At tt the transistors' own offset is -1.1 mV of MF at A and
+2.1 mV at B, so the model's offset was 3 mV off at A. At ss_cold the
reference split before the PMOS conducted, and WF came out at 0.0095 where
the settled share of the PMOS is about 0.02. Agreement at ss_cold was 0.925.

A current into Q now balances the copy in two secant steps before anything
is probed. The known current alone then splits the balanced copy slowly, and
the probe is taken where it reaches 25 mV (1.85 ns after PRE at ss_cold,
0.45 ns at tt). The steps of the probe runs were cut tenfold so that every
reading stays linear there. Read over time on a balanced copy at ss_cold,
WF rises from 0.0003 at 0.4 ns to 0.017 at 2.8 ns and then stays, so the
probe sits on the settled share. The offset of a challenge is the MF that
its balancing current stands for. The model bench balances fifteen
challenges with one column a side and A, and fits a constant and a term for
each column and side to them and to B. The fit leaves 0.035 mV of MF over
the 17 challenges, so the offset is a sum over the enabled columns. Most of
it sits in the outer strips L7 (+2.4 mV at tt) and R7 (-2.5 mV), which stand
next to the dummy strips.

12. A PMOS shifted up could not clear the offset at ss_cold
-----------------------------------------------------------

The known-answer bench first moved one left inverter PMOS up by 0.5 V, which
the model puts at -10 mV of MF at ss_cold. The cell read 1 at B. A PMOS
shifted that far is off, and its share of the decision saturates near 1 mV,
below the cell's own +1.6 mV at B. Both PMOS cases now make the device
stronger (delvto -0.4 V, factuo 12), which the model puts at +8.2 mV and
+7.4 mV at ss_cold, three times the largest offset of the model bench, and
every case agrees at every corner.

13. The balanced block run costs more a sample
----------------------------------------------

The probe runs of a balanced copy end later in the race (0.47 ns after PRE
against 0.38 ns at tt), where the steps are shortest, and each took about
0.4 s against 0.2 s. With the two balance steps of A and of B, one agree
sample took about 17 s of CPU on this machine against 12.4 s before (3.4 s
of it the reads of the sampled cell). Fault 2 no longer reruns the 200
samples, which saves more than the block run added.

14. A ten-percent PMOS factor was decided by the cell's own offset
------------------------------------------------------------------

The sign bench first read a left inverter PMOS with factuo 1.10 at A and
expected 1, as the plan's known answers have it. On the extracted cell of
commit 7e1d55c it read 0 at tt, ss_cold, sf and fs and 1 at ff_hot only
(``signoff sim signoff/citar.toml sign --corner CORNER``, one run each). The
factor moves MF by WF times a tenth of the PMOS's Id/gm, 0.3 to 1.3 mV from
ss_cold to tt, while the cell's own offset at A is -1.0 to -1.2 mV of MF, so
that read tells the offset and not the sign. The row now takes the factor of
the known-answer bench, factuo 12, which clears the largest offset by three
where WF is smallest, and read 1 at all five corners in the CI run of
commit ac5273a. The factuo 1.10 case is still read and printed beside it,
without a row. In that run it read 0 at tt, ss_cold and fs and 1 at ff_hot,
and at sf it had not resolved at the end of its race (Q - QB = -1.1 mV),
which shows how close to balance that case holds the cell.

The row of a left PMOS 30 mV high that reads 0 is met at every corner, but
the offset at A points the same way, so it would read 0 with the PMOS sign
wrong as well. The PMOS sign is fixed by the two PMOS cases of the
known-answer bench, which make the device stronger and read against the
offset at A and at B.

15. The history rows missed one instance of a thousand
------------------------------------------------------

A run of the cell bench over 1,000 instances at tt on the extracted cell
(``signoff sim signoff/citar.toml cell --corner tt --samples 1000``, benches
of commit 3169466) read A 0.500 and B 0.505, so the 0.57 of the 200 instances
of CI is the sampling of that seed set. The same run missed history,
history_rows and history_test in one instance, 727: its B read from a clean
start gave 1 and every later B read gave 0. It is the most balanced instance
of the thousand for B, deciding 0.88 ns after PRE against 0.28 to 0.84 ns for
the rest, so the residual that moved it is far below the noise-equivalent
offset at tt (6.6 mV of MF by the model bench, an estimate from .noise), and
a real chip's noise decides such a cell afresh on each read.

The bit-equality rows cannot tell such a residual from a real history effect,
so they stay as they are and a figure in millivolts stands beside them. The
sign bench finds B's trip current with mismatch off on the cell bench's own
lines after a read of B, of A and of T0, and scales the shift of the trip
point to MF by the trip sensitivities of one left inverter NMOS and PMOS.
Project row history_shift holds the larger shift below a tenth of the
noise-equivalent offset of each corner.

16. CI still takes more CPU than its budget
-------------------------------------------

The budget of CI is 12,500 CPU s and 32 minutes on 8 cores, so that a
2-core machine lands in about 110 minutes. The CI run of commit 9556689 took
14,773 s and 42 minutes 39 seconds, and a run of the same clone on 2 cores
took 2 hours 8 minutes. This round changed the structure of the benches and
kept every sample, corner, read, row and fault:

- fault 2 runs on the known-answer bench (77 s with the clean bench) instead
  of the 200-sample agree bench (1,001 s);
- the offset bench finds its trip current by regula falsi on Q - QB with a
  check 20 nA either side, in place of 15 bisection steps, and moves each
  group of devices in one run. The offset runs of both configurations and
  their three faults fell from about 1,700 s to 724 s, with trips within
  4 nA (0.005 sigma) of the bisection and sigmas within 0.1%;
- the two configurations run side by side, and the row bench stands first
  in citar.toml. signoff does not run the benches in the order of the file,
  though: in the CI run below the row runs started 19 minutes in, after the
  cell, offset and flip runs, and signoff has no setting for the order.

The CI run of commit ac5273a took 13,856 s and 31 minutes 41 seconds (README,
section 5.1). The wall time is met and the CPU is 1,356 s over. The final
CI run, of commit 729c5b3 with the same benches, took 13,915 s and 31
minutes 52 seconds with every figure the same. The agree
bench grew from 5.0 s to 9.3 s a sample, since its block run now balances a
copy at A and at B before it probes (section 13), and the cell, flip and row
benches, unchanged, took 6 to 10% more than in the run of 3169466. A clean
clone of commit d178c88 (the same benches) run on 2 cores with ``taskset -c
6,7`` took 14,295 s and 2 hours 1 minute 17 seconds, 77 seconds past CI's
limit of 120 minutes, and ended SIGNOFF PASS with every row and fault figure
equal to those of the 8-core run.

The lever that is left is a solver setting for the cell and flip benches,
kept only where a whole CI run shows every response unchanged against the
run before it. Before such a run, the eight most balanced instances of each
corner in the CI run of ac5273a (those with the longest decision time of A
or B, 40 in all) were rerun with two settings, and their printed responses
and bit-equality figures compared with that run's, instance by instance.
On three instances of each corner the settings cut the Newton iterations of
a run as listed.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Setting (reltol 1e-4 kept)
     - Iterations
     - Instances of the 40 that changed
   * - charge tolerance 2e-14 C and trtol 10
     - -12 to -16%
     - 3: B of tt 111 and fs 130 read the other way, and ff_hot 2 missed
       history, history_rows and history_test
   * - charge tolerance 5e-14 C and trtol 10
     - -20 to -23%
     - 6: B of tt 111, ff_hot 2 and fs 130, A of ss_cold 151, and the
       history rows of tt 111, ss_cold 60 and fs 126

Neither setting is kept, and the whole CI run was not made, since the
screen already shows changed responses and, at ff_hot, a history row that
would fail. The decision of the most balanced instances follows the
integration error of the race at these tolerances, so the cell and flip
benches keep the kit's defaults with reltol 1e-4.

17. The row bench's sequencer never left reset
----------------------------------------------

With the reset synchroniser in the sequencer, the row bench at tt stopped
with "the sequencer never finished": no EVAL edge came in 1.8 us. The bench
held rst low from time zero and released it at 21 ns, before the first
rising clock edge at 25 ns, so that the first read kept its place in the
schedule. The co-simulated sequencer sees no event for a level that holds
from time zero, so its asynchronous reset never fired, and with no clock
edge inside the pulse nothing else cleared its flops. The old bench had
released reset at 110 ns, after two clock edges that cleared the flops
through the reset branch of each flop.

The reset pulse now starts with a falling edge at 1 ns and ends at 21 ns.
The synchroniser and the busy flag then delay the first request by one
cycle against the old schedule, so the paced windows of the bench moved by
50 ns. Both instances at tt read the same three words and test mode as in
the CI run of 729c5b3, with energy within 0.001%.

18. EVAL and READ latched onto their own pins
---------------------------------------------

The pin loads measured for the sequencer's flow showed EVAL and READ
carrying more than the one inverter input that the row decoder's netlist
gives each of them. The decoder named the outputs of its input buffer pairs
eval and read, and SPICE does not tell these from the ports EVAL and READ,
so each buffer pair closed a latch on its own input pin. Through the 500 ohm
pin resistors of the row bench the sequencer overpowered the latch on every
edge, which is why every read passed, with the crowbar current of the fight
in the energy figure. The buffered copies are now named eval_buf and
read_buf. The row bench at tt read the same three words and test mode in both
instances, and the energy per bit moved from 0.451331 to 0.451076 pJ
(instance 2).

19. The challenge driver was sized for a lighter line
-----------------------------------------------------

The challenge driver's output stages were sized for the plan's estimates,
300 fF on CB and 100 um of trunk on CG. On the lines of the floorplan, 128
tiles of 2.45 fF from the extraction of the drawn cell, 8 climbs and a
216 um Metal4 bus (about 500 fF and 128 switch gates on CB, and 190 fF with 8
row-gate inputs on CG), the schematic gave CB edges of 2.23 ns at tt and
3.52 ns at ss_cold, and CG edges of 2.16 and 3.65 ns, against 2 ns. The CB
stage is now 4.8/2.4 um and the CG stage 1.8/0.9 um, and the drawn driver
gives 1.33 and 1.26 ns at ss_cold. The NAND stages before them are
unchanged, so the load on CH and CEN stays as it was.

20. The decoder row's word-line fingers did not match
-----------------------------------------------------

The first drawing of the decoder row split the WL inverter into fingers of
0.425 um. The kit's device generator snapped them to 0.43 um, so LVS found
3.44/1.72 um against the netlist's 3.4/1.7 um. The inverter is now drawn as
10 and 5 fingers of 0.34 um, which match exactly.

21. A held-low true line was kicked by its complement neighbours
----------------------------------------------------------------

The row gate's bench first loaded each true line with grounded tile
capacitance, and read 0.1% of VDD on the lines that it holds low. In the
stack, C[i] runs beside CB[i] (1.55 fF a tile) and CB[i+1] (0.52 fF a tile),
so 33 of its 45 fF couple to complement lines, and at each CEN rise the CB
line of every disabled bit rises. With the coupling in the bench and the CB
lines driven by challenge drivers, a held-low line of an unselected row rose
to 10.9% of VDD at ff_hot, against 10%. The row gate's output NMOS is now
0.8 um, drawn as two fingers of 0.4 um in the 1.2 um column, and the same
lines rise 5.6%. A slower CB stage of 3.2/1.6 um would also have met the row,
but left only 0.17 ns of the 2 ns CB edge, so the driver keeps 4.8/2.4 um.

22. The row bench's wire estimates followed a horizontal row
------------------------------------------------------------

The row bench's wire loads were estimated when each address row was to run
horizontally, 320 um of true line, 100 um of CG trunk and 1.3 mm of CB line
of 200 fF. In the stack floorplan the true lines are the tiles' own Metal3,
which the extracted cells hold, while the CB line of the seven other stacks
carries 460 fF and the CG bus 190 fF. The row bench therefore understated the
energy of a read, most of all for challenges with few ones, since every read
pulses the complement line of each disabled bit. The estimates now follow the
floorplan and the extraction of the drawn cell, and a project row holds the
0x0101 read, with 14 complement lines, to 1 pJ per bit at tt. The bit line
was also light: 8 fF against 7 tiles and 216 um of Metal4, 17.5 fF. With
17.5 fF and the drawn read buffer, the low node of the cell bench rose 8.5 mV
more at fs in the first 8 instances (99.8 to 106.5 mV, against 91.4 to
98.0 mV in the CI run of eadcfad).

23. The first keeper NMOS could not be overridden
-------------------------------------------------

At ss_cold on the schematic, a keeper feedback NMOS of 1.00/2.00 um held a 0
on RESP against the output PMOS stack (two devices of 1.0/0.13 um in series),
so RESP never rose in a read of 1, and 1.00/3.00 um took 1.42 ns to give way.
The feedback NMOS is now 0.50/3.00 um, half the width of the feedback PMOS,
since the PMOS stack is the weaker side of the output stage. It gives way in
0.50 ns on the schematic and 0.548 ns drawn (keeper_override, ss_cold).

24. The first drawings of the leaves broke the kit's rules
----------------------------------------------------------

The first build of the read buffer had 65 Magic DRC errors, and each other
leaf had a few. They were Metal1, Metal2 and Metal3 minimum area at pads that
carry only a via, notches between via pads and short bars (M1.b, M2.b),
spacing from gate-contact rows and tracks to contact pads and to the wide
rails, a PMOS too near its well tap, an n-tap too near the edge of its well
(NW.e), and small holes in the pSD that each PMOS cell writes, between the
row gate's strips (pSD.l in the kit's KLayout deck). The pads were grown away
from the devices, the tracks moved, the taps moved inward, and one pSD band
now covers the row gate's PMOS row. Two 0.3 um fingers for the row gate's
0.6 um output NMOS left 0.16 um of Metal1 to the middle VSS tap against
0.18 um, so the NMOS is drawn as two fingers of 0.4 um, which set it to
0.8 um (section 21). Every leaf now has no Magic DRC error and no violation in
the kit's deck.

25. The read buffer's bench rounded its delays
----------------------------------------------

The read buffer's bench first took each delay as the difference of two
absolute crossing times near 20 us. ngspice stores a measure to 7 digits, so
the delays came out in steps of 10 ps. The bench now measures each delay with
one trig and targ measure from its own edge. A maximum step of 0.5 ns over the
whole 20 us run gave resp_delay 0.787 ns at tt, against 0.817 ns with 0.1 ns
steps through the read, so the holds keep a 10 ns step and a pace source puts
breakpoints every 0.1 ns through the last read.

26. The read buffers made a read after test mode cost more than 1 pJ a bit
---------------------------------------------------------------------------

A 0x0180 read right after a test request took 1.043 and 1.038 pJ per
response bit at tt, and a 0x0101 read 1.057 and 1.039 pJ (row bench, both
instances, ``signoff sim`` outside CI on the tree of commit 7bcdd54). The same
0x0101 read right after the B read had passed at 0.981 pJ, so the project's
row had missed the history that costs the most. OE rises while the bit line
is still pre-charged, so every read drives RESP to 1 first and a read of 0
pulls it back. Each change of RESP swings keep_b, and the keeper's feedback
devices of 1.00/3.00 um and 0.50/3.00 um put 4.5 um2 of gate on it. Test
mode leaves RESP at 0, so every bit of the next read pays a change or a
pulse.

A transient of one extracted read buffer on its column, 20 fF on RESP and
reads 250 ns apart, at tt and outside CI, gave the supply energy of each read
below (bit-line pre-charge included).

.. list-table::
   :header-rows: 1

   * - Read
     - RESP before
     - Keeper 1.00/3.00 and 0.50/3.00 um (fJ)
     - Keeper 0.15/1.00 um (fJ)
   * - 0
     - 0
     - 212
     - 115
   * - 1
     - 0
     - 155
     - 98
   * - 0
     - 1
     - 112
     - 72
   * - 1
     - 1
     - 55
     - 55

Both feedback devices are now 0.15/1.00 um, 0.3 um2 of gate in all. The
output stage overrides them faster (keeper_override 0.450 ns at ss_cold
against 0.548 ns), and they still hold RESP (keeper_hold 1.08% at ff_hot,
from a kick as OE falls). In the row bench at tt (outside CI) the 0x0180
read after a test request took 0.976 and 0.974 pJ, the 0x0101 read 0.980 and
0.975 pJ, and the B read 0.804 and 0.806 pJ, with every captured word
unchanged, and the CI run of commit f9dc145 gave the same figures. A previous RESP of 0 costs more for either value read, so the
read right after test mode is the worst history. After power-up every RESP
also sits at 0 (2 uV at most before the first READ, outside CI), and that
first read took 0.827 pJ for A.

A pull-up that waits for BLB to fall, so that RESP changes only with the bit,
was also simulated on the schematic with the narrow keeper. It lowered the
worst read of one buffer from 96 to 89 fJ, but would delay every read of 1
until BLB falls. It was not kept. With 0.15 um wide devices, a keeper at the
minimum length no longer holds RESP against the output stage (all three rows
met at every corner on the schematic), so the fault keeper_strong now draws
the feedback devices with width and length swapped, 1.00/0.15 um.
