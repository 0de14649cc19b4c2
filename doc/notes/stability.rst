Stability testbench notes
=========================

Every feedback amplifier, under its real load (review C6)
---------------------------------------------------------

``benches/stability.py`` (a command bench on cells si_int1, si_int2 and
si_input) breaks each loop by Tian injection (voltage and current probes at one
point) with the clock phases frozen, and prints every loop's phase margin as
``pm_<loop>_<phase>_<current>_deg`` with its unity-gain frequency:

* the boosters (``cgp``, ``cgn``) of both memory cells (A and B) of both
  integrators, and the CMFB of each integrator (both cells' sense gates broken
  at once, common mode excited);
* the two regulation loops of each side of si_input: the cascode amplifier
  (broken at ``ap``/``an``, the gate of the regulated cascode) and the mirror
  loop (broken at the gates that ``gp``/``gn`` drive).

Each integrator is probed inside ``resonator`` (``cells/resonator.spice``, read
from the project), so its input node carries the other integrator's tap, the
wire loads and the output switches, as in bpsd_core. The resonator input sits
behind 10 MOhm and 40 fF (the current outputs of the input stage and DAC), its
outputs go to 1.4 V. si_input sits between the mixer model of its testbench
(20 kOhm and 0.5 pF, DC blocked) and an integrator input at 1.2 V with 40 fF.
Both phases (ph1 high, ph2 high) and both currents (ib 10 and 12.5 uA,
J = 100 and 125 uA) are run for the integrators; si_input has no phase and is
run at both ib as well. ``pm_booster_deg`` and ``pm_cmfb_deg`` are the worst
over all integrator loops of their kind, ``pm_input_deg`` the worst si_input
loop (own row ``pm_input``, min 55 degrees).

``signoff sim signoff/modulator.toml stability --corner C --samples 0``:

========  ===============  ===============  ================
Corner    pm_booster_deg   pm_cmfb_deg      pm_input_deg
========  ===============  ===============  ================
tt        84.43            89.47            63.73
ss_cold   83.58            81.37            63.99
ss_hot    83.96            55.00            66.53
ff_cold   84.33            91.79            59.97
========  ===============  ===============  ================

Worst loops: boosters, cell B of either integrator while the other phase
samples (si_int1 B in ph2 at ss_hot); CMFB, si_int2 while it samples (ph2) at
J = 125 uA; input, the mirror loop (the amplifier loop is above 77 degrees
everywhere after the si_input change below).

The CMFB of si_int2 sampling at J = 125 uA at ss_hot has 55.004 degrees at
53.5 MHz: it meets the locked 55 by nothing. Measured on si_int2 alone with an
ideal high-resistance input the same loop had 60.0 degrees; the real input
node carries I1's tap drains and 30 fF of wire more, which adds phase lag at the
crossover. The same loop at J = 100 uA has 69.0 degrees, and si_int1 in its
sampling phase 65.7 degrees. A mend, not made here because the memory cell is
shared by every row: move the CMFB crossover down with a larger dominant-pole
device (``XMJP``/``XMJN`` and ``XMZ``) or a small MIM capacitor on the ``cmfb``
node, checked against ``resonator_cm_decay``.

si_input's cascode-amplifier loop had 31 degrees at tt (36 at ss_hot) before
its compensation capacitors were enlarged (si_input notes).

After si_int2 lost its wire-load estimate (they were taken out of the schematic
for LVS), the same testbench without mismatch gave a worst CMFB margin of
58.2 degrees at ss_hot, a worst booster margin of 81.8 degrees at ss_cold and a
worst input-loop margin of 59.97 degrees at ff_cold. The CMFB margin therefore
depends on the input node's wiring by about 3 degrees, and the drawn cell, whose
CMFB nets carry 45 to 55 fF of wiring (layout notes), must be checked again when
its extracted netlist returns to the decks.
