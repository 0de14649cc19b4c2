*------------------------------------------------------------------------------
* si_memcell.spice  Folded pair of SI memory cells with CMFB
*------------------------------------------------------------------------------
.subckt si_memcell xp xn gap gan gbp gbn swa swab swb swbb rst rstb ib vref vbcg vbn vbq vdd vss

*------------------------------------------------------------------------------
* Folding source, cascode and sink
*------------------------------------------------------------------------------
* The shared node carries 3 J a side: J for each memory and J for the folding
* cascode. A sink of J keeps the cascode on while the input steps by 0.8 J.
XFSP  xp   ib   vdd  vdd  sg13_hv_pmos w=80u l=2u ng=20        $ 2 J, fixed part
XFSN  xn   ib   vdd  vdd  sg13_hv_pmos w=80u l=2u ng=20        $ 2 J, fixed part
XFCP  xp   cmfb vdd  vdd  sg13_hv_pmos w=20u l=1u ng=10        $ J, set by the CMFB
XFCN  xn   cmfb vdd  vdd  sg13_hv_pmos w=20u l=1u ng=10        $ J, set by the CMFB
XFGP  fp   vbcg xp   xp   sg13_hv_pmos w=40u l=1u              $ holds the shared node
XFGN  fn   vbcg xn   xn   sg13_hv_pmos w=40u l=1u              $ holds the shared node
XFKP  kp   vbcg vss  vss  sg13_hv_nmos w=30u l=2u ng=10        $ J at low Vdsat
XFKN  kn   vbcg vss  vss  sg13_hv_nmos w=30u l=2u ng=10        $ J at low Vdsat
XFQP  fp   vbq  kp   vss  sg13_hv_nmos w=64u l=0.8u ng=20      $ sink cascode
XFQN  fn   vbq  kn   vss  sg13_hv_nmos w=64u l=0.8u ng=20      $ sink cascode

*------------------------------------------------------------------------------
* Memories and their cascodes
*------------------------------------------------------------------------------
XMAP  map  gap  vss  vss  sg13_hv_nmos w=13.5u l=2.5u ng=10    $ Vov 0.5 V at J
XMAN  man  gan  vss  vss  sg13_hv_nmos w=13.5u l=2.5u ng=10    $ Vov 0.5 V at J
XCAP  xp   vbn  map  vss  sg13_hv_nmos w=32u l=0.8u ng=10      $ drain fixed near vbcg
XCAN  xn   vbn  man  vss  sg13_hv_nmos w=32u l=0.8u ng=10      $ drain fixed near vbcg
XMBP  mbp  gbp  vss  vss  sg13_hv_nmos w=13.5u l=2.5u ng=10    $ as memory A
XMBN  mbn  gbn  vss  vss  sg13_hv_nmos w=13.5u l=2.5u ng=10    $ as memory A
XCBP  xp   vbn  mbp  vss  sg13_hv_nmos w=32u l=0.8u ng=10      $ as cascode A
XCBN  xn   vbn  mbn  vss  sg13_hv_nmos w=32u l=0.8u ng=10      $ as cascode A

*------------------------------------------------------------------------------
* Memory switches
*------------------------------------------------------------------------------
* The pmos halves conduct only where a held gate sits high (ff, large
* states); at rest near 1.2 V they are off and the switch is the nmos alone.
XSAP  fp   swa  gap  vss  sg13_hv_nmos w=1u l=0.6u             $ gate near 1.2 V
XSAPP fp   swab gap  vdd  sg13_hv_pmos w=1u l=0.5u             $ high gate levels only
XDAP  gap  swab gap  vss  sg13_hv_nmos w=0.5u l=0.6u           $ half-size dummy
XDAPP gap  swa  gap  vdd  sg13_hv_pmos w=0.5u l=0.5u           $ half-size dummy
XSAN  fn   swa  gan  vss  sg13_hv_nmos w=1u l=0.6u             $ gate near 1.2 V
XSANP fn   swab gan  vdd  sg13_hv_pmos w=1u l=0.5u             $ high gate levels only
XDAN  gan  swab gan  vss  sg13_hv_nmos w=0.5u l=0.6u           $ half-size dummy
XDANP gan  swa  gan  vdd  sg13_hv_pmos w=0.5u l=0.5u           $ half-size dummy

