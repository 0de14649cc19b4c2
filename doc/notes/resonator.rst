Resonator design notes
======================

Start-up common mode
--------------------

Before the reset closed the memory loops, the first resonator run started from
a failed operating point with a common-mode output of 128 uA. It took ten
clocks to decay and bent the pulse response (24, 26, -38 uA for an expected 0,
50, 0 uA). The testbench now asserts reset for the first 85 ns.

Common-mode baseline alternates
-------------------------------

The held common-mode output alternates between two levels from clock to clock
(about -2.8 and -1.3 uA before the tap bias was trimmed), so a baseline taken
one clock before the response gave a wrong first value. The post script takes
the baseline two clocks before the first response, at the same parity.

Mismatch offsets read as loop-gain error
----------------------------------------

In the first mismatch run eps_res reached 0.98 % in one sample, while the
nominal resonator gave -0.07 %. Tap and bias mismatch leave a constant
differential input, and the lossless resonator rings on it from the end of
reset. That ringing biased the AR(2) fit and changed the first output by up
to 2 % between the normal and the long-phase run, because reset ends at a
different point of the clock in the two runs. The fit now includes a
constant input, and short runs without the pulse give the offset response
that is subtracted from the first output before eps_s is taken.
