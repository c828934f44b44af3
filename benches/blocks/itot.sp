* itot block testbench, Itot against VC
* ------------------------------------------------------------------
* itot.sp  Itot copy error over the VC range
* ------------------------------------------------------------------

* ================================================================
* Supply and reference
* ================================================================
vdd   vdd   0     {vdd}
iref  iref  0     1u
rref  iref  0     1G

* ================================================================
* Cells
* ================================================================
* biasgen supplies VBP and loads the IREF gate line as on the chip
xbias vdd 0 iref vr vc_bias nbv nbv nbv nbv pbv pbv pbv pbv nbv nbv nbv vbp vd0 ci co biasgen
vr    vr      0  {vdd - 0.6}
vcb   vc_bias 0  {vdd - 0.5}
vnb   nbv     0  0.6
vpb   pbv     0  {vdd - 0.6}
xitot vdd iref vc vbp 0 itot
vc    vc      0  {vdd - 0.5}

* 8 UT from the junction temperature
but   ut      0  v = '8.617e-5 * (temper + 273.15)'

* ================================================================
* Sweep of VDD - VC from 8 UT + 50 mV to 0.705 V
* ================================================================
.control
op
let vddv      = v(vdd)
let hmin      = 8 * v(ut) + 0.05
let vsd_mi    = v(vdd) - v(xitot.drain_in)
let vsd_mci   = v(xitot.drain_in) - v(iref)
let v_iref    = v(iref)
let i_ref     = 1u + v(iref) / 1G
let itot_ua   = i(vc) * 1e6
let err_nom_pct = (i(vc) / i_ref - 1) * 100
let vcstart   = vddv - 0.705
let vcstop    = vddv - hmin
dc vc $&vcstart $&vcstop 2m
let ierr      = (i(vc) / op1.i_ref - 1) * 100
let err_max_pct = vecmax(abs(ierr))
let err_lo_pct  = ierr[length(ierr) - 1]
let err_hi_pct  = ierr[0]
let vsd_mco_min = v(xitot.drain_out)[length(ierr) - 1] - op1.vcstop
print op1.hmin op1.vsd_mi op1.vsd_mci op1.v_iref op1.itot_ua op1.err_nom_pct
print err_max_pct err_hi_pct err_lo_pct vsd_mco_min
.endc
.end
