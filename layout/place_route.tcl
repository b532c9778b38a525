# Placement and channel routing on the kit's device generators.
namespace eval lay {
    variable pins {}
    variable spans {}
    variable rowtop 0
    variable links {}
    variable widths {}
    variable pack 0
    variable tracks {}
    variable boxes {}
}

proc lay::u {value} { return [expr {round($value * 200)}] }

# A size in um on the 5 nm grid.
proc lay::grid {value} { return [expr {round($value * 200) / 200.0}] }

# WIDE TRACKS
# A net given a width (um) here gets tracks that wide, which share no slot with another net,
# and its pins and links reach them through a column of vias across the whole track.
proc lay::wide {net width} {
    variable widths
    dict set widths $net [lay::u $width]
}

proc lay::half {net} {
    variable widths
    if {[dict exists $widths $net]} { return [expr {[dict get $widths $net] / 2}] }
    return 36
}

proc lay::paintbox {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# RECTANGLES OF A GENERATED CELL
proc lay::cellrects {def} {
    set rects {}
    set layer ""
    set handle [open $def.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d] && $layer ne "checkpaint"} {
            lappend rects [list $layer $a $b $c $d]
        }
    }
    close $handle
    return $rects
}

# Joins touching rectangles of the given layers into boxes.
proc lay::clusters {rects layers} {
    set boxes {}
    foreach r $rects {
        if {[lsearch $layers [lindex $r 0]] < 0} continue
        lappend boxes [lrange $r 1 4]
    }
    set merged 1
    while {$merged} {
        set merged 0
        set out {}
        while {[llength $boxes]} {
            set a [lindex $boxes 0]
            set boxes [lrange $boxes 1 end]
            set rest {}
            foreach b $boxes {
                lassign $a ax1 ay1 ax2 ay2
                lassign $b bx1 by1 bx2 by2
                if {$bx1 <= $ax2 && $ax1 <= $bx2 && $by1 <= $ay2 && $ay1 <= $by2} {
                    set a [list [expr {min($ax1,$bx1)}] [expr {min($ay1,$by1)}] [expr {max($ax2,$bx2)}] [expr {max($ay2,$by2)}]]
                    set merged 1
                } else {
                    lappend rest $b
                }
            }
            set boxes $rest
            lappend out $a
        }
        set boxes $out
    }
    return $boxes
}

