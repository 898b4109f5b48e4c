drc off
units microns
source [file join [file dirname [info script]] lib draw.tcl]

# DEVICES
# Short units get a 2.4 um pitch so that each tap lands over its own switch.
set pitch 2.4
set long_pitch 0.98
set long_units [device rhigh w 0.5 l 148.6 nx 24 guard 0 bar 0 vias 0]
set short_units [device rhigh w 0.5 l 8.3 nx 20 res_spacing [expr {$pitch - 0.5}] guard 0 bar 0 vias 0]
set nmos [device sg13_hv_nmos w 0.5 l 0.6 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 botc 0]
set pmos [device sg13_hv_pmos w 0.5 l 0.5 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 botc 0]
set cap_vout [device cap_cmim w 32.7 l 32.7]
set cap_vss [device cap_cmim w 29.4 l 29.4]

load divider

# SHORT UNITS
# Stripe 0 and 19 are dummies, stripe j carries RS, RB in string order from tap0.
set short_y 8.8
set short_top [expr {$short_y + 4.39}]
set short_bottom [expr {$short_y - 4.39}]
place $short_units [expr {9.5 * $pitch}] $short_y

proc short_x {j} {
    return [expr {$j * $::pitch}]
}

for {set k 1} {$k <= 17} {incr k} {
    set head [expr {$k % 2 == 0 ? $short_top : $short_bottom}]
    hwire m1 [expr {[short_x $k] - 0.23}] [expr {[short_x [expr {$k + 1}]] + 0.23}] $head 0.3
}
hwire m1 [expr {0.5 * $pitch - 0.15}] [expr {[short_x 1] + 0.23}] $short_top 0.3
foreach j {0 1 18 19} {
    via 1 [short_x $j] $short_top
}
foreach j {0 19} {
    via 1 [short_x $j] $short_bottom
}

# LONG UNITS
# Stripes 0 and 23 are dummies, RT0..RT9 sit on 1..10 and RU0..RU11 on 11..22.
set long_x0 -25.0
set long_top 17.0
set long_bottom [expr {$long_top - 2 * 74.54}]
place $long_units [expr {$long_x0 + 11.5 * $long_pitch}] [expr {$long_top - 74.54}]

proc long_x {p} {
    return [expr {$::long_x0 + $p * $::long_pitch}]
}

foreach {left right} {2 3 4 5 6 7 8 9 12 13 14 15 16 17 18 19 20 21 22 23} {
    hwire m1 [expr {[long_x $left] - 0.23}] [expr {[long_x $right] + 0.23}] $long_top 0.3
}
foreach {left right} {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22} {
    hwire m1 [expr {[long_x $left] - 0.23}] [expr {[long_x $right] + 0.23}] $long_bottom 0.3
}
foreach p {0 1 10 11 23} {
    via 1 [long_x $p] $long_top
}
foreach p {0 23} {
    via 1 [long_x $p] $long_bottom
}
vwire m2 [long_x 0] $long_bottom $long_top
vwire m2 [long_x 23] $long_bottom $long_top

# STRING ENDS
# tap0 and bottom3 join the two arrays, VOUT runs down the gap between them to the bottom plate of CT.
vwire m2 [short_x 1] $short_top 14.4
via 2 [short_x 1] 14.4
hwire m3 [short_x 1] [long_x 10] 14.4
via 2 [long_x 10] 14.4
vwire m2 [long_x 10] 14.4 $long_top

vwire m2 [short_x 18] $short_top 15.0
via 2 [short_x 18] 15.0
hwire m3 [short_x 18] [long_x 11] 15.0
via 2 [long_x 11] 15.0
vwire m2 [long_x 11] 15.0 $long_top

set vout_x -1.7
set vout_y -62.0
vwire m2 [long_x 1] 15.6 $long_top
via 2 [long_x 1] 15.6
hwire m3 [long_x 1] $vout_x 15.6
via 3 $vout_x 15.6
vwire m4 $vout_x $vout_y 15.6
via 4 $vout_x $vout_y
hwire m5 [expr {$vout_x - 0.15}] 6.5 $vout_y 0.8

