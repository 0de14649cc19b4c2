Folded memory cell design notes
===============================

The folded memory cell is a candidate for the integrators ``si_int1`` and ``si_int2``. It
lives in ``cells/candidates/folded/`` with the same subcircuit names and integrator ports as
the cells that the sign-off uses, and ``benches/candidates/folded.toml`` runs the project's
own testbenches on it. Its drawing is ``layout/candidates/si_int2_folded.py`` (Drawn folded
core of si_int2). It replaces the telescopic cell only together with that drawing. Figures
below come from the schematic unless a run on the drawing is named.

1. Topology
-----------

Both memories of an integrator drain into one shared node per side (``xp``, ``xn``). A pmos
folding source feeds that node with 3 J: a fixed 2 J copied from ``ib`` and J set by the
CMFB. A pmos common-gate cascode carries J from the shared node down to the folding node
(``fp``, ``fn``), where an nmos sink of J closes the path. The folding node is a high
impedance, and the memory switch of the cell that samples connects it to that cell's gate.
The memory loop (gate, memory, shared node, common-gate cascode, folding node) therefore
settles the memory current to the sum of the input, the other memory's held current and
the folding currents, while the shared node stays at the common-gate level for every
state. A memory drains into the shared node through its own nmos cascode, and so does
every tap device into its output, so neither the memories nor the taps see the receiver's
node or its steering-switch drop.

Cell A samples the input with cell B's held current, cell B copies cell A in the other
phase, and the taps copy cell A's gate, as in the telescopic cell. Both cells of an
integrator sit in one ``si_memcell``, which holds the folding path, both memories, their
switches and the CMFB. The integrators hold the bias, the dump, the input steering and the
taps.