# MOSFET
# One finger, gate contact on top and guard ring; nets is {drain gate source body}.
# The lower-left corner of the device lands at x y (internal units).
proc lay::mos {name kind w l x y nets} {
    variable pins
    set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 1
    dict set p botc 0
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name {*}$p
    set def [instance list celldef $name]
    select cell $name
    set bbox [box values]
    select clear
    pushbox
    load $def
    save $def
    popbox
    load [lay::topname]
    set rects [lay::cellrects $def]
    set xs {}
    set ys {}
    foreach r $rects { lappend xs [lindex $r 1] [lindex $r 3]; lappend ys [lindex $r 2] [lindex $r 4] }
    set dx [expr {[lindex $bbox 0] - [tcl::mathfunc::min {*}$xs]}]
    set dy [expr {[lindex $bbox 1] - [tcl::mathfunc::min {*}$ys]}]
    set metal [lay::clusters $rects {metal1 mcon}]
    # gate: the topmost cluster; source and drain: the other two, left to right
    set metal [lsort -integer -index 3 $metal]
    set gate [lindex $metal end]
    set stripes [lsort -integer -index 0 [lrange $metal 0 end-1]]
    if {[llength $stripes] != 2} { error "$name: [llength $stripes] source or drain stripes" }
    set ring [lindex [lsort -integer -index 0 [lay::clusters $rects {locali}]] 0]
    variable well {}
    set wells [lay::clusters $rects {nwell}]
    if {[llength $wells]} { set well [lay::shift [lindex $wells 0] $dx $dy] }
    lassign $nets drain gatenet source body
    lassign [lay::shift [lindex $stripes 0] $dx $dy] sx1 sy1 sx2 sy2
    lassign [lay::shift [lindex $stripes 1] $dx $dy] dx1 dy1 dx2 dy2
    lassign [lay::shift $gate $dx $dy] gx1 gy1 gx2 gy2
    lassign $bbox bx1 by1 bx2 by2
    # source and drain leave downwards below the ring
    set pad [expr {$by1 - 40}]
    foreach {net x1 y1 x2} [list $source $sx1 $sy1 $sx2 $drain $dx1 $dy1 $dx2] {
        set cx [expr {($x1 + $x2) / 2}]
        lay::paintbox metal1 $x1 [expr {$pad - 26}] $x2 $y1
        lay::via1 $cx [expr {$pad - 26}]
        lappend pins [list $net $cx [expr {$pad - 26}] low m2]
    }
    # gate leaves upwards above the ring
    set cx [expr {($gx1 + $gx2) / 2}]
    set gpad [expr {$by2 + 40}]
    lay::paintbox metal1 $gx1 $gy1 $gx2 [expr {$gpad + 26}]
    lay::via1 $cx [expr {$gpad + 26}]
    lappend pins [list $gatenet $cx [expr {$gpad + 26}] high m2]
    # body: a contact on the left edge of the ring
    lassign [lay::shift $ring $dx $dy] rx1 ry1 rx2 ry2
    set cy [expr {($ry1 + $ry2) / 2}]
    lay::paintbox metal1 [expr {$rx1 - 6}] [expr {$cy - 30}] [expr {$rx1 + 40}] [expr {$cy + 30}]
    lay::paintbox metal1 [expr {$rx1 - 6}] [expr {$pad - 26}] [expr {$rx1 + 40}] [expr {$cy + 30}]
    lay::paintbox viali $rx1 [expr {$cy - 17}] [expr {$rx1 + 34}] [expr {$cy + 17}]
    lay::via1 [expr {$rx1 + 17}] [expr {$pad - 26}]
    lappend pins [list $body [expr {$rx1 + 17}] [expr {$pad - 26}] low m2]
    return $bbox
}

# VIAS WITH THEIR METAL
proc lay::via1 {cx cy} {
    lay::paintbox metal1 [expr {$cx - 26}] [expr {$cy - 38}] [expr {$cx + 26}] [expr {$cy + 38}]
    lay::paintbox metal2 [expr {$cx - 26}] [expr {$cy - 38}] [expr {$cx + 26}] [expr {$cy + 38}]
    lay::paintbox m2c [expr {$cx - 26}] [expr {$cy - 26}] [expr {$cx + 26}] [expr {$cy + 26}]
}

proc lay::via2 {cx cy} {
    lay::paintbox metal2 [expr {$cx - 28}] [expr {$cy - 40}] [expr {$cx + 28}] [expr {$cy + 40}]
    lay::paintbox metal3 [expr {$cx - 36}] [expr {$cy - 36}] [expr {$cx + 36}] [expr {$cy + 36}]
    lay::paintbox m3c [expr {$cx - 28}] [expr {$cy - 28}] [expr {$cx + 28}] [expr {$cy + 28}]
}

proc lay::via3 {cx cy} {
    lay::paintbox metal3 [expr {$cx - 45}] [expr {$cy - 45}] [expr {$cx + 45}] [expr {$cy + 45}]
    lay::paintbox metal4 [expr {$cx - 45}] [expr {$cy - 45}] [expr {$cx + 45}] [expr {$cy + 45}]
    lay::paintbox via3 [expr {$cx - 32}] [expr {$cy - 32}] [expr {$cx + 32}] [expr {$cy + 32}]
}

# A column of vias from a metal2 or metal4 pin across a wide metal3 track at y with its half
# width; Magic cuts the contact area into as many vias as fit.
proc lay::viacolumn {layer cx cy half} {
    if {$layer eq "m4"} {
        lay::paintbox metal4 [expr {$cx - 45}] [expr {$cy - $half}] [expr {$cx + 45}] [expr {$cy + $half}]
        lay::paintbox via3 [expr {$cx - 32}] [expr {$cy - $half + 13}] [expr {$cx + 32}] [expr {$cy + $half - 13}]
    } else {
        lay::paintbox metal2 [expr {$cx - 28}] [expr {$cy - $half - 4}] [expr {$cx + 28}] [expr {$cy + $half + 4}]
        lay::paintbox m3c [expr {$cx - 28}] [expr {$cy - $half + 8}] [expr {$cx + 28}] [expr {$cy + $half - 8}]
    }
}

