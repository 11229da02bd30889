# Row placer and channel router for the amplifier's cells, on the kit's device generators

# Table entries, as the cell scripts write them; a MOS w is the width of one finger
proc pch {w l nf} { list pmos [list w $w l $l nf $nf] }
proc nch {w l nf} { list nmos [list w $w l $l nf $nf] }
proc dev {name kind d g s} { list $name {*}$kind [list D $d G $g S $s] }
proc res {name w l top bottom} { list $name rppd [list w $w l $l] [list R1 $top R2 $bottom] }
proc cap {name size top bottom} { list $name cmim [list w $size l $size] [list T $top B $bottom] }

# Transmission gate halves
proc swp {name a b en enb wn wp} { dev ${name}_P [pch $wp 0.13 1] $a $enb $b }
proc swn {name a b en enb wn wp} { dev ${name}_N [nch $wn 0.13 1] $a $en $b }

namespace eval rows {
    variable unit 0.005
    variable stub 0.2
    variable track 0.24
    variable pitch 0.7
    variable spine_pitch 1.4
    variable quiet {}
    variable gap 0.6
    variable ring 0.5
    variable margin 0.8
    variable scratch /tmp
}

proc rows::g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rows::rect {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

# Small via centred on (x, y); in a stack, pads give Metal3 and Metal4 their minimum area
proc rows::via {layer x y {pads 0}} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $layer]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $layer]
    foreach metal [list $lower $upper] {
        if {$pads && $metal in {metal3 metal4}} {
            rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A generated device as a subcell, lower left corner of its drawing at (x, y)
proc rows::generate {type params name x y} {
    set params [dict merge [sg13g2::${type}_defaults] $params]
    set cell ${type}_[magic::get_gencell_hash $params]
    if {[cellname list exists $cell] eq "0"} {
        variable top
        cellname create $cell
        pushstack $cell
        sg13g2::${type}_draw $params
        property library sg13g2
        property gencell $type
        property parameters $params
        popstack
        # Without a window, the box belongs to no cell again until the top is loaded
        load $top
    }
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell
    variable count
    identify ${name}_[incr count]
    return $cell
}

# Shapes and labels of a generated cell, read back from its saved file (database units)
proc rows::shapes {cell} {
    variable scratch
    variable cache
    if {[info exists cache($cell)]} { return $cache($cell) }
    variable top
    load $cell
    cellname filepath $cell $scratch
    save
    load $top
    set layer ""
    set rects {}
    set labels {}
    set file [open $scratch/$cell.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$layer ne "checkpaint"} { lappend rects [list $layer $x0 $y0 $x1 $y1] }
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> on x y text]} {
            lappend labels [list $text $x $y]
        }
    }
    close $file
    set cache($cell) [list $rects $labels]
    return $cache($cell)
}

# Lowest or highest reach of the layers in a class along the vertical line through (x, y)
proc rows::reach {rects layers x y direction} {
    set best $y
    foreach r $rects {
        lassign $r layer x0 y0 x1 y1
        if {$layer ni $layers || $x < $x0 || $x > $x1} { continue }
        if {$direction eq "up" && $y1 > $best && $y0 <= $best + 200} { set best $y1 }
        if {$direction eq "down" && $y0 < $best && $y1 >= $best - 200} { set best $y0 }
    }
    return $best
}

