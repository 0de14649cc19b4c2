Memory cell design notes
========================

Inline comments in cell netlists
--------------------------------

A size reason written after a device as ``* text`` changed the simulated
circuit without any error, because ngspice reads a mid-line asterisk as more
instance tokens (a comment holding ``w=27u`` resized the device). Inline
comments in every netlist use ``$`` instead.

Common mode from a differential swing
-------------------------------------

With one tail current shared by all four CMFB sense devices, a differential
swing of 0.2 V at the input node moved the cell bias by about 20 uA in common
mode, because the summed drain current of a shared-tail pair is not odd in the
input. Each side now has its own pair and tail, and the same sweep moves the
common mode by 0.7 uA.

CMFB loop gain below one in the stability testbench
---------------------------------------------------

Breaking the CMFB of one cell gave a loop gain of 0.54 and no crossover. Both
cells of an integrator sense the same input node, so the second CMFB halves the
gain seen by the first. The testbench breaks the sense gates of both cells at
once with equal probes on both sides, which measures the whole common-mode
loop (gain 2.3 at low frequency).

CMFB phase margin after speeding up the loop
--------------------------------------------

Smaller bias-source gates and doubled sense currents moved the CMFB crossover
from about 100 MHz to 250 to 300 MHz, where the parasitic poles of the sense
and input nodes sit, and the phase margin fell to 11 degrees. The bias-source
gate was made larger instead, so that the CMFB output node is the dominant
pole. At 14 um by 1.4 um the margin was 75 degrees at tt but 36 degrees at
ss_hot, where the loop gain peaks near 25 MHz while cell A samples (its
memory switch and large gate capacitance make the input node inductive above
the switch corner). At 20 um by 2 um the crossover sits at 26 to 61 MHz and
the margin is at least 56 degrees at all four corners.

Floating held gates at the operating point
------------------------------------------

With every memory switch open at time zero, the held gates had no DC path,
the operating point failed and the transient started with the gates near
0 V. The start-up common mode then took ten clocks to decay and distorted the
resonator pulse response. The reset input now closes each memory loop, so the
operating point converges and every state starts at zero.
