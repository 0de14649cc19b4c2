*------------------------------------------------------------------------------
* si_int1.spice  Folded SI integrator I1, samples in ph1
*------------------------------------------------------------------------------

.subckt si_int1 inp inn o1p o1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst ib vdd vss

*------------------------------------------------------------------------------
* Bias from ib
*------------------------------------------------------------------------------
XPB   ib   ib   vdd  vdd  sg13_hv_pmos w=4u l=2u               $ J / 10 at Vov 0.5 V
XPR   vrefc ib  vdd  vdd  sg13_hv_pmos w=4u l=2u               $ ib copy
XPRC  vref vbcg vrefc vrefc sg13_hv_pmos w=4u l=1u             $ drain at the tap-source level
XNR   vref vref vss  vss  sg13_hv_nmos w=2.9u l=5u ng=2        $ two reference fingers
XPC   vbn  ib   vdd  vdd  sg13_hv_pmos w=4u l=2u               $ ib copy
XNC2  vbn  vbn  vbcg vss  sg13_hv_nmos w=3.2u l=0.8u           $ cascode / 10
XNC1  vbcg vbcg vss  vss  sg13_hv_nmos w=3u l=2u               $ memory drain level
XPQ   vbq  ib   vdd  vdd  sg13_hv_pmos w=4u l=2u               $ ib copy
XNQ   vbq  vbq  vss  vss  sg13_hv_nmos w=2.2u l=5u             $ sink cascode gate, apart from vref

* Bias lines are bypassed, because the gates on them see the folding nodes
* swing by volts while no memory switch is closed. Those swings are uneven at
* a large held state, and with 20/5 um vbcg was still a few mV low at the end
* of the phase, so the folding sinks passed a common mode that followed the
* square of the state. vbcg and vbn therefore carry 40/5 um.
XBR   vss  vref vss  vss  sg13_hv_nmos w=20u l=5u              $ bypass
XBQ   vss  vbq  vss  vss  sg13_hv_nmos w=20u l=5u              $ bypass
XBG   vss  vbcg vss  vss  sg13_hv_nmos w=40u l=5u              $ bypass, holds the folding sinks
XBN   vss  vbn  vss  vss  sg13_hv_nmos w=40u l=5u              $ bypass, stacked on vbcg

*------------------------------------------------------------------------------
* Dump
*------------------------------------------------------------------------------
* A common-gate node at the shared-node level, so that a parked tap sees the
* voltage of its receiver. It carries J, because the taps of a cell that
* samples follow its gate while it settles.
XPD   dump ib   vdd  vdd  sg13_hv_pmos w=40u l=2u ng=10        $ J
XGD   dnd  vbcg dump dump sg13_hv_pmos w=40u l=1u              $ as the folding cascode
XND   dnd  dnd  vss  vss  sg13_hv_nmos w=29u l=5u ng=10        $ takes J and the tap offsets

*------------------------------------------------------------------------------
* Memory pair
*------------------------------------------------------------------------------
XRIP  rstb rst  vdd  vdd  sg13_hv_pmos w=2u l=0.5u             $ reset complement
XRIN  rstb rst  vss  vss  sg13_hv_nmos w=1u l=0.6u             $ reset complement
XM    xp xn gap gan gbp gbn ph1e ph1eb ph2e ph2eb rst rstb ib vref vbcg vbn vbq vdd vss si_memcell

* Gate loads set the crossover of the memory loops near that of si_int2, whose
* gates carry three tap copies, because the shared-node pole costs too much
* phase at the higher crossover of a gate with one copy.
XLAP  vss  gap  vss  vss  sg13_hv_nmos w=28u l=2.5u            $ as si_int2 taps, inverted
XLAN  vss  gan  vss  vss  sg13_hv_nmos w=28u l=2.5u            $ as si_int2 taps, inverted
XLBP  vss  gbp  vss  vss  sg13_hv_nmos w=37.5u l=2.5u          $ cell A load and tap
XLBN  vss  gbn  vss  vss  sg13_hv_nmos w=37.5u l=2.5u          $ cell A load and tap

*------------------------------------------------------------------------------
* Input steering
*------------------------------------------------------------------------------
* Transmission gates, because the shared node sits near 2 V. Outside ph1 the
* input pair is shorted onto the dump.
* Near 2.2 V at 3.0 V the nmos half hardly conducts, so the pmos half of the
* input gate is 20 um wide. The drop across it moves the drain of the sending
* tap's uncascoded source, whose output conductance then takes a share of
* the signal (eps_res +1.24 % at ss_hot, J = 125 uA, with 10 um).
XSIP  inp  ph1  xp   vss  sg13_hv_nmos w=10u l=0.6u            $ input to cell
XSIPP inp  ph1b xp   vdd  sg13_hv_pmos w=20u l=0.5u            $ input to cell, low drop near 2.2 V
XSIN  inn  ph1  xn   vss  sg13_hv_nmos w=10u l=0.6u            $ input to cell
XSINP inn  ph1b xn   vdd  sg13_hv_pmos w=20u l=0.5u            $ input to cell, low drop near 2.2 V
XSDP  inp  ph1b dump vss  sg13_hv_nmos w=10u l=0.6u            $ input to dump
XSDPP inp  ph1  dump vdd  sg13_hv_pmos w=10u l=0.5u            $ input to dump
XSDN  inn  ph1b dump vss  sg13_hv_nmos w=10u l=0.6u            $ input to dump
XSDNP inn  ph1  dump vdd  sg13_hv_pmos w=10u l=0.5u            $ input to dump

*------------------------------------------------------------------------------
* Output tap x1
*------------------------------------------------------------------------------
XTP   t1p  gap  vss  vss  sg13_hv_nmos w=13.5u l=2.5u ng=10    $ memory copy
XTN   t1n  gan  vss  vss  sg13_hv_nmos w=13.5u l=2.5u ng=10    $ memory copy
XTCP  o1p  vbn  t1p  vss  sg13_hv_nmos w=32u l=0.8u ng=10      $ as the cell cascode
XTCN  o1n  vbn  t1n  vss  sg13_hv_nmos w=32u l=0.8u ng=10      $ as the cell cascode
XTJP  o1p  ib   vdd  vdd  sg13_hv_pmos w=40u l=2u ng=10        $ J from ib
XTJN  o1n  ib   vdd  vdd  sg13_hv_pmos w=40u l=2u ng=10        $ J from ib

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
XCW1  xp       vss  cparasitic c=30f
XCW2  xn       vss  cparasitic c=30f
XCW3  inp      vss  cparasitic c=10f
XCW4  inn      vss  cparasitic c=10f
XCW5  o1p      vss  cparasitic c=10f
XCW6  o1n      vss  cparasitic c=10f
XCW7  dump     vss  cparasitic c=10f
XCW8  ib       vss  cparasitic c=10f
XCW9  vbn      vss  cparasitic c=10f
XCW10 vbcg     vss  cparasitic c=10f
XCW11 gap      vss  cparasitic c=10f
XCW12 gan      vss  cparasitic c=10f
XCW13 gbp      vss  cparasitic c=10f
XCW14 gbn      vss  cparasitic c=10f
XCW15 xm.fp    vss  cparasitic c=10f   $ folding node
XCW16 xm.fn    vss  cparasitic c=10f   $ folding node
XCW17 xm.cmfb  vss  cparasitic c=10f
XCW18 xm.sum   vss  cparasitic c=5f
.ends si_int1
