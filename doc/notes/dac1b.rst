dac1b design notes
==================

1. DAC2 sinks were 15 % high
----------------------------

The nmos reference was first fed from a plain pmos copy. Its drain sat about
2.5 V below the supply while the diode it copied had only 0.15 V across it, so
each DAC2 sink carried 28.7 uA instead of 25 uA and the outputs read +22.0 and
-28.7 uA. The copy now has the same replica switch and cascode as the DAC
sources. Only the leg that sets the cascode gates stays plain, because it must
conduct when ``vcp`` starts at the supply.

2. Output current moved 1.2 % over the output range
---------------------------------------------------

The first pmos source had 0.15 V across its lower device and 0.5 um cascodes,
and DAC2 moved 0.6 uA between 0.9 and 2.4 V at the output. The ``vcp`` diode
was narrowed to put about 0.25 V across the lower device, the pmos cascodes
were lengthened to 1 um, and the nmos sinks were given 4 um lower devices and
2 um cascodes. The change is now 0.04 uA (0.08 % of full scale) at tt. At
ss_cold it is 0.06 uA (0.13 %), because the upper end of the range is close to
the compliance of the pmos source at 3.0 V.
