# caps1: common-centroid MIM array of integrator 1, with one ring of dummies

source [file join [file dirname [info script]] lib wiring.tcl]

# a stale caps1.mag would be loaded and drawn over
file delete -force caps1.mag
load caps1
snap internal

# geometry in um
set plate 6.2
set pitch_x 8.2
set track 2.0

# grounded Metal5 beside each top-plate track, per channel. Channels 2 and 4 run along the rows of the
# VBE units, so they keep 5 um: with 1 um there the tp track added 0.3 fF more to the VBE unit than to
# each dVBE unit, and alpha_1 fell by 0.76 %.
array set shield_margin {0 1.0 1 1.0 2 5.0 4 5.0 5 1.0 6 1.0}
set channel_mid [expr {2*$track + 1.64 + 2*0.84}]
set ring 3.0

# one unit, copied everywhere
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim unit0 w 5 l 5
set unit [instance list celldef unit0]
select cell unit0
delete

# plate origins of columns -1..6 and rows -1..6; channel c sits below row c
for {set column -1} {$column <= 6} {incr column} {
    set x($column) [expr {($column + 1) * $pitch_x}]
}
set y(-1) 0.0
for {set row 0} {$row <= 6} {incr row} {
    set gap [expr {$row == 3 ? $channel_mid : $track + 2*$shield_margin($row) + 1.2}]
    set channel_bottom($row) [expr {$y([expr {$row - 1}]) + $plate}]
    set y($row) [expr {$channel_bottom($row) + $gap}]
}
set left [expr {$x(-1) - $ring}]
set right [expr {$x(6) + $plate + $ring}]
set bottom [expr {$y(-1) - $ring}]
set top [expr {$y(6) + $plate + $ring}]

# placement from row 0 up, N the point mirror of P about the centre
#   D dVBE unit, S VBE unit, I integration unit, lower case N
set pattern {
    {D d D d D d}
    {d D d D d D}
    {I I S I I I}
    {i i i s i i}
    {d D d D d D}
    {D d D d D d}
}

# plate nets, and the channel that takes each top plate (c below row c)
array set top_net {D tp d tn S tp s tn I vgp i vgn}
array set bottom_net {D bdp d bdn S bsp s bsn I outn i outp}

set count 0
for {set row -1} {$row <= 6} {incr row} {
    for {set column -1} {$column <= 6} {incr column} {
        box values [um $x($column)] [um $y($row)] [um $x($column)] [um $y($row)]
        getcell $unit
        identify C[incr count]
    }
}

# dummy ring metal5, with shields under the top-plate channels
rect m5 $left $bottom $right [expr {$y(-1) + $plate}]
rect m5 $left $y(6) $right $top
rect m5 $left $bottom [expr {$x(-1) + $plate}] $top
rect m5 [expr {$x(6)}] $bottom $right $top
foreach row {0 1 2 4 5 6} {
    set center [expr {($channel_bottom($row) + $y($row)) / 2.0}]
    set half [expr {$track / 2.0 + $shield_margin($row)}]
    rect m5 $x(-1) [expr {$center - $half}] [expr {$x(6) + $plate}] [expr {$center + $half}]
}

array set stub_channel {
    0,tp 0 0,tn 1  1,tn 1 1,tp 2  2,tp 2 2,vgp 3
    3,vgn 3 3,tn 4  4,tn 4 4,tp 5  5,tp 5 5,tn 6
}

# top-plate tracks in the channels
proc track_y {channel net} {
    global channel_bottom y channel_mid track
    if {$channel != 3} {
        set center [expr {($channel_bottom($channel) + $y($channel)) / 2.0}]
        return [list [expr {$center - $track / 2.0}] [expr {$center + $track / 2.0}]]
    }
    if {$net == "vgp"} {
        set low [expr {$channel_bottom(3) + 0.84}]
    } else {
        set low [expr {$y(3) - 0.84 - $track}]
    }
    return [list $low [expr {$low + $track}]]
}

