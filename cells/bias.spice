*------------------------------------------------------------------------------
* bias.spice  Cascoded bias current sinks from the reference
*------------------------------------------------------------------------------
.subckt bias iref ib_dac ib_r1a ib_r1b ib_r2a ib_r2b ib_in ib_cmp vdd vss

*---- reference, 50 uA --------------------------------------------------------
XMR1  iref   vc     sref   vss    sg13_hv_nmos  w=40u   l=1u    ng=20  $ 20 units of 2.5 uA
XMR2  sref   iref   vss    vss    sg13_hv_nmos  w=40u   l=2u    ng=20  $ 20 units of 2.5 uA

*---- cascode gate ------------------------------------------------------------
* The copy that feeds the vc diode has no cascode of its own. A start with
* vc at ground would otherwise leave every cascode, and this leg, off.
XMV1  pv     iref   vss    vss    sg13_hv_nmos  w=8u    l=2u    ng=4   $ 10 uA, plain copy
XMP1  pv     pv     vdd    vdd    sg13_hv_pmos  w=4u    l=1u    ng=2   $ low-current diode
XMP2  vc     pv     vdd    vdd    sg13_hv_pmos  w=4u    l=1u    ng=2   $ 1:1 copy
XMV3  vc     vc     vss    vss    sg13_hv_nmos  w=1u    l=2u           $ Vov near 0.6 V

*---- DAC reference, 50 uA ----------------------------------------------------
XMD1  ib_dac vc     sdac   vss    sg13_hv_nmos  w=40u   l=1u    ng=20  $ 20 units
XMD2  sdac   iref   vss    vss    sg13_hv_nmos  w=40u   l=2u    ng=20

*---- resonator 1, 10 uA each -------------------------------------------------
XMA1  ib_r1a vc     sr1a   vss    sg13_hv_nmos  w=8u    l=1u    ng=4   $ 4 units
XMA2  sr1a   iref   vss    vss    sg13_hv_nmos  w=8u    l=2u    ng=4
XMB1  ib_r1b vc     sr1b   vss    sg13_hv_nmos  w=8u    l=1u    ng=4   $ 4 units
XMB2  sr1b   iref   vss    vss    sg13_hv_nmos  w=8u    l=2u    ng=4

*---- resonator 2, 12.5 uA each -----------------------------------------------
XMC1  ib_r2a vc     sr2a   vss    sg13_hv_nmos  w=10u   l=1u    ng=5   $ 5 units
XMC2  sr2a   iref   vss    vss    sg13_hv_nmos  w=10u   l=2u    ng=5
XME1  ib_r2b vc     sr2b   vss    sg13_hv_nmos  w=10u   l=1u    ng=5   $ 5 units
XME2  sr2b   iref   vss    vss    sg13_hv_nmos  w=10u   l=2u    ng=5

*---- input stage and comparator, 10 uA each ----------------------------------
XMI1  ib_in  vc     sin    vss    sg13_hv_nmos  w=8u    l=1u    ng=4   $ 4 units
XMI2  sin    iref   vss    vss    sg13_hv_nmos  w=8u    l=2u    ng=4
XMK1  ib_cmp vc     scmp   vss    sg13_hv_nmos  w=8u    l=1u    ng=4   $ 4 units
XMK2  scmp   iref   vss    vss    sg13_hv_nmos  w=8u    l=2u    ng=4

*---- wire loads --------------------------------------------------------------
XCW1  iref   vss    cparasitic    c=20f                  $ gate line to all legs
XCW2  vc     vss    cparasitic    c=20f
XCW3  pv     vss    cparasitic    c=5f
XCW4  sref   vss    cparasitic    c=5f
XCW5  sdac   vss    cparasitic    c=5f

.ends bias
