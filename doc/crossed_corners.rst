Crossed corners
===============

Each block's shortest testbench (clock generator, comparator, input stage, integrator),
then the stability and resonator testbenches, at corners that cross process, supply,
temperature and passives, against the limits of ``signoff/modulator.toml``, on the
schematics without mismatch samples. The corners are in
``benches/crossed/crossed.toml``, outside ``signoff/``, so CI does not run them and the
locked corners are unchanged. This file was written by::

    make crossed
    make crossed-long

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ff_hot_lv
     - ff
     - 3
     - 85
     - bcs
   * - ss_cold_lv
     - ss
     - 3
     - -40
     - wcs
   * - sf_cold
     - sf
     - 3
     - -40
     - typical
   * - sf_hot
     - sf
     - 3
     - 85
     - typical
   * - fs_cold
     - fs
     - 3
     - -40
     - typical
   * - fs_hot
     - fs
     - 3
     - 85
     - typical
   * - ss_bcs
     - ss
     - 3
     - -40
     - bcs
   * - ff_wcs
     - ff
     - 3.6
     - -40
     - wcs

Figures
-------

A value that is not listed was not measured (its run failed or was not made).

.. list-table::
   :header-rows: 1

   * - Block
     - Row (limit)
     - ff_hot_lv
     - ss_cold_lv
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ss_bcs
     - ff_wcs
   * - clkgen
     - clock_nonoverlap (>= 2 and <= 4 ns)
     - 3.148 pass
     - 2.732 pass
     - 2.405 pass
     - 3.438 pass
     - 2.469 pass
     - 3.499 pass
     - 2.663 pass
     - 1.887 FAIL
   * - clkgen
     - clock_early (>= 1.5 and <= 3 ns)
     - 2.526 pass
     - 1.923 pass
     - 1.778 pass
     - 2.726 pass
     - 1.773 pass
     - 2.707 pass
     - 1.856 pass
     - 1.412 FAIL
   * - clkgen
     - clock_high (>= 45 ns)
     - 46.76 pass
     - 46.96 pass
     - 47.53 pass
     - 46.43 pass
     - 47.25 pass
     - 46.49 pass
     - 47.03 pass
     - 48.1 pass
   * - comparator
     - comparator_resolve (<= 50 ns)
     - 5.008 pass
     - 4.3 pass
     - 3.943 pass
     - 5.458 pass
     - 4.002 pass
     - 5.596 pass
     - 4.257 pass
     - 3.515 pass
   * - comparator
     - comparator_hold (>= 0 ns)
     - 5.627 pass
     - 5.557 pass
     - 5.49 pass
     - 5.7 pass
     - 5.481 pass
     - 5.695 pass
     - 5.543 pass
     - 5.362 pass
   * - comparator
     - dac1_delay (<= 0 count)
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
   * - comparator
     - bitstream_level (<= 0 count)
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
     - 0 pass
   * - stability
     - pm_booster (>= 55 deg)
     - 75.8 pass
     - 80.53 pass
     - 80.83 pass
     - 75.33 pass
     - 81.14 pass
     - 75.75 pass
     - 80.53 pass
     - 81.59 pass
   * - stability
     - pm_cmfb (>= 55 deg)
     - 82.57 pass
     - 83.31 pass
     - 86.91 pass
     - 66.41 pass
     - 94.2 pass
     - 77.91 pass
     - 83.6 pass
     - 91.65 pass
   * - stability
     - pm_input (>= 55 deg)
     - 63.17 pass
     - 63.99 pass
     - 62.24 pass
     - 65.03 pass
     - 62 pass
     - 64.84 pass
     - 60.62 pass
     - 63.37 pass
   * - stability
     - cmfb_gain (>= 2.3 ratio)
     - 0.779 FAIL
     - 0.853 FAIL
     - 0.799 FAIL
     - 0.582 FAIL
     - 0.915 FAIL
     - 0.825 FAIL
     - 0.853 FAIL
     - 0.912 FAIL
   * - si_input
     - input_resistance (<= 200 Ohm)
     - 15.63 pass
     - 12.13 pass
     - 10.87 pass
     - 18.39 pass
     - 10.38 pass
     - 17.59 pass
     - 10.19 pass
     - 10.97 pass
   * - si_int1/si_int2
     - eps_mem (>= -0.4 and <= 0.4 %)
     - 0.6259 FAIL
     - -0.219 pass
     - -0.1669 pass
     - -6.626 FAIL
     - -0.1455 pass
     - 0.459 FAIL
     - -0.2192 pass
     - -0.1379 pass
   * - resonator
     - eps_res (>= -1 and <= 1 %)
     - -0.7879 pass
     - -0.7303 pass
     - -0.5684 pass
     - -1.154 FAIL
     - -0.5877 pass
     - -0.9633 pass
     - -0.7268 pass
     - -0.6819 pass
   * - resonator
     - resonator_pulse_signs (>= 1 count)
     - 1 pass
     - 1 pass
     - 1 pass
     - 0 FAIL
     - 1 pass
     - 1 pass
     - 1 pass
     - 1 pass
   * - resonator
     - resonator_cm_decay (<= 0.1 ratio)
     - 0.0826 pass
     - 0.1291 FAIL
     - 0.2591 FAIL
     - 0.3993 FAIL
     - 0.2731 FAIL
     - 0.09 pass
     - 0.1293 FAIL
     - 3.271 FAIL
   * - resonator
     - resonator_cm_recover (>= 1 count)
     - 1 pass
     - 1 pass
     - 1 pass
     - 1 pass
     - 1 pass
     - 1 pass
     - 1 pass
     - 1 pass

