drc off
units microns
source [file join [file dirname [info script]] lib draw.tcl]

# Narrow cuts for the stubs: vertical metals (m2, m4) get 0.2 x 0.3 um pads and horizontal ones (m3) 0.3 x 0.2 um,
# so that stubs 0.44 um apart keep their spacing.
proc cut {level x y} {
    set pads {m1 {0.26 0.3} m2 {0.2 0.3} m3 {0.3 0.2} m4 {0.2 0.3}}
    set metals {m1 m2 m3 m4}
    foreach layer [list [lindex $metals [expr {$level - 1}]] [lindex $metals $level]] {
        lassign [dict get $pads $layer] width height
        pad $layer $x $y $width $height
    }
    pad via$level $x $y 0.2
}

# FLOORPLAN
# From the left: the master's resistor, the floor and replica resistors, which run on under spine A, the NMOS
# rows, spine B and the PMOS rows. The keeper runs along the bottom, under all of them. The capacitors sit
# over the resistors, and the timer and precharge capacitors above the PMOS rows.
set stripe_pitch 0.98
set rm_x0 2.5
set rf_x0 [expr {$rm_x0 + 29 * $stripe_pitch + 1.6}]
set rows_x0 [expr {$rf_x0 + 71 * $stripe_pitch + 2.05}]

# SPINES
# Every net that leaves a row has a Metal4 column in the spine of its rows, and the nets of both groups of rows
# are bridged on Metal3 through the device bands of the NMOS rows. Columns marked - are VSS shields between
# nets that switch and nets that must stay quiet.
set spine_pitch 0.8
set spine_nets(A) {VSS VIN PBIAS NCAS - NBIAS - PREF - RSRC - STARTUP - PRECHARGE - PRECHARGE_B - TIMER - RAMP -
    HOLD TRIGGER FLOOR PBIAS_BOOST_SRC PBIAS_REPLICA NCAS_REPLICA NCAS_REPLICA_FLOOR NCAS_REPLICA_CUT}
set spine_nets(B) {VSS PBIAS NCAS - NBIAS - PREF - PRECHARGE - PRECHARGE_B - TIMER - PBIAS_REPLICA
    PBIAS_REPLICA_SRC NCAS_REPLICA NCAS_REPLICA_SRC VIN}
set spine_x0(A) [expr {$rows_x0 - [llength $spine_nets(A)] * $spine_pitch - 2.0}]
set spine_ys(A) [dict create]
set spine_ys(B) [dict create]
set spine A
set metal3 {}

proc spine_x {net {name ""}} {
    if {$name eq ""} {
        set name $::spine
    }
    set index [lsearch -exact $::spine_nets($name) $net]
    if {$index < 0} {
        error "no column for $net in spine $name"
    }
    return [expr {$::spine_x0($name) + $index * $::spine_pitch}]
}

proc mark {net y {name ""}} {
    if {$name eq ""} {
        set name $::spine
    }
    dict lappend ::spine_ys($name) $net $y
}

# Every Metal3 run and pad between the spines is kept, so that two nets that meet are reported.
proc metal3 {net x1 x2 y {half 0.1}} {
    lappend ::metal3 [list $net [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $y $half]
}

proc check_metal3 {} {
    set count [llength $::metal3]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::metal3 $i] net x1 x2 y half
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::metal3 $j] other u1 u2 v other_half
            if {$net eq $other || $u1 > $x2 + 0.21 || $x1 > $u2 + 0.21} {
                continue
            }
            if {abs($y - $v) < $half + $other_half + 0.21} {
                error "Metal3 of $net and $other meet near ($x1, $y)"
            }
        }
    }
}

# Metal3 from (x, y) to the net's column, with the Via3 there.
proc link {net x y} {
    set column [spine_x $net]
    set left [expr {min($x, $column) - 0.15}]
    set right [expr {max($x, $column) + 0.15}]
    hwire m3 $left $right $y
    cut 3 $column $y
    mark $net $y
    metal3 $net $left $right $y
}

# Metal3 from the net's column in spine A to its column in spine B.
proc bridge {net y} {
    set left [expr {[spine_x $net A] - 0.15}]
    set right [expr {[spine_x $net B] + 0.15}]
    hwire m3 $left $right $y
    cut 3 [spine_x $net A] $y
    cut 3 [spine_x $net B] $y
    mark $net $y A
    mark $net $y B
    metal3 $net $left $right $y
}

