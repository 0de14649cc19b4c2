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
       used pulses of 25 % of J only.
     - serious
     - The integrator and resonator testbenches now apply a pulse of 8 ib a side (80 % of J)
       beside the 1 FS pulse, and the locked figures are the worse of the two. On the
       schematic the large pulse gives eps_mem of -0.219 % at ss_cold but -3.12 % at ss_hot,
       where the held state does not settle within the phase, and eps_res of -0.65 % at tt and
       2.11 % at ss_hot (``signoff sim`` runs without mismatch). A folded memory cell that holds the shared node within 11 mV at every state was
       designed and simulated outside the project (section 4). It keeps every signal-path
       device saturated, but a resonator of two such integrators shows a fixed notch error of
       1 to 2 %, so it is not built.
     - Integrator and resonator testbenches, both pulses at every corner, the 1 FS pulse in
       every mismatch sample (``large_state_samples``, for CI time). The cell is listed in
       ``signoff/pending`` (``large_state_cells``).
   * - C2
     - With +-160 uA of differential input the CMFB sense pairs steer fully, and at 80 % of J
       the output common mode drifts by several uA within 20 clocks.
     - serious
     - The common-mode pulse of the resonator testbench now also comes at 80 % of J. Its decay
       after 10 clocks is 0.19 at tt and 1.0 at ss_hot, which miss the project's row of 0.1. The
       folded cell's CMFB senses current through replicas of the memory, which stays linear
       over the whole swing, but that cell is not built.
     - Row ``resonator_cm_decay`` at both pulses, pending. The stability testbench takes
       every booster and CMFB loop also with the integrators at +80 % and -80 % of held
       state, reached by a real pulse through the kit's switches. The CMFB keeps its phase
       margin (58.2 degrees or more) but its loop gain at 10 kHz falls from 2.3 to 2.4 at
       rest to 0.48 (ss_hot) to 0.91 (ff_cold), so the own row ``cmfb_gain`` (at least 2.3)
       misses at every corner and is pending. At ss_hot the boosters of I1 lose their loop
       gain at large states as well (C1).
   * - C3
     - The taps' nmos sinks and pmos sources are set by different loops, and the excess
       starves the dump. Mismatch sample 2 at ff_cold gives eps_res of -3.0 %.
     - serious
     - The resonator testbench prints the lowest dump voltage of both integrators
       (``dump_v_min``) in every corner and sample. The folded cell takes its tap sources from
       the reference that sets J, and kept the tap offsets within -6 to +2.5 uA over eight
       samples at ff_cold in a scratch run, but it is not built.
     - Locked row ``eps_res_mismatch``. With the extracted si_int2 in the decks every one
       of the 32 samples lies within -0.12 to +0.36 % (the draws of a sample differ from the
       schematic's, because the devices do), and the dump's lowest voltage at ff_cold in
       the 1 FS samples is 0.66 to 0.75 V. The cause is not cured: at ff_cold the dump still
       falls to 0.39 V with the pulse of 80 % of J, under ``resonator_cm_recover``.
   * - C4
     - Resonator 2's nmos output switch delivers 41.4 of 50 uA into the comparator input at
       ss_cold.
     - minor
     - A transmission gate: a pmos on ``ph1b`` beside each nmos output switch
       (``resonator_tap`` in ``cells/resonator.spice``). At ss_cold the tap now delivers
       49.95 of 50 uA and 100.05 of 100 uA (comparator notes, section 5). With them the
       whole-modulator run at ff_cold stops again (C5).
     - Comparator testbench driven by si_int2's real tap through ``resonator_tap`` at every
       corner, printing the tap current against its ideal value; rows
       ``comparator_resolve``, ``comparator_hold``, ``dac1_delay``, ``bitstream_level``.
   * - C5
     - The whole-modulator transient stops with "timestep too small" at 1.1 us at ff_cold.
     - serious
     - Every time step of the testbench is bounded to 1 ns. A run outside CI at ff_cold then
       completes with a tone of -0.156 dB, and a bound of 0.5 ns gives -0.119 dB at tt against
       -0.114 dB at the earlier 2 ns (Whole-modulator testbench notes, Stops at clock edges).
       With the output transmission gates of C4 the run at ff_cold stopped again, at 6.10 us,
       on a clock-generator edge where a step of about 0.3 ns met a failed iteration. Every stop
       looked at has that pattern, and any change of the circuit moves it. The clock
       generator's pmos stack nodes had no wire load, and one floated above the supply. With
       2 fF on each the run at ff_cold completes (tone -0.149 dB, state peak 53.3 %), but the
       stop is moved, not cured; a 0.5 ns bound passed it (Whole-modulator testbench notes).
       The deck's own options (reltol 1e-3, trtol 20) override the header's reltol 1e-4.
     - Locked rows ``tone`` and ``state_peak`` at every corner. ``make solver-check`` compares
       the tone at tt with a run at reltol 1e-4 and a 0.5 ns bound. Its first run, on the
       circuit before the output transmission gates, moved the tone by +0.006 dB
       (Whole-modulator testbench notes).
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
       band, the notch and the tone marked. The testbench runs ngspice in batch mode, which
       streams the raw file, and ``scripts/progress.py`` prints the simulated time every two
       minutes from it. The batch deck gives the same run as before (313,808 iterations,
       74,584 time points, tone -0.114 dB at tt).
     - ``make modulator`` in the project (progress lines, verdict, plot). The reader of a
       growing raw file has unit tests on a whole, a cut and a garbled file.
   * - C8
     - The README's results name no reproducible run and leave out missed own rows.
     - minor
     - ``scripts/results_table.py`` writes the README's results table from the
       ``spec/values.csv``, ``spec/table.md`` and ``report.json`` of a ``signoff run``, names
       the commit of that run, lists every row including the project's own, and quotes the
       sign-off's words for every row not met. CI prints the table of its own run.
     - The generator's unit tests (a small run, a garbled and a missing table), and its run on
       the latest clean-clone CI run for the README.

4. Review of the folded memory cell
-----------------------------------

A folded memory cell was designed against C1 to C3. Both memories of an integrator share one
node per side, which a pmos folding source, a pmos common-gate cascode and an nmos sink hold
within 11 mV of its rest value at every state, so the memories need no cascode and the
sampled gate is driven from the high-impedance folding node. Its CMFB senses current through
replicas of the memory, and the tap sources copy the reference that sets J. The cell was
simulated on schematics outside the project, and before it is built it was reviewed by a
reviewer with no part in it, given the specification, the plan and the proposal. The
figures below come from the review's scratch runs, on schematics with the kit's corner
models. The resonator figure is the z^-1 coefficient of a scratch resonator of two folded
integrators, taken from the growth of its zero samples. The cell is not built, and a second
version made against these findings is described below the table.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-F1
     - The uncascoded taps see the drop across the input steering switch (pmos 10u/0.5u,
       about 1.3 kOhm) of their receiver, which gives a fixed loop-gain error. The resonator
       at tt, J = 100 uA, 25 % pulse reads +1.04 %, against -0.03 % with ideal switches and
       +0.99 % with ideal switches of 1.3 kOhm.
     - serious
     - Tap drains independent of the receiver's switch drop (a shared nmos cascode for
       memories and taps, or a steering cascode pair).
     - Resonator testbench at 1 FS and 80 % of J, every corner and sample.
   * - R-F2
     - The folding sink carries J/2, so at 80 % of J the folding cascode cuts off for 5 to
       16 ns of the phase. With ideal steering the resonator reads -1.68 % at tt and -3.57 %
       at ss_cold, against -0.21 % and -1.57 % with a sink of J.
     - serious
     - Sink current of at least J, or a class-AB sink. About 0.45 mA more in all.
     - Resonator testbench at 80 % of J, every corner and sample.
   * - R-F3
     - With the real steering switch the x2 tap source leaves saturation at ss_hot, 125 uA,
       80 % of J (Vsd 0.603 V against Vdsat 0.676 V), and keeps 29 to 55 mV elsewhere. The
       proposal's headroom tables used a receiver without the switch.
     - serious
     - As R-F1. Headroom checked with the real switch and receiver in every case.
     - Resonator testbench at 80 % of J with the real switches (its dump voltage is printed).
   * - R-F4
     - Cell B's gate carries a quarter of cell A's load, and its memory loop has 39 to 50
       degrees of phase margin at every corner checked. A 1 uA step overshoots 30 % on its
       gate at 1.8 J (ss_cold).
     - serious
     - Load B's gate like A's, then size its switch and dummy again.
     - Stability testbench over both cells, both phases and both currents.
   * - R-F5
     - At the new input level (2.0 to 2.3 V) the output cascode of ``si_input`` leaves
       saturation at ss_hot and ss_cold. The output moves by only 0.03 %.
     - minor
     - Lower its cascode bias once the input level is fixed.
     - si_input testbench at the new input level.
   * - R-F6
     - At ss_hot and ss_cold the loop does not settle within the 44 ns phase at 80 % of J,
       even with a sink of J (+2.08 % at ss_hot with ideal steering, -0.20 % at a 300 ns
       period), and the common mode grows by about 5 uA in 12 clocks. Today's resonator
       shows about 2 % in the same test at ss_hot.
     - serious
     - A faster memory loop (shorter memory L, less gate load on cell A, or a higher least
       current), until 7 time constants fit in 40 ns at ss_hot for both cells.
     - Integrator and resonator testbenches at 80 % of J at ss_hot and ss_cold.

