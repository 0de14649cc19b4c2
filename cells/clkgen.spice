*------------------------------------------------------------------------------
* clkgen.spice  Non-overlapping 3.3 V clock phases from vddd clock
*------------------------------------------------------------------------------
.subckt clkgen clk rst ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst_hv vddd vdd vss

*------------------------------------------------------------------------------
* Input buffers (vddd)
*------------------------------------------------------------------------------
XMN1    clkb    clk     vss   vss   sg13_hv_nmos w=10u l=0.6u      $ fast input inverter
XMP1    clkb    clk     vddd  vddd  sg13_hv_pmos w=24u l=0.5u
XMN2    rstb    rst     vss   vss   sg13_hv_nmos w=1u l=0.6u       $ static, minimum
XMP2    rstb    rst     vddd  vddd  sg13_hv_pmos w=2u l=0.5u
XCW1    clkb    vss   cparasitic c=5f
XCW2    rstb    vss   cparasitic c=5f

*------------------------------------------------------------------------------
* Level shifters
*------------------------------------------------------------------------------

* clock
XMN3    ckb     clk     vss   vss   sg13_hv_nmos w=10u l=0.6u      $ half width evens the duty
XMN4    ck      clkb    vss   vss   sg13_hv_nmos w=20u l=0.6u      $ pulls down at vddd 1.08 V
XMP3    ckb     ck      vdd   vdd   sg13_hv_pmos w=0.6u l=1u       $ weak, loses to the pull-down
XMP4    ck      ckb     vdd   vdd   sg13_hv_pmos w=0.6u l=1u
XCW3    ck      vss   cparasitic c=5f
XCW4    ckb     vss   cparasitic c=5f

* reset
XMN5    rsb     rst     vss   vss   sg13_hv_nmos w=20u l=0.6u      $ pulls down at vddd 1.08 V
XMN6    rs      rstb    vss   vss   sg13_hv_nmos w=20u l=0.6u      $ pulls down at vddd 1.08 V
XMP5    rsb     rs      vdd   vdd   sg13_hv_pmos w=0.6u l=1u       $ weak, loses to the pull-down
XMP6    rs      rsb     vdd   vdd   sg13_hv_pmos w=0.6u l=1u
XCW5    rs      vss   cparasitic c=5f
XCW6    rsb     vss   cparasitic c=5f
XMN7    rst_hv  rsb     vss   vss   sg13_hv_nmos w=4u l=0.6u       $ drives the reset tree
XMP7    rst_hv  rsb     vdd   vdd   sg13_hv_pmos w=10u l=0.5u

*------------------------------------------------------------------------------
* Non-overlap latch
*------------------------------------------------------------------------------

* phase 1 set by ckb, phase 2 by ck
XMN8    e1      ckb     vss   vss   sg13_hv_nmos w=1u l=0.6u       $ stacked pmos 5x
XMN9    e1      fb2     vss   vss   sg13_hv_nmos w=1u l=0.6u
XMP8    e1m     fb2     vdd   vdd   sg13_hv_pmos w=5u l=0.5u
XMP9    e1      ckb     e1m   vdd   sg13_hv_pmos w=5u l=0.5u
XMN10   e2      ck      vss   vss   sg13_hv_nmos w=1u l=0.6u       $ stacked pmos 5x
XMN11   e2      fb1     vss   vss   sg13_hv_nmos w=1u l=0.6u
XMP10   e2m     fb1     vdd   vdd   sg13_hv_pmos w=5u l=0.5u
XMP11   e2      ck      e2m   vdd   sg13_hv_pmos w=5u l=0.5u
XCW7    e1      vss   cparasitic c=5f
XCW8    e2      vss   cparasitic c=5f
XCW33   e1m     vss   cparasitic c=2f                    $ shared diffusion of the stack
XCW34   e2m     vss   cparasitic c=2f

*------------------------------------------------------------------------------
* Phase 1
*------------------------------------------------------------------------------

* delay of the late fall
XMN12   de1_1   e1      vss   vss   sg13_hv_nmos w=0.6u l=2.1u     $ long L sets the delay
XMP12   de1_1   e1      vdd   vdd   sg13_hv_pmos w=1.5u l=2.1u
XCW9    de1_1   vss   cparasitic c=5f
XMN13   e1d     de1_1   vss   vss   sg13_hv_nmos w=0.6u l=2.1u     $ long L sets the delay
XMP13   e1d     de1_1   vdd   vdd   sg13_hv_pmos w=1.5u l=2.1u
XCW10   e1d     vss   cparasitic c=5f

* late phase is early OR delayed
XMN14   n1      e1      vss   vss   sg13_hv_nmos w=2u l=0.6u       $ drives two chains
XMN15   n1      e1d     vss   vss   sg13_hv_nmos w=2u l=0.6u
XMP14   n1m     e1d     vdd   vdd   sg13_hv_pmos w=5u l=0.5u
XMP15   n1      e1      n1m   vdd   sg13_hv_pmos w=5u l=0.5u

