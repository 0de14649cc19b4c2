Stability testbench notes
=========================

1. Testbench
------------

``benches/stability.py`` is a command testbench on cells si_int1, si_int2 and
si_input. It breaks every feedback loop by Tian injection (a voltage and a
current probe at one point) with the clock phases frozen, and prints each
loop's phase margin as ``pm_<loop>_<case>_<current>_deg`` with its unity-gain
frequency. The loops are listed in the table below.

==================  ================================================  =====================
Loop                Broken at                                         Cases
==================  ================================================  =====================
Booster             ``cgp``, ``cgn`` of cells A and B                 rest and large states
CMFB                sense gates of both cells, both sides             rest and large states
si_input amplifier  ``ap``, ``an`` (gate of the regulated cascode)    rest
si_input mirror     gates driven by ``gp``, ``gn``                    rest
==================  ================================================  =====================

Each integrator is probed inside ``resonator`` (``cells/resonator.spice``), so
its input node carries the other integrator's tap, the wire loads and the
output switches, as in bpsd_core. The resonator input sits behind 10 MOhm and
40 fF (the current outputs of the input stage and DAC), and its outputs go to
1.4 V. si_input sits between the mixer model of its testbench (20 kOhm and
0.5 pF, DC blocked) and an integrator input at 1.2 V with 40 fF. Both phases
and both currents (ib 10 and 12.5 uA, J = 100 and 125 uA) are run.

The same testbench runs on the folded memory cell (Folded memory cell design
notes). The cell in use is told apart by the ports of ``si_memcell``: the
folded pair has the gate ports ``gap`` and ``gbp``, the telescopic cell has
``iop`` and the boosters. Section 11 gives the loops of the folded cell and
section 12 its start-up check.

2. Operating points
-------------------

2.1 Rest
~~~~~~~~

A held gate has no DC path. At rest every memory gate gets 1 GOhm to its own
drain, which gives it the voltage it sampled, and is open above 1 kHz. An
operating point is solved once per phase and current, and its node voltages
are passed to the probed decks as ``.nodeset`` lines, which cuts each
probed deck to about a third of its time.

2.2 Held states of +-80 % of J
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The large states are reached as the loop reaches them. From the rest point of
ph2, a pulse of 80 % of J a side (80 and 100 uA) is driven into the resonator
input in ph1 and sampled by I1's cell A through the kit's input and memory
switches. The response is then followed through eight frozen phases. In each
phase the sampling cells keep their gates on their drains through 1 GOhm.
Each holding cell's gates are tied through 1 GOhm to a DC level equal to the
voltage that they settled to when the cell sampled in the phase before, which
stands in for the charge on the gate. It carries no current at the operating
point and is open above 1 kHz. The states are read from the memory
devices' drain currents as ``(Ip - In) / 2J``. The table below gives them at
tt and J = 100 uA (percent of J, with the shared pair ``x`` of each
integrator in volts).

====  =====  ======  ======  ======  ======  ===========  ===========
Step  Phase  I1 A    I1 B    I2 A    I2 B    I1 xp / xn   I2 xp / xn
====  =====  ======  ======  ======  ======  ===========  ===========
0     ph1    +79.9   +0.0    -0.0    +0.0    1.419/0.924  1.198/1.198
1     ph2    +79.9   -79.9   -79.8   -0.0    0.893/1.408  0.894/1.408
2     ph1    -79.4   -79.9   -79.8   +79.8   0.875/1.401  1.413/0.908
3     ph2    -79.4   +79.4   -0.2    +79.8   1.415/0.919  1.187/1.189
4     ph1    -79.8   +79.4   -0.2    +0.2    0.917/1.416  1.201/1.200
5     ph2    -79.8   +79.7   +79.5   +0.2    1.409/0.898  1.408/0.897
6     ph1    +78.8   +79.7   +79.5   -79.4   1.398/0.876  0.910/1.412
7     ph2    +78.8   -78.8   +0.5    -79.4   0.923/1.414  1.190/1.187
====  =====  ======  ======  ======  ======  ===========  ===========

