# cmfb: switched-capacitor common-mode feedback, transmission gates below its MIM row

source [file join [file dirname [info script]] lib wiring.tcl]

# a stale cmfb.mag would be loaded and drawn over
file delete -force cmfb.mag
load cmfb
snap internal

set nmos_top 0.0
set pmos_bottom 5.0

#   name type x  left right gate, each NMOS under its PMOS partner
set devices {
    MNTP1 n -8.4 cmc   rtp   q1
    MNBP1 n -6.0 outp  rbp   q1
    MNTP2 n -3.6 cmref rtp   q2
    MNBP2 n -1.2 vcmo  rbp   q2
    MNBN2 n  1.2 rbn   vcmo  q2
    MNTN2 n  3.6 rtn   cmref q2
    MNBN1 n  6.0 rbn   outn  q1
    MNTN1 n  8.4 rtn   cmc   q1
    MPTP1 p -8.4 cmc   rtp   q1_n
    MPBP1 p -6.0 outp  rbp   q1_n
    MPTP2 p -3.6 cmref rtp   q2_n
    MPBP2 p -1.2 vcmo  rbp   q2_n
    MPBN2 p  1.2 rbn   vcmo  q2_n
    MPTN2 p  3.6 rtn   cmref q2_n
    MPBN1 p  6.0 rbn   outn  q1_n
    MPTN1 p  8.4 rtn   cmc   q1_n
}

# Metal3 levels: NMOS sources and drains below, gates between the rows, PMOS sources and drains above
array set level {
    rtp:n -2.5 rtn:n -2.5 rbp:n -3.3 rbn:n -3.3 outp:n -4.1 outn:n -4.1
    cmref:n -4.9 vcmo:n -5.7 cmc:n -6.5
    q1 1.0 q2 1.8 q2_n 2.6 q1_n 3.4
    rtp:p 8.4 rtn:p 8.4 rbp:p 9.2 rbn:p 9.2 cmref:p 10.0 outp:p 10.8 outn:p 11.6
    vcmo:p 12.4 cmc:p 13.2
}

foreach {name type x first second gate} $devices {
    if {$type == "n"} {
        set origin [expr {$nmos_top - 0.405}]
        box values [um $x] [um $origin] [um $x] [um $origin]
        magic::gencell sg13g2::sg13_lv_nmos $name w 1 l 0.13 nf 1 topc 1 botc 0
        set center [expr {$nmos_top - 0.5}]
        set pad [expr {$nmos_top + 0.2}]
    } else {
        set origin [expr {$pmos_bottom + 0.405}]
        box values [um $x] [um $origin] [um $x] [um $origin]
        magic::gencell sg13g2::sg13_lv_pmos $name w 1 l 0.13 nf 1 topc 0 botc 1
        set center [expr {$pmos_bottom + 0.5}]
        set pad [expr {$pmos_bottom - 0.2}]
    }
    # gencell puts the lower left corner at the box, so move the origin onto (x, origin)
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent [um $x] [um $origin]
    identify $name

    strap [level_of $first $type] [expr {$x - 0.255}] $center
    strap [level_of $second $type] [expr {$x + 0.255}] $center
    strap $gate $x $pad
}

# bridges between the NMOS and PMOS levels, in the lanes between the gates
foreach {net x} {cmref -9.6 rtp -7.2 rbp -4.8 outp -2.4 cmc 0.0 outn 2.4 rbn 4.8 rtn 7.2 vcmo 9.6} {
    set low [level_of $net n]
    set high [level_of $net p]
    rect m2 [expr {$x - 0.1}] [expr {$level($low) - 0.2}] [expr {$x + 0.1}] [expr {$level($high) + 0.2}]
    foreach key [list $low $high] {
        rect via2 [expr {$x - 0.1}] [expr {$level($key) - 0.1}] [expr {$x + 0.1}] [expr {$level($key) + 0.1}]
        lappend span($key) $x
    }
}

# MIM row above the PMOS levels, the sampling pairs common-centroid about the centre
set row 19.0
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim unit0 w 3.5 l 3.5
set unit [instance list celldef unit0]
select cell unit0
delete