The review found sound the supply current (about 5.7 mA for the whole modulator by count,
6.1 mA with the sink of R-F2), the CMFB margins with cell B sampling (76 to 91 degrees), the
common-mode decay at rest, start-up at ss_cold, the CMFB's linear range over the whole state
swing, and the tap balance against J under mismatch (a hand estimate). eps_mem and eps_res
with the project's testbenches, mismatch samples, charge injection and noise were not
checked. Every row stays open with the cell, under ``large_state_cells`` in
``signoff/pending``, and each will be covered by the integrator and resonator testbenches at
both pulses, at every corner and sample, and by the stability testbench.

A second version answers R-F1 to R-F6 in scratch runs: a cascode under every memory and tap
device, a folding sink of J, cell B's gate loaded like cell A's, transmission-gate memory
switches, and memories of a quarter of the gate area so that 7 time constants take 37.5 ns at
ss_hot. Its scratch resonator keeps the z^-1 coefficient within +0.08 to +0.34 % at every
corner, both currents and both pulses, every signal-path device stays saturated, and the
memory and CMFB loops keep 56 and 66 degrees. Charge injection of the smaller memory then
moves the peak samples by about 1.4 % an integrator, from ff_cold to ss_hot, and the smaller
memory misses the plan's matching and noise budgets, so this version is not built either.
The trade between settling, charge injection, matching and noise is open.

