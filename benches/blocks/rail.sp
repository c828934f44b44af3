* rail block testbench, VR against load current
* ------------------------------------------------------------------
* rail.sp  rail DC levels at both load extremes
* ------------------------------------------------------------------

* ================================================================
* Supply, bias and load
* ================================================================
vdd   vdd  0   {vdd}
inb   vdd  nb  100n
xrail vdd  0   vr   vr  nb  rail
cvr   vr   0   20p
iload vr   0   4n

* ================================================================
* Operating points
* ================================================================
.control
op
let vr_4n      = v(vr)
let vdd_vr_4n  = v(vdd) - v(vr)
let vsd_m1_4n  = v(vr) - v(xrail.fold)
let vds_mf_4n  = v(xrail.gate2) - v(xrail.fold)
let vsg_m2_4n  = v(vdd) - v(xrail.gate2)
let idd_4n_ua  = -i(vdd) * 1e6

alter iload dc = 4u
op
let vr_4u      = v(vr)
let vdd_vr_4u  = v(vdd) - v(vr)
let vsd_m1_4u  = v(vr) - v(xrail.fold)
let vds_mf_4u  = v(xrail.gate2) - v(xrail.fold)
let vsg_m2_4u  = v(vdd) - v(xrail.gate2)
let dvr_mv     = (op1.vr_4n - vr_4u) * 1000

print op1.vr_4n op1.vdd_vr_4n op1.vsd_m1_4n op1.vds_mf_4n op1.vsg_m2_4n op1.idd_4n_ua
print vr_4u vdd_vr_4u vsd_m1_4u vds_mf_4u vsg_m2_4u dvr_mv
.endc
.end
