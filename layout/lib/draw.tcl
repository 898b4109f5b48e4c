proc snap {value} {
    return [format "%.3f" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pad {layer x y {width 0.3} {height ""}} {
    if {$height eq ""} {
        set height $width
    }
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# A cut is painted last, over metal pads of 0.3 um, which give it 0.055 um of enclosure.
proc via {level x y {lower_pad 1}} {
    set metals {m1 m2 m3 m4 m5}
    if {$lower_pad} {
        pad [lindex $metals [expr {$level - 1}]] $x $y
    }
    pad [lindex $metals $level] $x $y
    pad via$level $x $y 0.2
}

# Metals between two cuts get 0.5 um of length, or they fall short of the minimum area.
proc stack {x y from to} {
    set metals {m1 m2 m3 m4 m5}
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            pad [lindex $metals [expr {$level - 1}]] $x $y 0.3 0.5
        }
    }
}

proc device {name args} {
    return [magic::gencell_makecell sg13g2::$name {*}$args doports 0]
}

proc place {cell x y {orientation ""}} {
    set x [snap $x]
    set y [snap $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    }
}

proc pin {name index layer x y} {
    set x [snap $x]
    set y [snap $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make $index
    select clear
}
