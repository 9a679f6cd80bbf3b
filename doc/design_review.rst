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
       for a read where all 16 bits change
     - rows ``energy`` and the row bench's ``energy_full_change_pj``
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