# MIM CAPACITOR
# Both plates leave upwards on metal4 into the low channel; nets is {top bottom}.
proc lay::mim {name w l x y nets} {
    variable pins
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    set def [instance list celldef $name]
    select cell $name
    set bbox [box values]
    select clear
    pushbox
    load $def
    save $def
    popbox
    load [lay::topname]
    set rects [lay::cellrects $def]
    set xs {}
    set ys {}
    foreach r $rects { lappend xs [lindex $r 1] [lindex $r 3]; lappend ys [lindex $r 2] [lindex $r 4] }
    set dx [expr {[lindex $bbox 0] - [tcl::mathfunc::min {*}$xs]}]
    set dy [expr {[lindex $bbox 1] - [tcl::mathfunc::min {*}$ys]}]
    set plates [lsort -integer -index 0 [lay::clusters $rects {metal4 mimcapcontact via3}]]
    if {[llength $plates] != 2} { error "$name: [llength $plates] plates on metal4" }
    foreach plate $plates net $nets {
        lassign [lay::shift $plate $dx $dy] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2}]
        lappend pins [list $net $cx [expr {$y2 - 45}] low m4]
    }
    return $bbox
}

proc lay::shift {b dx dy} {
    lassign $b x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc lay::topname {} { return [lindex [cellname list top] 0] }

# CHANNELS
# Every net gets a metal3 segment in each channel where it has pins, and pins reach it on
# metal2 (metal4 from capacitors). A net with pins in both channels is linked by a metal4
# column near its pins. Segments share a track where they do not overlap, taken in the order
# of the nets in first, then by name, so that a shield net can be put between two others.
proc lay::route {lowtop hightop first {last {VDD VDDA VSS}}} {
    variable pins
    variable labels {}
    variable pack
    variable tracks {}
    variable settled
    array unset settled
    set pitch 160
    set used {}
    foreach pin $pins {
        lassign $pin net x y s layer
        lappend at($s,$net) $x
        if {$layer in {m4 m4cap}} { lappend used $x }
        lappend every($net) $x
    }
    # links between the channels
    set links {}
    foreach net [array names every] {
        if {![info exists at(low,$net)] || ![info exists at(high,$net)]} continue
        set centre [expr {round([tcl::mathfunc::max {*}$every($net)] / 2.0 + [tcl::mathfunc::min {*}$every($net)] / 2.0)}]
        if {$pack} {
            # packed: where the two channels' spans overlap, or in the gap between them
            set inner [expr {max([tcl::mathfunc::min {*}$at(low,$net)], [tcl::mathfunc::min {*}$at(high,$net)])}]
            set outer [expr {min([tcl::mathfunc::max {*}$at(low,$net)], [tcl::mathfunc::max {*}$at(high,$net)])}]
            set centre [expr {round(($inner + $outer) / 2.0)}]
        }
        for {set step 0} {1} {incr step 20} {
            set found 0
            foreach x [list [expr {$centre + $step}] [expr {$centre - $step}]] {
                set clear 1
                foreach u $used { if {abs($x - $u) < 200} { set clear 0; break } }
                if {$clear} { set found 1; break }
            }
            if {$found} break
        }
        lappend used $x
        dict set links $net $x
        lappend at(low,$net) $x
        lappend at(high,$net) $x
    }
    # tracks, left edge first
    foreach side {low high} {
        set nets {}
        foreach name [array names at "$side,*"] { lappend nets [string range $name [string length "$side,"] end] }
        set ordered {}
        foreach net $first { if {[lsearch $nets $net] >= 0} { lappend ordered $net } }
        foreach net [lsort $nets] { if {[lsearch $ordered $net] < 0 && [lsearch $last $net] < 0} { lappend ordered $net } }
        foreach net $last { if {[lsearch $nets $net] >= 0 && [lsearch $ordered $net] < 0} { lappend ordered $net } }
        set ends {}
        set slots {}
        foreach net $ordered {
            set x1 [expr {[tcl::mathfunc::min {*}$at($side,$net)] - 45}]
            set x2 [expr {[tcl::mathfunc::max {*}$at($side,$net)] + 45}]
            set half [lay::half $net]
            if {$pack} {
                set offset [lay::settle $side $x1 $x2 $half $hightop]
                set k [expr {round(($offset - 60) / double($pitch))}]
            } else {
                set k 0
                if {$half > 36} {
                    set k [llength $ends]
                } else {
                    while {$k < [llength $ends] && [lindex $ends $k] + 80 > $x1} { incr k }
                }
                if {$k == [llength $ends]} {
                    lappend ends $x2
                    # a new track lies a pitch beyond the last, wider by the excess of both
                    if {$k == 0} {
                        set offset [expr {$half + 24}]
                    } else {
                        lassign [lindex $slots end] lastoffset lasthalf
                        set offset [expr {$lastoffset + $lasthalf + $pitch - 72 + $half}]
                    }
                    lappend slots [list $offset $half]
                } else {
                    lset ends $k $x2
                }
                set offset [lindex $slots $k 0]
            }
            if {$side eq "low"} {
                set ty [expr {$lowtop - $offset}]
            } else {
                set ty [expr {$hightop + $offset}]
            }
            set row($side,$net) $ty
            lappend tracks [list $side $net $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]]
            puts "TRACK $side $net $k [expr {$x1/200.0}] [expr {$x2/200.0}]"
            lay::paintbox metal3 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
            if {![dict exists $labels $net]} { dict set labels $net [list [lindex $at($side,$net) 0] $ty] }
        }
        set depth($side) [llength $ends]
    }
    foreach pin $pins {
        lassign $pin net x y s layer
        set ty $row($s,$net)
        set half [lay::half $net]
        if {$layer eq "m4cap"} {
            if {$half > 36} { lay::viacolumn m4 $x $ty $half } else { lay::via3 $x $ty }
        } elseif {$half > 36} {
            set far [expr {$s eq "low" ? $ty - $half : $ty + $half}]
            if {$layer eq "m4"} {
                lay::paintbox metal4 [expr {$x - 45}] [expr {min($y, $far)}] [expr {$x + 45}] [expr {max($y, $far)}]
            } else {
                lay::paintbox metal2 [expr {$x - 26}] [expr {min($y, $far)}] [expr {$x + 26}] [expr {max($y, $far)}]
            }
            lay::viacolumn $layer $x $ty $half
        } elseif {$layer eq "m4"} {
            lay::paintbox metal4 [expr {$x - 45}] [expr {min($y, $ty)}] [expr {$x + 45}] [expr {max($y, $ty)}]
            lay::via3 $x $ty
        } else {
            lay::paintbox metal2 [expr {$x - 26}] [expr {min($y, $ty)}] [expr {$x + 26}] [expr {max($y, $ty)}]
            lay::via2 $x $ty
        }
    }
    dict for {net x} $links {
        set lo $row(low,$net)
        set hi $row(high,$net)
        set half [lay::half $net]
        if {$half > 36} {
            lay::viacolumn m4 $x $lo $half
            lay::viacolumn m4 $x $hi $half
            lay::paintbox metal4 [expr {$x - 45}] [expr {$lo - $half}] [expr {$x + 45}] [expr {$hi + $half}]
        } else {
            lay::via3 $x $lo
            lay::via3 $x $hi
            lay::paintbox metal4 [expr {$x - 45}] [expr {$lo - 45}] [expr {$x + 45}] [expr {$hi + 45}]
        }
    }
    return [list $depth(low) $depth(high)]
}

