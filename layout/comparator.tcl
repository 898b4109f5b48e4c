drc off
units microns
source [file join [file dirname [info script]] lib draw.tcl]

# CHANNEL
# Every net but the rails has a Metal3 track between the rows. Bottom-row terminals reach their
# track on Metal2, top-row terminals on Metal4, so that stubs of the two rows never meet.
# A first pass through the rows only collects where each net has terminals, and nets whose spans
# do not overlap then share a track height, which keeps the channel and its stubs short.
set track_pitch 0.55
set track_y0 1.0
set dry 1

proc to_track {net x y row} {
    global track reach dry
    lappend reach($net) $x
    if {$dry} {
        return
    }
    set track_y $track($net)
    if {$row eq "bottom"} {
        via 1 $x $y 0
        vwire m2 $x $y $track_y
        via 2 $x $track_y
    } else {
        stack $x $y 1 4
        vwire m4 $x $track_y $y
        via 3 $x $track_y
    }
}

# The bias nodes and X must not run beside a track that swings, because a few fF from COMP or Y
# kick SNK by 100 mV and starve the sinks for a microsecond. A stage's input and output are kept
# apart as well, since the coupling between them works against every edge.
set quiet {X CLH CLM SNK SNKH}
set noisy {Y Z W1 W2 COMP}
set apart {{Y Z} {Z W1} {W1 W2} {W2 COMP} {D X1} {D D1}}
# X and Y keep three levels clear on each side. A track two levels off still added 0.6 fF, and each
# fF costs about 16 ns (X) or 10 ns (Y) of release at the slow corner.
set alone {X Y}
set alone_levels 3
set order {X Y D D1 X1 NCAS TAIL VREF FB PBIAS CLH CLM SNK SNKH Z W1 W2 COMP VIN}