For each integrator and phase, the steps where the holding cell is most
positive (``p80``) and most negative (``m80``) are probed. Where the sampling
cell peaks in another step, that step is probed too (``sp80``, ``sm80``). This
adds steps 1 and 5 for I2 in ph2, where its holding cell is near zero but the
pair swings fully, and step 4 for I1 in ph1. The steps fall at the same
places at every corner and current.

3. The CMFB loop of a pair
--------------------------

Both cells of an integrator sense the same pair, so the CMFB is broken at both
sides at once. At a large state the two sides differ, and a common-mode probe
read on one side no longer gives the loop gain. Every path from the sense
gates back to the pair runs through the CMFB node of a cell, and both cells
see the same gate voltages, so the loop matrix has rank one. Each side is
probed with the other side closed, which gives T+ and T-, and the loop gain
is

    T = (T+ + T- + 2 T+ T-) / (1 - T+ T-)

(``bpsd/loopgain.py``, tested in ``tests/test_loopgain.py``). At rest it
returns the figures of the earlier common-mode probe to 0.02 degree, and the
``p80`` and ``m80`` cases, which are mirror images, agree within 0.04 in loop
gain at tt. The loop gain at 10 kHz is printed for every CMFB case
(``gain_<loop>_<case>_<current>``).

The margin is the least over every unity crossing of the sweep, taken into
the range of -180 to +180 degrees, because a loop that starts near 180 degrees
unwraps a whole turn away. A loop whose
gain stays below 1 over the whole sweep has no unity crossing. It is stable but
does not regulate, so it has no phase margin to judge, and the worst margins
are taken over the cases that cross. Its lost regulation is judged by the loop
gain at 10 kHz, which is printed for every booster and CMFB case
(``gain_<loop>_<case>_<current>``). The own row ``cmfb_gain`` holds the least CMFB
loop gain over rest and both states at 2.3 or more, which keeps a cell's
common-mode transmission 1/(1 + T) at 0.3 or less. The booster's loop gain is
printed without a row, because its loss at large states shows in ``eps_mem``.

4. Printed figures
------------------

The figures below are printed in addition to the per-loop margins.

========================  ====================================================
Figure                    Meaning
========================  ====================================================
``pm_booster_deg``        worst booster margin over rest and large states
``pm_cmfb_deg``           worst CMFB margin over rest and large states
``pm_input_deg``          worst si_input loop
``pm_<kind>_rest_deg``    worst at rest (kind booster or cmfb)
``pm_<kind>_large_deg``   worst at +-80 % of held state
``gain_<kind>_rest``      lowest loop gain at 10 kHz at rest
``gain_<kind>_large``     lowest loop gain at 10 kHz at large states
``gain_<kind>``           lowest loop gain at 10 kHz over both (row ``cmfb_gain``)
``state_<case>_pct``      held (or, for ``s`` cases, sampled) state probed
``startup_*``             start-up of the folded cell at ss_cold (section 12)
``cpu_s``                 CPU time of the ngspice runs
========================  ====================================================

A comment line names the worst case of each kind, with its step and states.

5. Results
----------

The table below gives the figures of ``signoff sim signoff/modulator.toml
stability --corner C --samples 0`` on the schematic, with the testbench of this
change.

========  ========  ========  ========  ========  ========  ========  ========
Corner    Booster   Booster   CMFB      CMFB      CMFB      CMFB      Input
          rest      large     rest      large     gain      gain
                                                  rest      large
========  ========  ========  ========  ========  ========  ========  ========
tt        82.96     80.87     91.10     none      2.356     0.877     63.73
ss_cold   81.80     80.53     84.01     none      2.383     0.853     63.99
ss_hot    82.10     none      58.18     none      2.416     0.482     66.53
ff_cold   83.10     81.59     92.36     none      2.318     0.912     59.97
========  ========  ========  ========  ========  ========  ========  ========

