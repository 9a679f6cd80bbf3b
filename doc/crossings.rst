.. ==============================================================================
.. crossings.rst   Benches at the crossings of the ranges
.. ==============================================================================

Crossings of the supply and temperature ranges
==============================================

1. Runs
-------

The five sign-off corners pair slow process with low supply and cold, and
fast process with high supply and heat. The shortest bench of each block was
therefore also run once at the ten crossings below, by ``make crossings`` on
the tree of commit b3e6322 (signoff 1.6c, ngspice 45). Each crossing ran the
cell bench over 40 mismatch instances, the offset bench with mismatch off,
and the row bench over 2 instances with the sequencer acting. The cell is the
extracted layout in every bench, and the periphery and read buffers are
schematics. The crossings are defined in signoff/crossings/crossings.toml,
and the table that benches/crossings_table.py makes from the runs, with every
row and its figure, is committed beside this document.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors
   * - ff_low_hot
     - ff
     - 1.08
     - 85
     - typical
   * - ff_high_cold
     - ff
     - 1.32
     - -20
     - typical
   * - ss_high_hot
     - ss
     - 1.32
     - 85
     - typical
   * - ss_low_hot
     - ss
     - 1.08
     - 85
     - typical
   * - sf_low_cold, fs_low_cold
     - sf, fs
     - 1.08
     - -20
     - typical
   * - sf_high_hot, fs_high_hot
     - sf, fs
     - 1.32
     - 85
     - typical
   * - ss_passives_fast
     - ss
     - 1.20
     - 27
     - bcs
   * - ff_passives_slow
     - ff
     - 1.20
     - 27
     - wcs

2. Results
----------

Every block worked at every crossing. The test challenges read their known
values in all 40 instances, every history row held, every read through the
bit line equalled Q, and the row read all 16 columns and its test pattern in
both instances. The worst figures are listed in the following table. The
'1' ratios are over 40 instances, whose sampling sigma is 0.079.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Ratio A
     - Ratio B
     - Offset (sigma)
     - Low node (mV)
     - Resolve (ns)
     - Columns, test mode
     - Energy (pJ per bit)
   * - ff_low_hot
     - 0.550
     - 0.525
     - 0.031
     - 96.3
     - 3.45
     - 16, 1
     - 0.423
   * - ff_high_cold
     - 0.550
     - 0.525
     - 0.038
     - 119.7
     - 1.92
     - 16, 1
     - 0.596
   * - ss_high_hot
     - 0.625
     - 0.550
     - 0.037
     - 94.4
     - 3.90
     - 16, 1
     - 0.575
   * - ss_low_hot
     - 0.600
     - 0.600
     - 0.024
     - 84.2
     - 11.4
     - 16, 1
     - 0.379
   * - sf_low_cold
     - 0.600
     - 0.575
     - 0.024
     - 94.7
     - 4.96
     - 16, 1
     - 0.379
   * - sf_high_hot
     - 0.550
     - 0.550
     - 0.034
     - 98.9
     - 2.98
     - 16, 1
     - 0.602
   * - fs_low_cold
     - 0.600
     - 0.550
     - 0.029
     - 98.7
     - 5.76
     - 16, 1
     - 0.379
   * - fs_high_hot
     - 0.550
     - 0.525
     - 0.044
     - 107.1
     - 3.28
     - 16, 1
     - 0.597
   * - ss_passives_fast
     - 0.600
     - 0.600
     - 0.030
     - 90.9
     - 6.91
     - 16, 1
     - 0.444
   * - ff_passives_slow
     - 0.550
     - 0.525
     - 0.035
     - 107.8
     - 2.46
     - 16, 1
     - 0.516

