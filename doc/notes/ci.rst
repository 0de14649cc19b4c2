CI run time
===========

1. Where the time goes
----------------------

A CI run is the unit tests, the drawn core's sign-off (``signoff/si_int2.toml``, under a
minute of DRC, LVS and extraction) and ``signoff run signoff/modulator.toml``, which takes
nearly all of it. Every testbench run is one ngspice process on one thread. The landing CI
run of commit ``9b96418`` took 5,535 s on 8 cores. ``.ci/run`` now prints the run time of
every testbench from its run folders (``scripts/run_times.py``) and the whole time at the end.
The tables of this section are earlier measurements on the schematic of si_int2; the
present CI run is in section 6.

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
     - 4 (8 before section 5)
     - about 0.9 (1.5 before section 5)
     - not run
   * - resonator, nominal
     - 13
     - 7.5
     - 18.2
   * - resonator, mismatch sample
     - 8, each stopped after its last held output (section 5)
     - about 3.3 (3.5 before section 5)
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

Sign-off starts the runs in the order of the rows of the locked limits file, eight at a
time. The lock lists the longest runs first, so the four whole-modulator runs (rows
``tone_tt`` and ``tone``) start first, followed by the nominal resonator and integrator
runs, the stability runs and the 64 mismatch samples. The testbenches' order in
``signoff/modulator.toml`` does not change this. A CI run therefore takes about the longer
of the slowest whole-modulator run and the whole CPU time over 8 cores, plus set-up.

3. The extracted core
---------------------

Magic's netlist of si_int2, as ``signoff extract`` writes it, keeps every finger of the drawn
devices as its own PSP instance (197 devices against the schematic's 86), and each run that
holds it took 2 to 2.7 times the schematic's CPU time. One 1.4 us transient of the
integrator testbench at tt, with ``rusage``:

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
   * - Magic's netlist, every finger
     - 197
     - 19,777
     - 68.5
     - 87.8
   * - Magic's netlist, wiring capacitors removed (a test netlist, not kept)
     - 197
     - 17,999
     - 50.9
     - 63.7

The iteration count hardly changes, and almost all of the time is device evaluation.
``make extract`` therefore merges the parallel fingers of Magic's netlist
(``scripts/merge_fingers.py``). Devices with the same model, gate, bulk, length and pair of
drain and source nets become one device, whose width, junction areas and perimeters are
the sums of its fingers' (a finger drawn with drain and source the other way round adds its
source area to the drain side), with ``ng`` set to the finger count and ``pre_layout=0``
kept, so the kit's model takes the areas as given. Every one of the 870 wiring capacitors
is kept. The merged netlist has 83 devices. It is the cell's ``extracted`` netlist in
``signoff/si_int2.toml``, whose checks pass on it, and ``signoff/modulator.toml`` gives
si_int2 its layout and the same netlist, so every deck simulates the drawn core.
``make extract`` prints the counts in every CI run.

On the merged netlist the integrator testbench at tt gives eps_mem 0.2695 % (1 FS:
0.0992 % at J = 100 uA, 0.0902 % at 125 uA), the figure of the unmerged extraction in the
layout notes, in 198.5 s of CPU on a host loaded with seven other runs (``signoff sim
signoff/modulator.toml integrator --corner tt --samples 0``). The stability testbench at tt
took 630 s, and the whole-modulator runs 2,308 to 2,502 s at the four corners, on the same
loaded host (Whole-modulator testbench notes, "Stop at tt with the extracted si_int2"). The
times of a whole CI run are in section 6.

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
   * - Parallel fingers of Magic's netlist merged (section 3)
     - Kept. 83 devices in place of 197, and the extracted core is in every deck
   * - Integrator samples: offsets and long-phase response in one run with a PWL clock,
       8 held taps in place of 12 (section 5)
     - Kept. Two transients a current in place of four, 41 % fewer Newton iterations
   * - Resonator samples: the same, with the ringing carried on by the AR(2) fit
     - eps_res of tt sample 2 moved by 0.019 %, not kept. The runs stop after their last
       held output instead, 7 % fewer Newton iterations
   * - Time step bound of 2 ns in place of 1 ns in the integrator samples
     - 19 % less CPU time, but eps_s moved by up to 0.0024 %, not kept

5. Transients of a mismatch sample
----------------------------------