# PACKED CHANNELS
# With pack set, each track settles as close to the row as the tracks already laid allow
# along its own length, instead of taking a whole slot; returns its centre's distance from
# the channel's edge.
proc lay::settle {side x1 x2 half {hightop 0}} {
    variable settled
    variable boxes
    if {![info exists settled($side)]} { set settled($side) {} }
    set offset [expr {24 + $half}]
    # above the row a track starts over the tallest device under it alone
    if {$side eq "high"} {
        set local {}
        foreach b $boxes {
            lassign $b bx1 by1 bx2 by2
            if {$bx2 < $x1 - 100 || $bx1 > $x2 + 100} continue
            lappend local $by2
        }
        if {[llength $local]} { incr offset [expr {[tcl::mathfunc::max {*}$local] + 110 - $hightop}] }
    }
    set moved 1
    while {$moved} {
        set moved 0
        foreach laid $settled($side) {
            lassign $laid lx1 lx2 loffset lhalf
            if {$lx1 - 80 >= $x2 || $x1 >= $lx2 + 80} continue
            if {abs($offset - $loffset) < $half + $lhalf + 88} {
                set offset [expr {$loffset + $lhalf + 88 + $half}]
                set moved 1
            }
        }
    }
    lappend settled($side) [list $x1 $x2 $offset $half]
    return $offset
}

