Whole-modulator testbench notes
===============================

Reference forced into an unpowered bias block
---------------------------------------------

The first transient stopped with "timestep too small" at 74 ns, during the supply ramp,
with the trouble reported at the reference node. The 50 uA reference ramped together with
vdd and pushed its current into the bias block's cascoded diode while the cascode gate was
still low, so the node had no path to ground. The reference now starts once vdd is up.

Reference node named after clock edges
--------------------------------------

With the ramp fixed, runs still stopped with "timestep too small" about 3.7 ns after a
clock edge, at 0.4 us with trapezoidal integration and at 23.2 us with gear. The trouble
followed the node of the ideal reference source wherever it was moved (behind a resistor,
behind a bench mirror), and a larger capacitor did not help. With abstol at 0.1 nA the run
completes at tt, ss_cold and ss_hot. Trapezoidal integration still failed at some settings
and is not used. The reference node was later found not to be the cause (next section).

Stops at clock edges
--------------------

The transient still stops with "timestep too small" at some settings and corners. Every stop
after the supply ramp falls within 8 ns of a clock edge, while the clock generator switches,
and the stops during the ramp come while the latches power up. The runs below were made by
hand outside CI on the modulator deck (schematic), with the deck's settings (reltol 1e-3,
trtol 20, abstol 0.1 nA, 2 ns maximum step) changed as listed. Runs stopped by hand before
their end are marked as not finished.

.. list-table::
   :header-rows: 1

   * - Setting
     - Record
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - The deck's
     - 32.7 us
     - completes
     - completes
     - completes
     - stops at 1.10 us
   * - trtol 40
     - 32.7 us
     - stops at 5.96 us
     - stops at 1.55 us
     - not finished
     - stops at 4.65 us
   * - trtol 40, 3 ns maximum step, 2 ns breakpoints on the supply ramp
     - 32.7 us
     - stops at 1.01 us
     - stops at 1.25 us
     - not finished
     - stops at 1.15 us
   * - trtol 40, chgtol 1e-15, 2 ns breakpoints on the supply ramp
     - 32.7 us
     - completes
     - completes
     - completes
     - stops at 15.85 us
   * - reltol 2e-3
     - 3.6 us
     - completes
     - not run
     - not run
     - stops at 63 ns
   * - reltol 1e-4, trtol 7
     - 32.7 us
     - stops at 18.60 us
     - not run
     - not run
     - not run
   * - 1 ns maximum step
     - 32.7 us
     - not run
     - not run
     - not run
     - completes
   * - 0.5 ns maximum step
     - 32.7 us
     - completes
     - not run
     - not run
     - completes

The node that ngspice names is not the cause. It is the first node of the netlist that fails
the voltage test in the last iteration, and the bench defines ``iref_pin`` first. With the
reference lines moved below the core, the stop at ff_cold came at the same time (1.101 us)
but named the clock buffer's inner node. In the steps accepted just before a stop, internal
nodes of stacked devices in the clock generator and comparator moved far in one step (the
comparator's ``r1`` rose to 5.5 V on a 3.3 V supply within 1 ns, 206 ns into a run at reltol
1.5e-3 and trtol 40). Such nodes hold less charge than chgtol (1e-14 C), so their truncation
error is judged against chgtol and the step is not cut. chgtol at 1e-15 removed the stops at
three corners, but the run at reltol 1e-4 and trtol 7 also stopped, on a clock edge at tt,
so tighter tolerances alone do not cure it.

A bound on the step cures the stop without a looser tolerance. At ff_cold the run with every
step bounded to 1 ns completes with a tone of -0.156 dB and a state peak of 59.3 % (361,982
iterations, 92,769 time points), and with 0.5 ns it completes with -0.161 dB and 66.4 %
(405,881 iterations). At tt the 0.5 ns bound gives -0.119 dB and 62.5 % against -0.114 dB and
57.5 % at 2 ns, for 393,035 iterations against 313,808. The state peak moves by several
percent with any change of the time steps, because the loop's trajectory is chaotic, while
the tone moves by a few hundredths of a dB. The testbench bounds every step to 1 ns. Why a
2 ns step across a clock edge at ff_cold ends in "timestep too small" is not understood.

``scripts/solver_check.py`` (``make solver-check``) compares the tone at tt with a run at
reltol 1e-4 and every step bounded to 0.5 ns (0.25 ns since the testbench itself takes
0.5 ns). Its first run was made on commit ``2b5691f``,
on the circuit before the output transmission gates, against the testbench's run of that
commit with a 2 ns bound. The tone moved by +0.006 dB (-0.114 dB against -0.108 dB), the
state peak from 57.5 % to 64.0 %, and the tight run needed 1,025,204 iterations and
6,699 CPU s against 313,808 and 2,239 s. Its record file was not kept, because the script
then named the commit at which it ended rather than the one it simulated; it now records
the commit at the start, and the record will be written by its next run on the present
circuit.