# Device table entries
#   name type {params} {terminal net ...}
# MOS terminals D G S, resistors R1 (top) R2 (bottom), capacitors T (top plate) B (Metal5 plate).
proc rows::place {entry x y} {
    variable unit
    variable pins
    lassign $entry name type params nets
    switch $type {
        nmos - pmos {
            set params [dict merge {topc 1 botc 0 conn_gates 1 viagate 0 guard 0} $params]
            # One finger needs no gate bar, which would crowd the contacts of a narrow one
            if {[dict get $params nf] == 1} { dict set params conn_gates 0 }
            # Under 0.58u the kit's column vias crowd the gate contact: we place our own below
            set narrow [expr {[dict get $params w] < 0.58}]
            if {$narrow} { dict set params viasrc 0; dict set params viadrn 0 }
            set cell [generate sg13_lv_$type $params $name $x $y]
        }
        rppd {
            # Room for the EXTBlock added later, 0.31 apart from the next one (EXTB.b)
            set x [expr {$x + 0.6}]
            set cell [generate rppd [dict merge {bar 0 guard 0} $params] $name $x $y]
        }
        cmim {
            # Room for the Metal5 plate's tab below
            set y [expr {$y + 1.2}]
            set cell [generate cap_cmim $params $name $x $y]
        }
    }
    variable count
    set name ${name}_$count
    lassign [shapes $cell] rects labels
    set x0 1e9
    set y0 1e9
    set x1 -1e9
    set y1 -1e9
    foreach r $rects {
        set x0 [expr {min($x0, [lindex $r 1])}]
        set y0 [expr {min($y0, [lindex $r 2])}]
        set x1 [expr {max($x1, [lindex $r 3])}]
        set y1 [expr {max($y1, [lindex $r 4])}]
    }
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    set dx [expr {$bx0 - $x0 * $unit}]
    set dy [expr {$by0 - $y0 * $unit}]
    set m2 {metal2 via1}
    switch $type {
        nmos - pmos {
            # Source and drain columns alternate from the drain at the left
            set columns {}
            foreach r $rects {
                lassign $r layer c0 d0 c1 d1
                if {$layer in {ndiffc pdiffc}} { dict set columns [expr {($c0 + $c1) / 2}] [expr {($d0 + $d1) / 2}] }
            }
            set role D
            foreach lx [lsort -integer [dict keys $columns]] {
                set px [expr {$dx + $lx * $unit}]
                if {$narrow} {
                    set bottom [reach $rects {metal1 ndiffc pdiffc} $lx [dict get $columns $lx] down]
                    set py [expr {$dy + $bottom * $unit}]
                    rect metal1 [expr {$px - 0.12}] [expr {$py - 0.4}] [expr {$px + 0.12}] [expr {$py + 0.1}]
                    rect via1 [expr {$px - 0.1}] [expr {$py - 0.35}] [expr {$px + 0.1}] [expr {$py - 0.15}]
                    set py [expr {$py - 0.1}]
                } else {
                    set bottom [reach $rects $m2 $lx [dict get $columns $lx] down]
                    set py [expr {$dy + $bottom * $unit}]
                    # Metal1 below the column for its minimum area
                    rect metal1 [expr {$px - 0.1}] [expr {$py - 0.3}] [expr {$px + 0.1}] [expr {$py + 0.3}]
                }
                lappend pins [list [dict get $nets $role] down $px $py]
                set role [expr {$role eq "D" ? "S" : "D"}]
            }
            set gate ""
            foreach l $labels {
                lassign $l text lx ly
                if {[regexp {^G\d*$} $text] && $gate eq ""} { set gate [list $lx $ly] }
            }
            # Gate: a Metal1 tab above the first finger's contact bar, with its via to Metal2
            lassign $gate lx ly
            set top [reach $rects {metal1 polycont} $lx $ly up]
            set gx [expr {$dx + $lx * $unit}]
            set gy [expr {$dy + $top * $unit}]
            rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.1}] [expr {$gx + 0.15}] [expr {$gy + 0.4}]
            rect via1 [expr {$gx - 0.1}] [expr {$gy + 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.3}]
            lappend pins [list [dict get $nets G] up $gx [expr {$gy + 0.05}]]
            set by1 [expr {max($by1, $gy + 0.4)}]
        }
        rppd {
            foreach l $labels {
                lassign $l text lx ly
                if {$text eq "R1"} {
                    set edge [reach $rects $m2 $lx $ly up]
                    lappend pins [list [dict get $nets R1] up [expr {$dx + $lx * $unit}] [expr {$dy + $edge * $unit}]]
                } elseif {$text eq "R2"} {
                    set edge [reach $rects $m2 $lx $ly down]
                    lappend pins [list [dict get $nets R2] down [expr {$dx + $lx * $unit}] [expr {$dy + $edge * $unit}]]
                }
            }
            set bx1 [expr {$bx1 + 0.6}]
        }
        cmim {
            cap_pins $nets $bx0 $by0 $bx1 $by1 [dict get $params l]
            set by0 [expr {$by0 - 1.2}]
            set by1 [expr {$by1 + 2.0}]
        }
    }
    return [list $bx0 $by0 $bx1 $by1]
}

