# ----------------------------------------------------------------------------
# ts_core.tcl : layout of the input core, batch Magic
# ----------------------------------------------------------------------------

# The N half is the P half turned by 180 degrees about the origin, the centre
# of the Cs array. A plain mirror would put every wire that crosses the axis
# on top of its own image, and the interleaved array needs such crossings.

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/layout
cd $root/build/layout
file delete -force ts_core.mag
load ts_core
box values 0 0 0 0
units microns
drc off

# ---------------------------------------------------------------- helpers
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a shape and its image in the N half
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]
}

# a via inset in its two metals
proc via {cut x1 y1 x2 y2} {
    set metals {via1 {metal1 metal2 0.06} via2 {metal2 metal3 0.1} via4 {metal4 metal5 0.2}}
    lassign [dict get $metals $cut] lower upper inset
    pair $lower $x1 $y1 $x2 $y2
    pair $upper $x1 $y1 $x2 $y2
    pair $cut [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

proc pinpair {pname nname layer x1 y1 x2 y2} {
    pin $pname $layer $x1 $y1 $x2 $y2
    pin $nname $layer [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]
}

# place a generated cell with its bounding box centred on (x, y)
proc place {name x y turn args} {
    box values 0 0 0 0
    magic::gencell {*}$args
    select cell $name
    if {$turn} { clockwise 180 }
    set bbox [box values]
    set w [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set h [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [um [expr {$x - $w / 2}]] [um [expr {$y - $h / 2}]]
    select clear
}

proc placepair {pname nname x y turn args} {
    place $pname $x $y $turn {*}[linsert $args 1 $pname]
    place $nname [expr {-$x}] [expr {-$y}] [expr {!$turn}] {*}[linsert $args 1 $nname]
}

# ---------------------------------------------------------------- floorplan
# Cs units in two rows of four, P N N P over N P P N, so that both sides
# share one centroid. Row 1 sits at y = +row, row 2 is turned at y = -row.
# A dummy closes each row end, and the routing channels lie above and below
# the rows, so every unit has the same neighbours.
set pitch  14.0
set row    8.7
set unit   {sky130::sky130_fd_pr__cap_mim_m3_1 w 11 l 11 nx 1 ny 1}
set switch {sky130::sky130_fd_pr__nfet_01v8 w 3 l 0.15 nf 2 guard 1 viagr 100}
set side   2.8
set comp   [list sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side nx 1 ny 1]
set xs     -47.5
set ys     0.6
set riser  -44.5
set edge   -53.0

proc column {index} { return [expr {($index - 2.5) * $::pitch}] }

# ---------------------------------------------------------------- devices
placepair xcsp1 xcsn1 [column 1] $row  0 {*}$unit
placepair xcsp4 xcsn4 [column 4] $row  0 {*}$unit
placepair xcsp2 xcsn2 [column 2] -$row 1 {*}$unit
placepair xcsp3 xcsn3 [column 3] -$row 1 {*}$unit
placepair xdum1 xdum3 [column 0] $row  0 {*}$unit
placepair xdum2 xdum4 [column 5] $row  0 {*}$unit
placepair xswp  xswn  $xs $ys  0 {*}$switch
placepair xccp  xccn  $xs 7.0  0 {*}$comp

# ---------------------------------------------------------------- bottom plates
# m3 tabs into the channel between the rows, m2 buses there. Row 1 tabs sit
# left of the column centre and row 2 tabs right of it, so they never meet.
pair metal2 [expr {$xs - 0.67}] 0.6 19.0 1.8
foreach xc [list [column 1] [column 4]] {
    pair metal3 [expr {$xc - 4}] 0.6 [expr {$xc - 2}] 3.2
    via via2 [expr {$xc - 4}] 0.6 [expr {$xc - 2}] 1.8
}
foreach xc [list [column 2] [column 3]] {
    pair metal3 [expr {$xc + 2}] -3.2 [expr {$xc + 4}] 1.8
    via via2 [expr {$xc + 2}] 0.6  [expr {$xc + 4}] 1.8
}

# ---------------------------------------------------------------- top plates
# m4 tabs out of each top plate, m5 buses above and below the array, and a
# m5 riser beside the array joins them
pair metal5 $riser 19.4 20.0 21.4
pair metal5 $riser -17.4 10.0 -15.4
pair metal5 $riser -17.4 [expr {$riser + 2}] 21.4
foreach xc [list [column 1] [column 4]] {
    pair metal4 [expr {$xc - 3}] 13.5 [expr {$xc - 1}] 21.4
    via via4 [expr {$xc - 3}] 19.4 [expr {$xc - 1}] 21.4
}
foreach xc [list [column 2] [column 3]] {
    pair metal4 [expr {$xc + 1}] -17.4 [expr {$xc + 3}] -13.5
    via via4 [expr {$xc + 1}] -17.4 [expr {$xc + 3}] -15.4
}

# ---------------------------------------------------------------- dummies
# plates shorted by m4, the two left dummies joined by m3 and taken to the
# guard ring of the P switch
foreach xc [list [column 0] [column 5]] {
    pair metal4 [expr {$xc + 4.4}] [expr {$row - 2}] [expr {$xc + 6.2}] [expr {$row + 2}]
}
set xd [expr {[column 0] - 6}]
pair metal3 $xd -3.2 [expr {$xd + 2}] 3.2
via via2 $xd -0.5 [expr {$xd + 2}] 0.3
pair metal2 [expr {$xs + 0.8}] -0.5 [expr {$xd + 2}] 0.3
via via1 [expr {$xs + 0.86}] -0.5 [expr {$xs + 1.24}] 0.2

# ---------------------------------------------------------------- switches
# sources to the bottom-plate bus, drain out to the input on m2
via via1 [expr {$xs - 0.67}] 0.87 [expr {$xs - 0.29}] 1.53
via via1 [expr {$xs + 0.29}] 0.87 [expr {$xs + 0.67}] 1.53
via via1 [expr {$xs - 0.19}] -0.48 [expr {$xs + 0.19}] 0.18
pair metal2 $edge -0.6 [expr {$xs + 0.19}] 0.3

# The two gate contacts sit at opposite ends at l = 0.15 with nf = 2, so a m1
# loop round the left side joins them.
set yt [expr {$ys + 1.66}]
set yb [expr {$ys - 1.66}]
pair metal1 [expr {$xs + 0.09}] $yt [expr {$xs + 0.39}] [expr {$ys + 2.95}]
pair metal1 [expr {$xs - 1.95}] [expr {$ys + 2.65}] [expr {$xs + 0.39}] [expr {$ys + 2.95}]
pair metal1 [expr {$xs - 1.95}] [expr {$ys - 2.95}] [expr {$xs - 1.65}] [expr {$ys + 2.95}]
pair metal1 [expr {$xs - 1.95}] [expr {$ys - 2.95}] [expr {$xs - 0.09}] [expr {$ys - 2.65}]
pair metal1 [expr {$xs - 0.39}] [expr {$ys - 2.95}] [expr {$xs - 0.09}] $yb

# ---------------------------------------------------------------- ports
pinpair VINP VINN metal2 $edge -0.6 [expr {$edge + 0.5}] 0.3
pinpair GP   GN   metal1 [expr {$xs - 1.95}] [expr {$ys - 1.0}] [expr {$xs - 1.65}] [expr {$ys + 1.0}]
pinpair BOTP BOTN metal2 -20.0 0.6 -19.0 1.8
pinpair TOPP TOPN metal5 $riser 0.0 [expr {$riser + 2}] 2.0
pinpair CCP  CCN  metal4 [expr {$xs - 1.6}] 6.2 [expr {$xs + 0.1}] 7.8
# the bottom plate's strip moves out by half of any growth of the plate
set strip [expr {$xs + 1.7 + ($side - 2.45) / 2}]
pinpair CBP  CBN  metal4 $strip 6.0 [expr {$strip + 0.4}] 8.0
pinpair VSS  VSS  metal1 [expr {$xs + 0.97}] [expr {$ys + 0.2}] [expr {$xs + 1.13}] [expr {$ys + 1.2}]

# ---------------------------------------------------------------- output
select top cell
drc on
drc check
drc catchup
puts "magic drc errors: [drc list count total]"
save ts_core
gds write ts_core.gds
quit -noprompt