A mismatch sample is judged on ``integrator.eps_mem_pct`` and ``resonator.eps_res_pct`` at
the 1 FS pulse at both currents. The integrator testbench runs two transients for each
current in a sample, in place of four, and the resonator testbench keeps its four, each
stopped at the ph1 fall just after its last held value. The nominal runs are unchanged.
The transients of one current are listed below.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Transient
     - Clock
     - Held values used
     - Stop (us)
   * - integrator
     - pulse run ``int_j100_t100``
     - 100 ns
     - taps of clocks 2 to 9
     - 0.95
   * - integrator
     - long-phase run ``int_j100_long``
     - 100 ns, with ph2 of clock 3 and ph1 of clock 4 at 150 ns
     - taps of clocks 2 and 3 (offset) and 4 (pulse)
     - 0.65
   * - resonator
     - ``res_j100_t100_base``, no pulse
     - 100 ns
     - output of clock 3
     - 0.35
   * - resonator
     - ``res_j100_t300_base``, no pulse
     - 300 ns
     - output of clock 3
     - 1.05
   * - resonator
     - pulse run ``res_j100_t100`` with the common-mode pulse
     - 100 ns
     - outputs of clocks 2 to 15
     - 1.55
   * - resonator
     - ``res_j100_t300``
     - 300 ns
     - output of clock 3
     - 1.05

The long-phase run of the integrator takes its pulse in clock 3, two clocks later than
the pulse run. Up to clock 3 it is the same transient as the former run without the pulse,
so its tap in clock 2 is the offset under the pulse run's first held value. The offset
ramp is carried straight on from clocks 2 and 3 to the long-phase response in clock 4.
Only the two phases that carry the pulse into the held tap last 150 ns, as in the former
300 ns run, and every other phase lasts 50 ns. The testbench script writes that clock by
turning each clock source and the input pulse into a PWL source with ``alter`` after the
``reset`` of the run. With ph1 of clock 3 stretched as well the figures moved by less
than 0.0005 %. The pole fit uses the taps of clocks 4 to 9 in place of 4 to 13. On the
raw files of the former runs (nominal and both samples, both currents) the shorter fit
gave eps_gq within 0.0004 % of the longer one at tt and ss_hot, and within 0.0032 % at
ff_cold.

The same scheme does not serve the resonator. A long-phase run with its pulse in clock 5
or 6 and the offset ringing carried on from the clocks ahead of it was tried (resonator
design notes). In sample 2 at tt its response differed from that of the 300 ns run by 12
to 16 nA at J = 100 uA, which moved eps_res by 0.019 %. The output also moves by about
20 nA in the clock that samples the pulse, so that clock cannot give the offset. With
fewer than 14 held outputs the resonator fit moved by up to 0.05 %, so the pulse run
keeps them.

The figures of the two samples at tt before and after the change are given below
(``signoff sim signoff/modulator.toml BENCH --corner tt --samples 2``, si_int2 and si_int1
as schematics, runs ``build/time/int_base_tt`` and ``build/time/int_new_tt``). The figures
of the nominal run at tt are the same to the last printed digit.

.. list-table::
   :header-rows: 1

   * - Sample, current
     - eps_gq (%)
     - eps_s (%)
     - eps_mem (%)
   * - 1, 100 uA
     - -0.0508, now -0.0505
     - -0.0155, now -0.0146
     - -0.0663, now -0.0651
   * - 1, 125 uA
     - -0.0549, now -0.0547
     - -0.0080, now -0.0083
     - -0.0629, now -0.0630
   * - 2, 100 uA
     - 0.0022, now 0.0025
     - -0.0165, now -0.0163
     - -0.0144, now -0.0138
   * - 2, 125 uA
     - 0.0014, now 0.0017
     - -0.0085, now -0.0112
     - -0.0071, now -0.0095

The largest change, 0.0027 % in eps_s of sample 2 at 125 uA, is 1.3 nA on a held
response of 50 uA. Taps that should be equal in two runs differ by up to 0.6 nA when only
the later breakpoints of the runs differ. Every figure of the resonator samples at tt
(eps_res, eps_s and eps_mem_res at both currents, common-mode decay, pulse signs and the
lowest dump voltage) is the same to the last printed digit (runs ``build/time/res_base_tt``
and ``build/time/res_trim_tt``). So are those of sample 1 at ss_hot, from the former and
the present script run outside ``signoff`` on that sample's header and netlist
(``build/time/exp/pairC_old`` and ``pairC_new``).

At ss_hot, where the phases settle slowest, the integrator samples moved by at most
0.0004 % (runs ``build/time/int_base_sshot`` and ``build/time/int_new_sshot``), as the
table below shows. The nominal run at ss_hot is again the same to the last printed
digit.

.. list-table::
   :header-rows: 1

   * - Sample, current
     - eps_gq (%)
     - eps_s (%)
     - eps_mem (%)
   * - 1, 100 uA
     - -0.0480, now -0.0482
     - -0.0779, now -0.0776
     - -0.1259, now -0.1258
   * - 1, 125 uA
     - -0.0195, now -0.0193
     - -0.0479, now -0.0476
     - -0.0673, now -0.0669
   * - 2, 100 uA
     - -0.0151, now -0.0152
     - -0.0814, now -0.0813
     - -0.0965, now -0.0965
   * - 2, 125 uA
     - 0.0132, now 0.0132
     - -0.0481, now -0.0484
     - -0.0349, now -0.0352

