bias design notes
=================

1. Stacked legs had a low output resistance
-------------------------------------------

The first legs stacked two nmos devices with both gates on ``iref``. The lower
device ran in triode, so it gave the upper one little degeneration, and the
50 uA leg moved from 49.9 to 51.7 uA over 1.0 to 3.3 V (about 1.3 MOhm). Each
leg is now a true cascode whose gate ``vc`` comes from a long diode fed with
10 uA. The 50 uA leg now moves 0.05 uA a volt (about 20 MOhm) and holds its
current down to 0.6 V.

2. The reference stayed off at ss_cold
--------------------------------------

At ss_cold the operating point failed with "timestep too small", and with a
supply ramp the reference never started: ``vc`` settled at 0.45 V and ``iref``
rose to the supply. The leg that fed the ``vc`` diode was itself cascoded by
``vc``, so a ground level on ``vc`` was a second stable state. That leg is now a
plain copy without a cascode, and the operating point converges at every
corner.
