*------------------------------------------------------------------------------
* bpsd_core.spice  Fourth-order SI bandpass modulator, top level
*------------------------------------------------------------------------------
.subckt bpsd_core iinp iinn iref clk rst bs vddd vdd vss

*------------------------------------------------------------------------------
* Clocks and bias
*------------------------------------------------------------------------------
XCLK  clk rst ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst_hv vddd vdd vss clkgen
XBIAS iref ib_dac ib_r1a ib_r1b ib_r2a ib_r2b ib_in ib_cmp vdd vss bias

*------------------------------------------------------------------------------
* Loop
*------------------------------------------------------------------------------
* DAC1 enters resonator 1 crossed, for its coefficient of -1/2. DAC2, the
* resonator 1 tap and the comparator input are wired straight.
XIN   iinp iinn r1p r1n ib_in vdd vss si_input
XRES1 r1p r1n r2p r2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst_hv ib_r1a ib_r1b vdd vss resonator
XRES2 r2p r2n cmpp cmpn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst_hv ib_r2a ib_r2b vdd vss resonator
XCMP  cmpp cmpn ph1 ph1b ph2 ph2b rst_hv ib_cmp y yb bs vddd vdd vss comparator
XDAC  y yb ph1e ph1eb ph2 ph2b rst_hv ib_dac r1n r1p r2p r2n vdd vss dac1b

*------------------------------------------------------------------------------
* Wire loads between blocks
*------------------------------------------------------------------------------
XCW1  r1p  vss cparasitic c=40f
XCW2  r1n  vss cparasitic c=40f
XCW3  r2p  vss cparasitic c=40f
XCW4  r2n  vss cparasitic c=40f
XCW5  cmpp vss cparasitic c=20f
XCW6  cmpn vss cparasitic c=20f
XCW7  y    vss cparasitic c=20f
XCW8  yb   vss cparasitic c=20f
.ends bpsd_core
