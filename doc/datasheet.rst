.. ==============================================================================
.. datasheet.rst   CITAR macro datasheet
.. ==============================================================================

CITAR reconfigurable SRAM PUF macro
===================================

1. Description
--------------

CITAR is a challenge-response physical unclonable function for the
authentication chip of a disposable ECG or glucose patch, drawn on IHP
SG13G2. The macro holds 8 rows of 16 cells. A 16-bit challenge reconfigures
every cell of the addressed row, and the row returns 16 response bits that
come from device mismatch. The patch can answer its reader without a stored
key, and a test mode lets a production tester prove every cell before any
response is trusted.

Each cell is a pair of cross-coupled arrays of eight challenge-gated
inverters, with PMOS pre-charge of its nodes Q and QB and a footer gated by
PRE. The timing is split. The cell is pre-charged, then configured while the
footer cuts it off from VSS, then evaluated when PRE rises, and read one cycle
later when its word line rises. Because the challenge has settled before the
footer conducts, only mismatch decides the race. A challenge is balanced when
CH[7:0] and CH[15:8] hold the same number of ones.

The macro and the sequencer that runs it are shown below.

::

   CH[15:0], CEN -> chal_driver x16 -> CB[15:0] (whole array) -----------------+
                                    -> CG[15:0] -> row_gate x8 -> C[r][15:0] --+
   ROW[2:0], EVAL, READ -> row_decoder -> RSEL[7:0] ---^                       v
                                       -> PRE_IN[7:0] -> pre_tree x8 -> PRE[r][15:0]
                                       -> WL[7:0] -------------------> puf_cell 8 x 16
                                       -> BLPRE_B (column pre-charge)       |
                                                                  BL[15:0], BLB[15:0]
   OE ------------------------------------------------> read_buffer x16 <---+
                                                             |
                                                        RESP[15:0] -> citar_seq

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - puf_cell
     - 16 inverter columns of five stacked minimum devices, 2 pre-charge
       PMOS, 2 access NMOS and 4 dummy columns, 104 devices, drawn in Magic
   * - chal_driver
     - CG = CH and CEN to the row gates, CB = not CH and CEN across the
       array, drawn in Magic
   * - row_gate
     - C = CG and RSEL for the 16 cells of a row, so the true lines of
       unselected rows stay low, drawn in Magic
   * - pre_tree
     - H-tree of buffers from one root to 16 PRE leaves, equal wire to each
   * - row_decoder
     - address and control buffers, the read timing of WL and the column
       pre-charge, and 8 decoder rows (row select, RSEL, PRE_IN and the WL
       driver), each decoder row drawn in Magic
   * - read_buffer
     - bit-line pre-charge, Schmitt input with its dummy, tristate buffer
       from BL to RESP and a keeper on RESP, drawn in Magic
   * - citar_seq
     - synthesisable four-phase sequencer with response capture and test mode

2. Ports and timing
-------------------

The digital inputs are full-swing CMOS at VDD.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - CH[15:0]
     - in
     - challenge. CH[7:0] enable the left inverters L0 to L7, CH[15:8] the
       right inverters R0 to R7. Changes only while CEN is low. A read must
       be balanced, with as many ones in CH[15:8] as in CH[7:0] and at least
       one, since an unbalanced one follows from its popcount. The
       sequencer refuses any other read, and only test mode applies T1 and
       T0
   * - CEN
     - in
     - challenge enable, low in PRECHARGE
   * - ROW[2:0]
     - in
     - row address. Changes only while CEN is low
   * - EVAL
     - in
     - high in EVALUATE and READ, raises PRE of the addressed row
   * - READ
     - in
     - high in READ, raises WL of the addressed row and releases the column
       pre-charge
   * - OE
     - in
     - enables the read buffers onto RESP
   * - RESP[15:0]
     - out, tristate, held
     - response of the addressed row. Bit j is 1 when Q of column j is high.
       A weak keeper in each read buffer holds the last value while OE is
       low

One read takes four cycles of the 20 MHz clock, one phase a cycle. The
sequencer changes CEN, EVAL, READ and OE on the rising clock edge, and CH and
ROW on the falling edge in the middle of PRECHARGE, when CEN has already
fallen, so no true line pulses when the challenge or the row changes. RESP is
captured on the edge that ends READ. One read is drawn below.

::

                 PRECHARGE   CONFIGURE   EVALUATE    READ        PRECHARGE
                 0 ns        50 ns       100 ns      150 ns      200 ns
   CLK           /-----\_____/-----\_____/-----\_____/-----\_____/-----\_____
   CEN           ____________/-----------------------------------\___________
   CH, ROW       ======X=========================================================
   EVAL          ________________________/-----------------------\___________
   READ          ____________________________________/-----------\___________
   OE            ____________________________________/-----------\___________
   RESP          ==== held ============================<== valid ==>== held ===
   PRE (row)     ________________________/-----------------------\___________
   WL (row)      ____________________________________/-----------\___________

One read of B on the extracted cell at tt, mismatch instance 1, is plotted
below from the waveform bench (``make plots``). PRE rises 100 ns after the
PRECHARGE edge, Q and QB split within about a nanosecond, and the low bit line
falls once WL rises.

.. image:: read_waveform.png
   :width: 600

Test mode reads T1 = 0xFF01 and then T0 = 0x01FF on the addressed row. T1
enables eight right inverters against one left, so every column must read 1,
and T0 the mirror, so every column must read 0.

