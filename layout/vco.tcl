snap internal
drc off

# drawing helpers, microns throughout
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc bbox {inst} {
    select cell $inst
    return [box values]
}

proc shift {inst dx dy} {
    select cell $inst
    move ${dx}um ${dy}um
    select clear
}

# place a kit device with the lower-left corner of its bounding box at x y
proc place {inst device x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $inst {*}$args
    lassign [bbox $inst] bx by
    shift $inst [expr {$x - $bx}] [expr {$y - $by}]
    return $inst
}

# point label of a placed cell in the edit cell's coordinates. The generator's
# labels are 5 nm boxes whose lower-left corner is the strip or pad centre.
proc pin {inst label} {
    set parent [cellname list window]
    lassign [bbox $inst] ix iy
    load [instance list celldef $inst]
    select top cell
    lassign [box values] dx dy
    findlabel $label
    lassign [box values] lx ly
    load $parent
    return [list [expr {$lx - $dx + $ix}] [expr {$ly - $dy + $iy}]]
}

proc grid {v} { return [expr {round($v / 0.005) * 0.005}] }

# one 0.3 um via square centred on x y
proc cut {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# every metal1 and metal3 wire drawn here, kept for the spacing check at the end
proc keep {layer x1 y1 x2 y2 net} {
    lappend ::wires($layer) [list $x1 $y1 $x2 $y2 [lindex [split $net .] 0]]
    rect $layer $x1 $y1 $x2 $y2
}

# routing: metal2 tracks in the channels between rows, metal1 drops from the
# device stripes onto them, metal3 risers from channel to channel. Nets
# grouped in braces share one track, each over its own stretch, and a suffix
# (vdd.d, vdd.e) gives a net a second track in one channel.
proc tracks {channel y0 slots} {
    set y $y0
    foreach slot $slots {
        foreach net $slot {
            set ::track($channel,$net) $y
            set ::span($channel,$net) {}
        }
        lappend ::slots($channel) $slot
        set y [expr {$y + 0.6}]
    }
    return [expr {$y - 0.6}]
}

proc drop {x y net channel {width 0.26}} {
    set x [grid $x]
    set ty $::track($channel,$net)
    set h [expr {$width / 2.0}]
    keep metal1 [expr {$x - $h}] [expr {min($y, $ty - 0.15)}] [expr {$x + $h}] [expr {max($y, $ty + 0.15)}] $net
    cut via1 $x $ty
    lappend ::span($channel,$net) $x
    lappend ::vias($channel,$ty) [list $x $net via1]
}

# a channel given as channel=name lands on that track of the net
proc riser {net x args} {
    set x [grid $x]
    set ys {}
    foreach spec $args {
        lassign [split $spec =] channel name
        if {$name eq ""} { set name $net }
        set ty $::track($channel,$name)
        cut via2 $x $ty
        lappend ::span($channel,$name) $x
        lappend ::vias($channel,$ty) [list $x $net via2]
        lappend ys $ty
    }
    keep metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] $net
}

proc reach {channel net x} { lappend ::span($channel,$net) [grid $x] }

proc draw_tracks {} {
    foreach key [array names ::span] {
        set xs $::span($key)
        if {$xs eq ""} continue
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.6)}]
        set ::extent($key) [list $x1 $x2]
        set y $::track($key)
        rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }

    # stop on nets that share a track and meet, since that would be a short
    foreach channel [array names ::slots] {
        foreach slot $::slots($channel) {
            set ends {}
            foreach net $slot {
                if {[info exists ::extent($channel,$net)]} { lappend ends [list $net {*}$::extent($channel,$net)] }
            }
            set ends [lsort -real -index 1 $ends]
            for {set k 1} {$k < [llength $ends]} {incr k} {
                lassign [lindex $ends [expr {$k - 1}]] a - a2
                lassign [lindex $ends $k] b b1
                if {$b1 - $a2 < 0.3} {
                    puts stderr "layout: tracks $a and $b meet on channel $channel"
                    incr ::faults
                }
            }
        }
    }
}

