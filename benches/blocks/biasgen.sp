* biasgen block testbench, bias outputs over pin compliance
* ------------------------------------------------------------------
* biasgen.sp  bias currents and voltages at one corner
* ------------------------------------------------------------------

* ================================================================
* Supply, reference and rail levels
* ================================================================
vdd   vdd   0     {vdd}
iref  iref  0     1u
rref  iref  0     1G
vr    vr    0     {vdd - 0.6}
vc    vc    0     {vdd - 0.5}

* ================================================================
* Cells
* ================================================================
* itot holds the IREF diode that every biasgen mirror copies
xitot vdd iref vcl vbp 0 itot
vcl   vcl   0     {vdd - 0.5}
xbias vdd 0 iref vr vc nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4 nbr nbb vbn vbp vd0 ci co biasgen

* ================================================================
* Sourced outputs, one ammeter each on a common swept node
* ================================================================
vnbs  nbs   0     0.6
vanb1 nbs   nb1   0
vanb2 nbs   nb2   0
vanb3 nbs   nb3   0
vanb4 nbs   nb4   0
vanbr nbs   nbr   0
vanbb nbs   nbb   0
vavbn nbs   vbn   0

* ================================================================
* Sunk outputs on a second swept node
* ================================================================
vpbs  pbs   0     {vdd - 0.6}
vapb1 pb1   pbs   0
vapb2 pb2   pbs   0
vapb3 pb3   pbs   0
vapb4 pb4   pbs   0

.control
op
let v_vbp     = v(vbp)
let v_vd0     = v(vd0)
let v_ci      = v(ci)
let v_co      = v(co)
let vsh_ci    = v(vr) - v(ci)
let vsh_co    = v(vc) - v(co)
let vsd_mi    = v(vdd) - v(xitot.drain_in)
let idd_ua    = -i(vdd) * 1e6
let vddv      = v(vdd)
let nbstop    = vddv - 0.35
let pbstop    = vddv - 0.15
print v_vbp v_vd0 v_ci v_co vsh_ci vsh_co vsd_mi idd_ua

* sourced pins from 0.2 V to VDD - 0.35 V
dc vnbs 0.2 $&nbstop 10m
let e1 = -i(vanb1) / 100n - 1
let e2 = -i(vanb2) / 100n - 1
let e3 = -i(vanb3) / 100n - 1
let e4 = -i(vanb4) / 100n - 1
let e5 = -i(vanbr) / 100n - 1
let e6 = -i(vanbb) / 100n - 1
let e7 = -i(vavbn) / 100n - 1
let nb_err_max_pct = 100 * vecmax(abs(e1)) 
let nb_err_max_pct = 100 * max(nb_err_max_pct / 100, max(vecmax(abs(e2)), vecmax(abs(e3))))
let nb_err_max_pct = 100 * max(nb_err_max_pct / 100, max(vecmax(abs(e4)), vecmax(abs(e5))))
let nb_err_max_pct = 100 * max(nb_err_max_pct / 100, max(vecmax(abs(e6)), vecmax(abs(e7))))
let nb1_lo_na = -i(vanb1)[0] * 1e9
let nb1_hi_na = -i(vanb1)[length(e1) - 1] * 1e9
print nb_err_max_pct nb1_lo_na nb1_hi_na

* sunk pins from 0.25 V to VDD - 0.15 V
dc vpbs 0.25 $&op1.pbstop 10m
let f1 = -i(vapb1) / 100n - 1
let f2 = -i(vapb2) / 100n - 1
let f3 = -i(vapb3) / 100n - 1
let f4 = -i(vapb4) / 100n - 1
let pb_err_max_pct = 100 * max(max(vecmax(abs(f1)), vecmax(abs(f2))), max(vecmax(abs(f3)), vecmax(abs(f4))))
let pb1_lo_na = -i(vapb1)[0] * 1e9
let pb1_hi_na = -i(vapb1)[length(f1) - 1] * 1e9
print pb_err_max_pct pb1_lo_na pb1_hi_na
.endc
.end
