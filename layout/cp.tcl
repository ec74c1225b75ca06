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

# place a kit device with the lower-left corner of its bounding box at x y
proc place {inst device x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $inst {*}$args
    lassign [bbox $inst] bx by
    select cell $inst
    move [expr {$x - $bx}]um [expr {$y - $by}]um
    select clear
    return $inst
}

# centre of a label of a placed cell, in the edit cell's coordinates
proc pin {inst label} {
    set parent [cellname list window]
    lassign [bbox $inst] ix iy
    set def [instance list celldef $inst]
    load $def
    select top cell
    lassign [box values] dx dy
    findlabel $label
    lassign [box values] lx1 ly1 lx2 ly2
    load $parent
    return [list [expr {($lx1 + $lx2) / 2.0 - $dx + $ix}] [expr {($ly1 + $ly2) / 2.0 - $dy + $iy}]]
}

# routing: metal2 tracks in the channels between rows, metal1 drops from the
# device stripes onto them, metal3 risers from channel to channel.
# Label centres fall on the half grid, so drops are snapped to 5 nm.
proc grid {v} { return [expr {round($v / 0.005) * 0.005}] }

# one 0.3 um via square centred on x y
proc cut {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# nets grouped in braces share one track, each over its own stretch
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
    rect metal1 [expr {$x - $h}] [expr {min($y, $ty - 0.15)}] [expr {$x + $h}] [expr {max($y, $ty + 0.15)}]
    cut via1 $x $ty
    lappend ::span($channel,$net) $x
}

