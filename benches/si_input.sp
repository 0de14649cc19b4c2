* si_input testbench
*------------------------------------------------------------------------------
* si_input.sp  Input resistance, gain, output resistance and current
*------------------------------------------------------------------------------
.option num_threads=1
.param vout=1.65

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
Vvdd   vdd   0  {vdd}
Vvss   vss   0  0
Ibias  ib    0  10u

*------------------------------------------------------------------------------
* Mixer model, -6 dBFS tone at 2.51 MHz
*------------------------------------------------------------------------------
* The source node is moved to the measured input DC voltage before the main run.
Vsrc   src   0    0.7
Itonep src   mixp sin(0  12.5u 2.51meg)
Itonen src   mixn sin(0 -12.5u 2.51meg)
Rsrcp  mixp  src  20k
Rsrcn  mixn  src  20k
Csrcp  mixp  src  0.5p
Csrcn  mixn  src  0.5p
Vinp   mixp  iinp 0
Vinn   mixn  iinn 0

*------------------------------------------------------------------------------
* Device under test into an integrator input node
*------------------------------------------------------------------------------
Xdut iinp iinn op on ib vdd vss si_input
Vload  load  0    {vout}
Voutp  op    load 0
Voutn  on    load 0

.save v(iinp) v(iinn) i(Vinp) i(Vinn) i(Voutp) i(Voutn) i(Vvdd)

.control
set num_threads=1
let tstart = 1u
let tstop = tstart + 10/2.51e6

*------------------------------------------------------------------------------
* Input DC voltage
*------------------------------------------------------------------------------
tran 1n $&tstop
meas tran vin_dc avg v(iinp) from=$&tstart to=$&tstop
alter Vsrc dc = $&vin_dc
echo "vin_dc_v = $&vin_dc"

*------------------------------------------------------------------------------
* Tone run at 1.65 V
*------------------------------------------------------------------------------
tran 1n $&tstop
linearize v(iinp) v(iinn) i(Vinp) i(Vinn) i(Voutp) i(Voutn) i(Vvdd)
let window = (time ge tstart) * (time lt tstop)
let weight = mean(window)
let sine = sin(2*pi*2.51e6*time) * window
let cosine = cos(2*pi*2.51e6*time) * window
let iin = i(Vinp) - i(Vinn)
let iout = i(Voutp) - i(Voutn)
let vin = v(iinp) - v(iinn)
let vside = v(iinp)
let iin_s = 2*mean(iin*sine)/weight
let iin_c = 2*mean(iin*cosine)/weight
let iout_s = 2*mean(iout*sine)/weight
let iout_c = 2*mean(iout*cosine)/weight
let vin_s = 2*mean(vin*sine)/weight
let vin_c = 2*mean(vin*cosine)/weight
let vside_s = 2*mean(vside*sine)/weight
let vside_c = 2*mean(vside*cosine)/weight
let iin_amp = sqrt(iin_s^2 + iin_c^2)
let gain = sqrt(iout_s^2 + iout_c^2)/iin_amp
let phase = 180/pi*(atan(iout_c/iout_s) - atan(iin_c/iin_s))
let gain_err = (gain/0.5 - 1)*100
let rin = sqrt(vin_s^2 + vin_c^2)/iin_amp
* the tone is half of full scale, so the swing is doubled
let swing = 2*sqrt(vside_s^2 + vside_c^2)*1000
let idd = -mean(i(Vvdd)*window)/weight*1e6
if iin_amp < 20e-6
  let gain_err = 1000
  let rin = 1e6
end
echo "rin_ohm = $&rin"
echo "gain_err_pct = $&gain_err"
echo "phase_deg = $&phase"
echo "vin_swing_mv = $&swing"
echo "idd_in_ua = $&idd"

*------------------------------------------------------------------------------
* Output resistance between 0.9 and 2.4 V
*------------------------------------------------------------------------------
alter Vload dc = 0.9
tran 1n $&tstop
meas tran ip_low avg i(Voutp) from=$&tstart to=$&tstop
meas tran in_low avg i(Voutn) from=$&tstart to=$&tstop
set ip_low = $&ip_low
set in_low = $&in_low
alter Vload dc = 2.4
tran 1n $&tstop
meas tran ip_high avg i(Voutp) from=$&tstart to=$&tstop
meas tran in_high avg i(Voutn) from=$&tstart to=$&tstop
let rout_p = 1.5/abs(ip_high - $ip_low)/1e6
let rout_n = 1.5/abs(in_high - $in_low)/1e6
let rout = rout_p
if rout_n < rout_p
  let rout = rout_n
end
echo "rout_mohm = $&rout"
.endc
.end
