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

proc tracks {channel y0 nets} {
    set y $y0
    foreach net $nets {
        set ::track($channel,$net) $y
        set ::span($channel,$net) {}
        set y [expr {$y + 0.6}]
    }
    return [expr {$y - 0.6}]
}

proc drop {x y net channel {width 0.26}} {
    set x [grid $x]
    set ty $::track($channel,$net)
    set h [expr {$width / 2.0}]
    rect metal1 [expr {$x - $h}] [expr {min($y, $ty - 0.15)}] [expr {$x + $h}] [expr {max($y, $ty + 0.15)}]
    rect via1 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
    lappend ::span($channel,$net) $x
}

proc riser {net x args} {
    set x [grid $x]
    set ys {}
    foreach channel $args {
        set ty $::track($channel,$net)
        rect via2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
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
        set y $::track($key)
        rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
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
    set top [tracks B2 [expr {$top + 0.9}] {cp_en up upb enb gdi gdv preset}]
    set base [expr {$top + 0.6}]
    set nmos {
        xen 0.5 {enb cp_en vss} xu2 2.4 {um cp_en vss} xu1 2.4 {guv up um}
        xu3 1.5 {gui upb vss} xu4 1.5 {gui enb vss} xd5 0.4 {gdv gdi vss}
        xd6 0.4 {gdi gdv vss} xpn 0.5 {presetb preset vss}
    }
    set pmos {
        xei 1 {enb cp_en vdd} xd1 3 {dm dnb vdd} xd2 3 {gdv enb dm}
        xd3 2.4 {gdi dn vdd} xd4 2.4 {gdi cp_en vdd} xu5 1 {guv gui vdd}
        xu6 1 {gui guv vdd} xpi 1 {presetb preset vdd}
    }
    set shared {enb guv gui gdv gdi presetb}
    set pitch 1.73
    set switch 18.5
    set cols {}

    # nmos row
    tap p 1.6 [expr {$base + 0.5}] 1.96 [expr {$base + 2.5}]
    lappend cols 1.78
    set x 2.6
    foreach {inst w nets} $nmos {
        place $inst sg13_lv_nmos $x $base w $w l 0.13 nf 1 topc 0 botc 1 {*}$devopts
        set x [expr {$x + $pitch}]
    }
    set x [expr {[lindex [bbox $inst] 2] + 0.6}]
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

    set top [tracks C1 [expr {$base + 3.55 + 0.6}] {vmid um sd}]
    # idle and vctrl at the amplifier's pitch and height, so both run straight
    # into it just above the nmos array's tracks, idle 0.6 um wide for the
    # pulse current. No gate track reaches the switches, and vss runs above vctrl.
    set y [expr {max($top + 0.75, $::track(B1,gn) + 0.9 + $::amp(vctrl) - 0.75)}]
    tracks C $y {idle}
    tracks C [expr {$y + 0.75}] {vctrl}
    set top [tracks C1 [expr {$y + 1.35}] [list vss {*}$shared]]
    set top [tracks C2 [expr {$top + 0.6}] {vdd su dm vmid}]
    foreach {inst w nets} $nmos {
        lassign [terminals $inst 1] d g s
        lassign $nets dn gn sn
        drop {*}$d $dn C1
        drop {*}$s $sn C1
        drop {*}$g $gn B2
    }
    foreach x $cols { drop $x [expr {$base + 2.3}] vss C1 0.36 }
    lassign [terminals xtn 2] d0 g0 s g1 d2
    foreach t [list $d0 $d2] { drop {*}$t vctrl C }
    drop {*}$s vmid C1
    foreach t [list $g0 $g1] { drop {*}$t preset B2 }
    lassign [terminals xsd 2] d0 g0 s g1 d2
    drop {*}$d0 vctrl C
    drop {*}$g0 gdv B2
    drop {*}$s sd C1
    drop {*}$g1 gdi B2
    drop {*}$d2 idle C
    set column [lindex $s 0]

    # pmos row, tops aligned, in one well
    set ceiling [expr {$top + 0.6 + 6.68}]
    set cols {}
    set x [expr {2.6 + $pitch / 2 - 0.31}]
    foreach {inst w nets} $pmos {
        place $inst sg13_lv_pmos $x [expr {$ceiling - $w - 0.68}] w $w l 0.13 nf 1 topc 1 botc 0 {*}$devopts
        set x [expr {$x + $pitch}]
    }
    set x [expr {[lindex [bbox $inst] 2] + 0.3}]
    # a pmos cell has 0.31 um of well beyond its diffusion
    place xtp sg13_lv_pmos [expr {$switch - 0.31}] [expr {$ceiling - 4.68}] w 4 l 0.13 nf 2 topc 1 botc 0 {*}$devopts
    place xsu sg13_lv_pmos [expr {$switch + 2.0 - 0.31}] [expr {$ceiling - 6.68}] w 6 l 0.13 nf 2 topc 1 botc 0 {*}$devopts
    # tap columns at both ends and between the logic and the switches
    foreach x [list 0.5 [expr {$x + 0.4}] [expr {[lindex [bbox xsu] 2] + 1.6}]] {
        tap n $x [expr {$ceiling - 2.5}] [expr {$x + 0.36}] [expr {$ceiling - 0.5}]
        lappend cols [expr {$x + 0.18}]
    }
    rect nwell 0.0 [expr {$top + 0.6}] [expr {[lindex $cols end] + 0.7}] $ceiling
    set ::ampx [expr {[lindex $cols end] + 1.7}]
    set top [tracks D1 [expr {$ceiling + 0.6}] {cp_en gui guv dnb enb dn preset presetb}]
    # the pmos array's tracks clear the amplifier's top
    set floor [expr {$::track(C,vctrl) - $::amp(vctrl) + $::amp(height) + 0.6}]
    set top [tracks D2 [expr {max($top + 0.6, $floor)}] {gn icp_ref su vdd}]
    foreach {inst w nets} $pmos {
        lassign [terminals $inst 1] d g s
        lassign $nets dn gn sn
        drop {*}$d $dn [expr {$dn in $shared ? "C1" : "C2"}]
        drop {*}$s $sn C2
        drop {*}$g $gn D1
    }
    foreach x $cols { drop $x [expr {$ceiling - 2.3}] vdd C2 0.36 }
    lassign [terminals xtp 2] d0 g0 s g1 d2
    foreach t [list $d0 $d2] { drop {*}$t vctrl C }
    drop {*}$s vmid C2
    foreach t [list $g0 $g1] { drop {*}$t presetb D1 }
    lassign [terminals xsu 2] d0 g0 s g1 d2
    drop {*}$d0 vctrl C
    drop {*}$g0 guv D1
    drop {*}$s su C2
    drop {*}$g1 gui D1
    drop {*}$d2 idle C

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
    foreach {net channels} {
        gn {A B1 D2} vss {B1 C1} vdd {C2 D2} icp_ref {D2 E} enb {B2 C1 D1}
        guv {C1 D1} gui {C1 D1} gdv {B2 C1} gdi {B2 C1}
        presetb {C1 D1} cp_en {B2 D1} preset {B2 D1} vmid {C1 C2}
    } {
        riser $net $x {*}$channels
        set x [expr {$x + 0.6}]
    }
    riser sd [expr {$column + 0.6}] B1 C1
    riser su [expr {$column + 0.6}] C2 D2

    # outside nets run to the amplifier's left edge
    foreach {channel net} {C vctrl C idle C1 vss C2 vdd D2 icp_ref} {
        reach $channel $net [expr {$::ampx - 0.3}]
    }
    foreach {channel net} {B2 up B2 upb D1 dn D1 dnb C2 vmid} {
        reach $channel $net 1.0
    }
    draw_tracks
    set y $::track(C,idle)
    rect metal2 [expr {[tcl::mathfunc::min {*}$::span(C,idle)] - 0.15}] [expr {$y - 0.3}] \
        [expr {$::ampx - 0.15}] [expr {$y + 0.3}]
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
    if {[info commands draw_amp] eq ""} return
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
        rect via2 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
        rect metal3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
        rect via2 [expr {$x - 0.15}] [expr {$y2 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
        rect metal2 [expr {$x - 0.15}] [expr {$y2 - 0.15}] [expr {$::ampx + 0.3}] [expr {$y2 + 0.15}]
    }

    # vss: risers from the nmos array's vss track into the amplifier's bottom rail
    lassign [pin $amp vss] sx sy
    set y1 $::track(B1,vss)
    foreach dx {4 14 24 34} {
        set x [expr {$::ampx + $dx}]
        rect via2 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
        rect metal3 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$sy + 0.3}]
    }
    tag iamp metal2 {*}[pin $amp iamp]
}

array set amp {vctrl 0 height 0}
if {[file exists layout/cp_amp.tcl]} {
    source layout/cp_amp.tcl
    draw_amp
    load cp_amp
    select top cell
    set amp(height) [lindex [box values] 3]
    findlabel vctrl
    lassign [box values] - y1 - y2
    set amp(vctrl) [expr {($y1 + $y2) / 2.0}]
}
draw_core
draw_top
load cp
foreach {net channel} {up B2 upb B2 preset B2 cp_en B2 dn D1 dnb D1 vmid C2 vctrl C icp_ref D2 vdd D2 vss C1} {
    tag $net metal2 [tcl::mathfunc::min {*}$::span($channel,$net)] $::track($channel,$net)
}
file mkdir build/layout
gds write build/layout/cp.gds
quit -noprompt