The CMFB senses current, not voltage. One replica of the memory (a tenth of its width,
same length, same cascode) sits on each folding node, so it carries a tenth of the current
of the cell that samples. The sum of both replicas is mirrored with a gain of 1.25 into
the CMFB node, where it is compared with 3.5 units of ``vref``. The difference flows in a
pmos diode of one CMFB-source finger, and the node drives the CMFB part of the folding
sources. The sum is exactly the common-mode current of the sampled cell, so the sense
stays linear over the whole state swing. The diode sets the loop gain to 2.5, so that a
cell passes about 0.29 of its common-mode input (at most 0.3 by the Design review, section
1, R2, and a loop gain of at least 2.3 by the project's own row), and a pmos gate capacitor
makes the node the dominant pole.

The tap sources are pmos copies of the ``ib`` diode, and the CMFB holds the memory current
at ten units of a replica referred to ``vref``, which ``ib`` also feeds through a pmos copy
whose drain is cascoded to the level of the tap outputs. A tap's sink and source thus come
from one reference, and their difference is a mismatch term only (0.3 to 0.7 uA a side at
the operating point at tt, ss_hot and ff_cold). The dump is a common-gate node of its own at the
shared-node level (a source of J, a pmos common-gate device on ``vbcg`` and an nmos
diode), so a tap parked on the dump sees the same voltage as at its receiver.

2. Bias
-------

The bias lines of an integrator are listed in the table below, with their level at tt
(J = 100 uA, operating point of the integrator testbench).

.. list-table::
   :header-rows: 1
   :widths: 12 44 14

   * - Net
     - Source and use
     - Level at tt
   * - ``ib``
     - pmos diode at J/10 (4/2 um, Vov near 0.5 V); folding, tap, dump and reference
       sources
     - vdd - 1.24 V
   * - ``vref``
     - nmos diode at ib behind a cascoded pmos copy; CMFB reference
     - 1.20 V
   * - ``vbcg``
     - nmos diode at ib, Vov near 0.3 V; gate of the common-gate devices and of the
       folding sinks, and the level of the memory drains
     - 0.97 V
   * - ``vbn``
     - cascode replica stacked on ``vbcg``; gate of every nmos cascode of memories, taps
       and replicas
     - 2.02 V
   * - ``vbq``
     - nmos diode at ib; gate of the folding-sink cascodes only
     - 1.36 V
   * - ``vbt`` (``si_int2``)
     - a copy of the ``vbn`` stack; gate of the tap cascodes
     - as ``vbn``

Every bias line carries an nmos gate capacitor, because the gates on it see the folding
nodes swing by volts while no memory switch is closed (section 6.3). It is 20/5 um on
``vref`` and ``vbq``, and 40/5 um on ``vbcg`` and ``vbn`` (section 6.8). The tap cascodes of
``si_int2`` have a line of their own, ``vbt``, so that their common-mode swing in ph2 stays
off ``vbn`` and ``vbcg`` (section 6.9). That line has no bypass beyond the gates of the tap
cascodes, which keeps the drawn cell within its area. The taps of ``si_int1`` stay on
``vbn``.

3. Sizes
--------

The devices of one side are listed in the table below. J is 100 uA in resonator 1 and
125 uA in resonator 2, and every ratio is built from whole fingers of one width, so that
narrow-width effects cancel.

.. list-table::
   :header-rows: 1
   :widths: 22 22 10 40

   * - Device
     - W/L, fingers
     - Current
     - Reason
   * - Memory A and B
     - 13.5/2.5 um, 10
     - J +- 0.8 J
     - Vov 0.5 V at J, a quarter of the telescopic cell's gate area
   * - Memory cascodes
     - 32/0.8 um, 10
     - J +- 0.8 J
     - memory drain at the ``vbcg`` level (0.97 V at tt)
   * - Folding source, fixed
     - 80/2 um, 20
     - 2 J
     - twenty ``ib`` units
   * - Folding source, CMFB
     - 20/1 um, 10
     - J
     - ten units of the CMFB diode
   * - Common-gate cascode
     - 40/1 um, body to source
     - J
     - holds the shared node near ``vbcg`` + 1.05 V
   * - Folding sink and cascode
     - 30/2 um, 10; 64/0.8 um, 20
     - J
     - low Vdsat, so that the folding node can fall to the gate of 0.2 J
   * - x1 tap sink and cascode
     - 13.5/2.5 um, 10; 32/0.8 um, 10
     - J +- 0.8 J
     - copy of memory and cascode
   * - x1 tap source
     - 40/2 um, 10
     - J
     - ten ``ib`` units, no cascode (its drain moves by the receiver's switch drop only)
   * - x2 tap (``si_int2``)
     - twice the x1 tap
     - 2 J
     - as above
   * - Cell B gate load
     - 28/2.5 um (``si_int2``), 37.5/2.5 um (``si_int1``)
     - none
     - 0.7 of the tap gate area on cell A, as an inverted gate
   * - Cell A gate load (``si_int1``)
     - 28/2.5 um
     - none
     - the gate area of the taps of ``si_int2``, as an inverted gate (section 6.7)
   * - Memory switch
     - n 2/0.6 um with p 2/0.5 um, half-size dummies of each
     - none
     - transmission gate on the early phase, its pole above the memory loop's crossover
       (section 6.8)
   * - Input steering
     - n 10/0.6 um with p 20/0.5 um to the cell, p 10/0.5 um to the dump
     - none
     - transmission gates near 2.2 V, where the nmos half hardly conducts at 3.0 V
       (section 6.9)
   * - Replica and cascode
     - 1.35/2.5 um; 3.2/0.8 um
     - J/10
     - one finger of memory and cascode
   * - CMFB node
     - diode 2/1 um, reference 3.5 units of ``vref``, mirror 1.25, gate capacitor 20/5 um
     - 3.5 ib
     - loop gain 2.5, dominant pole that slews across its range within a phase
       (section 6.7)
   * - Dump
     - source 40/2 um, common gate 40/1 um, diode 29/5 um
     - J
     - common-gate node at the shared-node level
   * - Tap cascode line (``si_int2``)
     - pmos 4/2 um; nmos 3.2/0.8 um on 3/2 um
     - ib
     - copy of the ``vbn`` stack for the tap cascodes (section 6.9)

4. Review findings
------------------

The findings of the review of the folded memory cell (Design review, section 4) are
answered as shown in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - No.
     - Answer in this candidate
     - Run that judges it
   * - R-F1
     - Every tap device has its own nmos cascode on ``vbn``, so its drain is independent
       of the receiver's switch drop. The tap source drain moves with that drop only.
     - Resonator testbench (section 7).
   * - R-F2
     - The folding sink carries J, and the folding source 3 J.
     - Resonator testbench at 80 % of J (section 7).
   * - R-F3
     - The tap sources need no cascode, because the receiver's node is held near the
       common-gate level. Their source-drain voltage is about 1.3 V at tt and 0.8 V at
       ss_cold.
     - Saturation check on the resonator testbench, with the real switches and
       receivers (section 8): the x2 tap source keeps 74 mV at ss_hot and 125 uA
       (candidate 7), and the parked x1 tap source of I2 keeps 180 mV at ss_cold and
       125 uA since its park switches are transmission gates (section 6.6).
   * - R-F4
     - Cell B's gate carries an inverted nmos gate of 0.7 of the tap gate area of cell A.
       The memory loop of B has 59.5 to 60.5 degrees of margin at tt against 57.4 to
       58.2 for A, and 55.2 against 54.9 at ss_hot (candidate 9).
     - Loop check (section 9). The stability testbench does not know the folded cell
       yet (section 11).
   * - R-F5
     - Not answered. ``si_input`` is unchanged, and its output now meets a node at 1.93
       to 2.17 V.
     - None in this candidate.
   * - R-F6
     - The memory gate area is a quarter of the telescopic cell's. At ss_hot the loop of
       cell A crosses unity at 83 to 91 MHz at rest (a time constant near 1.8 ns). With
       the gm of the side at 0.2 J about 0.4 of its value at J, 7 time constants take 31 to
       34 ns, an estimate from the loop check. The settling part eps_s at ss_hot and 80 %
       of J is 0.14 to 0.21 % (candidate 9).
     - Integrator and resonator testbenches at ss_hot and ss_cold (section 7).

5. Candidates
-------------

Each candidate is a committed state of ``cells/candidates/folded/``. The table below gives
the figures of the runs that judged it, all ``signoff sim`` runs of
``benches/candidates/folded.toml`` on the schematic without mismatch samples (eps_mem
is the worst of both currents and both pulses, as the testbench prints it). A dash marks a
run that was not made, and 1000 is the testbench's mark of a measurement that failed.
Resonator figures from candidate 10 on are given in the order 100 uA at 1 FS, 100 uA at 80 %
of J, 125 uA at 1 FS and 125 uA at 80 % of J (decay is the common-mode decay), and they
come from the resonator netlist with
the park switches of section 6.6, as do the runs of candidate 9 marked so.

.. list-table::
   :header-rows: 1
   :widths: 7 9 30 30 24

   * - No.
     - Commit
     - Change
     - Figures
     - Verdict
   * - 1
     - 9fa26eb
     - First cut: sections 1 to 3 with an uncascoded folding sink on ``vref`` and a CMFB
       node that integrates
     - Integrator tt: eps_mem 0.255 % (eps_gq 0.36 % at 80 % of J). Integrator ss_hot:
       0.250 %. Resonator tt: eps_res 1000 at three of four cases, because the
       common-mode response stays below the testbench's 1 uA
     - common mode not measurable (6.1)
   * - 2
     - b2202af
     - Cascoded folding sink on ``vbcg``; CMFB node loaded by a diode for a loop gain of 4.5
     - Integrator tt: eps_mem 23.7 %
     - CMFB margin 6 degrees (6.2)
   * - 3
     - 46b14c1
     - Gate capacitor 40/5 um on the CMFB node (margin 91 to 95 degrees)
     - Integrator tt: eps_mem 3.34 % (eps_s 3.16 % at J = 125 uA, 80 % of J)
     - sampled cell cut off at large states (6.3)
   * - 4
     - d28d2e1
     - Sink cascode on its own line ``vbq``, bias lines bypassed
     - Integrator tt: 0.218 %. Integrator ss_hot: 0.138 %. Resonator tt: eps_res -2.72 %
       (1 FS, 100 uA), -14.7 % (80 % of J, 100 uA), +0.41 % (1 FS, 125 uA); lowest dump
       0.14 V
     - dump collapse (6.4)
   * - 5
     - adce419
     - CMFB loop gain near 2.6; ``vbq`` raised for 0.14 V of sink margin
     - Integrator tt: 0.200 %
     - superseded before its resonator run
   * - 6
     - 165c764
     - CMFB ratios of whole fingers (the diode had been 0.8 um against 4 um source
       fingers), loop gain 3; dump source 6 ib
     - Integrator tt: 0.311 %. Resonator tt: eps_res +0.156 % (1 FS, 100 uA), 1000 in two
       cases; lowest dump 0.29 V
     - dump collapse at 80 % of J (6.4)
   * - 7
     - cb71be7
     - Dump source of J
     - section 7
     - common-mode step at the end of reset (6.5)
   * - 8
     - 9d24c14
     - Half-size dummies on the reset switches
     - section 7
     - common mode below 1 uA at ff_cold (6.1)
   * - 9
     - f555e63
     - CMFB loop gain 2.5 (mirror 1.25, reference 3.5 units)
     - section 7. With the new park switches, resonator ss_hot: eps_res +0.501, +0.117,
       +0.974, +1.009 %, decay 0.025, 0.608, 0.042, 0.765, recovery 0. Resonator ss_cold:
       eps_res +0.327, -0.022, +0.537, +0.479 %, decay 0.057, 0.462, 0.012, 0.670,
       recovery 0
     - common-mode latch after the forcing (6.7)
   * - 10
     - 0135061
     - CMFB gate capacitor 20/5 um
     - Resonator ss_hot: eps_res +0.479, +0.316, +0.967, +1.236 %, decay 0.051, 0.791,
       0.020, 0.523, recovery 1. Resonator ss_cold: eps_res +0.341, +0.101, +0.531, +0.986
       %, decay 0.008, 0.092, 0.007, 0.856, recovery 1. Resonator ff_cold: eps_res +0.023,
       -0.140, +0.039 %, 1000 at 125 uA and 80 % of J, recovery 0
     - recovery met at ss_hot and ss_cold; eps_res (6.9) and decay (6.8) still missed
   * - 11
     - 6a26cc0
     - pmos half of the input steering gate 20/0.5 um
     - Resonator ss_hot: eps_res +0.256, +0.095, +0.474, +0.514 %, decay 0.030, 0.760,
       0.016, 0.639, recovery 1
     - eps_res met at ss_hot (6.9); memory loop of cell A 2 degrees lower (section 9)
   * - 12
     - e09d22c
     - Gate capacitors of ``vbcg`` and ``vbn`` 40/5 um
     - section 7
     - decay after 80 % of J missed at ss_hot and ff_cold (6.8)
   * - 13
     - fefc6ca
     - Candidate 12 with the gate loads of ``si_int1`` and the ``vbt`` line of ``si_int2``
       (section 11.2), memory switches kept at 1 um
     - section 12
     - present candidate; ``pm_booster`` missed (section 12)

6. Design failures
------------------

6.1 Common mode too small to measure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first CMFB node integrated, with a loop gain above 500 at 10 kHz, so a cell passed
almost none of its common-mode input. The resonator testbench reads the common-mode
response of a 20 uA pulse two cells later and fails below 1 uA, so eps_res and the
common-mode decay came out as 1000, and the recovery run saw no common mode at all. A
diode on the node now sets a finite loop gain. At a loop gain of 3 (candidate 8) the
response at ff_cold was still 0.89 uA, so the gain is 2.5 (candidate 9), which keeps the
transmission below the review's 0.3 and the loop gain above the project's 2.3. The cause
was a design choice, not a fault of the testbench.

6.2 CMFB margin after the diode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the diode and no capacitor the CMFB node was no longer the dominant pole, the loop
crossed unity at 55 MHz with 6 degrees of margin while cell A sampled, and eps_mem read
23.7 % at tt. A pmos gate capacitor of 40/5 um on the node moved the crossing to 12 to 15
MHz with 91 to 105 degrees (``benches/candidates/folded_loops.py``, tt, candidates 3 and 5).

6.3 Sampled cell cut off by its own bias lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While no memory switch is closed, the folding node is driven by the difference of the
common-gate current and the sink, and it swings to either rail within the non-overlap.
The sink cascodes (64 um wide) had their gates on ``vref``, the CMFB reference, so every
swing kicked the reference through their gate-drain capacitance and the CMFB cut the
folding source by up to 0.7 J. At 80 % of J the cell that sampled next then had a target
current below zero, its gate fell to 0.15 V and stayed there for the whole phase (eps_s
3.16 % at tt). The sink cascodes now have their own line ``vbq``, and ``vref``, ``vbq``,
``vbcg`` and ``vbn`` each carry a 20/5 um gate capacitor. The same pulse then settles
within the phase (integrator testbench, tt).

6.4 Dump collapse in the resonator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the resonator the dump of I1 takes I2's x2 and x1 taps in ph2, while I2's cell A
samples. The taps follow A's gate while it settles, and the common mode of both reaches
the dump. With a dump source of 4 ib the dump fell to 0.14 V, and with 6 ib to 0.29 V at
80 % of J, so the taps' cascodes left saturation and eps_res read -2.7 % to -14.7 %. A
scratch run of the resonator testbench at tt (J = 100 uA, 80 % of J) with a dump of J kept
both dumps above 1.66 V, and the 0, +1, 0, -1 pattern held at +-80 uA. Clamps on the
folding nodes (1/1 um followers) were tried in the same scratch runs and did not limit the
swing, so they were left out. The dump now carries J, which costs 0.4 J an integrator.

6.5 Common-mode step at the end of reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reset switches had no dummies, so their channel charge at the end of reset landed on
all four memory gates of an integrator in common mode. In the resonator testbench of
candidate 7 at tt the output common mode then stepped to -6.3 uA in the first clock and
took four clocks to return to -0.5 uA. Both the common-mode decay and the recovery row take
their reference from those first clocks, so the step alone made the decay read 0.28 for a
pulse that had settled within three clocks, and the recovery row fail. Each reset switch
now has a half-size nmos dummy on the gate side, driven by a reset complement that an
inverter in each integrator makes from ``rst``. With it (candidate 8, resonator testbench
at tt) the decay after the 1 FS pulse reads 0.047 and 0.016 and the recovery row passes.
The step is smaller but not gone. On candidate 9 it is still -2.0 uA at ss_cold and -2.3 uA
at ff_cold, which fails the recovery row at ss_cold (section 7).

6.6 Parked x1 tap of I2 out of saturation at 3.0 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Outside ph1 the x1 tap of I2 is parked on the resonator input through the park switches
of ``resonator_tap``. These were nmos only. At ss_cold and ss_hot (3.0 V) the folded cell
holds that node near 2.1 to 2.2 V, where an nmos with its gate at 3.0 V hardly conducts.
The side whose tap sources more than it sinks then rose to about 2.95 V, and its pmos tap
source left saturation by up to 326 mV (ss_cold) and 313 mV (ss_hot) at the end of ph2
(saturation check, resonator testbench, candidate 7). Each park switch now has a pmos
half (10/0.5 um, gate on ``ph1``), as the output switches already had. With it the
parked tap source keeps 333 mV (J = 100 uA) and 180 mV (125 uA) at ss_cold, and the least
margin of any judged device is 114 mV (folding sinks of I1), from
``benches/candidates/saturation.py`` on the run folder of
``signoff sim benches/candidates/folded.toml resonator --corner ss_cold`` with candidate 9
and the new park switches (schematic).

The transmission gate changed the resonator's large-signal common mode, which exposed the
latch of section 6.7.

The pmos halves stood in ``cells/resonator.spice`` for the runs of candidates 9 (where
marked) to 13. With them, one deck of the stability testbench on the telescopic cell
(si_int1, cell B booster, ph2, 100 uA) found no operating point at tt, while it converges
without them. The resonator with the pmos halves is therefore kept beside the candidate
as ``cells/candidates/folded/resonator.spice`` and goes into ``cells/`` with the swap. A
run of the candidate must copy it over ``cells/resonator.spice``, which the testbenches
include by path.

6.7 Common-mode latch after the forced common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the new park switches, candidate 9 did not recover from the forcing run at ss_cold.
The output common mode went to -147 uA in the first clock after the forcing and stayed at
-196.5 uA. In that state cell A of I2 holds about 2 J and cell B of I2 is cut off. At the
start of each ph1 the CMFB of I2 still holds the folding source near zero, because the
previous ph2 asked for that, so the shared node of I2 collapses, the common-gate device
turns off, and the folding node and the gate of B fall to ground. The CMFB node then slews
towards the most current, but it covers its range of 1.4 V only by the end of the phase,
and the next ph2 starts again with the folding source at the wrong end. The x2 tap of I2,
at twice A's current, pulls the input of I1 down to 0.2 to 0.7 V, so I1's shared node
collapses in the same way and the dump of I1 falls to 0.19 V. At ss_hot the forcing moved the common
mode by less than 5 uA, so the recovery row failed there with the testbench's message that
the forcing did not move it.

The latch is held by the slew of the CMFB node, whose gate capacitor (40/5 um) was sized
for phase margin only. With 20/5 um (candidate 10) a scratch run of the same forcing at
ss_cold clipped at +72 uA and returned to -0.42 uA within ten clocks, and the recovery row
passes at ss_cold and ss_hot (section 5). A scratch run with 10/5 um latched again at +104
uA, so the capacitor is not simply the smaller the better. No clamp bounds the CMFB node,
and the latch remains a state that the resonator can reach.

6.8 Common mode of a large held state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The common-mode decay after the pulse of 80 % of J missed at every corner. The CMFB and
the resonator's common-mode loop are not the cause. Two scratch runs of the resonator
testbench at ss_hot (J = 125 uA, candidate 9 with the new park switches), with and without
the common-mode pulse, differ by 1.82 uA in the first clock of the response and by 0.066
uA ten clocks later, a ratio of 0.036, and a run without the differential pulse gives
0.034. The testbench, however, takes the response of one run against a clock before it.
Without the common-mode pulse the output common mode was -0.13 to -0.57 uA at rest, -4.2 to
-5.7 uA in clocks with about 190 uA of differential output and -1.4 to -2.6 uA in the
others. It was largest in the first clock of the ringing and fell as the ringing decayed
(eps_mem), so it moved by 1.4 uA over the twelve clocks, against a response of 1.8 uA.

Probes in series with the devices of I2 at the end of the first ph2 after the pulse (same
run, cell A at about +-0.79 J) placed the term in the folding path. The common-mode
current of cell A was 130.4 uA against 125.1 uA at rest, while both folding sinks carried
116.7 uA against 121.1 uA. The sink gates are on ``vbcg``, which the uneven swing of the
two folding nodes between phases kicked by 20 to 40 mV, and which was still about 8 mV low
at the end of the phase. A lower sink current leaves more of the folding source to the
memories. The replicas read 128.1 uA, so the CMFB removed only part of it.

With 40/5 um on ``vbcg`` and ``vbn`` instead of 20/5 um (scratch run, candidate 10 at
ss_hot, J = 125 uA, 80 % of J) the common mode of the large clocks fell to -0.29 to -0.41
uA against -0.13 to -0.18 uA at rest, and the decay read 0.040 instead of 0.523. This is
candidate 12. Its decay after the pulse of 80 % of J is 0.013 or less at tt and 0.059 or
less at ss_cold, but 0.158 at ss_hot and 100 uA and 0.128 and 0.125 at ff_cold (section
7), where the common mode of the clocks with a large output still moves by 0.22 to 0.36 uA.
A scratch run with 40/5 um on ``vref`` and ``vbq`` as well (ss_hot, 100 uA, 80 % of J)
read 0.166 against 0.158, so the rest of the term does not come from those lines, and
they stay at 20/5 um.

The same term made candidate 10 fail at ff_cold, J = 125 uA and 80 % of J. The clock that
the testbench takes as the baseline held the term of the first large output, so the
response read 0.78 uA, below the testbench's 1 uA, and that run printed 1000 for eps_res
and the decay. On candidate 12 the response there reads 1.74 uA.

6.9 eps_res at ss_hot and 125 uA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

eps_res was +0.95 to +1.24 % at ss_hot and J = 125 uA, and largest after the pulse of 80 %
of J. The tap sources are pmos copies of ``ib`` without a cascode, so their current
follows the voltage of the receiver's input. The receiver takes the tap through the input
transmission gate, whose nmos half hardly conducts near 2.2 V at 3.0 V, so its drop grows
with the tap current and the source's output conductance takes a part of the signal that
grows with J. A scratch run at ss_hot (J = 125 uA, 80 % of J, candidate 10) with the pmos
half of the input gate at 20/0.5 um instead of 10/0.5 um gave eps_res +0.514 % against
+1.236 %, with eps_s 0.205 % against 0.195 %. This is candidate 11. A cascode on each tap
source would remove the term at its root but adds devices.

6.10 Memory loops of si_int1 short of margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate of a memory loop is its dominant pole. The gates of ``si_int1`` carried one tap
copy (cell A) or its gate-load copy (cell B), against three in ``si_int2``, so the loops
of ``si_int1`` crossed over at 110 to 220 MHz, where the pole of the shared node costs
more phase, and kept 30.2 to 34.3 degrees at ss_hot. Inverted gate loads of 28/2.5 um on
cell A and 37.5/2.5 um on cell B raised them to 52.2 and 58.5 degrees (attempt 1 of
section 11), which is still below 55 degrees for cell A, so the memory switch was widened
as well (attempt 2).

6.11 Charge of the wider memory switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A memory switch of 1/0.6 um (n) and 1/0.5 um (p) has an on-resistance of several kOhm,
and with the capacitance of the folding node it places a pole near the crossover of the
memory loop. Switches of 3 um raised every memory loop by 7.7 to 12.8 degrees at ss_hot
(attempt 2). Their channel charge grew in proportion, and the part of it that the
half-size dummies do not take back depends on the gate voltage, so it acts as a gain
error of the memory. The pole error eps_gq of the integrator testbench moved from near
zero to -0.429 % at ss_hot (100 uA, 1 FS), and eps_mem missed its limit of 0.4 %.
Dummies of 0.7 of the switch (attempt 4) moved the 1 FS case to -0.354 % but the case at
80 % of J the other way, so the switches are 2 um wide with half-size dummies (attempt 5),
which keeps eps_mem within -0.21 % and the memory loops at 57.8 degrees or more.

6.12 CMFB of si_int2 while it samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ph2 both taps of ``si_int2`` drive the input of ``si_int1``, which is parked on its
dump, so the tap outputs swing with the common mode of cell A's gate. The tap cascodes
carry that swing into ``vbn`` and, through the ``vbn`` diode stacked on it, into
``vbcg``, which sets the folding sinks and cascodes, so a second common-mode path closes
around the CMFB. With 20/5 um bypass gates on those lines the CMFB of ``si_int2`` kept 11.1
to 41.2 degrees in ph2, and the wider switches of attempt 2 took it to 8.6 degrees at
ss_hot. An ideal 1 uF on ``vbn`` or ``vbcg`` had given 79 to 81 degrees in an edited deck.
Bypass gates of 200/5 um on both lines of ``si_int2`` (attempt 3) gave 78.8 degrees at
ss_hot without the other changes, but they slow the common mode (6.10). Five times the
current in the ``vbn`` stack, with 20/5 um bypasses, gave 26.3 degrees, and 200/5 um on
``vbn`` alone 57.2 degrees (3 um switches, ss_hot). A line of its own for the tap cascodes
gives 66.5 degrees (attempt 6). The CMFB of ``si_int1`` keeps 82 degrees or more in both
phases, so its taps stay on ``vbn``.

6.13 Slow common mode behind a large bypass
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 200/5 um on ``vbcg`` of ``si_int2`` the line settles with a time constant near one
clock period, and ``vbcg`` sets the current of the folding sinks. A common-mode step that
reaches the line is thus stored for several clocks and returned to the cells as a
common-mode current. In the resonator testbench at ss_hot the common-mode decay after the
pulse of 80 % of J at 100 uA read 1.390 against 0.670 before, the recovery row failed, and
at ss_cold the start-up left the memories 30 and 99.7 % of J off their common-mode current
at 2.6 us, against 0.87 and 0.50 % before (attempt 4). With both lines back at 20/5 um
and the other changes of attempt 4 the start-up at ss_cold came up within 0.59 % of J.
The common-mode path of section 6.9 is therefore cut at its source instead (attempt 6).

6.14 Switch charge at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain error that the channel charge of the memory switch leaves changes sign across
the corners. With 2 um switches eps_gq of the integrator testbench is -0.15 to -0.21 % at
ss_hot but +0.34 to +0.68 % at ff_cold, against +0.12 to +0.36 % in eps_mem with 1 um
switches (section 7), so eps_mem at ff_cold reads up to +0.730 % and misses its limit of
0.4 %. Switches of 1.5 um still give +0.488 % there, with 55.77 degrees left at ss_hot
(attempt 8). In the resonator testbench at ss_cold the memory part of the fit reads -0.74 and
-0.80 % at 80 % of J, and the pulse-sign row fails. A switch width that keeps the memory
loops above 55 degrees at ss_hot leaves no room in eps_mem at ff_cold, so the pole of the
switch must be moved without more channel charge, or the charge error must be cancelled
over the corners. Neither is done yet.

7. Figures of the present candidate
-----------------------------------

The tables below give the figures of ``signoff sim benches/candidates/folded.toml BENCH
--corner C --samples 0``, on the schematic, without mismatch. eps_mem is the integrator
testbench's, eps_res and the common-mode decay the resonator testbench's, each at J = 100
and 125 uA and at the 1 FS and 80 % of J pulses. The limits are the specification's
(eps_mem +-0.4 %, eps_res +-1 %) and the project's own (common-mode decay at most 0.1,
pulse signs and recovery at least 1). The present candidate is candidate 12 (commit
e09d22c), whose resonator runs use the park switches of section 6.6. Its figures at every
corner are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 7 10 16 16 16 16

   * - Figure
     - Cand.
     - Corner
     - 100 uA, 1 FS
     - 100 uA, 80 % of J
     - 125 uA, 1 FS
     - 125 uA, 80 % of J
   * - eps_mem
     - 12
     - tt
     - -0.015 %
     - +0.004 %
     - -0.046 %
     - -0.011 %
   * - eps_res
     - 12
     - tt
     - +0.097 %
     - -0.053 %
     - +0.139 %
     - +0.085 %
   * - common-mode decay
     - 12
     - tt
     - 0.007
     - 0.013
     - 0.002
     - 0.008
   * - eps_mem
     - 12
     - ss_hot
     - -0.007 %
     - +0.117 %
     - +0.008 %
     - +0.069 %
   * - eps_res
     - 12
     - ss_hot
     - +0.271 %
     - +0.150 %
     - +0.490 %
     - +0.515 %
   * - common-mode decay
     - 12
     - ss_hot
     - 0.008
     - 0.158
     - 0.002
     - 0.075
   * - eps_mem
     - 12
     - ss_cold
     - -0.016 %
     - -0.032 %
     - -0.050 %
     - -0.019 %
   * - eps_res
     - 12
     - ss_cold
     - +0.169 %
     - -0.101 %
     - +0.272 %
     - +0.175 %
   * - common-mode decay
     - 12
     - ss_cold
     - 0.001
     - 0.059
     - 0.005
     - 0.016
   * - eps_mem
     - 12
     - ff_cold
     - +0.193 %
     - +0.208 %
     - +0.113 %
     - +0.188 %
   * - eps_res
     - 12
     - ff_cold
     - +0.035 %
     - -0.048 %
     - +0.034 %
     - +0.045 %
   * - common-mode decay
     - 12
     - ff_cold
     - 0.002
     - 0.128
     - 0.010
     - 0.125

The resonator's pulse signs, recovery and lowest dump voltage on candidate 12 are listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 20

   * - Corner
     - Pulse signs
     - Recovery
     - Lowest dump
   * - tt
     - 1
     - 1
     - 1.75 V
   * - ss_hot
     - 1
     - 1
     - 1.85 V
   * - ss_cold
     - 1
     - 1
     - 1.89 V
   * - ff_cold
     - 1
     - 1
     - 1.66 V

Candidate 12 meets eps_mem and eps_res at the four corners (eps_res +0.515 % at worst,
ss_hot, 125 uA, 80 % of J), the pulse signs and the recovery row at every corner, and the
common-mode decay at tt and ss_cold. It misses the common-mode decay after the pulse of 80 %
of J at ss_hot and 100 uA (0.158) and at ff_cold (0.128 and 0.125). In those runs the
common mode of the clocks with a large output still moves by 0.22 to 0.36 uA over the ten
clocks, against a response of 1.7 to 2.3 uA (section 6.8). The memory loop of cell A keeps
52.9 degrees at ss_hot and 54.3 degrees at ss_cold, both at 125 uA (section 9).

Candidate 9 (commit f555e63), with the nmos-only park switches, gave the figures in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 18 7 10 16 16 16 16

   * - Figure
     - Cand.
     - Corner
     - 100 uA, 1 FS
     - 100 uA, 80 % of J
     - 125 uA, 1 FS
     - 125 uA, 80 % of J
   * - eps_mem
     - 9
     - tt
     - -0.007 %
     - +0.243 %
     - -0.056 %
     - +0.111 %
   * - eps_mem
     - 9
     - ss_hot
     - -0.009 %
     - +0.251 %
     - +0.014 %
     - +0.189 %
   * - eps_mem
     - 9
     - ss_cold
     - -0.010 %
     - +0.114 %
     - -0.043 %
     - +0.012 %
   * - eps_mem
     - 9
     - ff_cold
     - +0.168 %
     - +0.363 %
     - +0.121 %
     - +0.163 %
   * - eps_res
     - 9
     - tt
     - +0.150 %
     - -0.289 %
     - +0.241 %
     - -0.001 %
   * - common-mode decay
     - 9
     - tt
     - 0.063
     - 0.339
     - 0.002
     - 0.208
   * - eps_res
     - 9
     - ss_hot
     - +0.481 %
     - +0.314 %
     - +0.950 %
     - +1.186 %
   * - common-mode decay
     - 9
     - ss_hot
     - 0.146
     - 0.670
     - 0.073
     - 0.961
   * - eps_res
     - 9
     - ss_cold
     - +0.282 %
     - +0.048 %
     - +0.506 %
     - +0.391 %
   * - common-mode decay
     - 9
     - ss_cold
     - 0.334
     - 0.525
     - 0.112
     - 0.648
   * - eps_res
     - 9
     - ff_cold
     - +0.018 %
     - -0.299 %
     - +0.060 %
     - -0.144 %
   * - common-mode decay
     - 9
     - ff_cold
     - 0.120
     - 0.350
     - 0.036
     - 0.247

The resonator's pulse signs, recovery and lowest dump voltage on candidate 9 (nmos-only
park switches) are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 20

   * - Corner
     - Pulse signs
     - Recovery
     - Lowest dump
   * - tt
     - 1
     - 1
     - 1.56 V
   * - ss_hot
     - 1
     - 1
     - 1.81 V
   * - ss_cold
     - 1
     - 0
     - 1.79 V
   * - ff_cold
     - 1
     - 0
     - 1.59 V

