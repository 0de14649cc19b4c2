Drawn folded core of si_int2
============================

1. Scope
--------

This drawing belongs to the folded memory cell, a candidate that the sign-off does not use
yet (Folded memory cell design notes). ``si_int2`` is the integrator I2 of each
resonator, here built on the folded cell (``cells/candidates/folded/si_int2.spice`` with one
``si_memcell`` instance, 95 transistors in candidate 13). The script
``layout/candidates/si_int2_folded.py`` draws it from the kit's PCells of library SG13_dev
(``nmosHV``, ``pmosHV``, ``ptap1``, ``ntap1``, ``via_stack``). ``make candidate-layout``
writes ``build/candidates/gds/si_int2.gds``, and ``signoff run
benches/candidates/si_int2_folded.toml`` checks its DRC, LVS, extraction and rest testbench
outside CI. The script began as a copy of ``layout/si_int2.py`` (schematic reader, finger
and track packing) with new tables and changed drawing rules, so that the product drawing
stays as signed off. It replaces ``layout/si_int2.py`` whole at the swap, which removes the
copy.

The script reads devices, sizes, finger counts and nets from the schematic and flattens
it. Its tables (section 2 of the script) hold only where each device goes: the two rows,
the mirrored pairs from the axis outwards, the unpaired devices, the segments of the top
row, the common-centroid group and the nets that get shielded tracks. A change of sizes
needs no edit, and the script stops if a device of the schematic has no place in the
tables or stands on a tie that is not its bulk.

The picture below is drawn from the GDS of the sign-off run of section 7 (layout, not a
simulation), which drew candidate 9. It shows Activ, GatPoly, Metal1 to Metal4 and NWell.

.. image:: ../plots/si_int2_folded_layout.png

2. Floorplan
------------

The cell is built of the bands listed below, from bottom to top.

=====================  ==============================================================
band                   content
=====================  ==============================================================
ptap row, vss rail     ptap1 and a 1.2 um Metal1 rail over the whole width
bottom row             every nmos device of the memories, cascodes, switches, taps,
                       folding sinks and replicas, channel side at the top edge,
                       strips on vss run down to the rail in Metal1
channel                one horizontal Metal3 track per net, bottom stubs rise on
                       Metal4, top stubs fall on Metal2, and a via joins a stub to
                       its own track only
top row                segments side by side, channel side at the bottom edge
tap bars               one ntap1 (1 um high, NBL.a) or ptap1 with a Metal1 bar for
                       each segment of the top row
=====================  ==============================================================

The top row is split into segments, each with its own tie, because three pmos devices
have their body on their source and some nmos devices of the bias fit better above the
channel than in the long bottom row. The segments are listed below from left to right.

==============  ========================================  ======================================
tie             devices                                   well
==============  ========================================  ======================================
vss             ``m.xcr``, ``xnr``, ``xbr``, ``xbq``      none, ptap1 under a vss bar
``vrefc``       ``xprc``                                  own NWell, tied to its source
``xp``          ``m.xfgp``                                own NWell, tied to its source
vdd             every other pmos device                   NWell on vdd
``xn``          ``m.xfgn``                                own NWell, tied to its source
``dump``        ``xgd``                                   own NWell, tied to its source
vss             ``xnd``, ``xnq``, ``xbg``, ``xbn``        none, ptap1 under a vss bar
==============  ========================================  ======================================

Segments stand 4 um apart, which leaves 1 um of well margin on each side and the 1.8 um
between wells of different nets (NW.b1). Every bar but the vdd core's joins the channel
through a Metal2 connector at its left end, the vss bars on the barrier line. In a segment
the strips on its tie run up to the bar in Metal1, and the other strips and the gates get
stubs into the channel. No row is taller than 4 um, so the tap rows hold every source and
drain within the 20 um of LU.a and LU.b.

3. Devices
----------

Each device is one PCell instance, and the memory group's devices are cut into units (106
instances for 92 devices, with the group's two dummies). The finger count follows the
rules below.

* A device whose ``ng`` is given in the schematic keeps exactly that count, because the
  folded cell builds its ratios from whole fingers of one width.
* A device with its source or drain on a rail and no ``ng`` keeps one finger, because the
  kit's model gives a narrow finger a little more or less current a um.
