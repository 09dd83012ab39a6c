# sw1: switches of integrator 1, NMOS row below PMOS row, P side mirrored to the left

source [file join [file dirname [info script]] lib wiring.tcl]

# a stale sw1.mag would be loaded and drawn over
file delete -force sw1.mag
load sw1
snap internal

# rows: NMOS diffusions hang from y = 0, PMOS diffusions stand on y = 7.8
set nmos_top 0.0
set pmos_bottom 7.8

#   name type w nf x  first (left or outer) second (right or centre) gate
set devices {
    M2  n 0.3 1 -12.0  vss   bsp_m sa
    M1  n 0.3 1  -9.6  bsp_m bsp   sa
    M11 n 4   1  -7.2  vcmi  tp    t1
    M13 n 6   1  -4.8  tp    vgp   t2
    M15 n 1   1  -2.4  vgp   vcmi  rs
    M17 n 2   1   0.0  outn  outp  rs
    M16 n 1   1   2.4  vcmi  vgn   rs
    M14 n 6   1   4.8  vgn   tn    t2
    M12 n 4   1   7.2  tn    vcmi  t1
    M5  n 0.3 1   9.6  bsn   bsn_m sb
    M6  n 0.3 1  12.0  bsn_m vss   sb
    M3  p 1   1 -14.4  vbe1  bsp   sb_n
    M8  p 3   2  -9.6  vbe1  bdp   sd_n
    M7  p 3   2  -4.8  vbe2  bdp   sc_n
    M18 p 2   1   0.0  outn  outp  rs_n
    M10 p 3   2   4.8  vbe2  bdn   sd_n
    M9  p 3   2   9.6  vbe1  bdn   sc_n
    M4  p 1   1  14.4  bsn   vbe1  sa_n
}

# Metal3 levels: NMOS sources and drains below, gates between the rows, PMOS sources and drains above
array set level {
    bsp:n -7.6 bsn:n -7.6 bsp_m -8.4 bsn_m -8.4 tp -9.2 tn -9.2 vgp -10.0 vgn -10.0
    vcmi -10.8 outn:n -11.6 outp:n -12.4 vss -13.2
    sa 1.0 sb 1.0 t1 1.8 t2 2.6 rs 3.4
    rs_n 4.2 sc_n 5.0 sd_n 5.8 sb_n 6.6 sa_n 6.6
    bdp 13.6 bdn 13.6 vbe2 14.7 vbe1 16.1 bsp:p 17.2 bsn:p 17.2 outn:p 18.0 outp:p 18.8
}
array set level_width {vbe1 1.0 vbe2 1.0}

foreach {name type w nf x first second gate} $devices {
    if {$type == "n"} {
        set origin [expr {$nmos_top - ($w / 2.0 - 0.095)}]
        box values [um $x] [um $origin] [um $x] [um $origin]
        set center [expr {$nmos_top - $w / 2.0}]
        if {$w >= 0.5} {
            magic::gencell sg13g2::sg13_lv_nmos $name w $w l 0.13 nf $nf topc 1 botc 0
            set pad [expr {$nmos_top + 0.2}]
        } else {
            # The generator's gate contact on a 0.3 um finger sits too close to the source and
            # drain contacts (M1.b, V1.b), so it is drawn here 0.4 um above the diffusion.
            magic::gencell sg13g2::sg13_lv_nmos $name w $w l 0.13 nf $nf topc 0 botc 0
            rect poly [expr {$x - 0.065}] $nmos_top [expr {$x + 0.065}] [expr {$nmos_top + 0.5}]
            rect poly [expr {$x - 0.15}] [expr {$nmos_top + 0.4}] [expr {$x + 0.15}] [expr {$nmos_top + 0.75}]
            rect pc [expr {$x - 0.08}] [expr {$nmos_top + 0.495}] [expr {$x + 0.08}] [expr {$nmos_top + 0.655}]
            rect m1 [expr {$x - 0.22}] [expr {$nmos_top + 0.46}] [expr {$x + 0.22}] [expr {$nmos_top + 0.69}]
            rect m2 [expr {$x - 0.1}] [expr {$nmos_top + 0.43}] [expr {$x + 0.1}] [expr {$nmos_top + 0.72}]
            rect via1 [expr {$x - 0.1}] [expr {$nmos_top + 0.475}] [expr {$x + 0.1}] [expr {$nmos_top + 0.675}]
            set pad [expr {$nmos_top + 0.575}]
            # Metal1 of each contact grown down to the minimum area (M1.d)
            foreach side {-0.255 0.255} {
                rect m1 [expr {$x + $side - 0.15}] [expr {$nmos_top - $w - 0.2}] [expr {$x + $side + 0.15}] [expr {$nmos_top - 0.01}]
            }
        }
    } else {
        set origin [expr {$pmos_bottom + ($w / 2.0 - 0.095)}]
        box values [um $x] [um $origin] [um $x] [um $origin]
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l 0.13 nf $nf topc 0 botc 1 conn_gates 1
        set center [expr {$pmos_bottom + $w / 2.0}]
        set pad [expr {$pmos_bottom - 0.2}]
    }
    # gencell puts the lower left corner at the box, so move the origin onto (x, origin)
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent [um $x] [um $origin]
    identify $name

    if {$nf == 1} {
        strap [level_of $first $type] [expr {$x - 0.255}] $center
        strap [level_of $second $type] [expr {$x + 0.255}] $center
    } else {
        strap [level_of $first $type] [expr {$x - 0.51}] $center
        strap [level_of $first $type] [expr {$x + 0.51}] $center
        strap [level_of $second $type] $x $center
        # widen below the joined gates to fill the notches between the generator's via pads
        rect m2 [expr {$x - 0.36}] [expr {$pad - 0.45}] [expr {$x + 0.36}] $pad
    }
    strap $gate $x $pad
}