The sequencer citar_seq sits beside the macro in the same power domain and is
the only block that drives its inputs. Its ports are listed in the following
table. A request is a one-cycle pulse of start_read or start_test, taken on a
rising edge while busy is low.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 20 MHz, one phase a cycle
   * - rst_n
     - in
     - reset, asserted at once. Its release passes a two-flop synchroniser,
       so it needs no timing against clk
   * - start_read, start_test
     - in
     - one-cycle requests. A test request wins when both are raised, and
       the read request is then dropped
   * - request_challenge[15:0]
     - in
     - challenge of a read, sampled with start_read. It must be balanced,
       with as many ones in [15:8] as in [7:0] and at least one. Any other
       read is refused
   * - request_row[2:0]
     - in
     - row, sampled with either request
   * - votes[1:0]
     - in
     - sampled with start_read. 0 or 1 gives one read, 2 gives three and 3
       gives five of the same challenge and row, and response is their
       bitwise majority. Test mode ignores it
   * - busy
     - out
     - high in reset and until the release has passed the synchroniser, and
       from the edge that takes a request to the edge that ends its last
       READ
   * - response[15:0]
     - out
     - the response of the last request, or the majority of its reads.
       After a test request it holds the word read with T0
   * - response_valid
     - out
     - high for one cycle once per taken request, after the edge that ends
       its last READ
   * - refused
     - out
     - high for one cycle, in place of response_valid, after the edge that
       samples an unbalanced read. No macro pin moves and busy stays low
   * - test_fail[15:0], test_pass, test_done
     - out
     - test result of the addressed row: the columns that read 0 with T1 or
       1 with T0, pass when there is none, and done from the strobe after
       T0 until the next request is taken

busy falls on the same edge that raises response_valid, so a host can raise
its next request in the strobe cycle, and a single read repeats every five
cycles. After reset, busy falls on the third rising edge after rst_n rises.
The macro controls CEN, EVAL, READ and OE and the challenge and row lines
come straight from flops, which the sequencer bench checks in the synthesised
netlist.

3. Modes
--------

The sequencer runs the macro in the modes listed below. A request names its
mode, and each read inside it has the four phases of section 2. The time runs
from the edge that takes the request to the edge that raises the strobe. The
energy of a majority request is the number of reads times the single read's
energy, the row bench's B read at tt, since no majority request was
simulated on transistors. That single read is the row ``energy``, which
signoff labels met on the schematic, on the floorplan's wire loads. The
intra-HD figures are model figures with the noise estimate, from the CI run
of commit f9dc145 and the same in those of 5041958, 8213bf8, ca7acbf and eadcfad. The single read's is the stretch row ``intra_hd_model``,
labelled missed (stretch); the majority figures are printed by the model
bench and judged by no row.

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 12 14 28

   * - Mode
     - Request
     - Reads
     - Time
     - Energy per bit, tt
     - Model intra-HD, tt and ff_hot
   * - Single read
     - start_read, votes 0 or 1
     - 1
     - 200 ns
     - 0.806 pJ
     - 0.054 and 0.088 against one noisy enrolment read
   * - Three-read majority
     - start_read, votes 2
     - 3
     - 600 ns
     - 2.42 pJ
     - not computed
   * - Five-read majority
     - start_read, votes 3
     - 5
     - 1,000 ns
     - 4.03 pJ
     - 0.030 and 0.047 against a five-read enrolment, 0.043 and 0.070
       against one noisy enrolment read
   * - Test mode
     - start_test
     - 2 (T1, T0)
     - 400 ns
     - not measured
     - 
   * - Refused read
     - start_read with an unbalanced challenge
     - 0
     - refused after one edge
     - none in the macro
     - 

Single and majority reads
~~~~~~~~~~~~~~~~~~~~~~~~~

A majority request repeats the read of the same challenge and row back to
back, with CEN low and the cell pre-charged in every PRECHARGE, and returns
the bitwise majority on response with one strobe. The reads differ only by
the evaluation noise, so the majority trades time and energy for stability.
At tt a five-read majority against a five-read enrolment brings the model's
intra-HD to 0.030, about the stretch figure of 3%, and at ff_hot to 0.047.
The stretch row itself is judged on single reads (section 10).

Test mode
~~~~~~~~~

A test request reads T1 = 0xFF01 and then T0 = 0x01FF on the requested row
and ignores votes. It raises one strobe, after T0, with test_done set,
test_fail holding the columns that read 0 with T1 or 1 with T0, and response
holding the T0 word. test_done stays high until the next request is
taken, so a strobe with test_done set always belongs to a test. The two
reads are unbalanced by design, since each column must be forced, so test
mode is the only way in which an unbalanced challenge reaches the array.

Refused reads
~~~~~~~~~~~~~

Only 12,869 of the 65,536 challenges enable as many inverters on each side,
at least one. On the model an unbalanced challenge read 0.029 of ones with
one more on the left and 0.977 with one more on the right (design review,
section 9), so its response follows from the popcount of its halves and
carries no secret. The sequencer
refuses such a read: refused is high for one cycle after the edge that
samples the request, busy stays low, and no macro pin moves. A reader must
therefore draw its challenges from the balanced set.

Authentication and masking
~~~~~~~~~~~~~~~~~~~~~~~~~~

The reliability figures below are model figures with the noise estimate,
taken by the model bench (benches/model.py, with citar/reliability.py) over
1,000 model cells and 64 balanced challenges at each corner, in the CI run
of commit f9dc145 and the same in those of 5041958, 8213bf8, ca7acbf and eadcfad. No row of
signoff judges them, so they carry no label of its own. Each cell and
challenge is read 26 times: once without noise, 15 times as the enrolment,
and 10 more times as the checked reads.
The single-read intra-HD compares the checked reads with the first
enrolment read, and the majority figures compare the majorities of checked
reads 1 to 5 and 6 to 10 with the majority of the first five enrolment
reads, or with the first enrolment read alone.