XSBP  fp   swb  gbp  vss  sg13_hv_nmos w=1u l=0.6u             $ as switch A
XSBPP fp   swbb gbp  vdd  sg13_hv_pmos w=1u l=0.5u             $ as switch A
XDBP  gbp  swbb gbp  vss  sg13_hv_nmos w=0.5u l=0.6u           $ half-size dummy
XDBPP gbp  swb  gbp  vdd  sg13_hv_pmos w=0.5u l=0.5u           $ half-size dummy
XSBN  fn   swb  gbn  vss  sg13_hv_nmos w=1u l=0.6u             $ as switch A
XSBNP fn   swbb gbn  vdd  sg13_hv_pmos w=1u l=0.5u             $ as switch A
XDBN  gbn  swbb gbn  vss  sg13_hv_nmos w=0.5u l=0.6u           $ half-size dummy
XDBNP gbn  swb  gbn  vdd  sg13_hv_pmos w=0.5u l=0.5u           $ half-size dummy

* Reset closes both memory loops at once. Each memory then takes J, and the
* held gates get a DC path for the operating point. The reset switches carry
* half-size dummies, because their charge at the end of reset otherwise lands
* on all four gates in common mode.
XRAP  fp   rst  gap  vss  sg13_hv_nmos w=1u l=0.6u             $ as memory switch
XRAN  fn   rst  gan  vss  sg13_hv_nmos w=1u l=0.6u             $ as memory switch
XRBP  fp   rst  gbp  vss  sg13_hv_nmos w=1u l=0.6u             $ as memory switch
XRBN  fn   rst  gbn  vss  sg13_hv_nmos w=1u l=0.6u             $ as memory switch
XQAP  gap  rstb gap  vss  sg13_hv_nmos w=0.5u l=0.6u           $ half-size dummy
XQAN  gan  rstb gan  vss  sg13_hv_nmos w=0.5u l=0.6u           $ half-size dummy
XQBP  gbp  rstb gbp  vss  sg13_hv_nmos w=0.5u l=0.6u           $ half-size dummy
XQBN  gbn  rstb gbn  vss  sg13_hv_nmos w=0.5u l=0.6u           $ half-size dummy

*------------------------------------------------------------------------------
* Common-mode feedback
*------------------------------------------------------------------------------
* A replica of the memory on each folding node carries a tenth of the current
* of the cell that samples, so the sum of both is its common mode and stays
* linear over the whole state swing. Every ratio below is made of whole
* fingers of one size, because an odd finger width shifts J.
* The CMFB node must slew from one end of its range to the other within a
* phase. With 40/5 um on it the resonator latched in common-mode clipping
* after a forced common mode (ss_cold), because each cell then sampled while
* the shared folding source was still at the level that the other cell needed.
XRPP  rp   fp   vss  vss  sg13_hv_nmos w=1.35u l=2.5u          $ memory / 10
XRPN  rn   fn   vss  vss  sg13_hv_nmos w=1.35u l=2.5u          $ memory / 10
XRCP  sum  vbn  rp   vss  sg13_hv_nmos w=3.2u l=0.8u           $ cascode / 10
XRCN  sum  vbn  rn   vss  sg13_hv_nmos w=3.2u l=0.8u           $ cascode / 10
XCD   sum  sum  vdd  vdd  sg13_hv_pmos w=8u l=2u ng=4          $ 2 ib diode
XCM   cmfb sum  vdd  vdd  sg13_hv_pmos w=10u l=2u ng=5         $ mirror gain 1.25
XCRC  cmfb vbn  rc   vss  sg13_hv_nmos w=11.2u l=0.8u ng=4     $ drain at the memory level
XCR   rc   vref vss  vss  sg13_hv_nmos w=10.15u l=5u ng=7      $ 3.5 ib reference
XCZ   cmfb cmfb vdd  vdd  sg13_hv_pmos w=2u l=1u               $ one CMFB-source finger, loop gain 2.5
XCC   vdd  cmfb vdd  vdd  sg13_hv_pmos w=20u l=5u              $ dominant pole, slews within a phase
.ends si_memcell
