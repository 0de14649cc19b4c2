*------------------------------------------------------------------------------
* si_input.spice  Regulated input current mirror, ratio 1/2
*------------------------------------------------------------------------------
.subckt si_input iinp iinn op on ib vdd vss

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------

* pmos reference on ib
XMP1   ib     ib     vdd    vdd   sg13_hv_pmos w=8u l=4u     $ Vov near 0.45 V at 10 uA

* nmos cascode gate, one Vgs above the input node
XMP2   vcn    ib     vdd    vdd   sg13_hv_pmos w=8u l=4u     $ 10 uA
XMN1   vcn    vcn    vrep   vss   sg13_hv_nmos w=4u l=1u     $ copy of output cascode
XMN2   vrep   vrep   vss    vss   sg13_hv_nmos w=10u l=1u    $ copy of input amplifier

* pmos cascode gate
XMP3   vcp    vcp    vdd    vdd   sg13_hv_pmos w=2u l=4u     $ quarter density, Vov x2
XMN3   vcp    vrep   vss    vss   sg13_hv_nmos w=10u l=1u    $ 10 uA from vrep
XCW1   vcn    vss    cparasitic c=10f
XCW2   vcp    vss    cparasitic c=10f
XCW3   vrep   vss    cparasitic c=5f

*------------------------------------------------------------------------------
* Positive input, output on the negative port
*------------------------------------------------------------------------------

* regulated input node
XMP4   gp     ib     vdd    vdd   sg13_hv_pmos w=20u l=4u    $ two units, 50 uA in all
XMP12  gp     ib     vdd    vdd   sg13_hv_pmos w=20u l=4u
XMN4   gp     ap     iinp   vss   sg13_hv_nmos w=20u l=1u    $ regulated cascode
XMN5   iinp   gp     vss    vss   sg13_hv_nmos w=5u l=4u     $ mirror input, two units
XMN14  iinp   gp     vss    vss   sg13_hv_nmos w=5u l=4u
XMN6   ap     iinp   vss    vss   sg13_hv_nmos w=20u l=1u    $ amplifier, 20 uA
XMP5   ap     ib     vdd    vdd   sg13_hv_pmos w=16u l=4u    $ amplifier load, 20 uA
XCC1   ap     vss    cap_cmim w=24u l=24u                   $ sets loop bandwidth

* half-size output pair
XMN7   sp     gp     vss    vss   sg13_hv_nmos w=5u l=4u     $ one unit of the input
XMN8   on     vcn    sp     vss   sg13_hv_nmos w=10u l=1u    $ 25 uA at the copy density
XMP6   tp     ib     vdd    vdd   sg13_hv_pmos w=20u l=4u    $ cancels the 25 uA DC
XMP7   on     vcp    tp     vdd   sg13_hv_pmos w=20u l=1u    $ wide, low Vdsat
XCG1   gp     vss    cap_cmim w=14u l=14u                   $ damps the mirror loop
XCW4   gp     vss    cparasitic c=10f
XCW5   ap     vss    cparasitic c=5f
XCW6   iinp   vss    cparasitic c=10f
XCW7   sp     vss    cparasitic c=5f
XCW8   tp     vss    cparasitic c=5f
XCW9   on     vss    cparasitic c=10f

*------------------------------------------------------------------------------
* Negative input, output on the positive port
*------------------------------------------------------------------------------

* regulated input node
XMP8   gn     ib     vdd    vdd   sg13_hv_pmos w=20u l=4u    $ two units, 50 uA in all
XMP13  gn     ib     vdd    vdd   sg13_hv_pmos w=20u l=4u
XMN9   gn     an     iinn   vss   sg13_hv_nmos w=20u l=1u    $ regulated cascode
XMN10  iinn   gn     vss    vss   sg13_hv_nmos w=5u l=4u     $ mirror input, two units
XMN15  iinn   gn     vss    vss   sg13_hv_nmos w=5u l=4u
XMN11  an     iinn   vss    vss   sg13_hv_nmos w=20u l=1u    $ amplifier, 20 uA
XMP9   an     ib     vdd    vdd   sg13_hv_pmos w=16u l=4u    $ amplifier load, 20 uA
XCC2   an     vss    cap_cmim w=24u l=24u                   $ sets loop bandwidth

* half-size output pair
XMN12  sn     gn     vss    vss   sg13_hv_nmos w=5u l=4u     $ one unit of the input
XMN13  op     vcn    sn     vss   sg13_hv_nmos w=10u l=1u    $ 25 uA at the copy density
XMP10  tn     ib     vdd    vdd   sg13_hv_pmos w=20u l=4u    $ cancels the 25 uA DC
XMP11  op     vcp    tn     vdd   sg13_hv_pmos w=20u l=1u    $ wide, low Vdsat
XCG2   gn     vss    cap_cmim w=14u l=14u                   $ damps the mirror loop
XCW10  gn     vss    cparasitic c=10f
XCW11  an     vss    cparasitic c=5f
XCW12  iinn   vss    cparasitic c=10f
XCW13  sn     vss    cparasitic c=5f
XCW14  tn     vss    cparasitic c=5f
XCW15  op     vss    cparasitic c=10f
.ends si_input