A verifier can also mask. It enrols each challenge with 15 reads and keeps
only the bits that read the same in all 15, and the table gives the share of
bits kept and the share of later single reads that differ from the enrolled
value on those bits. The mask and the enrolled answers are helper data and
stay with the verifier. The macro holds no key extractor.

For an authentication that reads one challenge on all 8 rows (128 bits),
compares them with the stored answer and accepts at most 32 differing bits
(25%), the false accept rate is P(X <= 32) for X binomial over 128 bits with
the model's inter-HD between cells, and the false reject rate is P(X > 32)
with its intra-HD. Both assume independent bits and are summed exactly term
by term, since 1,000 model cells make only 7 chips of 128 bits and no such
rate could be counted.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Model figure, noise estimate
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - noise-equivalent offset (mV of MF)
     - 6.6
     - 1.3
     - 10.1
     - 6.5
     - 6.7
   * - intra-HD, single read against one noisy enrolment read
     - 0.054
     - 0.010
     - 0.088
     - 0.055
     - 0.054
   * - intra-HD, five-read majority against a five-read enrolment
     - 0.030
     - 0.006
     - 0.047
     - 0.030
     - 0.029
   * - intra-HD, five-read majority against one noisy enrolment read
     - 0.043
     - 0.008
     - 0.070
     - 0.044
     - 0.043
   * - bits kept by a 15-read mask
     - 0.835
     - 0.968
     - 0.730
     - 0.833
     - 0.835
   * - error rate of single reads on the kept bits
     - 0.0034
     - 0.0006
     - 0.0061
     - 0.0033
     - 0.0033
   * - inter-HD between model cells
     - 0.499
     - 0.500
     - 0.499
     - 0.499
     - 0.499
   * - false accept, 128 bits, at most 32 differing
     - 7.1e-9
     - 6.8e-9
     - 7.2e-9
     - 7.0e-9
     - 7.0e-9
   * - false reject, single read
     - 3.7e-14
     - 6.5e-36
     - 1.3e-8
     - 5.2e-14
     - 3.3e-14
   * - false reject, five-read majority against a five-read enrolment
     - 9.4e-22
     - 1.3e-44
     - 1.0e-15
     - 9.4e-22
     - 7.3e-22

The model cells read 0.49 to 0.50 of ones, while the transistors read up to
0.575 of ones at A (ss_cold, section 5). Two chips with that ratio differ in
2 x 0.575 x 0.425 = 0.489 of their bits, which gives a false accept rate of
2.7e-8 by the same tail. An enrolment at one corner and a read at another adds the
systematic shift between corners, which the flip bench measures on
transistors (section 5) and these figures leave out.

4. Operating conditions and corners
-----------------------------------

The macro is specified over the following conditions.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Clock, one phase a cycle
     -
     - 20
     -
     - MHz
   * - Response time, four phases
     -
     - 200
     -
     - ns

Every figure is judged at the five corners below, with the kit's corner
models and, where a row samples instances, fixed-seed mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.08
     - -20
     - wcs
   * - ff_hot
     - ff
     - 1.32
     - 85
     - bcs
   * - sf
     - sf
     - 1.20
     - 27
     - typical
   * - fs
     - fs
     - 1.20
     - 27
     - typical

The shortest bench of each block was also run at ten crossings of the ranges
that these corners leave out, outside CI, and every block worked at every
crossing, on the lighter cell too, except one cell-bench run at sf_high_hot
that the bench's 5 ns step held balanced. Since the benches keep their
steps short through each race (Design failures, section 10), a rerun on the
tree of commit 3169466 finished every run, that instance resolving in 1.19 ns. The runs are kept in the document Crossings of the supply and
temperature ranges.

5. Electrical characteristics
-----------------------------

Every figure below comes from the CI run of commit f9dc145 on 2026-12-25
(``.ci/run`` on a clean clone with an empty HOME, signoff 1.6c, ngspice 45,
the IHP SG13G2 kit), which ended SIGNOFF PASS on all six configurations.
Every row's figure equals that of the CI run of commit 5041958 except the
energy rows, the read buffer's rows and the history shift (0.0034 against
0.0035 at sf, since its deck holds the read buffer's netlist), which follow
the read buffer's narrower keeper (Design failures, section 26). The folders
of that run were not kept, so the two were compared by their printed
figures and not sample by sample. The source column says whether a figure comes from an extracted layout
(the drawn puf_cell and the four drawn periphery leaves, extracted with every
coupling capacitance), from the real-number model, or from the logic. The
cell bench holds the extracted cell and read buffer, so its figures are
labelled met. The row bench also holds the PRE tree, the row decoder's
buffers and read timing, the load of the other rows and the wiring of
citar_row as SPICE netlists, so signoff labels its figures met on the
schematic, and the source column names both parts. The last column gives signoff's own label for each figure
(met, met on the schematic, or missed) and then its source. A sampled figure
is the mean or the worst over fixed-seed mismatch instances, as the
condition says. The limits are the specification's unless the row is marked
as the project's own.