Candidates 7 and 8 differ from candidate 9 in the reset dummies and the CMFB ratios only.
Their runs at the corners are given in the table below for comparison.

.. list-table::
   :header-rows: 1
   :widths: 18 7 10 16 16 16 16

   * - Figure
     - Cand.
     - Corner
     - 100 uA, 1 FS
     - 100 uA, 80 % of J
     - 125 uA, 1 FS
     - 125 uA, 80 % of J
   * - eps_mem
     - 7
     - ss_cold
     - -0.015 %
     - +0.061 %
     - -0.049 %
     - -0.054 %
   * - eps_mem
     - 7
     - ff_cold
     - +0.176 %
     - +0.298 %
     - +0.117 %
     - +0.072 %
   * - eps_res
     - 7
     - ss_hot
     - +0.460 %
     - +0.336 %
     - +0.940 %
     - +1.267 %
   * - common-mode decay
     - 7
     - ss_hot
     - 0.413
     - 0.950
     - 0.248
     - 1.189
   * - eps_res
     - 7
     - ss_cold
     - +0.249 %
     - -0.144 %
     - +0.524 %
     - +0.325 %
   * - common-mode decay
     - 7
     - ss_cold
     - 0.468
     - 0.492
     - 0.326
     - 0.581
   * - eps_res
     - 8
     - tt
     - +0.125 %
     - -0.421 %
     - +0.213 %
     - +0.118 %
   * - common-mode decay
     - 8
     - tt
     - 0.047
     - 0.510
     - 0.016
     - 0.752
   * - eps_res
     - 8
     - ss_hot
     - +0.471 %
     - +0.301 %
     - +0.945 %
     - +1.182 %
   * - common-mode decay
     - 8
     - ss_hot
     - 0.166
     - 0.950
     - 0.147
     - 1.208
   * - eps_res
     - 8
     - ff_cold
     - 1000
     - -0.334 %
     - 1000
     - -0.179 %
   * - common-mode decay
     - 8
     - ff_cold
     - 1000
     - 0.359
     - 1000
     - 0.107