# bridges between the NMOS and PMOS levels of the shared nets
foreach {net x} {bsp -16.0 bsn 16.0 outn -1.2 outp 1.2} {
    set low [level_of $net n]
    set high [level_of $net p]
    rect m2 [expr {$x - 0.1}] [expr {$level($low) - 0.2}] [expr {$x + 0.1}] [expr {$level($high) + 0.2}]
    foreach key [list $low $high] {
        rect via2 [expr {$x - 0.1}] [expr {$level($key) - 0.1}] [expr {$x + 0.1}] [expr {$level($key) + 0.1}]
        lappend span($key) $x
    }
}

# the levels themselves, each labelled at its outer end
foreach key [array names span] {
    set y $level($key)
    set half [expr {[info exists level_width($key)] ? $level_width($key) / 2.0 : 0.2}]
    set xs [lsort -real $span($key)]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + 0.3}]
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    set net [regsub {:[np]$} $key ""]
    if {[info exists labelled($net)] || $net in {bsp_m bsn_m}} continue
    set labelled($net) 1
    if {$x2 > -$x1} {
        pin $net m3 [expr {$x2 - 0.4}] [expr {$y - $half}] $x2 [expr {$y + $half}]
    } else {
        pin $net m3 $x1 [expr {$y - $half}] [expr {$x1 + 0.4}] [expr {$y + $half}]
    }
}

# body ties: ptap under the NMOS row, ntap over the PMOS row, both crossed by the Metal2 straps
rect psd -15.5 -6.9 15.5 -6.4
rect m1 -15.45 -6.85 15.45 -6.45
rect psc -15.3 -6.75 15.3 -6.55
foreach x {-12.255 12.255} {
    rect via1 [expr {$x - 0.1}] -6.75 [expr {$x + 0.1}] -6.55
}
rect nwell -16.2 7.1 16.2 12.9
rect nsd -15.5 11.4 15.5 12.4
rect m1 -15.45 11.45 15.45 12.35
rect nsc -15.3 11.6 15.3 12.2
pin vdd m1 -15.45 11.45 -14.5 12.35

# sc and sd drive no switch of integrator 1
rect m3 -17.0 2.2 -16.6 2.6
pin sc m3 -17.0 2.2 -16.6 2.6
rect m3 -17.0 3.0 -16.6 3.4
pin sd m3 -17.0 3.0 -16.6 3.4

select top cell
puts "sw1 size [box width] x [box height]"
drc check
drc catchup
foreach {why boxes} [drc listall why] {puts "drc: $why [llength $boxes] [lrange $boxes 0 5]"}
writeall force sw1 {*}[cellname list children sw1]
quit -noprompt
