Design review
=============

The plan was reviewed twice before circuit work, by readers who had only the requirements and
the plan, and the first circuit was reviewed once. Each finding below is a case that fails
under the plan or the circuit as first written. The table gives its severity, the change made
and the test or run that now covers it. Cases whose part is not built yet are listed in
``signoff/pending`` under the key given.

1. First review
---------------

The first review worked the loop timing, budgets and testbenches by hand and with small loop
models. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 25 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The integrator's free-response pole shows eps_g + eps_q only, because settling error
       leaves the pole at 1. At ss_hot, 0.30 % of settling error and 0.20 % of the rest read
       as 0.20 % and pass, while the true eps_mem is 0.50 %.
     - serious
     - eps_mem is the pole part plus eps_s, and eps_s is measured against phases three times
       longer in the same deck.
     - ``tests/test_eps.py`` recovers eps_g,q and eps_s from Table 1 sequences within 0.02 %.
       The integrator testbench prints both parts at both bias currents.
   * - R2
     - The crossed x2 feedback inverts the differential loop but gives the common mode a
       loop gain of +2. A 1 uA common-mode error grows to 50 uA within the settling clocks.
     - serious
     - Common-mode transmission at most 0.3 a cell, with CMFB active while the cell samples.
     - Resonator testbench, ``cm_decay`` at most 0.1 after 10 clocks (project row
       ``resonator_cm_decay``, every corner).
   * - R3
     - A run-length overload detector counts lowpass runs. In the bandpass loop a -50 dBFS
       tone gives raw runs of 95 and overload runs of 3, so no threshold works.
     - serious
     - Detection on the demodulated sub-streams y[2k](-1)^k and y[2k+1](-1)^k with a
       threshold of 28, flag only.
     - Logic testbench around the model (not built: ``logic``).
   * - R4
     - A DAC1 master closing on the comparator's own strobe edge can catch the new decision
       at ff_cold, making the DAC1 path three clocks. The loop then diverges.
     - serious
     - The master closes on ph1e, which falls before ph1, so the non-overlap is the hold
       margin.
     - Comparator testbench, ``hold_margin_ns`` above 0 after a 2 FS step (project row
       ``comparator_hold``, every corner).
   * - R5
     - Resonator 2's I1 reaches 74 to 79 uA a side at -6 dBFS, 84 % of a 100 uA bias over
       long runs.
     - serious
     - Resonator 2 runs at J = 125 uA a side, resonator 1 at 100 uA. The state row uses held
       values at the end of each valid phase.
     - Locked row ``state_peak``. The zero-error model record lists each integrator's peak
       held state (Zero-error model figures, section 3).
   * - R6
     - The 65 pA/rtHz noise budget is out of reach at the first sizes (120 to 184 pA/rtHz),
       and a density read at 2.5 MHz misses the fold-over.
     - serious
     - Target 110 pA/rtHz, larger memory capacitance, sampled noise folded into 0 to fs/2.
     - Noise estimate and its folding test (not built: ``noise_estimate``).
   * - R7
     - A separate agreement testbench reruns the 15-minute transistor tone at every corner.
     - minor
     - The modulator testbench runs the transistors and the model in one command.
     - CI time recorded in the README (model half not built: ``model_agreement``).
   * - R8
     - The quantization budget was miscounted. The ideal loop peaks near 90 dB, not 100 dB.
     - minor
     - Figures corrected. Thermal noise sets the peak.
     - Zero-error model record (peak SQNR 89.9 dB). Theory testbench (not built:
       ``theory``).
   * - R9
     - An amplitude sweep past the clipping level of resonator 2's I1 reports a peak that
       the circuit cannot reach.
     - minor
     - The model clips every state at its integrator's bias.
     - ``tests/test_model.py``: a +3 dBFS input clips the states and the bitstream stays
       +-1.

2. Second review
----------------