set spine_left [list [expr {$x(-1) + 1.0}] [expr {$x(-1) + $plate - 1.0}]]
set spine_right [list [expr {$x(6) + 1.0}] [expr {$x(6) + $plate - 1.0}]]
foreach {channel net} {0 tp 2 tp 5 tp 1 tn 4 tn 6 tn} {
    lassign [track_y $channel $net] y1 y2
    if {$net == "tp"} {
        lassign $spine_left x1 x2
        rect m6 $x1 $y1 [expr {$x(5) + $plate}] $y2
        rect via6 $x1 $y1 $x2 $y2
    } else {
        lassign $spine_right x1 x2
        rect m6 $x(0) $y1 $x2 $y2
        rect via6 $x1 $y1 $x2 $y2
    }
}
lassign [track_y 0 tp] low
lassign [track_y 5 tp] - high
rect m7 [lindex $spine_left 0] $low [lindex $spine_left 1] $high
pin tp m7 [lindex $spine_left 0] $low [lindex $spine_left 1] $high
lassign [track_y 1 tn] low
lassign [track_y 6 tn] - high
rect m7 [lindex $spine_right 0] $low [lindex $spine_right 1] $high
pin tn m7 [lindex $spine_right 0] $low [lindex $spine_right 1] $high

lassign [track_y 3 vgp] y1 y2
rect m6 $left $y1 [expr {$x(5) + $plate}] $y2
pin vgp m6 $left $y1 [expr {$left + 2.0}] $y2
lassign [track_y 3 vgn] y1 y2
rect m6 $x(0) $y1 $right $y2
pin vgn m6 [expr {$right - 2.0}] $y1 $right $y2

# top-plate stubs
for {set row 0} {$row <= 5} {incr row} {
    for {set column 0} {$column <= 5} {incr column} {
        set kind [lindex $pattern $row $column]
        set net $top_net($kind)
        set xc [expr {$x($column) + $plate / 2.0}]
        set yc [expr {$y($row) + $plate / 2.0}]
        lassign [track_y $stub_channel($row,$net) $net] y1 y2
        if {$y1 < $yc} {
            rect m6 [expr {$xc - $track / 2.0}] $y1 [expr {$xc + $track / 2.0}] $yc
        } else {
            rect m6 [expr {$xc - $track / 2.0}] $yc [expr {$xc + $track / 2.0}] $y2
        }
    }
}

# dummy top plates to their own ring through TopVia1
for {set row -1} {$row <= 6} {incr row} {
    for {set column -1} {$column <= 6} {incr column} {
        if {$row >= 0 && $row <= 5 && $column >= 0 && $column <= 5} continue
        set xc [expr {$x($column) + $plate / 2.0}]
        set yc [expr {$y($row) + $plate / 2.0}]
        if {$column == -1} {
            set via [list [expr {$left + 0.7}] [expr {$yc - 0.5}] [expr {$left + 1.7}] [expr {$yc + 0.5}]]
        } elseif {$column == 6} {
            set via [list [expr {$right - 1.7}] [expr {$yc - 0.5}] [expr {$right - 0.7}] [expr {$yc + 0.5}]]
        } elseif {$row == -1} {
            set via [list [expr {$xc - 0.5}] [expr {$bottom + 0.7}] [expr {$xc + 0.5}] [expr {$bottom + 1.7}]]
        } else {
            set via [list [expr {$xc - 0.5}] [expr {$top - 1.7}] [expr {$xc + 0.5}] [expr {$top - 0.7}]]
        }
        lassign $via x1 y1 x2 y2
        set xm [expr {($x1 + $x2) / 2.0}]
        set ym [expr {($y1 + $y2) / 2.0}]
        rect m6 [expr {min($xm, $xc) - 1.0}] [expr {min($ym, $yc) - 1.0}] \
            [expr {max($xm, $xc) + 1.0}] [expr {max($ym, $yc) + 1.0}]
        rect via5 $x1 $y1 $x2 $y2
    }
}

