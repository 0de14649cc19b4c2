*------------------------------------------------------------------------------
* comparator.spice  Regenerative current comparator with RS latch
*------------------------------------------------------------------------------
.subckt comparator inp inn ph1 ph1b ph2 ph2b rst ib y yb bs vddd vdd vss

*---- bias --------------------------------------------------------------------
XMB0  ib     ib     vdd    vdd    sg13_hv_pmos  w=4u    l=1u           $ 10 uA diode
XMB1  inp    ib     vdd    vdd    sg13_hv_pmos  w=32u   l=1u    ng=8   $ 80 uA, above 2 FS per side
XMB2  inn    ib     vdd    vdd    sg13_hv_pmos  w=32u   l=1u    ng=8   $ 80 uA, above 2 FS per side

*---- input diodes ------------------------------------------------------------
* The pmos diode sits on its own well, so the input rests one pmos and
* one nmos gate-source voltage above ground, near 1.6 V at tt.
XMD1  ap     ap     inp    inp    sg13_hv_pmos  w=160u  l=1u    ng=16  $ low Vov, sets input level
XMD2  an     an     inn    inn    sg13_hv_pmos  w=160u  l=1u    ng=16  $ low Vov, sets input level
XMD3  ap     ap     vss    vss    sg13_hv_nmos  w=64u   l=2u    ng=8   $ low Vov, sets input level
XMD4  an     an     vss    vss    sg13_hv_nmos  w=64u   l=2u    ng=8   $ low Vov, sets input level

*---- copies into the latch ---------------------------------------------------
XMC1  lp     ap     vss    vss    sg13_hv_nmos  w=32u   l=2u    ng=4   $ 1:2 copy, 40 uA
XMC2  ln     an     vss    vss    sg13_hv_nmos  w=32u   l=2u    ng=4   $ 1:2 copy, 40 uA

*---- regenerative latch ------------------------------------------------------
* The transmission gate shorts the latch while ph1 is high, so both
* inverters rest at their trip point and carry the input difference.
XML1  lp     ln     vss    vss    sg13_hv_nmos  w=4u    l=2u           $ 2 um for low offset
XML2  ln     lp     vss    vss    sg13_hv_nmos  w=4u    l=2u           $ 2 um for low offset
XML3  lp     ln     vdd    vdd    sg13_hv_pmos  w=8u    l=2u           $ 2 um for low offset
XML4  ln     lp     vdd    vdd    sg13_hv_pmos  w=8u    l=2u           $ 2 um for low offset
XME1  lp     ph1    ln     vss    sg13_hv_nmos  w=2u    l=0.6u         $ equalize, low Ron
XME2  lp     ph1b   ln     vdd    sg13_hv_pmos  w=4u    l=0.5u         $ equalize, low Ron

*---- reset inverter ----------------------------------------------------------
XMR0  rstb   rst    vss    vss    sg13_hv_nmos  w=1u    l=0.6u         $ logic minimum
XMR1  rstb   rst    vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u         $ logic minimum

*---- set and reset, enabled in ph2 -------------------------------------------
* The latch nodes sit at mid-supply through ph1, so set and reset are
* gated by ph2. y therefore cannot move before the non-overlap has ended,
* which also keeps it steady while the DAC1 master closes.
XMS1  sb     ln     vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u         $ logic minimum
XMS2  sb     ph2    vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u
XMS3  sb     rstb   vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u
XMS4  sb     ln     s1     vss    sg13_hv_nmos  w=3u    l=0.6u         $ three in series
XMS5  s1     ph2    s2     vss    sg13_hv_nmos  w=3u    l=0.6u
XMS6  s2     rstb   vss    vss    sg13_hv_nmos  w=3u    l=0.6u

XMT1  rb     lp     vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u         $ logic minimum
XMT2  rb     ph2    vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u
XMT3  rb     lp     r1     vss    sg13_hv_nmos  w=2u    l=0.6u         $ two in series
XMT4  r1     ph2    vss    vss    sg13_hv_nmos  w=2u    l=0.6u

*---- RS latch ----------------------------------------------------------------
XMQ1  yi     sb     vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u         $ logic minimum
XMQ2  yi     ybi    vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u
XMQ3  yi     sb     q1     vss    sg13_hv_nmos  w=2u    l=0.6u         $ two in series
XMQ4  q1     ybi    vss    vss    sg13_hv_nmos  w=2u    l=0.6u

XMQ5  ybi    rb     vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u         $ logic minimum
XMQ6  ybi    yi     vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u
XMQ7  ybi    rstb   vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u
XMQ8  ybi    rb     q2     vss    sg13_hv_nmos  w=3u    l=0.6u         $ three in series
XMQ9  q2     yi     q3     vss    sg13_hv_nmos  w=3u    l=0.6u
XMQ10 q3     rstb   vss    vss    sg13_hv_nmos  w=3u    l=0.6u

*---- output drivers ----------------------------------------------------------
XMO1  y      ybi    vss    vss    sg13_hv_nmos  w=3u    l=0.6u         $ drives DAC switches
XMO2  y      ybi    vdd    vdd    sg13_hv_pmos  w=6u    l=0.5u         $ drives DAC switches
XMO3  yb     yi     vss    vss    sg13_hv_nmos  w=3u    l=0.6u         $ drives DAC switches
XMO4  yb     yi     vdd    vdd    sg13_hv_pmos  w=6u    l=0.5u         $ drives DAC switches

*---- level shift to vddd -----------------------------------------------------
* Both inverters run from vddd. The first takes the 3.3 V swing of y on
* its gates, which the hv oxide tolerates.
XMV1  bsb    y      vss    vss    sg13_hv_nmos  w=1u    l=0.6u         $ logic minimum
XMV2  bsb    y      vddd   vddd   sg13_hv_pmos  w=4u    l=0.5u         $ low overdrive at 1.08 V
XMV3  bs     bsb    vss    vss    sg13_hv_nmos  w=2u    l=0.6u         $ drives logic input
XMV4  bs     bsb    vddd   vddd   sg13_hv_pmos  w=8u    l=0.5u         $ low overdrive at 1.08 V

*---- wire loads --------------------------------------------------------------
XCW1  ap     vss    cparasitic    c=10f
XCW2  an     vss    cparasitic    c=10f
XCW3  lp     vss    cparasitic    c=5f
XCW4  ln     vss    cparasitic    c=5f
XCW5  sb     vss    cparasitic    c=5f
XCW6  rb     vss    cparasitic    c=5f
XCW7  yi     vss    cparasitic    c=5f
XCW8  ybi    vss    cparasitic    c=5f
XCW9  ib     vss    cparasitic    c=10f
XCW10 bsb    vss    cparasitic    c=5f

.ends comparator
