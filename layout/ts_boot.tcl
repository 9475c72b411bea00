# ----------------------------------------------------------------------------
# ts_boot.tcl : layout of the bootstrap driver, batch Magic
# ----------------------------------------------------------------------------

# Every transistor stands in one row with its gate contact on top. Drains and
# sources drop on m1 to m2 tracks in the channel below the row, gates rise to
# m2 tracks in the channel above it, and m3 links join the two channels. The
# three MIM capacitors sit above the upper channel.

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/layout
cd $root/build/layout
file delete -force ts_boot.mag
load ts_boot
box values 0 0 0 0
units microns
drc off

# ---------------------------------------------------------------- helpers
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a via with its two metals, centred on (x, y). Magic draws a via as the
# area of its cuts with their enclosure, and places the cuts itself.
proc via {cut x y} {
    set stack {via1 {metal1 0.16 metal2 0.16 0.13} via2 {metal2 0.2 metal3 0.2 0.16}
               via3 {metal3 0.2 metal4 0.2 0.16}}
    lassign [dict get $stack $cut] lower low upper high half
    rect $lower [expr {$x - $low}] [expr {$y - $low}] [expr {$x + $low}] [expr {$y + $low}]
    rect $upper [expr {$x - $high}] [expr {$y - $high}] [expr {$x + $high}] [expr {$y + $high}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a vertical wire of the given width between two heights
proc riser {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# ---------------------------------------------------------------- channels
# Track heights of the nets below the row (drains, sources, taps) and above
# it (gates). Nets whose spans do not overlap share a track. Every
# femtofarad from G or t to a node that keeps still while the switch is on
# costs Vgs spread, so G and t run beside each other, p and CB, and t takes
# the upper track nearest the row. CC keeps off the track next to q, whose
# fall at the end of KICK would otherwise couple into the precharged Ccomp.
set below {VSS 0 VDD 1 ks 2 mid 2 q 2 kb 3 IN 3 p 4 CC 4 qcl 4 G 5 cks 6 CB 6 t 6
           ckb 7 x 8 k 9 y 10}
set above {VSS 0 VDD 0 t 0 q 0 KICK 1 G 1 qcl 1 CK 2 p 2 kb 3 IN 3 k 4 ckb 5}

proc low {net} { return [expr {-1.0 - 0.7 * [dict get $::below $net]}] }
proc high {net} { return [expr {3.6 + 0.7 * [dict get $::above $net]}] }

# every point where a net meets its track, gathered while drawing
set reach [dict create]
proc touch {side net x} {
    dict lappend ::reach "$side $net" $x
}

# drop from a drain, source or tap to its track
proc drop {net x top} {
    riser metal1 $x [low $net] $top
    via via1 $x [low $net]
    touch below $net $x
}

# rise from a gate contact to its track
proc lift {net x bottom} {
    riser metal1 $x $bottom [high $net]
    via via1 $x [high $net]
    touch above $net $x
}

# ---------------------------------------------------------------- devices
# One finger each, gate contact on top, placed by the lower left corner of
# Magic's bounding box. The left diffusion takes the netlist's drain.
proc nfet {name x w drain gate source} {
    box position [um $x] 0um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf 1 guard 0 topc 1 botc 0
    drop $drain [expr {$x + 0.145}] [expr {0.13 + $w / 2}]
    drop $source [expr {$x + 0.585}] [expr {0.13 + $w / 2}]
    lift $gate [expr {$x + 0.365}] [expr {0.29 + $w}]
}

proc pfet {name x w l drain gate source} {
    box position [um $x] 0um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf 1 guard 0 topc 1 botc 0
    drop $drain [expr {$x + 0.325}] [expr {0.31 + $w / 2}]
    drop $source [expr {$x + 0.615 + $l}] [expr {0.31 + $w / 2}]
    set centre [expr {$l > 0.2 ? $x + 0.47 + $l / 2 : $x + 0.545}]
    lift $gate $centre [expr {0.515 + $w}]
}

# substrate or well tap, 0.6 um square
proc tap {kind x net} {
    rect $kind [expr {$x + 0.1}] 0.2 [expr {$x + 0.7}] 0.8
    rect [dict get {psubdiff psc nsubdiff nsc} $kind] [expr {$x + 0.23}] 0.33 [expr {$x + 0.57}] 0.67
    rect locali [expr {$x + 0.15}] 0.25 [expr {$x + 0.65}] 0.75
    rect mcon [expr {$x + 0.23}] 0.33 [expr {$x + 0.57}] 0.67
    rect metal1 [expr {$x + 0.15}] 0.25 [expr {$x + 0.65}] 0.75
    drop $net [expr {$x + 0.4}] 0.5
}

# VDD well: pull-ups of the clock and kick inverters, of x and of kb
rect nwell -0.2 0 15.5 1.85
tap nsubdiff 0 VDD
pfet xmks  1.2  0.42 4    ks  VSS  VDD
pfet xmk1p 6.4  0.42 0.15 kb  KICK ks
pfet xmk2p 7.7  0.84 0.15 k   kb   VDD
pfet xmcks 9.0  0.42 1    cks VSS  VDD
pfet xmckp 11.2 0.84 0.15 ckb CK   cks
pfet xmdp  12.5 1    0.15 x   ckb  VDD
pfet xmkk  13.8 0.42 0.5  kb  k    VDD

# inverters, bottom plate, gate-node and discharge NMOS, the t-gated ones
# last so that t stays short
tap psubdiff 17.0 VSS
nfet xmk1n 18.2 0.42 kb  KICK VSS
nfet xmk2n 19.5 1    k   kb   VSS
nfet xmckn 20.8 0.42 ckb CK   VSS
nfet xmdn  22.1 1    x   ckb  VSS
nfet xmc1  23.4 1    CB  ckb  VSS
nfet xmb   24.7 2    IN  G    CB
nfet xmpn2 26.0 0.42 p   CK   CB
nfet xmpn1 27.3 0.42 p   G    CB
nfet xmpk2 28.6 0.42 y   G    IN
nfet xmdc  29.9 1    mid VDD  x
nfet xmdv  31.2 0.42 G   VDD  mid
nfet xmdt  32.5 0.42 G   t    mid

# well at t
rect nwell 34.0 0 41.8 2.85
tap nsubdiff 34.2 t
pfet xmpu   35.3 0.42 0.15 p   G t
pfet xmpass 36.6 2    0.15 G   p t
pfet xmc2   37.9 1    0.15 VDD G t
pfet xmcc   39.2 1    0.15 CC  p t
pfet xmpp   40.5 0.42 0.15 CC  G IN

# park and precharge NMOS
tap psubdiff 42.9 VSS
nfet xmpk1 44.2 0.84 q  t  y
nfet xmpk3 45.5 2    y  kb IN
nfet xmpre 46.8 0.42 CC q  IN
nfet xmcl3 48.1 0.42 q  q  VDD

# the two clamp diodes, each in the well of its own source
rect nwell 49.7 0 52.2 1.7
tap nsubdiff 49.8 q
pfet xmcl1 50.9 0.84 0.15 qcl qcl q
rect nwell 54.0 0 56.5 1.7
tap nsubdiff 54.1 qcl
pfet xmcl2 55.2 0.84 0.15 IN IN qcl

# ---------------------------------------------------------------- links
# m3 from the lower track of a net to its upper track
set links {k 15.2 kb 16.5 VSS 17.9 ckb 21.6 VDD 30.2 G 33.6 p 36.3 t 38.2 q 46.1 qcl 52.1 IN 56.3}
foreach {net x} $links {
    riser metal3 $x [low $net] [high $net] 0.4
    via via2 $x [low $net]
    via via2 $x [high $net]
    touch below $net $x
    touch above $net $x
}

# ---------------------------------------------------------------- capacitors
# Cboot sits above the well at t. Its bottom plate (m3) meets a riser from the
# CB track, and its top plate drops through m4 and via3 below the plate to a
# short riser from the upper t track.
set xboot 37.5
set yboot 15.5
box position [um [expr {$xboot - 6.43}]] [um [expr {$yboot - 5.7}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcboot w 11 l 11 nx 1 ny 1
riser metal3 31.5 [low CB] [expr {$yboot - 5.5}] 0.4
via via2 31.5 [low CB]
touch below CB 31.5
riser metal3 35.0 [high t] 8.3 0.4
via via2 35.0 [high t]
via via3 35.0 8.3
rect metal4 34.8 8.1 35.2 [expr {$yboot - 5.0}]
touch above t 35.0

# the kick capacitor beside the park devices, k from below, q from the left
# on the q link
set xkick 50.3
set ykick 11.0
box position [um [expr {$xkick - 2.78}]] [um [expr {$ykick - 2.05}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcq w 3.7 l 3.7 nx 1 ny 1
riser metal3 49.8 [low k] [expr {$ykick - 1.9}] 0.4
via via2 49.8 [low k]
touch below k 49.8
riser metal3 46.1 [high q] $ykick 0.4
via via3 46.1 $ykick
rect metal4 45.9 [expr {$ykick - 0.2}] 48.2 [expr {$ykick + 0.2}]

# kb's ramp capacitor at the left end, VSS on its bottom plate
set xramp 8.0
set yramp 11.0
box position [um [expr {$xramp - 2.93}]] [um [expr {$yramp - 2.2}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcramp w 4 l 4 nx 1 ny 1
riser metal3 9.5 [high VSS] [expr {$yramp - 2.0}] 0.4
via via2 9.5 [high VSS]
touch above VSS 9.5
riser metal3 3.6 [high kb] $yramp 0.4
via via2 3.6 [high kb]
via via3 3.6 $yramp
rect metal4 3.4 [expr {$yramp - 0.2}] 6.0 [expr {$yramp + 0.2}]
touch above kb 3.6

# ---------------------------------------------------------------- tracks
# Each track runs 0.3 um past the outermost point that meets it.
dict for {key points} $reach {
    lassign $key side net
    set y [expr {$side eq "below" ? [low $net] : [high $net]}]
    set x1 [expr {[tcl::mathfunc::min {*}$points] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$points] + 0.3}]
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    puts "track $side $net [format {%.2f %.2f %.2f} $y $x1 $x2]"
}

# ---------------------------------------------------------------- ports
foreach {name side x} {VDD below 0.4 VSS below 17.4 IN below 27.0 G below 32.0 CB below 24.0
                       CC below 40.0 CK above 12.5 KICK above 7.5} {
    set y [expr {$side eq "below" ? [low $name] : [high $name]}]
    pin $name metal2 $x [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
}

# ---------------------------------------------------------------- output
select top cell
drc on
drc check
drc catchup
puts "magic drc errors: [drc list count total]"
save ts_boot
gds write ts_boot.gds
quit -noprompt
