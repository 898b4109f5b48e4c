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

# SPINE
# Every net that leaves a row has a Metal4 column here. Rows and the tall parts reach it on Metal3.
# Columns marked - are VSS shields between nets that switch and nets that must stay quiet.
set spine_x0 31.0
set spine_pitch 0.8
set spine_nets {VSS VIN PBIAS NCAS - NBIAS - PREF - RSRC - STARTUP - PRECHARGE - PRECHARGE_B - TIMER - RAMP -
    HOLD TRIGGER FLOOR PBIAS_BOOST_SRC PBIAS_REPLICA PBIAS_REPLICA_SRC NCAS_REPLICA NCAS_REPLICA_SRC
    NCAS_REPLICA_FLOOR NCAS_REPLICA_CUT}
set spine_ys [dict create]

proc spine_x {net} {
    set index [lsearch -exact $::spine_nets $net]
    if {$index < 0} {
        error "no spine column for $net"
    }
    return [expr {$::spine_x0 + $index * $::spine_pitch}]
}

# Metal3 from (x, y) to the net's column, with the Via3 there.
proc link {net x y} {
    set column [spine_x $net]
    hwire m3 [expr {min($x, $column) - 0.15}] [expr {max($x, $column) + 0.15}] $y
    cut 3 $column $y
    dict lappend ::spine_ys $net $y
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
    dict lappend ::spine_ys $rail_net $rail_y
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
set resistor_cells [dict create]
foreach {length count} {230 6 255 12} {
    dict set resistor_cells $length [device rhigh w 0.5 l $length nx $count guard 0 bar 0 vias 0]
}
set cap_big [device cap_cmim w 26 l 26]
set cap_timer [device cap_cmim w 8 l 8]
set cap_small [device cap_cmim w 7 l 7]

load bias_gen

# MASTER AND MIRRORS
# The eight units of M4 sit four on each side of M3, so the K = 8 pair shares its centre.
set rows_x0 [expr {$spine_x0 + [llength $spine_nets] * $spine_pitch + 2.0}]
set rail_y 7.0
set row_n1 [concat \
    [list {nmos 1 4 VSS NBIAS HOLD} {nmos 2.5 4 VSS NBIAS PBIAS}] \
    [unit 4 {nmos 2 4 RSRC NBIAS PREF}] \
    [list {nmos 2 4 VSS NBIAS NBIAS}] \
    [unit 4 {nmos 2 4 PREF NBIAS RSRC}] \
    [list {nmos 2 1 VSS NBIAS STARTUP}]]
lassign [row VSS $rail_y $rows_x0 {PBIAS NBIAS RSRC PREF = STARTUP HOLD} $row_n1] row_end channel_top
set rows_x1 $row_end

set rail_y [expr {$channel_top + 1.8}]
set row_n2 [concat \
    [unit 4 {nmos 2.5 4 PBIAS_BOOST_SRC NBIAS PBIAS_REPLICA}] \
    [list {nmos 2 1 TRIGGER NBIAS PRECHARGE} {nmos 1 4 FLOOR NCAS NCAS}] \
    [unit 4 {nmos 1 4 NCAS_REPLICA_FLOOR NCAS_REPLICA NCAS_REPLICA}]]
lassign [row VSS $rail_y $rows_x0 {NCAS FLOOR NBIAS = NCAS_REPLICA NCAS_REPLICA_FLOOR PBIAS_REPLICA PBIAS_BOOST_SRC TRIGGER PRECHARGE} $row_n2] row_end channel_top
set rows_x1 [expr {max($rows_x1, $row_end)}]

# PRECHARGE LOGIC AND CUTS
set rail_y [expr {$channel_top + 1.8}]
set row_n3 [concat \
    [list {nmos 1 1 VSS STARTUP PREF} {nmos 1 1 VSS RAMP RAMP}] \
    [unit 4 {nmos 2.5 1 VSS RAMP TIMER}] \
    [list {nmos 1 1 VSS TIMER TRIGGER} {nmos 1 1 VSS PRECHARGE_B PRECHARGE} {nmos 1 1 HOLD PRECHARGE PRECHARGE_B}] \
    [unit 2 {nmos 2 0.6 VSS PRECHARGE PBIAS_BOOST_SRC}] \
    [unit 2 {nmos 2 0.6 VSS PRECHARGE NCAS_REPLICA_CUT}] \
    [list {nmos 1 0.6 NCAS PRECHARGE NCAS_REPLICA}]]
lassign [row VSS $rail_y $rows_x0 {PREF NCAS = NCAS_REPLICA NCAS_REPLICA_CUT PBIAS_BOOST_SRC STARTUP HOLD TRIGGER PRECHARGE PRECHARGE_B TIMER RAMP} $row_n3] row_end channel_top
set rows_x1 [expr {max($rows_x1, $row_end)}]

# PMOS MIRRORS
# M1, M2 and M9 stay whole and side by side, in one orientation. Halves of 1 um for an M1 M2 M2 M1 order
# left NCAS 21 mV low, because the narrow-width shift of the halves does not reach the 2.5 um M9.
set rail_y [expr {$channel_top + 2.5}]
set row_p1 [concat \
    [list {pmos 2 4 VIN PREF NBIAS} {pmos 2 4 VIN PREF PREF} {pmos 2.5 4 VIN PREF NCAS}] \
    [unit 4 {pmos 2.5 4 NCAS_REPLICA_SRC PREF NCAS_REPLICA}] \
    [list {pmos 1 4 VIN PBIAS PBIAS} {pmos 2 4 VIN PBIAS TIMER}]]
lassign [row VIN $rail_y $rows_x0 {PREF NBIAS NCAS PBIAS = NCAS_REPLICA_SRC NCAS_REPLICA TIMER} $row_p1] row_end channel_top
set rows_x1 [expr {max($rows_x1, $row_end)}]

set rail_y [expr {$channel_top + 2.5}]
set row_p2 [concat \
    [unit 4 {pmos 1 4 PBIAS_REPLICA_SRC PBIAS_REPLICA PBIAS_REPLICA}] \
    [list {pmos 0.5 4 VIN PRECHARGE TIMER} {pmos 1 1 VIN TIMER PRECHARGE} {pmos 1 1 VIN PRECHARGE PRECHARGE_B}] \
    [unit 2 {pmos 2 0.5 VIN PRECHARGE_B PBIAS_REPLICA_SRC}] \
    [list {pmos 0.5 0.5 PBIAS_REPLICA PRECHARGE_B PBIAS}] \
    [unit 2 {pmos 2 0.5 VIN PRECHARGE_B NCAS_REPLICA_SRC}]]
lassign [row VIN $rail_y $rows_x0 {PBIAS = PBIAS_REPLICA PBIAS_REPLICA_SRC NCAS_REPLICA_SRC TIMER PRECHARGE PRECHARGE_B} $row_p2] row_end channel_top
set rows_x1 [expr {max($rows_x1, $row_end)}]
set rows_top $channel_top

# CAPACITORS
# Each plate leaves on the left: the bottom plate through a Metal5 tab, the top plate through TopMetal1
# onto a Metal5 island of its own. Caps are stacked so that no two links share a height.
proc capacitor {cell half top_half x y top_net bottom_net} {
    place $cell $x $y
    set edge [expr {$x - $half}]

    set tab_y [expr {$y - 2.5}]
    rect m5 [expr {$edge - 2.5}] [expr {$tab_y - 0.5}] [expr {$edge + 0.5}] [expr {$tab_y + 0.5}]
    stack [expr {$edge - 2.0}] $tab_y 3 5
    link $bottom_net [expr {$edge - 2.0}] $tab_y

    set island_x [expr {$edge - 1.0}]
    set island_y [expr {$y + 1.5}]
    stack $island_x $island_y 3 5
    pad m5 $island_x $island_y 1.0
    pad via5 $island_x $island_y 0.62
    rect m6 [expr {$island_x - 1.0}] [expr {$island_y - 1.0}] [expr {$x - $top_half + 1.0}] [expr {$island_y + 1.0}]
    link $top_net $island_x $island_y
}

set cap_x [expr {$rows_x0 + 18.0}]
set cap_y [expr {$rows_top + 20.0}]
capacitor $cap_big 13.6 12.8 $cap_x $cap_y PBIAS VIN
set cap_y [expr {$cap_y + 30.0}]
capacitor $cap_big 13.6 12.8 $cap_x $cap_y NCAS VSS
set small_x [expr {$rows_x0 + 9.0}]
set cap_y [expr {$cap_y + 23.0}]
capacitor $cap_small 4.1 3.3 $small_x $cap_y STARTUP VIN
capacitor $cap_timer 4.6 3.8 [expr {$small_x + 16.0}] [expr {$cap_y + 6.0}] TIMER VSS
set cap_y [expr {$cap_y + 12.0}]
capacitor $cap_small 4.1 3.3 $small_x $cap_y PRECHARGE_B VSS
capacitor $cap_small 4.1 3.3 [expr {$small_x + 16.0}] [expr {$cap_y + 6.0}] RAMP VIN

# RESISTOR ARRAYS
# Stripes run up from y = 3. Outer stripes are dummies on VSS. Every string leaves at the bottom.
set stripe_pitch 0.98
set stripe_bottom 3.0

proc resistors {length count x0} {
    set cell [dict get $::resistor_cells $length]
    set middle [expr {$::stripe_bottom + $length / 2.0 + 0.28}]
    place $cell [expr {$x0 + ($count - 1) / 2.0 * $::stripe_pitch}] $middle
    return [list [expr {$::stripe_bottom}] [expr {$::stripe_bottom + $length + 0.56}]]
}

proc stripe {x0 k} {
    return [expr {$x0 + $k * $::stripe_pitch}]
}

proc join_heads {x0 a b y} {
    hwire m1 [expr {[stripe $x0 $a] - 0.23}] [expr {[stripe $x0 $b] + 0.23}] $y 0.3
}

# A string end drops on Metal2 to its own Metal3 line under the arrays.
proc leave {net x y line_y} {
    via 1 $x $y
    vwire m2 $x $line_y $y
    cut 2 $x $line_y
    link $net $x $line_y
}

set ring_y -1.5
proc to_ring {x y} {
    vwire m1 $x $::ring_y $y 0.26
}

# RM: R1 to R4 on stripes 1 to 4, RSRC at the bottom of stripe 1.
set rm_x0 1.0
lassign [resistors 230 6 $rm_x0] rm_low rm_high
join_heads $rm_x0 1 2 $rm_high
join_heads $rm_x0 2 3 $rm_low
join_heads $rm_x0 3 4 $rm_high
leave RSRC [stripe $rm_x0 1] $rm_low 2.0
foreach k {0 4 5} {
    to_ring [stripe $rm_x0 $k] $rm_low
}
via 1 [stripe $rm_x0 0] $rm_high
via 1 [stripe $rm_x0 5] $rm_high
vwire m2 [stripe $rm_x0 0] $rm_low $rm_high
vwire m2 [stripe $rm_x0 5] $rm_low $rm_high
via 1 [stripe $rm_x0 0] $rm_low
via 1 [stripe $rm_x0 5] $rm_low

# RF: R5 to R12 on stripes 1 to 8 from FLOOR, RR: R13 and R14 on stripes 9 and 10.
set rf_x0 8.0
lassign [resistors 255 12 $rf_x0] rf_low rf_high
foreach {a b} {1 2 3 4 5 6 7 8 9 10} {
    join_heads $rf_x0 $a $b $rf_high
}
foreach {a b} {2 3 4 5 6 7} {
    join_heads $rf_x0 $a $b $rf_low
}
leave FLOOR [stripe $rf_x0 1] $rf_low 1.5
leave NCAS_REPLICA_FLOOR [stripe $rf_x0 9] $rf_low 1.0
leave NCAS_REPLICA_CUT [stripe $rf_x0 10] $rf_low 0.5
foreach k {0 8 11} {
    to_ring [stripe $rf_x0 $k] $rf_low
}
foreach k {0 11} {
    via 1 [stripe $rf_x0 $k] $rf_high
    via 1 [stripe $rf_x0 $k] $rf_low
    vwire m2 [stripe $rf_x0 $k] $rf_low $rf_high
}

# START-UP KEEPER
# M32 under M33 in one column, the keeper M34 in a well of its own on KEEP_SRC. All three are turned upright,
# which puts the source and drain pads on the column at x - 0.1 and the gate bar at x + 0.125 to x + 0.285.
# VIN and STARTUP leave at the bottom, KEEP_SRC joins at the top, away from the rows.
set diode_x 22.5
set diode [mos_cell nmos 0.15 100]
set keeper [mos_cell pmos 0.15 250]
set low_y [expr {$stripe_bottom + 50.4}]
set high_y [expr {$low_y + 102.5}]
place $diode $diode_x $low_y 90
place $diode $diode_x $high_y 90

proc end_pad {x y direction} {
    # direction 1 is the top end, -1 the bottom end
    set near [expr {$y + $direction * 0.09}]
    set far [expr {$y + $direction * 0.75}]
    rect m1 [expr {$x - 0.25}] $near [expr {$x + 0.05}] $far
    return [expr {$y + $direction * 0.5}]
}

# Gate to drain at the bottom of each diode, and M32 up to M33 on KEEP_DROP.
foreach y [list $low_y $high_y] {
    rect m1 [expr {$diode_x - 0.18}] [expr {$y - 50.35}] [expr {$diode_x + 0.285}] [expr {$y - 49.7}]
}
vwire m1 [expr {$diode_x - 0.1}] [expr {$low_y + 50.09}] [expr {$high_y - 50.09}] 0.16

set keeper_x 27.0
set keeper_y [expr {$stripe_bottom + 125.4}]
place $keeper $keeper_x $keeper_y 90
set tap_x 25.4
rect nwell 24.6 [expr {$keeper_y - 126.2}] 28.4 [expr {$keeper_y + 126.2}]
rect nsd [expr {$tap_x - 0.22}] [expr {$keeper_y - 125.0}] [expr {$tap_x + 0.22}] [expr {$keeper_y + 125.0}]
rect nsc [expr {$tap_x - 0.15}] [expr {$keeper_y - 124.9}] [expr {$tap_x + 0.15}] [expr {$keeper_y + 124.9}]
vwire m1 $tap_x [expr {$keeper_y - 124.9}] [expr {$keeper_y + 124.9}] 0.3

# KEEP_SRC: top of M33, top of the keeper and its well tap.
set keep_y [expr {$keeper_y + 126.6}]
foreach {x y} [list $diode_x [expr {$high_y + 50.09}] $keeper_x [expr {$keeper_y + 125.09}]] {
    vwire m1 [expr {$x - 0.1}] $y $keep_y 0.16
}
hwire m1 [expr {$diode_x - 0.18}] [expr {$keeper_x - 0.02}] $keep_y 0.3
vwire m1 $tap_x [expr {$keeper_y + 124.9}] $keep_y 0.3

# Keeper gate to VSS at mid length, on Metal2 across the well.
rect m1 [expr {$keeper_x + 0.125}] [expr {$keeper_y - 0.3}] [expr {$keeper_x + 0.6}] [expr {$keeper_y + 0.3}]
via 1 [expr {$keeper_x + 0.45}] $keeper_y 0
hwire m2 [expr {$keeper_x + 0.3}] [spine_x VSS] $keeper_y
stack [spine_x VSS] $keeper_y 2 4
dict lappend spine_ys VSS $keeper_y

# VIN onto the drain of M32 and STARTUP from the keeper's drain, on lines under the arrays.
set pad_y [end_pad $diode_x [expr {$low_y - 50.22}] -1]
via 1 [expr {$diode_x - 0.1}] $pad_y 0
vwire m2 [expr {$diode_x - 0.1}] 0.0 $pad_y
cut 2 [expr {$diode_x - 0.1}] 0.0
link VIN [expr {$diode_x - 0.1}] 0.0
set pad_y [end_pad $keeper_x [expr {$keeper_y - 125.22}] -1]
via 1 [expr {$keeper_x - 0.1}] $pad_y 0
vwire m2 [expr {$keeper_x - 0.1}] -0.5 $pad_y
cut 2 [expr {$keeper_x - 0.1}] -0.5
link STARTUP [expr {$keeper_x - 0.1}] -0.5
set top_y $keep_y

# SUBSTRATE
# A ring round the block and a strip beside M32 and M33 keep every N+ area within the 20 um of LU.b.
set ring_left -1.5
set ring_right [expr {$rows_x1 + 1.5}]
set ring_top [expr {max($top_y + 0.6, $rf_high) + 2.0}]
foreach {x1 y1 x2 y2} [list $ring_left $ring_y $ring_right $ring_y \
                           $ring_left $ring_top $ring_right $ring_top \
                           $ring_left $ring_y $ring_left $ring_top \
                           $ring_right $ring_y $ring_right $ring_top] {
    rect psd [expr {$x1 - 0.22}] [expr {$y1 - 0.22}] [expr {$x2 + 0.22}] [expr {$y2 + 0.22}]
    rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect psc [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}
set strip_x 20.5
rect psd [expr {$strip_x - 0.22}] $ring_y [expr {$strip_x + 0.22}] $ring_top
rect psc [expr {$strip_x - 0.15}] $ring_y [expr {$strip_x + 0.15}] $ring_top
vwire m1 $strip_x $ring_y $ring_top 0.3
stack [spine_x VSS] $ring_y 1 4
dict lappend spine_ys VSS $ring_y

# SPINE COLUMNS
set spine_top 0
foreach ys [dict values $spine_ys] {
    set spine_top [expr {max($spine_top, [tcl::mathfunc::max {*}$ys])}]
}
set index 0
foreach net $spine_nets {
    set x [expr {$spine_x0 + $index * $spine_pitch}]
    incr index
    if {$net eq "-"} {
        stack $x $ring_y 1 4
        vwire m4 $x [expr {$ring_y - 0.15}] [expr {$spine_top + 0.15}]
        continue
    }
    if {![dict exists $spine_ys $net]} {
        continue
    }
    set ys [dict get $spine_ys $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $low + 0.8)}]
    vwire m4 $x $low $high
}

# PORTS
pin VIN 1 m4 [spine_x VIN] 0.0
pin VSS 2 m1 [expr {$ring_right - 5.0}] $ring_y
pin PBIAS 3 m4 [spine_x PBIAS] [lindex [dict get $spine_ys PBIAS] 0]
pin NCAS 4 m4 [spine_x NCAS] [lindex [dict get $spine_ys NCAS] 0]

select top cell
gds write bias_gen.gds
quit -noprompt