# metal1 drops of different nets at least 0.18 apart, risers 0.21, and via1
# and via2 squares of a track kept apart
proc check_wires {} {
    foreach {layer space} {metal1 0.18 metal3 0.21} {
        if {![info exists ::wires($layer)]} continue
        set list [lsort -real -index 0 $::wires($layer)]
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] ax1 ay1 ax2 ay2 an
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] bx1 by1 bx2 by2 bn
                if {$bx1 - $ax2 >= $space} break
                set dx [expr {max(0.0, max($ax1, $bx1) - min($ax2, $bx2))}]
                set dy [expr {max(0.0, max($ay1, $by1) - min($ay2, $by2))}]
                if {$an eq $bn} continue
                if {$dx * $dx + $dy * $dy < $space * $space - 1e-6} {
                    puts stderr "layout: $layer of $an and $bn too close: [lrange [lindex $list $i] 0 3] and [lrange [lindex $list $j] 0 3]"
                    incr ::faults
                }
            }
        }
    }
    # vias on one track: one net's may overlap, since Magic merges them into
    # one contact, else their metal1 pads must be 0.18 apart
    foreach key [array names ::vias] {
        set list $::vias($key)
        foreach a $list {
            foreach b $list {
                lassign $a ax an al
                lassign $b bx bn bl
                set d [expr {abs($ax - $bx)}]
                if {$al eq "via1" && $bl eq "via2" && $d < 0.3} {
                    puts stderr "layout: via1 of $an and via2 of $bn meet at $ax on $key"
                    incr ::faults
                }
                if {$al eq $bl && $d < 0.48 && !($an eq $bn && $d <= 0.3)} {
                    puts stderr "layout: vias of $an and $bn meet at $ax on $key"
                    incr ::faults
                }
            }
        }
    }
}

