Whole-modulator testbench notes
===============================

Reference forced into an unpowered bias block
---------------------------------------------

The first transient stopped with "timestep too small" at 74 ns, during the supply ramp,
with the trouble reported at the reference node. The 50 uA reference ramped together with
vdd and pushed its current into the bias block's cascoded diode while the cascode gate was
still low, so the node had no path to ground. The reference now starts once vdd is up.

Reference node fails to converge after clock edges
--------------------------------------------------

With the ramp fixed, runs still stopped with "timestep too small" about 3.7 ns after a
clock edge, at 0.4 us with trapezoidal integration and at 23.2 us with gear. The trouble
followed the node of the ideal reference source wherever it was moved (behind a resistor,
behind a bench mirror), and a larger capacitor did not help. The node sits on 10 MOhm and
a cascoded diode, so the default current tolerance of 1 pA asks for about 10 uV there
while every switch of the loop moves at once. With abstol at 0.1 nA the run completes.
Trapezoidal integration still failed at some settings and is not used.

CPU time
--------

At reltol 1e-4 with a 0.2 ns print step, ngspice needed about 30 s of CPU a clock, so the
320-clock record would have taken close to three hours. A 1 ns print step with a 2 ns
maximum step, reltol 1e-3, trtol 20 and the KLU solver brings this to about 5 s a clock.
Device evaluation takes 87 % of the time (about 570 PSP transistors), so further gains
need fewer devices or fewer time points at the clock edges.