# TAP TREE
# Row b holds the switches of bit b. Each switch has its drain on a vertical Metal2 line from above,
# its gate on a Metal3 bus (TRIMB above TRIMT), and the sources of a pair join on Metal1 below the row.
set row_pitch 4.0
set bus_x0 39.4
set drains {}
for {set k 0} {$k < 16} {incr k} {
    lappend drains [expr {($k + 0.5) * $pitch}]
}

for {set k 0} {$k < 16} {incr k} {
    set x [lindex $drains $k]
    set head [expr {$k % 2 == 0 ? $short_top : $short_bottom}]
    via 1 $x $head
    vwire m2 $x $head -0.095
}

for {set bit 0} {$bit < 4} {incr bit} {
    set y [expr {-$bit * $row_pitch}]
    set next {}
    foreach {x_even x_odd} $drains {
        foreach x [list $x_even $x_odd] bus_y [list [expr {$y + 1.2}] [expr {$y + 1.8}]] {
            set center [expr {$x + 0.49}]
            place $nmos $center $y
            via 1 $x [expr {$y - 0.095}] 0
            rect m1 [expr {$center - 0.28}] [expr {$y + 0.295}] [expr {$center + 0.28}] [expr {$y + 0.6}]
            via 1 $center [expr {$y + 0.45}] 0
            vwire m2 $center [expr {$y + 0.45}] $bus_y
            via 2 $center $bus_y
            vwire m1 [expr {$center + 0.49}] [expr {$y - 0.275}] [expr {$y - 1.2}] 0.26
        }
        set source [expr {$x_even + 0.98}]
        hwire m1 [expr {$source - 0.13}] [expr {$x_odd + 1.11}] [expr {$y - 1.2}] 0.3
        if {$bit < 3} {
            via 1 $source [expr {$y - 1.2}] 0
            vwire m2 $source [expr {$y - 1.2}] [expr {$y - $row_pitch - 0.095}]
            lappend next $source
        }
    }
    foreach bus_y [list [expr {$y + 1.2}] [expr {$y + 1.8}]] side {0 1} {
        set index [expr {2 * $bit + $side}]
        set first [expr {[lindex $drains $side] + 0.49}]
        hwire m3 [expr {$first - 0.15}] [expr {$bus_x0 + 0.6 * $index + 0.15}] $bus_y
    }
    if {$bit == 3} {
        set fb_left [expr {[lindex $drains 0] + 0.98}]
        set fb_y [expr {$y - 1.2}]
    }
    set drains $next
}

# TRIM INVERTERS
# Inverter 2b drives TRIMB of bit b from TRIMb, inverter 2b+1 drives TRIMT from TRIMB.
# PMOS are mirrored so that both gates face the link between the rows.
set inverter_x0 20.0
set pmos_y -17.0
set nmos_y -19.2
set link_y [expr {($pmos_y + $nmos_y) / 2.0}]
for {set i 0} {$i < 8} {incr i} {
    set center [expr {$inverter_x0 + $i * $pitch}]
    set drain [expr {$center - 0.49}]
    set track [expr {-21.8 - 0.6 * $i}]
    set column [expr {$bus_x0 + 0.6 * $i}]
    set bit [expr {$i / 2}]
    set bus_y [expr {-$bit * $row_pitch + ($i % 2 == 0 ? 1.2 : 1.8)}]
    place $pmos [expr {$center - 0.05}] $pmos_y v
    place $nmos $center $nmos_y
    vwire m1 $center [expr {$nmos_y + 0.295}] [expr {$pmos_y - 0.295}] 0.3
    vwire m1 [expr {$center + 0.39}] [expr {$pmos_y + 0.275}] [expr {$pmos_y + 1.3}] 0.26
    vwire m1 [expr {$center + 0.49}] [expr {$nmos_y - 0.275}] -20.8 0.26
    via 1 $drain [expr {$pmos_y + 0.095}] 0
    via 1 $drain [expr {$nmos_y - 0.095}] 0
    vwire m2 $drain [expr {$pmos_y + 0.095}] $track
    via 2 $drain $track
    hwire m3 $drain $column $track
    via 2 $column $track
    vwire m2 $column $track $bus_y
    via 2 $column $bus_y
    if {$i % 2 == 0} {
        via 2 $drain $link_y
        hwire m3 $drain [expr {$center + $pitch}] $link_y
    } else {
        stack $center $link_y 1 3
    }
}