# Packed channels for the row, then the capacitors just below the deepest track over each,
# their plates reaching their tracks on metal4, then the port labels.
proc lay::finishpacked {bbox ports {first {}}} {
    variable pins
    variable caps
    variable pack
    variable tracks
    set pack 1
    lassign $bbox left bottom right top
    set lowtop [expr {$bottom - 110}]
    set x $left
    set placed {}
    foreach entry $caps {
        lassign $entry name kind w l nets place
        set x [expr {max($x, $place)}]
        set count [llength $pins]
        set b [lay::mim $name $w $l $x [expr {$lowtop - 40000}] $nets]
        set plates [lrange $pins $count end]
        set pins [lrange $pins 0 [expr {$count - 1}]]
        foreach plate $plates {
            lassign $plate net px py
            lappend pins [list $net $px $lowtop low m4cap]
        }
        lappend placed [list $name $b $plates]
        set x [expr {[lindex $b 2] + 400}]
    }
    lay::route $lowtop [expr {$top + 110}] $first
    foreach cap $placed {
        lassign $cap name b plates
        lassign $b cx1 cy1 cx2 cy2
        set floor $lowtop
        foreach track $tracks {
            lassign $track side net tx1 ty1 tx2 ty2
            if {$side ne "low" || $tx2 < $cx1 - 200 || $tx1 > $cx2 + 200} continue
            set floor [expr {min($floor, $ty1)}]
        }
        set dy [expr {$floor - 300 - $cy2}]
        select cell $name
        move by 0 $dy
        select clear
        foreach plate $plates {
            lassign $plate net px py
            foreach track $tracks {
                lassign $track side tnet tx1 ty1 tx2 ty2
                if {$side ne "low" || $tnet ne $net || $px < $tx1 || $px > $tx2} continue
                lay::paintbox metal4 [expr {$px - 45}] [expr {$py + $dy}] [expr {$px + 45}] [expr {($ty1 + $ty2) / 2}]
            }
        }
    }
    lay::ports $ports
}

