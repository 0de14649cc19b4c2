*------------------------------------------------------------------------------
* si_int1.spice  SI integrator I1, samples in ph1
*------------------------------------------------------------------------------

.subckt si_int1 inp inn o1p o1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst ib vdd vss

*------------------------------------------------------------------------------
* Bias from ib
*------------------------------------------------------------------------------
XPB   ib   ib   vdd  vdd  sg13_hv_pmos w=2u   l=2u    $ J / 10 at Vov 0.8 V
XPR   vref ib   vdd  vdd  sg13_hv_pmos w=2u   l=2u    $ ib copy
XNR   vref vref vss  vss  sg13_hv_nmos w=2.9u l=5u    $ memory / 10, width trimmed
XPC1  vbpm vbpm vdd  vdd  sg13_hv_pmos w=12u  l=1u    $ Vt-level diode
XPC2  vbpc vbpc vbpm vdd  sg13_hv_pmos w=16u  l=1u    $ cascode gate vdd - 2.05 V
XNC   vbpc vref vss  vss  sg13_hv_nmos w=2.9u l=5u    $ sinks ib
XPD   dump ib   vdd  vdd  sg13_hv_pmos w=8u   l=2u    $ 4 ib
XND   dump dump vss  vss  sg13_hv_nmos w=11.6u l=5u   $ dump at the memory voltage

*------------------------------------------------------------------------------
* Memory cells
*------------------------------------------------------------------------------
XA    xp xn gap gan cgap cgan ph1e ph1eb rst vref ib vbpc vdd vss si_memcell
XB    xp xn gbp gbn cgbp cgbn ph2e ph2eb rst vref ib vbpc vdd vss si_memcell

*------------------------------------------------------------------------------
* Input steering
*------------------------------------------------------------------------------
* The input pair is shorted onto the dump outside ph1. Only the small common
* mode reaches the dump diode, so it needs no more than 4 ib.
XSIP  inp  ph1  xp   vss  sg13_hv_nmos w=10u  l=0.6u  $ 300 Ohm
XSIN  inn  ph1  xn   vss  sg13_hv_nmos w=10u  l=0.6u  $ 300 Ohm
XSDP  inp  ph1b dump vss  sg13_hv_nmos w=10u  l=0.6u  $ 300 Ohm
XSDN  inn  ph1b dump vss  sg13_hv_nmos w=10u  l=0.6u  $ 300 Ohm

*------------------------------------------------------------------------------
* Output tap x1
*------------------------------------------------------------------------------
XTP   t1p  gap  vss  vss  sg13_hv_nmos w=27u  l=5u    $ copy of memory
XTN   t1n  gan  vss  vss  sg13_hv_nmos w=27u  l=5u    $ copy of memory
XTCP  o1p  cgap t1p  vss  sg13_hv_nmos w=32u  l=0.8u  $ as the cell cascode
XTCN  o1n  cgan t1n  vss  sg13_hv_nmos w=32u  l=0.8u  $ as the cell cascode
XTJP  j1p  ib   vdd  vdd  sg13_hv_pmos w=20.8u l=2u    $ J, trimmed for CLM
XTJN  j1n  ib   vdd  vdd  sg13_hv_pmos w=20.8u l=2u    $ J, trimmed for CLM
XTKP  o1p  vbpc j1p  vdd  sg13_hv_pmos w=30u  l=0.5u  $ as the cell cascode
XTKN  o1n  vbpc j1n  vdd  sg13_hv_pmos w=30u  l=0.5u  $ as the cell cascode

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
XCW1  xp   vss  cparasitic c=20f
XCW2  xn   vss  cparasitic c=20f
XCW3  inp  vss  cparasitic c=10f
XCW4  inn  vss  cparasitic c=10f
XCW5  o1p  vss  cparasitic c=10f
XCW6  o1n  vss  cparasitic c=10f
XCW7  dump vss  cparasitic c=10f
XCW8  ib   vss  cparasitic c=10f
XCWB  vbpc vss  cparasitic c=10f
*
* Wire loads of the two memory cells, moved here from si_memcell.spice when
* si_int2 was drawn. Port nets of a cell take the load on the net it is
* wired to; its inner nets are reached by their hierarchical names (xa.ap is
* node ap inside XA), which ngspice joins to the cell's own node.
XCMA1 xp       vss  cparasitic c=15f   $ iop of XA
XCMA2 xn       vss  cparasitic c=15f   $ ion of XA
XCMA3 gap      vss  cparasitic c=10f   $ gp of XA
XCMA4 gan      vss  cparasitic c=10f   $ gn of XA
XCMA5 xa.ap    vss  cparasitic c=5f   $ ap of XA
XCMA6 xa.an    vss  cparasitic c=5f   $ an of XA
XCMA7 cgap     vss  cparasitic c=10f   $ cgp of XA
XCMA8 cgan     vss  cparasitic c=10f   $ cgn of XA
XCMA9 xa.cmfb  vss  cparasitic c=10f   $ cmfb of XA
XCMB1 xp       vss  cparasitic c=15f   $ iop of XB
XCMB2 xn       vss  cparasitic c=15f   $ ion of XB
XCMB3 gbp      vss  cparasitic c=10f   $ gp of XB
XCMB4 gbn      vss  cparasitic c=10f   $ gn of XB
XCMB5 xb.ap    vss  cparasitic c=5f   $ ap of XB
XCMB6 xb.an    vss  cparasitic c=5f   $ an of XB
XCMB7 cgbp     vss  cparasitic c=10f   $ cgp of XB
XCMB8 cgbn     vss  cparasitic c=10f   $ cgn of XB
XCMB9 xb.cmfb  vss  cparasitic c=10f   $ cmfb of XB
.ends si_int1
