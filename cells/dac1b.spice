*------------------------------------------------------------------------------
* dac1b.spice  One-bit current DACs and one-clock delay flip-flop
*------------------------------------------------------------------------------
.subckt dac1b y yb ph1e ph1eb ph2 ph2b rst iref d1p d1n d2p d2n vdd vss

*---- pmos reference, 50 uA sunk from iref ------------------------------------
XPR1  prb    iref   vdd    vdd    sg13_hv_pmos  w=48u   l=1u    ng=8   $ 8 units of 6.25 uA
XPR2  prs    vss    prb    vdd    sg13_hv_pmos  w=8u    l=0.5u         $ copies the on switch
XPR3  iref   vcp    prs    vdd    sg13_hv_pmos  w=48u   l=1u    ng=8   $ cascode, 8 units

*---- nmos reference, 25 uA ---------------------------------------------------
XPN1  pnb    iref   vdd    vdd    sg13_hv_pmos  w=24u   l=1u    ng=4   $ 4 units
XPN2  pns    vss    pnb    vdd    sg13_hv_pmos  w=4u    l=0.5u         $ copies the on switch
XPN3  nref   vcp    pns    vdd    sg13_hv_pmos  w=24u   l=1u    ng=4   $ cascode, 4 units
XNR1  nref   vcn    nrs    vss    sg13_hv_nmos  w=20u   l=2u    ng=10  $ 10 units of 2.5 uA
XNR2  nrs    nref   vss    vss    sg13_hv_nmos  w=40u   l=4u    ng=10  $ 10 units of 2.5 uA

*---- cascode gates -----------------------------------------------------------
* Both gates hang on one plain pmos copy without a cascode. With vcp
* still at vdd after power-up this copy conducts and pulls vcp down, so
* the cascoded mirrors cannot stay off.
XPG1  vcn    iref   vdd    vdd    sg13_hv_pmos  w=9.6u  l=1u    ng=2   $ about 10 uA
XNG1  vcn    vcn    vss    vss    sg13_hv_nmos  w=1u    l=2u           $ Vov near 0.6 V
XNG2  vcp    vcn    vss    vss    sg13_hv_nmos  w=1u    l=2u           $ copies the diode
XPG2  vcp    vcp    vdd    vdd    sg13_hv_pmos  w=1.5u  l=1u           $ 0.3 V for source and switch

*---- DAC2, 50 uA steered by y ------------------------------------------------
XP2B  c2     iref   vdd    vdd    sg13_hv_pmos  w=48u   l=1u    ng=8   $ 8 units, matches reference
XP2P  c2p    yb     c2     vdd    sg13_hv_pmos  w=8u    l=0.5u         $ 40 mV on at 50 uA
XP2N  c2n    y      c2     vdd    sg13_hv_pmos  w=8u    l=0.5u         $ 40 mV on at 50 uA
XP2Q  d2p    vcp    c2p    vdd    sg13_hv_pmos  w=48u   l=1u    ng=8   $ cascode, 8 units
XP2R  d2n    vcp    c2n    vdd    sg13_hv_pmos  w=48u   l=1u    ng=8   $ cascode, 8 units

XN2P  d2p    vcn    n2p    vss    sg13_hv_nmos  w=20u   l=2u    ng=10  $ 25 uA, 10 units
XN2Q  n2p    nref   vss    vss    sg13_hv_nmos  w=40u   l=4u    ng=10
XN2N  d2n    vcn    n2n    vss    sg13_hv_nmos  w=20u   l=2u    ng=10  $ 25 uA, 10 units
XN2R  n2n    nref   vss    vss    sg13_hv_nmos  w=40u   l=4u    ng=10

*---- DAC1, 25 uA steered by the delayed bit ----------------------------------
XP1B  c1     iref   vdd    vdd    sg13_hv_pmos  w=24u   l=1u    ng=4   $ 4 units
XP1P  c1p    qb     c1     vdd    sg13_hv_pmos  w=4u    l=0.5u         $ half of DAC2 switch
XP1N  c1n    q      c1     vdd    sg13_hv_pmos  w=4u    l=0.5u         $ half of DAC2 switch
XP1Q  d1p    vcp    c1p    vdd    sg13_hv_pmos  w=24u   l=1u    ng=4   $ cascode, 4 units
XP1R  d1n    vcp    c1n    vdd    sg13_hv_pmos  w=24u   l=1u    ng=4   $ cascode, 4 units