# Capacitor terminals: the Metal5 plate by a tab below it, the top plate by a TopMetal1 strap
# to a Metal5 island above the plate; both reach Metal2 through a via stack.
proc rows::cap_pins {nets x0 y0 x1 y1 l} {
    variable pins
    set cx [expr {($x0 + $x1) / 2.0}]
    rect metal5 [expr {$cx - 0.4}] [expr {$y0 - 1.0}] [expr {$cx + 0.4}] $y0
    set sy [expr {$y0 - 0.6}]
    foreach v {via4 via3 via2} { via $v $cx $sy 1 }
    rect metal2 [expr {$cx - 0.1}] [expr {$sy - 0.15}] [expr {$cx + 0.1}] [expr {$sy + 0.15}]
    lappend pins [list [dict get $nets B] down $cx [expr {$sy - 0.15}]]

    set iy0 [expr {$y1 + 0.4}]
    set iy1 [expr {$iy0 + 1.6}]
    rect metal5 [expr {$cx - 0.82}] $iy0 [expr {$cx + 0.82}] $iy1
    set top [expr {$y0 + 0.6 + $l}]
    rect metal6 [expr {$cx - 0.82}] [expr {$top - 1.0}] [expr {$cx + 0.82}] $iy1
    rect via5 [expr {$cx - 0.31}] [expr {$iy0 + 0.1}] [expr {$cx + 0.31}] [expr {$iy0 + 0.72}]
    set sy [expr {$iy1 - 0.4}]
    foreach v {via4 via3 via2} { via $v $cx $sy 1 }
    rect metal2 [expr {$cx - 0.1}] [expr {$sy - 0.15}] [expr {$cx + 0.1}] [expr {$sy + 0.15}]
    lappend pins [list [dict get $nets T] up $cx [expr {$sy + 0.15}]]
}

