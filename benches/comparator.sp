* comparator testbench with its DAC load and bias
*------------------------------------------------------------------------------
* comparator.sp  Comparator resolution and DAC1 hold margin
*------------------------------------------------------------------------------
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
Vrst   rsts   0  pwl(0 {vdd} 20n {vdd} 21n 0)
Rph1   ph1s   ph1    100
Rph1b  ph1bs  ph1b   100
Rph1e  ph1es  ph1e   100
Rph1eb ph1ebs ph1eb  100
Rph2   ph2s   ph2    100
Rph2b  ph2bs  ph2b   100
Rrst   rsts   rst    100

*---- input, an SI tap on each side -------------------------------------------
* One clock a step, applied from the rise of ph1 until just after its fall:
*   clock         0     1     2     3     4     5     6     7
*   input (uA)  -50  +0.5   +50  -0.5  +100  -100  +50   -50
* Clocks 1 and 3 are the small inputs after an opposite decision, and
* clocks 4 and 5 are the 2 FS steps for the DAC1 hold margin.
.param in0=-50u in1=0.5u in2=50u in3=-0.5u in4=100u in5=-100u in6=50u in7=-50u
Vcm    cm    0  1.65
Ip     cm    inp  pwl(0 0
+  2.5n 0  3.5n {in0/2} 51n {in0/2} 52n 0
+  102.5n 0 103.5n {in1/2} 151n {in1/2} 152n 0
+  202.5n 0 203.5n {in2/2} 251n {in2/2} 252n 0
+  302.5n 0 303.5n {in3/2} 351n {in3/2} 352n 0
+  402.5n 0 403.5n {in4/2} 451n {in4/2} 452n 0
+  502.5n 0 503.5n {in5/2} 551n {in5/2} 552n 0
+  602.5n 0 603.5n {in6/2} 651n {in6/2} 652n 0
+  702.5n 0 703.5n {in7/2} 751n {in7/2} 752n 0)
In     cm    inn  pwl(0 0
+  2.5n 0  3.5n {-in0/2} 51n {-in0/2} 52n 0
+  102.5n 0 103.5n {-in1/2} 151n {-in1/2} 152n 0
+  202.5n 0 203.5n {-in2/2} 251n {-in2/2} 252n 0
+  302.5n 0 303.5n {-in3/2} 351n {-in3/2} 352n 0
+  402.5n 0 403.5n {-in4/2} 451n {-in4/2} 452n 0
+  502.5n 0 503.5n {-in5/2} 551n {-in5/2} 552n 0
+  602.5n 0 603.5n {-in6/2} 651n {-in6/2} 652n 0
+  702.5n 0 703.5n {-in7/2} 751n {-in7/2} 752n 0)
Rp     cm    inp  2meg
Rn     cm    inn  2meg
Cp     cm    inp  100f
Cn     cm    inn  100f

*---- device under test -------------------------------------------------------
Xbias  iref dref vdd vdd vdd vdd vdd ibc vdd 0 bias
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
save v(vdd) v(vddd) v(ph1) v(ph1e) v(y) v(yb) v(bs) v(inp) v(inn) i(Vddc) i(Vdda) i(Vddd) i(Vd1p) i(Vd1n) i(Vd2p) i(Vd2n)
tran 0.05n 800n 0 0.05n
meas tran vsupply find v(vdd) at=10n
meas tran vlogic find v(vddd) at=10n
let half = vsupply/2

*---- resolution --------------------------------------------------------------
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
meas tran tf1 when v(ph1)=half fall=1 td=140n
meas tran ty1 when v(y)=half rise=1 td=140n
meas tran tf3 when v(ph1)=half fall=1 td=340n
meas tran tyb3 when v(yb)=half rise=1 td=340n
meas tran y1 find v(y) at=195n
meas tran y3 find v(y) at=395n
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
meas tran te4 when v(ph1e)=half fall=1 td=440n
meas tran ty4 when v(y)=half rise=1 td=440n
meas tran te5 when v(ph1e)=half fall=1 td=540n
meas tran ty5 when v(y)=half fall=1 td=540n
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

*---- supply currents over the last clock -------------------------------------
meas tran icmp avg i(Vddc) from=700n to=800n
meas tran idac avg i(Vdda) from=700n to=800n
meas tran ilog avg i(Vddd) from=700n to=800n
let icmp_ua = -icmp*1e6
let idac_ua = -idac*1e6
let ilog_ua = -ilog*1e6
echo "idd_cmp_ua = $&icmp_ua"
echo "idd_dac_ua = $&idac_ua"
echo "idd_cmp_vddd_ua = $&ilog_ua"

*---- DAC outputs, DAC1 one clock behind DAC2 ---------------------------------
* Each clock is read just before ph2 ends. DAC1 must show the bit that
* DAC2 showed one clock earlier, and the DAC figures keep the smaller
* value of each sign. bs must follow y.
let lagerr = 0
let d2pos = 1000
let d2neg = 1000
let d1pos = 1000
let d1neg = 1000
let d2last = 0
let bserr = 0
let k = 1
while k < 8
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
