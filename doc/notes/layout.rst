Drawn core of si_int2
=====================

1. Scope
--------

``si_int2`` (integrator I2 of each resonator, ``cells/si_int2.spice`` with two
``cells/si_memcell.spice`` instances, 86 transistors) is drawn by the script
``layout/si_int2.py`` from the kit's PCells of library SG13_dev (``nmosHV``,
``pmosHV``, ``ptap1``, ``ntap1``, ``via_stack``). ``make layout`` writes
``build/gds/si_int2.gds``; ``make test`` builds it before sign-off, and
``make layout-plot`` draws ``doc/plots/si_int2_layout.png`` from it.

The script reads devices, sizes and nets from the schematic and flattens it.
Its tables (section 2 of the script) hold only where each device goes: the
two rows, the mirrored pairs from the axis outwards, the unpaired devices,
the common-centroid group and the nets that get shielded tracks. A change of
sizes needs no edit; a change of the memory cell's topology edits the tables.
The script stops if a device of the schematic has no place in them.

.. image:: ../plots/si_int2_layout.png

2. Floorplan
------------

From bottom to top:

=====================  ======================================================
ptap row, vss rail     ptap1 and a 1.2 um Metal1 rail over the whole width
nmos row               channel side (gates) at the top edge; strips on vss run
                       down to the rail in Metal1
channel                one horizontal Metal3 track per net; nmos stubs rise on
                       Metal4, pmos stubs fall on Metal2, and a via joins a
                       stub to its own track only
pmos row               channel side at the bottom edge; strips on vdd run up
ntap row, vdd rail     ntap1 1 um high (NBL.a), NWell over the pmos row
=====================  ======================================================

The pmos row is 20.8 um high, more than LU.a allows between a source or drain
and its well tie (20 um), so a second ntap row runs on its channel side,
1.2 um below it, tied to the vdd rail by Metal1 at both ends of the cell.

