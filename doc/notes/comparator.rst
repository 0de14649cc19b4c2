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

5. The real tap could not source into the input (review C4)
-----------------------------------------------------------

Resonator 2's x1 tap reached the comparator through an nmos switch alone
(``XSOP``/``XSON``, 10/0.6 um, gate at vdd). With the input resting at 1.82 V at
ss_cold that switch has about 1.2 V of gate drive less its raised threshold,
and the sourcing side's drop pushed the tap's pmos cascode out of saturation.
The testbench drove the comparator from ideal current sources and could not
see it.

The testbench now drives the comparator from a real tap: the resonator's own
integrator I2 (``si_int2`` on the bias block's ``ib_r2b``, J = 125 uA) and its
output switches (``resonator_tap``, the subcircuit that ``resonator`` now
uses for them, so bench and resonator share one netlist). An ideal current in
each ph2 moves the integrator's state, so the tap holds, clock by clock,
-50, +0.5, +50, -0.5, +100, -100, +50 and -50 uA (clock 0 is at rest). The
rows keep their meaning: the 0.5 uA cases after an opposite decision give
``t_resolve_ns``, the two 2 FS steps give ``hold_margin_ns``, and every clock
is checked for DAC1's lag and for bs. In each ph1 the testbench prints the tap
current that reaches each input against the state it should carry, with its
common mode, and as figures ``tap_large_ua`` (the smallest tap magnitude where
the state is 50 uA or more, against ``tap_large_ideal_ua = 50``),
``tap_err_pct`` (the largest relative error there), ``tap_cm_rest_ua``,
``tap_cm_max_ua`` and ``input_max_v``.

With the nmos switch alone at ss_cold the tap delivered 34.3 uA of 50 and
63.4 uA of 100, with -6.7 and -21 uA of common mode (the pmos cascode kept
28 mV at the 100 uA state). The fix is a transmission gate: a 10/0.5 um pmos
on ``ph1b`` beside each nmos switch. At ss_cold the tap then delivers 49.95 of
50 uA and 100.05 of 100 uA (0.11 % worst), the common mode stays within
3.5 uA, and the sourcing cascode keeps 148 mV with the input at 1.925 V.

The 3.5 uA of common mode at rest is the same with either switch: it is the
tap's own bias difference (its nmos copies the CMFB-set J and its pmos source
copies ib, review C3), not the switch.

``signoff sim signoff/modulator.toml comparator --corner C --samples 0``, with
the transmission gate:

========  ==========  ========  =========  =========  ===========  ==========
Corner    t_resolve   hold      tap_large  tap_err    tap_cm_rest  input_max
          (ns)        (ns)      (uA of 50) (%)        (uA)         (V)
========  ==========  ========  =========  =========  ===========  ==========
tt        4.13        5.54      50.01      0.20       1.35         1.743
ss_cold   4.29        5.56      49.95      0.11       3.53         1.925
ss_hot    6.16        5.78      49.20      1.67       6.54         1.793
ff_cold   3.50        5.35      50.04      0.12       1.32         1.697
========  ==========  ========  =========  =========  ===========  ==========

``dac1_lag_errors`` and ``bs_errors`` are 0 at every corner. At ss_hot the
error grows clock by clock (0.34 % at the first 100 uA state, 0.74 % at the
second, 1.7 % at the 50 uA state after them) while the input voltage falls, so
it is the integrator's own transmission error summed over the sequence at
85 C, not the switch; the sourcing cascode is in saturation there. The common
mode at rest (tap_cm_rest_ua) is 6.5 uA at ss_hot; with large states it moves
by up to 5 uA (ff_cold), which is review C2's CMFB steering, and the
comparator rejects it.

The transmission gate also sits on resonator 1's output. The resonator
testbench gives eps_res -0.057 % and cm_decay 0.070 at tt (before: -0.058 % and
0.067), and cm_decay 0.1030 at ss_hot (before 0.1026, still pending).

The planted fault ``tests/faults/dac1_master_on_ph2.patch`` still fails
``dac1_delay`` with this testbench: 6 clocks of 8 show DAC1's lag lost at tt.
