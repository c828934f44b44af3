* rail loop-gain testbench, Middlebrook double injection at VRS/VRF
* ------------------------------------------------------------------
* rail_loop.sp  rail follower phase margin
* ------------------------------------------------------------------

* ================================================================
* Supply, bias, load and probe
* ================================================================
vdd   vdd  0    {vdd}
inb   vdd  nb   100n
xrail vdd  0    vrs  vrf  nb  rail
vprb  vrs  vrf  dc 0  ac 0
iprb  0    vrf  dc 0  ac 0
cvr   vrf  0    20p
iload vrf  0    4n

* ================================================================
* Loop gain per load case
* ================================================================
* T = (Tv*Ti - 1) / (Tv + Ti + 2), with Tv from the voltage run and
* Ti from the current run, so loading at the cut drops out.
.control

* 4n load, 20p
alter iload dc = 4n
alter cvr 20p
alter vprb acmag = 1
alter iprb acmag = 0
ac dec 40 1 100meg
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 40 1 100meg
let tv  = -ac1.v(vrf) / ac1.v(vrs)
let ib  = -i(vprb)
let ti  = (1 - ib) / ib
let t   = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac fc_4n_20p when tdb = 0
meas ac ph_4n_20p find tph when tdb = 0
let pm_4n_20p = 180 + ph_4n_20p
let a0_db_4n_20p = tdb[0]
print pm_4n_20p fc_4n_20p a0_db_4n_20p

* 4u load, 20p
alter iload dc = 4u
alter cvr 20p
alter vprb acmag = 1
alter iprb acmag = 0
ac dec 40 1 100meg
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 40 1 100meg
let tv  = -ac3.v(vrf) / ac3.v(vrs)
let ib  = -i(vprb)
let ti  = (1 - ib) / ib
let t   = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac fc_4u_20p when tdb = 0
meas ac ph_4u_20p find tph when tdb = 0
let pm_4u_20p = 180 + ph_4u_20p
let a0_db_4u_20p = tdb[0]
print pm_4u_20p fc_4u_20p a0_db_4u_20p

* 4n load, 15p
alter iload dc = 4n
alter cvr 15p
alter vprb acmag = 1
alter iprb acmag = 0
ac dec 40 1 100meg
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 40 1 100meg
let tv  = -ac5.v(vrf) / ac5.v(vrs)
let ib  = -i(vprb)
let ti  = (1 - ib) / ib
let t   = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac fc_4n_15p when tdb = 0
meas ac ph_4n_15p find tph when tdb = 0
let pm_4n_15p = 180 + ph_4n_15p
let a0_db_4n_15p = tdb[0]
print pm_4n_15p fc_4n_15p a0_db_4n_15p

* 4u load, 15p
alter iload dc = 4u
alter cvr 15p
alter vprb acmag = 1
alter iprb acmag = 0
ac dec 40 1 100meg
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 40 1 100meg
let tv  = -ac7.v(vrf) / ac7.v(vrs)
let ib  = -i(vprb)
let ti  = (1 - ib) / ib
let t   = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac fc_4u_15p when tdb = 0
meas ac ph_4u_15p find tph when tdb = 0
let pm_4u_15p = 180 + ph_4u_15p
let a0_db_4u_15p = tdb[0]
print pm_4u_15p fc_4u_15p a0_db_4u_15p

* 4n load, 25p
alter iload dc = 4n
alter cvr 25p
alter vprb acmag = 1
alter iprb acmag = 0
ac dec 40 1 100meg
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 40 1 100meg
let tv  = -ac9.v(vrf) / ac9.v(vrs)
let ib  = -i(vprb)
let ti  = (1 - ib) / ib
let t   = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac fc_4n_25p when tdb = 0
meas ac ph_4n_25p find tph when tdb = 0
let pm_4n_25p = 180 + ph_4n_25p
let a0_db_4n_25p = tdb[0]
print pm_4n_25p fc_4n_25p a0_db_4n_25p

* 4u load, 25p
alter iload dc = 4u
alter cvr 25p
alter vprb acmag = 1
alter iprb acmag = 0
ac dec 40 1 100meg
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 40 1 100meg
let tv  = -ac11.v(vrf) / ac11.v(vrs)
let ib  = -i(vprb)
let ti  = (1 - ib) / ib
let t   = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac fc_4u_25p when tdb = 0
meas ac ph_4u_25p find tph when tdb = 0
let pm_4u_25p = 180 + ph_4u_25p
let a0_db_4u_25p = tdb[0]
print pm_4u_25p fc_4u_25p a0_db_4u_25p

* worst of both loads at the nominal 20 pF
let pm_deg = min(ac2.pm_4n_20p, ac4.pm_4u_20p)
let pm_min_15_25p = min(min(ac6.pm_4n_15p, ac8.pm_4u_15p), min(ac10.pm_4n_25p, pm_4u_25p))
print pm_deg pm_min_15_25p
.endc
.end