5. Review of the second landing
-------------------------------

The fifth review read the second landing (corners, large-state testbenches, the drawn
``si_int2`` and the crossed corners) as netlists, testbench code, notes and sign-off values,
and reran two cases with the project's testbenches. Its findings are listed below with their
state at this commit.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 25 21

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The specified folded cell is not in the project. The telescopic cell answers the pulse
       of 80 % of J at ss_hot with eps_mem -3.12 % and eps_res +2.11 %, its CMFB loop gain
       falls below 1 at +-80 % of held state, and the dump starves in ff_cold sample 2. The
       folded versions of section 4 existed only in scratch runs.
     - serious
     - The second folded version is built as a candidate in ``cells/candidates/folded/``
       (thirteen attempts in the folded memory cell design notes) and drawn by
       ``layout/candidates/si_int2_folded.py``. On its schematic candidate 13 meets eps_mem,
       eps_res, the pulse signs, recovery, ``pm_cmfb`` and ``cmfb_gain`` at the four
       corners, and misses the common-mode decay at 80 % of J and ``pm_booster`` (50.1 to
       54.4 degrees). It is reviewed (section 6) but not swapped in, because
       ``pm_booster`` is met by the telescopic cell and its drawing is past the area row.
       Until then every row it serves stays in ``signoff/pending`` under
       ``large_state_cells``.
     - Integrator, resonator and stability testbenches at every corner
       (``benches/candidates/folded.toml``, and ``signoff/modulator.toml`` with the
       candidate in ``cells/``). Still to run: the mismatch samples and the testbenches on
       the candidate's drawing.
   * - D2
     - No deck simulated the extracted ``si_int2``. Magic's netlist keeps every finger (197
       devices against 86) and cost 2 to 2.7 times the schematic's CPU time.
     - serious
     - ``make extract`` reads Magic's netlist from ``signoff extract`` and merges parallel
       fingers of equal nets and length into one device (``scripts/merge_fingers.py``:
       widths, junction areas and perimeters summed, ``ng`` set, all 870 capacitors kept).
       Both configurations name it as the cell's ``extracted`` netlist, and
       ``signoff/modulator.toml`` has the layout key, so every deck simulates the drawn
       core. The merged netlist gives eps_mem 0.2695 % at tt, as the unmerged extraction.
     - Every deck of ``signoff/modulator.toml``; the device and capacitor counts printed
       by ``make extract`` in CI; the merge's unit tests.
   * - D3
     - CI took 6,052 s of its 7,200 s, because the four whole-modulator runs started after
       the 72 integrator and resonator runs.
     - serious
     - The locked rows list the longest runs first, so the whole-modulator runs start
       first. An integrator mismatch sample runs two transients a current in place of
       four, and a resonator sample stops after its last held output (CI notes, section
       5). With the extracted core in every deck the clean-clone CI run took 4,100 s, and
       the whole-modulator runs (37 to 40 minutes) stay past half of their limit, so
       ``ci_time`` is pending.
     - The clean-clone CI run of ``4239eb6`` with every testbench's run time in the CI
       notes, section 6.
   * - D4
     - The plan's resonator denominator took 4 eps_mem into the z^-1 term, which hides a
       failing eps_res.
     - minor
     - Plan corrected. The testbench already subtracts 4 eps_s measured in the same deck.
     - Unit test ``test_resonator_settling_not_taken_as_loop_error`` (a 1.3 % loop error).
   * - D5
     - ``cells/si_int2.spice`` said that every deck simulates the extracted netlist while
       every deck simulated the schematic, with no wiring at all.
     - minor
     - With D2 the comment is true.
     - The sign-off's line naming the blocks that are simulated from schematics (``si_int1``,
       ``si_input``, ``comparator``, ``dac1b``, ``bias``, ``clkgen``).