.. list-table::
   :header-rows: 1
   :widths: 28 24 10 14 12 12

   * - Parameter
     - Condition
     - Limit
     - Figure (worst)
     - Corner
     - signoff's label; source
   * - '1' ratio, challenge A
     - 200 instances a corner
     - 0.40 to 0.60
     - 0.575
     - ss_cold, sf
     - met; extracted cell and read buffer
   * - '1' ratio, challenge B
     - 200 instances a corner
     - 0.40 to 0.60
     - 0.540
     - ss_cold
     - met; extracted cell and read buffer
   * - '1' ratio, stretch band
     - A and B, 200 instances
     - 0.45 to 0.55
     - A 0.575 (missed), B 0.540
     - 
     - A missed, B met (stretch); extracted cell and read buffer
   * - Test challenge T1 reads 1, T0 reads 0
     - 200 instances a corner
     - every instance
     - 1000 of 1000
     - all
     - met; extracted cell and read buffer
   * - Systematic offset over mismatch offset sigma
     - mismatch off, worse of A and B
     - at most 0.2
     - 0.035
     - ff_hot
     - met; extracted
   * - Responses that flip over supply and temperature
     - 1.2 V and 27 C against 1.08 to 1.32 V and -20 to 85 C, 200 instances,
       noiseless transient. The evaluation noise of section 8 adds to this on
       a chip
     - at most 0.10
     - 0.045
     - tt
     - met; extracted
   * - Columns that return their resolved state, whole row at 20 MHz
     - sequencer acting, 2 instances
     - 16
     - 16 in all 10 runs
     - all
     - met on the schematic; extracted cell and four leaves, rest of the periphery schematic
   * - Test mode reads its pattern, whole row
     - 2 instances
     - pass
     - pass in all 10 runs
     - all
     - met on the schematic; extracted cell and four leaves, rest of the periphery schematic
   * - Energy per response bit, array and drivers
     - B read after A, from its PRECHARGE edge to the next request's, drawn
       from the macro's VDD alone. The charge that the sequencer's outputs
       put into the macro's input pins is the sequencer's, and is not
       included
     - at most 1.0 pJ
     - 0.806 pJ
     - tt
     - met on the schematic; extracted cell and four leaves, rest of the periphery schematic
   * - Energy per response bit, worst read, the project's
     - 0x0180 and 0x0101 reads, each right after a test request, from the
       macro's VDD alone
     - at most 1.0 pJ
     - 0.980 pJ (0x0101)
     - tt
     - met on the schematic; extracted cell and four leaves, rest of the periphery schematic
   * - Mean HD between responses to 64 balanced challenges
     - 1,000 model cells, pairs at least 8 bits apart
     - 0.40 to 0.60
     - 0.511 to 0.515
     - all
     - met; model
   * - Model against transistors
     - responses to A and B, 200 instances
     - at least 0.90
     - 0.978
     - tt
     - met; model and extracted
   * - Model intra-HD, stretch
     - 10 noisy reads against a noisy enrolment read
     - below 0.03
     - 0.088 (missed)
     - ff_hot
     - missed (stretch); model, noise estimated
   * - Sequencer testbench around the model
     - failed checks of 3,700, with the 23 macro control bits of the
       synthesised netlist
     - 0
     - 0
     - 
     - met; logic
   * - Outputs unknown after reset
     - Icarus, 8 cycles after release
     - 0
     - 0
     - 
     - met; logic
   * - Setup and hold slack of the routed sequencer
     - slow and fast Liberty, 5% derate, macro pins loaded as citar_row
       loads them
     - at least 0
     - 13.66 ns, 0.021 ns
     - slow
     - met; logic
   * - Routing violations of the sequencer
     - after detailed routing
     - 0
     - 0
     - 
     - met; logic

The project's own rows hold the following, on the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 14 14

   * - Parameter
     - Limit
     - Figure (worst)
     - Corner
     - signoff's label; source
   * - B read after A, after reads of other rows, after test mode, equals B
       from a clean start
     - every instance
     - 1000 of 1000 each
     - all
     - met; extracted cell and read buffer
   * - Bit-line value equals Q before WL, every read
     - every instance
     - 1000 of 1000
     - all
     - met; extracted cell and read buffer
   * - Rise of the low node when WL opens
     - at most 150 mV
     - 129.6 mV
     - ff_hot
     - met; extracted cell and read buffer
   * - PRE at 50% to Q and QB split by 0.8 VDD, worst of nine reads
     - at most 20 ns
     - 10.4 ns
     - ss_cold
     - met; extracted cell and read buffer
   * - VG over VDD in EVALUATE, every branch on
     - at most 0.10
     - 0.011
     - ss_cold
     - met; extracted
   * - Left inverter NMOS, PMOS 30 mV high, challenge A, reads 1, 0
     - 1, 0
     - 1, 0
     - all
     - met; extracted
   * - Left inverter NMOS with factuo 1.10, PMOS with factuo 12, NMOS
       10 nm wider, challenge A, reads 0, 1, 1
     - 0, 1, 1
     - 0, 1, 1
     - all
     - met; extracted
   * - Shift of B's trip point after A and after T0 against after B, over
       the noise-equivalent offset (estimate), mismatch off
     - at most 0.1
     - 0.0034 (0.016 mV of MF)
     - sf
     - met; extracted
   * - Known-answer cases at A and B where the model and the transistors
       differ, mismatch off
     - 0
     - 0 of 10
     - all
     - met; model and extracted
   * - Flip bench resolved, mismatch kept over its nine conditions
     - every instance
     - 200 of 200
     - tt
     - met; extracted
   * - Temperature reaches the devices (common-mode fall, -20 against 85 C)
     - at least 1 ps
     - 4 ps
     - tt
     - met; extracted
   * - Model HD at challenge distance 2, 4, 6 against arccos(1 - d/8)/pi
     - within 0.03
     - 0.236, 0.343, 0.433
     - ss_cold
     - met; model
   * - HD of A and B, model less transistors
     - within 0.08
     - +0.005
     - tt
     - met; model and extracted
   * - PRE-to-Q less PRE-to-QB, VG-to-Q less VG-to-QB, Q less QB
     - 10 aF, 15 aF, 40 aF
     - -0.8 aF, 3.0 aF, -4.3 aF
     - 
     - met; extracted
   * - SymbiYosys tasks of the sequencer not proved (CH and ROW stable
       while CEN is high, READ and OE inside EVAL inside CEN, EVAL pulses
       and one strobe as votes asks, none for a refused read, T1 before T0,
       a cover of whole requests)
     - 0 of 5
     - 0 of 5
     - 
     - met; logic
   * - Slew, capacitance and fanout violations of the routed sequencer
     - 0
     - 0
     - slow, fast
     - met; logic