# DEVICES
set cells [dict create]

proc mos_cell {kind w l} {
    set key "$kind $w $l"
    if {![dict exists $::cells $key]} {
        dict set ::cells $key [device sg13_hv_$kind w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 botc 0]
    }
    return [dict get $::cells $key]
}

# ROWS
# A row stands on its tap rail with the active bottoms aligned, gates up. Each device is {kind w l left gate right};
# the columns are source or drain as the net says. Terminals on the rail's net drop to it on Metal1, the others
# rise on Metal2 to a Metal3 track of the row's channel above, in the order given. A track = is a shield on the
# rail's net, which keeps PBIAS, NCAS and the master's nodes away from the precharge logic.
proc row {rail_net rail_y x0 tracks devices} {
    set base [expr {$rail_y + 1.0}]
    set stubs {}
    set x $x0
    set tallest 0
    foreach spec $devices {
        lassign $spec kind w l left gate right
        set half [expr {$l / 2.0 + 0.34}]
        set x [expr {$x + $half + 0.75}]
        set y [expr {$base + $w / 2.0 + 0.095}]
        place [mos_cell $kind $w $l] $x $y
        set sd_y [expr {$y - 0.095}]
        foreach net [list $left $right] side {-1 1} {
            set column [expr {$x + $side * ($l / 2.0 + 0.19)}]
            if {$net eq $rail_net} {
                vwire m1 $column $rail_y $sd_y 0.26
            } else {
                cut 1 $column $sd_y
                lappend stubs [list $column $sd_y $net]
            }
        }
        set gate_y [expr {$y + $w / 2.0 + 0.045}]
        rect m1 [expr {$x - 0.28}] $gate_y [expr {$x + 0.28}] [expr {$gate_y + 0.305}]
        cut 1 $x [expr {$gate_y + 0.155}]
        lappend stubs [list $x [expr {$gate_y + 0.155}] $gate]
        set x [expr {$x + $half + 0.75}]
        set tallest [expr {max($tallest, $w)}]
    }
    set x_end $x

    # Channel
    set track_y0 [expr {$base + $tallest + 1.0}]
    foreach stub $stubs {
        if {[lsearch -exact $tracks [lindex $stub 2]] < 0} {
            error "no track for [lindex $stub 2]"
        }
    }
    set index 0
    foreach net $tracks {
        set track_y [expr {$track_y0 + $::track_pitch * $index}]
        incr index
        if {$net eq "="} {
            link $rail_net $x_end $track_y
            continue
        }
        set reach [spine_x $net]
        foreach stub $stubs {
            lassign $stub column stub_y stub_net
            if {$stub_net eq $net} {
                vwire m2 $column $stub_y $track_y
                cut 2 $column $track_y
                set reach [expr {max($reach, $column)}]
            }
        }
        link $net $reach $track_y
    }

    # Tap rail, joined to the spine on Metal1.
    set diffusion [expr {$rail_net eq "VSS" ? "psd" : "nsd"}]
    set contact [expr {$rail_net eq "VSS" ? "psc" : "nsc"}]
    rect $diffusion [expr {$x0 - 0.22}] [expr {$rail_y - 0.22}] [expr {$x_end + 0.22}] [expr {$rail_y + 0.22}]
    rect $contact [expr {$x0 - 0.15}] [expr {$rail_y - 0.15}] [expr {$x_end + 0.15}] [expr {$rail_y + 0.15}]
    set column [spine_x $rail_net]
    hwire m1 [expr {$column - 0.15}] [expr {$x_end + 0.15}] $rail_y 0.3
    stack $column $rail_y 1 4
    mark $rail_net $rail_y
    metal3 $rail_net [expr {$column - 0.15}] [expr {$column + 0.15}] $rail_y 0.25
    if {$rail_net eq "VIN"} {
        rect nwell [expr {$x0 - 0.6}] [expr {$rail_y - 0.7}] [expr {$x_end + 0.6}] [expr {$base + $tallest + 0.62}]
    }
    return [list $x_end [expr {$track_y0 + $::track_pitch * ([llength $tracks] - 1)}]]
}

set track_pitch 0.8

proc unit {count spec} {
    return [lrepeat $count $spec]
}