6. Review of the folded cell before the swap
--------------------------------------------

Before the folded memory cell was to replace the telescopic cell in ``cells/``, candidate 9
was read by a reviewer with no part in it, given the specification, the plan, the
netlists and the cell's notes. Its scratch runs used the kit's corner models on the schematics. Its
findings are listed below with their state at this commit.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-G1
     - The park switches of ``resonator_tap`` were nmos only. At 3.0 V the parked x1 tap
       of I2 floated to 2.98 V, its pmos source left saturation by up to 326 mV, and a
       scratch resonator at ss_cold and 80 % of J fitted a growing pole pair (radius
       1.0078). With a pmos half the fit gave radius 0.9948.
     - serious
     - A pmos half on ph1 beside each park switch, kept in the candidate's resonator
       (``cells/candidates/folded/resonator.spice``) until the swap, because with it one
       stability deck of the telescopic cell found no operating point at tt.
     - Resonator testbench at 80 % of J at every corner and sample, with the swap.
   * - R-G2
     - The noise estimate took gm from two operating points in which both memories share
       the step, so its gm was the sum of both and the variance 3.9 times too high. It
       counted the taps as continuous sources at f0, while the cell they feed samples
       them, and it integrated from 1 Hz.
     - serious
     - gm of one memory (half the shared step), the integral from 10 kHz, and each tap's
       density at f0 taken over the noise bandwidth of the sampling loop (209 MHz on the
       schematic at tt) and folded.
     - ``make noise-estimate`` (``benches/noise_int2.sp``). Its figures at tt are in the
       folded memory cell design notes. A unit check on a source with a known answer is not
       built yet (``noise_estimate`` in ``signoff/pending``).
   * - R-G3
     - The folded cell's sampled noise is high. Corrected, each cell holds 144 to 150 nA
       rms differential at tt, against 27 nA a device in the plan's relation. Summed over
       resonator 1, this gives about -57 dBFS at the modulator input in the band, against
       the plan's -65 dBFS. 57 % of the variance comes from the current sources inside the
       memory loop (folding sources 38 %, sinks 19 %).
     - serious
     - Less gm in the current sources of the memory loop (degeneration, higher overdrive
       within the ss_cold headroom) and a loop bandwidth no wider than settling needs.
     - The model's peak SNDR with the noise estimate (``sndr_peak``, not built).
   * - R-G4
     - The memory and tap areas (33.75 um2 and 67.5 um2) are a quarter of the plan's
       130 um2. The plan's relation gives sigma(eps_res) near 0.53 % at tt and 0.60 % at
       ss_cold, against 0.25 %, an estimate.
     - serious
     - Confirm with the mismatch samples. If confirmed, about 4.5 times the area, which
       costs settling, or taps that do not rely on matching.
     - ``eps_res_mismatch`` and ``eps_mem_mismatch`` in every sample.
   * - R-G5
     - The stability testbench found its loops by the telescopic cell's nets, so it had no
       figure on the folded cell.
     - serious
     - The testbench breaks each folded cell's memory loop at its gates and the CMFB at
       ``cmfb``, in both phases, both currents, at rest and +-80 % of held state, and
       starts the modulator from the supply ramp at ss_cold (stability notes).
     - ``pm_booster``, ``pm_cmfb`` and ``cmfb_gain`` at every corner.
   * - R-G6
     - The integrator testbench held the x2 tap drains at 1.2 V against about 2 V at the
       real receiver, so the x2 tap cascodes left saturation at ss_hot.
     - minor
     - The folded cell's receivers sit near 2 V, and with every tap output of the
       testbench at 2.0 V eps_mem on the extracted candidate 9 moved by less than 0.004
       points at 1 FS and by up to 0.18 points at 80 % of J (ss_hot). The telescopic
       cell's receivers sit near 1.2 to 1.4 V, so the testbench keeps its levels until the
       swap.
     - Integrator testbench at every corner, with the swap.
   * - R-G7
     - The pmos half of each memory switch is off at the gate level (|Vth| 1.36 V against
       a Vsg of 1.25 V at ss_cold), so the switch is an nmos of about 3.5 kOhm and the
       comment that the pmos half cancels the nmos charge was not true.
     - minor
     - The candidate's comment now says where the pmos half conducts. Whether it helps is
       open.
     - Integrator testbench at ff_cold.

Two findings followed the review, from the stability testbench and from the drawing. The
memory loops of candidate 13 keep 50.1 to 54.4 degrees, below the 55 of ``pm_booster``,
and each wider switch that gave the margin lost eps_mem at ff_cold (Folded memory cell
design notes, sections 11 and 12). On the first folded drawing eps_gq read +1.05 % at
1 FS at ss_hot against -0.01 % on the schematic, from the coupling of each held gate to its
own folding node. The drawing was changed until eps_mem met its limit there on the
extraction (Drawn folded core of si_int2, section 9). Neither the candidate nor its drawing
is in the sign-off yet, because ``pm_booster`` is met by the telescopic cell and must not
be lost, and the candidate's drawing is past the area row.

7. Faults of the documents
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - No input DC level was stated, and the integrator testbench's eps_mem at 1 FS, read
       low, was given as the margin.
     - serious
     - README opening: inputs rest at 0.72 to 0.82 V without DC; README, section 2: those
       figures read low.
     - The input-stage testbench's ``vin_dc_v`` at the four locked corners (schematic) for
       the DC level; none for the reading of eps_mem.
