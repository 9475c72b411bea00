* noise : integrated output noise of the sampler in hold, plus sampled kT/C
* ----------------------------------------------------------------------------
* noise.sp : hold-phase noise estimate from .noise and kT/C
* ----------------------------------------------------------------------------
*
* ngspice has no periodic noise analysis, so the held-sample noise is an
* estimate: the output noise of the hold configuration integrated from 10 kHz
* to 1 GHz, plus the kT/C noise sampled on Cs, sqrt(2kT/(beta Cs)), with Cs
* four times one MIM unit at this corner and beta measured at 1 MHz as the
* top-plate share of the output.

.include benches/hold.inc

* die temperature for the kT/C term
btemp    tdie 0 v=temper
rtemp    tdie 0 1meg

* ---------------------------------------------------------------- sampling capacitor at this corner
* One Cs unit on its own, so the kT/C term uses the corner's MIM value
vcsunit  csunit 0 dc 0 ac 1
xcsunit  csunit 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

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
let kelvin = v(tdie) + 273.15
print op_error_mv

* ---------------------------------------------------------------- feedback factor
alter @viprp[acmag] = 1
alter @viprn[acmag] = 1
alter @viprn[acphase] = 180
ac lin 1 1meg 1meg
let beta = abs(v(topp) - v(topn)) / abs(v(voutp) - v(voutn))
let cs_farad = 4 * abs(i(vcsunit)) / (2 * pi * 1e6)
alter @viprp[acmag] = 0
alter @viprn[acmag] = 0
print beta cs_farad

* ---------------------------------------------------------------- noise
noise v(voutp,voutn) vsrcp dec 20 10k 1g
setplot noise2
let amplifier_uv = 1e6 * onoise_total
let ktc_uv = 1e6 * sqrt(2 * 1.380649e-23 * op1.kelvin / (ac1.beta * ac1.cs_farad))
let noise_uv = sqrt(amplifier_uv^2 + ktc_uv^2)
print amplifier_uv ktc_uv noise_uv
.endc
