clkgen design notes
===================

Inline comments dropped the subcircuit name
-------------------------------------------

The first netlist carried the size reasons after a ``*`` on each device line.
ngspice ran it, but the sign-off netlister read the last word of each comment as
the subcircuit name and stopped with a missing ``.subckt``. A ``*`` only starts a
comment at the beginning of a line, so the reasons now follow a ``$``.

Phase 1 was longer than phase 2
-------------------------------

With both shifter pull-downs 20 um wide, phase 1 was high 0.7 ns longer than
phase 2 at tt, and the shorter early phase fell below 45 ns. The pull-down driven
straight from ``clk`` switches at the nmos threshold, while the other waits for
the input inverter, so the two shifter edges were not equally late. The direct
pull-down was narrowed to 10 um, which brings the two phases within 0.05 ns.

The control language has no two-argument min
--------------------------------------------

``min(a, b)`` in the testbench stopped with "no such function", so the worst of
each pair of timings was not printed. The testbench now fills a two-element
vector and takes ``vecmin`` of it.

Non-overlap and early lead are short at ff_cold
-----------------------------------------------

Both delays come from chains of long-channel inverters, which run about twice
as fast at ff_cold (3.6 V, -40 C) as at ss_hot (3.0 V, 85 C). The non-overlap
measured 2.69 ns at tt, 3.80 ns at ss_hot and 1.87 ns at ff_cold, and the early
lead 2.04, 2.88 and 1.39 ns, so ff_cold misses the 2 ns and 1.5 ns minimums. The
2 to 4 ns window is itself a factor of two, so these chains cannot hold it with
margin. The planned fix is an RC delay from a kit resistor and MIM capacitor
ahead of each chain, which varies far less over the corners.

Non-overlap and early lead from an RC of kit devices
----------------------------------------------------

Cause. Both windows were set by chains of long-channel inverters, whose delay is
that of the gates: about 2.07 times longer at ss_hot (3.0 V, 85 C) than at
ff_cold (3.6 V, -40 C). A 2 to 4 ns window is a factor of two, so no chain length
met both ends; ff_cold read 1.84 ns of non-overlap and 1.37 ns of early lead.

Fix. Each of the four delays (early lead and non-overlap feedback, both phases)
is now an inverter driving a poly resistor ``rppd`` (0.5 um wide, 24 um for the
early lead, 15 um for the non-overlap) into the gate of a 7 x 7 um nmos used as a
capacitor, read by a second inverter. The resistor spreads +-10 % with the
``res`` corner and 170 ppm/K; the gate capacitor moves against the gates: the
slow corner's thicker oxide (toxo 1.04) lowers it and the fast corner's raises
it. The RC part of the delay therefore spreads by about 1.2 from ff_cold to
ss_hot, against 1.5 for a MIM capacitor (tried first: its capacitance follows
the resistor in the wcs and bcs corners) and 2.07 for the gates.

What still spreads by two is the fixed part of the non-overlap: the non-overlap
NOR, the late-phase NOR and the three output driver stages into 1 pF, which are
kept as they were (1.29 ns at ff_cold, 2.60 ns at ss_hot, fitted over two
resistor lengths). The resistor length of 15 um puts the two ends at about the
same relative margin. To shorten that fixed part, the RC receivers are 2/5 um
and the non-overlap NOR's fb-driven pmos is 10 um instead of 5 um.

``signoff sim signoff/modulator.toml clkgen --corner C --samples 0``:

========  ================  ============  ===========  ===========
Corner    t_nonoverlap_ns   t_early_ns    t_high_ns    idd_clk_ua
========  ================  ============  ===========  ===========
tt        2.83              2.09          47.14        409
ss_cold   2.88              2.01          46.82        357
ss_hot    3.67              2.43          46.32        359
ff_cold   2.21              1.81          47.78        469
========  ================  ============  ===========  ===========

Limits: non-overlap 2 to 4 ns, early lead 1.5 to 3 ns, high time at least
45 ns. The slowest output edge (t_edge_ns) is 0.41 ns at ff_cold as before, and
0.84 ns at ss_hot. The receivers see a slow input and carry some crossing
current, so the clock generator draws 469 uA at ff_cold against 404 uA before.
The clock-to-ph1 latency grew by about 0.8 ns (6.55 ns at ff_cold), which no
row and no block depends on, as every block is timed by the phases.

RC delays withdrawn
-------------------

With the RC delays in place, the whole-modulator transient at tt stopped with
"timestep too small", at 24.0 us with a 2 ns step bound and at 1.16 us with a
1 ns bound, each time a few ns after a clock edge while the RC nodes switch
(Whole-modulator testbench notes). The RC delays were also changed together
with the resonator's output switches, so the cause was not separated. The clock
generator went back to its inverter-chain delays, and the non-overlap and early
lead at ff_cold (1.84 ns and 1.37 ns) stay pending until a delay is found that
the whole-modulator run accepts.

Loads on the stack nodes
------------------------

The internal nodes of the pmos stacks (``e1m``, ``e2m``, ``n1m``, ``n2m``,
``n1em``, ``n2em``) carried no wire-load estimate, while every other node of
the cell carries 5 fF. Each is the shared diffusion of two series devices, so
2 fF is placed on each. The node between two pmos that are both off floats,
and at -40 C it keeps whatever the gate coupling left on it. In the
whole-modulator run at ff_cold ``n2m`` was held at 3.62 V in one clock and
3.69 V in the next, above the 3.6 V supply (Whole-modulator testbench notes).

The loads move the timing by less than 0.01 ns.
``signoff sim signoff/modulator.toml clkgen --corner C --samples 0``, inverter
chains with the stack loads (schematic):

========  ================  ============  ===========  ===========  ===========
Corner    t_nonoverlap_ns   t_early_ns    t_high_ns    t_edge_ns    idd_clk_ua
========  ================  ============  ===========  ===========  ===========
tt        2.70              2.04          47.28        0.58         364
ss_cold   2.74              1.93          46.96        0.66         323
ss_hot    3.85              2.93          46.14        0.83         326
ff_cold   1.85              1.37          48.14        0.41         404
========  ================  ============  ===========  ===========  ===========

With the RC delays of the earlier section and the same stack loads, ff_cold
gives 2.21 ns of non-overlap and 1.81 ns of early lead, as without the loads.

RC delays and the whole-modulator run
-------------------------------------

The RC delays were put back with the stack loads and run in the whole-modulator
testbench (schematic). At tt the run passed 10.0 us without a stop and was then
ended by hand, because under the shared load it would not have finished within
the testbench's 55-minute limit. At ff_cold it stopped at 0.655 us, 5 ns after
a falling clock edge, while the non-overlap receiver output ``fb1`` fell and
turned on the pmos above ``e2m``. Without the stack loads the same delays
stop at 1.157 us at tt and pass 1.5 us at ff_cold. The stop moves with any
change of the cell and is not removed by either version, so the RC delays stay
withdrawn and the non-overlap and early lead at ff_cold stay at 1.85 ns and
1.37 ns.