Each device is one PCell instance (98 instances for 86 devices, with the
memory group's units and dummies). A device whose source is on a rail sets a
current by its gate voltage and keeps the schematic's single finger, because
the kit's model gives a narrow finger about 1 % more or less current a um
and the schematic's mirror ratios were trimmed with single fingers. Cascodes
and switches are cut into fingers of at most 7 um; the memory group into
equal 13.5 um units. A poly strap on the channel side joins a device's
fingers and ends in a poly-to-metal via_stack beside the device: beside an
outer strip on the rail (which has no stub) where there is one, else beside
a strip that is not a held or cascode gate, else 2 um away from the strip.
So no clock stub runs next to a held gate's stub. Two exceptions follow from
section 9. The input switches (``ph2``) put their via on the outer side,
away from the held-gate strip of cell B's reset switch. The half-size
dummies, whose strips are all on a held gate, get a vss guard stub (Metal4)
halfway between the via and their own strip; it runs from the nmos row to
the last shield line and is joined to every shield line it crosses. Every
track and stub is a straight rectangle placed from the device positions;
there is no router.

Channel order, from the nmos row up:

1. the held memory gates ``gap``, ``gan``, ``gbp``, ``gbn`` and the cascode
   gates ``cgap``, ``cgan``, ``cgbp``, ``cgbn``, one line each, with a vss
   shield line between every two and at both ends;
2. the other analog nets, packed left-edge first; a net and its mirrored
   partner share a line where their spans stand apart;
3. a vss barrier line;
4. the clocks ``ph1*``, ``ph2*`` and ``rst``.

The shields and the barrier join the vss rail through one Metal4 connector at
the left edge. Ports are labelled on Metal3 (pin 30/2, text 30/2 and 30/25) at
the left end of their tracks, vdd and vss on the Metal1 rails. ``ph1`` and
``ph1b`` reach no device in si_int2; they have short labelled tracks.

3. Matching
-----------

* Memory group: the memory devices of cells A and B and the nmos copies of
  the x2 and x1 taps (10 devices of 27/5 um, all on the held gates) are cut
  into 20 units of 13.5/5 um at the centre of the nmos row. The left half is
  ``xfp1 a.xmmp xtp b.xmmp xfp2 xfn2 b.xmmn xtn a.xmmn xfn1`` from the outside
  in, and the right half is its mirror image, so every device has one unit at
  +x and one at -x: common centroid and interdigitated. One dummy unit (gate,
  drain and source on vss) stands at each end.
* Every differential pair is mirrored about the same axis, x = 0: p-side
  devices left, n-side devices right, drawn as mirror images.
* The CMFB devices of a cell join both halves; they stand next to the axis
  (cell A left, cell B right), which keeps their single-ended nets short.
* Bias devices without a partner stand at the row ends (nmos) or at the
  centre (pmos).

4. Area
-------

352.6 um x 78.7 um = 27,749 um2 (``si_int2.area_um2``; row ``area`` of
``signoff/si_int2.toml`` holds it under 32,000 um2, room for the memory
cell's coming change). The rows are long because the memory group alone is
20 units of 5 um gates plus their vias; the cell is high because the pmos
sources keep one finger (up to 20.8 um) and need a second tap row.

5. Sign-off
-----------

``signoff run signoff/si_int2.toml`` (kind analog, corners tt, ss_cold and
ff_cold at the locked values): SIGNOFF PASS.

* DRC: zero errors in the kit's KLayout deck (density and antenna rules are
  not run for this block).
* LVS: Magic extraction and netgen match the schematic (86 devices after
  parallel fingers are merged; the two dummies are dropped as shorted).
* Extraction: 1,876 fF of wiring capacitance in all, 118 fF on ``gap``
  (109 fF of it to vss). The clocks that switch while a gate holds couple
  0.23 fF into ``gap``, 0.29 fF into ``gan``, 0.41 fF into ``gbp`` and
  0.47 fF into ``gbn`` (section 9); ``rst``, which is still then, adds 0.14
  to 0.35 fF a gate.
* Testbench ``rest`` (si_int2 alone, both cells in reset, taps into fixed
  voltages): supply current 1,136 uA at tt, 1,125 uA at ss_cold and 1,137 uA
  at ff_cold; x1 tap current 0.53, 1.49 and 2.06 uA; x2 tap current 1.08,
  3.00 and 4.10 uA (rows ``idd``, ``tap_offset``, ``fb_offset``).
* Fault ``tests/faults/si_int2_pair_tracks_joined.patch``: the packer lets a
  net share a line with its mirrored partner even where their spans overlap;
  the p and n memory gates merge and LVS fails (52 nets against 56).

Every deck of ``signoff/modulator.toml`` simulates the drawn si_int2 from
Magic's netlist with its parallel fingers merged (``make extract``, CI notes,
section 3). Sections 6, 8 and 9 were run earlier on Magic's unmerged netlist,
with the layout key added by hand. The schematics compared by LVS carry no wire
loads: the memory cell's estimates moved into ``si_int1.spice`` (still a
schematic), on the same nets (inner nets by their hierarchical names, such as
``xa.ap``), and those of ``si_int2.spice`` are gone.

6. Integrator testbench on the drawn cell
-----------------------------------------

``signoff sim signoff/modulator.toml integrator --corner tt --samples 0``:

======================================  ===========  ==========  ===========  ========
run                                     eps_gq j100  eps_s j100  eps_gq j125  eps_mem
======================================  ===========  ==========  ===========  ========
schematic (before)                      -0.033 %     -0.017 %    -0.032 %     -0.050 %
first drawing                           -2.33 %      +0.61 %     -3.03 %      -2.85 %
held-gate tracks shielded               -1.13 %      +0.68 %     -1.22 %      -0.97 %
cascode gates shielded, clocks apart    -1.11 %      -0.001 %    -1.09 %      -1.11 %
CMFB devices at the axis                -1.12 %      -0.011 %    -1.10 %      -1.13 %
switch gate vias off the held gates     -0.49 %      -0.018 %    -0.49 %      -0.51 %
single fingers, inner ntap (committed)  -0.37 %      -0.014 %    -0.37 %      -0.39 %
======================================  ===========  ==========  ===========  ========

The locked row eps_mem (+-0.4 %) is met at tt on the drawn cell, by little;
the other corners are in section 8.

Other decks on the drawn cell, at tt:

* ``stability`` (``benches/stability.py``) now also breaks the loops of a
  flat, extracted si_int2: it finds the memory cells' port nets from the
  schematic's instances and moves the gates on the cascode-gate and sense
  nets of the extracted netlist. Booster margin 83.3 deg (84.4 deg on the
  schematic), CMFB margin 95.1 deg (96.3 deg).
* ``resonator``: eps_res +0.363 % (-0.058 % on the schematic), pulse signs
  right; the common-mode rows miss: decay 0.13 after 10 clocks (0.067 on the
  schematic, limit 0.1), and after forcing the common mode settles at
  1.38 uA against a quiet level alternating between 0.54 and -0.83 uA, 2.2 uA
  off at one parity (limit 2 uA). The first drawing (split current sources,
  clocks beside the gates) read 0.159 and 3.3 uA. The cause is not studied.