Margins are in degrees. "none" marks a worst case without a unity crossing.
The testbench now takes the worst margin over the cases that cross, which are
90.2, 83.3, 59.7 and 91.7 degrees (CMFB, large) and 80.9, 80.5, 75.6 and 81.6
degrees (booster, large) at tt, ss_cold, ss_hot and ff_cold, read from the same
runs. A rerun at ss_hot with that rule printed ``pm_booster_deg`` 75.64,
``pm_cmfb_deg`` 58.18, ``gain_cmfb`` 0.482 and ``gain_booster`` 0.005. At rest the worst booster is cell B of I2 in ph1 at J = 125 uA, the
worst CMFB is I2 while it samples (ph2) at J = 125 uA, and the worst input
loop is the mirror loop.

6. CMFB collapse at +-80 % of held state
----------------------------------------

Cause. The CMFB senses the shared pair ``x`` with one pmos pair a side
(``XMS1``/``XMS3``, 8 um / 1 um, 10 uA tail) against ``vref``. The sampling
cell's gate sets ``x``, and at a state of 80 % of J its two sides carry 0.2 J
and 1.8 J. At tt and J = 125 uA the pair then sits 0.354 V below and 0.238 V
above ``vref`` (0.334 V and 0.206 V at ss_cold), and the sense transconductance
falls to 15 % of its rest value on one side and 56 % on the other (table
below). At tt and J = 100 uA (step 6) the low side's pair is steered to 9.81
of 9.95 uA and the high side's to 1.14 uA. The sum of both sides rises from
9.85 to 10.95 uA, which moves J from 98.7 to 109.0 uA.

The loop gain at 10 kHz falls from 2.4 at rest to between 0.85 and 1.4 where
the pair swings by a state of 80 % of J (0.48 at ss_hot, where the state
overshoots to 87 %). It is below 1 in I1 in ph1 at every corner, where both
cells carry the same sign (steps 2 and 6), in I1 in ph2 at ss_cold and
ss_hot, and in I2 while it samples a full state (steps 1 and 5) at ss_cold,
ss_hot and at tt with J = 125 uA, as the third review's C2 found at ss_cold.
At ss_hot and J = 125 uA the same I2 cases start at 0.89 and 0.93 and peak
at 1.16 near 16 MHz, which gives a crossing with 96 and 99 degrees.
A CMFB whose loop gain is below 1 passes more than half of a common-mode
error, which is consistent with the common-mode drift that the resonator
testbench shows at the pulse of 80 % of J.

Where the pair swings and the loop still crosses unity, its margin is large
(128 to 171 degrees), because the sense pair's gain is gone and with it the
crossover. Where I2 holds a full state while its sampling cell is near zero
(steps 3 and 7), the pair does not swing, and loop gain and margin stay near
their rest values (59.7 degrees at ss_hot and J = 125 uA, against 58.18 at
rest). Stability is therefore not the fault. The lost loop gain is.

Fix, in figures. The sense must stay linear from 0.36 V below to 0.24 V above
``vref`` at every corner and keep its transconductance there. A DC sweep of one
sense side at its operating point (drain at the rest level of ``sum``, tail
from ``ib``, J = 125 uA) gives the transconductance at the two ends of that
range against its rest value in the table below (a scratch deck beside the
testbench, tt and ss_cold).

===============================  ========  ====================  ====================
Sense side                       gm rest   At -0.36 V            At +0.24 V
===============================  ========  ====================  ====================
8 um / 1 um, tail 2 um / 2 um    24.6 uS   0.15 (ss_cold 0.06)   0.56 (ss_cold 0.41)
2 um / 4 um, tail 2 um / 2 um    7.6 uS    0.99 (ss_cold 1.14)   0.90 (ss_cold 0.79)
===============================  ========  ====================  ====================

