Core bitline bench wandering within the solver tolerance
========================================================

Cause
-----

The first runs of ``benches/core_bitline.sp`` used ngspice's default relative tolerance (1e-3)
and let it choose its own time step. With a settled 0.5 V bitline that tolerance allows about
0.5 mV of error at each point, and the runs showed it. At ff_hot all four bitlines swung by up to
4 mV between 18 us and 22 us, while the supply moved by 0.2 mV and no bias line moved. With a
50 ns maximum step the swing at ff_hot went away, but at fs_cold all four bitlines still crept up
by 1.4 mV over 20 us and then fell back by 1.6 mV within 2 us, and WBL drifted 0.9 mV above VDD,
which nothing in the circuit can drive. ``meas/core_bitline.py`` refused that run because RBL moved
1.45 mV over the last 5 us, which is as large as the shift being measured (about 1.7 mV).

Fix
---

The deck sets ``reltol=1e-5`` and keeps the 50 ns maximum step. In the same fs_cold run every
bitline and bias line then holds to within 10 uV from 10 us after the wordlines rise to the end of
the run, WBL sits at VDD, and the run takes about one minute.
