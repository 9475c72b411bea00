* model_ota : open-loop amplifier transfer, gain, slew and noise for the model
* ----------------------------------------------------------------------------
* model_ota.sp : amplifier and bias in hold, for the model's parameters
* ----------------------------------------------------------------------------
*
* The amplifier is opened: its inputs are driven at the hold common mode, and
* over 0.1 V either side of it for the transfer, and its outputs carry the
* load of the next stage and of the flipped sampling capacitors.
* measure/model_fit.py reads the "dc cm_to_dm" and "slew" lines and the
* transfer, gain and noise files.

* ---------------------------------------------------------------- supplies
vdda     vdda  0 {vdd}
vref     cmref 0 {vdd/2}
vphr     phr   0 0

* ---------------------------------------------------------------- inputs at the hold common mode
vincm    incm  0 dc {vdd/2}
vid      vid   vstep dc 0 ac 0
* 0.2 V differential step for the slew rate, zero in the DC and AC runs
vstep    vstep 0 pulse(0 0.2 20n 1n 1n 1 2)
einp     inp   incm vid 0 0.5
einn     inn   incm vid 0 -0.5
vcmac    inp_ac 0 dc 0 ac 0

* ---------------------------------------------------------------- amplifier and its bias
xota     vdda 0 inp inn outp outn outp outn cmref ibota phr ts_ota
xbias    vdda 0 vcm ibota ts_bias

* ---------------------------------------------------------------- loads
* next-stage sampling capacitor, 1 pF, and one Cs unit in four for the
* flipped capacitor's share seen from the output in hold
xloadp   outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn   outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xflipp   outp 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xflipn   outn 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.nodeset v(xbias.nbias)=0.5 v(xbias.pbias)={vdd-0.85}

.options reltol=1e-5 abstol=1e-14
.control
set num_threads=1

* ---------------------------------------------------------------- transfer over the input common mode
* one sweep a level, appended to one file under one header line
set commons = ( -0.10 -0.05 0 0.05 0.10 )
op
let halfvdd = v(incm)
set wr_singlescale
set wr_vecnames
foreach shift $commons
  setplot op1
  let level = halfvdd + $shift
  alter vincm dc = $&level
  dc vid -0.4m 0.4m 4u
  wrdata model_ota_dc.txt v(outp) v(outn) v(incm)
  set appendwrite
  unset wr_vecnames
  destroy
end
unset appendwrite
set wr_vecnames
setplot op1
alter vincm dc = $&halfvdd

* ---------------------------------------------------------------- common mode to differential
* CMREF 50 mV up moves the output common mode, and any differential output
* that follows is the halves' conversion
setplot op1
let refhigh = halfvdd + 0.05
alter vref dc = $&refhigh
op
let dm_ref = v(outp) - v(outn)
let cm_ref = (v(outp) + v(outn)) / 2
echo dc cm_to_dm $&dm_ref $&cm_ref $&op1.v(outp) $&op1.v(outn)
setplot op1
alter vref dc = $&halfvdd

* ---------------------------------------------------------------- open-loop gain and input capacitance
alter @vid[acmag] = 1
ac dec 20 1k 1g
let gain = (v(outp) - v(outn))
let cin = abs(imag(i(einp))) / (pi * frequency)
wrdata model_ota_ac.txt real(gain) imag(gain) cin
destroy

* ---------------------------------------------------------------- noise, referred to the differential input
noise v(outp,outn) vid dec 20 1k 1g
setplot previous
wrdata model_ota_noise.txt inoise_spectrum
destroy all
alter @vid[acmag] = 0

* ---------------------------------------------------------------- slew
tran 0.1n 200n
let vod = v(outp) - v(outn)
let rate = deriv(vod)
let rise = vecmax(rate)
echo slew $&rise
echo done
.endc
