* si_int2 at rest
*------------------------------------------------------------------------------
* si_int2_rest.sp  Drawn si_int2 alone, both memory cells in reset
*------------------------------------------------------------------------------
* Reset closes each memory loop, so the cells hold their bias J and the taps
* copy it. With the outputs on fixed voltages, the current each tap pushes
* into its output is its offset (J of the pmos source less the nmos copy of
* the memory), and the supply current is the block's quiescent current.
* The phases stand still: ph2 low puts the inputs on the dump.

.option num_threads=1
.param ib=10u

Vdd   vdd  0  {vdd}
Ib    ib   0  {ib}
Vph1  ph1   0 0
Vph1b ph1b  0 {vdd}
Vph1e ph1e  0 0
Vp1eb ph1eb 0 {vdd}
Vph2  ph2   0 0
Vph2b ph2b  0 {vdd}
Vph2e ph2e  0 0
Vp2eb ph2eb 0 {vdd}
Vrst  rst   0 {vdd}

Rsp   inp  vsrc 10meg
Rsn   inn  vsrc 10meg
Vsrc  vsrc 0    1.2

XDUT  inp inn fbp fbn o1p o1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst ib vdd 0 si_int2
Vo1p  o1p  0  1.4
Vo1n  o1n  0  1.4
Vfbp  fbp  0  1.2
Vfbn  fbn  0  1.2

.control
set num_threads=1
save i(vdd) i(vo1p) i(vo1n) i(vfbp) i(vfbn)
tran 10n 2u
meas tran idd   avg i(vdd)  from=1.5u to=2u
meas tran io1p  avg i(vo1p) from=1.5u to=2u
meas tran io1n  avg i(vo1n) from=1.5u to=2u
meas tran ifbp  avg i(vfbp) from=1.5u to=2u
meas tran ifbn  avg i(vfbn) from=1.5u to=2u
let idd_ua = -idd*1e6
let tap_offset_ua = max(abs(io1p), abs(io1n))*1e6
let fb_offset_ua = max(abs(ifbp), abs(ifbn))*1e6
print idd_ua tap_offset_ua fb_offset_ua
.endc
.end