* early phase through a matched gate
XMN16   n1e     e1      vss   vss   sg13_hv_nmos w=2u l=0.6u       $ copy of the late gate
XMN17   n1e     vss     vss   vss   sg13_hv_nmos w=2u l=0.6u
XMP16   n1em    vss     vdd   vdd   sg13_hv_pmos w=5u l=0.5u
XMP17   n1e     e1      n1em  vdd   sg13_hv_pmos w=5u l=0.5u
XCW11   n1      vss   cparasitic c=5f
XCW12   n1e     vss   cparasitic c=5f
XCW35   n1m     vss   cparasitic c=2f                    $ shared diffusion of the stack
XCW36   n1em    vss   cparasitic c=2f

* output drivers
XMN18   d1_a    n1      vss   vss   sg13_hv_nmos w=1u l=0.6u       $ small, keeps skew low
XMP18   d1_a    n1      vdd   vdd   sg13_hv_pmos w=2.5u l=0.5u
XMN19   d1_b    d1_a    vss   vss   sg13_hv_nmos w=4u l=0.6u       $ taper of four
XMP19   d1_b    d1_a    vdd   vdd   sg13_hv_pmos w=10u l=0.5u
XMN20   ph1     d1_b    vss   vss   sg13_hv_nmos w=16u l=0.6u      $ 0.6 ns edge into 1 pF
XMP20   ph1     d1_b    vdd   vdd   sg13_hv_pmos w=40u l=0.5u
XMN21   d1_c    n1      vss   vss   sg13_hv_nmos w=4u l=0.6u       $ taper of four
XMP21   d1_c    n1      vdd   vdd   sg13_hv_pmos w=10u l=0.5u
XMN22   ph1b    d1_c    vss   vss   sg13_hv_nmos w=16u l=0.6u      $ 0.6 ns edge into 1 pF
XMP22   ph1b    d1_c    vdd   vdd   sg13_hv_pmos w=40u l=0.5u
XCW13   d1_a    vss   cparasitic c=5f
XCW14   d1_b    vss   cparasitic c=5f
XCW15   d1_c    vss   cparasitic c=5f
XMN23   d1e_a   n1e     vss   vss   sg13_hv_nmos w=1u l=0.6u       $ small, keeps skew low
XMP23   d1e_a   n1e     vdd   vdd   sg13_hv_pmos w=2.5u l=0.5u
XMN24   d1e_b   d1e_a   vss   vss   sg13_hv_nmos w=4u l=0.6u       $ taper of four
XMP24   d1e_b   d1e_a   vdd   vdd   sg13_hv_pmos w=10u l=0.5u
XMN25   ph1e    d1e_b   vss   vss   sg13_hv_nmos w=16u l=0.6u      $ 0.6 ns edge into 1 pF
XMP25   ph1e    d1e_b   vdd   vdd   sg13_hv_pmos w=40u l=0.5u
XMN26   d1e_c   n1e     vss   vss   sg13_hv_nmos w=4u l=0.6u       $ taper of four
XMP26   d1e_c   n1e     vdd   vdd   sg13_hv_pmos w=10u l=0.5u
XMN27   ph1eb   d1e_c   vss   vss   sg13_hv_nmos w=16u l=0.6u      $ 0.6 ns edge into 1 pF
XMP27   ph1eb   d1e_c   vdd   vdd   sg13_hv_pmos w=40u l=0.5u
XCW16   d1e_a   vss   cparasitic c=5f
XCW17   d1e_b   vss   cparasitic c=5f
XCW18   d1e_c   vss   cparasitic c=5f

* non-overlap feedback from the late output
XMN28   dn1_1   ph1     vss   vss   sg13_hv_nmos w=0.6u l=1.6u     $ long L sets the delay
XMP28   dn1_1   ph1     vdd   vdd   sg13_hv_pmos w=1.5u l=1.6u
XCW19   dn1_1   vss   cparasitic c=5f
XMN29   fb1     dn1_1   vss   vss   sg13_hv_nmos w=0.6u l=1.6u     $ long L sets the delay
XMP29   fb1     dn1_1   vdd   vdd   sg13_hv_pmos w=1.5u l=1.6u
XCW20   fb1     vss   cparasitic c=5f

*------------------------------------------------------------------------------
* Phase 2
*------------------------------------------------------------------------------

* delay of the late fall
XMN30   de2_1   e2      vss   vss   sg13_hv_nmos w=0.6u l=2.1u     $ long L sets the delay
XMP30   de2_1   e2      vdd   vdd   sg13_hv_pmos w=1.5u l=2.1u
XCW21   de2_1   vss   cparasitic c=5f
XMN31   e2d     de2_1   vss   vss   sg13_hv_nmos w=0.6u l=2.1u     $ long L sets the delay
XMP31   e2d     de2_1   vdd   vdd   sg13_hv_pmos w=1.5u l=2.1u
XCW22   e2d     vss   cparasitic c=5f

