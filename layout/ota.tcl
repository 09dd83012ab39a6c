set top ota
units microns
snap internal

# Magic writes no EXTBlock on its own rppd, so the bias resistor is the kit's PCell, read as GDS
set rppd_script {
import pya
layout = pya.Layout()
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev")
declaration = library.layout().pcell_declaration("rppd")
values = {p.name: p.default for p in declaration.get_parameters()}
values.update({"w": "0.5u", "l": "20u", "b": "3"})
variant = layout.add_pcell_variant(library, declaration.id(), [values[p.name] for p in declaration.get_parameters()])
top = layout.create_cell("rppd_rf")
top.insert(pya.CellInstArray(variant, pya.Trans()))
top.flatten(True)
contacts = sorted(s.bbox().to_dtype(layout.dbu) for s in top.shapes(layout.layer(6, 0)).each())
with open("rppd_rf.pins", "w") as pins:
    for box in contacts:
        pins.write("%.3f %.3f\n" % (box.center().x, box.center().y))
layout.write("rppd_rf.gds")
}
set file [open rppd_rf.py w]
puts $file $rppd_script
close $file
exec env KLAYOUT_PATH=$env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r rppd_rf.py
gds readonly true
gds read rppd_rf.gds

load $top

# geometry (um)
set gap 0.8
set pitch 0.6
set margin 1.0
set trunk_gap 2.0
set column 1.2

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc via1_at {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# labels and bounding box of a generated device, read back from its saved cell
proc device_shape {def} {
    global top
    load $def
    select top cell
    set bbox [box values]
    load $top
    set labels {}
    set file [open $def.mag]
    foreach line [split [read $file] "\n"] {
        if {[lindex $line 0] eq "rlabel"} {
            dict set labels [lindex $line 7] [list [expr {[lindex $line 2] * 0.005}] [expr {[lindex $line 3] * 0.005}]]
        }
    }
    close $file
    return [list $bbox $labels]
}

# one generated cell per device size, reused by every device of that size
set shapes [dict create]
proc make_device {kind w l nf} {
    global shapes top
    set key "$kind $w $l $nf"
    if {[dict exists $shapes $key]} { return [dict get $shapes $key] }
    set scratch scratch[dict size $shapes]
    load $scratch
    box 0 0 0 0
    if {$kind eq "rppd"} {
        load rppd_rf
        select top cell
        set bbox [box values]
        load $top
        set file [open rppd_rf.pins]
        set pins [split [string trim [read $file]] "\n"]
        close $file
        set shape [list rppd_rf $bbox [dict create D [lindex $pins 0] S [lindex $pins 1]]]
        dict set shapes $key $shape
        return $shape
    }
    magic::gencell sg13g2::sg13_lv_$kind M0 w $w l $l nf $nf botc 0 viasrc 0 viadrn 0 viagate 0
    set def [lindex [cellname list children $scratch] 0]
    load $def
    save $def
    set shape [list $def {*}[device_shape $def]]
    dict set shapes $key $shape
    return $shape
}

# rows from bottom to top: name, device type, nwell net (or none), devices
# each device: instance kind w l nf drain gate source
set rows {
    {nbias nmos {} {
        {MNBS nmos 8 2 2 xs vbn vss}
        {MNSC nmos 4 0.5 1 vbn vcr xs}
        {MNBP nmos 8 2 2 vcp vbn vss}
        {MNBR nmos 8 2 2 xr vbn vss}
        {MNRC nmos 4 0.5 1 cmref vcr xr}
        {MNFD nmos 4 0.5 1 vcr vcr vrf}
        {RF rppd 0.5 20 1 vss {} vrf}
    }}
    {nchop nmos {} {
        {MNIA1 nmos 1 0.13 1 inp cha ga}
        {MNIB2 nmos 1 0.13 1 inn chb ga}
        {MNIB1 nmos 1 0.13 1 inp chb gb}
        {MNIA2 nmos 1 0.13 1 inn cha gb}
    }}
    {nboost nmos {} {
        {MNXAD nmos 4 2 1 xma xma vss}
        {MNXAO nmos 4 2 1 gxa xma vss}
        {MNXSA1 nmos 1 0.13 1 fa cha xsa}
        {MNXSB2 nmos 1 0.13 1 fa chb xsb}
        {MNXOA1 nmos 4 0.13 1 gxa cha gca}
        {MNXOB2 nmos 4 0.13 1 gxb chb gca}
        {MNXOA2 nmos 4 0.13 1 gxa chb gcb}
        {MNXOB1 nmos 4 0.13 1 gxb cha gcb}
        {MNXSA2 nmos 1 0.13 1 fb chb xsa}
        {MNXSB1 nmos 1 0.13 1 fb cha xsb}
        {MNXBO nmos 4 2 1 gxb xmb vss}
        {MNXBD nmos 4 2 1 xmb xmb vss}
    }}
    {nsink nmos {} {
        {MNSA_1 nmos 8 2 4 sa vbn vss}
        {MNSB_1 nmos 8 2 4 sb vbn vss}
        {MNSB_2 nmos 8 2 4 sb vbn vss}
        {MNSA_2 nmos 8 2 4 sa vbn vss}
    }}
    {nfold nmos {} {
        {MNFA1 nmos 2 0.13 1 sa cha fa}
        {MNFB2 nmos 2 0.13 1 sb chb fa}
        {MNCA nmos 4 0.5 2 outn gca fa}
        {MNCB nmos 4 0.5 2 outp gcb fb}
        {MNFB1 nmos 2 0.13 1 sa chb fb}
        {MNFA2 nmos 2 0.13 1 sb cha fb}
    }}
    {pinput pmos tail {
        {MPDL pmos 4 0.5 1 tail tail tail}
        {MPA_1 pmos 4 0.5 2 sa ga tail}
        {MPB_1 pmos 4 0.5 2 sb gb tail}
        {MPB_2 pmos 4 0.5 2 sb gb tail}
        {MPA_2 pmos 4 0.5 2 sa ga tail}
        {MPDR pmos 4 0.5 1 tail tail tail}
    }}
    {pboost pmos vdd {
        {MPXAT pmos 1 1 2 xta ib vdd}
        {MPXA1 pmos 6 0.5 1 gxa xsa xta}
        {MPXA2 pmos 6 0.5 1 xma vrf xta}
        {MPXB2 pmos 6 0.5 1 xmb vrf xtb}
        {MPXB1 pmos 6 0.5 1 gxb xsb xtb}
        {MPXBT pmos 1 1 2 xtb ib vdd}
    }}
    {pcasc pmos vdd {
        {MPLA1 pmos 2 0.13 1 pa cha_n ca}
        {MPLB2 pmos 2 0.13 1 pb chb_n ca}
        {MPCA pmos 4 0.5 4 outn vcp ca}
        {MPCB pmos 4 0.5 4 outp vcp cb}
        {MPLB1 pmos 2 0.13 1 pa chb_n cb}
        {MPLA2 pmos 2 0.13 1 pb cha_n cb}
    }}
    {pload pmos vdd {
        {MPLA_1 pmos 8 1 2 pa cmc vdd}
        {MPLB_1 pmos 8 1 2 pb cmc vdd}
        {MPLB_2 pmos 8 1 2 pb cmc vdd}
        {MPLA_2 pmos 8 1 2 pa cmc vdd}
    }}
    {pbias pmos vdd {
        {MPIB pmos 1 1 5 ib ib vdd}
        {MPBN pmos 1 1 2 vbn ib vdd}
        {MPBF pmos 1 1 2 vcr ib vdd}
        {MPT pmos 1 1 8 tail ib vdd}
        {MPCT pmos 2 1 1 yp vcp vdd}
        {MPCD pmos 4 0.5 2 vcp vcp yp}
        {MPRL pmos 8 1 2 zr cmref vdd}
        {MPRC pmos 4 0.5 2 cmref vcp zr}
    }}
}

# differential pairs, a side first
set pairs {
    {sa sb} {fa fb} {pa pb} {ca cb} {outn outp} {ga gb} {inp inn}
    {gca gcb} {gxa gxb} {xsa xsb} {xma xmb} {xta xtb} {cha chb} {cha_n chb_n}
}
set ports {vdd vss inp inn outp outn ib cmc cmref cha cha_n chb chb_n}

# a channel's tracks are a mirror image: a nets outward on one side, b nets on the other,
# and the tie net in the middle; a free track lies next to every track of a pair, because
# coupling between the folding nodes and the booster nets cost phase margin in one chop state
proc paired {nets {tie ""}} {
    global pairs
    set a_side {}
    set b_side {}
    set middle {}
    foreach net $nets {
        set partner ""
        foreach pair $pairs {
            if {$net in $pair && [lindex $pair 0] in $nets && [lindex $pair 1] in $nets} {
                set partner $pair
            }
        }
        if {$partner ne ""} {
            if {[lindex $partner 0] ni $a_side} {
                set a_side [linsert $a_side 0 [lindex $partner 0]]
                lappend b_side [lindex $partner 1]
            }
        } elseif {$net ne $tie} {
            lappend middle $net
        }
    }
    if {$tie in $nets} {
        set middle [linsert $middle [expr {[llength $middle] / 2}] $tie]
    }
    if {[llength $a_side] > 0} {
        set middle [concat - $middle -]
    }
    set a_spread {}
    foreach net $a_side { lappend a_spread $net - }
    set b_spread {}
    foreach net $b_side { lappend b_spread - $net }
    return [concat [lrange $a_spread 0 end-1] $middle [lrange $b_spread 1 end]]
}

# track nets of each channel: gates of the row below, drains, sources and ties of the row above
set nrows [llength $rows]
for {set c 0} {$c <= $nrows} {incr c} {
    dict set tracks $c low {}
    dict set tracks $c high {}
}
set r 0
foreach row $rows {
    lassign $row row_name kind well devices
    set tie [expr {$kind eq "nmos" ? "vss" : $well}]
    set down [list $tie]
    set up {}
    foreach device $devices {
        lassign $device name dkind w l nf drain gate source
        foreach net [list $drain $source] {
            if {$net ne "" && $net ni $down} { lappend down $net }
        }
        if {$gate ne "" && $gate ni $up} { lappend up $gate }
    }
    dict set tracks $r high [paired $down $tie]
    dict set tracks [expr {$r + 1}] low [paired $up]
    incr r
}

# vertical plan: channel c lies below row c
set y 0.0
for {set c 0} {$c <= $nrows} {incr c} {
    set low [dict get $tracks $c low]
    set high [dict get $tracks $c high]
    set height [expr {max(3.0, 2 * $margin + $pitch * ([llength $low] + [llength $high] + 1))}]
    set i 0
    foreach net $low {
        if {$net ne "-"} {
            dict set track_y $c low $net [expr {$y + $margin + $i * $pitch}]
        }
        incr i
    }
    set i 0
    foreach net $high {
        if {$net ne "-"} {
            dict set track_y $c high $net [expr {$y + $height - $margin - $i * $pitch}]
        }
        incr i
    }
    set y [expr {$y + $height}]
    if {$c < $nrows} {
        set row_bottom($c) $y
        set tallest 0.0
        foreach device [lindex $rows $c 3] {
            lassign $device name dkind w l nf
            lassign [lindex [make_device $dkind $w $l $nf] 1] x1 y1 x2 y2
            set tallest [expr {max($tallest, $y2 - $y1)}]
        }
        set y [expr {$y + $tallest}]
        set row_top($c) $y
    }
}

# row widths, so that every row is centred on x = 0
set max_half 0.0
set r 0
foreach row $rows {
    lassign $row row_name kind well devices
    set tap_width [expr {$kind eq "nmos" ? 0.3 : 1.0}]
    set width $tap_width
    foreach device $devices {
        lassign $device name dkind w l nf
        lassign [lindex [make_device $dkind $w $l $nf] 1] x1 y1 x2 y2
        set width [expr {$width + ($x2 - $x1) + 2 * $gap + $tap_width}]
    }
    set row_half($r) [expr {$width / 2.0}]
    set max_half [expr {max($max_half, $width / 2.0)}]
    incr r
}

# stubs: channel half net x y_from
set stubs {}
proc tap {kind net x y c} {
    global stubs
    if {$kind eq "nmos"} {
        rect psc [expr {$x - 0.08}] [expr {$y + 0.3}] [expr {$x + 0.08}] [expr {$y + 1.3}]
        rect psd [expr {$x - 0.15}] [expr {$y + 0.23}] [expr {$x + 0.15}] [expr {$y + 1.37}]
        rect m1 [expr {$x - 0.13}] [expr {$y + 0.25}] [expr {$x + 0.13}] [expr {$y + 1.35}]
    } else {
        rect nsc [expr {$x - 0.43}] [expr {$y + 0.3}] [expr {$x + 0.43}] [expr {$y + 1.3}]
        rect nsd [expr {$x - 0.5}] [expr {$y + 0.23}] [expr {$x + 0.5}] [expr {$y + 1.37}]
        rect m1 [expr {$x - 0.48}] [expr {$y + 0.25}] [expr {$x + 0.48}] [expr {$y + 1.35}]
    }
    lappend stubs [list $c high $net $x [expr {$y + 0.8}]]
}

# devices and ties
set r 0
foreach row $rows {
    lassign $row row_name kind well devices
    set tie [expr {$kind eq "nmos" ? "vss" : $well}]
    set tap_width [expr {$kind eq "nmos" ? 0.3 : 1.0}]
    set yb $row_bottom($r)
    set x [expr {-$row_half($r)}]
    tap $kind $tie [expr {$x + $tap_width / 2.0}] $yb $r
    set x [expr {$x + $tap_width + $gap}]
    foreach device $devices {
        lassign $device name dkind w l nf drain gate source
        lassign [make_device $dkind $w $l $nf] def bbox labels
        lassign $bbox x1 y1 x2 y2
        set dx [expr {$x - $x1}]
        set dy [expr {$yb - $y1}]
        box [q $x]um [q $yb]um [q $x]um [q $yb]um
        getcell $def child ll
        identify $name

        # the generated devices are symmetric, so a device right of the axis is drawn as the mirror
        # image of its partner by exchanging drain and source (odd finger counts) and the gate tap
        set mirror [expr {$x + ($x2 - $x1) / 2.0 > 0.01}]
        if {$mirror && $nf % 2 == 1 && $dkind ne "rppd"} {
            lassign [list $source $drain] drain source
        }
        set sign 1

        if {$dkind eq "rppd"} {
            lassign [dict get $labels D] lx ly
            lappend stubs [list $r high $drain [expr {$sign * $lx + $dx}] [expr {$ly + $dy}]]
            lassign [dict get $labels S] lx ly
            lappend stubs [list $r high $source [expr {$sign * $lx + $dx}] [expr {$ly + $dy}]]
        } else {
            if {$nf == 1} {
                set d0 [dict get $labels D]
                set s1 [dict get $labels S]
                set gates [list [dict get $labels G]]
            } else {
                set d0 [dict get $labels D0]
                set s1 [dict get $labels S1]
                set gates {}
                for {set k 0} {$k < $nf} {incr k} { lappend gates [dict get $labels G$k] }
            }
            set step [expr {[lindex $s1 0] - [lindex $d0 0]}]
            for {set k 0} {$k <= $nf} {incr k} {
                set net [expr {$k % 2 == 0 ? $drain : $source}]
                set xc [expr {[lindex $d0 0] + $k * $step}]
                lappend stubs [list $r high $net [expr {$sign * $xc + $dx}] [expr {[lindex $d0 1] + $dy}]]
            }
            set gy [expr {[lindex $gates 0 1] + $dy}]
            set ga [expr {$sign * [lindex $gates 0 0] + $dx}]
            set gb [expr {$sign * [lindex $gates end 0] + $dx}]
            if {$nf > 1} {
                rect m1 [expr {min($ga, $gb) - 0.13}] [expr {$gy - 0.1}] [expr {max($ga, $gb) + 0.13}] [expr {$gy + 0.1}]
            }
            set middle [lindex $gates [expr {$mirror ? ($nf - 1) / 2 : $nf / 2}]]
            lappend stubs [list [expr {$r + 1}] low $gate [expr {$sign * [lindex $middle 0] + $dx}] $gy]
        }
        set x [expr {$x + ($x2 - $x1) + $gap}]
        tap $kind $tie [expr {$x + $tap_width / 2.0}] $yb $r
        set x [expr {$x + $tap_width + $gap}]
    }

    if {$well ne ""} {
        rect nwell [expr {-$row_half($r) - 0.6}] [expr {$yb - 0.6}] [expr {$row_half($r) + 0.6}] [expr {$row_top($r) + 0.6}]
        set next [expr {$r + 1}]
        if {$next < $nrows && [lindex $rows $next 2] eq $well} {
            set half [expr {max($row_half($r), $row_half($next))}]
            rect nwell [expr {-$half - 0.6}] [expr {$row_top($r)}] [expr {$half + 0.6}] [expr {$row_bottom($next)}]
        }
    }
    incr r
}

# stubs to tracks on Metal1
set extent [dict create]
set stub_x [dict create]
foreach stub $stubs {
    lassign $stub c half net x y0
    set ty [dict get $track_y $c $half $net]
    if {$ty < $y0} {
        rect m1 [expr {$x - 0.13}] [expr {$ty - 0.15}] [expr {$x + 0.13}] $y0
    } else {
        rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$ty + 0.15}]
    }
    via1_at $x $ty
    dict lappend stub_x $net $x
    set key [list $c $half $net]
    if {[dict exists $extent $key]} {
        lassign [dict get $extent $key] lo hi
        dict set extent $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set extent $key [list $x $x]
    }
}

