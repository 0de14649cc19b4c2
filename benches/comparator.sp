* comparator testbench, driven by the real resonator tap, with its DAC load and bias
*------------------------------------------------------------------------------
* comparator.sp  Comparator resolution and DAC1 hold margin, real tap drive
*------------------------------------------------------------------------------
.include $ROOT/cells/resonator.spice
.option num_threads=1

*---- supplies ----------------------------------------------------------------
Vdd    vdd   0  {vdd}
Vddc   vddc  0  {vdd}
Vdda   vdda  0  {vdd}
Vddd   vddd  0  {vddd}

*---- reference, 50 uA with a 20 MOhm source ----------------------------------
Iref   vdd   iref  50u
Rref   iref  0     20meg

*---- phases, 1 ns edges through 100 Ohm --------------------------------------
Vph1   ph1s   0  pulse(0 {vdd} 2.5n 1n 1n 46n 100n)
Vph1b  ph1bs  0  pulse({vdd} 0 2.5n 1n 1n 46n 100n)
Vph1e  ph1es  0  pulse(0 {vdd} 2.5n 1n 1n 44n 100n)
Vph1eb ph1ebs 0  pulse({vdd} 0 2.5n 1n 1n 44n 100n)
Vph2   ph2s   0  pulse(0 {vdd} 52.5n 1n 1n 46n 100n)
Vph2b  ph2bs  0  pulse({vdd} 0 52.5n 1n 1n 46n 100n)
Vph2e  ph2es  0  pulse(0 {vdd} 52.5n 1n 1n 44n 100n)
Vph2eb ph2ebs 0  pulse({vdd} 0 52.5n 1n 1n 44n 100n)
Vrst   rsts   0  pwl(0 {vdd} 20n {vdd} 21n 0)
Rph1   ph1s   ph1    100
Rph1b  ph1bs  ph1b   100
Rph1e  ph1es  ph1e   100
Rph1eb ph1ebs ph1eb  100
Rph2   ph2s   ph2    100
Rph2b  ph2bs  ph2b   100
Rph2e  ph2es  ph2e   100
Rph2eb ph2ebs ph2eb  100
Rrst   rsts   rst    100

