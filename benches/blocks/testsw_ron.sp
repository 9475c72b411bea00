* testsw_ron : ts_testsw on-resistance at VCM, off capacitance and leakage on TOPP
* ----------------------------------------------------------------------------
* testsw_ron.sp : test switch on-resistance and off capacitance
* ----------------------------------------------------------------------------

.include cells/ts_testsw.spice

.param vcm  = {vdd/2}
.param split = 5m

* ----------------------------------------------------------------------------
* Test switches at the common-mode level
* ----------------------------------------------------------------------------

* The outputs are split by +-5 mV about VCM and every other terminal sits at
* VCM, so a swapped VOUTP and VOUTN gives a negative resistance.
vsupply  vdd   0 {vdd}
vtest    test  0 {vdd}
voutp    voutp 0 {vcm + split}
voutn    voutn 0 {vcm - split}
vtopp    topp  0 dc {vcm} ac 1
vtopn    topn  0 {vcm}
vatp     atp   0 {vcm}
vatn     atn   0 {vcm}

xdut vdd 0 test voutp voutn topp topn atp atn ts_testsw

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control

* Gates on
op
let ron_topp_kohm = (v(voutp) - v(topp)) / i(vtopp) / 1000
let ron_topn_kohm = (v(voutn) - v(topn)) / i(vtopn) / 1000
let ron_atp_kohm  = (v(voutp) - v(atp)) / i(vatp) / 1000
let ron_atn_kohm  = (v(voutn) - v(atn)) / i(vatn) / 1000
let ron_fb_kohm   = ron_topp_kohm
if ron_topn_kohm > ron_fb_kohm
  let ron_fb_kohm = ron_topn_kohm
end
if ron_topp_kohm < 0 or ron_topn_kohm < 0 or ron_atp_kohm < 0 or ron_atn_kohm < 0
  echo "ron_fb_kohm = failed"
else
  print ron_fb_kohm
end
print ron_topp_kohm ron_topn_kohm ron_atp_kohm ron_atn_kohm

* Gates off, VOUTP 0.4 V above TOPP as at the end of a full-scale hold
alter vtest dc = 0
let vheld = v(topp) + 0.4
alter voutp dc = $&vheld
op
let leak_topp_pa = abs(i(vtopp)) * 1e12
print leak_topp_pa

ac lin 1 1meg 1meg
let coff_top_ff = abs(imag(i(vtopp))) / (2 * pi * 1e6) * 1e15
print coff_top_ff
.endc

.end