proc assign_tracks {} {
    global reach order quiet noisy apart alone alone_levels track track_pitch track_y0 levels
    foreach net $order {
        set xs [lsort -real $reach($net)]
        set span($net) [list [expr {[lindex $xs 0] - 0.6}] [expr {[lindex $xs end] + 0.6}]]
    }
    set levels 0
    foreach net $order {
        lassign $span($net) left right
        for {set level 0} {1} {incr level} {
            set free 1
            foreach other [array names held] {
                lassign $held($other) other_level other_left other_right
                if {$other_right < $left || $other_left > $right} {
                    continue
                }
                if {$other_level == $level} {
                    set free 0
                }
                set mixed [expr {([lsearch $quiet $net] >= 0 && [lsearch $noisy $other] >= 0) ||
                                 ([lsearch $noisy $net] >= 0 && [lsearch $quiet $other] >= 0) ||
                                 [lsearch $apart [list $net $other]] >= 0 ||
                                 [lsearch $apart [list $other $net]] >= 0}]
                if {$mixed && abs($other_level - $level) == 1} {
                    set free 0
                }
                set lonely [expr {[lsearch $alone $net] >= 0 || [lsearch $alone $other] >= 0}]
                if {$lonely && abs($other_level - $level) <= $alone_levels} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
        }
        set held($net) [list $level $left $right]
        set track($net) [expr {$track_y0 + $level * $track_pitch}]
        set levels [expr {max($levels, $level + 1)}]
    }
}

# DEVICES
# The kit's generator centres a device on its gate, with the source and drain strips at
# +-(L/2 + 0.19) um and the gate contact above the channel (bottom row) or below it (top row).
# Strips on a rail run on Metal1 to that rail; every other terminal gets a cut and a stub.
set gap 1.0
set rail_stubs {}
set island_stubs {}

proc mos {row kind w l nets {fingers 1} {gate_dx 0.0}} {
    global gap cursor top_row_y rail_stubs island_stubs jumpers dry
    lassign $nets left gate right
    # Below 0.3 um the generator widens the diffusion under the contacts and moves the strips out.
    set narrow [expr {$w < 0.3}]
    set strip_offset [expr {$narrow ? 0.22 : 0.19}]
    set half_active [expr {$fingers == 1 ? $l / 2.0 + $strip_offset + 0.15 : $l + 0.53}]
    set x [expr {$cursor($row) + $half_active}]
    set cursor($row) [expr {$x + $half_active + $gap}]
    if {$dry} {
        set pitch [expr {$l + 0.38}]
        set gate_x [expr {$x + $gate_dx}]
        if {$fingers == 1} {
            set terminals [list [expr {$x - $l / 2.0 - $strip_offset}] $left [expr {$x + $l / 2.0 + $strip_offset}] $right $gate_x $gate]
        } else {
            set terminals [list [expr {$x - $pitch}] $left $x $right [expr {$x + $pitch}] $left $gate_x $gate]
        }
        foreach {terminal_x net} $terminals {
            if {$net ne "RAIL" && $net ne "VRAIL" && [string index $net 0] ni {"~" "^"}} {
                to_track $net $terminal_x 0 $row
            }
        }
        return $x
    }
    set model [expr {$kind eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    if {$row eq "bottom"} {
        set cell [device $model w $w l $l nf $fingers guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0]
        if {$narrow} {
            set y -0.05
            set strip_near [expr {$y - 0.02}]
            set strip_far [expr {$y - 0.18}]
            set gate_edge [expr {$y + 0.125}]
        } else {
            set y [expr {0.095 - $w / 2.0}]
            set strip_near [expr {$y + $w / 2.0 - 0.165}]
            set strip_far [expr {$y - $w / 2.0 - 0.025}]
            set gate_edge [expr {$y + $w / 2.0 + 0.045}]
        }
        set side 1.0
    } else {
        set cell [device $model w $w l $l nf $fingers guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1]
        if {$narrow} {
            set y [expr {$top_row_y + 0.055}]
            set strip_near [expr {$y + 0.015}]
            set strip_far [expr {$y + 0.175}]
            set gate_edge [expr {$y - 0.17}]
        } else {
            set y [expr {$top_row_y - 0.095 + $w / 2.0}]
            set strip_near [expr {$y - $w / 2.0 + 0.165}]
            set strip_far [expr {$y + $w / 2.0 + 0.025}]
            set gate_edge [expr {$y - $w / 2.0 - 0.045}]
        }
        set side -1.0
    }
    place $cell $x $y

    # Strips: outer pair and, for two fingers, the shared middle one
    if {$fingers == 1} {
        set strips [list [list [expr {$x - $l / 2.0 - $strip_offset}] $left] [list [expr {$x + $l / 2.0 + $strip_offset}] $right]]
    } else {
        set pitch [expr {$l + 0.38}]
        set strips [list [list [expr {$x - $pitch}] $left] [list $x $right] [list [expr {$x + $pitch}] $left]]
        # The two gate contacts are joined across the middle strip's end.
        hwire m1 [expr {$x - 0.5}] [expr {$x + 0.5}] [expr {$gate_edge + $side * 0.08}] 0.16
    }
    foreach strip $strips {
        lassign $strip strip_x net
        if {$net eq "RAIL"} {
            lappend rail_stubs [list $row $strip_x $strip_far]
            continue
        }
        if {$net eq "VRAIL"} {
            lappend island_stubs [list $strip_x $strip_far]
            continue
        }
        if {[string index $net 0] eq "~"} {
            lappend jumpers($net) [list $strip_x $strip_far]
            continue
        }
        # Short strips get a Metal1 tab toward the far side to hold the cut. It starts just inside
        # the strip, whose end moves by a few nm with the width.
        set tab_end [expr {$strip_near - $side * 0.4}]
        rect m1 [expr {$strip_x - 0.13}] [expr {$strip_near - $side * 0.01}] [expr {$strip_x + 0.13}] $tab_end
        to_track $net $strip_x [expr {$strip_near - $side * 0.2}] $row
    }

    # Gate: a pad of 0.3 um on the contact, on the side away from the strips. A diode's gate
    # (marked ^) is joined to its right strip on Metal1 instead of taking a stub of its own.
    set gate_x [expr {$x + $gate_dx}]
    set gate_y [expr {$gate_edge + $side * 0.15}]
    pad m1 $gate_x $gate_y
    if {[string index $gate 0] eq "^"} {
        set strip_x [expr {$x + $l / 2.0 + $strip_offset}]
        rect m1 [expr {$x + $l / 2.0 - 0.3}] [expr {$strip_near - $side * 0.2}] [expr {$strip_x + 0.13}] [expr {$gate_edge + $side * 0.16}]
        return $x
    }
    to_track $gate $gate_x $gate_y $row
    return $x
}

# A PMOS island is a VIN well in the bottom row, with its n+ tie under the devices.
proc island_open {} {
    global cursor island_start
    set cursor(bottom) [expr {$cursor(bottom) + 1.5}]
    set island_start [expr {$cursor(bottom) - 0.96}]
}

proc island_tap {} {
    global cursor gap island_tap_x
    set island_tap_x [expr {$cursor(bottom) - $gap / 2.0}]
}

proc island_close {} {
    global cursor gap islands island_start island_tap_x
    lappend islands [list $island_start [expr {$cursor(bottom) - $gap + 0.62}] $island_tap_x]
    set cursor(bottom) [expr {$cursor(bottom) + 1.5}]
}

proc rows {} {
    global cursor gap shift pair_left pair_right well_left well_right tail_tap vin_tap top_nmos_left
    global top_right bottom_right islands x_left x_right pair_x
    set cursor(bottom) $shift(bottom)
    set cursor(top) $shift(top)
    set islands {}

    # BOTTOM ROW
    # Clamp references, then the mirror as ABBA, each device drawn as two of half width
    mos bottom n 0.5 4 {RAIL ^CLM CLM}
    mos bottom n 0.5 4 {CLM ^CLH CLH}
    mos bottom n 1 2 {RAIL D D1}
    mos bottom n 1 2 {RAIL D X1}
    mos bottom n 1 2 {RAIL D X1}
    mos bottom n 1 2 {RAIL D D1}

    # The X cascode is one device of two fingers with X in the middle, after both halves of the
    # D cascode. The clamps follow it at once and share their X diffusion, and the second-stage
    # input comes last, so that its cascode can sit beside it.
    mos bottom n 1 2 {D1 NCAS D}
    mos bottom n 1 2 {D NCAS D1}
    set x_left [mos bottom n 1 2 {X1 NCAS X} 2 -1.19]
    set clamp_x [mos bottom n 0.15 5 {RAIL X X}]
    set cursor(bottom) [expr {$cursor(bottom) - $gap - 0.3}]
    mos bottom n 0.15 5 {X CLH VIN}
    set x_right [expr {$clamp_x + 2.72}]

    # Y and the stages after it
    # YC joins the second-stage input to its cascode on a Metal1 jumper. On a track it carried
    # 8.8 fF, and Y drags it from 0.6 V to VSS and back on every call, which cost about 100 ns
    # of the trip at 2.7 V.
    mos bottom n 0.95 0.7 {RAIL X ~YC}
    mos bottom n 0.5 0.6 {~YC SNKH Y}
    mos bottom n 0.15 2 {RAIL VREF Y}
    island_open
    mos bottom p 1.5 2.2 {VRAIL PBIAS Y} 2 -1.29
    island_tap
    mos bottom p 0.5 0.5 {VRAIL Y Z} 1 -0.12
    island_close
    mos bottom n 0.3 0.6 {Z Y ~Z1} 1 0.12
    mos bottom n 4 4 {~Z1 SNK RAIL}
    island_open
    mos bottom p 0.6 0.5 {VRAIL Z W1} 1 -0.12
    island_tap
    mos bottom p 0.5 0.5 {VRAIL W1 W2} 1 -0.12
    mos bottom p 1 0.5 {VRAIL W2 COMP} 1 -0.12
    island_close
    mos bottom n 0.15 0.6 {W1 Z ~W1N}
    mos bottom n 8 1 {~W1N SNK RAIL}
    mos bottom n 0.15 1 {RAIL W1 W2}
    mos bottom n 0.5 0.6 {RAIL W2 COMP}
    set bottom_right [expr {$cursor(bottom) - $gap}]

    # TOP ROW
    # Sources and tail in a VIN well, the tail device next to the pair
    set well_left [expr {$cursor(top) - 0.96}]
    mos top p 0.5 8 {RAIL PBIAS SNKH}
    set vin_tap [expr {$cursor(top) - $gap / 2.0}]
    mos top p 1 8 {RAIL PBIAS CLH}
    mos top p 4 4 {RAIL PBIAS TAIL} 2 -2.19
    set well_right [expr {$cursor(top) - $gap + 0.96}]
    set cursor(top) [expr {$cursor(top) + 2.84}]

    # The input pair is common-centroid BAAB between two dummies, in a well of its own on TAIL.
    # A is one device of two fingers with X in the middle, right above the X cascode. Strips on
    # TAIL run up to the well tie on Metal1.
    set pair_left [expr {$cursor(top) - 0.96}]
    mos top p 2 2 {RAIL ^TAIL RAIL}
    set tail_tap [expr {$cursor(top) - $gap / 2.0}]
    mos top p 2 2 {D FB RAIL}
    set pair_x [mos top p 2 2 {RAIL VREF X} 2 1.9]
    mos top p 2 2 {RAIL FB D}
    mos top p 2 2 {RAIL ^TAIL RAIL}
    set pair_right [expr {$cursor(top) - $gap + 0.96}]
    set cursor(top) [expr {$cursor(top) + 2.84}]

    set top_nmos_left $cursor(top)
    mos top n 0.25 4 {SNK ^SNKH SNKH}
    mos top n 0.25 4 {RAIL ^SNK SNK}
    set top_right [expr {$cursor(top) - $gap}]
}

# A first pass finds where the pair and the X cascode fall, and the row that is behind
# starts later, so that the drain of the pair sits over the middle of X.
set shift(bottom) 0.0
set shift(top) 0.0
rows
set offset [expr {($x_left + $x_right) / 2.0 - $pair_x}]
if {$offset > 0} {
    set shift(top) $offset
} else {
    set shift(bottom) [expr {-$offset}]
}
foreach net [array names reach] {
    set reach($net) {}
}
rows
to_track TAIL $tail_tap 0 top
to_track VIN $vin_tap 0 top
foreach island $islands {
    to_track VIN [lindex $island 2] 0 bottom
}
assign_tracks
set top_row_y [expr {$track_y0 + ($levels - 1) * $track_pitch + 1.0}]
foreach net [array names reach] {
    set reach($net) {}
}
set dry 0

load comparator
rows

# RAILS AND TIES
# VSS runs under the bottom row and over the NMOS end of the top row, on a p+ tie, and VIN over the
# PMOS on an n+ tie in their well. Every NMOS is within a few um of a substrate tie (LU.b).
set bottom_rail -9.0
set top_rail [expr {$top_row_y + 5.0}]
set right_edge [expr {max($bottom_right, $top_right) + 1.0}]

proc tie {kind x1 x2 y} {
    if {$kind eq "p"} {
        rect hvpsd [expr {$x1 - 0.07}] [expr {$y - 0.22}] [expr {$x2 + 0.07}] [expr {$y + 0.22}]
        rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
        rect hvpsc $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    } else {
        rect hvnsd [expr {$x1 - 0.07}] [expr {$y - 0.22}] [expr {$x2 + 0.07}] [expr {$y + 0.22}]
        rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
        rect hvnsc $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

tie p -1.0 $right_edge $bottom_rail
tie p $top_nmos_left $right_edge $top_rail
tie n [expr {$well_left + 0.9}] [expr {$well_right - 0.9}] $top_rail
tie n [expr {$pair_left + 0.9}] [expr {$pair_right - 0.9}] $top_rail

foreach stub $rail_stubs {
    lassign $stub row x far
    if {$row eq "bottom"} {
        vwire m1 $x $bottom_rail $far 0.26
    } else {
        vwire m1 $x $far $top_rail 0.26
    }
}

set island_far 0.0
foreach stub $island_stubs {
    set island_far [expr {min($island_far, [lindex $stub 1])}]
}
set island_strip [expr {$island_far - 1.0}]
foreach stub $island_stubs {
    lassign $stub x far
    vwire m1 $x $island_strip $far 0.26
}
foreach island $islands {
    lassign $island left right tap
    tie n [expr {$left + 0.9}] [expr {$right - 0.9}] $island_strip
    rect nwell $left [expr {$island_strip - 0.9}] $right 0.85
    to_track VIN $tap $island_strip bottom
}

# Wells: VIN for the PMOS, TAIL for the pair
rect nwell $pair_left [expr {$top_row_y - 0.85}] $pair_right [expr {$top_rail + 0.9}]
rect nwell $well_left [expr {$top_row_y - 0.85}] $well_right [expr {$top_rail + 0.9}]

# Jumpers run under the far ends of their two strips.
foreach name [array names jumpers] {
    lassign [lindex $jumpers($name) 0] x1 far1
    lassign [lindex $jumpers($name) 1] x2 far2
    set y [expr {min($far1, $far2) - 0.3}]
    vwire m1 $x1 $y $far1 0.26
    vwire m1 $x2 $y $far2 0.26
    hwire m1 [expr {$x1 - 0.13}] [expr {$x2 + 0.13}] $y 0.3
}

# The pair's well tie and the VIN rail reach their tracks, and the two VSS rails are joined by a
# strap on Metal2 beyond the right end of the tracks.
to_track TAIL $tail_tap $top_rail top
to_track VIN $vin_tap $top_rail top
set strap_x [expr {$right_edge - 0.5}]
via 1 $strap_x $bottom_rail 0
via 1 $strap_x $top_rail 0
vwire m2 $strap_x $bottom_rail $top_rail

# TRACKS
# Tracks are as wide as the via pads, so that two cuts close together leave no notch.
foreach net $order {
    set xs [lsort -real $reach($net)]
    if {[llength $xs] > 1} {
        hwire m3 [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $track($net) 0.3
    }
}

# PORTS
pin VIN 1 m1 [expr {$well_left + 3.0}] $top_rail
pin VSS 2 m1 2.0 $bottom_rail
set index 3
foreach net {VREF FB PBIAS NCAS COMP} {
    pin $net $index m3 [lindex [lsort -real $reach($net)] 0] $track($net)
    incr index
}

select top cell
gds write comparator.gds
quit -noprompt