* Cascodes, switches and gate capacitors (drain, source and bulk on one rail) are cut
  into fingers of at most 3.2 um in the bottom row and 4 um in the top row.

A poly strap joins a device's fingers and ends in a poly-to-metal via_stack beside the
device. The strap lies on the channel side, except on the bottom-row devices whose gate is
a held gate or a folding node (the memory group, the gate loads and the replicas). There it
lies on the rail side, because on the channel side it runs under the via stacks of the
device's own drain strips. The drain vias of the held-gate devices stand 0.45 um outside
the Activ edge for the same reason. The via goes beside an outer strip on the tie, which has no
stub, where there is one, else beside a strip that is not a held gate or folding node,
else 2 um away from the last strip. The memory switches, reset switches and half-size
dummies touch only held gates and folding nodes, so their clock vias stand 2 um off, and
a vss guard stub runs halfway between the via and the strip. A bottom guard rises on
Metal4 to the last shield line, a top guard falls on Metal2 to the first, and each is
joined to every shield line it crosses. Both halves of a transmission gate carry the same
rule, the nmos half in the bottom row and the pmos half in the top row.

The pmos half of a memory switch has one strip on the held gate and one on the folding
node, 0.88 um apart. Their stubs would run side by side across the whole channel, so the
held-gate strip gets no stub. A Metal1 jumper 0.6 um beyond the tie-side Activ edge joins
it to the nearest strip of the half-size dummy beside it.

4. Channel
----------

The channel holds 55 tracks on 42 lines. From the bottom row up it holds the groups below.

1. The folding nodes ``m.fp``, ``m.fn`` and the held memory gates ``gap``, ``gan``,
   ``gbp``, ``gbn``, one line each, with a vss shield line between every two and at both
   ends. The gates of the group's dummies land on the first shield line.
2. The other analog nets, packed left-edge first. A net and its mirrored partner share a
   line where their spans stand apart.
3. A vss barrier line.
4. The clocks ``ph1*``, ``ph2*``, ``rst`` and the reset complement ``rstb``.

The line spacing is given in the table below. The shielded lines stand further apart
because the lateral capacitance to the shields was the largest part of a held gate's
wiring (section 9).

=============================  ==========  ==============================
item                           value (um)  rule or reason
=============================  ==========  ==============================
shielded line pitch            0.84        held-gate load
shielded track width           0.2         M3.a
other line pitch               0.6         M3.b with 0.3 um tracks
first line above bottom row    1.15        M3.b to the drain via pads
last line below top row        0.45        no Metal3 in the top row
shortest stub                  0.5         M2.d with both via pads
=============================  ==========  ==============================

The shields and the barrier join the vss rail through one Metal4 connector at the left
edge. Ports are labelled on Metal3 (pin 30/2, text 30/2 and 30/25) at the left end of
their tracks, vss on the bottom rail and vdd on the left end of the vdd bar. ``ph1`` and
``ph1b`` reach no device in si_int2 and have short labelled tracks.

5. Matching
-----------

* Memory group. The memories of cells A and B (``m.xmap``, ``m.xman``, ``m.xmbp``,
  ``m.xmbn``) and the nmos copies of the x1 and x2 taps that share their gates (``xtp``,
  ``xtn``, ``xfp``, ``xfn``) are cut into 20 units of five 1.35/2.5 um fingers at the
  centre of the bottom row. The left half is ``xfp m.xmap xtp m.xmbp xfp xfn m.xmbn xtn
  m.xman xfn`` from the outside in, and the right half is its mirror image, so every
  device has one unit at +x and one at -x. A dummy of two fingers (gate, drain and source
  on vss) stands at each end.
* The memory switches, dummies and reset switches of cell A stand right beside the group,
  followed by those of cell B and the gate loads ``xlbp``, ``xlbn``. The held-gate tracks
  end there, so ``gap`` spans 354 um (x = -190 to 164 um) and ``gbp`` 325 um, against
  430 um and 463 um when the switches stood beyond the cascodes.
* The replicas ``m.xrpp`` and ``m.xrpn``, a tenth of a memory, follow, and then the
  memory cascodes and the tap cascodes.
* Every differential pair is mirrored about the same axis, x = 0, with p-side devices
  left and n-side devices right, drawn as mirror images. This holds for the folding
  sources, the tap sources and the pmos islands of the common-gate cascodes as well.