Against the telescopic cell (README results) eps_mem at ss_hot falls from -3.12 % to +0.25
%, eps_res at ss_hot from +2.11 % to +1.19 %, and the pulse signs now hold at ss_hot.
Candidate 9 meets eps_mem at the four corners and eps_res at tt, ss_cold and ff_cold. It
misses eps_res at ss_hot and 125 uA (+1.19 % at 80 % of J, +0.95 % at 1 FS, section 6.9). It misses the common-mode decay after the pulse of 80 % of J at every corner and
after the 1 FS pulse at ss_hot, ss_cold and ff_cold. It misses the recovery row at ss_cold
and ff_cold. At ss_cold the common mode after the forcing settles at +0.3 uA, but the
second reference clock still holds -2.0 uA of the step that the end of reset leaves
(section 6.5), so the two differ by 2.3 uA against the testbench's 2 uA. At ff_cold the
CMFB has already pulled the forced common mode within 5 uA of its quiet level when the
testbench first looks, so the testbench reports that the forcing did not move it. After the
80 % pulse the held common mode differs by 2 to 4 uA between clocks with about 185 uA of
differential output and clocks with almost none (tt, 125 uA, candidate 7), as an even-order
term would make it. Section 6.8 places that term in the folding sinks.

On candidate 9 one run took 198 to 311 s of CPU for the integrator testbench and 535 to 830
s for the resonator testbench (user time of ``signoff sim``, tt, ss_hot, ss_cold and
ff_cold), on a machine shared with other runs.