The second review read the plan and the specification again. Its cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 25 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A tone at 2.504 MHz has its third harmonic aliased to 2.488 MHz, inside the band.
       The model is linear below clipping, while a real cell's settling error grows with
       its state (about -55 dBc of third harmonic at the planned state peak).
     - serious
     - The cell error against amplitude is to be measured up to the state peak and put into
       the model, and the SNDR sweep uses a tone whose third harmonic aliases into the band.
     - Not built: ``distortion``.
   * - S2
     - The resonator fit subtracted 4 eps_mem from the z^-1 term, though only settling error
       puts it there. A true eps_res of 1.3 % then reads 0.9 % and passes.
     - serious
     - The fit subtracts 4 eps_s, with eps_s measured in the same deck.
     - ``tests/test_eps.py`` (a 1.3 % loop error with memory error and no settling error
       reads 1.3 %). Resonator testbench.
   * - S3
     - One integrator cell runs at two bias currents, and its error was measured at one.
       At the lower current the settling error of resonator 1 can exceed the limit.
     - serious
     - The integrator, resonator and stability testbenches run at both currents and print
       the worse figure. The model takes each resonator's own errors.
     - Integrator, resonator and stability testbenches (figures ``_j100`` and ``_j125``).
   * - S4
     - Tap and input-stage noise is sampled by the next cell too but was added without
       fold-over, so the noise estimate reads about 2 dB low.
     - serious
     - Every source that a cell samples is integrated over the receiving cell's bandwidth
       and folded into 0 to fs/2.
     - Not built: ``noise_estimate``.
   * - S5
     - After an overload both integrators can hold common-mode states of +J and -J. The
       common-mode loop gain of +2 then keeps them clipped unless each CMFB can correct more
       than J/2, and the overload flag stays low.
     - serious
     - The CMFB range must recover from common-mode states of +J and -J in both
       integrators, checked from those states at every corner.
     - Resonator testbench, ``cm_recover_ok`` (project row ``resonator_cm_recover``).

3. Review of the first circuit
------------------------------

The third review read the first transistor cut as netlists and waveforms and simulated its
cases with copies of the project's testbenches. Its findings are listed below with their
state at this commit.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 25 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At 80 % of J (ss_cold) the nmos cascodes of the holding cell and of both taps leave
       saturation, and eps_res moves from -0.04 % to -0.39 % with amplitude. The testbenches
       use pulses of 25 % of J only.
     - serious
     - A cell that keeps every signal-path device saturated from -0.8 J to +0.8 J. Not built.
     - Not built: ``large_state_cells``.
   * - C2
     - With +-160 uA of differential input the CMFB sense pairs steer fully, and at 80 % of J
       the output common mode drifts by several uA within 20 clocks.
     - serious
     - CMFB sensing linear over the whole state swing. Not built.
     - Not built: ``large_state_cells``.
   * - C3
     - The taps' nmos sinks and pmos sources are set by different loops, and the excess
       starves the dump. Mismatch sample 2 at ff_cold gives eps_res of -3.0 %.
     - serious
     - Tap sources tied to the loop that sets J. Not built.
     - Locked row ``eps_res_mismatch``, pending with its figure.
   * - C4
     - Resonator 2's nmos output switch delivers 41.4 of 50 uA into the comparator input at
       ss_cold.
     - minor
     - A transmission gate: a pmos on ``ph1b`` beside each nmos output switch
       (``resonator_tap`` in ``cells/resonator.spice``). At ss_cold the tap now delivers
       49.95 of 50 uA and 100.05 of 100 uA (comparator notes, section 5).
     - Comparator testbench driven by si_int2's real tap through ``resonator_tap`` at every
       corner, printing the tap current against its ideal value; rows
       ``comparator_resolve``, ``comparator_hold``, ``dac1_delay``, ``bitstream_level``.
   * - C5
     - The whole-modulator transient stops with "timestep too small" at 1.1 us at ff_cold.
     - serious
     - Not found. Solver settings were studied and none completes at ff_cold
       (Whole-modulator testbench notes, Stops at clock edges).
     - Locked rows ``tone`` and ``state_peak`` at ff_cold, pending.
   * - C6
     - The stability testbench probes si_int2's loops only.
     - serious
     - Every loop probed, both phases, both currents: the boosters and the CMFB of both
       integrators inside the resonator, and the two regulation loops of each side of
       si_input. The input stage's cascode-amplifier loop had 31 degrees at tt; its
       compensation capacitors were enlarged (si_input notes).
     - Stability testbench (cells si_int1, si_int2, si_input): locked rows ``pm_booster``
       and ``pm_cmfb``, own row ``pm_input``, every loop's margin printed.
   * - C7
     - ``make modulator`` failed after 24 minutes on the unmeasured ``model_agreement`` row and
       never drew its plot, showed no progress and did not mark the band or the notch.
     - serious
     - The main job reports the verdict of ``signoff sim``, then draws the spectrum with the
       band, the notch and the tone marked. It states its run time at the start, but the
       testbench's output stays in its log until the run ends.
     - ``make modulator`` on a clean clone. Progress during the run is not built:
       ``main_job_progress``.
   * - C8
     - The README's results name no reproducible run and leave out missed own rows.
     - minor
     - A committed generator over the values of a ``signoff run``. Not built.
     - Not built: ``results_generator``.