CPU time
--------

At reltol 1e-4 with a 0.2 ns print step, ngspice needed about 30 s of CPU a clock, so the
320-clock record would have taken close to three hours. A 1 ns print step with a 2 ns
maximum step, reltol 1e-3, trtol 20 and the KLU solver brings this to about 5 s a clock.
Device evaluation takes 87 % of the time (about 570 PSP transistors).

The testbench now prints its Newton iterations and time points, which repeat exactly, while
the CPU time per iteration follows the host (4.2 ms in the CI run that gave 1330 s, 6.7 ms
in a later run of ``make benchmark`` on the same kind of machine). The clock generator
alone, with 1 pF on each phase, needs 323,000 iterations for the 32.7 us record at the
deck's settings, and the whole modulator needs 313,808. The time points are therefore set by
the clock generator's edges, and each one costs the evaluation of every transistor. The
three attempts on the budget of 15 CPU minutes are listed below. The first is the testbench
as it stands, and the other two were run at tt by hand outside CI.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Newton iterations
     - Result
   * - The deck's settings
     - 313,808
     - 1330 s in CI, 2114 s in ``make benchmark``, tone -0.114 dB
   * - trtol 40
     - 22 % fewer in a 3.6 us run
     - stops at 5.96 us
   * - trtol 40, chgtol 1e-15, breakpoints on the ramp
     - 335,771
     - completes, tone -0.114 dB, no saving

The third attempt gave the tone of the deck's settings within 0.02 dB at tt, ss_cold and
ss_hot, and its supply current within 0.01 mA at tt, but the largest held state at tt fell
from 57.5 % to 52.7 %, because the bit sequence differs. The state figure is a maximum over
one record and moves by a few percent with any change of the run.

A budget of 900 s needs about 210,000 iterations at the CI run's speed and 134,000 at that
of ``make benchmark``. Solver settings cannot give that without the stops above, so the
budget needs fewer transistors or fewer edges in the clock generator, and it stays pending.

Stop at tt after the clock-generator and output-switch changes
--------------------------------------------------------------

One run of ``signoff sim signoff/modulator.toml modulator --corner tt
--samples 0`` on the commit that gave the clock generator its RC delays and
the resonator outputs their transmission gates stopped at 24.0065 us with
"Timestep too small ... trouble with node iref_pin" after 542,136 iterations
and 62,675 time points, so tone_tt, state_peak and supply_current were not
measured. The earlier CI run at tt, before those changes, finished. The stop
falls 6.5 ns after a clock edge, in the non-overlap interval where the new RC
delay nodes are in transition (ph2 falls about 5.7 ns and ph1 rises about
8.6 ns after the clock at tt). Which change causes it is not isolated yet: the
next step is two runs, one with the previous ``cells/clkgen.spice`` and one with
the previous output switches, each at tt.

With the 1 ns step bound and si_int2's schematic without its wire-load estimate, the same
two changes stopped the run at tt at 1.157 us, 7 ns after a falling clock edge. The clock
generator went back to its inverter-chain delays and the transmission gates stayed. That
circuit then stopped at ff_cold at 6.10 us, 1 ns bound and all, while tt, ss_cold and
ss_hot ran on past 7 us. The transmission gates therefore bring the stop at ff_cold back,
and the tone and state rows at ff_cold stay pending. A second set of the four runs, made beside a
whole CI run on the same 8 cores, passed 30 us of 32.7 us at tt, ss_cold and ss_hot
without a stop and was then ended by the testbench's own 55-minute limit, so the
whole-modulator runs need a core each to finish within it.

Stop at ff_cold on a clock-generator edge
-----------------------------------------

The stop at ff_cold was repeated on the present circuit (inverter-chain delays,
output transmission gates, 1 ns bound) with ``signoff sim signoff/modulator.toml
modulator --corner ff_cold --samples 0``. It came at 6.10134 us after 134,084
iterations, 1.34 ns after the rising clock edge at 6.10 us. A second run of the
same deck, saving every node from 6.0 us, stopped at the same time point.

In the last accepted steps only nodes of the clock generator move. The level
shifter output ``ck`` rises from 0.26 V to 2.02 V in four steps, and the phase-2
latch node ``e2`` starts to fall, while the steps grow to 0.21 ns and 0.33 ns.
ph1 and ph1b do not switch for another 4 ns, so the transmission gates are idle
at the stop. They only change the sequence of time steps. At the rising edge one
clock earlier the steps and every clock-generator node agree within 0.3 mV,
except ``n2m``, the node between the two pmos of the late phase-2 gate. Both of
those devices are off for half a clock, and the node keeps what the gate
coupling left on it: 3.62 V in one clock and 3.69 V in the next, above the 3.6 V
supply. After the stop, ``show all`` prints NaN for every node voltage and
device current. The named node ``iref_pin`` is therefore only the first free
node of the netlist, and the NaN from the first failed iteration is carried
into every retry, so the step falls to 1.25e-21 s instead of recovering.