The offset bench finds the differential current into Q and QB at which the
decision flips, with mismatch off, by a regula falsi search on Q - QB at the
time the common mode falls to VDD/2, checked by a run 20 nA either side. It
weights the sensitivity of every device that it finds by its nets by the
kit's mismatch. Its trip currents and sigmas are listed below. They lie
within 4 nA (0.005 sigma) of the 15-step bisection of the CI run of commit
3169466, and the sigmas within 0.1%.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - trip current A, B (nA)
     - 15.9, -28.2
     - 8.1, -12.1
     - 23.9, -47.3
     - 14.2, -25.1
     - 17.2, -30.0
   * - mismatch offset sigma (nA)
     - 1,149
     - 819
     - 1,369
     - 1,105
     - 1,180
   * - offset over sigma, worse of A and B
     - 0.025
     - 0.015
     - 0.035
     - 0.023
     - 0.025

The '1' ratio of each corner is plotted below against the band in which 95%
of unbiased sets of 200 instances would fall (0.43 to 0.57). The same 200
instances are used at every corner, so the ratios move together. A sits
above one half at every corner by about two sampling sigmas, while the offset
bench places the systematic part near 0.01 of the mismatch sigma, and the
model's '1' ratio over 1,000 cells is 0.51 to 0.52.

.. image:: ratio_by_corner.png
   :width: 600

The ratios of each corner are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - challenge A
     - 0.570
     - 0.575
     - 0.565
     - 0.575
     - 0.570
   * - challenge B
     - 0.530
     - 0.540
     - 0.525
     - 0.535
     - 0.530

Outside CI, the cell bench over 1,000 instances at tt (``signoff sim
signoff/citar.toml cell --corner tt --samples 1000``, benches of commit
3169466) read A 0.500 and B 0.505, so the 0.57 of A over the 200 instances
of CI is the sampling of that seed set. In that run one instance, 727, read
B as 1 from a clean start and as 0 after every other read, and so missed the
three history rows. It is the most balanced of the thousand for B (decided
0.88 ns after PRE, against 0.28 to 0.84 ns for the rest), and the residual
that moved it is far below the noise-equivalent offset, so a chip's own
noise decides such a cell afresh on every read (Design failures, section
15). The history shift in millivolts stands beside the bit-equality rows for
that reason. With mismatch off, the sign bench finds B's trip current on the
cell bench's lines after a read of B, of A and of T0, and scales the shift
to MF by the trip sensitivities of one left inverter NMOS and PMOS. The
shifts of the CI run are listed below, against the noise-equivalent offset
of the same B read (an estimate from .noise over its own race, which is
shorter than the model bench's probe, hence a smaller figure than that of
section 8).

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - shift after A, after T0 (uV of MF)
     - -0.1, -2.6
     - 0.5, -0.8
     - -0.4, -0.3
     - 16.4, 15.9
     - -0.4, -3.5
   * - noise-equivalent offset of the B read (mV of MF)
     - 5.96
     - 1.21
     - 10.18
     - 4.81
     - 6.63
   * - larger shift over the noise-equivalent offset (limit 0.1)
     - 0.0004
     - 0.0006
     - 0.00004
     - 0.0034
     - 0.0005

6. Test mode, energy and area
-----------------------------

Test mode reads T1 and then T0 on the addressed row. In every one of the
1,000 cell-bench instances T1 read 1 and T0 read 0, and a read of B after
test mode equalled B from a clean start, so the eight-against-one reads leave
no charge behind. The whole row read sixteen 1s and then sixteen 0s in both
test requests of all ten row-bench runs. Test mode cannot show a stuck true
line of one row's row gate, which would need per-row test challenges of two
against one (section 10).

Energy is integrated over a whole read, from its PRECHARGE edge to the next
request's, for the array, its drivers, the decoder, the PRE tree and the read
buffers of one row, with the drawn leaves extracted and the wire loads of
the floorplan. It is drawn from the macro's VDD alone. The charge that the
sequencer's outputs put into the macro's input pins is the sequencer's, and
is not included. A read's energy depends on the challenge and on the
response bits held on RESP before the read. Every read pulses the complement
line of each disabled bit and the true line of each enabled one, so a
balanced challenge with one bit a side, which raises 14 complement lines,
costs the most. OE rises while the bit lines are still pre-charged, so each
read buffer drives RESP to 1 at the start of every read. One extracted read
buffer on its column, with 20 fF on RESP, takes 55 fJ a read at tt, 43 fJ
more when RESP held 0 before the read and 17 fJ more when it reads 0 (a
transient outside CI, Design failures, section 26). Test mode leaves every
RESP at 0, as does power-up in the row bench, so the read right after either
is the worst for its challenge.

The worst read measured is 0x0101 right after a test request, 0.980 pJ per
response bit at tt (project row ``energy_0101_after_test``). Its word in
instance 1 held eight 0s, and at 17 fJ for each 0 a word of sixteen would
add about 0.009 pJ per bit, an estimate that no bench reads. The
specification sets energy at tt, where the B read after A is the row
``energy`` and the reads of 0x0180 and 0x0101 right after a test request are
the project's rows. The other corners are listed for information (pJ per
response bit, instances 1 and 2, CI run of commit f9dc145). At ff_hot both
reads after a test request pass 1 pJ, and at sf and fs the 0x0101 read after
a test request takes 0.980 and 0.981 pJ.

