CI run time
===========

1. Where the time goes
----------------------

A CI run is the unit tests, the drawn core's sign-off (``signoff/si_int2.toml``, under a
minute of DRC, LVS and extraction) and ``signoff run signoff/modulator.toml``, which takes
nearly all of it. Every testbench run is one ngspice process on one thread. The landing CI
run of commit ``9b96418`` took 5,535 s on 8 cores. ``.ci/run`` now prints the run time of
every testbench from its run folders (``scripts/run_times.py``) and the whole time at the end.

The run times below were measured on this machine with ``signoff sim signoff/modulator.toml
BENCH --corner tt --samples 0`` while at most five other ngspice runs shared the 8 cores.

.. list-table::
   :header-rows: 1

   * - Testbench at tt
     - Transients
     - si_int2 as schematic (min)
     - si_int2 extracted, as drawn (min)
   * - integrator, nominal
     - 12
     - 3.4
     - 9.2
   * - integrator, mismatch sample
     - 8
     - about 1.5
     - not run
   * - resonator, nominal
     - 13
     - 7.5
     - 18.2
   * - resonator, mismatch sample
     - 8
     - about 3.5
     - not run
   * - whole modulator
     - 1
     - 35 at tt (2,114 CPU s with the earlier 2 ns step bound), 46.6 at ff_cold (2,793 CPU s
       with the 1 ns bound, on a busier machine; Whole-modulator testbench notes)
     - not run

The mismatch sample times are the nominal run's share of the same transients. Each
locked corner runs the integrator and the resonator once at nominal and in 8 samples, so
these two testbenches take 36 runs each.

The clean-clone CI run of commit ``f539656`` took 6,052 s. Other ngspice runs (the crossed
corners, two at a time) shared the 8 cores during its first 50 minutes, which slowed its
integrator and resonator runs. ``scripts/run_times.py`` printed the run times below for
``signoff/modulator.toml`` (minutes of one thread a run):

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Mismatch samples
     - Total (min)
     - Longest run (min)
   * - integrator
     - 36
     - 32
     - 136.5
     - 8.2 (ss_cold)
   * - resonator
     - 36
     - 32
     - 304.9
     - 23.6 (ss_cold)
   * - stability
     - 4
     - 0
     - 17.0
     - 4.5 (ss_cold)
   * - comparator
     - 4
     - 0
     - 6.1
     - 1.9 (ss_cold)
   * - clkgen
     - 4
     - 0
     - 5.7
     - 1.5 (tt)
   * - si_input
     - 4
     - 0
     - 0.8
     - 0.2 (ff_cold)
   * - modulator
     - 4
     - 0
     - 151.0
     - 40.0 (ff_cold)

The whole-modulator runs started 58 minutes after the CI run began and took up to 40 minutes
on a machine that ran nothing else by then.

2. Order of the runs
--------------------

Sign-off starts the runs in the order of the rows of the locked limits file, whose first
rows are ``eps_mem``, ``eps_mem_mismatch``, ``eps_res`` and ``eps_res_mismatch``. The four
whole-modulator runs (rows ``tone_tt`` and ``tone``) therefore start only after the 72
integrator and resonator runs and the stability and comparator runs have started. The
testbenches' order in ``signoff/modulator.toml`` does not change this. A CI run therefore
takes at least the CPU time of the runs ahead of the modulator divided by 8, plus the
longest whole-modulator run. On the schematic that is about 240 CPU minutes over 8 cores,
30 minutes, plus 40 to 50 minutes of the modulator at the slowest corner, plus set-up and
the remaining own rows. This agrees with the 92 minutes of the landing run.

The specification aims at 30 minutes and the present goal is 45. Both are below what this
order allows while a single whole-modulator run takes more than 40 minutes of one core.
Row ``ci_time`` stays in ``signoff/pending``.

3. The extracted core
---------------------

The extraction of si_int2 makes each run that holds it 2 to 2.7 times slower (9.2 against
3.4 minutes for the integrator at tt above, and 8.9 against 4.4 minutes, 17.8 against 9.9
minutes for the resonator, and 6.0 minutes for one integrator sample at ff_cold in the
layout notes, section 9, on a busier machine). One 1.4 us transient of the integrator
testbench at tt, with ``rusage``:

.. list-table::
   :header-rows: 1

   * - Netlist of si_int2
     - MOS devices
     - Iterations
     - Device load (s)
     - Total (s)
   * - schematic
     - 86
     - 18,677
     - 21.4
     - 27.1
   * - schematic, KLU solver
     - 86
     - 18,686
     - not taken
     - 28.3 (CPU time)
   * - extracted, as drawn
     - 197
     - 19,777
     - 68.5
     - 87.8
   * - extracted, wiring capacitors removed (a test netlist, not kept)
     - 197
     - 17,999
     - 50.9
     - 63.7

The iteration count hardly changes, and almost all of the time is device evaluation. The
extraction splits every finger of the drawn devices into its own PSP instance, so the
device count of the cell rises from 86 to 197, and its 872 wiring capacitors add about a
quarter more. KLU does not help on circuits of this size.

With fingers as wide as the tallest finger of each row (13.5 um nmos, 20.8 um pmos) the
extracted cell has 134 devices, still passes DRC and LVS, and the integrator testbench at
tt took 7.5 minutes (eps_mem -0.413 % against -0.385 % as drawn), on a busier machine.
That drawing is not committed.

With the extracted core in every deck the runs ahead of the modulator grow to about 460
CPU minutes, close to 60 minutes on 8 cores. The whole modulator holds two si_int2, which
would add 222 devices to its 570, so its run would grow by about a third, past the
testbench's own limit of 55 minutes at the slow corners, where runs made beside a CI
run, on a doubly loaded machine, reached only 30 of 32.7 us in that time. A CI run would then take about
120 minutes, the limit of the CI host. The decks therefore still simulate the schematic
of si_int2 (row ``extracted_in_decks``), and its drawing is judged by
``signoff/si_int2.toml`` and by the runs in the layout notes.

4. Attempts
-----------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Mismatch samples take the 1 FS pulse alone and the resonator's samples skip the
       recovery run
     - The large pulse in all 64 samples had put CI past 120 minutes; the landing run then
       took 92 minutes
   * - KLU in place of the default solver
     - 28.3 s against 26.7 s of CPU time for one integrator transient, not kept
   * - Fewer, wider fingers in the drawn si_int2
     - 197 to 134 devices, 9.2 to 7.5 minutes for the extracted integrator testbench at tt,
       still about 2.2 times the schematic
