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