.. list-table::
   :header-rows: 1

   * - Read
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - B read after A
     - 0.804, 0.806
     - 0.684, 0.685
     - 0.984, 0.986
     - 0.805, 0.806
     - 0.803, 0.806
   * - 0x0180 read after a test request
     - 0.976, 0.974
     - 0.839, 0.838
     - 1.170, 1.168
     - 0.977, 0.976
     - 0.977, 0.975
   * - 0x0101 read after a test request
     - 0.980, 0.975
     - 0.841, 0.836
     - 1.179, 1.166
     - 0.980, 0.974
     - 0.981, 0.975

A complement line carries about 500 fF (128 tiles of 2.45 fF, 8 climbs and a
216 um bus), so each pulse costs about 0.7 pJ from the supply, and the 14
lines of the 0x0101 read take about 0.6 pJ per response bit. Gating CB per
row, so that the seven unselected stacks keep their complement lines low,
would remove 7/8 of that load. It is not built (section 10).

The drawn cell measures 27.0 by 7.2 um, 194.4 um2, with 104 devices including
four dummy columns. The array of 8 by 16 cells is therefore about 0.025 mm2
before the drivers.

7. Layout
---------

The cell is drawn by one Magic script. The strips run from two dummies over
L7 to L0, a centre strip with the pre-charge and access devices and the PRE
entry, R0 to R7 and two more dummies, each Ri the mirror image of Li. Q and
QB leave each column on the OUT track and swap tracks at the centre line, so
each node has the same length, vias and neighbours on both halves. The inverter
gates take no Metal1 wire along the strip. The PMOS gates sit on the upper IN
track and the NMOS gates on the lower one, tied on Metal3 past the last strip
at each end, which keeps Q-to-QB coupling at 0.88 fF and each node at 10.2 fF
in the extraction. PRE comes down the centre line on Metal5, and the challenge
lines run over their strips on Metal3.

.. image:: puf_cell_layout.png
   :width: 700

The layout is clean in the kit's KLayout DRC deck and matches its schematic
in Magic and Netgen (104 devices, 38 ports).

7.1 Periphery leaves
~~~~~~~~~~~~~~~~~~~~

The four leaves that border the array are drawn by one Magic script each and
pitch-matched to the floorplan. Each address row is a stack of 16 tiles of
27.0 by 7.2 um, and the 8 stacks stand side by side. Below each stack stand
its row gate, against the bottom tile, the root of its PRE tree and its
decoder row, each 27.0 um wide. Below them run the CB and CG buses and the 16
challenge drivers at 13.5 um. The read buffer of column j stands right of the
array at the height of tile j. The CB and CG lines pass the row gate and the
decoder row on free Metal3 tracks at the cell's strip positions, and Metal5
stays free for PRE and WL. Every leaf has VSS on Metal1 along its bottom edge
and VDD along its top edge. The leaves are listed below, with the size, area
and device count of the CI run of commit f9dc145.

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 10 50

   * - Leaf
     - Size (um)
     - Area (um2)
     - Devices
     - Ports at the edges
   * - read_buffer
     - 20.05 x 7.2
     - 144.4
     - 24
     - BL and BLB on Metal4 at the left edge (y = 3.0 and 4.2), RESP on
       Metal3 at the right edge, OE and BLPRE_B vertical on Metal2 across
       the whole height
   * - chal_driver
     - 13.5 x 3.76
     - 50.8
     - 14
     - CH on Metal3 at the bottom edge, CEN on Metal2 across the whole
       width, CG (x = 1.01) and CB (x = 12.5) on Metal3 at the top edge
   * - row_gate
     - 27.0 x 8.83
     - 238.4
     - 96
     - CG[i] on Metal3 at the bottom edge and C[i] at the top edge on the
       cell's true-line tracks, RSEL on Metal4 at the bottom edge
   * - decoder_row
     - 27.0 x 4.25
     - 114.8
     - 22
     - A0 to A2, EVAL and WL_EN on Metal2 at the bottom edge, WL on Metal5
       at the top edge as a pair at x = -1.0 and +1.0, PRE_IN on Metal3 and
       RSEL on Metal4 at the top edge

.. image:: read_buffer_layout.png
   :width: 500

.. image:: chal_driver_layout.png
   :width: 400

.. image:: row_gate_layout.png
   :width: 700

.. image:: decoder_row_layout.png
   :width: 700

Each leaf is signed off alone in its own configuration (DRC in the kit's
KLayout deck, LVS in Magic and Netgen, capacitance-only extraction) with its
rows at the five corners on its real load. The figures below are from the CI
run of commit f9dc145, in which each leaf's configuration ended SIGNOFF PASS. The rows marked as the
project's own have no limit in the specification.

.. list-table::
   :header-rows: 1
   :widths: 14 34 12 8 8 8 8 8

   * - Leaf
     - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - read_buffer
     - keeper_hold, RESP's departure from its rail over 10 us with OE low,
       held high and low (% of VDD)
     - at most 10
     - 0.978
     - 0.933
     - 1.075
     - 1.024
     - 1.043
   * - read_buffer
     - resp_delay, BL past 50% to RESP past 50%, BL falling at the cell's
       rate, 20 fF, keeper holding RESP high (ns)
     - at most 5
     - 0.760
     - 1.525
     - 0.439
     - 0.712
     - 0.812
   * - read_buffer
     - keeper_override, OE past 50% to RESP past 50% against the keeper,
       the project's (ns)
     - at most 2
     - 0.260
     - 0.450
     - 0.164
     - 0.240
     - 0.285
   * - chal_driver
     - cb_edge, CB 10 to 90% at the far end of its line (ns)
     - at most 2
     - 0.799
     - 1.330
     - 0.590
     - 0.870
     - 0.863
   * - chal_driver
     - cg_edge, CG 10 to 90% at the farthest row gate, the project's (ns)
     - at most 2
     - 0.749
     - 1.262
     - 0.547
     - 0.825
     - 0.823
   * - row_gate
     - c_edge, C 10 to 90% at the far tile, 16 bits switching (ns)
     - at most 2
     - 0.420
     - 0.675
     - 0.283
     - 0.379
     - 0.462
   * - row_gate
     - c_unselected, a held-low C line kicked by its two CB neighbours,
       the project's (% of VDD)
     - at most 10
     - 4.38
     - 3.86
     - 5.56
     - 5.05
     - 4.57
   * - decoder_row
     - wl_edge, WL 10 to 90% at the far end of its line (ns)
     - at most 0.5
     - 0.155
     - 0.229
     - 0.122
     - 0.158
     - 0.153
   * - decoder_row
     - wl_unselected, WL of an unselected row while the selected one
       switches, the project's (% of VDD)
     - at most 10
     - 0.020
     - 0.026
     - 0.018
     - 0.020
     - 0.019

