*------------------------------------------------------------------------------
* resonator.spice  Lossless-discrete SI resonator, two integrators
*------------------------------------------------------------------------------
.subckt resonator inp inn outp outn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst ib1 ib2 vdd vss

*------------------------------------------------------------------------------
* Integrators
*------------------------------------------------------------------------------
* The x2 feedback pair is crossed into I1, which closes the loop with
* R(z) = z^-1 / (1 + z^-2) but leaves the common mode a gain of +2.
XI1   inp  inn  mp   mn   ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst ib1 vdd vss si_int1
XI2   mp   mn   inn  inp  op  on  ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst ib2 vdd vss si_int2

*------------------------------------------------------------------------------
* Output steering and wire loads
*------------------------------------------------------------------------------
XOUT  op   on   outp outn inp  inn  ph1  ph1b vdd  vss  resonator_tap
XCW1  mp   vss  cparasitic c=20f
XCW2  mn   vss  cparasitic c=20f
.ends resonator

*------------------------------------------------------------------------------
* Output switches of the x1 tap
*------------------------------------------------------------------------------
* In ph1 the tap drives the next block through a transmission gate. An nmos
* alone has only 1.2 V of gate drive at a 1.8 V comparator input (ss_cold),
* and its drop pushed the sourcing side's pmos cascode out of saturation.
* Outside ph1 the tap is parked on the resonator input, which I1 holds on its
* own dump with the pair shorted until the next ph1.
.subckt resonator_tap op on outp outn parkp parkn ph1 ph1b vdd vss
XSOP  op   ph1  outp vss  sg13_hv_nmos w=10u  l=0.6u  $ 300 Ohm
XSON  on   ph1  outn vss  sg13_hv_nmos w=10u  l=0.6u  $ 300 Ohm
XSOPP op   ph1b outp vdd  sg13_hv_pmos w=10u  l=0.5u  $ pmos half of the gate
XSONP on   ph1b outn vdd  sg13_hv_pmos w=10u  l=0.5u  $ pmos half of the gate
XSDP  op   ph1b parkp vss sg13_hv_nmos w=10u  l=0.6u
XSDN  on   ph1b parkn vss sg13_hv_nmos w=10u  l=0.6u
XCW3  op   vss  cparasitic c=10f
XCW4  on   vss  cparasitic c=10f
XCW5  outp vss  cparasitic c=10f
XCW6  outn vss  cparasitic c=10f
.ends resonator_tap