8. Saturation at held states
----------------------------

``benches/candidates/saturation.py`` reruns a testbench of a ``signoff sim`` run folder with a pulse
of 8 ib a side, so that the integrators hold +-80 % of J, and reads vds - vdsat of every
MOS that is not a switch, dummy, capacitor or diode from the kit model's own operating
point in the transient, 3 ns before each phase ends. The least margins on candidate 7 are
given in the table below (schematic), with rows of candidates 9 and 12 on the new park
switches. Candidates 8 and 9 change only the reset dummies and the CMFB ratios. The check
was repeated on candidate 9 at tt (least margin 115 mV, folding sinks) and ss_cold (parked
x1 tap source of I2 -260 and -317 mV, every other device 115 mV or more), and the ff_cold
row comes from a run folder that holds candidate 8. On candidate 12 it was repeated at
ss_cold only.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - Testbench
     - Corner
     - J
     - Least margin
   * - resonator
     - tt
     - 100, 125 uA
     - folding sinks 115 mV; every device 115 mV or more
   * - resonator
     - ss_cold
     - 100, 125 uA
     - parked x1 tap source of I2 -263 mV (100 uA) and -326 mV (125 uA), section 6.6;
       every other device 114 mV or more (folding sinks)
   * - resonator, park switches of section 6.6
     - ss_cold
     - 100, 125 uA
     - folding sinks 114 mV; parked x1 tap source of I2 333 mV (100 uA) and 180 mV
       (125 uA) (run of candidate 9)
   * - resonator, park switches of section 6.6
     - ss_cold
     - 100, 125 uA
     - folding sinks 115 mV; parked x1 tap source of I2 368 mV (100 uA) and 226 mV
       (125 uA) (run of candidate 12)
   * - resonator
     - ss_hot
     - 100, 125 uA
     - parked x1 tap source of I2 -221 mV (100 uA) and -313 mV (125 uA), section 6.6;
       x2 tap source 74 mV (125 uA); every other device 129 mV or more
   * - resonator
     - ff_cold
     - 100, 125 uA
     - folding sinks 104 mV; every device 104 mV or more (run of candidate 8)
   * - integrator
     - ss_hot
     - 100, 125 uA
     - folding sink 130 mV; the x2 tap cascodes -32 to -136 mV, because the testbench
       holds their drains at 1.2 V, against about 2 V at their receiver in the resonator

