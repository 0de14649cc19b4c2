* clkgen testbench
*------------------------------------------------------------------------------
* clkgen.sp  Phase timing, edges and current of clkgen
*------------------------------------------------------------------------------
.option num_threads=1

*------------------------------------------------------------------------------
* Supplies and stimulus
*------------------------------------------------------------------------------
Vvdd   vdd   0  pwl(0 0 100n {vdd})
Vvddd  vddd  0  pwl(0 0 100n {vddd})
Vvss   vss   0  0

* clock rises at 300 ns and every 100 ns after, 1 ns edges
Vclk   clks  0  pulse(0 {vddd} 299.5n 1n 1n 49n 100n)
Rclk   clks  clk  100
Vrst   rsts  0  pwl(0 0 100n {vddd} 250n {vddd} 251n 0)
Rrst   rsts  rst  100

*------------------------------------------------------------------------------
* Device under test and 1 pF loads (plain capacitors)
*------------------------------------------------------------------------------
Xdut clk rst ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst_hv vddd vdd vss clkgen
Cph1   ph1    0  1p
Cph1b  ph1b   0  1p
Cph1e  ph1e   0  1p
Cph1eb ph1eb  0  1p
Cph2   ph2    0  1p
Cph2b  ph2b   0  1p
Cph2e  ph2e   0  1p
Cph2eb ph2eb  0  1p
Crst   rst_hv 0  1p

.save v(clk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb)
+ v(rst_hv) v(vdd) v(vddd) i(Vvdd) i(Vvddd)

.control
set num_threads=1
tran 20p 905n

*------------------------------------------------------------------------------
* Thresholds from the settled supplies
*------------------------------------------------------------------------------
meas tran vsup find v(vdd) at=600n
meas tran vsupd find v(vddd) at=600n
let vmid = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup
let vclkmid = vsupd/2

*------------------------------------------------------------------------------
* Phase edges in the last full cycle
*------------------------------------------------------------------------------
* Every time is preset negative, so a measure that fails is caught below.
let tclk = -1
let t1r = -1
let t1f = -1
let t1er = -1
let t1ef = -1
let t2r = -1
let t2f = -1
let t2er = -1
let t2ef = -1
let t1rn = -1
meas tran tclk when v(clk)=$&vclkmid rise=1 td=695n
meas tran t1r  when v(ph1)=$&vmid   rise=1 td=695n
meas tran t1er when v(ph1e)=$&vmid  rise=1 td=695n
meas tran t1f  when v(ph1)=$&vmid   fall=1 td=720n
meas tran t1ef when v(ph1e)=$&vmid  fall=1 td=720n
meas tran t2r  when v(ph2)=$&vmid   rise=1 td=720n
meas tran t2er when v(ph2e)=$&vmid  rise=1 td=720n
meas tran t2f  when v(ph2)=$&vmid   fall=1 td=780n
meas tran t2ef when v(ph2e)=$&vmid  fall=1 td=780n
meas tran t1rn when v(ph1)=$&vmid   rise=1 td=780n

let times = vector(10)
let times[0] = tclk
let times[1] = t1r
let times[2] = t1er
let times[3] = t1f
let times[4] = t1ef
let times[5] = t2r
let times[6] = t2er
let times[7] = t2f
let times[8] = t2ef
let times[9] = t1rn
let valid = 1
if vecmin(times) < 0
  let valid = 0
end

*------------------------------------------------------------------------------
* Timing figures
*------------------------------------------------------------------------------
let nonoverlap1 = (t2r - t1f)*1e9
let nonoverlap2 = (t1rn - t2f)*1e9
let early1 = (t1f - t1ef)*1e9
let early2 = (t2f - t2ef)*1e9
let high1 = (t1f - t1r)*1e9
let high2 = (t2f - t2r)*1e9
let high1e = (t1ef - t1er)*1e9
let high2e = (t2ef - t2er)*1e9
let rise1e = (t1er - t1r)*1e9
let rise2e = (t2er - t2r)*1e9
let delay1 = (t1r - tclk)*1e9
let pair = vector(2)
let pair[0] = nonoverlap1
let pair[1] = nonoverlap2
let t_nonoverlap = vecmin(pair)
let pair[0] = early1
let pair[1] = early2
let t_early = vecmin(pair)
let pair[0] = high1
let pair[1] = high2
let t_high = vecmin(pair)
let pair[0] = high1e
let pair[1] = high2e
let t_high_early = vecmin(pair)
let t_clk_ph1 = delay1
if valid = 0
  let t_nonoverlap = 1000
  let t_early = 1000
  let t_high = 0
  let t_high_early = 0
  let t_clk_ph1 = 1000
end
print nonoverlap1 nonoverlap2 early1 early2 high1 high2 high1e high2e rise1e rise2e delay1

*------------------------------------------------------------------------------
* Slowest 10-90 % edge on every output
*------------------------------------------------------------------------------
let t_edge = 0
* A failed edge measure keeps its preset of 1 s.
foreach node ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
  let trise = 1
  let tfall = 1
  meas tran trise trig v($node) val=$&vlo rise=1 td=695n targ v($node) val=$&vhi rise=1 td=695n
  meas tran tfall trig v($node) val=$&vhi fall=1 td=695n targ v($node) val=$&vlo fall=1 td=695n
  let edge = trise*1e9
  if tfall > trise
    let edge = tfall*1e9
  end
  if edge > t_edge
    let t_edge = edge
  end
end

*------------------------------------------------------------------------------
* Reset level shift and supply current
*------------------------------------------------------------------------------
meas tran vrst_on  find v(rst_hv) at=240n
meas tran vrst_off find v(rst_hv) at=600n
let rst_ok = 0
if vrst_on > 0.9*vsup
  if vrst_off < 0.1*vsup
    let rst_ok = 1
  end
end
meas tran ivdd  avg i(Vvdd)  from=400n to=900n
meas tran ivddd avg i(Vvddd) from=400n to=900n
let idd_clk = -(ivdd + ivddd)*1e6
let idd_vddd = -ivddd*1e6

echo "t_nonoverlap_ns = $&t_nonoverlap"
echo "t_early_ns = $&t_early"
echo "t_high_ns = $&t_high"
echo "t_high_early_ns = $&t_high_early"
echo "t_edge_ns = $&t_edge"
echo "t_clk_ph1_ns = $&t_clk_ph1"
echo "rst_ok = $&rst_ok"
echo "idd_clk_ua = $&idd_clk"
echo "idd_vddd_ua = $&idd_vddd"
.endc
.end
