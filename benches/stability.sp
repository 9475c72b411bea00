* stability : loop gain of the sampler in hold, differential and common mode
* ----------------------------------------------------------------------------
* stability.sp : hold-phase phase margins by Tian's method
* ----------------------------------------------------------------------------

.include benches/hold.inc

.control
* ---------------------------------------------------------------- hold levels
tran 0.5n 3.2885u 0 2n
let last      = length(time) - 1
let gp_hold   = v(ghp)[last]
let gn_hold   = v(ghn)[last]
let ref_hold  = v(cmref)[last]
let dp_hold   = v(voutp)[last] - v(topp)[last]
let dn_hold   = v(voutn)[last] - v(topn)[last]
let tran_node = vector(4)
let tran_node[0] = v(topp)[last]
let tran_node[1] = v(topn)[last]
let tran_node[2] = v(voutp)[last]
let tran_node[3] = v(voutn)[last]
alterparam hold_op  = 1
alterparam hold_gp  = $&gp_hold
alterparam hold_gn  = $&gn_hold
alterparam hold_ref = $&ref_hold
alterparam hold_dp  = $&dp_hold
alterparam hold_dn  = $&dn_hold
reset

* ---------------------------------------------------------------- operating point check
op
let op_node = vector(4)
let op_node[0] = v(topp)
let op_node[1] = v(topn)
let op_node[2] = v(voutp)
let op_node[3] = v(voutn)
let op_error_mv = 1000 * vecmax(abs(op_node - tran1.tran_node))
print op_error_mv

* ---------------------------------------------------------------- differential loop
alter @viprp[acmag] = 1
alter @viprn[acmag] = 1
alter @viprn[acphase] = 180
ac dec 40 10k 2g
let vdm = (v(voutp) - v(voutn)) / 2
let idm = (i(viprp) - i(viprn)) / 2
alter @viprp[acmag] = 0
alter @viprn[acmag] = 0
alter @iiprp[acmag] = 1
alter @iiprn[acmag] = 1
alter @iiprn[acphase] = 180
ac dec 40 10k 2g
let vdm = (v(voutp) - v(voutn)) / 2
let idm = (i(viprp) - i(viprn)) / 2
let loop_dm = -1 / (1 - 1 / (2 * (ac1.idm * vdm - ac1.vdm * idm) + ac1.vdm + idm))
let gain_dm = abs(loop_dm)
let phase_dm = 180 / pi * cph(loop_dm)
meas ac ugf_dm when gain_dm=1 fall=1
meas ac phase_at_ugf_dm find phase_dm at=ugf_dm
let pm_dm_deg = 180 + phase_at_ugf_dm
let a0_dm_db = db(gain_dm[0])
let ugf_dm_mhz = ugf_dm / 1e6
print pm_dm_deg ugf_dm_mhz a0_dm_db
set wr_singlescale
set wr_vecnames
wrdata loop_hold.txt gain_dm phase_dm

* ---------------------------------------------------------------- common-mode loop
alter @iiprp[acmag] = 0
alter @iiprn[acmag] = 0
alter @iiprn[acphase] = 0
alter @viprp[acmag] = 1
alter @viprn[acmag] = 1
alter @viprn[acphase] = 0
ac dec 40 10k 2g
let vcm = (v(voutp) + v(voutn)) / 2
let icm = (i(viprp) + i(viprn)) / 2
alter @viprp[acmag] = 0
alter @viprn[acmag] = 0
alter @iiprp[acmag] = 1
alter @iiprn[acmag] = 1
ac dec 40 10k 2g
let vcm = (v(voutp) + v(voutn)) / 2
let icm = (i(viprp) + i(viprn)) / 2
let loop_cm = -1 / (1 - 1 / (2 * (ac3.icm * vcm - ac3.vcm * icm) + ac3.vcm + icm))
let gain_cm = abs(loop_cm)
let phase_cm = 180 / pi * cph(loop_cm)
meas ac ugf_cm when gain_cm=1 fall=1
meas ac phase_at_ugf_cm find phase_cm at=ugf_cm
let pm_cm_deg = 180 + phase_at_ugf_cm
let a0_cm_db = db(gain_cm[0])
let ugf_cm_mhz = ugf_cm / 1e6
print pm_cm_deg ugf_cm_mhz a0_cm_db
.endc