# Tap ring around a row (psub in the substrate, nsub in an n-well), tied to net by a pin at its
# upper left corner
proc rows::tap_ring {kind net x0 y0 x1 y1} {
    variable ring
    variable pins
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set inset 0.1
    set sides [list \
            [list $x0 $y0 $x1 [expr {$y0 + $ring}]] \
            [list $x0 [expr {$y1 - $ring}] $x1 $y1] \
            [list $x0 $y0 [expr {$x0 + $ring}] $y1] \
            [list [expr {$x1 - $ring}] $y0 $x1 $y1]]
    foreach side $sides {
        lassign $side a b c d
        rect $diff $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        rect $cont [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
    if {$kind eq "n"} {
        rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
    }
    set px [expr {$x0 + $ring / 2.0}]
    set py [expr {$y1 - $ring / 2.0}]
    rect via1 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
    lappend pins [list $net up $px [expr {$py - 0.15}]]
}

# Nets of the pins that leave a row in one direction
proc rows::nets_of {entries direction} {
    set found {}
    foreach entry $entries {
        lassign $entry name type params nets
        foreach {terminal net} $nets {
            set up [expr {$terminal in {G R1 T}}]
            if {($direction eq "up") == $up && $net ni $found} { lappend found $net }
        }
    }
    return $found
}

# Signal nets apart, with a quiet net (a supply or a bias) between two of them where one is left
proc rows::interleave {nets} {
    variable quiet
    set loud [lmap net $nets { expr {$net in $quiet ? [continue] : $net} }]
    set still [lmap net $nets { expr {$net in $quiet ? $net : [continue]} }]
    set order {}
    foreach net $loud {
        lappend order $net
        if {[llength $still]} {
            lappend order [lindex $still 0]
            set still [lrange $still 1 end]
        }
    }
    return [concat $order $still]
}

# The whole cell: rows {{kind ringnet {entry ...}} ...} top to bottom, kind n (PMOS in an n-well) or p.
# Each row sits in its own tap ring; gates and upper ends leave upwards, the rest downwards, on Metal2
# into the channel beside the row, to one Metal3 track a net. A net on more than one track, and every
# port, climbs to a Metal4 spine right of the rows, where the ports are labelled.
proc rows::build {cell ports rowlist} {
    variable pins
    variable pitch
    variable spine_pitch
    variable track
    variable stub
    variable gap
    variable ring
    variable margin
    variable scratch
    set scratch [file normalize build/layout/gen]
    file mkdir $scratch
    variable top $cell
    load $cell
    set pins {}
    set tracks {}
    variable count 0

    # Rows from the bottom up, each above its channel: the channel holds the row's downward nets
    # over the upward nets of the row below
    set y 0.0
    set xmax 0.0
    set below {}
    set r 0
    foreach row [lreverse $rowlist] {
        lassign $row kind ringnet entries
        set down [interleave [nets_of $entries down]]
        set below [interleave $below]
        set n [expr {[llength $down] + [llength $below]}]
        set ty [expr {$y + $margin + ($n - 1) * $pitch}]
        foreach net $down {
            lappend tracks [list $net $ty down $r]
            set ty [expr {$ty - $pitch}]
        }
        foreach net $below {
            lappend tracks [list $net $ty up [expr {$r - 1}]]
            set ty [expr {$ty - $pitch}]
        }
        set y0 [expr {$y + 2 * $margin + $n * $pitch}]
        set x [expr {$ring + $margin}]
        set dy [expr {$y0 + $ring + $margin}]
        set rowtop $dy
        set first [llength $pins]
        foreach entry $entries {
            lassign [place $entry $x $dy] bx0 by0 bx1 by1
            set x [expr {$bx1 + $gap}]
            set rowtop [expr {max($rowtop, $by1)}]
        }
        set x1 [expr {$x - $gap + $margin + $ring}]
        set y1 [expr {$rowtop + $margin + $ring}]
        tap_ring $kind $ringnet 0 $y0 $x1 $y1
        set xmax [expr {max($xmax, $x1)}]
        for {set i $first} {$i < [llength $pins]} {incr i} {
            lset pins $i [concat [lindex $pins $i] $r]
        }
        set below [nets_of $entries up]
        if {$ringnet ni $below} { lappend below $ringnet }
        set y [expr {$y1 + ($kind eq "n" ? 0.6 : 0)}]
        incr r
    }
    set below [interleave $below]
    set ty [expr {$y + $margin + ([llength $below] - 1) * $pitch}]
    foreach net $below {
        lappend tracks [list $net $ty up [expr {$r - 1}]]
        set ty [expr {$ty - $pitch}]
    }

    # Stubs from the pins to their tracks
    set wires {}
    foreach p $pins {
        lassign $p net direction px py r
        set i [lsearch -exact [lmap t $tracks {list [lindex $t 0] [lindex $t 2] [lindex $t 3]}] [list $net $direction $r]]
        if {$i < 0} { error "no track for $net ($direction at $px $py)" }
        set ty [lindex $tracks $i 1]
        dict lappend wires $i $px
        set ext [expr {$direction eq "down" ? -0.15 : 0.15}]
        rect metal2 [expr {$px - $stub / 2}] [expr {min($py, $ty + $ext)}] [expr {$px + $stub / 2}] [expr {max($py, $ty + $ext)}]
        via via2 $px $ty
    }

    # Spines: ports, and nets on more than one track
    set count {}
    dict for {i xs} $wires { dict incr count [lindex $tracks $i 0] }
    set spines {}
    set sx [expr {$xmax + 2.0}]
    foreach net [interleave [concat $ports [lsort [dict keys $count]]]] {
        if {[dict exists $spines $net] || ![dict exists $count $net]} { continue }
        if {[dict get $count $net] > 1 || $net in $ports} {
            dict set spines $net $sx
            set sx [expr {$sx + $spine_pitch}]
        }
    }
    set reach {}
    dict for {i xs} $wires {
        lassign [lindex $tracks $i] net ty
        if {[dict exists $spines $net]} {
            set s [dict get $spines $net]
            lappend xs $s
            via via3 $s $ty
            dict lappend reach $net $ty
        }
        set xs [lsort -real $xs]
        rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$ty - $track / 2}] [expr {[lindex $xs end] + 0.2}] [expr {$ty + $track / 2}]
    }
    # A port that no device uses still gets its labelled piece
    foreach net $ports {
        if {![dict exists $spines $net]} {
            dict set spines $net $sx
            dict set reach $net [list 0.3 1.3]
            set sx [expr {$sx + $spine_pitch}]
        }
    }
    dict for {net s} $spines {
        set ys [lsort -real [dict get $reach $net]]
        set lo [expr {[lindex $ys 0] - 0.3}]
        set hi [expr {[lindex $ys end] + 0.3}]
        rect metal4 [expr {$s - $track / 2}] $lo [expr {$s + $track / 2}] $hi
        if {$net in $ports} {
            box [g [expr {$s - $track / 2}]]um [g $lo]um [g [expr {$s + $track / 2}]]um [g $hi]um
            label $net FreeSans 0.3um 0 0 0 c metal4
            port make [expr {[lsearch -exact $ports $net] + 1}]
        }
    }
}

proc rows::write {cell} {
    select top cell
    gds write build/layout/$cell.gds
    quit -noprompt
}