* The ``ib`` diode and its single copies (``xpb``, ``xpr``, ``xpc``, ``xpq``) and the
  CMFB mirror (``m.xcd``, ``m.xcm``, ``m.xcz``) stand at the centre of the top row. The
  CMFB reference ``m.xcr`` stands beside its diode ``xnr``.

6. Area
-------

The drawn core measures 780.3 um x 40.9 um = 31,899 um2 (``si_int2.area_um2``), under the
32,000 um2 of row ``area``. The rows are long because the memory group alone is 100
fingers of 2.5 um and the bias capacitors and diodes have 5 um gates. Both rows reach
about the same length (bottom 774 um, top 771 um) because the vss segments of the top
row take bias devices out of the bottom row.

7. Sign-off
-----------

While candidate 9 stood in ``cells/`` (commit 57f46cf), ``signoff run signoff/si_int2.toml
-j 1`` (kind analog, corners tt, ss_cold and ff_cold at the locked values) ended SIGNOFF
PASS on this drawing. The results are listed in the table below. The fault patch of that
commit was written for this script, and the telescopic drawing's patch stands in
``tests/faults`` again. Candidate 13 adds the ``vbt`` line and larger bias-line gate
capacitors, and ``signoff run benches/candidates/si_int2_folded.toml`` on its drawing
passes DRC, LVS and extraction but fails the area row at 844.9 x 41.5 um = 35,045 um2.

=================  ===========================================================
check              result
=================  ===========================================================
drc                zero errors in the kit's KLayout deck (density and antenna
                   rules are not run for this block)
lvs                92 devices and 18 ports match (Magic and netgen, parallel
                   fingers merged, the all-vss dummies dropped as shorted)
pex                3,710 fF of wiring capacitance in 815 capacitors
area               31,899 um2 (at most 32,000)
idd                1,388.5 uA at ss_cold, 1,392.6 uA at tt, 1,394.8 uA at
                   ff_cold (1,210 to 1,575)
tap_offset         0.23 uA at tt, 0.06 uA at ss_cold, 0.47 uA at ff_cold
                   (at most 5)
fb_offset          0.30 uA at tt, 0.08 uA at ss_cold, 0.80 uA at ff_cold
                   (at most 10)
fault              ``tests/faults/si_int2_pair_tracks_joined.patch`` caught by
                   LVS (45 nets in the layout against 49)
=================  ===========================================================

The testbench ``rest`` runs si_int2 alone with both cells in reset and the taps into
fixed voltages. On the schematic at tt it reads 1,392.6 uA, 0.23 uA and 0.30 uA, so the
wiring moves none of the three rows by more than 0.02 uA. The idd window was re-centred
on the folded cell with the relative width of the telescopic cell's window, which sat at
1,000 to 1,300 uA around 1,139 to 1,153 uA.

The fault lets the track packer put a net and its mirrored partner on one line where
their spans overlap. The drains of the memory group span both halves, so the p and n
nets merge.

8. Extraction
-------------

``make extract`` runs ``signoff extract`` and merges parallel fingers of equal nets and
length (``scripts/merge_fingers.py``, unit tests ``tests/test_merge_fingers.py``). On this
drawing Magic gives 577 MOS fingers, merged into 93 devices against 92 in the schematic.
The extra device is the pair of group dummies, which merge into one device with every
terminal on vss. All 815 capacitors are kept.

The wiring of the held gates in that netlist is listed in the table below, in fF, as
summed by ``scripts/gate_coupling.py``. Nets inside the memory cell carry the instance
prefix (``xm_fp``). Only the difference of a gate's coupling to ``xm_fp`` and to ``xm_fn``
acts on a differential state.

=========  ======  ===========  =====  =====  ===========  =========  =========
gate       vss     all signals  xm_fp  xm_fn  all clocks   largest    total
=========  ======  ===========  =====  =====  ===========  =========  =========
gap        93.5    11.8         1.04   0.18   1.79         f1p 2.46   105.3
gan        82.6    13.0         0.16   1.24   2.08         f1n 2.10   95.6
gbp        75.6    8.8          0.96   0.09   2.19         mbp 1.13   84.3
gbn        68.6    9.2          0.09   1.21   2.41         f1n 1.23   77.8
=========  ======  ===========  =====  =====  ===========  =========  =========

