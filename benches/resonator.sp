* resonator testbench circuit, run by resonator.py
*------------------------------------------------------------------------------
* resonator.sp  Pulse and common-mode response of one resonator
*------------------------------------------------------------------------------
.param period=100n ib=10u pulse=25u cm=1 force=0

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
Vdd   vdd  0  {vdd}
Ib1   ib1  0  {ib}
Ib2   ib2  0  {ib}
Ib3   ib3  0  {ib}

*------------------------------------------------------------------------------
* Clock phases through 100 Ohm
*------------------------------------------------------------------------------
V1    s1   0  PULSE(0 {vdd} 3n 1n 1n {period/2-4n} {period})
V1b   s1b  0  PULSE({vdd} 0 3n 1n 1n {period/2-4n} {period})
V1e   s1e  0  PULSE(0 {vdd} 3n 1n 1n {period/2-6n} {period})
V1eb  s1eb 0  PULSE({vdd} 0 3n 1n 1n {period/2-6n} {period})
V2    s2   0  PULSE(0 {vdd} {period/2+3n} 1n 1n {period/2-4n} {period})
V2b   s2b  0  PULSE({vdd} 0 {period/2+3n} 1n 1n {period/2-4n} {period})
V2e   s2e  0  PULSE(0 {vdd} {period/2+3n} 1n 1n {period/2-6n} {period})
V2eb  s2eb 0  PULSE({vdd} 0 {period/2+3n} 1n 1n {period/2-6n} {period})
R1    s1   ph1   100
R1b   s1b  ph1b  100
R1e   s1e  ph1e  100
R1eb  s1eb ph1eb 100
R2    s2   ph2   100
R2b   s2b  ph2b  100
R2e   s2e  ph2e  100
R2eb  s2eb ph2eb 100
Vrst  srst 0  PWL(0 {vdd} 85n {vdd} 86n 0)
Rrst  srst rst   100

* The load is held in reset from time zero and again in every ph2, while its
* input is on the dump. Its gates then have an operating point, and a held
* output cannot drive it into saturation.
Vclr  sclr 0  PULSE({vdd} 0 {period-8n} 1n 1n {period/2+12n} {period})
Rclr  sclr clr 100

*------------------------------------------------------------------------------
* Inputs
*------------------------------------------------------------------------------
* A differential pulse is sampled in the ph1 of clock 2, of 1 FS (25 uA a
* side) or of 80 % of J (8 ib a side). A 20 uA common-mode pulse follows in
* clock 4 and decays on its own loop. The forcing current of the recovery run
* drives both integrators into common-mode clipping.
Idp   0    inp  PULSE(0 {pulse}  {1.5*period+10n} 1n 1n {period-2n} {1000*period})
Idn   0    inn  PULSE(0 {-pulse} {1.5*period+10n} 1n 1n {period-2n} {1000*period})
Icp   0    inp  PULSE(0 {cm*20u} {3.5*period+10n} 1n 1n {period-2n} {1000*period})
Icn   0    inn  PULSE(0 {cm*20u} {3.5*period+10n} 1n 1n {period-2n} {1000*period})
Ifp   0    inp  PULSE(0 {force} {1.5*period+10n} 1n 1n {3*period-2n} {1000*period})
Ifn   0    inn  PULSE(0 {force} {1.5*period+10n} 1n 1n {3*period-2n} {1000*period})
Rsp   inp  vsrc 10meg
Rsn   inn  vsrc 10meg
Csp   inp  0    100f
Csn   inn  0    100f
Vsrc  vsrc 0    1.2

*------------------------------------------------------------------------------
* Device under test and load
*------------------------------------------------------------------------------
XDUT  inp inn outp outn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst ib1 ib2 vdd 0 resonator
Vmp   outp lp   0
Vmn   outn ln   0
XLOAD lp ln lop lon ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clr ib3 vdd 0 si_int1
Vtlp  lop  0    1.4
Vtln  lon  0    1.4