9. Loops
--------

The stability testbench now recognises the folded cell and probes every memory
and CMFB loop of both integrators inside the resonator, at rest and at +-80 % of
held state, with the memory loops read by the row ``pm_booster``. Its figures,
and the causes of the rows that miss, are in the Stability testbench notes
(sections 11 and 12). The first cut below stays as a check of si_int2 alone.

``benches/candidates/folded_loops.py`` takes ``si_int2`` alone with frozen phases, a DC
input of 0 or +-0.8 J a side and the held gate tied to the folding node through an
inductor, and breaks each loop by Tian injection: a memory loop on both sides in
differential mode (a one-sided break closes through the CMFB sense), the CMFB at its node.
Its figures are given in the table below (schematic). At +-0.8 J the low-frequency gain
of the memory loop falls to 24 to 29 in this fixture. The cause was not taken apart, and
the testbenches at 80 % of J show no error of that size, so only the margins are read
there. At ss_hot and 125 uA the memory loop of cell A keeps 54.9 degrees on candidate 9,
just below the 55 degrees that the specification asks of the booster loops, which this
loop replaces. On candidate 12 it keeps 52.9 degrees there, and 54.3 degrees at ss_cold. The same loop check with the
input gates of candidate 12 at 10/0.5 um (scratch copy of the run folder of candidate 12 at
ss_hot) gives 54.9 degrees, so the wider input gate of candidate 11, which loads the shared
node, costs 2 degrees of that loop. The CMFB capacitor of 20/5 um (candidate 10) moves the CMFB crossing to 20 to
29 MHz, with 84 degrees or more, and its gain stays at 2.42 to 2.49.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 32 32

   * - Loop
     - Candidate
     - Corner
     - Gain at 10 kHz
     - Least margin, unity-gain frequency
   * - memory A (ph2)
     - 7
     - ff_cold
     - 4,630 (rest)
     - 58.9 deg, 127 MHz
   * - memory B (ph1)
     - 7
     - ff_cold
     - 5,790 (rest)
     - 61.6 deg, 140 MHz
   * - CMFB
     - 7
     - ff_cold
     - 2.98 to 2.99
     - 82.7 deg, 20.3 MHz
   * - memory A (ph2)
     - 9
     - tt
     - 5,560 (rest)
     - 57.4 deg, 107 MHz
   * - memory B (ph1)
     - 9
     - tt
     - 7,310 (rest)
     - 59.5 deg, 118 MHz
   * - CMFB
     - 9
     - tt
     - 2.47 to 2.48
     - 94.9 deg, 14.9 MHz
   * - memory A (ph2)
     - 9
     - ss_hot
     - 6,750 to 9,520 (rest)
     - 54.9 deg, 90.8 MHz
   * - memory B (ph1)
     - 9
     - ss_hot
     - 8,820 to 9,340 (rest)
     - 55.2 deg, 99.5 MHz
   * - CMFB
     - 9
     - ss_hot
     - 2.42 to 2.46
     - 99.4 deg, 13.6 MHz
   * - memory A (ph2)
     - 9
     - ss_cold
     - 4,010 to 4,210 (rest)
     - 56.5 deg, 125 MHz
   * - memory B (ph1)
     - 9
     - ss_cold
     - 4,980 to 5,290 (rest)
     - 57.3 deg, 137 MHz
   * - CMFB
     - 9
     - ss_cold
     - 2.45 to 2.47
     - 96.3 deg, 17.0 MHz
   * - memory A (ph2)
     - 12
     - tt
     - 5,560 to 5,830 (rest)
     - 55.4 deg, 106 MHz
   * - memory B (ph1)
     - 12
     - tt
     - 7,310 to 7,810 (rest)
     - 59.1 deg, 118 MHz
   * - CMFB
     - 12
     - tt
     - 2.47 to 2.48
     - 87.4 deg, 23.0 MHz
   * - memory A (ph2)
     - 12
     - ss_hot
     - 6,750 to 9,510 (rest)
     - 52.9 deg, 89.9 MHz
   * - memory B (ph1)
     - 12
     - ss_hot
     - 8,820 to 9,340 (rest)
     - 54.9 deg, 99.4 MHz
   * - CMFB
     - 12
     - ss_hot
     - 2.42 to 2.46
     - 93.0 deg, 21.7 MHz
   * - memory A (ph2)
     - 12
     - ss_cold
     - 4,010 to 4,210 (rest)
     - 54.3 deg, 124 MHz
   * - memory B (ph1)
     - 12
     - ss_cold
     - 4,980 to 5,290 (rest)
     - 56.9 deg, 137 MHz
   * - CMFB
     - 12
     - ss_cold
     - 2.45 to 2.47
     - 89.4 deg, 26.2 MHz
   * - memory A (ph2)
     - 12
     - ff_cold
     - 4,670 to 4,760 (rest)
     - 57.0 deg, 125 MHz
   * - memory B (ph1)
     - 12
     - ff_cold
     - 5,850 to 5,960 (rest)
     - 61.4 deg, 139 MHz
   * - CMFB
     - 12
     - ff_cold
     - 2.49
     - 84.1 deg, 25.6 MHz