# tap strip: substrate or well contact along a box, metal1 on top
proc tap {kind x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect ${kind}subdiff $x1 $y1 $x2 $y2
    rect ${kind}subdiffcont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# port label on a patch of metal
proc tag {net layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make
}

# devices
set devopts {guard 0 viagate 0 viasrc 0 viadrn 0}

# place a device of a row at x, to be moved to its height later; returns its
# right edge. Rows start apart, since Magic will not place a second copy of a
# cell exactly over the first.
proc put {row inst device x args} {
    set y [expr {10 * [lsearch {A B D E F1 F2 F3 F4} $row]}]
    place $inst $device $x $y {*}$args {*}$::devopts
    lappend ::rows($row) $inst
    set ::fingers($inst) [dict get $args nf]
    set ::joined($inst) [expr {[dict exists $args conn_gates] && [dict get $args conn_gates]}]
    return [lindex [bbox $inst] 2]
}

# first strip x, strip pitch, strip centre y and gate pad y of a placed device
proc geometry {inst} {
    if {$::fingers($inst) == 1} {
        lassign [pin $inst D] x0 yc
        set x1 [lindex [pin $inst S] 0]
        set gy [lindex [pin $inst G] 1]
    } else {
        lassign [pin $inst D0] x0 yc
        set x1 [lindex [pin $inst S1] 0]
        set gy [lindex [pin $inst [expr {$::joined($inst) ? "G" : "G0"}]] 1]
    }
    return [list $x0 [expr {$x1 - $x0}] $yc $gy]
}

# line up a device's strips with those of another, k strips to the right
proc align {inst other {k 0}} {
    lassign [geometry $inst] x0
    lassign [geometry $other] x1 p
    shift $inst [expr {$x1 + $k * $p - $x0}] 0
}

# bottoms (gates down) or tops (gates up) of a row on one line
proc settle {row side y} {
    foreach inst $::rows($row) {
        lassign [bbox $inst] - y1 - y2
        shift $inst 0 [expr {$y - ($side eq "bottom" ? $y1 : $y2)}]
    }
}

proc height {row} {
    set h 0
    foreach inst $::rows($row) {
        lassign [bbox $inst] - y1 - y2
        set h [expr {max($h, $y2 - $y1)}]
    }
    return $h
}

proc edge {row side} {
    set ys {}
    foreach inst $::rows($row) {
        lassign [bbox $inst] - y1 - y2
        lappend ys [expr {$side eq "bottom" ? $y1 : $y2}]
    }
    return [expr {$side eq "bottom" ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
}

# source and drain strips onto their tracks, one net a strip
proc strips {inst channel nets} {
    lassign [geometry $inst] x0 p yc
    set k 0
    foreach net $nets {
        drop [expr {$x0 + $k * $p}] $yc $net $channel
        incr k
    }
}

# gate pads, one net a finger. Neighbouring pads of one net share a metal1 bar
# and one drop at its middle, or none on channel "-". A net named tap* runs
# straight to that tap strip beyond the channel, for dummies.
proc gates {inst channel nets} {
    lassign [geometry $inst] x0 p yc gy
    set n [llength $nets]
    set k 0
    while {$k < $n} {
        set net [lindex $nets $k]
        set j $k
        while {$j + 1 < $n && [lindex $nets [expr {$j + 1}]] eq $net} { incr j }
        set xa [expr {$x0 + ($k + 0.5) * $p}]
        set xb [expr {$x0 + ($j + 0.5) * $p}]
        set x [grid [expr {($xa + $xb) / 2}]]
        if {[string match tap* $net]} {
            keep metal1 [expr {$xa - 0.13}] [expr {$gy - 0.08}] [expr {$xb + 0.13}] [expr {$gy + 0.08}] $::tapnet($net)
            foreach x [lsort -unique [list $xa $xb]] {
                set y $::tapline($net)
                keep metal1 [expr {$x - 0.13}] [expr {min($y, $gy)}] [expr {$x + 0.13}] [expr {max($y, $gy)}] $::tapnet($net)
            }
        } else {
            keep metal1 [expr {$xa - 0.13}] [expr {$gy - 0.08}] [expr {$xb + 0.13}] [expr {$gy + 0.08}] $net
            if {$channel ne "-"} { drop $x $gy $net $channel }
        }
        set k [expr {$j + 1}]
    }
}

proc repeat {pattern n} {
    set list {}
    for {set k 0} {$k < $n} {incr k} { lappend list {*}$pattern }
    return $list
}

# one net on even strips, another on odd ones, nf + 1 strips
proc alternate {even odd nf} {
    set list {}
    for {set k 0} {$k <= $nf} {incr k} { lappend list [expr {$k % 2 ? $odd : $even}] }
    return $list
}

# mirror array: units of two fingers on a shared drain, a dummy finger at
# either end; strips for drains, sources and dummies
proc array_strips {source units} {
    set list [list $source $source]
    foreach unit $units { lappend list $unit $source }
    lappend list $source
    return $list
}

proc array_gates {gate dummy units} {
    return [list $dummy {*}[repeat [list $gate $gate] [llength $units]] $dummy]
}


# tap column of a row pair or a single row: metal1 from y1 to y2 with vias
# onto rail tracks, contact diffusion over the row spans given
proc column {kind x y1 y2 spans rails} {
    set net [expr {$kind eq "p" ? "vss" : "vdd"}]
    keep metal1 $x $y1 [expr {$x + 0.36}] $y2 $net
    foreach {a b} $spans {
        rect ${kind}subdiff $x $a [expr {$x + 0.36}] $b
        rect ${kind}subdiffcont [expr {$x + 0.07}] [expr {$a + 0.07}] [expr {$x + 0.29}] [expr {$b - 0.07}]
    }
    foreach {channel rail} $rails {
        drop [expr {$x + 0.18}] $::track($channel,$rail) $rail $channel 0.36
    }
}

set faults 0
load vco
select top cell
erase *

# ring stages, restorer at the left. Each stage is a column of starving pmos,
# inverter pmos, inverter nmos and starving nmos, so the starved nodes sp and
# sn stay on the channels between a starver and its inverter. The stages are
# folded as 1 3 2, so that with the restorer beside stage 1 every ring node
# crosses about two columns. The inverters' contacts cover half their strips,
# which takes about an eighth off each ring node's extracted capacitance.
set x 0.5
set x [put D xpo2 sg13_lv_pmos $x w 2 l 0.13 nf 2 topc 0 botc 1 conn_gates 1]
set x [put D xpo1 sg13_lv_pmos [expr {$x + 0.3}] w 2 l 0.13 nf 1 topc 0 botc 1]
put B xno2 sg13_lv_nmos 0 w 1 l 0.13 nf 2 topc 1 botc 0 conn_gates 1
put B xno1 sg13_lv_nmos 0 w 1 l 0.13 nf 1 topc 1 botc 0
align xno2 xpo2
align xno1 xpo1
set x [expr {$x + 0.3}]
set ringtaps {}
foreach k {1 3 2} {
    lappend ringtaps $x
    set x [expr {$x + 0.66}]
    set right [put E xps$k sg13_lv_pmos $x w 4 l 0.26 nf 12 topc 1 botc 0 conn_gates 1]
    put D xpi$k sg13_lv_pmos $x w 4.25 l 0.13 nf 4 topc 0 botc 1 conn_gates 1 diffcov 50
    put B xni$k sg13_lv_nmos $x w 4.25 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 diffcov 50
    put A xns$k sg13_lv_nmos $x w 4 l 0.26 nf 6 topc 0 botc 1 conn_gates 1
    align xpi$k xps$k
    lassign [geometry xps$k] x0 p
    lassign [geometry xpi$k] - q
    shift xpi$k [expr {6 * $p - 2 * $q}] 0
    align xni$k xpi$k 1
    align xns$k xps$k 3
    set column($k) [expr {$x0 + 6 * $p}]
    set x [expr {$right + 0.3}]
}
lappend ringtaps $x
set x [expr {$x + 0.36}]


# mirror arrays: the nsum mirrors in row A under the pst mirror in row E,
# units of two fingers on a shared drain, dummies at both ends
foreach row {A B D E} { set taps($row) {} }
set mirrors [expr {$x + 0.5}]
set nsum_units {nsum pst nsum pst nsum pst nsum pst ncp pst nsum pst nsum pst nsum pst nsum}
set right [put A xnsum sg13_lv_nmos $mirrors w 4 l 0.26 nf 36 topc 0 botc 1]
lappend taps(A) [expr {$right + 0.5}]
set pst_units [repeat pst 16]
put E xpst sg13_lv_pmos $mirrors w 4 l 0.26 nf 34 topc 1 botc 0
align xpst xnsum 1
set x [expr {[lindex [bbox xpst] 2] + 0.3}]
lappend taps(E) $x
set converter [put E xrl sg13_lv_pmos [expr {$x + 0.66}] w 4 l 0.26 nf 1 topc 1 botc 0]

# band logic between the arrays: drive inverters, then each band's switch and dump
set x $mirrors
for {set k 0} {$k <= 2} {incr k} {
    set x [put D xip$k sg13_lv_pmos $x w 1 l 0.13 nf 1 topc 0 botc 1]
    put B xin$k sg13_lv_nmos 0 w 0.5 l 0.13 nf 1 topc 1 botc 0
    align xin$k xip$k
}
lappend taps(B) [expr {[lindex [bbox xin2] 2] + 0.5}]
foreach k {0 1 2} nf {2 4 8} {
    set x [put D xsw$k sg13_lv_pmos $x w 4 l 0.13 nf $nf topc 0 botc 1 conn_gates 1]
    set x [put D xdp$k sg13_lv_pmos $x w 4 l 0.13 nf $nf topc 0 botc 1 conn_gates 1]
}
lappend taps(D) [expr {$x + 0.3}]
set band_right [expr {$x + 0.96}]

# v-to-i converter in 4 um fingers, the row's height: xpd units (A) and xpc
# units (B) as d A B B A B A A B A B B A d, and the amplifier's pmos
set converter_units {nrd nsum nsum nrd nsum nrd nrd nsum nrd nsum nsum nrd}
set x [put E xpdc sg13_lv_pmos $converter w 4 l 0.5 nf 26 topc 1 botc 0]
set amp $x
set x [put E xab5p sg13_lv_pmos $x w 4 l 1 nf 3 topc 1 botc 0 conn_gates 1]
set x [put E xa34 sg13_lv_pmos $x w 4 l 1 nf 2 topc 1 botc 0 conn_gates 1]
lappend taps(E) [expr {$x + 0.3}]

# reference copy and the amplifier's nmos after the nsum array
set x [expr {$right + 1.36}]
set x [expr {[put A xcc sg13_lv_nmos $x w 4 l 0.13 nf 4 topc 0 botc 1 conn_gates 1] + 0.4}]
set x [expr {[put A xrg sg13_lv_nmos $x w 2 l 0.26 nf 1 topc 0 botc 1] + 0.4}]
set x [expr {[put A xab5 sg13_lv_nmos $x w 2 l 1 nf 3 topc 0 botc 1 conn_gates 1] + 0.4}]
set x [put A xb34 sg13_lv_nmos $x w 2 l 1 nf 2 topc 0 botc 1 conn_gates 1]
lappend taps(A) [expr {$x + 0.5}]

# input pairs A B B A under the amplifier's pmos, pmos over nmos with their
# pads in line
set x [expr {max($band_right, $amp)}]
lappend taps(D) [expr {$x - 0.66}]
lappend taps(B) [expr {$x - 0.66}]
set x [put D xb12 sg13_lv_pmos $x w 4 l 0.5 nf 4 topc 0 botc 1]
put B xa12 sg13_lv_nmos 0 w 2 l 0.5 nf 4 topc 1 botc 0
align xa12 xb12
lappend taps(D) [expr {$x + 0.3}]
lappend taps(B) [expr {$x + 0.3}]

# R_d upright at the right, from the substrate strip up to channel C
set x [expr {max($x + 0.3, [lindex $taps(A) end]) + 1.2}]
place xrd rppd $x 0.5 w 1 l 13.3 bar 0 guard 0

# band mirrors in four rows of the schematic's 5.05 um fingers, each row
# units of two fingers as b 2 1 b 2 0 2 b 1 2 b with a dummy at either end. Rows
# F1 and F2 face each other across channel I1, F3 and F4 across I2, and the
# gates of F2 and F3 meet across a well strip.
set band_units {nsum bd2 bd1 nsum bd2 bd0 bd2 nsum bd1 bd2 nsum}
set band_fingers [expr {2 * [llength $band_units] + 2}]
foreach row {F1 F2 F3 F4} up {0 1 0 1} {
    set width [expr {[put $row x$row sg13_lv_pmos 0.5 w 5.05 l 5 nf $band_fingers topc $up botc [expr {1 - $up}]] + 0.5}]
}

# rows and channels from the bottom: substrate strip, A0, row A (gates
# down), A1, row B (gates up), C, row D (gates down), D1, row E (gates up),
# E0, band mirror rows F1 to F4 with I1, a well strip and I2 between them, G
# and a well strip along the top. Where both rows of a channel reach it,
# tracks of the upper row's nets lie above those of the lower row, so drops
# from above and below never cross. For that vss, vdd and the sp nodes have a
# track for each side (vss.a and vss.b), joined at the tap columns or, for sp,
# by a drop between them.
set top [tracks A0 1.0 {{nsum ncg obn} {ncp iamp}}]
settle A bottom [expr {$top + 0.45}]
set top [tracks A1 [expr {[edge A top] + 0.5}] {
    {nsum ncg pab obn} {pst icp_ref} ncp vss.a {sn1 sn2 sn3 tn} gp vss.b
    {o1 bn0 bn1 bn2} {r1 r2 r3 oan vco_out}
}]
set rowb [expr {$top + 0.5 + [height B]}]
settle B top $rowb
set top [tracks C [expr {$rowb + 0.45}] {
    {o1 r1 bn0} {bn1 vctrl} bn2 {r3 band0} band1 band2 {r2 nrd}
}]
set well [expr {$top + 0.3}]
settle D bottom [expr {$top + 0.45}]
set top [tracks D1 [expr {[edge D top] + 0.5}] {
    {r1 r2 r3 bd0 bd1 bd2 obn} {sp1.d sp2.d sp3.d o1 bn0 bn1 bn2} {vco_out vss} vdd.d
    {nsum tp} {sp1.e sp2.e sp3.e gp} vdd.e {pst nrd oan} {ncg pab}
}]
set rowe [expr {$top + 0.5 + [height E]}]
settle E top $rowe
set top [tracks E0 [expr {$rowe + 0.45}] {pab gp {pst oan} vdd iunit}]
settle F1 bottom [expr {$top + 0.45}]
set top [tracks I1 [expr {[edge F1 top] + 0.5}] {vdd nsum bd0 bd1 bd2}]
set rowf2 [expr {$top + 0.5 + [height F2]}]
settle F2 top $rowf2
set middle [expr {$rowf2 + 0.35}]
settle F3 bottom [expr {$middle + 0.71}]
set top [tracks I2 [expr {[edge F3 top] + 0.5}] {vdd nsum bd0 bd1 bd2}]
set rowf4 [expr {$top + 0.5 + [height F4]}]
settle F4 top $rowf4
set top [tracks G [expr {$rowf4 + 0.45}] {iunit}]
set ceiling [expr {$top + 0.45}]

# substrate strip along the bottom, well strips amid the band mirrors and along the top
set tapline(tapb) 0.18
set tapnet(tapb) vss
set tapline(tapm) [expr {$middle + 0.18}]
set tapnet(tapm) vdd
set tapline(tapt) [expr {$ceiling + 0.18}]
set tapnet(tapt) vdd
tap p 0.3 0 [expr {$width - 0.3}] 0.36
tap n 0.3 $middle [expr {$width - 0.3}] [expr {$middle + 0.36}]
tap n 0.3 $ceiling [expr {$width - 0.3}] [expr {$ceiling + 0.36}]
rect nwell 0 $well $width [expr {$ceiling + 0.7}]

# ring
set rowa [edge A bottom]
set rowd [edge D bottom]
set rowa_top [edge A top]
set rowd_top [edge D top]
foreach k {1 2 3} in {r3 r1 r2} {
    strips xps$k D1 [alternate vdd.e sp$k.e 12]
    gates xps$k E0 [repeat pst 12]
    strips xpi$k D1 [alternate sp$k.d r$k 4]
    gates xpi$k C [repeat $in 4]
    strips xni$k A1 [alternate sn$k r$k 2]
    gates xni$k C [repeat $in 2]
    strips xns$k A1 [alternate vss.a sn$k 6]
    gates xns$k A0 [repeat nsum 6]
    riser r$k [expr {$column($k) + 1.0}] A1 C D1
    drop $column($k) $track(D1,sp$k.d) sp$k.e D1
}

# ring nodes of one length on channel C: r2 is drawn on to the left and r3
# to the right as far as r1 runs
set length [expr {$column(2) - $column(1) - 1.0}]
reach C r2 [expr {$column(2) + 1.0 - $length}]
reach C r3 [expr {[lindex [pin xpo1 G] 0] + $length}]

# tap columns between the stages
foreach x $ringtaps {
    column p $x 0 [expr {$rowb - 0.3}] \
        [list [expr {$rowa + 0.3}] [expr {$rowa_top - 0.3}] \
            [expr {[edge B bottom] + 0.3}] [expr {$rowb - 0.3}]] \
        {A1 vss.a A1 vss.b}
    column n $x $rowd [expr {$track(E0,vdd) + 0.15}] \
        [list [expr {$rowd + 0.4}] [expr {$rowd_top - 0.3}] \
            [expr {[edge E bottom] + 0.3}] [expr {$rowe - 0.3}]] \
        {D1 vdd.d D1 vdd.e E0 vdd}
}

# restorer
strips xpo1 D1 {o1 vdd.d}
gates xpo1 C r3
strips xno1 A1 {o1 vss.b}
gates xno1 C r3
strips xpo2 D1 {vdd.d vco_out vdd.d}
gates xpo2 C {o1 o1}
strips xno2 A1 {vss.b vco_out vss.b}
gates xno2 C {o1 o1}
lassign [geometry xpo2] x0 p
lassign [geometry xpo1] x1
riser o1 [expr {($x0 + 2 * $p + $x1) / 2}] A1 C D1
riser vco_out [expr {$x0 - $p}] A1 D1

# mirror arrays, their dummies' gates on the rail
strips xnsum A1 [array_strips vss.a $nsum_units]
gates xnsum A0 [array_gates nsum tapb $nsum_units]
strips xpst D1 [array_strips vdd.e $pst_units]
gates xpst E0 [array_gates pst vdd $pst_units]
strips xrl D1 {ncg vdd.e}
gates xrl E0 pst
lassign [geometry xnsum] x0 p
riser nsum [expr {$x0 + 12.5 * $p}] A0 A1 D1 I1 I2
riser pst [expr {$x0 + 20.5 * $p}] A1 D1 E0

# reference copy
strips xcc A1 [alternate ncp icp_ref 4]
gates xcc A0 [repeat ncg 4]
strips xrg A1 {ncg vss.a}
gates xrg A0 ncp
lassign [geometry xcc] x0 p
riser ncg [expr {$x0 + $p}] A0 A1 D1
riser ncp [expr {[lindex [bbox xcc] 2] + 0.2}] A0 A1

# converter and amplifier
strips xpdc D1 [array_strips vdd.e $converter_units]
gates xpdc E0 [array_gates gp vdd $converter_units]
strips xab5p D1 {pab vdd.e tp vdd.e}
gates xab5p E0 {pab pab pab}
strips xa34 D1 {oan vdd.e gp}
gates xa34 E0 {oan oan}
strips xab5 A1 {pab vss.a tn vss.a}
gates xab5 A0 {iamp iamp iamp}
strips xb34 A1 {obn vss.a gp}
gates xb34 A0 {obn obn}
strips xb12 D1 {obn tp gp tp obn}
gates xb12 C {nrd vctrl vctrl nrd}
strips xa12 A1 {oan tn gp tn oan}
gates xa12 C {nrd vctrl vctrl nrd}
lassign [geometry xab5] x0
riser pab [expr {$x0 - 0.5}] A1 D1 E0
lassign [geometry xb34] x0 p
riser obn [expr {$x0 - 0.5}] A0 A1 D1
riser gp [expr {$x0 + 2 * $p + 0.5}] A1 D1 E0
lassign [geometry xa12] x0 p
riser oan [expr {$x0 + 4 * $p + 0.5}] A1 D1 E0
riser nrd [expr {$x0 - 0.4}] C D1

# R_d: top end onto nrd, bottom end to the substrate strip
lassign [pin xrd R1] x y
drop $x $y nrd C
lassign [pin xrd R2] x y
keep metal1 [expr {$x - 0.13}] 0.2 [expr {$x + 0.13}] $y vss

# band logic
for {set k 0} {$k <= 2} {incr k} {
    strips xip$k D1 [list bn$k vdd.d]
    gates xip$k C band$k
    strips xin$k A1 [list bn$k vss.b]
    gates xin$k C band$k
    set nf $fingers(xsw$k)
    strips xsw$k D1 [alternate bd$k nsum $nf]
    gates xsw$k C [repeat bn$k $nf]
    strips xdp$k D1 [alternate bd$k vss $nf]
    gates xdp$k C [repeat band$k $nf]
    lassign [geometry xip$k] x0
    riser bn$k [expr {$x0 - 0.4}] A1 C D1
    lassign [geometry xsw$k] x0 p
    riser bd$k [expr {$x0 + $p}] D1 I1 I2
}
lassign [geometry xdp0] x0
riser vss $x0 A1=vss.b D1

# band mirrors. The outer strips run to the well strip next to their row's
# gates, or to vdd on E0 for F1, and join the dummy pads beside them.
foreach row {F1 F2 F3 F4} channel {I1 I1 I2 I2} gate {E0 - - G} tie {vdd tapm tapm tapt} {
    strips x$row $channel [array_strips vdd $band_units]
    gates x$row $gate [array_gates iunit $tie $band_units]
    lassign [geometry x$row] x0 p yc gy
    foreach k [list 0 $band_fingers] {
        set x [expr {$x0 + $k * $p}]
        set pad [expr {$x0 + ($k == 0 ? 0.5 : $band_fingers - 0.5) * $p}]
        if {$tie eq "vdd"} {
            drop $x $yc vdd E0
        } else {
            keep metal1 [expr {$x - 0.13}] [expr {min($yc, $tapline($tie))}] \
                [expr {$x + 0.13}] [expr {max($yc, $tapline($tie))}] vdd
        }
        keep metal1 [expr {min($x, $pad) - 0.13}] [expr {$gy - 0.08}] \
            [expr {max($x, $pad) + 0.13}] [expr {$gy + 0.08}] vdd
    }
}

# gate bars of F2 and F3 joined on metal2 over the well strip, and iunit up
# from E0 through one of the joints to G
lassign [geometry xF2] x0 p - low
lassign [geometry xF3] - - - high
foreach k {3 11 19} {
    set x [expr {$x0 + ($k + 0.5) * $p}]
    cut via1 $x $low
    cut via1 $x $high
    rect metal2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
}
set track(H,iunit) $tapline(tapm)
set span(H,iunit) {}
riser iunit [expr {$x0 + 11.5 * $p}] E0 H G
unset span(H,iunit)

# tap columns of single rows
set rowb_bottom [edge B bottom]
set rowe_bottom [edge E bottom]
foreach x $taps(A) {
    column p $x 0 [expr {$track(A1,vss.a) + 0.15}] \
        [list [expr {$rowa + 0.3}] [expr {$rowa_top - 0.3}]] {A1 vss.a}
}
foreach x $taps(B) {
    column p $x [expr {$track(A1,vss.b) - 0.15}] $rowb \
        [list [expr {$rowb_bottom + 0.3}] [expr {$rowb - 0.3}]] {A1 vss.b}
}
foreach x $taps(D) {
    column n $x $rowd [expr {$track(D1,vdd.d) + 0.15}] \
        [list [expr {$rowd + 0.4}] [expr {$rowd_top - 0.3}]] {D1 vdd.d}
}
foreach x $taps(E) {
    column n $x [expr {$track(D1,vdd.e) - 0.15}] [expr {$track(E0,vdd) + 0.15}] \
        [list [expr {$rowe_bottom + 0.3}] [expr {$rowe - 0.3}]] {D1 vdd.e E0 vdd}
}

# ports at the right edge, the output and the rails at the left
set edge [expr {$width - 0.5}]
foreach {channel net} {C vctrl C band0 C band1 C band2 A0 iamp A1 icp_ref G iunit} {
    reach $channel $net $edge
}
foreach {channel net} {D1 vco_out D1 vdd.d A1 vss.a} {
    reach $channel $net 0.15
}
draw_tracks
check_wires
foreach {channel net} {C vctrl C band0 C band1 C band2 A0 iamp A1 icp_ref G iunit} {
    tag $net metal2 $edge $track($channel,$net)
}
foreach {channel net} {D1 vco_out D1 vdd.d A1 vss.a} {
    tag [lindex [split $net .] 0] metal2 0.15 $track($channel,$net)
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "vco: [format %.2f [expr {$x2 - $x1}]] um x [format %.2f [expr {$y2 - $y1}]] um"
if {$faults} {
    puts stderr "layout: $faults faults, no gds written"
    quit -noprompt
}
file mkdir build/layout
gds write build/layout/vco.gds
quit -noprompt