* ``modulator`` (``benches/modulator.py``) probed the memory devices of I2 by
  name, which an extraction renumbers and splits into fingers. It now finds
  them by their gate and drain nets and adds up the fingers (the kit's PSP
  gives ``ids`` in the channel's direction, so the extraction's order of
  drain and source does not matter). A 2.3 us run of the whole modulator on
  the drawn cells (the drawing before the last two steps of the table), by
  hand, read 98 to 104 uA in the four memory devices of
  each I2 after start-up (97 to 133 uA in I1); the whole 32.7 us run was not
  repeated on the drawn cell.

7. Design failures met
----------------------

Rail short of the last device
   The first LVS found one nmos too many and the dump net split: the vss rail
   was sized from the stubs, and the rightmost device (xnd, whose outer
   strips are on vss and so have no stub) stood past its end. The outline is
   now taken from every strip and gate via.

Minimum metal area
   The first DRC found 98 Metal1, 183 Metal2 and 183 Metal3 areas under the
   minimum (0.09 and 0.144 um2): a one-cut via_stack leaves 0.29 x 0.2 um
   landing pads on its inner layers. Every inner pad is now 0.3 x 0.6 um.

Clock coupling into the held gates
   On the first drawing eps_mem fell from -0.05 % to -2.85 %. The extraction
   showed 22.6 fF from ``gap`` to ``ph2eb`` against 2.6 fF on ``gan``, and
   other unequal neighbours: left-edge packing put the p and n gate tracks,
   which overlap in the common-centroid group, beside different nets. With
   the gates on shielded lines the coupling left is under 3 fF a net, and
   eps_mem read -0.97 %. Moving every coupling of the four gate nets to vss
   in the extracted netlist (a test, not a design) gave eps_gq -0.39 %.

Settling error from the cascode gates
   eps_s rose from -0.02 % to +0.68 % at J = 100 uA. The cascode gate
   ``cgap`` had 48 fF of wiring (10 fF estimated), 4 fF of it to ``ph2eb``;
   with the cascode gates shielded and the clocks on lines of their own,
   eps_s is back to -0.01 %.

Pole error from the switch clocks
   With the tracks shielded eps_gq stayed at -1.1 %. Two test netlists, made from the extraction by
   hand and simulated through the project's ``extracted`` key (not kept),
   split it. With every coupling of the four gate nets moved to vss, eps_gq
   read -0.39 % (J = 100 uA) and -0.53 % (125 uA), eps_mem -0.28 %. With
   only their coupling to the input nodes ``xp`` and ``xn`` (0.8 to 1.6 fF)
   moved, eps_gq read -1.46 %: that coupling helps, and the rest of the gate
   coupling, mostly to their own drains and the taps' drains (``f1p``
   2.9 fF, ``xa_ap`` 1.6 fF, ``t1p`` 1.4 fF, along the contact strips beside
   the 13.5 um fingers), costs about 1 %. Moving the strip vias 0.7 um
   further from the gate strap changed these couplings by under 0.1 fF.

   The comparison with the schematic is not like for like: the kit's MOS
   model adds an outer fringe (``cfrw``, 0.12 fF a um of width) and 10 nm
   more gate overlap when ``pre_layout = 1`` (schematic), and Magic's
   extraction sets ``pre_layout = 0`` and extracts the fringe instead. So
   the schematic's -0.05 % already held estimated gate-to-drain
   capacitance. The next suspect was the switches' own stubs: the gate via
   of each memory switch, reset switch and half-size dummy sat 0.6 um from
   the stub of the held gate, and the two ran side by side up to the gate's
   line (0.5 to 1.3 fF of ``gbp``, ``gbn``, ``gap``, ``gan`` to ``ph1eb``,
   ``ph2eb``, against 3.3 V swings). With the gate via beside the strip on
   the input node instead, or 2 um away on the dummies, eps_gq read -0.49 %.
   Moving the strip vias 0.7 um further from the gate strap, tried before,
   changed the couplings to the drains by under 0.1 fF and was not kept.