* late phase is early OR delayed
XMN32   n2      e2      vss   vss   sg13_hv_nmos w=2u l=0.6u       $ drives two chains
XMN33   n2      e2d     vss   vss   sg13_hv_nmos w=2u l=0.6u
XMP32   n2m     e2d     vdd   vdd   sg13_hv_pmos w=5u l=0.5u
XMP33   n2      e2      n2m   vdd   sg13_hv_pmos w=5u l=0.5u

* early phase through a matched gate
XMN34   n2e     e2      vss   vss   sg13_hv_nmos w=2u l=0.6u       $ copy of the late gate
XMN35   n2e     vss     vss   vss   sg13_hv_nmos w=2u l=0.6u
XMP34   n2em    vss     vdd   vdd   sg13_hv_pmos w=5u l=0.5u
XMP35   n2e     e2      n2em  vdd   sg13_hv_pmos w=5u l=0.5u
XCW23   n2      vss   cparasitic c=5f
XCW24   n2e     vss   cparasitic c=5f
XCW37   n2m     vss   cparasitic c=2f                    $ shared diffusion of the stack
XCW38   n2em    vss   cparasitic c=2f

* output drivers
XMN36   d2_a    n2      vss   vss   sg13_hv_nmos w=1u l=0.6u       $ small, keeps skew low
XMP36   d2_a    n2      vdd   vdd   sg13_hv_pmos w=2.5u l=0.5u
XMN37   d2_b    d2_a    vss   vss   sg13_hv_nmos w=4u l=0.6u       $ taper of four
XMP37   d2_b    d2_a    vdd   vdd   sg13_hv_pmos w=10u l=0.5u
XMN38   ph2     d2_b    vss   vss   sg13_hv_nmos w=16u l=0.6u      $ 0.6 ns edge into 1 pF
XMP38   ph2     d2_b    vdd   vdd   sg13_hv_pmos w=40u l=0.5u
XMN39   d2_c    n2      vss   vss   sg13_hv_nmos w=4u l=0.6u       $ taper of four
XMP39   d2_c    n2      vdd   vdd   sg13_hv_pmos w=10u l=0.5u
XMN40   ph2b    d2_c    vss   vss   sg13_hv_nmos w=16u l=0.6u      $ 0.6 ns edge into 1 pF
XMP40   ph2b    d2_c    vdd   vdd   sg13_hv_pmos w=40u l=0.5u
XCW25   d2_a    vss   cparasitic c=5f
XCW26   d2_b    vss   cparasitic c=5f
XCW27   d2_c    vss   cparasitic c=5f
XMN41   d2e_a   n2e     vss   vss   sg13_hv_nmos w=1u l=0.6u       $ small, keeps skew low
XMP41   d2e_a   n2e     vdd   vdd   sg13_hv_pmos w=2.5u l=0.5u
XMN42   d2e_b   d2e_a   vss   vss   sg13_hv_nmos w=4u l=0.6u       $ taper of four
XMP42   d2e_b   d2e_a   vdd   vdd   sg13_hv_pmos w=10u l=0.5u
XMN43   ph2e    d2e_b   vss   vss   sg13_hv_nmos w=16u l=0.6u      $ 0.6 ns edge into 1 pF
XMP43   ph2e    d2e_b   vdd   vdd   sg13_hv_pmos w=40u l=0.5u
XMN44   d2e_c   n2e     vss   vss   sg13_hv_nmos w=4u l=0.6u       $ taper of four
XMP44   d2e_c   n2e     vdd   vdd   sg13_hv_pmos w=10u l=0.5u
XMN45   ph2eb   d2e_c   vss   vss   sg13_hv_nmos w=16u l=0.6u      $ 0.6 ns edge into 1 pF
XMP45   ph2eb   d2e_c   vdd   vdd   sg13_hv_pmos w=40u l=0.5u
XCW28   d2e_a   vss   cparasitic c=5f
XCW29   d2e_b   vss   cparasitic c=5f
XCW30   d2e_c   vss   cparasitic c=5f

* non-overlap feedback from the late output
XMN46   dn2_1   ph2     vss   vss   sg13_hv_nmos w=0.6u l=1.6u     $ long L sets the delay
XMP46   dn2_1   ph2     vdd   vdd   sg13_hv_pmos w=1.5u l=1.6u
XCW31   dn2_1   vss   cparasitic c=5f
XMN47   fb2     dn2_1   vss   vss   sg13_hv_nmos w=0.6u l=1.6u     $ long L sets the delay
XMP47   fb2     dn2_1   vdd   vdd   sg13_hv_pmos w=1.5u l=1.6u
XCW32   fb2     vss   cparasitic c=5f
.ends clkgen