The runs below were made by hand on the modulator deck (schematic) with the
testbench's settings unless stated. Runs marked short simulate only the span
given.

.. list-table::
   :header-rows: 1

   * - Clock generator
     - Corner
     - Span
     - Result
   * - Inverter chains
     - ff_cold
     - 32.7 us
     - stops at 6.10134 us
   * - Inverter chains, 2 fF on the stack nodes
     - ff_cold
     - short, to 6.5 us
     - no stop
   * - Inverter chains, stack loads
     - ff_cold
     - 32.7 us
     - completes, tone -0.149 dB, state peak 53.33 %, 5.27 mA
   * - Inverter chains, 0.5 ns bound
     - ff_cold
     - 32.7 us
     - no stop up to 27.7 us, ended at the deadline
   * - RC delays (as withdrawn)
     - tt
     - short, to 1.4 us
     - stops at 1.15658 us
   * - RC delays (as withdrawn)
     - ff_cold
     - short, to 1.5 us
     - no stop
   * - RC delays, stack loads
     - tt
     - 32.7 us
     - no stop up to 10.0 us, ended by hand
   * - RC delays, stack loads
     - ff_cold
     - 32.7 us
     - stops at 0.65505 us
   * - RC delays, stack loads, itl4 100
     - ff_cold
     - short, to 1.0 us
     - stops at 0.65505 us
   * - RC delays, stack loads, Sparse instead of KLU
     - ff_cold
     - short, to 1.0 us
     - stops at 0.65505 us
   * - RC delays, latch stacks in reverse order
     - tt
     - short, to 1.4 us
     - stops at 0.75248 us

Every stop that was looked at has the same pattern: a step that has grown to
about 0.3 ns inside a clock-generator transition, followed by a failed iteration
(``ck`` and ``e2`` at ff_cold with the inverter chains, the RC receiver output
``fb1`` falling onto the pmos above ``e2m`` with the RC delays at tt and at
ff_cold). More iterations (itl4) and the other linear solver do not help,
because the NaN is already in the first retry. The stop is a rare event on one
of several hundred clock edges, and any change of the circuit moves it. The
transmission gates did so at ff_cold, and the stack loads (clock generator
notes) do so too: the circuit with them completes at ff_cold with
``signoff sim signoff/modulator.toml modulator --corner ff_cold --samples 0``
(tone -0.149 dB, state peak 53.33 %, 5.27 mA, 359,380 iterations, 92,290 time
points, 2793 CPU s on the shared host), but the same loads with the RC delays
stop at 0.655 us. The loads are kept because they belong in the schematic, not
as a cure. The runs at tt, ss_cold and ss_hot have not been repeated with them.

A cure needs the step to stay short through the clock generator's transitions.
The 0.5 ns bound completed at tt and ff_cold before the transmission gates, and
on the present circuit it passed the stop at 6.10 us.

Solver options in force
-----------------------

The deck's own ``.options`` line (reltol 1e-3, trtol 20, abstol 0.1 nA, KLU)
follows the ``.option`` line of the sign-off header (reltol 1e-4), and ngspice
keeps the later value. A deck with both lines prints reltol 0.001 under
``option``. The whole-modulator runs in these notes therefore ran at reltol
1e-3 and trtol 20, not at the reltol of ``signoff/modulator.toml``.

Stop at tt with the extracted si_int2
-------------------------------------

With the merged extraction of ``si_int2`` in the deck, ``signoff sim
signoff/modulator.toml modulator --corner tt --samples 0`` stopped at 5.50761 us,
7.6 ns after a rising clock edge, with "timestep too small ... trouble with node
iref_pin". The wiring of the drawn core loads the phases and moves the steps, so the
rare stop of the previous sections came back at another corner. Copies of the deck
were run to 5.7 us by hand, four at a time on a loaded host.

.. list-table::
   :header-rows: 1

   * - Deck
     - Result
     - Iterations, time points
     - CPU (s)
   * - As the testbench, 1 ns bound
     - stops at 5.50761 us
     - 115,102, 14,553
     - 680
   * - ``rshunt=1e12``
     - stops at 5.50761 us
     - 115,126, 14,557
     - 687
   * - 0.5 ns bound
     - passes the stop
     - 67,674, 19,574
     - 736
   * - ``chgtol=1e-15``
     - passes the stop
     - 84,781, 24,279
     - 850

The failed run spends most of its iterations in the retries of its last time point, so
its count is no measure of the cost. The testbench now bounds every step to 0.5 ns, which
also carried the schematic's ff_cold run past its stop (section "Stop at ff_cold on a
clock-generator edge").
