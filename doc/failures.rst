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
sides. With the fix, all three readings of B agreed in 40 of 40 instances at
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