# A port label on each named net's metal3 track.
proc lay::ports {names} {
    variable labels
    foreach net $names {
        if {![dict exists $labels $net]} { error "port $net has no track" }
        lassign [dict get $labels $net] x y
        box [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
        label $net c metal3
        port make
    }
}

# ROW
# Places devices left to right from x0; each entry is {name kind w l nets} for a MOSFET
# (kind nfet or pfet, nets {drain gate source body}) or {name mim w l nets} for a capacitor,
# which goes below the low channel where it stands in the list. Returns {left bottom right
# top} of the MOSFETs.
proc lay::row {entries x0 y0 {gap 100} {mixed 300}} {
    variable caps {}
    variable well
    variable boxes
    set x $x0
    set previous {}
    set left $x0
    set bottom $y0
    set top $y0
    foreach entry $entries {
        lassign $entry name kind w l nets
        if {$kind eq "mim"} {
            lappend caps [concat $entry [list $x]]
            continue
        }
        # PMOS side by side on one body net share their well; on two nets they keep apart
        set body [lindex $nets 3]
        if {$kind eq "pfet" && [llength $previous] && [lindex $previous 0] eq "pfet" && [lindex $previous 1] ne $body} {
            set x [expr {$x + 400}]
        }
        if {[llength $previous] && [lindex $previous 0] ne $kind} { set x [expr {$x + $mixed - $gap}] }
        set b [lay::mos $name $kind $w $l $x $y0 $nets]
        lappend boxes $b
        if {$kind eq "pfet" && [llength $previous] && [lindex $previous 0] eq "pfet" && [lindex $previous 1] eq $body} {
            lassign [lindex $previous 2] px1 py1 px2 py2
            lassign $well wx1 wy1 wx2 wy2
            lay::paintbox nwell $px2 [expr {max($py1, $wy1)}] $wx1 [expr {min($py2, $wy2)}]
        }
        set previous [list $kind $body $well $b]
        set x [expr {[lindex $b 2] + $gap}]
        set bottom [expr {min($bottom, [lindex $b 1])}]
        set top [expr {max($top, [lindex $b 3])}]
    }
    return [list $left $bottom [expr {$x - $gap}] $top]
}

# Channels for the row, capacitors below the low channel, then the port labels. The
# capacitors sit below as many tracks as the low channel could need.
proc lay::finish {bbox ports {first {}}} {
    variable pins
    variable caps
    lassign $bbox left bottom right top
    set lownets {}
    foreach pin $pins {
        if {[lindex $pin 3] eq "low" && [lsearch $lownets [lindex $pin 0]] < 0} { lappend lownets [lindex $pin 0] }
    }
    foreach entry $caps { foreach net [lindex $entry 4] { if {[lsearch $lownets $net] < 0} { lappend lownets $net } } }
    set extra 0
    foreach net $lownets { incr extra [expr {2 * [lay::half $net] - 72}] }
    set capy [expr {$bottom - 110 - 160 * [llength $lownets] - $extra - 400}]
    set x $left
    foreach entry $caps {
        lassign $entry name kind w l nets place
        set x [expr {max($x, $place)}]
        set b [lay::mim $name $w $l $x [expr {$capy - [lay::u $l] - 200}] $nets]
        set x [expr {[lindex $b 2] + 400}]
    }
    lay::route [expr {$bottom - 110}] [expr {$top + 110}] $first
    lay::ports $ports
}

# WIDE STRAPS
# Nets that carry the load current leave the channels: their low pins go down on metal2 past
# the low channel onto a metal3 strap of their own below it, each pin through a double via1 at
# its pad and a via2 column on the strap. straps is {{net width_um} ...}, nearest strap first;
# every pin of a strapped net must be low. For rows without capacitors.
proc lay::strapped {bbox ports first straps} {
    variable pins
    variable labels
    lassign $bbox left bottom right top
    set names {}
    foreach strap $straps { lappend names [lindex $strap 0] }
    set kept {}
    set taken {}
    foreach pin $pins {
        lassign $pin net x y s layer
        if {[lsearch $names $net] < 0} { lappend kept $pin; continue }
        if {$s ne "low" || $layer ne "m2"} { error "strapped net $net has a pin that is not low on metal2" }
        lappend taken $pin
    }
    set pins $kept
    set lowtop [expr {$bottom - 110}]
    lassign [lay::route $lowtop [expr {$top + 110}] $first] lowdepth highdepth
    set pins [concat $kept $taken]
    variable barlabels
    if {[info exists barlabels]} {
        dict for {net place} $barlabels { if {![dict exists $labels $net]} { dict set labels $net $place } }
    }

    # straps below the deepest track
    set y [expr {$lowtop - 60 - max($lowdepth - 1, 0) * 160 - 36 - 100}]
    foreach strap $straps {
        lassign $strap net width
        set xs {}
        foreach pin $taken { if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] } }
        if {![llength $xs]} { error "strapped net $net has no pins" }
        set height [lay::u $width]
        set y1 [expr {$y - $height}]
        lay::paintbox metal3 [expr {[tcl::mathfunc::min {*}$xs] - 60}] $y1 [expr {[tcl::mathfunc::max {*}$xs] + 60}] $y
        foreach pin $taken {
            lassign $pin pnet x py
            if {$pnet ne $net} continue
            lay::paintbox metal1 [expr {$x - 26}] [expr {$py - 114}] [expr {$x + 26}] [expr {$py + 38}]
            lay::paintbox metal2 [expr {$x - 26}] [expr {$py - 114}] [expr {$x + 26}] [expr {$py + 38}]
            lay::paintbox m2c [expr {$x - 26}] [expr {$py - 102}] [expr {$x + 26}] [expr {$py + 26}]
            lay::paintbox metal2 [expr {$x - 28}] [expr {$y1 + 8}] [expr {$x + 28}] $py
            lay::paintbox m3c [expr {$x - 28}] [expr {$y1 + 20}] [expr {$x + 28}] [expr {$y - 20}]
        }
        dict set labels $net [list [expr {[tcl::mathfunc::min {*}$xs]}] [expr {($y + $y1) / 2}]]
        puts "STRAP $net [expr {[tcl::mathfunc::min {*}$xs] / 200.0}] [expr {[tcl::mathfunc::max {*}$xs] / 200.0}] $width"
        set y [expr {$y1 - 80}]
    }
    lay::ports $ports
}