Tap offset from split fingers
   At rest the x1 tap put 1.37 uA into its output at tt (the schematic's
   note says under 0.1 uA). The J sources of the taps (20.8 um) were cut into
   three 6.9 um fingers while their reference (2 um) and the schematic's
   trimmed ratio have single fingers; at the same bias the kit's model gives
   three 6.93 um fingers 1.08 % more current than one 20.8 um finger, and
   two 13.5 um nmos fingers 0.9 % less than one of 27 um. Devices that set a
   current now keep one finger: 0.53 uA at tt, and eps_gq -0.37 %.

Latch-up distance and well enclosure
   With 20.8 um pmos fingers DRC found 41 LU.a errors (a pmos source or
   drain more than 20 um from a well tie). A second ntap row on the channel
   side mends it; its NWell needed 0.62 um of enclosure (NW.e1).

8. eps_mem at the corners
-------------------------

``signoff sim signoff/modulator.toml integrator --corner C --samples 0`` on
the drawing before the guard stubs of section 9 (extracted):

=========  ============  ============  ============  ============  ==========
corner      eps_gq j100   eps_s j100    eps_gq j125   eps_s j125    eps_mem
=========  ============  ============  ============  ============  ==========
tt          -0.369 %      -0.014 %      -0.372 %      -0.014 %      -0.385 %
ss_hot      -0.196 %      -0.060 %      -0.164 %      -0.013 %      -0.256 %
ff_cold     -0.409 %      -0.010 %      -0.470 %      -0.009 %      -0.479 %
ss_cold     -0.430 %      -0.021 %      -0.427 %      -0.019 %      -0.451 %
=========  ============  ============  ============  ============  ==========

A last test netlist (not kept) moved to vss the 18 couplings left between
the held gates and the clocks (each under 0.6 fF, 3.3 fF in all): at ff_cold
eps_gq went from -0.41 % to +0.48 % (J = 100 uA) and eps_mem to +0.47 %. So
the cell's pole error moves by about 0.25 % a fF of clock coupling into a
held gate, and the drawn cell sits between the two. A layout cannot hold
such couplings to a tenth of a fF at every corner; a margin needs the
schematic's help (more held-gate capacitance, or a dummy sized against the
extracted fringe).

On that drawing the row (+-0.4 % at every corner) missed at ff_cold and
ss_cold. What was left of eps_gq followed the coupling of the held gates to
the clocks (0.3 to 0.5 fF each to ``ph1eb``, ``rst`` and ``ph2`` on cell B)
and to the drains (section 7). Section 9 takes the clock coupling down.

9. Clock coupling of the dummies
--------------------------------

Only the clocks that switch while a gate holds move its held current;
``rst`` is still from the first clock on and adds capacitance only. Such
clocks put 2.30 fF into the four held gates of the drawing of section 8,
from two places:

* the dummy's gate stub (``ph2eb`` on cell A, ``ph1eb`` on cell B) rose
  2 um beside the dummy's own held-gate strips and 1.45 um beside the
  memory switch's held-gate strip, up to the gate's line. The coupling grew
  with the height of that line: 0.22 fF on ``gap``, 0.32 fF on ``gan``,
  0.42 fF on ``gbp`` and 0.51 fF on ``gbn``.
* the ``ph2`` stubs of the input switches rose 1.45 um beside the held-gate
  strip of cell B's reset switch, 0.20 fF on ``gbp`` and 0.26 fF on ``gbn``.