set net_tracks [dict create]
dict for {key span} $extent {
    lassign $key c half net
    dict lappend net_tracks $net [dict get $track_y $c $half $net]
}

# trunks on Metal3 run over the devices, each near its own stubs on a 1.2 um column grid,
# with mirrored columns for the two nets of a pair and the supplies at both sides
set columns [dict create]
proc column_free {k lo hi} {
    global columns
    if {![dict exists $columns $k]} { return 1 }
    foreach span [dict get $columns $k] {
        lassign $span a b
        if {$lo < $b + 1.0 && $hi > $a - 1.0} { return 0 }
    }
    return 1
}
proc take_column {k lo hi} {
    global columns
    dict lappend columns $k [list $lo $hi]
}
proc median {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

set trunk_x [dict create]
set trunk_range [dict create]
dict for {net ys} $net_tracks {
    if {[llength $ys] > 1 || $net in $ports} {
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        if {$hi - $lo < 0.6} {
            set middle [expr {($lo + $hi) / 2.0}]
            set lo [expr {$middle - 0.3}]
            set hi [expr {$middle + 0.3}]
        }
        dict set trunk_range $net [list $lo $hi]
    }
}

set edge [expr {int(ceil(($max_half + $trunk_gap) / $column))}]
foreach net {vss vdd} {
    lassign [dict get $trunk_range $net] lo hi
    dict set trunk_x $net [list [expr {-$edge * $column}] [expr {$edge * $column}]]
    take_column [expr {-$edge}] $lo $hi
    take_column $edge $lo $hi
    incr edge
}

foreach pair $pairs {
    lassign $pair a b
    if {![dict exists $trunk_range $a]} { continue }
    lassign [dict get $trunk_range $a] alo ahi
    lassign [dict get $trunk_range $b] blo bhi
    set want [expr {int(round(abs([median [dict get $stub_x $a]]) / $column))}]
    for {set step 0} {1} {incr step} {
        set k [expr {$want + ($step % 2 == 0 ? $step / 2 : -($step + 1) / 2)}]
        if {$k < 1} { continue }
        if {[column_free [expr {-$k}] $alo $ahi] && [column_free $k $blo $bhi]} { break }
    }
    take_column [expr {-$k}] $alo $ahi
    take_column $k $blo $bhi
    dict set trunk_x $a [list [expr {-$k * $column}]]
    dict set trunk_x $b [list [expr {$k * $column}]]
}

dict for {net range} $trunk_range {
    if {[dict exists $trunk_x $net]} { continue }
    lassign $range lo hi
    set want [expr {int(round([median [dict get $stub_x $net]] / $column))}]
    for {set step 0} {1} {incr step} {
        set k [expr {$want + ($step % 2 == 0 ? $step / 2 : -($step + 1) / 2)}]
        if {[column_free $k $lo $hi]} { break }
    }
    take_column $k $lo $hi
    dict set trunk_x $net [list [expr {$k * $column}]]
}

# track spans reach the trunks; a pair's tracks are then made mirror images of each other
dict for {key span} $extent {
    lassign $key c half net
    lassign $span lo hi
    if {[dict exists $trunk_x $net]} {
        foreach tx [dict get $trunk_x $net] {
            set lo [expr {min($lo, $tx)}]
            set hi [expr {max($hi, $tx)}]
        }
    }
    dict set extent $key [list $lo $hi]
}
foreach pair $pairs {
    lassign $pair a b
    for {set c 0} {$c <= $nrows} {incr c} {
        foreach half {low high} {
            if {![dict exists $extent [list $c $half $a]] || ![dict exists $extent [list $c $half $b]]} { continue }
            lassign [dict get $extent [list $c $half $a]] alo ahi
            lassign [dict get $extent [list $c $half $b]] blo bhi
            set lo [expr {min($alo, -$bhi)}]
            set hi [expr {max($ahi, -$blo)}]
            dict set extent [list $c $half $a] [list $lo $hi]
            dict set extent [list $c $half $b] [list [expr {-$hi}] [expr {-$lo}]]
        }
    }
}

# tracks on Metal2, trunks on Metal3
dict for {key span} $extent {
    lassign $key c half net
    lassign $span lo hi
    set ty [dict get $track_y $c $half $net]
    if {[dict exists $trunk_x $net]} {
        foreach tx [dict get $trunk_x $net] { via2_at $tx $ty }
    }
    # a lone via pad is under the minimum metal area, so every track and trunk spans at least 0.6 um
    if {$hi - $lo < 0.6} {
        set middle [expr {($lo + $hi) / 2.0}]
        set lo [expr {$middle - 0.3}]
        set hi [expr {$middle + 0.3}]
    }
    rect m2 [expr {$lo - 0.15}] [expr {$ty - 0.15}] [expr {$hi + 0.15}] [expr {$ty + 0.15}]
}
dict for {net xs} $trunk_x {
    lassign [dict get $trunk_range $net] lo hi
    foreach tx $xs {
        rect m3 [expr {$tx - 0.1}] [expr {$lo - 0.1}] [expr {$tx + 0.1}] [expr {$hi + 0.1}]
    }
}

# port labels on the trunks, in the netlist's order
set index 1
foreach net $ports {
    set tx [lindex [dict get $trunk_x $net] 0]
    lassign [dict get $trunk_range $net] lo hi
    set ym [expr {($lo + $hi) / 2.0}]
    box [q $tx]um [q $ym]um [q $tx]um [q $ym]um
    label $net c metal3
    select area label
    port make $index
    incr index
}

select clear
load $top
writeall force $top
foreach key [dict keys $shapes] { writeall force [lindex [dict get $shapes $key] 0] }
quit -noprompt