# substrate tie under the ring corner, so the plates' substrate capacitance returns to vss
set x1 [expr {$left + 0.5}]
set y1 [expr {$bottom + 0.4}]
rect psd $x1 $y1 [expr {$x1 + 2.0}] [expr {$y1 + 1.0}]
rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x1 + 1.8}] [expr {$y1 + 0.8}]
foreach metal {m1 m2 m3 m4} {
    rect $metal [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x1 + 1.9}] [expr {$y1 + 0.9}]
}
foreach via {via1 via2 via3 via4} {
    rect $via [expr {$x1 + 0.6}] [expr {$y1 + 0.3}] [expr {$x1 + 1.4}] [expr {$y1 + 0.7}]
}
pin vss m5 $left $bottom [expr {$left + 2.0}] [expr {$bottom + 2.0}]

# bottom-plate lines on Metal4 under each row, P to the left and N to the right
proc line_y {row low} {
    global y plate
    if {$low} {
        return [list [expr {$y($row) + 0.9}] [expr {$y($row) + 2.1}]]
    }
    return [list [expr {$y($row) + $plate - 2.1}] [expr {$y($row) + $plate - 0.9}]]
}

set trunk_left [list [expr {$x(-1) + 2.6}] [expr {$x(-1) + 3.6}]]
set trunk_right [list [expr {$x(6) + $plate - 3.6}] [expr {$x(6) + $plate - 2.6}]]
array set line_low {0 D 1 D 4 D 5 D 2 S 3 i}
array set line_high {0 d 1 d 4 d 5 d 2 I 3 s}
for {set row 0} {$row <= 5} {incr row} {
    foreach low {1 0} {
        set kind [expr {$low ? $line_low($row) : $line_high($row)}]
        set net $bottom_net($kind)
        lassign [line_y $row $low] y1 y2
        set columns {}
        for {set column 0} {$column <= 5} {incr column} {
            if {[lindex $pattern $row $column] == $kind} {lappend columns $column}
        }
        set first [expr {$x([lindex $columns 0]) - 1.2}]
        set last [expr {$x([lindex $columns end]) + $plate / 2.0 + 0.6}]
        set left_side [string is upper $kind]
        switch $net {
            bdp {rect m4 [lindex $trunk_left 0] $y1 $last $y2
                 rect via3 [expr {[lindex $trunk_left 0] + 0.1}] [expr {$y1 + 0.1}] \
                     [expr {[lindex $trunk_left 1] - 0.1}] [expr {$y2 - 0.1}]}
            bdn {rect m4 $first $y1 [lindex $trunk_right 1] $y2
                 rect via3 [expr {[lindex $trunk_right 0] + 0.1}] [expr {$y1 + 0.1}] \
                     [expr {[lindex $trunk_right 1] - 0.1}] [expr {$y2 - 0.1}]}
            default {
                if {$left_side} {
                    rect m4 $left $y1 $last $y2
                    pin $net m4 $left $y1 [expr {$left + 1.0}] $y2
                } else {
                    rect m4 $first $y1 $right $y2
                    pin $net m4 [expr {$right - 1.0}] $y1 $right $y2
                }
            }
        }
        # Via4 must keep 0.81 um from the MIM, so each plate has a tab to the left for it
        foreach column $columns {
            rect m5 [expr {$x($column) - 1.2}] $y1 $x($column) $y2
            rect via4 [expr {$x($column) - 1.0}] [expr {$y1 + 0.1}] [expr {$x($column) - 0.4}] [expr {$y2 - 0.1}]
        }
    }
}

# dVBE trunks on Metal3 under the dummy columns
lassign [line_y 5 1] - high
rect m3 [lindex $trunk_left 0] $bottom [lindex $trunk_left 1] $high
pin bdp m3 [lindex $trunk_left 0] $bottom [lindex $trunk_left 1] [expr {$bottom + 1.0}]
lassign [line_y 0 0] low
rect m3 [lindex $trunk_right 0] $low [lindex $trunk_right 1] $top
pin bdn m3 [lindex $trunk_right 0] [expr {$top - 1.0}] [lindex $trunk_right 1] $top

select top cell
puts "caps1 size [box width] x [box height]"
drc check
drc catchup
foreach {why boxes} [drc listall why] {puts "drc: $why [llength $boxes] [lindex $boxes 0]"}
writeall force caps1 $unit
quit -noprompt
