==========================================
Output current drifts under trapezoidal
==========================================

The first operating bench, run with ngspice's default trapezoidal integration, showed the output current at typical falling from 12.0 to 11.2 nA between 0.2 and 3 ms while every node voltage held still to six digits. The supply current rose by 56 nA over the same time, and internal nodes sat up to 1.4 mV above vdd.

The cause is the charge error of trapezoidal integration on the large gate and junction capacitances of the core pfets, which at nanoamp currents is no longer small against the branch currents. The same deck with ``method=gear`` held the output at 14.33 nA from 1 to 3 ms.

``method=gear`` is set for every run in the ``[spice]`` section of ``signoff/squeezebias.toml``.