One figure missed its limit. At ss_high_hot the '1' ratio of A over the 40
instances was 0.625, outside the 0.40 to 0.60 band, while the systematic
offset there is 0.037 of the mismatch sigma. The cell bench was then run over
the full 200 instances at that crossing (``signoff sim
signoff/crossings/crossings.toml cell --corner ss_high_hot --samples 200``, on
the tree of commit 9868b81). The ratio of A came to 0.58 and that of B to
0.51, within the binding band, and every other row of the cell bench held.
The stretch band of 0.45 to 0.55 was missed by A there (0.58), and by several
40-instance ratios above, which is printed and gates nothing. No block was
changed, so no crossing was added as a row.

3. Runs on the lighter node tracks
----------------------------------

After the node tracks of the cell were lightened (Design failures, section
6), ``make crossings`` was run again on the tree of commit c78b194. Every
row read all 16 columns and its test pattern in both instances, the test
challenges read their known values, every history row held and every read
through the bit line equalled Q in every run that finished. The worst figures
are listed below, with the '1' ratios over 40 instances (sampling sigma
0.079). The first 40 instances read A high at every corner too (0.625 at tt),
so the ratios above 0.60 here are the sampling of that set, while the
offset stays below 0.031 of the mismatch sigma.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Ratio A
     - Ratio B
     - Offset (sigma)
     - Low node (mV)
     - Resolve (ns)
     - Energy (pJ per bit)
   * - ff_low_hot
     - 0.600
     - 0.550
     - 0.025
     - 100.3
     - 1.63
     - 0.401
   * - ff_high_cold
     - 0.600
     - 0.550
     - 0.031
     - 124.2
     - 1.12
     - 0.563
   * - ss_high_hot
     - 0.650
     - 0.575
     - 0.025
     - 97.5
     - 2.04
     - 0.550
   * - ss_low_hot
     - 0.625
     - 0.600
     - 0.016
     - 87.5
     - 3.52
     - 0.361
   * - sf_low_cold
     - 0.625
     - 0.625
     - 0.019
     - 98.6
     - 2.27
     - 0.364
   * - sf_high_hot (39 instances)
     - 0.615
     - 0.538
     - 0.027
     - 102.0
     - 1.40
     - 0.568
   * - fs_low_cold
     - 0.600
     - 0.625
     - 0.017
     - 102.9
     - 2.36
     - 0.363
   * - fs_high_hot
     - 0.625
     - 0.550
     - 0.030
     - 111.2
     - 1.45
     - 0.567
   * - ss_passives_fast
     - 0.650
     - 0.600
     - 0.020
     - 94.6
     - 2.46
     - 0.426
   * - ff_passives_slow
     - 0.600
     - 0.550
     - 0.026
     - 111.4
     - 1.32
     - 0.490

One run did not finish. At sf_high_hot, instance 19 held Q and QB together
through the 0x0303 read until WL with the cell bench's 5 ns maximum step, so
the bench stopped and that crossing's cell rows were not measured. The same
deck with a 0.5 ns step resolved in 1.13 ns, so this is the numerical hold
of Design failures, sections 5 and 7, and it stays in the pending list. The
figures of sf_high_hot above are taken from its other 39 runs. The 200-instance
check of the ratios at these crossings was not repeated, and
benches/crossings_table.py stops on the unmeasured run, so the committed
table beside this document is still that of section 2.

4. Runs with the pace source
----------------------------

