* integrator testbench circuit, run by integrator.py
*------------------------------------------------------------------------------
* integrator.sp  Pulse response of si_int2 for eps_mem
*------------------------------------------------------------------------------

.param period=100n ib=10u pulse=25u

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
Vdd   vdd  0  {vdd}
Ib2   ib2  0  {ib}
Ib1   ib1  0  {ib}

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
* step cannot drive it into saturation.
Vclr  sclr 0  PULSE({vdd} 0 {period-8n} 1n 1n {period/2+12n} {period})
Rclr  sclr clr 100

*------------------------------------------------------------------------------
* Input pulse, one clock
*------------------------------------------------------------------------------
* The pulse changes in ph1, while si_int2 has its input on the dump, and is
* sampled in the ph2 of the second clock. A pulse of 25 uA a side holds
* 1 FS, and one of 8 ib a side holds 80 % of J, the largest state allowed.
Iinp  0    inp  PULSE(0 {pulse}  {period+10n} 1n 1n {period-2n} {100*period})
Iinn  0    inn  PULSE(0 {-pulse} {period+10n} 1n 1n {period-2n} {100*period})
Rsp   inp  vsrc 10meg
Rsn   inn  vsrc 10meg
Csp   inp  0    100f
Csn   inn  0    100f
Vsrc  vsrc 0    1.2

*------------------------------------------------------------------------------
* Device under test and loads
*------------------------------------------------------------------------------
XDUT  inp inn fbp fbn o1p o1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst ib2 vdd 0 si_int2
Vmp   o1p  lp   0
Vmn   o1n  ln   0
XLOAD lp ln lop lon ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clr ib1 vdd 0 si_int1
Vtlp  lop  0    1.4
Vtln  lon  0    1.4
Vtfp  fbp  0    1.2
Vtfn  fbn  0    1.2
