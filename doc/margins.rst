Headroom margins
================

The count holds only while the read devices, the clamp's common-gate device M1 and the
mirror's output cascode stay in saturation. This page gives V_DS - V_DSAT of each of them,
the least over the cases of its testbench, at each corner of the sign-off configuration.
The margins read the devices' own values, which only the schematic netlists keep, so they
come from ``make margins`` on the schematics and never from the sign-off run. Run it again
after you change a block of the column. It rewrites this page and fails if a margin is
missing or not positive.

``margins_bitline`` holds the column at one and sixteen rows in a conversion and in TEST,
with the weights written through the write port. ``margins_discharge`` runs one conversion
at sixteen rows from idle with the switch lines as the controller drives them, and reads the
top read device of each discharge replica string from 20 ns before to 200 ns after DIS
starts, while REPD leaves DUMP for VINT at its peak. The lower devices of a string work in
the triode region by design, as parts of one long device.

Results
-------

Margins in mV (V_DS - V_DSAT; for the pMOS cascode, the magnitudes).

==========================================  ===  =======  ======  =======  =======  =====
device                                      tt   ss_cold  ff_hot  sf_cold  fs_cold  least
==========================================  ===  =======  ======  =======  =======  =====
M_RD, read device of row 0                  298  338      241     296      356      241
M1, clamp common-gate device                574  247      929     251      437      247
MCO, mirror output cascode                  528  375      670     386      355      355
M_RD, top of each discharge replica string  261  330      206     258      350      206
==========================================  ===  =======  ======  =======  =======  =====

Every margin is positive.

Runs
----

The table was made by ``make margins`` from 2026-12-26 02:00 UTC to 2026-12-26 02:03 UTC, on uncommitted tree of 2026-12-26 on commit caad729.
Each bench ran at each corner as follows:

::

    signoff sim studies/margins.toml margins_bitline --corner tt --schematic --out build/signoff/margins.margins_bitline.tt
    signoff sim studies/margins.toml margins_bitline --corner ss_cold --schematic --out build/signoff/margins.margins_bitline.ss_cold
    signoff sim studies/margins.toml margins_bitline --corner ff_hot --schematic --out build/signoff/margins.margins_bitline.ff_hot
    signoff sim studies/margins.toml margins_bitline --corner sf_cold --schematic --out build/signoff/margins.margins_bitline.sf_cold
    signoff sim studies/margins.toml margins_bitline --corner fs_cold --schematic --out build/signoff/margins.margins_bitline.fs_cold
    signoff sim studies/margins.toml margins_discharge --corner tt --schematic --out build/signoff/margins.margins_discharge.tt
    signoff sim studies/margins.toml margins_discharge --corner ss_cold --schematic --out build/signoff/margins.margins_discharge.ss_cold
    signoff sim studies/margins.toml margins_discharge --corner ff_hot --schematic --out build/signoff/margins.margins_discharge.ff_hot
    signoff sim studies/margins.toml margins_discharge --corner sf_cold --schematic --out build/signoff/margins.margins_discharge.sf_cold
    signoff sim studies/margins.toml margins_discharge --corner fs_cold --schematic --out build/signoff/margins.margins_discharge.fs_cold