# WELLS AND TIES
# The substrate ring keeps every NMOS within the 20 um of LU.b, the n-well strip is VIN.
set ring_left -1.0
set ring_right 47.5
set ring_top 2.6
set ring_bottom -20.8
foreach {x1 y1 x2 y2} [list $ring_left $ring_top $ring_right $ring_top \
                           $ring_left $ring_bottom $ring_right $ring_bottom \
                           $ring_left $ring_bottom $ring_left $ring_top \
                           $ring_right $ring_bottom $ring_right $ring_top] {
    rect psd [expr {$x1 - 0.22}] [expr {$y1 - 0.22}] [expr {$x2 + 0.22}] [expr {$y2 + 0.22}]
    rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect psc [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

set tap_y [expr {$pmos_y + 1.3}]
set tap_left [expr {$inverter_x0 - 1.2}]
set tap_right [expr {$inverter_x0 + 7 * $pitch + 1.2}]
rect nwell [expr {$tap_left - 0.47}] [expr {$pmos_y - 0.775}] [expr {$tap_right + 0.47}] [expr {$tap_y + 0.62}]
rect nsd [expr {$tap_left - 0.07}] [expr {$tap_y - 0.22}] [expr {$tap_right + 0.07}] [expr {$tap_y + 0.22}]
rect m1 [expr {$tap_left - 0.05}] [expr {$tap_y - 0.15}] [expr {$tap_right + 0.05}] [expr {$tap_y + 0.15}]
rect nsc $tap_left [expr {$tap_y - 0.15}] $tap_right [expr {$tap_y + 0.15}]

# Dummies of both arrays go to VSS on the ring.
foreach x [list [short_x 0] [short_x 19]] {
    vwire m2 $x $short_top $ring_top
    via 1 $x $ring_top 0
}
foreach p {0 23} {
    via 1 [long_x $p] $ring_top 0
}
hwire m1 [expr {[long_x 0] - 0.15}] $ring_left $ring_top 0.3

# COMPENSATION
# CB sits under the ring and CT under CB. FB reaches both top plates on TopMetal1.
set cap_x [expr {9.5 * $pitch}]
place $cap_vss $cap_x -42.8
place $cap_vout $cap_x -77.05

stack $cap_x $fb_y 1 5
pad m5 $cap_x $fb_y 1.0
pad via5 $cap_x $fb_y 0.62
vwire m6 $cap_x -70.0 [expr {$fb_y + 1.0}] 2.0

stack 10.0 $ring_bottom 1 5
vwire m5 10.0 -28.0 $ring_bottom 0.6

# PORTS
pin VIN 1 m1 [expr {$inverter_x0 + 0.39}] [expr {$pmos_y + 0.8}]
pin VSS 2 m1 -10.0 $ring_top
pin VOUT 3 m3 -10.0 15.6
for {set bit 0} {$bit < 4} {incr bit} {
    pin TRIM$bit [expr {4 + $bit}] m1 [expr {$inverter_x0 + 2 * $bit * $pitch}] $link_y
}
pin FB 8 m1 [expr {$fb_left + 1.0}] $fb_y

select top cell
gds write divider.gds
quit -noprompt