The loads follow the floorplan and the extraction of the drawn cell. A CB
line carries 128 tiles of 2.45 fF, 128 switch gates, 8 climbs of 30 um and a
216 um Metal4 bus, about 500 fF, with the driver at one end. A true line
carries 16 tiles and 16 switch gates, and couples to CB[i] with 1.55 fF and
to CB[i+1] with 0.52 fF a tile. A word line carries 32 access gates, 16 tiles
of 0.594 fF and a Metal5 pair of 2 x 115 um. A bit line carries 8 access
drains and 216 um of Metal4. The keeper's feedback devices are 0.15/1.00 um,
so keep_b, which swings with every change of RESP, carries 0.3 um2 of gate.
A keeper drawn with width and length swapped holds RESP against the output
stage, which the fault keeper_strong shows.

8. Noise estimate
-----------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the evaluation noise is an estimate. The mismatch-free cell is
held at its balanced point with the footer on, .noise integrates the noise
of Q - QB from 1 MHz up to 1/(2T), where T runs from the PRE edge to the time
at which the block run reads the decision, and a known current into Q refers
it to volts of MF. The model bench reads each of 1,000 model cells 26 times
at every challenge: once without noise, 15 times with noise as the
enrolment, and ten more times with a fresh noise sample each. Intra-HD is
the mean distance of those ten reads from the first noisy enrolment read,
which is what a reader that enrols a chip once would see. Their distance
from the noise-free read, which no chip gives, is listed beside it. The
figures of the CI run of commit ca7acbf are listed below. Against the run of
commit ac5273a, which read each cell twelve times, the intra-HD figures
moved by at most 0.001, since each noise sample now falls on another read.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - noise-equivalent offset, estimate (mV of MF)
     - 6.6
     - 1.3
     - 10.1
     - 6.5
     - 6.7
   * - MF sigma over model cells (mV)
     - 54.5
     - 57.3
     - 51.1
     - 53.2
     - 55.5
   * - model intra-HD, 10 noisy reads against a noisy enrolment
     - 0.054
     - 0.010
     - 0.088
     - 0.055
     - 0.054
   * - the same against a noise-free enrolment
     - 0.038
     - 0.007
     - 0.062
     - 0.039
     - 0.038

The stretch row of 3% intra-HD is therefore not met by this estimate at four
of the five corners. The five-read majority and the verifier's mask of
section 3 bring it down, to 0.030 at tt and 0.047 at ff_hot for the
majority.

9. Modelling
------------

The real-number model (rtl/citar_model.sv) computes, for each challenge, the
mismatch metric MF = WF dP - (1 - WF) dN, where dP and dN are the weighted
threshold shifts of the enabled right devices less the enabled left ones, and
reads 1 when MF plus the systematic offset of that challenge and a noise
sample is positive. The macro model holds its noise behind the parameter
NOISE, the noise-equivalent offset in volts of MF, which is 0 by default, so
that a macro simulation reads the same response every time unless noise is
asked for.
Every device enters as V_eq = delvto - (factuo - 1) IdGm + KW dW + KL dL.
At minimum size a wider device is weaker in this kit, because W moves it
mainly through its threshold, so W and L take their own coefficients (Design
review, section 7). WF, the role weights, IdGm, KW, KL, the offset, the
unbalance term and the noise estimate come from block runs of a
mismatch-free copy of the extracted cell at the same corner. Each block run
first balances the copy with a current into Q, in two secant steps, and
probes WF and the role weights where the known current alone has split Q
and QB by 25 mV, after the PMOS conduct at every corner. The systematic
offset is a sum over the enabled columns: the model bench balances fifteen
challenges with one column a side, and A and B, and fits a constant and a
term for each column and side to them. The main parameters at tt, from the
CI run of commit ac5273a, are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
   * - WF (PMOS share)
     - 0.088
   * - weight of the switch NMOS, switch PMOS, against the inverter devices
     - 0.165, 0.223
   * - weight of the pre-charge PMOS
     - -0.537
   * - IdGm of the inverter NMOS, PMOS
     - 168 mV, 89 mV
   * - KW of the inverter NMOS, PMOS
     - 1.84 mV/nm, 2.53 mV/nm
   * - offset constant; terms of L7, R7; L0 to L6 and R0 to R6
     - -0.63 mV; +2.41 mV, -2.50 mV; -0.55 to +0.43 mV
   * - unbalance per column
     - 155 mV

The outer strips L7 and R7, next to the dummy strips, carry most of the
systematic offset. The figures that change most with the corner are listed
below. The fit error is the RMS difference between the measured offsets of
the 17 balanced challenges and the sum of their terms.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - WF
     - 0.088
     - 0.020
     - 0.171
     - 0.107
     - 0.074
   * - probe after PRE (ns)
     - 0.45
     - 1.85
     - 0.33
     - 0.47
     - 0.47
   * - offset of A, B (mV of MF)
     - -1.12, +2.09
     - -0.99, +1.59
     - -1.17, +2.40
     - -1.10, +2.11
     - -1.10, +2.00
   * - fit error (mV of MF)
     - 0.033
     - 0.036
     - 0.035
     - 0.037
     - 0.024