A longer pair holds its transconductance over the range, but its larger
gate-source voltage pushes the tail pmos out of saturation, so at ss_cold the
tail conducts only 7 of 12.5 uA, and the rest transconductance falls to a
third. The rest loop gain is only 2.4 already, which is about the least that
keeps the common-mode transmission of a cell at 0.3 (first review R2), so a
sizing change alone trades the collapse for a loop that misses at rest. What
the figures call for is a sense that stays linear over about +-0.4 V and a
loop gain of at least 2.3 at +-80 % of J at every corner, which means more
loop gain at rest than today. Source degeneration of the sense devices
(estimated near 40 kOhm each, which takes 0.2 V of the tail's headroom)
together with more gain after the sum node, or a sense stage at a lower level,
would do it. Each of these changes the cell's topology and needs its review
first, so none is made here.

7. Boosters at large states
---------------------------

At tt, ss_cold and ff_cold the booster margins at large states are 80.5
degrees or more. A holding cell whose side carries 1.8 J has its nmos cascode
in triode (I2 step 6 at tt: drain 0.910 V, memory drain 0.832 V, third review
C1), and its booster loop then starts near -170 degrees at 10 kHz with a gain
of 61. A frozen-phase transient of that state with a 1 uA kick on ``cgap`` and
a 2 uA kick on ``xp`` settled back within 0.4 us, so the loop is stable, and
its margin is read at the crossing (92 degrees at 3.0 MHz).

At ss_hot the boosters of I1 fail at large states. With cell A holding
+79.7 % of J at J = 100 uA (step 1), its booster on the 1.8 J side has a loop
gain of 0.264 at 10 kHz and no unity crossing. The shared pair sits at
0.890 V, the memory drain at 0.842 V and the cascode gate at 2.598 V of
3.0 V, so the booster output is at its upper limit, the cascode has 48 mV
across it, and the memory device (gate 1.533 V) is in triode as well. Eight
booster cases of I1 and one of I2 have no crossing at ss_hot, down to a loop
gain of 0.005. At J = 125 uA the frozen chain also overshoots, to states
between -88.1 % and +86.7 % of J, because the integrators' gain errors grow
at large states at ss_hot (resonator notes). This is the headroom fault of the
third review's C1, and its fix is the cell that keeps every device saturated
from -0.8 J to +0.8 J. The booster itself is not short of margin.

8. Run time
-----------

The testbench runs once per corner in CI. The table below gives the CPU time
(user and system) of one run on the shared 8-core machine at a load average
of 6 to 7, which moves such figures by about a third. The earlier testbench
was run on the same netlists and headers, and at tt the two were started
together.

========  ========================  ==========================
Corner    At rest only, 48 decks    Rest and large, 178 decks
========  ========================  ==========================
tt        181 s                     253 s
ss_cold   255 s                     273 s
ss_hot    185 s                     265 s
ff_cold   241 s                     282 s
========  ========================  ==========================

On a quiet machine the earlier testbench took 143 s at tt. The twenty
operating points of the held-state chain take about 45 s. The probed decks
start from nodesets and switch their probes with ``alter``, because
``alterparam`` needs a ``reset``, which parses the circuit again for every
run. A probed deck then takes about a third of its earlier time, and the
testbench runs 3.3 times as many at 1.1 to 1.4 times the CPU time.

9. Earlier findings
-------------------

The CMFB of si_int2 sampling at J = 125 uA at ss_hot had 55.004 degrees at
53.5 MHz while si_int2's schematic carried its wire-load estimate. Measured on
si_int2 alone with an ideal high-resistance input the same loop had
60.0 degrees. The real input node carries I1's tap drains and 30 fF of wire
more, which adds phase lag at the crossover. Without the estimate (taken out
for LVS) the same loop has 58.18 degrees, so the margin depends on the input
node's wiring by about 3 degrees, and the drawn cell, whose CMFB nets carry 45
to 55 fF of wiring (layout notes), must be checked again when its extracted
netlist returns to the decks. A mend, not made because the memory cell is
shared by every row: move the CMFB crossover down with a larger dominant-pole
device (``XMJP``/``XMJN`` and ``XMZ``) or a small MIM capacitor on the
``cmfb`` node, checked against ``resonator_cm_decay``.

si_input's cascode-amplifier loop had 31 degrees at tt (36 at ss_hot) before
its compensation capacitors were enlarged (si_input notes).

10. The extracted si_int2
-------------------------

With the merged extraction of si_int2 in the netlist, the testbench was run at
the four corners (``signoff sim signoff/modulator.toml stability``, one host
shared by eight runs). The extracted integrator has no ``si_memcell`` inside,
so its loops are broken on the nets that the schematic's memory cells reach.

========  ============  ============  ============  ===========  ========
Corner    pm_booster    pm_cmfb       gain_cmfb     pm_input     Run
========  ============  ============  ============  ===========  ========
tt        82.93         87.39         0.604         63.73        11 min
ss_cold   81.77         82.98         0.300         63.99        24 min
ss_hot    83.35         49.79         0.528         66.53        6 min
ff_cold   82.35         89.03         0.663         59.97        23 min
========  ============  ============  ============  ===========  ========

The CMFB of the drawn si_int2, sampling in ph2 at J = 125 uA at rest, has
49.79 degrees at ss_hot (66.63 at 100 uA), against 58.18 on the schematic
without wiring. This is the dependence on the input node's wiring that
section 9 foresaw, and the row ``pm_cmfb`` is pending. The mend of section 9
changes the drawn cell, and the folded cell, whose CMFB is a replica loop with
its own dominant pole, replaces this loop.

The least CMFB loop gain is si_int1's in ph1 at J = 125 uA (0.30 at ss_cold
even at rest, against 2.3 to 2.4 at rest before). The cause was not isolated.
Only si_int2 changed, and its x2 tap feeds si_int1's shared node. At ss_cold 80 of the 148 decks and at tt 42 fail the
operating point by gmin and source stepping and fall back to a transient
operating point, which takes most of the run time at the cold corners. The
testbench's time limit is 50 minutes, twice the longest run.

