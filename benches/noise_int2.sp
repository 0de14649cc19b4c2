* si_int2 noise estimate
*------------------------------------------------------------------------------
* noise_int2.sp  Sampled and tap noise of si_int2, an estimate
*------------------------------------------------------------------------------
* Each cell is frozen in its sampling state (its memory switch and the input
* steering closed) and .noise gives the differential density on its gate.
* Its integral from 10 kHz, above the flicker noise that a second-generation
* cell cancels, is what the switch holds, and it is folded white into 0 to
* fs/2. The taps are sampled too, by the loop of the cell they feed: their
* density at f0 while cell A holds is taken over the noise bandwidth of cell
* A's own loop and folded the same way.
* Every figure printed here is an estimate, not a measurement.
.option num_threads=1
.param ib=10u vrecv=2.0 di=0.5u

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
Vdd   vdd  0  {vdd}
Ib    ib   0  {ib}

*------------------------------------------------------------------------------
* Frozen phases, cell A samples (ph2)
*------------------------------------------------------------------------------
Vph1  ph1   0 0
Vph1b ph1b  0 {vdd}
Vph1e ph1e  0 0
Vp1eb ph1eb 0 {vdd}
Vph2  ph2   0 {vdd}
Vph2b ph2b  0 0
Vph2e ph2e  0 {vdd}
Vp2eb ph2eb 0 0
Vrst  rst   0 0

*------------------------------------------------------------------------------
* Input, outputs and held gates
*------------------------------------------------------------------------------
* The held cell's gate gets its operating point from the sampling cell's
* through 1 TOhm, which is open above a fraction of a hertz.
Iinp  0    inp  dc 0 ac 1
Iinn  0    inn  dc 0
Rsp   inp  vsrc 1g
Rsn   inn  vsrc 1g
Vsrc  vsrc 0    1.2
XDUT  inp inn fbp fbn o1p o1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst ib vdd 0 si_int2
Rhp   xdut.gap xdut.gbp 1t
Rhn   xdut.gan xdut.gbn 1t
Vo1p  o1p  0  {vrecv}
Vo1n  o1n  0  {vrecv}
Vfbp  fbp  0  {vrecv}
Vfbn  fbn  0  {vrecv}
Htp   tapp    0    vo1p 1
Htn   tapdiff tapp vo1n -1
Hfp   fbpp    0    vfbp 1
Hfn   fbdiff  fbpp vfbn -1

.control
set num_threads=1

* gm of one memory at rest
* The held gate follows the sampling gate at DC through 1 TOhm, so the step
* divides equally between the two alike memories.
op
set vsup = "$&v(vdd)"
alter iinp dc = 0.5e-6
alter iinn dc = -0.5e-6
op
let vdiff = v(xdut.gap) - v(xdut.gan)
set vplus = "$&vdiff"
alter iinp dc = -0.5e-6
alter iinn dc = 0.5e-6
op
let vdiff = v(xdut.gap) - v(xdut.gan)
let gm = 1e-6 / ($vplus - vdiff)
set gm = "$&gm"
alter iinp dc = 0
alter iinn dc = 0

* cell A samples in ph2
noise v(xdut.gap, xdut.gan) iinp dec 20 10k 20g
let var = onoise_total^2 * $gm^2
set var_a = "$&var"
setplot previous
let gain2 = (onoise_spectrum / inoise_spectrum)^2 * $gm^2
let area = integ(gain2)
let nbw = area[length(area) - 1] / gain2[0]
set nbw = "$&nbw"

* cell B samples in ph1, cell A holds and its taps are valid
alter vph2 dc = 0
alter vph2b dc = $vsup
alter vph2e dc = 0
alter vp2eb dc = $vsup
alter vph1 dc = $vsup
alter vph1b dc = 0
alter vph1e dc = $vsup
alter vp1eb dc = 0
noise v(xdut.gbp, xdut.gbn) iinp dec 20 10k 20g
let var = onoise_total^2 * $gm^2
set var_b = "$&var"
noise v(tapdiff) iinp lin 3 2.49e6 2.51e6
let var = onoise_total^2 / 20e3 * $nbw
set var_x1 = "$&var"
noise v(fbdiff) iinp lin 3 2.49e6 2.51e6
let var = onoise_total^2 / 20e3 * $nbw
set var_x2 = "$&var"

* in-band figures at the integrator's output
let fold = 30e3 / 5e6
let fs_rms2 = (50e-6)^2 / 2
let inband = ($var_a + $var_b + $var_x1 + $var_x2) * fold
let gm_ms = $gm * 1e3
let loop_nbw_mhz = $nbw / 1e6
let sampled_a_na_estimate = sqrt($var_a) * 1e9
let sampled_b_na_estimate = sqrt($var_b) * 1e9
let cells_dbfs_estimate = 10 * log10(($var_a + $var_b) * fold / fs_rms2)
let tap_x1_dbfs_estimate = 10 * log10($var_x1 * fold / fs_rms2)
let tap_x2_dbfs_estimate = 10 * log10($var_x2 * fold / fs_rms2)
let total_dbfs_estimate = 10 * log10(inband / fs_rms2)
let density_pa_estimate = sqrt(inband / 30e3) * 1e12
print gm_ms loop_nbw_mhz sampled_a_na_estimate sampled_b_na_estimate cells_dbfs_estimate tap_x1_dbfs_estimate tap_x2_dbfs_estimate total_dbfs_estimate density_pa_estimate
.endc
.end