# Every generator runs before the top cell is loaded.
foreach spec {{nmos 1 4} {nmos 2.5 4} {nmos 2 4} {nmos 2 1} {nmos 1 1} {nmos 2.5 1} {nmos 2 0.6} {nmos 1 0.6}
              {pmos 1 4} {pmos 2.5 4} {pmos 2 4} {pmos 0.5 4} {pmos 1 1} {pmos 2 0.5} {pmos 0.5 0.5}
              {nmos 0.15 100} {pmos 0.15 250}} {
    mos_cell {*}$spec
}

# RESISTOR ARRAYS
# Each schematic resistor is one bent rhigh device of seven fingers 0.98 um apart, joined at alternate ends by
# bends of the same 0.5 um strip, with poly heads only at its two ends. Extraction then gives the converter
# decks one rhigh device for each resistor, 14 in all, and not one for each finger (98 in the first compact cut).
# Magic counts 1.48 um of length for each bend, so fingers of 31.59 and 35.16 um extract as 230 and 255 um, the
# schematic's lengths. The kit's rhigh model gives such a bend 0.98 um, which puts the drawn value 1.3% lower. Stripes run up from a body at y = 2.78, with the bottom heads' contacts at y = 2.5. The
# outer stripe of each array is a straight dummy on VSS. Each array is a cell of its own, named after its device,
# so that tools/resistor_layers.py adds the layers that Magic leaves out.
set stripe_bottom 2.5

proc stripe {x0 k} {
    return [expr {$x0 + $k * $::stripe_pitch}]
}

# A head: 0.43 um of poly beyond the body (side 1 above, -1 below), its contact 0.28 um from the body.
proc head {x y side} {
    rect poly [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + $side * 0.43}]
    set contact_y [expr {$y + $side * 0.28}]
    rect m1 [expr {$x - 0.23}] [expr {$contact_y - 0.08}] [expr {$x + 0.23}] [expr {$contact_y + 0.08}]
    pad pc $x $contact_y 0.16
}