10. Supply current
------------------

At the operating point of the integrator testbench at tt, ``si_int2`` with its ``si_int1``
load draws 2.38 mA at J = 100 uA and 2.98 mA at 125 uA, against 1.88 mA and 2.34 mA with the
telescopic cell. One such pair sits in each resonator, so the modulator's 5.15 mA at tt
(README results) would rise by about 1.14 mA to about 6.3 mA, within the specification's
9 mA. This is an estimate from the schematic operating point, not a whole-modulator run.

Candidates 10 to 12 change no bias current. The supply current of ``si_int2`` alone, on a
supply of its own in the integrator testbench, is given in the table below (candidate 12,
tt, ``op`` at time zero with the cell in reset, schematic). It includes the 2 J a side
that the x2 tap sources into its output.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - J
     - ``si_int2``
     - ``si_int2`` with its ``si_int1`` load
   * - 100 uA
     - 1.39 mA
     - 2.38 mA
   * - 125 uA
     - 1.74 mA
     - 2.98 mA

11. Loop margins in the resonator
---------------------------------

The stability testbench probes the memory and CMFB loops of both integrators inside the
resonator (Stability testbench notes, section 11). On the cell of section 7 it read
``pm_booster`` 30.2 to 35.1 degrees and ``pm_cmfb`` 11.1 to 52.3 degrees at the four
corners, against at least 55 degrees for both rows. The remedies were tried one at a time
in the order of the table below. Every figure is from ``signoff sim signoff/modulator.toml
BENCH --corner C --samples 0 --schematic -j 1`` on the schematic, with the stability
testbench at ss_hot unless the row names another testbench or corner. A loop figure is
the least margin of that loop over rest, held states and both currents, in degrees. A row
that names other changes was run with exactly those, not with every attempt before it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 44 20

   * - No.
     - Change
     - Figures at ss_hot
     - Verdict
   * - 1
     - Gate loads on both cells of ``si_int1`` (``XLAP``, ``XLAN`` 28/2.5 um; ``XLBP``,
       ``XLBN`` 9.5 to 37.5/2.5 um)
     - si_int1 memory A 30.2 to 52.2, B 34.3 to 58.5; si_int2 memory A 52.0, B 55.2;
       si_int2 CMFB in ph2 19.6; ``pm_booster`` 52.01, ``pm_cmfb`` 19.57
     - kept, short of 55 degrees (6.7)
   * - 2
     - Memory switches 1 to 3 um wide (n and p), dummies 0.5 to 1.5 um; run without
       attempt 1
     - si_int1 memory A 41.8, B 47.1; si_int2 memory A 59.8, B 63.5; si_int2 CMFB in
       ph2 19.4 to 8.6; ``pm_booster`` 41.84, ``pm_cmfb`` 8.62. Integrator testbench at
       ss_hot: eps_mem -0.423 % (100 uA, 1 FS), eps_gq -0.429 %
     - kept for the loops; CMFB and eps_mem fail (6.8, 6.9)
   * - 3
     - Bypass gates on ``vbcg`` and ``vbn`` of ``si_int2`` 20/5 um to 200/5 um (10
       fingers); run without attempts 1 and 2
     - si_int2 CMFB in ph2 19.4 to 78.8 (rest), 85.9 (held states); every other CMFB loop
       90.0 or more; memory loops unchanged (``pm_booster`` 30.19); ``pm_cmfb`` 78.75
     - kept (6.9)
   * - 4
     - Attempts 1 to 3 together, then dummies of the memory switches 1.5 to 2.1 um
     - Attempts 1 to 3 together: ``pm_booster`` 59.74, ``pm_cmfb`` 68.89 (ss_hot), 58.99
       and 70.35 (ss_cold). Integrator testbench at ss_hot: eps_mem -0.423 %. Resonator
       testbench at ss_hot: eps_res +0.489, +0.618, +0.989, +1.323 % and common-mode decay
       0.118, 1.390, 0.120, 0.015 (100 uA 1 FS, 80 % of J, 125 uA 1 FS, 80 % of J).
       Start-up at ss_cold fails (common-mode error 30.3 and 99.7 % of J at 2.6 us). With
       dummies of 2.1 um: eps_mem -0.354, -0.249, -0.096, -0.053 % (same order)
     - not kept; common mode (6.10) and eps_mem at the limit (6.8)
   * - 5
     - Memory switches 2 um wide (n and p), half-size dummies of 1 um, with attempt 1 and
       ``vbn`` alone on 200/5 um
     - si_int1 memory A 57.9, B 64.3; si_int2 memory A 57.8, B 61.4; si_int2 CMFB in ph2
       59.9; ``pm_booster`` 57.76, ``pm_cmfb`` 59.85. Integrator testbench at ss_hot, with
       both lines on 200/5 um: eps_mem -0.206, -0.072, -0.157, -0.042 % (100 uA 1 FS,
       80 % of J, 125 uA 1 FS, 80 % of J)
     - switch kept
   * - 6
     - The tap cascodes of ``si_int2`` on a line of their own (``vbt``: ``XPT``, ``XNT2``,
       ``XNT1``, bypass ``XBT`` 20/5 um), ``vbcg`` and ``vbn`` back to 20/5 um; first run
       with attempt 1 and 3 um switches
     - si_int2 CMFB in ph2 66.5 (rest), 74.9 (held states); memory loops as in attempt 1
       with 3 um switches (59.7); ``pm_booster`` 59.72, ``pm_cmfb`` 66.53. With 2 um
       switches: ``pm_booster`` 57.76, ``pm_cmfb`` 69.25 (ss_hot); 57.75 and 69.83
       (ss_cold), start-up within 1.18 % of J at 2.6 us
     - kept (6.9)
   * - 7
     - Bypass ``XBT`` of ``vbt`` taken out, because with it the drawn ``si_int2`` measures
       819.1 x 40.0 um (32,766 um2), and 790.2 x 40.0 um (31,608 um2) without it
     - ``pm_booster`` 57.76, ``pm_cmfb`` 69.37 (ss_hot); the gates of the tap cascodes
       hold the line
     - present state (section 11.1)
   * - 8
     - Memory switches 1.5 um wide, dummies 0.75 um, on the cells of attempt 7
     - ``pm_booster`` 55.77, ``pm_cmfb`` 72.22 (ss_hot). Integrator testbench at ff_cold:
       eps_mem +0.337, +0.488, +0.225, +0.314 %
     - not kept, eps_mem at ff_cold (6.11)

11.1 Present state
~~~~~~~~~~~~~~~~~~

The cells of attempt 7 were run at the four corners with ``signoff sim
signoff/modulator.toml BENCH --corner C --samples 0 --schematic -j 1`` (schematic, no
mismatch). The stability figures are given in the table below, in degrees, with the CMFB
loop gain at 10 kHz.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 12 10

   * - Corner
     - pm_booster rest
     - pm_booster large
     - pm_cmfb rest
     - pm_cmfb large
     - cmfb_gain
     - CPU
   * - tt
     - 58.22
     - 58.37
     - 90.91
     - 65.73
     - 2.471
     - 94 s
   * - ss_hot
     - 57.83
     - 57.76
     - 69.37
     - 76.71
     - 2.418
     - 152 s
   * - ss_cold
     - 57.81
     - 57.75
     - 69.79
     - 75.16
     - 2.446
     - 251 s
   * - ff_cold
     - 58.55
     - 58.53
     - 89.90
     - 80.52
     - 2.486
     - 102 s