At ff_cold the integrator samples moved by at most 0.0032 % (runs
``build/time/int_base_ffcold`` and ``build/time/int_new_ffcold``), and the nominal run
is again the same. Most of that is in eps_gq, whose fit at ff_cold scatters by up to
0.003 % between windows of 8, 10 and 12 taps of the same raw file.

.. list-table::
   :header-rows: 1

   * - Sample, current
     - eps_gq (%)
     - eps_s (%)
     - eps_mem (%)
   * - 1, 100 uA
     - 0.0341, now 0.0341
     - -0.0012, now 0.0009
     - 0.0329, now 0.0351
   * - 1, 125 uA
     - -0.0041, now -0.0031
     - 0.0009, now 0.0017
     - -0.0032, now -0.0014
   * - 2, 100 uA
     - 0.1101, now 0.1069
     - 0.0016, now 0.0030
     - 0.1117, now 0.1099
   * - 2, 125 uA
     - 0.0821, now 0.0802
     - -0.0002, now 0.0006
     - 0.0819, now 0.0808

Every transient of these testbenches now ends with ngspice's ``rusage``, so each run's
log gives the CPU time, Newton iterations and time points of each transient. The cost of
one sample run is given below. Iterations and time points are the sums over the
transients of tt sample 1. The machine ran other simulations throughout (load average 5
to 10 on 8 cores), which makes CPU times taken at different moments differ by up to 1.7
times. The CPU times were therefore taken with the former and the present run of one
sample going side by side, each under ``/usr/bin/time``, on sample 1 at tt unless marked.

.. list-table::
   :header-rows: 1

   * - Sample run
     - Transients
     - Newton iterations
     - Time points
     - CPU side by side (s)
     - Run in ``signoff sim`` (s)
   * - integrator, former
     - 8
     - 62,425
     - 21,037
     - 146.6
     - 91.5 and 84.0 (tt), 152.2 and 142.1 (ss_hot)
   * - integrator, present
     - 4
     - 36,686 (35,241 at ss_hot)
     - 12,083
     - 87.3
     - 47.3 and 53.0 (tt), 56.4 and 70.0 (ss_hot)
   * - resonator, former
     - 8
     - 80,945
     - 26,694
     - 221.6, 220.0, 278.5 (ss_hot)
     - 199.9 and 205.5 (tt)
   * - resonator, present
     - 8
     - 75,250
     - 24,916
     - 224.6, 247.2, 190.1 (ss_hot)
     - 256.0 and 264.2 (tt)

The integrator's sample run takes 41 % fewer Newton iterations and 40 % less CPU time.
The resonator's takes 7 % fewer iterations. Its three side-by-side CPU times scatter
from 32 % less to 12 % more, so the load hides its gain, and its runs in ``signoff sim``
were taken while the machine was busier. The iteration counts are the figure to plan
with. At the rates of the quiet CI run in section 1 (a sample about 45 % of a nominal
run, 71 CPU minutes for the integrator and 175 for the resonator) this saves about 22
CPU minutes of the integrator and about 10 of the resonator, some 4 minutes of a CI run
on 8 cores. That is an estimate from this section's counts, not from a CI run.

6. Clean-clone CI run with the extracted core
---------------------------------------------

The clean-clone CI run of commit ``4239eb6`` (``bash .ci/run`` with an empty HOME, on this
8-core machine with nothing else running) passed in 4,100 s. It printed SIGNOFF OPEN for
``signoff/modulator.toml``, SIGNOFF PASS for ``signoff/si_int2.toml`` and 67 passed unit
tests, and ``make extract`` printed 197 fingers merged into 83 devices with all 870 wiring
capacitors. ``scripts/run_times.py`` printed the run times below (minutes of one thread a
run). Every run holds the extracted si_int2, and the modulator's steps are bounded to
0.5 ns.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Mismatch samples
     - Total (min)
     - Longest run (min)
     - Time limit (min)
   * - modulator
     - 4
     - 0
     - 153.8
     - 40.2 (ff_cold)
     - 60
   * - resonator
     - 36
     - 32
     - 234.7
     - 18.6 (ss_cold)
     - 45
   * - integrator
     - 36
     - 32
     - 67.5
     - 6.1 (ss_cold)
     - 30
   * - stability
     - 4
     - 0
     - 57.9
     - 21.9 (ss_cold)
     - 50
   * - comparator
     - 4
     - 0
     - 5.5
     - 1.7 (ss_cold)
     - 30
   * - clkgen
     - 4
     - 0
     - 4.9
     - 1.3 (ss_cold)
     - 30
   * - si_input
     - 4
     - 0
     - 0.7
     - 0.2 (ss_cold)
     - 30