The couplings to the drains of the tap copies and memories (``f1p``, ``t1p``, ``xm_map``,
``xm_mbp``) sit inside the devices, between the drain strips and the gate fingers of the
kit's PCell, and are left. Moving them to vss in the extracted netlist changed no eps
figure by more than 0.05 % (section 9).

The integrator testbench at ss_hot on this extraction is given in the table below
(``signoff sim signoff/modulator.toml integrator --corner ss_hot --samples 0``, run
``build/runs/integrator-ss_hot-a9``, si_int1 on its schematic, no mismatch samples).

=============  ===========  ===========  ===========
case           eps_gq (%)   eps_s (%)    eps_mem (%)
=============  ===========  ===========  ===========
100 uA, 1 FS   +0.260       +0.016       +0.276
100 uA, 0.8 J  +0.134       -0.506       -0.372
125 uA, 1 FS   +0.320       +0.001       +0.321
125 uA, 0.8 J  +0.241       -0.004       +0.238
=============  ===========  ===========  ===========

Every case is within the +-0.4 % of eps_mem. The margin is smallest at 100 uA and 80 % of
J, where the settling part of a slower loop at 0.2 J and the pole error have opposite
signs. The resonator and modulator testbenches, the other corners and mismatch were not
run on this drawing.

9. Held-gate wiring
-------------------

The first folded drawing met the layout rules but not eps_mem. Its integrator testbench at
ss_hot read eps_gq = +1.05 % at the 1 FS pulse (schematic -0.01 %) and eps_s = -1.06 % at
80 % of J and 100 uA (schematic +0.24 %). The held gates carried 160 to 190 fF of wiring,
mostly to vss, against about 0.4 to 0.5 pF of gate. The changes below were made one after
another, each judged on its own extraction with the integrator testbench at ss_hot
(runs ``build/runs/integrator-ss_hot-<tag>``, not kept).

1. The switches and dummies of both cells moved beside the memory group, the devices on a
   held gate got their gate strap on the rail side, and the held-gate tracks went to
   0.2 um (tag a1). Fails.
2. The shielded held-gate lines went from 0.6 um to 0.9 um pitch, with the bottom and top
   clearances cut to 1.05 um and 0.6 um to stay within the area (a2). The gate wiring fell
   by 40 %, but eps_gq rose, because the same coupling now stands against less
   capacitance. Fails.
3. Two runs on the extraction of step 2 with couplings moved to vss, not drawings. Moving
   the five held-gate to folding-node capacitors brought eps_gq at 1 FS to +0.05 % (d1),
   and moving the 32 capacitors to the tap and memory drains changed nothing (d2). The
   folding node is the aggressor, because it swings by volts while the other cell
   samples.
4. The pmos switch halves lost their held-gate stub for a Metal1 jumper to the dummy,
   and the drain vias of the held-gate devices moved outside the Activ (a6). Coupling of
   ``gap`` to ``xm_fp`` fell from 2.33 to 0.80 fF. Fails at 80 % of J.
5. The folding nodes went below the held gates, and all six shielded lines to 0.2 um
   tracks at 0.8 um pitch (a7). The folding-node wiring fell from 141 to 88 fF, which
   speeds the memory loop at 0.2 J. Fails at 100 uA and 80 % of J by 0.16 %.
6. Cell B's gate loads moved beyond its switches, the shields went to 0.2 um, the shielded
   pitch to 0.84 um and the top clearance to 0.45 um (a8, then a9 after the stub fix of
   section 10). Passes.

The wiring of the held gates at each step is listed in the table below, in fF. The n-side
gates ``gan`` and ``gbn`` lie 7 to 25 fF below their p-side partners at every step.

=====  ==========  ==========  ==============  ==============  ============
step   gap vss     gbp vss     gap to xm_fp    gbp to xm_fp    xm_fp total
=====  ==========  ==========  ==============  ==============  ============
start  171.1       167.6       2.44            3.11            130
1      141.3       119.8       2.35            2.73            139
2      96.9        79.1        2.33            2.89            143
4      95.5        78.0        0.80            1.37            141
5      106.1       87.4        1.02            0.94            88
6      93.5        75.6        1.04            0.96            81
=====  ==========  ==========  ==============  ==============  ============

The eps figures of each step are listed in the table below, in %. The worst eps_mem is
the row of the testbench, at most 0.4 in magnitude.