11. The folded memory cell
--------------------------

11.1 Loops
~~~~~~~~~~

The folded pair (``si_memcell`` in ``cells/candidates/folded/``) holds both
memories of an integrator, the folding path and the CMFB in one instance. It
has no booster. Its regulation loop is the memory loop of the cell that
samples: gate, memory, shared node, folding cascode, folding node and the
closed memory switch back to the gate. That loop sets the settling and the
output conductance of the sampling cell, as the booster loop does in the
telescopic cell, so its margins are printed as the booster figures and read by
the locked row ``pm_booster``. The loops are listed in the table below.

================  ===========================================  ========================
Loop              Broken at                                    Cases
================  ===========================================  ========================
Memory, cell A    ``gap`` and ``gan`` at once, in antiphase    phase in which A samples
Memory, cell B    ``gbp`` and ``gbn`` at once, in antiphase    phase in which B samples
CMFB              ``cmfb`` inside the pair                     both phases
================  ===========================================  ========================

Every gate on a broken gate net moves to the probe side, in the pair (the
memory) and in the integrator (the taps and, on cell B, their gate-load
copies). A memory loop broken on one side alone closes again through the CMFB
replicas, so both sides are broken and driven in antiphase, and the loop gain
is taken from the differences of the two sides. A memory loop is open while its
cell holds, so it is probed only in the phase in which its cell samples. Cell A
of si_int1 and cell B of si_int2 sample in ph1, the other two in ph2. The CMFB
is broken at its node, with its diode left on the driven side. Every loop is
probed at rest and at the held states of section 2.2, both currents, inside the
resonator with the loads of bpsd_core. Loops are named
``<integrator>_<cell>_memory`` and ``<integrator>_cmfb``.

