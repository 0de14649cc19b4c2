Drawn core of si_int2
=====================

1. Scope
--------

``si_int2`` is the integrator I2 of each resonator, built on the folded memory cell
(``cells/si_int2.spice`` with one ``cells/si_memcell.spice`` instance, 92 transistors). The
script ``layout/si_int2.py`` draws it from the kit's PCells of library SG13_dev
(``nmosHV``, ``pmosHV``, ``ptap1``, ``ntap1``, ``via_stack``). ``make layout`` writes
``build/gds/si_int2.gds``, ``make test`` builds it before sign-off, and ``make layout-plot``
draws ``doc/plots/si_int2_layout.png`` from it.

The script reads devices, sizes, finger counts and nets from the schematic and flattens
it. Its tables (section 2 of the script) hold only where each device goes: the two rows,
the mirrored pairs from the axis outwards, the unpaired devices, the segments of the top
row, the common-centroid group and the nets that get shielded tracks. A change of sizes
needs no edit, and the script stops if a device of the schematic has no place in the
tables or stands on a tie that is not its bulk.

The picture below is drawn from the GDS of the sign-off run of section 7 (layout, not a
simulation). It shows Activ, GatPoly, Metal1 to Metal4 and NWell.

.. image:: ../plots/si_int2_layout.png

2. Floorplan
------------

The cell is built of the bands listed below, from bottom to top.

=====================  ==============================================================
band                   content
=====================  ==============================================================
ptap row, vss rail     ptap1 and a 1.2 um Metal1 rail over the whole width
bottom row             every nmos device of the memories, cascodes, switches, taps,
                       folding sinks and replicas, channel side (gates) at the top
                       edge, strips on vss run down to the rail in Metal1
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

A poly strap on the channel side joins a device's fingers and ends in a poly-to-metal
via_stack beside the device. The via goes beside an outer strip on the tie, which has no
stub, where there is one, else beside a strip that is not a held gate or folding node,
else 2 um away from the last strip. The memory switches, reset switches and half-size
dummies touch only held gates and folding nodes, so their clock vias stand 2 um off, and
a vss guard stub runs halfway between the via and the strip. A bottom guard rises on
Metal4 to the last shield line, a top guard falls on Metal2 to the first, and each is
joined to every shield line it crosses. Both halves of a transmission gate carry the same
rule, the nmos half in the bottom row and the pmos half in the top row.

4. Channel
----------

The channel holds 55 tracks on 43 lines at a 0.6 um pitch. From the bottom row up it holds
the groups below.

1. The held memory gates ``gap``, ``gan``, ``gbp``, ``gbn`` and the folding nodes
   ``m.fp``, ``m.fn``, one line each, with a vss shield line between every two and at both
   ends. The gates of the group's dummies land on the first shield line.
2. The other analog nets, packed left-edge first. A net and its mirrored partner share a
   line where their spans stand apart.
3. A vss barrier line.
4. The clocks ``ph1*``, ``ph2*``, ``rst`` and the reset complement ``rstb``.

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
* The replicas ``m.xrpp`` and ``m.xrpn``, a tenth of a memory, stand next to the group,
  followed by the memory cascodes and the tap cascodes.
* Every differential pair is mirrored about the same axis, x = 0, with p-side devices
  left and n-side devices right, drawn as mirror images. This holds for the folding
  sources, the tap sources and the pmos islands of the common-gate cascodes as well.
* The ``ib`` diode and its single copies (``xpb``, ``xpr``, ``xpc``, ``xpq``) and the
  CMFB mirror (``m.xcd``, ``m.xcm``, ``m.xcz``) stand at the centre of the top row. The
  CMFB reference ``m.xcr`` stands beside its diode ``xnr``.

6. Area
-------

The drawn core measures 780.3 um x 39.4 um = 30,745 um2 (``si_int2.area_um2``), under the
32,000 um2 of row ``area``. The rows are long because the memory group alone is 100
fingers of 2.5 um and the bias capacitors and diodes have 5 um gates. Both rows reach
about the same length (bottom 774 um, top 771 um) because the vss segments of the top
row take bias devices out of the bottom row.

7. Sign-off
-----------

``signoff run signoff/si_int2.toml -j 2`` (kind analog, corners tt, ss_cold and ff_cold
at the locked values) ends SIGNOFF PASS. The results are listed in the table below.

=================  ===========================================================
check              result
=================  ===========================================================
drc                zero errors in the kit's KLayout deck (density and antenna
                   rules are not run for this block)
lvs                92 devices and 18 ports match (Magic and netgen, parallel
                   fingers merged, the all-vss dummies dropped as shorted)
pex                4,050 fF of wiring capacitance in 798 capacitors
area               30,745 um2 (at most 32,000)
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
terminal on vss. All 798 capacitors are kept.

The coupling of the held gates and the folding nodes to the clocks in that netlist is
listed in the table below, in fF. Nets inside the memory cell carry the instance prefix
(``xm_fp``).

=========  ===========  ===========  ===========  ===========  ===========  =========
net        ph1e, ph1eb  ph2e, ph2eb  ph2, ph2b    rst, rstb    all clocks   total
=========  ===========  ===========  ===========  ===========  ===========  =========
gap        0.34         0.51         0.15         0.46         1.46         186
gan        0.39         0.56         0.15         0.56         1.66         162
gbp        0.64         0.23         0.44         0.72         2.03         182
gbn        0.69         0.23         0.44         0.87         2.23         166
xm_fp      0.77         0.39         0.41         1.02         2.59         130
xm_fn      0.62         0.75         0.41         0.81         2.58         131
=========  ===========  ===========  ===========  ===========  ===========  =========

The integrator, resonator and modulator testbenches were not run on this drawing, so its
pole and settling errors (eps_gq, eps_s, eps_mem) are not known. On the telescopic cell the
pole error moved by about 0.5 % a fF of switching-clock coupling into a held gate, and
the guard stubs were set for that cell. Whether the folded cell's transmission gates and
pmos dummies need the same compensation is open.

9. Design failures met
----------------------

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
