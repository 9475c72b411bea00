* model_track : input network in track, its top plates and the VCM node
* ----------------------------------------------------------------------------
* model_track.sp : tracking and top-plate network, for the model's parameters
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and phases
vdda     vdda  0 {vdd}
vph1     ph1   0 {vdd}
vph1e    ph1e  0 {vdd}
* hold switches off, their outputs held at mid-supply
vout     vout  0 {vdd/2}

* ---------------------------------------------------------------- input sources, 1 kohm each
vsrcp    srcp  0 dc {vdd/2} ac 0
vsrcn    srcn  0 dc {vdd/2} ac 0
rsrcp    srcp  vinp 1k
rsrcn    srcn  vinn 1k

* ---------------------------------------------------------------- gates held a fixed Vgs above the pins
* so the operating point exists for every level
vgsp     gp    vinp {0.9*vdd}
vgsn     gn    vinn {0.9*vdd}

* ---------------------------------------------------------------- input network, reset, short and VCM
xbootp   vdda 0 ph1 0 vinp gp ccp cbp ts_boot
xbootn   vdda 0 ph1 0 vinn gn ccn cbn ts_boot
xcore    vinp vinn gp gn botp botn topp topn ccp ccn cbp cbn 0 ts_core
xflip    vdda 0 botp botn vout vout topp topn 0 0 vcm ph1e ph1 0 gp gn cmref 0 ts_flip
xbias    vdda 0 vcm ibota ts_bias
vibota   ibota 0 {vdd/2}

* ---------------------------------------------------------------- top-plate drives
* Open (1 Tohm) while the input network tracks, 1 mohm while the top plates
* are set to a level.
vforcep  forcep 0 dc {vdd/2} ac 0
vforcen  forcen 0 dc {vdd/2} ac 0
rforcep  forcep topp 1e12
rforcen  forcen topn 1e12
* 1 F joined to the VCM node (1 mohm) holds it for the top plates' AC drives
* and leaves its level to the divider
rhold    vcm   vcmhold 1e12
chold    vcmhold 0 1
* probe of the VCM node's own impedance, used with the reset open
ivcm     0 vcm dc 0 ac 0

* ---------------------------------------------------------------- one Cs unit on its own
vcsunit  csunit 0 dc 0 ac 0
xcsunit  csunit 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.nodeset v(xbias.nbias)=0.5 v(xbias.pbias)={vdd-0.85}

.options reltol=1e-6 abstol=1e-15
.control
set num_threads=1
set levels = ( -0.45 -0.40 -0.35 -0.30 -0.25 -0.20 -0.15 -0.10 -0.05 0 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 )
set shares = ( 0.82 0.86 0.90 0.94 )
set tops = ( -0.30 -0.25 -0.20 -0.15 -0.10 -0.05 0 0.05 0.10 0.15 0.20 0.25 0.30 )
op
let halfvdd = v(vdda) / 2

* ---------------------------------------------------------------- Cs unit
alter @vcsunit[acmag] = 1
ac lin 1 1meg 1meg
let cunit = abs(imag(i(vcsunit))) / (2 * pi * 1e6)
echo unit $&cunit
destroy
alter @vcsunit[acmag] = 0

* ---------------------------------------------------------------- tracking over level and Vgs
* bottom plates of a differential input, and the current of each source
let rows = 0
foreach level $levels
  foreach share $shares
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
    let hpr = real(v(botp))
    let hpi = imag(v(botp))
    let hnr = real(-v(botn))
    let hni = imag(-v(botn))
    let ipi = imag(i(vsrcp))
    let ini = imag(-i(vsrcn))
    echo differential $level $&op1.vgs $&hpr $&hpi $&hnr $&hni $&ipi $&ini
    destroy
    setplot op1
    let rows = rows + 1
  end
end
echo tracked $&rows
alter vsrcp dc = $&halfvdd
alter vsrcn dc = $&halfvdd
alter @vsrcp[acmag] = 0
alter @vsrcn[acmag] = 0

* ---------------------------------------------------------------- top plates set to a level
* At each level one plate, then the other, is driven at 1 MHz. The currents
* and the VCM node's answer give each reset's and the short's conductance
* and each plate's capacitance.
alter rforcep = 1e-3
alter rforcen = 1e-3
alter rhold = 1e-3
let rows = 0
foreach top $tops
  setplot op1
  let vt = halfvdd + $top
  alter vforcep dc = $&vt
  alter vforcen dc = $&vt
  op
  set vcmdc = "$&v(vcm)"
  destroy
  alter @vforcep[acmag] = 1
  ac lin 1 1meg 1meg
  let apr = real(-i(vforcep))
  let api = imag(-i(vforcep))
  let anr = real(-i(vforcen))
  let ani = imag(-i(vforcen))
  let avr = real(v(vcm))
  let avi = imag(v(vcm))
  set first = "$&apr $&api $&anr $&ani $&avr $&avi"
  destroy
  alter @vforcep[acmag] = 0
  alter @vforcen[acmag] = 1
  ac lin 1 1meg 1meg
  let bpr = real(-i(vforcep))
  let bpi = imag(-i(vforcep))
  let bnr = real(-i(vforcen))
  let bni = imag(-i(vforcen))
  let bvr = real(v(vcm))
  let bvi = imag(v(vcm))
  set second = "$&bpr $&bpi $&bnr $&bni $&bvr $&bvi"
  destroy
  alter @vforcen[acmag] = 0
  echo top $top $vcmdc $first $second
  setplot op1
  let rows = rows + 1
end
echo topped $&rows

* ---------------------------------------------------------------- VCM node with the reset open
alter rforcep = 1e12
alter rforcen = 1e12
alter rhold = 1e12
alter vph1e dc = 0
op
set open = "$&v(vcm)"
alter @ivcm[acmag] = 1
ac lin 1 1meg 1meg
let zr = real(v(vcm))
let zi = imag(v(vcm))
echo divider $open $&zr $&zi
echo done
.endc