11.2 Held gates
~~~~~~~~~~~~~~~

A held gate of the folded pair returns through its 1 GOhm fixture to the
folding node, which is the voltage that it sampled. Through the folding node,
that resistor closes the held cell's own memory loop, and its loop gain of
about 2000 keeps that loop closed far above the 1 kHz corner of the resistor
and the gate. The held cell then acts as a diode on the folding node below
about 300 kHz, and the memory loop of the sampling cell read 14.5 instead of
1790 at 10 kHz (ss_hot). In the probed decks at rest, each held gate is
therefore held through 1 GOhm at the level that the operating point gives it,
as at the large states. The operating point is not changed by this.

11.3 Results
~~~~~~~~~~~~

The table below gives the figures of ``signoff sim
benches/candidates/folded.toml stability --corner C --samples 0 -j 1 --out
build/runs/stability-C-folded``, on the schematic of the folded cell (candidate
9 of the folded cell notes), at each corner. CPU is the testbench's ``cpu_s``
(user and system time of its ngspice runs) on the shared host.

========  ==========  ==========  ==========  ==========  =========  ========  ======
Corner    pm_booster  pm_booster  pm_cmfb     pm_cmfb     gain_cmfb  pm_input  CPU
          rest        large       rest        large
========  ==========  ==========  ==========  ==========  =========  ========  ======
tt        33.72       42.76       50.34       35.60       2.471      63.73     137 s
ss_cold   32.16       38.88       11.07       32.52       2.446      63.99     277 s
ss_hot    30.19       35.33       19.39       36.45       2.418      66.53     125 s
ff_cold   35.09       46.37       52.26       41.20       2.486      59.97     139 s
========  ==========  ==========  ==========  ==========  =========  ========  ======

``pm_booster``, ``pm_cmfb`` and ``pm_input`` are the least of rest and large,
in degrees. The ss_cold run includes the start-up transients of section 12 (135
s). The least margin of each loop over rest, large states and both currents is
given in the table below, in degrees.

==========================  ======  =======  ======  =======
Loop                        tt      ss_cold  ss_hot  ff_cold
==========================  ======  =======  ======  =======
si_int1 memory A (ph1)      33.7    32.2     30.2    35.1
si_int1 memory B (ph2)      39.7    36.6     34.3    42.6
si_int2 memory A (ph2)      54.6    53.4     52.1    56.1
si_int2 memory B (ph1)      59.5    57.3     55.2    61.7
si_int1 CMFB (ph1)          90.8    91.0     92.8    89.6
si_int1 CMFB (ph2)          98.2    98.9     100.4   97.1
si_int2 CMFB (ph1)          96.7    98.0     100.7   94.6
si_int2 CMFB (ph2)          35.6    11.1     19.4    41.2
==========================  ======  =======  ======  =======

The CMFB loop gain at 10 kHz is 2.42 to 2.49 at every corner, state and phase,
so the row ``cmfb_gain`` is met. The rows ``pm_booster`` and ``pm_cmfb`` are
missed at every corner, for the two causes below. The memory loops of si_int2
at rest agree with the loop check of the folded cell notes (section 9), which
took si_int2 alone: cell B gives 59.5 degrees at 118 MHz at tt and 55.2 degrees
at 99.5 MHz at ss_hot there and here, and cell A, which here sees the x1 tap of
si_int1 on its input node, 54.6 against 57.4 degrees at tt.

11.4 Memory loops of si_int1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The memory loops of si_int1 have 30 to 40 degrees. The loop's dominant pole is
the gate node, and si_int1 carries one tap copy on the gates of cell A (and one
gate-load copy on cell B), against three in si_int2. At rest its loops
therefore cross over at 110 to 220 MHz, those of si_int2 at 80 to 140 MHz, and
the pole at the shared node costs more phase there. In a copy of the ss_hot
deck of cell A at J = 125 uA, an added gate load equal to the x2 tap of si_int2
(27/2.5 um, 20 fingers a side) moved the margin from 30.2 to 51.7 degrees and
the crossover from 124 to 74 MHz. Removing the wire-load estimates of si_int1,
or the x2 tap of si_int2 from its input node, moved it by less than 1 degree.
Cell A of si_int2 misses as well, by up to 3 degrees. The memory loop therefore
needs compensation at the gate or folding node, which moves the settling and
must be checked against eps_mem.

