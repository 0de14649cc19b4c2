*------------------------------------------------------------------------------
* si_int2.spice  SI integrator I2, samples in ph2
*------------------------------------------------------------------------------

.subckt si_int2 inp inn fbp fbn o1p o1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst ib vdd vss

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
XA    xp xn gap gan cgap cgan ph2e ph2eb rst vref ib vbpc vdd vss si_memcell
XB    xp xn gbp gbn cgbp cgbn ph1e ph1eb rst vref ib vbpc vdd vss si_memcell

*------------------------------------------------------------------------------
* Input steering
*------------------------------------------------------------------------------
* The input pair is shorted onto the dump outside ph2. Only the small common
* mode reaches the dump diode, so it needs no more than 4 ib.
XSIP  inp  ph2  xp   vss  sg13_hv_nmos w=10u  l=0.6u  $ 300 Ohm
XSIN  inn  ph2  xn   vss  sg13_hv_nmos w=10u  l=0.6u  $ 300 Ohm
XSDP  inp  ph2b dump vss  sg13_hv_nmos w=10u  l=0.6u  $ 300 Ohm
XSDN  inn  ph2b dump vss  sg13_hv_nmos w=10u  l=0.6u  $ 300 Ohm

*------------------------------------------------------------------------------
* Feedback tap x2
*------------------------------------------------------------------------------
XFP1  f1p  gap  vss  vss  sg13_hv_nmos w=27u  l=5u    $ two copies of memory
XFP2  f1p  gap  vss  vss  sg13_hv_nmos w=27u  l=5u
XFN1  f1n  gan  vss  vss  sg13_hv_nmos w=27u  l=5u
XFN2  f1n  gan  vss  vss  sg13_hv_nmos w=27u  l=5u
XFCP  fbp  cgap f1p  vss  sg13_hv_nmos w=64u  l=0.8u  $ Vdsat 0.25 V at 1.6 J
XFCN  fbn  cgan f1n  vss  sg13_hv_nmos w=64u  l=0.8u  $ Vdsat 0.25 V at 1.6 J
XFJP1 k1p  ib   vdd  vdd  sg13_hv_pmos w=20.8u l=2u    $ 2 J in two halves
XFJP2 k1p  ib   vdd  vdd  sg13_hv_pmos w=20.8u l=2u
XFJN1 k1n  ib   vdd  vdd  sg13_hv_pmos w=20.8u l=2u
XFJN2 k1n  ib   vdd  vdd  sg13_hv_pmos w=20.8u l=2u
XFKP  fbp  vbpc k1p  vdd  sg13_hv_pmos w=60u  l=0.5u  $ twice the cell cascode
XFKN  fbn  vbpc k1n  vdd  sg13_hv_pmos w=60u  l=0.5u  $ twice the cell cascode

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

* No wire-load estimates: the cell is drawn (layout/si_int2.py), and every
* deck simulates its extracted netlist (signoff/modulator.toml).
.ends si_int2