The testbench runs took 525 minutes of one thread. The whole-modulator runs started first
and ended after about 41 minutes. The resonator samples and then the integrator samples
filled the cores to the end of the run. Against the review's clean-clone run of the
schematic (3,557 s with 331 minutes of runs), the extracted core and the 0.5 ns bound add
about 190 minutes, and the shorter integrator samples save only part of that.

Every run but the whole modulator's stays within half its time limit. A whole-modulator run
takes 37 to 40 minutes of one core with all eight cores busy, so the CI run cannot be
shorter than that, and the aim of 45 minutes needs about 330 minutes of runs in all. The
row ``ci_time`` stays in ``signoff/pending`` with these figures.

7. Clean-clone CI run with the changed stability testbench
-----------------------------------------------------------

The clean-clone CI run of commit ``11ddce4`` (``bash .ci/run`` with an empty HOME, on this
8-core machine with nothing else running) passed in 4,647 s. It printed SIGNOFF OPEN for
``signoff/modulator.toml``, SIGNOFF PASS for ``signoff/si_int2.toml`` and 72 passed unit
tests. Its circuits are those of ``4239eb6``. The stability testbench gained the folded
cell's loops and wraps every margin into +-180 degrees, and its decks of the telescopic
cell are unchanged. ``scripts/run_times.py`` printed the run times below (minutes of one
thread a run).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Mismatch samples
     - Total (min)
     - Longest run (min)
     - Time limit (min)
   * - modulator
     - 4
     - 0
     - 181.2
     - 47.7 (ff_cold)
     - 60
   * - resonator
     - 36
     - 32
     - 246.7
     - 21.4 (ss_cold)
     - 45
   * - integrator
     - 36
     - 32
     - 79.0
     - 6.7 (ss_cold)
     - 30
   * - stability
     - 4
     - 0
     - 70.0
     - 26.9 (ss_cold)
     - 50
   * - comparator
     - 4
     - 0
     - 7.2
     - 2.0 (ss_cold)
     - 30
   * - clkgen
     - 4
     - 0
     - 6.3
     - 1.7 (ss_cold)
     - 30
   * - si_input
     - 4
     - 0
     - 1.3
     - 0.4 (tt)
     - 30

The runs took 591.5 minutes in all, 13 % more than in section 6 for the same decks, and
the whole-modulator runs took 2,603 to 2,850 s of CPU. The cause was not taken apart. The
whole-modulator and stability runs stay past half of their limits, so ``ci_time`` stays
pending.


8. Clean-clone CI run of commit 3996144
---------------------------------------

The clean-clone CI run of commit ``3996144`` (``bash .ci/run`` with an empty HOME and
``../shared`` beside it, on this 8-core machine with nothing else running) passed in
2,129 s. It printed SIGNOFF OPEN for ``signoff/modulator.toml``, SIGNOFF PASS for
``signoff/si_int2.toml`` and 72 passed unit tests. Its circuits and testbenches are those
of ``11ddce4``, and its results table reads row for row as that run's.
``scripts/run_times.py`` printed the run times below (minutes of one thread a run).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Mismatch samples
     - Total (min)
     - Longest run (min)
     - Time limit (min)
   * - modulator
     - 4
     - 0
     - 78.6
     - 20.5 (ff_cold)
     - 60
   * - resonator
     - 36
     - 32
     - 117.2
     - 10.1 (ss_cold)
     - 45
   * - integrator
     - 36
     - 32
     - 32.3
     - 2.6 (ss_cold)
     - 30
   * - stability
     - 4
     - 0
     - 33.9
     - 12.8 (ss_cold)
     - 50
   * - comparator
     - 4
     - 0
     - 2.9
     - 0.9 (ss_cold)
     - 30
   * - clkgen
     - 4
     - 0
     - 3.0
     - 0.8 (ss_cold)
     - 30
   * - si_input
     - 4
     - 0
     - 0.5
     - 0.1 (tt)
     - 30

The runs took 268.4 minutes in all, against 591.5 in section 7 for the same decks. The
whole-modulator run at tt took the same 393,183 Newton iterations as in ``11ddce4``'s
run, in 1,167 CPU s against 2,760 (1,150 to 1,225 s at the four corners). So the CPU
time of a run follows the machine's speed, which changed between the two runs; the cause
was not taken apart. In this run every run stays within half of its limit and CI within
the goal of 45 minutes, but not within the specification's aim of 30, and the
whole-modulator run stays past its budget of 900 CPU s.