11.5 CMFB of si_int2 while it samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CMFB of si_int2 in ph2, where cell A samples, has 11 to 54 degrees, against
89 to 108 degrees in ph1 and in si_int1. Its loop gain rises above its
low-frequency value of 2.45 near 5 to 14 MHz, to as much as 95 at ss_hot, so
the loop with the CMFB broken is itself close to a resonance. In ph2 both taps
of si_int2 drive si_int1's input, which is parked on si_int1's dump, so their
outputs swing with the common mode of the gate. The tap cascodes, whose gates
sit on ``vbn``, can carry that swing into the bias lines ``vbn`` and ``vbcg``
of si_int2 (the ``vbn`` diode is stacked on ``vbcg``). ``vbcg`` sets the
folding sinks and the folding cascode gates, so a second common-mode path
closes around the CMFB. The runs that follow support this path, but the coupling
itself was not measured. In copies of the ss_hot deck at rest and J = 125 uA
(19.4 degrees), an ideal 1 uF on ``vbn`` or on ``vbcg`` of si_int2 gave 79.4
and 81.0 degrees, and the tap outputs on ideal 2.09 V sources gave 102.7
degrees. A 1 uF on ``ib`` or ``vref`` did not help (33.3 and 5.8 degrees). The
loop check of the folded cell notes held the tap outputs at ideal sources,
which is why it found 94 to 99 degrees. The fix is a stiffer ``vbn`` and
``vbcg`` in each integrator, or tap cascodes biased apart from the cell's own
lines, and it needs the review of the cell first.

11.6 Memory loops at held states
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Where the sampling cell carries a state of about 80 % of J, its memory loop
gain at 10 kHz falls from about 2000 to between 4 and 6, starting near 180
degrees, at every corner. A copy of the ss_hot deck of cell B of si_int2 at
step 6 (J = 100 uA), probed on each side alone, gave 1.8 on the 0.2 J side and
0.67 at 180 degrees on the 1.8 J side, so the loss is not caused by the
antiphase drive. The folding cascodes and sinks, both memories of each side and
their cascodes had their drain-source voltage above their saturation voltage at
that operating point. The folding sinks (0.47 against 0.34 V) and the memories
that carry 1.8 J (0.94 against 0.68 V) had the least room. The cause was not
isolated. The margin is read at the crossing, as for the telescopic boosters
(section 7), and the gains are printed as ``gain_booster``, which no row reads.
A loop that starts at 180 degrees with a gain above 1 can hide a second
operating point, so these states must be confirmed in the integrator and
resonator transients at 80 % of J.

11.7 Changes for the margins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three changes bring ``pm_booster`` and ``pm_cmfb`` above 55 degrees at the four corners
on the schematic, with ``cmfb_gain`` unchanged. Gate loads on both cells of si_int1 move
its memory loops to the crossover of si_int2's (section 11.4). Memory switches of 2 um
instead of 1 um move the pole of the switch and the gate above the crossover of every
memory loop. The tap cascodes of si_int2 have a bias line of their own, so the path of
section 11.5 is cut. The attempts, their figures at each corner and the devices changed
are given in the Folded memory cell design notes, section 11. The wider switches cost
eps_mem at ff_cold and the pulse signs of the resonator at ss_cold (same notes, section
6.11), so the switch part is not final. Candidate 13 keeps the switches of 1 um with the
other two changes, and its memory loops keep 50.1 to 54.4 degrees (same notes, section
12).

12. Start-up
------------

