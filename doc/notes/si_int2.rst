Integrator design notes
=======================

Memory cell missing from the integrator netlist
-----------------------------------------------

signoff refused the integrator testbench because the schematic of ``si_int2``
held no ``si_memcell``. Both integrator cells include ``si_memcell.spice`` by
a path relative to their own file, which signoff inlines.

Tap common-mode offset collapsed the dump
-----------------------------------------

The x1 tap sank 5 to 11 uA more than its bias source supplied. Parked on the
next integrator's dump, where the input pair is shorted onto one small diode,
the offset starved the diode and pulled the dump to 0.47 V, so the tap left
saturation in every invalid phase. The reference replica was widened from
2.7 um to 2.9 um to match the memory current density, the tap bias sources
were widened by 3 % to make up for their lower drain-source voltage, and the
dump diode now carries 4 ib. The tap offset at tt is below 0.1 uA.

Held gate disturbed by the taps
-------------------------------

While the dumps sat low, the tap drains moved by up to 0.2 V between the
sampling and the valid phase and coupled about 0.7 mV into the held gates of
cell A of I2 (0.5 % of the stored differential voltage). This was the same
fault as the collapsed dump and went away with it.

Load integrator saturating in the testbench
-------------------------------------------

A one-clock pulse leaves a constant step on the tap, and the loading
``si_int1`` integrated it until its input node left the operating range. The
held tap then decayed by 1.2 uA a clock, which read as eps_gq = 1.7 %. The load
now clears its own state with its reset input in every ph2, while its input is
on the dump, and eps_mem reads -0.04 %.

Operating point of the load
---------------------------

The load's clear pulse started low, so its held gates floated at time zero and
the operating point failed. The clear pulse is now high from time zero to the
end of the first ph2.

Offset in the settling measurement
----------------------------------

Under mismatch eps_s spread over +-0.1 %, because the integrator ramps up its
own input offset from the end of reset, and reset ends at a different point of
the clock in the normal and the long-phase run. Short runs without the pulse
now give that ramp, and it is subtracted from the first held value of each
run. The free-response pole still carries the ramp, which is below 0.1 % in
the eight samples.

In a mismatch sample the ramp now comes from the clocks ahead of a later pulse
in the long-phase run, and it is carried one clock on, straight, to the
long-phase response (CI notes, section 5).

Cascode gate too low for the taps
---------------------------------

The pmos cascode gate came from one small, heavily overdriven diode. Its
voltage fell with the bias current and at the slow corner (0.96 V at tt and
0.47 V at ss_hot for 12.5 uA), so the tap bias cascode left saturation near
1.7 V at tt and 1.3 V at ss_hot, below the comparator input at 1.65 V. The
gate now comes from two stacked diodes near threshold, which track the bias
source. A tap bias source then stays within 0.1 % up to 2.24 V at tt and
1.82 V at ss_hot (12.5 uA), and its own drain-source voltage stays near 0.8 V.
The tap bias trim moved to 20.8 um with it.

Memory-cell error at large states
---------------------------------

The integrator testbench applies a pulse of 8 ib a side beside the 1 FS pulse,
so that the held state reaches 80 % of J, and the locked figure is the worse of
the two. At ss_cold on the schematic (`signoff sim` integrator testbench) the
large pulse gives eps_mem of -0.205 % at J = 100 uA and -0.246 % at 125 uA,
against -0.043 % and -0.037 % at 1 FS. Most of the change is in the
settling part (eps_s of -0.145 % and -0.177 %), because the holding cell's
nmos cascode leaves saturation at large states and slows the shared node
(third review C1).

At the four corners (`signoff sim` integrator testbench without mismatch, schematic,
si_int2 without its wire-load estimate) the large pulse gives eps_mem of +0.105 % at
tt, -0.219 % at ss_cold, -0.139 % at ff_cold and -3.12 % at ss_hot, where eps_s is
-3.54 % at J = 125 uA. At ss_hot the holding cell cannot settle the shared node
within the phase at 80 % of J, so the row misses there until the memory cell is
changed (design review, section 4).
