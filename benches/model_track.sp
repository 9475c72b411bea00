* model_track : small-signal tracking of the input network over level and Vgs
* ----------------------------------------------------------------------------
* model_track.sp : sampling network in track, for the model's parameters
* ----------------------------------------------------------------------------
*
* The input switches are held on with their gates a fixed Vgs above the pins,
* so the operating point exists, and each (level, Vgs) pair gets one AC point
* at 1 MHz with a differential input. measure/model_fit.py reads the sampled
* voltage (bottom plate less top plate) and the source current of each half
* from the "differential" lines, and the capacitances from the "capacitance"
* line.

* ---------------------------------------------------------------- supplies
vdda     vdda  0 {vdd}
vcm      vcm   0 {vdd/2}
* the top plates' reset level on its own source, to read their capacitance
vtop     vtop  0 dc {vdd/2} ac 0
vph1     ph1   0 {vdd}
vph1e    ph1e  0 {vdd}

* ---------------------------------------------------------------- input sources, 1 kohm each
vsrcp    srcp  0 dc {vdd/2} ac 0
vsrcn    srcn  0 dc {vdd/2} ac 0
rsrcp    srcp  vinp 1k
rsrcn    srcn  vinn 1k

* ---------------------------------------------------------------- gates held a fixed Vgs above the pins
vgsp     gp    vinp {0.9*vdd}
vgsn     gn    vinn {0.9*vdd}

* ---------------------------------------------------------------- input network in track
xbootp   vdda 0 ph1 0 vinp gp ccp cbp ts_boot
xbootn   vdda 0 ph1 0 vinn gn ccn cbn ts_boot
xcore    vinp vinn gp gn botp botn topp topn ccp ccn cbp cbn 0 ts_core
* hold side off: hold gates and their compensation at ground, outputs at VCM
xflip    vdda 0 botp botn vcm vcm topp topn 0 0 0 0 0 0 vtop ph1e 0 gp gn cmref 0 ts_flip

* ---------------------------------------------------------------- one Cs unit on its own
vcsunit  csunit 0 dc 0 ac 0
xcsunit  csunit 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.options reltol=1e-6 abstol=1e-15
.control
set num_threads=1
op
let halfvdd = v(vcm)

* ---------------------------------------------------------------- capacitances at the middle level
alter @vtop[acmag] = 1
alter @vcsunit[acmag] = 1
ac lin 1 1meg 1meg
let ctop = abs(imag(i(vtop))) / (2 * pi * 1e6)
let cunit = abs(imag(i(vcsunit))) / (2 * pi * 1e6)
echo capacitance $&ctop $&cunit
destroy
alter @vtop[acmag] = 0
alter @vcsunit[acmag] = 0

* ---------------------------------------------------------------- tracking over level and Vgs
foreach level -0.45 -0.40 -0.35 -0.30 -0.25 -0.20 -0.15 -0.10 -0.05 0 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45
  foreach share 0.82 0.86 0.90 0.94
    setplot op1
    let vp = halfvdd + $level
    let vn = halfvdd - $level
    let vgs = $share * 2 * halfvdd
    alter vsrcp dc = $&vp
    alter vsrcn dc = $&vn
    alter vgsp dc = $&vgs
    alter vgsn dc = $&vgs
    alter @vsrcp[acmag] = 1
    alter @vsrcn[acmag] = 1
    alter @vsrcn[acphase] = 180
    ac lin 1 1meg 1meg
    let sp = v(botp) - v(topp)
    let sn = -(v(botn) - v(topn))
    let hpr = real(sp)
    let hpi = imag(sp)
    let hnr = real(sn)
    let hni = imag(sn)
    let ipi = imag(i(vsrcp))
    let ini = imag(-i(vsrcn))
    echo differential $level $&op1.vgs $&hpr $&hpi $&hnr $&hni $&ipi $&ini
    destroy
  end
end
echo done
.endc