XN1P  d1p    vcn    n1p    vss    sg13_hv_nmos  w=10u   l=2u    ng=5   $ 12.5 uA, 5 units
XN1Q  n1p    nref   vss    vss    sg13_hv_nmos  w=20u   l=4u    ng=5
XN1N  d1n    vcn    n1n    vss    sg13_hv_nmos  w=10u   l=2u    ng=5   $ 12.5 uA, 5 units
XN1R  n1n    nref   vss    vss    sg13_hv_nmos  w=20u   l=4u    ng=5

*---- reset inverter ----------------------------------------------------------
XLR1  rstb   rst    vss    vss    sg13_hv_nmos  w=1u    l=0.6u         $ logic minimum
XLR2  rstb   rst    vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u         $ logic minimum

*---- master, transparent while ph1e is high ----------------------------------
* The master closes on the fall of ph1e, 2 ns before the comparator
* strobes, so it always holds the bit of the previous clock.
XLM1  y      ph1e   m      vss    sg13_hv_nmos  w=1u    l=0.6u         $ logic minimum
XLM2  y      ph1eb  m      vdd    sg13_hv_pmos  w=2u    l=0.5u         $ logic minimum
XLM3  a      m      vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u         $ nand with rstb
XLM4  a      rstb   vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u
XLM5  a      m      ma     vss    sg13_hv_nmos  w=2u    l=0.6u
XLM6  ma     rstb   vss    vss    sg13_hv_nmos  w=2u    l=0.6u
XLM7  mf     a      vss    vss    sg13_hv_nmos  w=1u    l=0.6u         $ keeper inverter
XLM8  mf     a      vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u
XLM9  mf     ph1eb  m      vss    sg13_hv_nmos  w=1u    l=0.6u         $ keeper gate
XLM10 mf     ph1e   m      vdd    sg13_hv_pmos  w=2u    l=0.5u

*---- slave, transparent while ph2 is high ------------------------------------
XLS1  a      ph2    s      vss    sg13_hv_nmos  w=1u    l=0.6u         $ logic minimum
XLS2  a      ph2b   s      vdd    sg13_hv_pmos  w=2u    l=0.5u         $ logic minimum
XLS3  sq     s      vdd    vdd    sg13_hv_pmos  w=4u    l=0.5u         $ nor with rst
XLS4  q      rst    sq     vdd    sg13_hv_pmos  w=4u    l=0.5u
XLS5  q      s      vss    vss    sg13_hv_nmos  w=1u    l=0.6u
XLS6  q      rst    vss    vss    sg13_hv_nmos  w=1u    l=0.6u
XLS7  sf     q      vss    vss    sg13_hv_nmos  w=1u    l=0.6u         $ keeper inverter
XLS8  sf     q      vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u
XLS9  sf     ph2b   s      vss    sg13_hv_nmos  w=1u    l=0.6u         $ keeper gate
XLS10 sf     ph2    s      vdd    sg13_hv_pmos  w=2u    l=0.5u
XLS11 qb     q      vss    vss    sg13_hv_nmos  w=1u    l=0.6u         $ drives DAC1 switches
XLS12 qb     q      vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u

*---- wire loads --------------------------------------------------------------
XCW1  iref   vss    cparasitic    c=20f                  $ gate line to all copies
XCW2  vcp    vss    cparasitic    c=10f
XCW3  vcn    vss    cparasitic    c=10f
XCW4  nref   vss    cparasitic    c=10f
XCW5  c2     vss    cparasitic    c=5f
XCW6  c1     vss    cparasitic    c=5f
XCW7  m      vss    cparasitic    c=5f
XCW8  a      vss    cparasitic    c=5f
XCW9  s      vss    cparasitic    c=5f
XCW10 q      vss    cparasitic    c=5f
XCW11 qb     vss    cparasitic    c=5f

.ends dac1b
