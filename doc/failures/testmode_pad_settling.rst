Test pad read before its current settled
========================================

Cause
-----

The ``testmode`` bench held TEST for 20 cycles (10 us) after power-down ended and averaged the pad
current over the last 3 us. With the signal path extracted, the pad current at sf_cold rose only
4 to 6 us after TEST, because the keeper is off in TEST and the clamp and the mirror, now with their
drawn well and wire capacitance, start from the cells' current alone. It overshot to 2.52 uA at
7 us and settled to 1.548 uA only after 8 us, so the window read 1.725 uA and ``test_mode_pad``
10.1 % against a limit of 5 % (``signoff sim`` at sf_cold, 2026-12-26, every signal-path block
extracted). The settled current was within 0.5 % of sixteen units.

Fix
---

The bench holds TEST for 40 cycles (20 us), so the window starts 17 us after TEST rises. The same
run then read 1.5475 uA against 97.25 nA at VTH, 0.55 %. The datasheet gives the settling time of
the pad current after TEST, which a tester must wait.