*---- input, the real tap of resonator 2 --------------------------------------
* I2 of resonator 2 (si_int2, on the bias block's ib_r2b, J = 125 uA) drives the
* comparator through the resonator's own output switches, as in bpsd_core. Its
* input is an ideal current in ph2, so in each ph1 the tap holds the sum of
* the inputs so far. The state the comparator sees in each clock:
*   clock         1     2     3     4     5     6     7     8
*   state (uA)  -50  +0.5   +50  -0.5  +100  -100  +50   -50
* Clocks 2 and 4 are the small inputs after an opposite decision, and
* clocks 5 and 6 are the 2 FS steps for the DAC1 hold margin. Clock 0 is at
* rest, and gives the tap's common mode and offset there.
.param s1=-50u s2=0.5u s3=50u s4=-0.5u s5=100u s6=-100u s7=50u s8=-50u
.param d1={s1} d2={s2-s1} d3={s3-s2} d4={s4-s3} d5={s5-s4} d6={s6-s5} d7={s7-s6} d8={s8-s7}
* Ip injects into xinp and In draws from xinn. The tap carries the negative of
* the summed input, hence tsign = -1 (a parameter named sgn would be read as
* ngspice's sign function and give zero).
.param tsign=-1
Ip     0     xinp  pwl(0 0
+  55n 0  56n {tsign*d1/2} 99n {tsign*d1/2} 100n 0
+ 155n 0 156n {tsign*d2/2} 199n {tsign*d2/2} 200n 0
+ 255n 0 256n {tsign*d3/2} 299n {tsign*d3/2} 300n 0
+ 355n 0 356n {tsign*d4/2} 399n {tsign*d4/2} 400n 0
+ 455n 0 456n {tsign*d5/2} 499n {tsign*d5/2} 500n 0
+ 555n 0 556n {tsign*d6/2} 599n {tsign*d6/2} 600n 0
+ 655n 0 656n {tsign*d7/2} 699n {tsign*d7/2} 700n 0
+ 755n 0 756n {tsign*d8/2} 799n {tsign*d8/2} 800n 0)
In     xinn  0     pwl(0 0
+  55n 0  56n {tsign*d1/2} 99n {tsign*d1/2} 100n 0
+ 155n 0 156n {tsign*d2/2} 199n {tsign*d2/2} 200n 0
+ 255n 0 256n {tsign*d3/2} 299n {tsign*d3/2} 300n 0
+ 355n 0 356n {tsign*d4/2} 399n {tsign*d4/2} 400n 0
+ 455n 0 456n {tsign*d5/2} 499n {tsign*d5/2} 500n 0
+ 555n 0 556n {tsign*d6/2} 599n {tsign*d6/2} 600n 0
+ 655n 0 656n {tsign*d7/2} 699n {tsign*d7/2} 700n 0
+ 755n 0 756n {tsign*d8/2} 799n {tsign*d8/2} 800n 0)
Rxp    xinp  vx    10meg
Rxn    xinn  vx    10meg
Cxp    xinp  0     100f
Cxn    xinn  0     100f
Vx     vx    0     1.2

* I2's x2 feedback tap into I1's input and its parking node, both held near
* 1.2 V by I1 in the resonator.
Vfb    fb    0     1.2
Vpark  park  0     1.2

XI2    xinp xinn fb fb op on ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst ib_r2 vdd 0 si_int2
XOUT   op on tapp tapn park park ph1 ph1b vdd 0 resonator_tap
XCWp   tapp  0  cparasitic c=20f
XCWn   tapn  0  cparasitic c=20f
* ammeters: the tap current into each comparator input
Vtp    tapp  inp   0
Vtn    tapn  inn   0

*---- device under test -------------------------------------------------------
Xbias  iref dref vdd vdd vdd ib_r2 vdd ibc vdd 0 bias
Xcmp   inp inn ph1 ph1b ph2 ph2b rst ibc y yb bs vddd vddc 0 comparator
Xdac   y yb ph1e ph1eb ph2 ph2b rst dref d1p d1n d2p d2n vdda 0 dac1b
XCbs   bs    0  cparasitic c=10f

*---- DAC outputs into 1.65 V -------------------------------------------------
Vd1p   d1p   0  1.65
Vd1n   d1n   0  1.65
Vd2p   d2p   0  1.65
Vd2n   d2n   0  1.65

.control
set num_threads=1
save v(vdd) v(vddd) v(ph1) v(ph1e) v(y) v(yb) v(bs) v(inp) v(inn) i(Vtp) i(Vtn) i(Vddc) i(Vdda) i(Vddd) i(Vd1p) i(Vd1n) i(Vd2p) i(Vd2n)
tran 0.05n 900n 0 0.1n
meas tran vsupply find v(vdd) at=10n
meas tran vlogic find v(vddd) at=10n
let half = vsupply/2

*---- resolution --------------------------------------------------------------
* Clock 2 holds +0.5 uA after -50 uA, clock 4 holds -0.5 uA after +50 uA.
* A failed measure keeps its old value, so every one starts from a value
* that fails the checks below.
let tf1 = 1
let ty1 = 0
let tf3 = 1
let tyb3 = 0
let y1 = 0
let y3 = vsupply
let te4 = 1
let ty4 = 0
let te5 = 1
let ty5 = 0
meas tran tf1 when v(ph1)=half fall=1 td=240n
meas tran ty1 when v(y)=half rise=1 td=240n
meas tran tf3 when v(ph1)=half fall=1 td=440n
meas tran tyb3 when v(yb)=half rise=1 td=440n
meas tran y1 find v(y) at=295n
meas tran y3 find v(y) at=495n
let tpos = 1000
let tneg = 1000
if ty1 > tf1
  if y1 > half
    let tpos = (ty1 - tf1)*1e9
  end
end
if tyb3 > tf3
  if y3 < half
    let tneg = (tyb3 - tf3)*1e9
  end
end
let tres = tpos
if tneg > tres
  let tres = tneg
end
echo "t_resolve_pos_ns = $&tpos"
echo "t_resolve_neg_ns = $&tneg"
echo "t_resolve_ns = $&tres"

*---- DAC1 hold margin --------------------------------------------------------
* Clocks 5 and 6 step the tap by 2 FS each.
meas tran te4 when v(ph1e)=half fall=1 td=540n
meas tran ty4 when v(y)=half rise=1 td=540n
meas tran te5 when v(ph1e)=half fall=1 td=640n
meas tran ty5 when v(y)=half fall=1 td=640n
* Each step must flip y within its own clock, or the margin fails.
let hold = -1000
let h4 = (ty4 - te4)*1e9
let h5 = (ty5 - te5)*1e9
if h4 > -50 and h4 < 50 and h5 > -50 and h5 < 50
  let hold = h4
  if h5 < hold
    let hold = h5
  end
end
echo "hold_margin_ns = $&hold"

*---- tap current into the comparator against the ideal state ---------------
* Read 42 ns into each ph1, before the early phase falls. The differential
* tap current is compared with the state the ideal inputs put in the
* integrator, and the common mode is half the sum of both sides.
let states = vector(9)
let states[0] = 0
let states[1] = -50
let states[2] = 0.5
let states[3] = 50
let states[4] = -0.5
let states[5] = 100
let states[6] = -100
let states[7] = 50
let states[8] = -50
let taperr = 0
let tapcm = 0
let tapmin = 1000
let vinmax = 0
let k = 0
while k < 9
  let tk = k*100n + 44.5n
  let ip = 0
  let in = 0
  let vp = 0
  let vn = 0
  meas tran ip find i(Vtp) at=$&tk
  meas tran in find i(Vtn) at=$&tk
  meas tran vp find v(inp) at=$&tk
  meas tran vn find v(inn) at=$&tk
  let tapd = (ip - in)*1e6
  let cmk = (ip + in)/2*1e6
  let ideal = states[k]
  echo "# clock $&k: tap $&tapd uA, ideal $&ideal uA, common mode $&cmk uA, inputs $&vp $&vn V"
  if k = 0
    let cmrest = cmk
  end
  if abs(cmk) > tapcm
    let tapcm = abs(cmk)
  end
  if abs(ideal) > 49
    let err = abs(tapd - ideal)/abs(ideal)*100
    if err > taperr
      let taperr = err
    end
    if abs(tapd) < tapmin
      let tapmin = abs(tapd)
    end
  end
  if vp > vinmax
    let vinmax = vp
  end
  if vn > vinmax
    let vinmax = vn
  end
  let k = k + 1
end
let cmrest_abs = abs(cmrest)
echo "tap_large_ua = $&tapmin"
echo "tap_large_ideal_ua = 50"
echo "tap_err_pct = $&taperr"
echo "tap_cm_rest_ua = $&cmrest_abs"
echo "tap_cm_max_ua = $&tapcm"
echo "input_max_v = $&vinmax"

*---- supply currents over the last clock -------------------------------------
meas tran icmp avg i(Vddc) from=800n to=900n
meas tran idac avg i(Vdda) from=800n to=900n
meas tran ilog avg i(Vddd) from=800n to=900n
let icmp_ua = -icmp*1e6
let idac_ua = -idac*1e6
let ilog_ua = -ilog*1e6
echo "idd_cmp_ua = $&icmp_ua"
echo "idd_dac_ua = $&idac_ua"
echo "idd_cmp_vddd_ua = $&ilog_ua"

*---- DAC outputs, DAC1 one clock behind DAC2 ---------------------------------
* Each of clocks 1 to 8 is read just before ph2 ends. DAC1 must show the bit
* that DAC2 showed one clock earlier, and the DAC figures keep the smaller
* value of each sign. bs must follow y.
let lagerr = 0
let d2pos = 1000
let d2neg = 1000
let d1pos = 1000
let d1neg = 1000
let d2last = 0
let bserr = 0
let k = 1
while k < 9
  let tk = k*100n + 97n
  let yk = 0
  let bk = 0
  meas tran yk find v(y) at=$&tk
  meas tran bk find v(bs) at=$&tk
  if (yk > half) ne (bk > vlogic/2)
    let bserr = bserr + 1
  end
  meas tran a2p find i(Vd2p) at=$&tk
  meas tran a2n find i(Vd2n) at=$&tk
  meas tran a1p find i(Vd1p) at=$&tk
  meas tran a1n find i(Vd1n) at=$&tk
  let d2 = (a2p - a2n)*1e6
  let d1 = (a1p - a1n)*1e6
  if d2 > 0
    let d2pos = min(d2pos, d2)
  else
    let d2neg = min(d2neg, -d2)
  end
  if d1 > 0
    let d1pos = min(d1pos, d1)
  else
    let d1neg = min(d1neg, -d1)
  end
  if k > 1
    if d1*d2last < 0
      let lagerr = lagerr + 1
    end
  end
  let d2last = d2
  let k = k + 1
end
echo "dac2_pos_ua = $&d2pos"
echo "dac2_neg_ua = $&d2neg"
echo "dac1_pos_ua = $&d1pos"
echo "dac1_neg_ua = $&d1neg"
echo "dac1_lag_errors = $&lagerr"
echo "bs_errors = $&bserr"
.endc
.end