proc riser {net x args} {
    set x [grid $x]
    set ys {}
    foreach channel $args {
        set ty $::track($channel,$net)
        cut via2 $x $ty
        lappend ::span($channel,$net) $x
        lappend ys $ty
    }
    rect metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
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
                    quit -noprompt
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

# drain, gate and source stripes of a device, d0 g0 s g1 d2 for two fingers.
# The generator labels only the first drain, so the second mirrors it about the source.
proc terminals {inst nf} {
    if {$nf == 1} {
        return [list [pin $inst D] [pin $inst G] [pin $inst S]]
    }
    lassign [pin $inst D0] dx dy
    lassign [pin $inst S1] sx sy
    return [list [list $dx $dy] [pin $inst G0] [list $sx $sy] [pin $inst G1] [list [expr {2 * $sx - $dx}] $dy]]
}

set devopts {guard 0 viagate 0 viasrc 0 viadrn 0}

# one logic row: drains on the shared channel C1 where the other row drives the
# same net, else on the row's own channel, sources on its own, gates on GATES
proc wire_row {devices shared own gates} {
    foreach {inst w nets} $devices {
        if {$inst eq "tap"} continue
        lassign [terminals $inst 1] d g s
        lassign $nets dn gn sn
        drop {*}$d $dn [expr {$dn in $shared ? "C1" : $own}]
        drop {*}$s $sn $own
        drop {*}$g $gn $gates
    }
}

# a row's preset gate TG and switch pair SW: vctrl and idle on channel C, the pair's
# source on the row's own channel; returns the x of that source
proc wire_switches {tg sw own gates tg_gate source on_vctrl on_idle} {
    lassign [terminals $tg 2] d0 g0 s g1 d2
    foreach t [list $d0 $d2] { drop {*}$t vctrl C }
    drop {*}$s vmid $own
    foreach t [list $g0 $g1] { drop {*}$t $tg_gate $gates }
    lassign [terminals $sw 2] d0 g0 s g1 d2
    drop {*}$d0 vctrl C
    drop {*}$g0 $on_vctrl $gates
    drop {*}$s $source $own
    drop {*}$g1 $on_idle $gates
    drop {*}$d2 idle C
    return [lindex $s 0]
}

proc draw_core {} {
    global devopts
    load cp_core
    select top cell
    erase *

    # nmos array: xnd in units of two 3.9 um fingers (the generator's w is per
    # finger) about its diode xnr, dummies at both ends, gates down to one bar
    set x 1.6
    set y 1.9
    set units {dummy nd nd nr nd nd dummy}
    set i 0
    foreach unit $units {
        set w [expr {$unit eq "nr" ? 4.0 : 3.9}]
        place n$i sg13_lv_nmos $x $y w $w l 4 nf 2 topc 0 botc 1 {*}$devopts
        set x [expr {[lindex [bbox n$i] 2] + 0.4}]
        incr i
    }
    set right [expr {$x + 1.0}]
    tap p 0.5 0.0 $right 0.36
    set ::track(A,gn) 1.0
    set ::span(A,gn) {}
    set top [tracks B1 [expr {$y + 4.55 + 0.6}] {vss sd gn}]
    set i 0
    foreach unit $units {
        lassign [terminals n$i 2] d0 g0 s g1 d2
        set drain [dict get {dummy vss nd sd nr gn} $unit]
        foreach t [list $d0 $d2] { drop {*}$t $drain B1 }
        drop {*}$s vss B1
        lassign $g0 gx gy
        lassign $g1 hx
        if {$unit eq "dummy"} {
            # dummy gates straight down to the substrate tap
            rect metal1 [expr {$gx - 1.98}] 0.3 [expr {$hx + 1.98}] [expr {$gy + 0.08}]
        } else {
            drop $gx [expr {$gy - 0.07}] gn A
        }
        incr i
    }
    lassign [pin n1 G0] gx gy
    lassign [pin n5 G1] hx
    rect metal1 [expr {$gx - 1.98}] [expr {$gy - 0.22}] [expr {$hx + 1.98}] [expr {$gy + 0.08}]
    drop 0.8 0.2 vss B1 0.36

    # logic rows: nmos with gates down, pmos with gates up, drains and
    # sources of both in the channel between them. Both rows keep one pitch,
    # the pmos half a pitch over, so drains from above and below never meet
    # on the tracks that the two rows share.
    # a quiet track between each two nets that switch in opposite directions
    set top [tracks B2 [expr {$top + 0.9}] {
        dn cp_en dnb {up gdv} enb {upb gdi} preset {upi dni} {ubi dbi} {pui ndi} {puv ndv}
    }]
    set base [expr {$top + 0.6}]
    # up group, then down group nearest the switches. Each group has its input gates at
    # both ends, its latch in the middle and the inverters onto the switch gates at the
    # centre of the latch, so that every drive node spans a few columns only.
    set nmos {
        xen 2 {enb cp_en vss} xpn 0.5 {presetb preset vss}
        xu6 2 {ub cp_en vss} xu5 2 {ubi up ub} xu16 3 {uc ubi vss} xu15 3 {puv pui uc}
        xu7 1.5 {guv puv vss} xu9 1.5 {gui pui vss}
        xu19 3 {pui puv ud} xu20 3 {ud upi vss} xu4 2 {upi enb vss} xu3 2 {upi upb vss}
        tap 0 {}
        xd6 2 {db cp_en vss} xd5 2 {dbi dn db} xd16 3 {ndi dbi vss} xd15 3 {ndi ndv vss}
        xd9 1.5 {gdi ndi vss} xd7 1.5 {gdv ndv vss}
        xd11 3 {ndv ndi vss} xd12 3 {ndv dni vss} xd4 2 {dni enb vss} xd3 2 {dni dnb vss}
    }
    set pmos {
        xei 4 {enb cp_en vdd} xpi 1 {presetb preset vdd}
        xu12 3 {ubi cp_en vdd} xu11 3 {ubi up vdd} xu14 3 {puv ubi vdd} xu13 3 {puv pui vdd}
        xu8 3 {guv puv vdd} xu10 3 {gui pui vdd}
        xu17 3 {pui puv vdd} xu18 3 {pui upi vdd} xu2 3 {upi enb ua} xu1 3 {ua upb vdd}
        tap 0 {}
        xd14 3 {dbi cp_en vdd} xd13 3 {dbi dn vdd} xd20 6 {ndi dbi dd} xd19 6 {dd ndv vdd}
        xd10 3 {gdi ndi vdd} xd8 3 {gdv ndv vdd}
        xd17 6 {dc ndi vdd} xd18 6 {ndv dni dc} xd2 3 {dni enb da} xd1 3 {da dnb vdd}
    }
    set shared {enb presetb ubi upi puv pui guv gui dbi dni ndv ndi gdv gdi}
    set nheight [expr {[tcl::mathfunc::max {*}[lmap {inst w nets} $nmos {set w}]] + 0.55}]
    set pheight [expr {[tcl::mathfunc::max {*}[lmap {inst w nets} $pmos {set w}]] + 0.68}]
    set pitch 1.73
    # the switches follow the last logic column
    set switch [expr {2.6 + [llength $nmos] / 3 * $pitch + 5.06}]
    set cols {}

    # nmos row
    tap p 1.6 [expr {$base + 0.5}] 1.96 [expr {$base + 2.5}]
    lappend cols 1.78
    set x 2.6
    foreach {inst w nets} $nmos {
        if {$inst eq "tap"} {
            lappend cols [expr {$x + 0.385}]
            tap p [expr {$x + 0.205}] [expr {$base + 0.5}] [expr {$x + 0.565}] [expr {$base + 2.5}]
        } else {
            place $inst sg13_lv_nmos $x $base w $w l 0.13 nf 1 topc 0 botc 1 {*}$devopts
            set last $inst
        }
        set x [expr {$x + $pitch}]
    }
    set x [expr {[lindex [bbox $last] 2] + 0.6}]
    tap p $x [expr {$base + 0.5}] [expr {$x + 0.36}] [expr {$base + 2.5}]
    lappend cols [expr {$x + 0.18}]
    # switches: xsdv and xsdi as one device of two fingers, mirror images
    # about their shared source sd, with xtn beside them. The pmos row repeats
    # this stripe over stripe, so vctrl and idle cross the channel straight.
    place xtn sg13_lv_nmos $switch $base w 2 l 0.13 nf 2 topc 0 botc 1 {*}$devopts
    place xsd sg13_lv_nmos [expr {$switch + 2.0}] $base w 3 l 0.13 nf 2 topc 0 botc 1 {*}$devopts
    set x [expr {[lindex [bbox xsd] 2] + 1.6}]
    tap p $x [expr {$base + 0.5}] [expr {$x + 0.36}] [expr {$base + 2.5}]
    lappend cols [expr {$x + 0.18}]

    set top [tracks C1 [expr {$base + $nheight + 0.6}] {vmid {ub uc ud db sd}}]
    # idle and vctrl at the amplifier's pitch and height, so both run straight
    # into it just above the nmos array's tracks, idle 0.6 um wide for the
    # pulse current. No gate track reaches the switches, and vss runs above vctrl.
    set y [expr {max($top + 0.75, $::track(B1,gn) + 0.9 + $::amp(vctrl) - 0.75)}]
    tracks C $y {idle}
    tracks C [expr {$y + 0.75}] {vctrl}
    set top [tracks C1 [expr {$y + 1.35}] {
        vss {puv ndv} enb {pui ndi} presetb {guv gdv} {ubi dbi} {gui gdi} {upi dni}
    }]
    set top [tracks C2 [expr {$top + 0.6}] {vdd {ua dd dc da su} vmid}]
    wire_row $nmos $shared C1 B2
    foreach x $cols { drop $x [expr {$base + 2.3}] vss C1 0.36 }
    set column [wire_switches xtn xsd C1 B2 preset sd gdv gdi]

    # pmos row, tops aligned, in one well
    set ceiling [expr {$top + 0.6 + $pheight}]
    set cols {}
    set x [expr {2.6 + $pitch / 2 - 0.31}]
    foreach {inst w nets} $pmos {
        if {$inst eq "tap"} {
            set middle [expr {$x + 0.695}]
        } else {
            place $inst sg13_lv_pmos $x [expr {$ceiling - $w - 0.68}] w $w l 0.13 nf 1 topc 1 botc 0 {*}$devopts
            set last $inst
        }
        set x [expr {$x + $pitch}]
    }
    set x [expr {[lindex [bbox $last] 2] + 0.3}]
    # a pmos cell has 0.31 um of well beyond its diffusion
    place xtp sg13_lv_pmos [expr {$switch - 0.31}] [expr {$ceiling - 4.68}] w 4 l 0.13 nf 2 topc 1 botc 0 {*}$devopts
    place xsu sg13_lv_pmos [expr {$switch + 2.0 - 0.31}] [expr {$ceiling - 6.68}] w 6 l 0.13 nf 2 topc 1 botc 0 {*}$devopts
    # tap columns at both ends, between the groups and between the logic and the switches
    foreach x [list 0.5 [expr {$middle - 0.18}] [expr {$x + 0.4}] [expr {[lindex [bbox xsu] 2] + 1.6}]] {
        tap n $x [expr {$ceiling - 2.5}] [expr {$x + 0.36}] [expr {$ceiling - 0.5}]
        lappend cols [expr {$x + 0.18}]
    }
    rect nwell 0.0 [expr {$top + 0.6}] [expr {[lindex $cols end] + 0.7}] $ceiling
    set ::ampx [expr {[lindex $cols end] + 1.7}]
    set top [tracks D1 [expr {$ceiling + 0.6}] {
        {up dn} enb {upb dnb} preset {ubi dbi} {upi dni} {puv ndv} {pui ndi} cp_en gui presetb guv
    }]
    # the pmos array's tracks clear the amplifier's top
    set floor [expr {$::track(C,vctrl) - $::amp(vctrl) + $::amp(height) + 0.6}]
    set top [tracks D2 [expr {max($top + 0.6, $floor)}] {gn icp_ref su vdd}]
    wire_row $pmos $shared C2 D1
    foreach x $cols { drop $x [expr {$ceiling - 2.3}] vdd C2 0.36 }
    wire_switches xtp xsu C2 D1 presetb su guv gui

    # pmos array: xpu and xpr in units of 2 x 5 um about the quarter copy xpc,
    # dummies at both ends, gates up to one bar, tap row above
    set y [expr {$top + 0.6}]
    set x 1.6
    set units {dummy pu pr pr pu pc pu pr pr pu dummy}
    set i 0
    foreach unit $units {
        place p$i sg13_lv_pmos $x $y w 5 l 1 nf 2 topc 1 botc 0 {*}$devopts
        set x [expr {$x + 3.68}]
        incr i
    }
    set ::track(E,icp_ref) [expr {$y + 5.74 + 0.5}]
    set ::span(E,icp_ref) {}
    set ceiling [expr {$y + 5.74 + 1.2}]
    tap n 0.5 $ceiling [expr {$x + 0.5}] [expr {$ceiling + 0.36}]
    rect nwell 0.2 [expr {$y - 0.3}] [expr {$x + 0.8}] [expr {$ceiling + 0.66}]
    set i 0
    foreach unit $units {
        lassign [terminals p$i 2] d0 g0 s g1 d2
        set drain [dict get {dummy vdd pu su pr icp_ref pc gn} $unit]
        foreach t [list $d0 $d2] { drop {*}$t $drain D2 }
        drop {*}$s vdd D2
        lassign $g0 gx gy
        lassign $g1 hx
        if {$unit eq "dummy"} {
            rect metal1 [expr {$gx - 0.48}] [expr {$gy - 0.08}] [expr {$hx + 0.48}] [expr {$ceiling + 0.1}]
        } else {
            drop $gx [expr {$gy + 0.07}] icp_ref E
        }
        incr i
    }
    lassign [pin p1 G0] gx gy
    lassign [pin p9 G1] hx
    rect metal1 [expr {$gx - 0.48}] [expr {$gy - 0.08}] [expr {$hx + 0.48}] [expr {$gy + 0.22}]
    drop 0.8 [expr {$ceiling + 0.2}] vdd D2 0.36

    # risers at the left, su and sd beside the switch pairs
    set x 1.5
    set used {}
    foreach {net channels} {
        gn {A B1 D2} vss {B1 C1} vdd {C2 D2} icp_ref {D2 E} enb {B2 C1 D1}
        presetb {C1 D1} cp_en {B2 D1} preset {B2 D1} vmid {C1 C2}
    } {
        riser $net $x {*}$channels
        lappend used $x
        set x [expr {$x + 0.6}]
    }
    # inputs and drive nodes rise at the middle of their own drops, 1.2 um clear of the
    # other risers, so that they stay short and couple little. A switch gate rises at its
    # inverter, so that its track in the shared channel stays inside its own group.
    foreach {net channels} {
        up {B2 D1} upb {B2 D1} ubi {B2 C1 D1} upi {B2 C1 D1} puv {B2 C1 D1} pui {B2 C1 D1}
        dn {B2 D1} dnb {B2 D1} dbi {B2 C1 D1} dni {B2 C1 D1} ndv {B2 C1 D1} ndi {B2 C1 D1}
        guv {C1 D1} gui {C1 D1} gdv {B2 C1} gdi {B2 C1}
    } {
        set xs {}
        if {[string match g* $net]} {
            set xs $::span(C1,$net)
        } else {
            foreach channel $channels { lappend xs {*}$::span($channel,$net) }
        }
        set x [grid [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
        while {[llength [lmap u $used {expr {abs($u - $x) < 1.2 ? 1 : [continue]}}]]} {
            set x [expr {$x + 0.6}]
        }
        lappend used $x
        riser $net $x {*}$channels
    }
    riser sd [expr {$column + 0.6}] B1 C1
    riser su [expr {$column + 0.6}] C2 D2

    # outside nets run to the amplifier's left edge
    foreach {channel net} {C vctrl C idle C1 vss C2 vdd D2 icp_ref} {
        reach $channel $net [expr {$::ampx - 0.3}]
    }
    # the nmos array's vss track carries the amplifier's last vss riser
    reach B1 vss [expr {$::ampx + 34}]
    foreach {channel net} {D1 up D1 upb B2 dn B2 dnb C2 vmid} {
        reach $channel $net 1.0
    }
    draw_tracks
    set y $::track(C,idle)
    rect metal2 [expr {[tcl::mathfunc::min {*}$::span(C,idle)] - 0.15}] [expr {$y - 0.3}] \
        [expr {$::ampx - 0.15}] [expr {$y + 0.3}]
}

# replica amplifier
proc draw_amp {} {
    set parent [cellname list window]
    cellname create cp_amp
    load cp_amp

    # drawing shorthands, microns
    set hwire {{layer x1 x2 y {w 0.3}} {
        rect $layer [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] \
            [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}]
    }}
    set vwire {{layer x y1 y2 {w 0.3}} {
        rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] \
            [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}]
    }}
    set via {{x y lo hi {hx 0.1} {hy 0.1}} {
        for {set k $lo} {$k < $hi} {incr k} {
            rect via$k [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
            if {$k > $lo} {
                rect metal$k [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
        }
    }}
    # gate contact pads are only 0.16 high, so metal1 grows to hold a via1
    set gatevia {{x y} {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect metal2 [expr {$x - 0.145}] [expr {$y - 0.12}] [expr {$x + 0.145}] [expr {$y + 0.12}]
    }}
    # first strip x, strip pitch and centre y of a placed device
    set strips {{inst} {
        lassign [pin $inst D0] x0 yc
        set x1 [lindex [pin $inst S1] 0]
        list [expr {round($x0 * 100) / 100.0}] [expr {round(($x1 - $x0) * 100) / 100.0}] \
            [expr {round($yc * 100) / 100.0}]
    }}

    # devices, columns of matching nmos and pmos parts, 1.2 apart
    set mos {guard 1 viagate 0 viasrc 70 viadrn 70}
    place xa5 sg13_lv_nmos 0 1.4 w 2 l 1 nf 2 conn_gates 1 {*}$mos
    place xb5 sg13_lv_pmos 0 12.5 w 5 l 1 nf 2 conn_gates 1 {*}$mos
    place xa12 sg13_lv_nmos 5.9 1.4 w 5 l 0.5 nf 10 {*}$mos
    place xb12 sg13_lv_pmos 5.9 13.5 w 4 l 0.5 nf 10 {*}$mos
    set x [expr {[lindex [bbox xa12] 2] + 1.2}]
    place xb34 sg13_lv_nmos $x 1.4 w 2 l 0.5 nf 2 conn_gates 1 {*}$mos
    place xa34 sg13_lv_pmos $x 13.5 w 4 l 0.5 nf 2 conn_gates 1 {*}$mos
    set x [expr {[lindex [bbox xb34] 2] + 1.2}]
    place xs12 sg13_lv_nmos $x 1.4 w 2 l 0.5 nf 2 conn_gates 1 {*}$mos
    place xt12 sg13_lv_pmos $x 13.5 w 4 l 0.5 nf 2 conn_gates 1 {*}$mos
    set x [expr {[lindex [bbox xs12] 2] + 1.2}]
    place xo1 sg13_lv_nmos $x 1.4 w 4 l 0.13 nf 8 conn_gates 1 {*}$mos
    place xcc cap_cmim $x 13.5 w 12 l 12
    place xrz rppd [expr {[lindex [bbox xo1] 2] + 1.2}] 3.88 w 1 l 3.8 bar 0
    place xo2 sg13_lv_pmos 0 21.2 w 5 l 1 nf 16 conn_gates 1 {*}$mos
    set right [lindex [bbox xcc] 2]

    # rails, with metal3 on top for the source stubs
    rect metal1 0 0 $right 1.0
    rect metal2 0 0 $right 1.0
    rect via1 0.1 0.2 [expr {$right - 0.1}] 0.8
    rect metal3 0 0.1 $right 0.9
    rect via2 0.1 0.3 [expr {$right - 0.1}] 0.7
    rect metal1 0 19.8 $right 20.8
    rect metal2 0 19.8 $right 20.8
    rect via1 0.1 20.0 [expr {$right - 0.1}] 20.6
    # metal3 stops short of the icp_ref riser at x 1.66
    rect metal3 2.2 19.9 $right 20.7
    rect via2 2.3 20.1 [expr {$right - 0.1}] 20.5

    # guard rings to the rails at their corners only: a strap along the whole ring
    # would make it a wide line 0.21 from the gate bar (M1.e)
    set corner {{x1 x2 ya yb} {
        rect metal1 [expr {$x1 + 0.3}] $ya [expr {$x1 + 0.9}] $yb
        rect metal1 [expr {$x2 - 0.9}] $ya [expr {$x2 - 0.3}] $yb
    }}
    foreach inst {xa5 xa12 xb34 xs12 xo1 xrz} {
        lassign [bbox $inst] x1 y1 x2
        apply $corner $x1 $x2 1.0 [expr {$y1 + 0.46}]
    }
    foreach inst {xb5 xb12 xa34 xt12} {
        lassign [bbox $inst] x1 y1 x2 y2
        apply $corner $x1 $x2 [expr {$y2 - 0.46}] 19.8
    }
    lassign [bbox xo2] x1 y1 x2
    apply $corner $x1 $x2 20.8 [expr {$y1 + 0.46}]

    # channel tracks between the nmos and pmos rows
    set ynb 9.0
    set ys 9.6
    set yidle 10.35
    set yvctrl 11.1
    set yt 11.7
    set yna 12.3
    set yout 12.9

    # xa5: tail of the nmos pair
    lassign [apply $strips xa5] x0 p yc
    foreach k {0 2} {
        apply $via [expr {$x0 + $k * $p}] 2.95 2 3
    }
    rect metal3 [expr {$x0 - 0.15}] 0.3 [expr {$x0 + 2 * $p + 0.15}] 3.1
    apply $via [expr {$x0 + $p}] 3.7 2 3
    set ytop [expr {$yc + 1.22}]
    apply $gatevia [expr {$x0 + $p / 2}] $ytop
    apply $hwire metal2 0.15 [expr {$x0 + $p / 2}] $ytop
    set iamp [list 0 $ytop]

    # input pairs: d A A B B B B A A d on ten fingers, sources and dummies on odd
    # strips and both ends, A drains on strips 2 and 8, B drains on 4 and 6
    set sources {0 1 3 5 7 9 10}
    # A drains joined at ya and carried on metal4 from strip ka to the channel
    # track ta, B drains likewise at yb from strip kb to tb
    set drains {{x0 p ya ka ta yb kb tb} {
        upvar via via hwire hwire vwire vwire
        foreach {y pair k track} [list $ya {2 8} $ka $ta $yb {4 6} $kb $tb] {
            lassign $pair first last
            foreach strip $pair {
                apply $via [expr {$x0 + $strip * $p}] $y 2 3
            }
            apply $hwire metal3 [expr {$x0 + $first * $p}] [expr {$x0 + $last * $p}] $y
            set x [expr {$x0 + $k * $p}]
            apply $via $x $y 3 4
            apply $vwire metal4 $x $y $track
            apply $via $x $track 3 4
        }
    }}
    # a dummy's gate pads are tied to its outer strip, so the dummy is shorted out
    set dummy {{x0 p yc hw} {
        foreach sign {1 -1} {
            set yend [expr {$yc + $sign * ($hw - 0.17)}]
            set ypad [expr {$yc + $sign * ($hw + 0.3)}]
            rect metal1 [expr {$x0 - 0.15}] [expr {min($yend, $ypad)}] \
                [expr {$x0 + $p / 2}] [expr {max($yend, $ypad)}]
            rect metal1 [expr {$x0 + 9.5 * $p}] [expr {min($yend, $ypad)}] \
                [expr {$x0 + 10 * $p + 0.15}] [expr {max($yend, $ypad)}]
        }
    }}

    # xa12: nmos pair
    lassign [apply $strips xa12] x0 p yc
    apply $dummy $x0 $p $yc 2.5
    set tn 3.7
    foreach k $sources {
        apply $via [expr {$x0 + $k * $p}] $tn 2 3
    }
    apply $hwire metal3 [lindex [apply $strips xa5] 0] [expr {$x0 + 10 * $p}] $tn
    apply $drains $x0 $p 5.3 3 $yt 4.5 4 $yna
    set xt [expr {$x0 + 3 * $p}]
    set xna [expr {$x0 + 4 * $p}]

    # gate bars of both pairs
    set yntop [expr {$yc + 2.72}]
    set ynbot [expr {$yc - 2.72}]
    lassign [apply $strips xb12] x0 p yc
    apply $dummy $x0 $p $yc 2.0
    set yptop [expr {$yc + 2.22}]
    set ypbot [expr {$yc - 2.22}]
    foreach y [list $yntop $ynbot $yptop $ypbot] {
        foreach {a b} {1 2 3 6 7 8} {
            rect metal1 [expr {$x0 + ($a + 0.5) * $p - 0.08}] [expr {$y - 0.08}] \
                [expr {$x0 + ($b + 0.5) * $p + 0.08}] [expr {$y + 0.08}]
        }
    }
    # idle on fingers 2 and 7, vctrl in the middle, straight across the channel
    set xidle1 [expr {$x0 + 2.5 * $p}]
    set xvctrl [expr {$x0 + 5 * $p}]
    set xidle2 [expr {$x0 + 7.5 * $p}]
    foreach x [list $xidle1 $xvctrl $xidle2] {
        apply $gatevia $x $yntop
        apply $gatevia $x $ypbot
        apply $vwire metal2 $x $yntop $ypbot
    }
    apply $via $xidle1 $yidle 2 3
    apply $via $xidle2 $yidle 2 3
    apply $via $xvctrl $yvctrl 2 3
    apply $hwire metal3 0.15 $xvctrl $yvctrl

    # xb12: pmos pair
    set tp 16.8
    foreach k $sources {
        apply $via [expr {$x0 + $k * $p}] $tp 2 3
    }
    apply $drains $x0 $p 16.1 7 $ys 15.45 6 $ynb
    set xs [expr {$x0 + 7 * $p}]
    set xnb [expr {$x0 + 6 * $p}]
    set xpend [expr {$x0 + 10 * $p}]

    # xb5: tail of the pmos pair, gate tied up to xo2
    lassign [apply $strips xb5] x0 p yc
    foreach k {0 2} {
        set x [expr {$x0 + $k * $p}]
        apply $via $x 17.4 2 3
        apply $vwire metal3 $x 17.4 20.3
        apply $via $x 20.3 2 3
    }
    apply $via [expr {$x0 + $p}] $tp 2 3
    apply $hwire metal3 [expr {$x0 + $p}] $xpend $tp
    set xicp [expr {$x0 + $p / 2}]
    set ytop [expr {$yc + 2.72}]
    apply $gatevia $xicp $ytop
    rect metal2 [expr {$xicp - 0.145}] $ytop [expr {$xicp + 0.145}] [expr {$ytop + 0.55}]
    apply $via $xicp $ytop 2 3
    set yicp $ytop

    # mirrors: source strip to its rail on metal3, drains on the outer strips up
    # metal4 to their tracks, gates to their tracks on metal2
    set mirror {{inst d0 d2 gate ysource yrail ydrain dgate} {
        upvar strips strips via via vwire vwire gatevia gatevia gx gx
        lassign [apply $strips $inst] x0 p yc
        apply $via [expr {$x0 + $p}] $ysource 2 3
        apply $vwire metal3 [expr {$x0 + $p}] $ysource $yrail
        foreach x [list $x0 [expr {$x0 + 2 * $p}]] y [list $d0 $d2] {
            apply $via $x $ydrain 2 4
            apply $vwire metal4 $x $ydrain $y
            apply $via $x $y 3 4
        }
        set xg [expr {$x0 + $p / 2}]
        set yg [expr {$yc + $dgate}]
        apply $gatevia $xg $yg
        apply $vwire metal2 $xg $yg $gate
        apply $via $xg $gate 2 3
        set gx($inst) $xg
    }}
    foreach {inst d0 d2 gate} [list xb34 $ynb $yt $ynb xs12 $ys $yout $ys] {
        apply $mirror $inst $d0 $d2 $gate 2.95 0.5 3.9 1.22
    }
    foreach {inst d0 d2 gate} [list xa34 $ys $yna $yna xt12 $yt $yout $yt] {
        apply $mirror $inst $d0 $d2 $gate 17.6 20.3 15.5 -2.22
    }
    lassign [apply $strips xt12] x0 p yc
    set xout [expr {$x0 + 2 * $p}]
    set xnb2 $gx(xb34)
    set xs2 $gx(xs12)
    set xt2 $gx(xt12)
    set xna2 [expr {[lindex [apply $strips xa34] 0] + 2 * $p}]

    # xo1: output nmos, sources on even strips
    lassign [apply $strips xo1] x0 p yc
    foreach k {0 2 4 6 8} {
        apply $via [expr {$x0 + $k * $p}] 3.5 2 3
    }
    rect metal3 [expr {$x0 - 0.15}] 0.3 [expr {$x0 + 8 * $p + 0.15}] 3.65
    # idle is wide: two cuts a strip
    foreach k {1 3 5 7} {
        apply $via [expr {$x0 + $k * $p}] 5.05 2 3 0.1 0.31
    }
    lassign [pin xrz R2] xr
    set xr [expr {round($xr * 100) / 100.0}]
    apply $hwire metal3 [expr {$x0 + $p}] $xr 5.05 0.7
    apply $via $xr 5.05 2 3 0.3 0.1
    set xriser [expr {$x0 + 5 * $p}]
    apply $via $xriser 5.05 3 4 0.31 0.31
    apply $vwire metal4 $xriser 5.05 $yidle 0.8
    apply $via $xriser $yidle 3 4 0.31 0.2
    set xg [expr {$x0 + 3.5 * $p}]
    set yg [expr {$yc + 2.22}]
    apply $gatevia $xg $yg
    apply $vwire metal2 $xg $yg $yout
    apply $via $xg $yout 2 3

    # channel tracks
    apply $hwire metal3 0.3 [expr {$xriser + 0.2}] $yidle 0.6
    apply $hwire metal3 $xout $xg $yout
    apply $hwire metal3 $xnb $xnb2 $ynb
    apply $hwire metal3 $xs $xs2 $ys
    apply $hwire metal3 $xt $xt2 $yt
    apply $hwire metal3 $xna $xna2 $yna

    # xo2: output pmos, sources on even strips
    lassign [apply $strips xo2] x0 p yc
    for {set k 0} {$k <= 16} {incr k 2} {
        set x [expr {$x0 + $k * $p}]
        apply $via $x 23.75 2 3
        apply $vwire metal3 $x 23.75 20.3
        apply $via $x 20.3 2 3
    }
    for {set k 1} {$k < 16} {incr k 2} {
        apply $via [expr {$x0 + $k * $p}] 25.35 2 3 0.1 0.31
    }
    apply $hwire metal3 [expr {$x0 + $p}] [expr {$x0 + 15 * $p}] 25.35 0.7
    # idle riser in the gap between xb12 and xa34
    set xup [expr {([lindex [bbox xb12] 2] + [lindex [bbox xa34] 0]) / 2}]
    apply $via $xup $yidle 3 4 0.31 0.2
    apply $vwire metal4 $xup $yidle 25.35 0.8
    apply $via $xup 25.35 3 4 0.31 0.31
    set ybot [expr {$yc - 2.72}]
    apply $gatevia $xicp $ybot
    apply $hwire metal2 0.15 $xicp $ybot
    apply $via $xicp $ybot 2 3
    apply $vwire metal3 $xicp $yicp $ybot
    set icp [list 0 $ybot]

    # xcc: top plate out to out1 through a topmetal1 tab below the plate
    set xdrop [expr {[lindex [bbox xcc] 0] + 1.7}]
    rect metal6 [expr {$xdrop - 0.82}] 12.1 [expr {$xdrop + 0.82}] 14.6
    rect metal5 [expr {$xdrop - 0.36}] 12.44 [expr {$xdrop + 0.36}] 13.16
    rect via5 [expr {$xdrop - 0.31}] 12.49 [expr {$xdrop + 0.31}] 13.11
    apply $via $xdrop $yout 3 5

    # bottom plate tab down to xrz
    lassign [pin xrz R1] xr yr
    set xr [expr {round($xr * 100) / 100.0}]
    set yr [expr {round($yr * 100) / 100.0}]
    rect metal5 [expr {$xr - 0.3}] 12.7 [expr {$xr + 0.3}] 13.6
    apply $via $xr 12.95 4 5
    apply $vwire metal4 $xr 12.95 $yr
    apply $via $xr $yr 2 4

    # pins
    set pins [list icp_ref metal2 $icp iamp metal2 $iamp idle metal3 [list 0 $yidle] \
        vctrl metal3 [list 0 $yvctrl] vdd metal2 {0 20.3} vss metal2 {0 0.5}]
    set n 1
    foreach {name layer at} $pins {
        lassign $at x y
        box ${x}um [expr {$y - 0.1}]um [expr {$x + 0.2}]um [expr {$y + 0.1}]um
        label $name c $layer
        port make $n
        incr n
    }

    select clear
    load $parent
}

# place a subcell with its origin at the parent's
proc put {cell} {
    box 0 0 0 0
    set inst [getcell $cell]
    set parent [cellname list window]
    lassign [bbox $inst] ix iy
    load $cell
    select top cell
    lassign [box values] dx dy
    load $parent
    select cell $inst
    move [expr {$dx - $ix}]um [expr {$dy - $iy}]um
    select clear
    return $inst
}

# top: the amplifier sits in the notch right of the logic rows, its idle and
# vctrl inputs level with the core's tracks
proc draw_top {} {
    load cp
    select top cell
    erase *
    put cp_core
    set amp [put cp_amp]
    select cell $amp
    move ${::ampx}um [expr {$::track(C,vctrl) - $::amp(vctrl)}]um
    select clear

    # idle and vctrl straight in on metal3
    foreach {net h} {idle 0.3 vctrl 0.15} {
        set y $::track(C,$net)
        rect via2 [expr {$::ampx - 0.45}] [expr {$y - $h}] [expr {$::ampx - 0.15}] [expr {$y + $h}]
        rect metal3 [expr {$::ampx - 0.45}] [expr {$y - $h}] [expr {$::ampx + 0.3}] [expr {$y + $h}]
    }

    # vdd and icp_ref jog on metal3 to the amplifier's metal2 pins
    foreach {net channel x} [list vdd C2 [expr {$::ampx - 0.45}] icp_ref D2 [expr {$::ampx - 1.05}]] {
        set y1 $::track($channel,$net)
        set y2 [lindex [pin $amp $net] 1]
        if {abs($y1 - $y2) < 1.0} {
            # too close for two via2 cuts, so the track bends into the pin on metal2
            rect metal2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$::ampx + 0.3}] [expr {max($y1, $y2) + 0.15}]
            continue
        }
        cut via2 $x $y1
        rect metal3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
        cut via2 $x $y2
        rect metal2 [expr {$x - 0.15}] [expr {$y2 - 0.15}] [expr {$::ampx + 0.3}] [expr {$y2 + 0.15}]
    }

    # vss: risers from the nmos array's vss track into the amplifier's bottom rail
    lassign [pin $amp vss] sx sy
    set y1 $::track(B1,vss)
    foreach dx {4 14 24 34} {
        set x [expr {$::ampx + $dx}]
        cut via2 $x $y1
        rect metal3 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$sy + 0.3}]
    }
    tag iamp metal2 {*}[pin $amp iamp]
}

# amplifier first: its height and vctrl pin set the core's channels
draw_amp
load cp_amp
select top cell
set amp(height) [lindex [box values] 3]
findlabel vctrl
lassign [box values] - y1 - y2
set amp(vctrl) [expr {($y1 + $y2) / 2.0}]
draw_core
draw_top
load cp

# port labels
foreach {net channel} {up D1 upb D1 preset B2 cp_en B2 dn B2 dnb B2 vmid C2 vctrl C icp_ref D2 vdd D2 vss C1} {
    tag $net metal2 [tcl::mathfunc::min {*}$::span($channel,$net)] $::track($channel,$net)
}
file mkdir build/layout
gds write build/layout/cp.gds
quit -noprompt
