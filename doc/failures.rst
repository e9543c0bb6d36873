.. ----------------------------------------------------------------------------
.. failures.rst   Design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

======================
Leota design failures
======================

Each entry gives what failed, its cause and the fix now in the design or its
benches.

1. Sequencer harness
====================

1.1 Transient stopped with "Timestep too small"
-----------------------------------------------

A sequencer smoke run with a 20 ps maximum step stopped at 967 ns, at the
corner of a CLK pulse, with the time advancing one ulp per step. It happened
only with the d_cosim instance present. A maximum step of 25 ps or more, or
none, ran through. The cause inside ngspice's event breakpoints was not found.
Benches that carry the sequencer keep their maximum step where a run has been
seen to pass, and a bench that stops fails its row.

1.2 A second transient after reset sees no co-simulator
-------------------------------------------------------

A second ``tran`` after ``reset`` in one ngspice run printed "mismatched
XSPICE/co-simulator input counts: 4/0" and held both enables at 0, because
the Icarus shim keeps one context per process. Every bench that carries the
sequencer therefore runs exactly one transient. The same warning appeared in
the first idle bench, whose ``.meas`` cards made ngspice run the transient a
second time; its measures moved into the control section.

1.3 Bridges and d_cosim default to 1 ns
---------------------------------------

XSPICE's adc and dac bridges and d_cosim's output delay all default to 1 ns,
which would have hidden the real edge rates. Each is set explicitly: 10 ps
input bridges, 100 ps output edges and a 250 ps output delay for the
flip-flops' clock-to-output time.
