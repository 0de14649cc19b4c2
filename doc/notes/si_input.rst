si_input design notes
=====================

Mirror ratio was 2 % low
------------------------

The first cut used one 10 um input device and one 5 um output device, and the
ratio came out 2.3 % below 1/2 at 2.51 MHz. The narrow-width dependence of the
threshold voltage made the two current densities differ. The input device is now
two separate instances of the 5 um output device, as are the two 50 uA pmos
sources, and the error fell to 0.4 %.

Output current overshot a step by 39 %
--------------------------------------

A 12.5 uA step with 1 ns edges on each input gave 39 % overshoot at the output.
A larger compensation capacitor on the amplifier node hardly changed it, because
the ringing loop is the one closed through the mirror gate. A 12 um by 12 um MIM
capacitor on each mirror gate brings the overshoot to 7 % and costs 0.2 % of
gain at 2.51 MHz. A larger capacitor removes the overshoot, but the gain error
then grows to 0.6 %.

Output resistance figure was empty
----------------------------------

The currents measured at 0.9 V belonged to an earlier transient plot, so the
expression at 2.4 V could not see them and no ``rout_mohm`` was printed. The
values at 0.9 V are now kept in control-language variables.

Cascode-amplifier loop had 31 degrees of phase margin
-----------------------------------------------------

The stability testbench now probes both loops of each side by Tian injection:
the input amplifier's loop, broken at the cascode gate ``ap`` (``XMN6`` senses
the input node and drives ``XMN4``), and the mirror loop, broken at the gates
that ``gp`` drives. Between the mixer model (20 kOhm, 0.5 pF) and an integrator
input, the amplifier loop crossed at 117 to 134 MHz with 31 to 32 degrees at tt
and 36 degrees at ss_hot, against the 55 degrees of the other loops; the input
node's own pole sits close to that crossover. The mirror loop had 67 degrees.

The amplifier node's MIM capacitor grew from 10 x 10 um to 24 x 24 um, which
moves the crossover to 27 to 54 MHz, and the mirror-gate capacitor from
12 x 12 um to 14 x 14 um, which keeps the mirror loop above 55 degrees at
ff_cold (it fell to 55.3 degrees with the larger amplifier capacitor alone).
The worst margins are then about 77 degrees (amplifier) and 60 degrees (mirror,
ff_cold). At tt the input resistance at 2.51 MHz rose from 6.1 to 13.8 Ohm
(limit 200), the gain error from -0.396 % to -0.427 % and the phase from
-2.74 to -3.18 degrees.