# Stripes 0 to count - 1 from x0, fingers of length body. Each run {first last} is a series of resistors of seven
# stripes each; within a resistor stripe k bends into k + 1 at the top where k - first is even, else at the bottom.
# Returns the bottom and top contact lines and the joins between resistors, which the top cell draws on Metal1.
proc bent_strings {name x0 count body runs} {
    load $name
    set y0 [expr {$::stripe_bottom + 0.28}]
    set y1 [expr {$y0 + $body}]
    set bends [dict create]
    set joins {}
    foreach run $runs {
        lassign $run first last
        for {set k $first} {$k < $last} {incr k} {
            set side [expr {($k - $first) % 2 == 0 ? 1 : -1}]
            if {($k - $first + 1) % 7 == 0} {
                lappend joins [list $k $side]
            } else {
                dict set bends $k $side
            }
        }
    }
    for {set k 0} {$k < $count} {incr k} {
        set x [stripe $x0 $k]
        rect xres [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
        set bent {}
        foreach j [list [expr {$k - 1}] $k] {
            if {[dict exists $bends $j]} {
                lappend bent [dict get $bends $j]
            }
        }
        if {[lsearch $bent 1] < 0} {
            head $x $y1 1
        }
        if {[lsearch $bent -1] < 0} {
            head $x $y0 -1
        }
        if {[dict exists $bends $k]} {
            set right [expr {[stripe $x0 [expr {$k + 1}]] + 0.25}]
            if {[dict get $bends $k] > 0} {
                rect xres [expr {$x - 0.25}] $y1 $right [expr {$y1 + 0.5}]
            } else {
                rect xres [expr {$x - 0.25}] [expr {$y0 - 0.5}] $right $y0
            }
        }
    }
    return [list $::stripe_bottom [expr {$y1 + 0.28}] $joins]
}

lassign [bent_strings rhigh_master $rm_x0 30 31.59 {{1 28}}] rm_low rm_high rm_joins
lassign [bent_strings rhigh_floor $rf_x0 72 35.16 {{1 56} {57 70}}] rf_low rf_high rf_joins
set cap_big [device cap_cmim w 26 l 26]
set cap_timer [device cap_cmim w 8 l 8]
set cap_small [device cap_cmim w 7 l 7]

load bias_gen

# MASTER AND MIRRORS
# The eight units of M4 sit four on each side of M3, so the K = 8 pair shares its centre.
set rail_y 3.3
set row_n1 [concat \
    [list {nmos 1 4 VSS NBIAS HOLD} {nmos 2.5 4 VSS NBIAS PBIAS}] \
    [unit 4 {nmos 2 4 RSRC NBIAS PREF}] \
    [list {nmos 2 4 VSS NBIAS NBIAS}] \
    [unit 4 {nmos 2 4 PREF NBIAS RSRC}] \
    [list {nmos 2 1 VSS NBIAS STARTUP}]]
lassign [row VSS $rail_y $rows_x0 {PBIAS NBIAS RSRC PREF = STARTUP HOLD} $row_n1] row_end channel_top
set rows_x1 $row_end
set bands [list [expr {$rail_y + 0.6}]]

set rail_y [expr {$channel_top + 1.0}]
set row_n2 [concat \
    [unit 4 {nmos 2.5 4 PBIAS_BOOST_SRC NBIAS PBIAS_REPLICA}] \
    [list {nmos 2 1 TRIGGER NBIAS PRECHARGE} {nmos 1 4 FLOOR NCAS NCAS}] \
    [unit 4 {nmos 1 4 NCAS_REPLICA_FLOOR NCAS_REPLICA NCAS_REPLICA}]]
lassign [row VSS $rail_y $rows_x0 {NCAS FLOOR NBIAS = NCAS_REPLICA NCAS_REPLICA_FLOOR PBIAS_REPLICA PBIAS_BOOST_SRC TRIGGER PRECHARGE} $row_n2] row_end channel_top
set rows_x1 [expr {max($rows_x1, $row_end)}]
lappend bands [expr {$rail_y + 0.6}]

# PRECHARGE LOGIC AND CUTS
set rail_y [expr {$channel_top + 1.0}]
set row_n3 [concat \
    [list {nmos 1 1 VSS STARTUP PREF} {nmos 1 1 VSS RAMP RAMP}] \
    [unit 4 {nmos 2.5 1 VSS RAMP TIMER}] \
    [list {nmos 1 1 VSS TIMER TRIGGER} {nmos 1 1 VSS PRECHARGE_B PRECHARGE} {nmos 1 1 HOLD PRECHARGE PRECHARGE_B}] \
    [unit 2 {nmos 2 0.6 VSS PRECHARGE PBIAS_BOOST_SRC}] \
    [unit 2 {nmos 2 0.6 VSS PRECHARGE NCAS_REPLICA_CUT}] \
    [list {nmos 1 0.6 NCAS PRECHARGE NCAS_REPLICA}]]
lassign [row VSS $rail_y $rows_x0 {PREF NCAS = NCAS_REPLICA NCAS_REPLICA_CUT PBIAS_BOOST_SRC STARTUP HOLD TRIGGER PRECHARGE PRECHARGE_B TIMER RAMP} $row_n3] row_end channel_top
set rows_x1 [expr {max($rows_x1, $row_end)}]
set rows_top $channel_top
lappend bands [expr {$rail_y + 0.6}]

# PMOS MIRRORS
# M1, M2 and M9 stay whole and side by side, in one orientation. Halves of 1 um for an M1 M2 M2 M1 order
# left NCAS 21 mV low, because the narrow-width shift of the halves does not reach the 2.5 um M9.
set spine B
set spine_x0(B) [expr {$rows_x1 + 2.0}]
set pmos_x0 [expr {$spine_x0(B) + [llength $spine_nets(B)] * $spine_pitch + 2.0}]
set rail_y 3.3
set row_p1 [concat \
    [list {pmos 2 4 VIN PREF NBIAS} {pmos 2 4 VIN PREF PREF} {pmos 2.5 4 VIN PREF NCAS}] \
    [unit 4 {pmos 2.5 4 NCAS_REPLICA_SRC PREF NCAS_REPLICA}] \
    [list {pmos 1 4 VIN PBIAS PBIAS} {pmos 2 4 VIN PBIAS TIMER}]]
lassign [row VIN $rail_y $pmos_x0 {PREF NBIAS NCAS PBIAS = NCAS_REPLICA_SRC NCAS_REPLICA TIMER} $row_p1] row_end channel_top
set pmos_x1 $row_end

set rail_y [expr {$channel_top + 2.5}]
set row_p2 [concat \
    [unit 4 {pmos 1 4 PBIAS_REPLICA_SRC PBIAS_REPLICA PBIAS_REPLICA}] \
    [list {pmos 0.5 4 VIN PRECHARGE TIMER} {pmos 1 1 VIN TIMER PRECHARGE} {pmos 1 1 VIN PRECHARGE PRECHARGE_B}] \
    [unit 2 {pmos 2 0.5 VIN PRECHARGE_B PBIAS_REPLICA_SRC}] \
    [list {pmos 0.5 0.5 PBIAS_REPLICA PRECHARGE_B PBIAS}] \
    [unit 2 {pmos 2 0.5 VIN PRECHARGE_B NCAS_REPLICA_SRC}]]
lassign [row VIN $rail_y $pmos_x0 {PBIAS = PBIAS_REPLICA PBIAS_REPLICA_SRC NCAS_REPLICA_SRC TIMER PRECHARGE PRECHARGE_B} $row_p2] row_end channel_top
set pmos_x1 [expr {max($pmos_x1, $row_end)}]
set pmos_top $channel_top

# BRIDGES
# Slots 0.8 um apart in the device bands of the NMOS rows, the master's nets through the master's own row and
# the precharge nets through the precharge row.
proc slot {band index} {
    return [expr {[lindex $::bands $band] + 0.1 + 0.8 * $index}]
}

bridge NBIAS [slot 0 0]
bridge PREF [slot 0 1]
bridge PBIAS [slot 0 2]
bridge NCAS [slot 0 3]
bridge PBIAS_REPLICA [slot 1 0]
bridge VIN [slot 1 1]
bridge NCAS_REPLICA [slot 1 3]
bridge PRECHARGE [slot 2 0]
bridge TIMER [slot 2 1]
bridge PRECHARGE_B [slot 2 2]

# CAPACITORS
# The plates leave on the side towards a spine (side 1 right, -1 left): the bottom plate through a Metal5 tab,
# the top plate through TopMetal1 onto a Metal5 island of its own.
proc capacitor {cell half top_half x y side top_net island_y bottom_net tab_y} {
    place $cell $x $y
    set edge [expr {$x + $side * $half}]

    rect m5 [expr {$edge - $side * 0.5}] [expr {$tab_y - 0.5}] [expr {$edge + $side * 2.5}] [expr {$tab_y + 0.5}]
    stack [expr {$edge + $side * 2.0}] $tab_y 3 5
    link $bottom_net [expr {$edge + $side * 2.0}] $tab_y

    set island_x [expr {$edge + $side * 1.0}]
    stack $island_x $island_y 3 5
    pad m5 $island_x $island_y 1.0
    pad via5 $island_x $island_y 0.62
    rect m6 [expr {$x + $side * ($top_half - 1.0)}] [expr {$island_y - 1.0}] [expr {$island_x + $side * 1.0}] [expr {$island_y + 1.0}]
    link $top_net $island_x $island_y
}

# The decoupling capacitors and the start-up and ramp capacitors sit over the resistors. Their links share
# the bridges' slots where the nets agree or where the link ends short of the bridge.
set spine A
set big_y 16.3
capacitor $cap_big 13.6 12.8 14.4 $big_y 1 NCAS [slot 0 3] VSS [slot 0 0]
capacitor $cap_big 13.6 12.8 45.1 $big_y 1 PBIAS [slot 0 2] VIN [slot 1 1]
capacitor $cap_small 4.1 3.3 66.1 6.8 1 STARTUP [slot 0 4] VIN [slot 0 1]
capacitor $cap_small 4.1 3.3 66.1 16.0 1 RAMP [slot 1 2] VIN [slot 1 0]

# The timer and precharge capacitors sit above the PMOS rows, clear of every channel.
set spine B
set cap_x [expr {$pmos_x0 + 2.0 + 4.6}]
capacitor $cap_timer 4.6 3.8 $cap_x 33.0 -1 TIMER 32.6 VSS 30.8
capacitor $cap_small 4.1 3.3 [expr {$cap_x + 12.5}] 35.0 -1 PRECHARGE_B 36.0 VSS 34.4
set spine A

# RESISTOR WIRING
# The two arrays are placed where they were drawn. Neighbouring resistors of a string meet on Metal1 across
# their heads, and every string leaves at the bottom.
set ring_y -4.1
place rhigh_master 0 0
place rhigh_floor 0 0

proc join_heads {x0 a b y} {
    hwire m1 [expr {[stripe $x0 $a] - 0.23}] [expr {[stripe $x0 $b] + 0.23}] $y 0.3
}

proc join_resistors {x0 joins low high} {
    foreach join $joins {
        lassign $join k side
        join_heads $x0 $k [expr {$k + 1}] [expr {$side > 0 ? $high : $low}]
    }
}

# A string end drops on Metal2 to its own Metal3 line under the arrays.
proc leave {net x y line_y} {
    via 1 $x $y
    vwire m2 $x $line_y $y
    cut 2 $x $line_y
    hwire m3 [expr {$x - 0.5}] $x $line_y
    link $net $x $line_y
}

# Stripes under spine A meet the stacks of its shields on the ring, and join them on Metal2 where they are close.
proc to_ring {x y} {
    via 1 $x $y
    vwire m2 $x $::ring_y $y
    via 1 $x $::ring_y 0
    set index 0
    foreach net $::spine_nets(A) {
        set column [expr {$::spine_x0(A) + $index * $::spine_pitch}]
        incr index
        if {($net eq "-" || $net eq "VSS") && abs($column - $x) < 0.8} {
            hwire m2 $x $column $::ring_y 0.5
        }
    }
}

proc dummy {x low high} {
    to_ring $x $low
    via 1 $x $high
    vwire m2 $x $low $high
}

# RM: R1 to R4 on stripes 1 to 28, RSRC at the bottom of stripe 1.
join_resistors $rm_x0 $rm_joins $rm_low $rm_high
leave RSRC [stripe $rm_x0 1] $rm_low 2.0
to_ring [stripe $rm_x0 28] $rm_low
foreach k {0 29} {
    dummy [stripe $rm_x0 $k] $rm_low $rm_high
}

# RF: R5 to R12 on stripes 1 to 56 from FLOOR, RR: R13 and R14 on stripes 57 to 70.
join_resistors $rf_x0 $rf_joins $rf_low $rf_high
leave FLOOR [stripe $rf_x0 1] $rf_low 1.5
leave NCAS_REPLICA_FLOOR [stripe $rf_x0 57] $rf_low 1.0
leave NCAS_REPLICA_CUT [stripe $rf_x0 70] $rf_low 0.5
to_ring [stripe $rf_x0 56] $rf_low
foreach k {0 71} {
    dummy [stripe $rf_x0 $k] $rf_low $rf_high
}

# START-UP KEEPER
# Gat.f allows only rectangular gates, so M32, M33 and M34 cannot be folded. They run straight along the bottom
# under everything else: M34 in its well on KEEP_SRC, the well tap above it, then M32 and M33 end to end. M34 is
# turned over so that its gate strip faces the ring, and the resistor stubs cross the keeper on Metal2.
set keeper_x 0.3
set keeper_y -2.2
set tap_y [expr {$keeper_y + 1.5}]
set diode_y 1.2
set diode [mos_cell nmos 0.15 100]
set keeper [mos_cell pmos 0.15 250]
set keeper_mid [expr {$keeper_x + 125.37}]
place $keeper $keeper_mid $keeper_y 180
rect nwell [expr {$keeper_mid - 125.99}] [expr {$keeper_y - 0.67}] [expr {$keeper_mid + 125.99}] [expr {$tap_y + 0.84}]
rect nsd [expr {$keeper_x + 1.0}] [expr {$tap_y - 0.22}] [expr {$keeper_mid + 125.37}] [expr {$tap_y + 0.22}]
rect nsc [expr {$keeper_x + 1.07}] [expr {$tap_y - 0.15}] [expr {$keeper_mid + 125.3}] [expr {$tap_y + 0.15}]
hwire m1 [expr {$keeper_x + 1.07}] [expr {$keeper_mid + 125.35}] $tap_y 0.3
vwire m1 [expr {$keeper_mid + 125.22}] [expr {$keeper_y + 0.02}] $tap_y 0.26
for {set x [expr {$keeper_x + 20.0}]} {$x < $keeper_mid + 120.0} {set x [expr {$x + 40.0}]} {
    vwire m1 $x $ring_y [expr {$keeper_y - 0.125}] 0.3
}

# M32 from VIN, then M33, each with its gate on its drain.
set m32_mid [expr {$keeper_x + 51.37}]
set m33_mid [expr {$m32_mid + 101.5}]
place $diode $m32_mid $diode_y
place $diode $m33_mid $diode_y
foreach mid [list $m32_mid $m33_mid] {
    rect m1 [expr {$mid - 50.35}] [expr {$diode_y - 0.18}] [expr {$mid - 49.9}] [expr {$diode_y + 0.285}]
}
rect m1 [expr {$m32_mid + 50.09}] [expr {$diode_y - 0.18}] [expr {$m33_mid - 50.09}] [expr {$diode_y - 0.02}]
vwire m1 [expr {$m33_mid + 50.22}] $tap_y [expr {$diode_y - 0.02}] 0.26
set keeper_end [expr {$keeper_mid + 125.99}]

# VIN onto the drain of M32 and STARTUP from the keeper's drain, on lines under the arrays.
# Each Via1 sits on a stretch of the drain pad away from the gate strip.
set drain_x [expr {$m32_mid - 50.22}]
vwire m1 $drain_x [expr {$diode_y - 0.55}] [expr {$diode_y - 0.02}] 0.3
via 1 $drain_x [expr {$diode_y - 0.4}]
vwire m2 $drain_x 0.0 [expr {$diode_y - 0.4}]
cut 2 $drain_x 0.0
link VIN $drain_x 0.0
set drain_x [expr {$keeper_mid - 125.22}]
vwire m1 $drain_x [expr {$keeper_y + 0.02}] [expr {$keeper_y + 0.45}] 0.26
via 1 $drain_x [expr {$keeper_y + 0.45}]
vwire m2 $drain_x [expr {$keeper_y + 0.45}] -0.5
cut 2 $drain_x -0.5
link STARTUP $drain_x -0.5

# SUBSTRATE
# A ring round the block keeps every N+ area within the 20 um of LU.b.
set ring_left -1.5
set ring_right [expr {max($pmos_x1, $keeper_end) + 1.5}]
set ring_top [expr {max($rows_top, $pmos_top, $rf_high + 0.5) + 1.0}]
foreach {x1 y1 x2 y2} [list $ring_left $ring_y $ring_right $ring_y \
                           $ring_left $ring_top $ring_right $ring_top \
                           $ring_left $ring_y $ring_left $ring_top \
                           $ring_right $ring_y $ring_right $ring_top] {
    rect psd [expr {$x1 - 0.22}] [expr {$y1 - 0.22}] [expr {$x2 + 0.22}] [expr {$y2 + 0.22}]
    rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect psc [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

# SPINE COLUMNS
foreach name {A B} {
    set column [spine_x VSS $name]
    stack $column $ring_y 1 4
    mark VSS $ring_y $name
    metal3 VSS [expr {$column - 0.15}] [expr {$column + 0.15}] $ring_y 0.25
    set top 0
    foreach ys [dict values $spine_ys($name)] {
        set top [expr {max($top, [tcl::mathfunc::max {*}$ys])}]
    }
    set index 0
    foreach net $spine_nets($name) {
        set x [expr {$spine_x0($name) + $index * $spine_pitch}]
        incr index
        if {$net eq "-"} {
            stack $x $ring_y 1 4
            vwire m4 $x [expr {$ring_y - 0.15}] [expr {$top + 0.15}]
            metal3 VSS [expr {$x - 0.15}] [expr {$x + 0.15}] $ring_y 0.25
            continue
        }
        if {![dict exists $spine_ys($name) $net]} {
            continue
        }
        set ys [dict get $spine_ys($name) $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $low + 0.8)}]
        vwire m4 $x $low $high
    }
}
check_metal3

# PROBED NETS
# The benches probe these inside the generator, also when a fault is planted in the layout.
foreach net {NBIAS RSRC STARTUP} {
    set y [snap [lindex [dict get $spine_ys(A) $net] 0]]
    set x [snap [spine_x $net A]]
    box ${x}um ${y}um ${x}um ${y}um
    label $net c m4
}

# PORTS
pin VIN 1 m4 [spine_x VIN A] 0.0
pin VSS 2 m1 [expr {$ring_right - 5.0}] $ring_y
pin PBIAS 3 m4 [spine_x PBIAS A] [lindex [dict get $spine_ys(A) PBIAS] 0]
pin NCAS 4 m4 [spine_x NCAS A] [lindex [dict get $spine_ys(A) NCAS] 0]

select top cell
gds write bias_gen.gds
quit -noprompt
