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