The benches now keep their steps short through each race with a pace source
and bound only the quiet phases, at 20 ns, and the row bench runs at reltol
1e-3 (Design failures, section 10). ``make crossings`` was run again on the
tree of commit 3169466, and every one of its 430 runs finished: the cell
bench at sf_high_hot, instance 19 included, ran all 40 instances. Every row
read all 16 columns and its test pattern in both instances, the test
challenges read their known values, every history row held, and every read
through the bit line equalled Q. The committed table beside this document
now comes from these runs. The worst figures are listed below, with the '1'
ratios over the same 40 instances as before (sampling sigma 0.079).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Ratio A
     - Ratio B
     - Offset (sigma)
     - Low node (mV)
     - Resolve (ns)
     - Energy (pJ per bit)
   * - ff_low_hot
     - 0.600
     - 0.550
     - 0.025
     - 100.6
     - 1.64
     - 0.399

   * - ff_high_cold
     - 0.600
     - 0.550
     - 0.031
     - 124.2
     - 1.09
     - 0.561

   * - ss_high_hot
     - 0.650
     - 0.575
     - 0.025
     - 97.5
     - 2.09
     - 0.547

   * - ss_low_hot
     - 0.625
     - 0.600
     - 0.016
     - 87.5
     - 3.53
     - 0.360

   * - sf_low_cold
     - 0.625
     - 0.625
     - 0.019
     - 98.6
     - 2.30
     - 0.362

   * - sf_high_hot
     - 0.625
     - 0.550
     - 0.027
     - 102.0
     - 1.40
     - 0.565

   * - fs_low_cold
     - 0.600
     - 0.625
     - 0.017
     - 103.3
     - 2.42
     - 0.361

   * - fs_high_hot
     - 0.625
     - 0.550
     - 0.030
     - 111.3
     - 1.44
     - 0.562

   * - ss_passives_fast
     - 0.650
     - 0.600
     - 0.020
     - 94.6
     - 2.48
     - 0.424

   * - ff_passives_slow
     - 0.600
     - 0.550
     - 0.026
     - 111.6
     - 1.30
     - 0.487


Six crossings put a 40-instance ratio above 0.60, which the table made by
benches/crossings_table.py lists as missed. The cell bench was therefore run
over 200 instances at the two worst, by ``signoff sim
signoff/crossings/crossings.toml cell --corner CROSSING --samples 200`` with
the same benches: ss_high_hot read A 0.575 and B 0.535, sf_low_cold read A
0.580 and B 0.540, both within 0.40 to 0.60, with every test, history and
read row held and a worst resolve of 2.43 and 3.52 ns. The other four
crossings were not rerun over 200 instances. No crossing is a row of
signoff.

5. Runs of the drawn periphery leaves
-------------------------------------

Each drawn leaf's bench was run once at the ten crossings by ``make
crossings-leaves`` (part of ``make crossings``) on the tree of commit 8213bf8,
before its CI run, on 2026-12-25. The read buffer's bench was run again at
the ten crossings with the keeper's feedback devices at 0.15/1.00 um, with
``signoff sim signoff/crossings/read_buffer.toml`` on the tree of commit
f9dc145 (Design failures, section 26). Each leaf is its extracted
layout on the load of its own bench, and the crossings are those of section
1, kept in signoff/crossings/corners.toml. All 90 rows were met. The worst
figure of each row over the ten crossings is listed below.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Row
     - Limit
     - Worst figure
     - Crossing
   * - read_buffer
     - keeper_hold (% of VDD)
     - at most 10
     - 1.186
     - ss_low_hot
   * - read_buffer
     - resp_delay (ns)
     - at most 5
     - 1.422
     - ss_low_hot
   * - read_buffer
     - keeper_override (ns)
     - at most 2
     - 0.405
     - ss_low_hot
   * - chal_driver
     - cb_edge (ns)
     - at most 2
     - 1.281
     - ss_low_hot
   * - chal_driver
     - cg_edge (ns)
     - at most 2
     - 1.210
     - ss_low_hot
   * - row_gate
     - c_edge (ns)
     - at most 2
     - 0.651
     - ss_low_hot
   * - row_gate
     - c_unselected (% of VDD)
     - at most 10
     - 5.45
     - ff_low_hot
   * - decoder_row
     - wl_edge (ns)
     - at most 0.5
     - 0.229
     - ss_low_hot
   * - decoder_row
     - wl_unselected (% of VDD)
     - at most 10
     - 0.030
     - ss_low_hot

Among the crossings, ss_low_hot is the slowest for every edge and delay, and
each of those figures is at or below its figure at ss_cold. keeper_hold reads
1.186% there, above its 1.075% at ff_hot, and c_unselected reads 5.45% at
ff_low_hot, below its 5.56% at ff_hot. The leaves were not run at the
crossings together with the drawn cell in the row bench, whose crossing runs
of section 4 hold the schematic periphery.