# LOCAL GATE BARS
# The gate pins of each named net are joined on a metal3 bar just above the tallest of them
# instead of in the high channel, so that a fast input or a stage between short devices keeps
# short risers. A net with low pins as well reaches its bar on a metal4 column from its low
# track. Call before lay::strapped, which labels a net that is on a bar alone.
proc lay::bars {bbox nets} {
    variable pins
    variable barlabels {}
    lassign $bbox left bottom right top
    set columns {}
    set placed {}
    foreach pin $pins { if {[lindex $pin 4] eq "m4"} { lappend columns [lindex $pin 1] } }
    foreach net $nets {
        set kept {}
        set high {}
        set every {}
        foreach pin $pins {
            lassign $pin pnet x y s layer
            if {$pnet eq $net} { lappend every $x }
            if {$pnet eq $net && $s eq "high"} { lappend high $pin } else { lappend kept $pin }
        }
        if {![llength $high]} { error "bar net $net has no gate pins" }
        set xs {}
        set ys {}
        foreach pin $high { lappend xs [lindex $pin 1]; lappend ys [lindex $pin 2] }
        set ty [expr {[tcl::mathfunc::max {*}$ys] + 120}]
        if {$ty + 45 + 60 > $top + 110 + 60 - 36} { error "bar net $net stands too high for a bar" }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 45}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 45}]
        foreach pin $high {
            lassign $pin pnet x y
            lay::paintbox metal2 [expr {$x - 26}] $y [expr {$x + 26}] $ty
            lay::via2 $x $ty
        }
        if {[llength $every] > [llength $high]} {
            set centre [expr {round(([tcl::mathfunc::max {*}$every] + [tcl::mathfunc::min {*}$every]) / 2.0)}]
            for {set step 0} {1} {incr step 20} {
                set found 0
                foreach x [list [expr {$centre + $step}] [expr {$centre - $step}]] {
                    set clear 1
                    foreach u $columns { if {abs($x - $u) < 200} { set clear 0; break } }
                    if {$clear} { set found 1; break }
                }
                if {$found} break
            }
            lappend columns $x
            lay::via3 $x $ty
            lappend kept [list $net $x $ty low m4]
            set x1 [expr {min($x1, $x - 45)}]
            set x2 [expr {max($x2, $x + 45)}]
        }
        foreach other $placed {
            lassign $other ox1 ox2 oy
            if {$x1 < $ox2 + 60 && $ox1 < $x2 + 60 && abs($ty - $oy) < 150} { error "bar net $net comes too close to another bar" }
        }
        lappend placed [list $x1 $x2 $ty]
        lay::paintbox metal3 $x1 [expr {$ty - 36}] $x2 [expr {$ty + 36}]
        dict set barlabels $net [list [lindex $xs 0] $ty]
        puts "BAR $net [expr {$x1 / 200.0}] [expr {$x2 / 200.0}] [expr {$ty / 200.0}]"
        set pins $kept
    }
}
