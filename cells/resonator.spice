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
* Output steering
*------------------------------------------------------------------------------
* Outside ph1 the output tap is parked on the resonator input, which I1 holds
* on its own dump with the pair shorted until the next ph1.
XSOP  op   ph1  outp vss  sg13_hv_nmos w=10u  l=0.6u  $ 300 Ohm
XSON  on   ph1  outn vss  sg13_hv_nmos w=10u  l=0.6u  $ 300 Ohm
XSDP  op   ph1b inp  vss  sg13_hv_nmos w=10u  l=0.6u
XSDN  on   ph1b inn  vss  sg13_hv_nmos w=10u  l=0.6u

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
XCW1  mp   vss  cparasitic c=20f
XCW2  mn   vss  cparasitic c=20f
XCW3  op   vss  cparasitic c=10f
XCW4  on   vss  cparasitic c=10f
XCW5  outp vss  cparasitic c=10f
XCW6  outn vss  cparasitic c=10f
.ends resonator