# Metal4 drop from a Via4 at (x, top) to its level, with the Via3 there
proc drop {key x top} {
    global level span
    set y $level($key)
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $top
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    lappend span($key) $x
}

# TopMetal1 from a top plate down to a Metal5 pad beside the row, then Via4 and a drop
proc top_drop {key x} {
    global row
    rect m6 [expr {$x - 0.82}] [expr {$row - 4.6}] [expr {$x + 0.82}] $row
    rect m5 [expr {$x - 0.82}] [expr {$row - 4.6}] [expr {$x + 0.82}] [expr {$row - 2.95}]
    rect via5 [expr {$x - 0.5}] [expr {$row - 4.1}] [expr {$x + 0.5}] [expr {$row - 3.1}]
    rect via4 [expr {$x - 0.15}] [expr {$row - 4.5}] [expr {$x + 0.15}] [expr {$row - 4.2}]
    drop $key $x [expr {$row - 4.2}]
}

#   name x top bottom
set units {
    CSN1 -15.0 cmc outn
    CSP1  -9.0 cmc outp
    CRP   -3.0 rtp rbp
    CRN    3.0 rtn rbn
    CSP2   9.0 cmc outp
    CSN2  15.0 cmc outn
}
foreach {name x top bottom} $units {
    box values [um $x] [um $row] [um $x] [um $row]
    getcell $unit child 0 0 parent [um $x] [um $row]
    identify $name
    set side [expr {$x < 0 ? -1 : 1}]

    # Via4 must keep 0.81 um from the MIM, so the bottom plate has a tab toward the centre for it
    set tab [expr {$x - $side * 1.5}]
    rect m5 [expr {$tab - 0.5}] [expr {$row - 3.75}] [expr {$tab + 0.5}] [expr {$row - 2.0}]
    rect via4 [expr {$tab - 0.15}] [expr {$row - 3.65}] [expr {$tab + 0.15}] [expr {$row - 3.05}]
    drop $bottom:p $tab [expr {$row - 3.05}]

    if {$top == "cmc"} {
        rect m6 [expr {$x - 0.82}] $row [expr {$x + 0.82}] [expr {$row + 4.94}]
    } else {
        top_drop $top:p [expr {$x + $side * 0.8}]
    }
}
rect m6 -20.0 [expr {$row + 3.3}] 20.0 [expr {$row + 4.94}]
foreach x {-19.18 19.18} {
    rect m6 [expr {$x - 0.82}] $row [expr {$x + 0.82}] [expr {$row + 4.94}]
    top_drop cmc:p $x
}

# the levels themselves, each labelled at its outer end
foreach key [array names span] {
    set y $level($key)
    set xs [lsort -real $span($key)]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + 0.3}]
    rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    set net [regsub {:[np]$} $key ""]
    if {[info exists labelled($net)] || $net in {rtp rtn rbp rbn}} continue
    set labelled($net) 1
    if {$x2 > -$x1} {
        pin $net m3 [expr {$x2 - 0.4}] [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    } else {
        pin $net m3 $x1 [expr {$y - 0.2}] [expr {$x1 + 0.4}] [expr {$y + 0.2}]
    }
}

# body ties: ptap under the NMOS row, ntap over the PMOS row, both crossed by the Metal2 straps
rect psd -10.0 -2.0 10.0 -1.4
rect m1 -9.95 -1.95 9.95 -1.45
rect psc -9.8 -1.85 9.8 -1.55
pin vss m1 -9.95 -1.95 -9.0 -1.45
rect nwell -10.5 4.4 10.5 8.1
rect nsd -10.0 6.6 10.0 7.6
rect m1 -9.95 6.65 9.95 7.55
rect nsc -9.8 6.8 9.8 7.4
pin vdd m1 -9.95 6.65 -9.0 7.55

select top cell
puts "cmfb size [box width] x [box height]"
drc check
drc catchup
foreach {why boxes} [drc listall why] {puts "drc: $why [llength $boxes] [lrange $boxes 0 3]"}
writeall force cmfb {*}[cellname list children cmfb]
quit -noprompt
