*------------------------------------------------------------------------------
* si_memcell.spice  Fully differential regulated-cascode SI memory cell
*------------------------------------------------------------------------------
.subckt si_memcell iop ion gp gn cgp cgn sw swb rst vref vbp vbpc vdd vss

*------------------------------------------------------------------------------
* Memory and regulated cascode
*------------------------------------------------------------------------------
XMMP  ap   gp   vss  vss  sg13_hv_nmos w=27u  l=5u    $ Vov 0.5 V, WL 135 um2
XMMN  an   gn   vss  vss  sg13_hv_nmos w=27u  l=5u    $ Vov 0.5 V, WL 135 um2
XMCP  iop  cgp  ap   vss  sg13_hv_nmos w=32u  l=0.8u  $ Vdsat 0.25 V at 1.6 J
XMCN  ion  cgn  an   vss  sg13_hv_nmos w=32u  l=0.8u  $ Vdsat 0.25 V at 1.6 J

* boosters
XMBP  cgp  ap   vss  vss  sg13_hv_nmos w=1.5u l=1u    $ holds drain near 0.84 V
XMBN  cgn  an   vss  vss  sg13_hv_nmos w=1.5u l=1u    $ holds drain near 0.84 V
XMLP  cgp  vbp  vdd  vdd  sg13_hv_pmos w=1u   l=2u    $ 5 uA booster load
XMLN  cgn  vbp  vdd  vdd  sg13_hv_pmos w=1u   l=2u    $ 5 uA booster load

*------------------------------------------------------------------------------
* Bias current J, set by the CMFB
*------------------------------------------------------------------------------
XMJP  jp   cmfb vdd  vdd  sg13_hv_pmos w=20u  l=2u    $ J, dominant CMFB pole
XMJN  jn   cmfb vdd  vdd  sg13_hv_pmos w=20u  l=2u    $ J, dominant CMFB pole
XMKP  iop  vbpc jp   vdd  sg13_hv_pmos w=30u  l=0.5u  $ Vdsat 0.25 V
XMKN  ion  vbpc jn   vdd  sg13_hv_pmos w=30u  l=0.5u  $ Vdsat 0.25 V

*------------------------------------------------------------------------------
* Common-mode feedback
*------------------------------------------------------------------------------
* The CMFB senses the shared input node, not the held gates. A correction
* taken from the gates would be stored with them and returned in hold, and
* the cell would pass its whole common-mode input. Each side has its own pair
* and tail, which keeps a differential swing out of the sum.
XMTP  tlp  vbp  vdd  vdd  sg13_hv_pmos w=2u   l=2u    $ 10 uA tail
XMTN  tln  vbp  vdd  vdd  sg13_hv_pmos w=2u   l=2u    $ 10 uA tail
XMS1  sum  iop  tlp  vdd  sg13_hv_pmos w=8u   l=1u    $ near weak inversion
XMS3  vss  vref tlp  vdd  sg13_hv_pmos w=8u   l=1u    $ matches sense device
XMS2  sum  ion  tln  vdd  sg13_hv_pmos w=8u   l=1u    $ near weak inversion
XMS4  vss  vref tln  vdd  sg13_hv_pmos w=8u   l=1u    $ matches sense device
XMX1  sum  sum  vss  vss  sg13_hv_nmos w=1.5u l=1u    $ 10 uA at Vov 0.3 V
XMX2  cmfb sum  vss  vss  sg13_hv_nmos w=1.5u l=1u    $ unity mirror
XMZ   cmfb cmfb vdd  vdd  sg13_hv_pmos w=2u   l=2u    $ J / 10

*------------------------------------------------------------------------------
* Memory switches
*------------------------------------------------------------------------------
XSWP  iop  sw   gp   vss  sg13_hv_nmos w=1u   l=0.6u  $ 3 kOhm, little charge
XSWN  ion  sw   gn   vss  sg13_hv_nmos w=1u   l=0.6u  $ 3 kOhm, little charge
XDMP  gp   swb  gp   vss  sg13_hv_nmos w=0.5u l=0.6u  $ half-size dummy
XDMN  gn   swb  gn   vss  sg13_hv_nmos w=0.5u l=0.6u  $ half-size dummy

* Reset closes each memory loop. The states clear, and the held gates get a
* DC path for the operating point.
XRSP  iop  rst  gp   vss  sg13_hv_nmos w=1u   l=0.6u  $ as memory switch
XRSN  ion  rst  gn   vss  sg13_hv_nmos w=1u   l=0.6u  $ as memory switch

* No wire loads here: the cell is drawn inside si_int2, whose extracted
* netlist carries its wiring. si_int1, still a schematic, holds the estimates
* of its two memory cells at its own level.
.ends si_memcell
