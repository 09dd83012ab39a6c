proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

proc level_of {net type} {
    global level
    foreach key [list $net:$type $net] {
        if {[info exists level($key)]} {return $key}
    }
    error "no level for $net"
}

# Metal2 strap from a terminal to its level, with the Via2 there
proc strap {key x from} {
    global level span
    set y $level($key)
    if {$y < $from} {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] $from
    } else {
        rect m2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] [expr {$y + 0.2}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    lappend span($key) $x
}