Failures
--------

* ``clock_nonoverlap`` at ff_wcs: 1.887
* ``clock_early`` at ff_wcs: 1.412
* ``cmfb_gain`` at ff_hot_lv: 0.779
* ``cmfb_gain`` at ss_cold_lv: 0.853
* ``cmfb_gain`` at sf_cold: 0.799
* ``cmfb_gain`` at sf_hot: 0.582
* ``cmfb_gain`` at fs_cold: 0.915
* ``cmfb_gain`` at fs_hot: 0.825
* ``cmfb_gain`` at ss_bcs: 0.853
* ``cmfb_gain`` at ff_wcs: 0.912
* ``eps_mem`` at ff_hot_lv: 0.6259
* ``eps_mem`` at sf_hot: -6.626
* ``eps_mem`` at fs_hot: 0.459
* ``eps_res`` at sf_hot: -1.154
* ``resonator_pulse_signs`` at sf_hot: 0
* ``resonator_cm_decay`` at ss_cold_lv: 0.1291
* ``resonator_cm_decay`` at sf_cold: 0.2591
* ``resonator_cm_decay`` at sf_hot: 0.3993
* ``resonator_cm_decay`` at fs_cold: 0.2731
* ``resonator_cm_decay`` at ss_bcs: 0.1293
* ``resonator_cm_decay`` at ff_wcs: 3.271

Reading
-------

Written by hand after the runs of 21 December 2026. The tables above are
regenerated by ``make crossed-table`` from the two runs. The clock generator,
comparator, input stage and integrator testbenches ran on commit ``9b96418``;
the stability and resonator testbenches ran on commit ``68a16fd``, with the
stability testbench that also takes the loops at +-80 % of held state. Between
the two the circuits differ only in the clock generator's stack-node loads,
which move its timing by less than 0.01 ns (clock generator notes). The
crossings were run on the schematics without mismatch samples.

Every crossing miss below is also found at a locked corner, for the same cause,
and is listed in ``signoff/pending`` under ``crossed_corners``:

* ``clock_nonoverlap`` 1.89 ns and ``clock_early`` 1.41 ns at ff_wcs. The
  inverter-chain delays are fastest with ff gates at -40 C and 3.6 V, whatever
  the passives, as at the locked ff_cold (1.85 ns and 1.37 ns).
* ``eps_mem`` with the pulse of 80 % of J at the hot corners at 3.0 V: -6.63 %
  at sf_hot, where the held state does not settle within the phase (eps_s
  -7.10 % at J = 125 uA), as at the locked ss_hot, and +0.63 % at ff_hot_lv
  (eps_gq +0.28 %, eps_s +0.34 %) and +0.46 % at fs_hot. The cell's errors grow
  with the state where its headroom is least (third review C1). The 1 FS pulse
  stays within -0.11 % at every crossing.
* ``eps_res`` -1.15 % and the pulse signs at sf_hot, from the same settling
  fault; fs_hot reads -0.96 %.
* ``resonator_cm_decay`` at six crossings, 0.13 to 0.40, and 3.27 at ff_wcs,
  where the dump falls to 0.30 V (third review C2 and C3), as at the locked
  ff_cold (3.2). Only ff_hot_lv (0.083) and fs_hot (0.090) meet 0.1.
* ``cmfb_gain`` 0.58 (sf_hot) to 0.92 (fs_cold) at every crossing, against 2.3:
  the CMFB sense pairs steer fully at +-80 % of held state (third review C2).

The phase margins hold at every crossing: booster 75.3 degrees or more, CMFB
66.4 degrees or more (sf_hot), input stage 60.6 degrees or more (ss_bcs). The
comparator resolves within 5.6 ns (fs_hot) and holds DAC1's master by 5.36 ns
or more, and the input stage's resistance stays under 18.4 Ohm. The common mode
recovers after forcing at every crossing.

``ss_cold_lv`` has exactly the settings of the locked ``ss_cold`` (ss, 3.0 V,
-40 C, wcs), and its figures repeat the locked run's.

No block was mended at the crossings, because every miss comes from a fault
already open at a locked corner: the clock generator's delay (three recorded
attempts) and the memory cell's headroom, common-mode sense and dump (third
review C1 to C3), whose cell is not built.
