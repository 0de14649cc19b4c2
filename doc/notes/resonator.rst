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

Loop-gain error at large states
-------------------------------

The testbench applies a second pulse of 8 ib a side beside the 1 FS pulse, so
that both integrators hold 80 % of J, the largest state that the
whole-modulator row allows. At ss_cold on the schematic (`signoff sim`
resonator testbench) the table below was found. The large pulse moves eps_res
by up to 0.72 %, because the holding cell's nmos cascode and the tap cascodes
leave saturation at large states (third review C1), and the common-mode pulse
at the large state decays too slowly for the common-mode row.

.. list-table::
   :header-rows: 1

   * - J
     - Pulse a side
     - eps_res
     - eps_s
     - Common-mode decay
   * - 100 uA
     - 25 uA
     - -0.037 %
     - -0.003 %
     - 0.057
   * - 100 uA
     - 80 uA
     - -0.499 %
     - -0.058 %
     - 0.123
   * - 125 uA
     - 25 uA
     - -0.023 %
     - -0.001 %
     - 0.067
   * - 125 uA
     - 100 uA
     - -0.744 %
     - -0.101 %
     - 0.024

The lowest dump voltage over the pulse runs was 0.695 V (`dump_v_min`).

Runs of a mismatch sample
-------------------------

A mismatch sample is judged on eps_res alone, so the testbench skips the
common-mode recovery run when signoff gives it a seed, and takes the 1 FS pulse
alone. With the pulse of 80 % of J in all 64 samples of the integrator and
resonator testbenches, those runs, which sign-off starts before the
whole-modulator runs, put CI past its time limit. The free response is
fitted over 14 held outputs instead of 24, which shortens the pulse runs from
2.6 to 1.6 us. On the 1 FS run at tt the shorter fit gives an eps_res within
0.0001 % of the longer one (-0.0574 % against -0.0575 %).

A sample keeps both of its runs without the pulse, and each run stops at the
ph1 fall just after its last held output. One run holding the offset ringing
ahead of a later pulse, with only the phases that carry the pulse at 150 ns,
was tried in place of the 300 ns runs and the 100 ns run without the pulse. In
sample 2 at tt its long-phase response came out 12 to 16 nA (J = 100 uA) and
5 to 7 nA (125 uA) above that of the 300 ns run, whichever clock took the
pulse (5 or 6) and however many phases ahead of it were stretched, against at
most 1 nA in sample 1. That moved eps_res by 0.019 % (CI notes, section 5).

Large states at the four corners
--------------------------------

The table below comes from `signoff sim` runs of the resonator testbench without
mismatch on the schematic, after the output switches became transmission gates and
si_int2 lost its wire-load estimate for LVS. At ss_hot the held state does not
settle within the phase at 80 % of J, so eps_res reaches 2.11 % and the pulse
response leaves its 0, +1, 0, -1 pattern. At ff_cold the common mode does not decay
at large states, and the dump falls to 0.30 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - eps_res, 1 FS
     - eps_res, 80 % of J
     - Common-mode decay, 1 FS
     - Common-mode decay, 80 % of J
     - Lowest dump voltage
   * - tt
     - -0.056 %
     - -0.649 %
     - 0.068
     - 0.191
     - 0.596 V
   * - ss_cold
     - -0.031 %
     - -0.730 %
     - 0.068
     - 0.129
     - 0.684 V
   * - ss_hot
     - -0.030 %
     - 2.109 %
     - 0.100
     - 1.000
     - 0.656 V
   * - ff_cold
     - -0.190 %
     - -0.687 %
     - 0.088
     - 3.222
     - 0.297 V

Each entry is the worse of J = 100 and 125 uA.