The known-answer bench moves one device of the first enabled left column of
the mismatch-free extracted cell at a time, reads A and B, and compares each
response with the model's prediction from that corner's parameters, which it
takes from its own block run at A. The PMOS cases make the device stronger,
by enough to clear the largest offset of the model bench (2.4 mV) by three
where WF is smallest (Design failures, section 12): at ss_cold they move MF
by 8.2 and 7.4 mV before the offset. The cases and their MF by the model,
with the offset of A, are listed below. In the CI run every case agreed at every
corner (row model_known, 0 of 10 differ), and with challenge bits 3 and 11
swapped inside the cell (fault 2) four of the ten differed at every corner,
the B reads of the cases that must read 1.

.. list-table::
   :header-rows: 1

   * - Case, left inverter
     - Reads
     - MF at tt (mV)
     - MF at ss_cold (mV)
   * - NMOS delvto +30 mV
     - 1
     - +26.3
     - +28.4
   * - PMOS delvto -0.4 V
     - 1
     - +34.0
     - +7.2
   * - NMOS factuo 1.10
     - 0
     - -16.4
     - -12.7
   * - PMOS factuo 12
     - 1
     - +84.5
     - +6.5
   * - NMOS 10 nm wider
     - 1
     - +15.7
     - +15.3

The agree bench reads A and B on 200 extracted instances and predicts both
with the model. Its parameters come from its own block run at the same
corner, on a mismatch-free copy in the same deck that is balanced at A and
at B, so the model takes the offsets of both challenges as measured. CI runs
it at tt (0.978 in the run of commit ac5273a, section 5). Outside CI, ``signoff sim signoff/citar.toml agree
--corner CORNER --samples 200`` with the benches of commit 59673a8 gave the
following at two other corners. The same runs on the benches of commit
3169466, whose model took the offset of B for every challenge and probed WF
before the PMOS conducted, are listed beside them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Agreement
     - HD of A and B, model less transistors
     - Agreement, benches of 3169466
   * - ss_cold
     - 0.970
     - -0.01
     - 0.925
   * - ff_hot
     - 0.975
     - +0.01
     - 0.970

The histogram below gives the HD of each pair of the 64 challenges (two
enabled inverters a side) that differ in at least 8 bits, over 1,000 model
cells at tt, and the mean HD at each challenge distance against
arccos(1 - d/8)/pi.

.. image:: model_hd.png
   :width: 700

The response is a linear threshold function of the challenge bits, since
each bit enables or disables one column whose contribution to MF is fixed
for a given cell. A logistic regression on the 16 challenge bits therefore
learns it. doc/model_attack.py runs the model at tt over 100 cells and 3,000
random balanced challenges of every weight, trains on growing sets and tests
on 1,000 held-out challenges. With the parameters of the model bench of the
CI run of commit ac5273a it gave the following.

.. list-table::
   :header-rows: 1

   * - Training pairs
     - 10
     - 50
     - 100
     - 200
     - 500
     - 2000
   * - Responses predicted
     - 0.723
     - 0.884
     - 0.936
     - 0.969
     - 0.987
     - 0.997

About 200 challenge-response pairs a cell are enough to predict 95% of its
responses. A reader must therefore never expose more than a few tens of
pairs of a cell, or the responses must be used only behind the on-chip key
extractor that is planned as later work.

10. Known limits
----------------

The following are not met or not built, each kept in the pending list that
CI prints.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Status
   * - Bench CPU time
     - 13,440 s of CPU and 33 minutes 16 seconds of wall time for the CI run
       of commit f9dc145 on 8 cores, against 12,500 s and 32 minutes. The
       CI runs of 5041958 and 8213bf8, whose row bench made one read and one
       test request fewer, took 14,569 and 16,429 s, so the measure moves
       by more than that change. The cell, flip and row benches take about
       11,200 s of folder time at the solver settings that their figures
       need. On 2 cores the benches of commit d178c88 took 2 hours 1 minute
       17 seconds, past CI's 120 minutes (README, section 8)
   * - Energy of the complement lines
     - every read pulses the CB line of each disabled bit through all 8
       stacks, about 500 fF each. The 0x0101 read right after a test
       request takes 0.980 pJ per bit at tt, against the limit of 1 pJ, and
       1.179 pJ at ff_hot, where no row judges it. Gating CB per row is not
       built
   * - Tile and assembly
     - the cell as an abutting tile, the PRE tree root and the assembly of
       the array with the drawn leaves are not drawn, and the row bench keeps
       estimated wire loads for them
   * - Model intra-HD (stretch)
     - 0.088 at ff_hot and 0.054 at tt against 0.03, from the noise
       estimate, for a single read against a noisy enrolment read. A
       five-read majority gives 0.047 and 0.030 (section 3)
   * - '1' ratio within 45 to 55% (stretch)
     - A reads 0.565 to 0.575, B meets it
   * - Per-row test challenges
     - test mode cannot find a stuck true line of one row's gate; two
       against one challenges for each row are not built

With its former 5 ns maximum step the cell bench held one balanced instance
through a read at the crossing sf_high_hot. The benches now keep their steps
short through each race with a pace source and long elsewhere, and that
instance resolves in 1.19 ns (Design failures, section 10).

11. Stability and start-up
--------------------------

The macro holds no feedback amplifier and no self-biased block, so no
stability or start-up figure applies. The cell is a clocked latch that is
pre-charged in every read, and the row bench starts from zero supply with
every node at rest.