Both clocks rise while the gate holds (``ph1eb`` as cell B opens, ``ph2``
while cell A takes cell B's output), so they raise the held currents and
push the pole past 1, which reads as a negative eps_gq.

The attempts below are integrator runs on the extracted cell
(``signoff sim signoff/modulator.toml integrator --corner C --samples 0
--out RUN``), each run folder named after its attempt and corner. The
coupling is that of the switching clocks into the four held gates, from
``signoff extract signoff/si_int2.toml``. "1 FS" is the worse of J = 100 and
125 uA with the 1 FS pulse, "80 %" the same with the pulse of 80 % of J.

======  ================================  ========  =======  ==========  ==========
run     drawing                           coupling  corner   1 FS        80 %
======  ================================  ========  =======  ==========  ==========
base    section 8                         2.30 fF   tt       -0.385 %    +0.059 %
base    section 8                         2.30 fF   ff_cold  -0.479 %    -0.297 %
a1      guards on both sides of the       0.70 fF   tt       +0.350 %    +0.384 %
        dummy's via, input vias outward
a1      as above                          0.70 fF   ss_hot   +0.399 %    -2.805 %
a2      guard on the strip side only,     1.39 fF   tt       +0.102 %    +0.270 %
        input vias outward
a2      as above                          1.39 fF   ff_cold  +0.182 %    +0.140 %
a2      as above                          1.39 fF   ss_cold  +0.069 %    -0.219 %
a2      as above                          1.39 fF   ss_hot   +0.212 %    -2.844 %
a3      guard on the strip side only,     1.85 fF   tt       -0.239 %    +0.105 %
        input vias as before
======  ================================  ========  =======  ==========  ==========

The second guard of a1, on the far side of the dummy's via, faces the
memory switch's strip. With it the extracted cell erred by +0.35 % at tt
and +0.40 % at ss_hot. Without the wiring's clock coupling the cell loses
state every clock, and on section 8's drawing the clock coupling more than
cancelled that loss. The 80 % figure at ss_hot is the known settling fault
of the cell (eps_s -3.39 % in a1, -3.37 % in a2), which the schematic shows
as well. The pole error moves by about 0.5 % a fF of switching clock
coupling at tt (0.65 % at ff_cold), while the 80 % figure moves by about
half of that, so the two pulses pull apart as the coupling falls.

a2 keeps the guard between the via and the dummy's own strip and leaves the
far side open, which keeps about 0.2 fF of the dummy clock on each gate. a3
gave the ``ph2`` coupling back to centre tt. It brought the 1 FS figure at
tt to -0.24 % and would move the 80 % figure at ss_cold (-0.22 % in a2) by
about -0.1 % and the 1 FS figure at ff_cold by about -0.3 %, by the slopes
above. It was not run at the other corners, and a2 is kept.

a2 at the four corners, with the 80 % pulse judged at tt, ss_cold and
ff_cold only:

=========  ===========  ===========  ===========  ===========  =========
corner     1 FS j100    1 FS j125    80 % j100    80 % j125    worst
=========  ===========  ===========  ===========  ===========  =========
tt         +0.102 %     +0.091 %     +0.270 %     +0.210 %     +0.270 %
ss_hot     +0.136 %     +0.212 %     +0.165 %     (-2.844 %)   +0.212 %
ff_cold    +0.182 %     +0.122 %     +0.115 %     +0.140 %     +0.182 %
ss_cold    +0.064 %     +0.069 %     -0.055 %     -0.219 %     -0.219 %
=========  ===========  ===========  ===========  ===========  =========

The margin is 0.13 % at tt with the 80 % pulse.
The compensation rests on about 0.2 fF of wiring a gate, so it follows
the metal corners and any later move of the dummies. A sizing fix would
make the dummies cancel the extracted cell's loss themselves (a larger
dummy, or more held-gate capacitance). ``cells/si_memcell.spice`` is shared
with si_int1, which is still simulated as a schematic (``pre_layout = 1``,
estimated wire loads), and the same size change would shift its figures by
about as much. So the dummy keeps its size until si_int1 is drawn as well,
or until the memory cell takes its dummy width from the integrator that
uses it.

Other runs on a2, extracted unless noted:

* Two mismatch samples at ff_cold (``--samples 2 -j 1``, run
  ``a2_samples_ff_cold``, 1 FS only): eps_mem +0.204 % and +0.181 %, and
  +0.182 % without mismatch, as in run ``a2_ff_cold``.
* Resonator testbench at tt (run ``a2_res_tt``): eps_res +0.148 % at 1 FS
  and -0.466 % with the 80 % pulse (J = 100 uA), pulse signs right, common
  mode recovered after forcing. The common-mode decay after 10 clocks is
  0.130 at 1 FS and 0.026 with the 80 % pulse (limit 0.1). Section 6 read
  0.13 at 1 FS on the earlier drawing, so the guards leave it where it was.
* The same testbenches on the schematic of si_int2 at tt (``--schematic``,
  runs ``sch_int_tt`` and ``sch_res_tt``): eps_mem -0.052 % at 1 FS and
  +0.105 % with the 80 % pulse. eps_res reads -0.056 % and -0.649 %, and
  the common-mode decay 0.065 and 0.190.

CPU time of one run, one thread on the shared host, is given in the table
below.

==========================================  ===============  =========
run                                         extracted        schematic
==========================================  ===============  =========
integrator, one corner, both pulses         7.1 to 11.9 min  4.4 min
integrator, one mismatch sample, 1 FS only  6.0 min          not run
resonator at tt, both pulses, recovery      17.8 min         9.9 min
==========================================  ===============  =========

The extracted integrator runs spread with the corner and the host's load.
Both testbenches take about twice the schematic's time, as before the
guards.