At ss_cold the testbench powers up the resonator of the stability decks from
zero, as the modulator testbench powers up the modulator: vdd ramps to its
corner value in 0.2 us, the bias currents follow from 0.2 to 0.3 us, reset is
held until 0.6 us, and the clock phases run from 0.2 us through 100 Ohm. The
inverted phases follow vdd. The transient runs to 2.6 us with steps of at most
0.5 ns, at both currents, on the folded cell only. At the end of every sampling
phase after reset, the common-mode current of each memory (``(Ip + In) / 2``)
is compared with its value at the operating point of the same phase at rest.
The figures are listed in the table below.

===============================  ====================================================
Figure                           Meaning
===============================  ====================================================
``startup_cm_error_<J>_pct``     largest common-mode error of a memory at 2.6 us, % of J
``startup_settle_<J>_us``        time after reset release until every memory stays
                                 within 5 % of J of its operating point
``startup_state_<J>_pct``        largest held differential state at 2.6 us, % of J
``startup_idle_<J>_ma``          supply current of the resonator over the last two
                                 clocks
``startup_ok``                   1 where every memory is within 5 % of J at 2.6 us
``startup_cpu_s``                CPU time of the two transients
===============================  ====================================================

A transient that fails or stops early makes the testbench exit with an error,
after it has printed every other figure. No row of the sign-off reads these
figures. The locked rows have no start-up row, and the project's own rows were
left unchanged while the folded cell is a candidate. The results of the ss_cold
run of section 11.3 (schematic) are given in the table below.

=======  ===============  ===========  ===========  ===========
J        CM error         Settled      State        Idle
=======  ===============  ===========  ===========  ===========
100 uA   0.87 %           0.60 us      0.00 %       2.369 mA
125 uA   0.50 %           0.15 us      0.00 %       2.958 mA
=======  ===============  ===========  ===========  ===========

Every memory comes up to its operating point, and ``startup_ok`` is 1. The idle
current is that of one resonator (both integrators and the output tap) at 3.0 V
and -40 C. The telescopic cell gets no start-up check, because the extracted
si_int2 has no device currents to read.

13. Not run
-----------

The following were not run with the folded cell:

* mismatch samples;
* the folded cell's drawing (``layout/candidates/si_int2_folded.py``) extracted;
* the start-up check at tt, ss_hot and ff_cold;
* a transient that confirms the held states of section 11.6.

With the telescopic cell and the extracted si_int2, the changed testbench was
run at tt only (``signoff sim signoff/modulator.toml stability --corner tt
--samples 0 -j 1 --out build/runs/stability-tt-telescopic``, 707 s of CPU).
Its netlists and decks are the same as before, and it printed
``pm_booster_deg`` 82.93, ``gain_cmfb`` 0.604 and ``pm_input_deg`` 63.73 as in
section 10. ``pm_cmfb_deg`` is 84.49 against 87.39. The CMFB of si_int2 at
step 5 (ph2, J = 125 uA) rises in phase by about 250 degrees through a peak of
12.5 near 4 MHz and crosses unity at 19.3 MHz with a phase of 264.5 degrees,
which was read as 444.49 degrees before the margins were wrapped (section 3).
A phase that rises through a peak points to a resonance of the loop with the
CMFB broken, and whether it holds poles in the right half plane was not
examined. With the wrap, the telescopic cell was run again on the extracted si_int2 at
tt, ss_cold and ff_cold (``signoff sim signoff/modulator.toml stability --corner C
--samples 0``). The figures are given in the table below, and at ss_hot a run with the
candidate's park switches in the resonator read 83.35 degrees, 49.8 degrees and 0.528.

=========  ==============  ===========  ==========
Corner     pm_booster_deg  pm_cmfb_deg  gain_cmfb
=========  ==============  ===========  ==========
tt         82.93           84.49        0.604
ss_cold    81.77           82.98        0.300
ff_cold    82.35           89.03        0.663
=========  ==============  ===========  ==========