The integrator and resonator figures are given in the table below, in the order 100 uA
1 FS, 100 uA 80 % of J, 125 uA 1 FS, 125 uA 80 % of J. The limits are eps_mem +-0.4 %,
eps_res +-1 % and a common-mode decay of at most 0.1.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Corner
     - eps_mem (%)
     - eps_res (%)
     - Common-mode decay
   * - tt
     - -0.116, +0.073, -0.259, -0.055
     - +0.161, -0.339, +0.244, -0.013
     - 0.039, 0.505, 0.029, 0.123
   * - ss_hot
     - -0.201, -0.003, -0.150, +0.017
     - +0.470, +0.452, +0.972, +1.151
     - 0.122, 2.016, 0.084, 0.231
   * - ss_cold
     - -0.172, -0.045, -0.257, -0.107
     - +0.328, +0.296, +0.521, +0.802
     - 0.115, 0.473, 0.126, 0.999
   * - ff_cold
     - +0.566, +0.730, +0.345, +0.430
     - +0.021, +0.292, +0.054, -0.018
     - 0.001, 0.638, 0.014, 0.056

Both loop rows are met at every corner, and at ss_cold the start-up brings every memory
within 1.17 % of J at 2.6 us. At ss_hot eps_mem stays within -0.201 to +0.017 %. At ff_cold
eps_mem misses its limit (+0.730 % at 100 uA and 80 % of J), and at ss_cold the
pulse-sign row of the resonator fails, so the present state does not meet the settling
rows (section 6.11). eps_res at ss_hot and 125 uA with the pulse of 80 % of J misses its
limit, as it did before these changes (+1.186 %, section 7). The common-mode decay misses
at every corner, as before, and at ss_hot after the pulse of 80 % of J at 100 uA it reads
2.02 against 0.670. Its cause was not examined.

11.2 Devices changed
~~~~~~~~~~~~~~~~~~~~

The devices that the attempts kept are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 20 18 40

   * - Device
     - Cell
     - Change
     - Size
   * - ``XLAP``, ``XLAN``
     - ``si_int1``
     - added
     - 28/2.5 um, inverted nmos gate on ``gap``, ``gan``
   * - ``XLBP``, ``XLBN``
     - ``si_int1``
     - resized
     - 9.5/2.5 um to 37.5/2.5 um
   * - ``XSAP``, ``XSAN``, ``XSBP``, ``XSBN``
     - ``si_memcell``
     - resized
     - nmos 1/0.6 um to 2/0.6 um
   * - ``XSAPP``, ``XSANP``, ``XSBPP``, ``XSBNP``
     - ``si_memcell``
     - resized
     - pmos 1/0.5 um to 2/0.5 um
   * - ``XDAP``, ``XDAN``, ``XDBP``, ``XDBN``
     - ``si_memcell``
     - resized
     - nmos 0.5/0.6 um to 1/0.6 um
   * - ``XDAPP``, ``XDANP``, ``XDBPP``, ``XDBNP``
     - ``si_memcell``
     - resized
     - pmos 0.5/0.5 um to 1/0.5 um
   * - ``XPT``, ``XNT2``, ``XNT1``
     - ``si_int2``
     - added
     - 4/2 um pmos; 3.2/0.8 um and 3/2 um nmos (line ``vbt``)
   * - ``XFCP``, ``XFCN``, ``XTCP``, ``XTCN``
     - ``si_int2``
     - gate moved
     - ``vbn`` to ``vbt``, sizes unchanged

The ``vbt`` stack draws ib more in each ``si_int2`` (10 or 12.5 uA). The layout script
draws the changed ``si_int2`` with 95 devices in 790.2 x 40.0 um (31,608 um2, against
30,745 um2 before), and ``layout/si_int2.py`` places the three new devices beside the
``vbn`` stack and the ``ib`` copies.

12. Candidate 13
----------------

Candidate 13 joins the two lines of work above. It is candidate 12 (common mode and
eps_res) with the gate loads of ``si_int1`` and the ``vbt`` line of ``si_int2`` (loop
margins, section 11), and it keeps the memory switches of 1 um, because the wider switches
of section 11 cost eps_mem at ff_cold (section 6.14). Its figures at the four corners are
given in the table below, from ``signoff sim signoff/modulator.toml BENCH --corner C
--samples 0 --schematic`` while the candidate's files stood in ``cells/`` (schematic, no
mismatch). The four figures of a cell are 100 uA at 1 FS, 100 uA at 80 % of J, 125 uA at 1
FS and 125 uA at 80 % of J, and the worst is the one that the row reads.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - eps_mem, worst
     - -0.057 %
     - +0.061 %
     - -0.049 %
     - +0.233 %
   * - eps_res, worst
     - +0.197 %
     - +0.483 %
     - +0.298 %
     - +0.062 %
   * - common-mode decay
     - 0.011, 0.227, 0.003, 0.061
     - 0.016, 0.003, 0.007, 0.070
     - 0.002, 0.319, 0.007, 0.173
     - 0.002, 0.121, 0.013, 0.029
   * - pulse signs, recovery
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - pm_booster
     - 52.76 deg
     - 50.12 deg
     - 51.37 deg
     - 54.38 deg
   * - pm_cmfb
     - 76.15 deg
     - 81.67 deg
     - 77.8 deg
     - 73.7 deg
   * - cmfb_gain
     - 2.471
     - 2.419
     - 2.446
     - 2.486

The least memory-loop margins at ss_hot are those of cell A of ``si_int2`` (50.1 degrees
at 125 uA) and of cell A of ``si_int1`` (50.3 degrees), at rest. The drawing of candidate
13 by ``layout/candidates/si_int2_folded.py`` is DRC clean and LVS matched (``signoff run
benches/candidates/si_int2_folded.toml``), and its bounding box is 844.9 x 41.5 um =
35,045 um2, against 32,000 um2 for the drawn core. The gate capacitors of 40/5 um on
``vbcg`` and ``vbn`` and the two tracks of the ``vbt`` line take the difference (31,899
um2 for the drawing of candidate 9). ``make noise-estimate`` run on candidate 13 in
``cells/`` on the schematic gave -65.4 dBFS at the integrator output in the band at tt
(an estimate), against -70.3 dBFS for the telescopic schematic and -71.1 dBFS for its
drawing.

The candidate does not replace the telescopic cell in this state. Its memory loops miss
``pm_booster``, a row that the telescopic cell meets, and a met row must not be lost. The
attempts on that margin are those of section 11 (gate loads, 3, 2 and 1.5 um switches,
dummies at 0.7 of the switch), and each wider switch lost eps_mem at ff_cold. Its drawing
is past the area row of the drawn core, and its mismatch samples were not run (the review
before the swap estimates sigma(eps_res) near 0.5 %, Design review, section 6).

13. Not run
-----------

The whole-modulator testbench ran once on the folded cell, at tt on candidate 9 with its
first drawing extracted (``signoff sim signoff/modulator.toml modulator --corner tt
--samples 0`` while candidate 9 stood in ``cells/``): tone -0.377 dB, state peak 46.5 %,
supply current 6.361 mA, 2,761 s of CPU on a shared machine. The following were not run
on the folded cell:

* mismatch samples of any testbench;
* the whole-modulator testbench on candidate 13 and at the other corners;
* the ``si_input``, comparator and DAC testbenches against the new input level of 1.93 to
  2.17 V (R-F5 stays open);
* a ``.noise`` estimate at any corner but tt, and at held states;
* the saturation check on candidate 9 at ss_hot and ff_cold (candidates 7 and 8 stand in),
  on candidate 12 at tt, ss_hot and ff_cold, and on candidate 13;
* candidates 10 and 11 at the corners that section 5 does not list, and the integrator
  testbench on either;
* the integrator, resonator and stability testbenches on the drawing of candidate 13.
