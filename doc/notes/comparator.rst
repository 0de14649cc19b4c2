comparator design notes
=======================

1. Every measure of the first testbench failed
----------------------------------------------

The first testbench compared the waveforms with ``vdd/2`` inside ``.control``.
The supply is a netlist parameter and not a vector there, so every ``when``
measure failed and the figures fell back to their failing values. The
testbench now measures ``v(vdd)`` at 10 ns and takes half of it.

2. The input rested near its upper limit at ss_cold
---------------------------------------------------

With 40 um nmos and 80 um pmos input diodes the input rested at 1.88 V at
ss_cold and reached 2.0 V with 50 uA flowing in, close to the 2.1 V limit of the
tap. The diodes were widened to 64 um and 120 um, which puts the input at
1.60 V at tt and 1.79 V at ss_cold. The copies into the latch were widened with
them to keep the 1:4 ratio.

3. The hold margin passed a step that did not flip the decision
---------------------------------------------------------------

With the inputs swapped on purpose, the 2 FS steps no longer changed y in
their own clock. The first crossing came one clock later and the hold margin
read 105 ns, which passed. The testbench now fails the margin unless y
crosses within 50 ns of the master closing.

4. Offset of several microamperes in mismatch samples
-----------------------------------------------------

Four fixed-seed mismatch samples at tt, fed with a staircase of 1 uA steps,
switched at +4.5, +2.5, -4.5 and +0.5 uA. The input diodes were copied into
the latch at 1:4 with 1 um devices, so the mismatch of the copies and of the
latch itself reached the input multiplied by four. The copy is now 1:2 with
2 um devices, and the latch devices are 2 um long and twice as wide. The
pmos input diodes grew to 160 um to hold the input at 1.63 V at tt and 1.81 V
at ss_cold. All four samples then switch within 1 uA of zero. The comparator
draws 15 uA more, and its latch takes 5 ns instead of 2 ns to split at ss_hot.