=====  ===========  ===========  ============  ============  ===========
step   eps_mem      eps_mem      eps_mem       eps_mem       verdict
       100 uA 1 FS  125 uA 1 FS  100 uA 0.8 J  125 uA 0.8 J
=====  ===========  ===========  ============  ============  ===========
start  -            -            -             -             fails
1      1.03         1.03         -0.26         0.402         fails
2      1.11         1.12         0.14          0.78          fails
3, d1  0.07         0.09         -1.59         -0.59         (netlist)
3, d2  1.11         1.12         0.18          0.81          (netlist)
4      0.53         0.55         -0.59         0.15          fails
5      0.28         0.32         -0.56         0.12          fails
6      0.28         0.32         -0.37         0.24          passes
=====  ===========  ===========  ============  ============  ===========

The starting drawing's eps_mem was not rerun here. Its eps_gq and eps_s are those quoted
at the top of this section.

10. Design failures met
-----------------------

Held gates loaded by their shields
   With vss shield lines at 0.6 um pitch on both sides of a 0.3 um track, each held gate
   carried 147 to 171 fF to vss, about 40 % of its gate capacitance, and at ss_hot the
   memory loop at 0.2 J settled to eps_s = -1.06 %. The shielded lines now stand 0.84 um
   apart with 0.2 um tracks and shields, and the switches stand beside the group, which
   leaves 69 to 94 fF.

Switch stubs beside the folding node
   The pmos switch half ran the stubs of its held-gate and folding-node strips 0.88 um
   apart across the channel. Each held gate saw 2.3 to 3.1 fF to its own folding node and
   none to the other, and eps_gq read +1.08 %. The held-gate strip now joins the dummy
   through a Metal1 jumper and the folding nodes lie below the held gates, which leaves
   0.96 to 1.24 fF.

Pad slivers at the top line
   With the last line 0.45 um below the top row, the stub from a clock's gate via to that
   line was 0.08 um long, and its two via pads left Metal2 under M2.a and M2.d. A stub is
   now at least 0.5 um long.

Floating dummy gates
   The first LVS of the folded drawing found one nmos too many and a net with a single
   gate. The group's dummies have their gate on vss, which became a track of its own with
   no connection to the rail. Their gate stubs now land on the first shield line.

Lone via pad
   The first DRC found one Metal3 area under the minimum (M3.d). The vss connector put a
   via on every vss line at the left edge, and the vss track no longer reached it. The
   track now spans the connector.

Area of the first folded drawing
   The first drawing measured 781 um x 45.3 um = 35,394 um2. The track pitch went from
   0.7 to 0.6 um, the vss bars of the top row joined the barrier instead of a vss track,
   the dummy gates moved onto the first shield line and the well and thick-oxide margins
   beyond the tap rows went from 1 um to 0.7 um (NW.e1 asks 0.62 um), which gave
   30,745 um2.

The failures below were met on the telescopic cell's drawing and still shape the script.

Rail short of the last device
   The vss rail was sized from the stubs, and a device whose outer strips are on vss stood
   past its end. The outline is taken from every strip and gate via.

Minimum metal area
   A one-cut via_stack leaves 0.29 x 0.2 um landing pads on its inner layers, under the
   minimum of 0.144 um2. Every inner pad is 0.3 x 0.6 um.

Clock coupling into the held gates
   Left-edge packing put the p and n gate tracks beside different nets, 22.6 fF from
   ``gap`` to ``ph2eb`` against 2.6 fF on ``gan``, and eps_mem fell from -0.05 % to
   -2.85 %. The held gates got shielded lines, and the clocks lines of their own.

Switch gate vias beside the held gates
   The gate via of each memory switch and dummy sat 0.6 um from the held gate's stub, 0.5
   to 1.3 fF against 3.3 V swings. The via moved beside the strip on the other node, or
   2 um off, and eps_gq went from -1.1 % to -0.49 %.

Tap offset from split fingers
   J sources cut into three 6.9 um fingers gave 1.08 % more current than the schematic's
   single 20.8 um finger, and the x1 tap put 1.37 uA into its output at rest. Devices that
   set a current keep the schematic's fingers.

Latch-up distance
   20.8 um pmos fingers put sources more than 20 um from a well tie (LU.a). The folded
   drawing keeps every row at 4 um or less.
