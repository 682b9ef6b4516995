# sampler: the Igmara sampler (cells/sampler.sch) drawn in Magic with the kit's device generators.
# Run from the project's root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# layout/sampler.tcl (make layout). Writes build/layout/sampler.mag and build/layout/sampler.gds.
#
# Floorplan (top to bottom; mirror-symmetric about x = 0 except for the input switches; the dq side, dip / xp
# / cp / gda, on the left, the vref side, din_ / xn / cn / gdb, on the right). Stage 1 is two pfet rows round
# one channel: the pair above it, the DFE below it, so that dip/din_, tail and td are each one short track
# there; the loads of dip/din_ sit in the row under the DFE, one metal4 drop away.
#   CZ  channel: cal, calb, vdd (MS3's gate), dfep|dfen
#   RZ  nfets, gates up: the input switches MS2 MS1 | MS3 in the middle, the steering gate's nfets each side
#   CA  channel: vref, dq, din, dinr (the switches' drains, the pair's gates), clkb in two pieces between vdd
#       shields (no clock under the pair's gates), cal, dfep|dfen, gda|gdb
#   RA  pfets, gates up: the pair in one strip (tail M1 dip M1 tail M2 din_ M2 tail) with a dummy at each
#       end, each side's half of MT, inside an n-tap ring; outside it the steering gate's pfets
#   CAB channel: vdd, mga|mgb, gda|gdb, tail, dip|din_, td, vdd
#   RT  pfets, gates down: the steering units MDA | MDB in the middle, four limiters each side, MDL9 (right)
#       or a dummy of its size (left)
#   CAC channel: vdd, gda|gdb, the DFE code dfeb2..0, vss, dip|din_
#   RB  nfets, gates up: a tap in the middle, MR each side, then MI and the varactor bank in one strip (runs
#       of 8 / 4 / 2 / 1 units, bit 3 nearest the middle) under one gate bar stubbed at MI
#   CBC channel: clkb, the trim control nets cp|cn, yp|yn, vss, xp|xn, outn|outp
#   RC  nfets, gates down: MN1/MN2 (lvt), the output nfets
#   CCD channel: xp, xn (each crossing the middle once), a vss shield, clk
#   RD  pfets, gates up: MP1/MP2 under MN1/MN2, the output pfets (two 1.25 um fingers), the X precharge
#   C4..C8 and R5..R8: the static logic. R5/R6: the inverters in the middle (DFE code, cal, trim sign and
#       magnitude) and the trim NORs on each side; R7/R8: the trim control drivers, m units of N 0.42 / P 0.84
#       for bit weight m. The nfet rows R6 and R8 are flipped so that each pfet and the nfet under it share
#       one gate channel.
# Wiring: every device is a kit PCell with one finger (wider devices are drawn as parallel fingers of the same
# total width: MT 4 x 2, M1/M2 2 x 3, MOPp/MONp 2 x 1.25, the MSB drivers m x unit; strips of abutted units
# share their diffusion contacts: the pair, MT, the steering units, the limiters, MI with the varactors).
# Source and drain leave on metal1 straight to a metal2 track of the channel on their side, the gate through
# a via stack on metal3 straight to a metal2 track of the channel on the other side (a device narrower than
# its row sits against the source/drain side, so that the drops stay short). A net that is in more than one
# channel is joined by a metal4 vertical placed by hand. Each track below is written by hand; "a|b" is a
# track shared by a left-side net and its right-side mirror image. check_drops reports any drop, stub or
# vertical that would come too close to another net.
# Taps: a tap column (p-tap in the nfet rows, n-tap in the nwell rows) at most 4 devices from every device;
# the pair has a full n-tap ring. Supplies: vdd and vss tracks 0.8 um wide in every channel, joined by 2 um
# metal4 verticals at both edges (the tail carries about 1 mA at its peak; 0.8 um of met2 holds several).

set root [pwd]
file mkdir build/layout
load sampler -force
select top cell
snap internal

# ---------------------------------------------------------------- basic painting (microns)
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
proc C {layer x y wx wy} { R $layer [expr {$x-$wx/2.0}] [expr {$y-$wy/2.0}] [expr {$x+$wx/2.0}] [expr {$y+$wy/2.0}] }
# via1 (m1-m2) at a point: magic's via1 area 0.26 (cut 0.15 + 0.055), metal 0.085 on two opposite sides
proc v1 {x y} { C m1 $x $y 0.26 0.32; C m2 $x $y 0.32 0.26; C via1 $x $y 0.26 0.26 }
# via2 (m2-m3): area 0.28 (cut 0.2 + 0.04), m2 0.085 on two sides, m3 0.065 around
proc v2 {x y} { C m2 $x $y 0.37 0.28; C m3 $x $y 0.34 0.34; C via2 $x $y 0.28 0.28 }
# via3 (m3-m4): area 0.32 (cut 0.2 + 0.06), m3 0.09 on two sides
proc v3 {x y} { C m3 $x $y 0.34 0.38; C m4 $x $y 0.40 0.40; C via3 $x $y 0.32 0.32 }
# a drop of a metal4 vertical onto its track: via2 and via3 stacked, the metal3 between them 0.34 x 0.72
# (met3.6: 0.24 um2 at least), narrow across the track so that it clears the gate stubs 0.65 um away
proc v23 {x y} { v2 $x $y; v3 $x $y; C m3 $x $y 0.34 0.72 }
# a supply vertical onto a 0.8 um supply track: one wide via2 and via3 area each (magic cuts the arrays)
proc vsup {x y} { C m2 $x $y 1.8 0.8; C m3 $x $y 1.8 0.8; C m4 $x $y 2.0 0.8; C via2 $x $y 1.6 0.6; C via3 $x $y 1.6 0.6 }

# ---------------------------------------------------------------- devices
# mos INST MODEL W L FLIP: a one-finger kit PCell (no guard ring of its own; the gate contact on the channel
# side: bottom, or top in a flipped row). Returns its geometry relative to its diffusion centre.
set ::npark 0
proc mos {inst model w l flip {vg 100}} {
    # (with a PCell selected, gencell would change that one in place of drawing a new one, and magic drops a
    # PCell drawn exactly over an equal one: each is drawn at its own parking place until the row moves it)
    select clear
    incr ::npark
    box [expr {200 + 5 * $::npark}]um 200um [expr {200 + 5 * $::npark}]um 200um
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 0
    dict set p viagate $vg
    if {$flip} { dict set p topc 1; dict set p botc 0 } else { dict set p topc 0; dict set p botc 1 }
    magic::gencell sky130::$model $inst {*}$p
    # the geometry of a PCell is measured once for each set of parameters (a repeat reuses the cell)
    set key "$model $w $l $flip $vg"
    if {[info exists ::geom($key)]} { select clear; return [dict replace $::geom($key) inst $inst] }
    select cell $inst
    set cd [lindex [lindex [what -list] 2] 0 1]
    units microns
    load $cd
    select top cell
    set cb [box values]
    set dc [expr {[string match *pfet* $model] ? "pdc" : "ndc"}]
    select area $dc
    set db [select bbox]
    select clear
    box values {*}$cb
    select area pc
    set pb [select bbox]
    select clear
    load sampler
    lassign $cb bx1 by1 bx2 by2
    lassign $db dx1 dy1 dx2 dy2
    lassign $pb px1 py1 px2 py2
    set cx [expr {($dx1+$dx2)/2.0}]
    set cy [expr {($dy1+$dy2)/2.0}]
    set ::geom($key) [dict create inst $inst ll [list [expr {$bx1-$cx}] [expr {$by1-$cy}]] \
        ws [expr {$dx1+0.085-$cx}] es [expr {$dx2-0.085-$cx}] \
        dtop [expr {$dy2-$cy}] dbot [expr {$dy1-$cy}] \
        gx [expr {($px1+$px2)/2.0-$cx}] gy [expr {($py1+$py2)/2.0-$cy}]]
    return $::geom($key)
}

# ---------------------------------------------------------------- channels and drops
# ::trk(CH,NET) = track y; ::pts(CH,NET) = x points on the track; drops are drawn once the tracks are known.
set ::drops {}
proc drop {ch net x y0 kind} { lappend ::drops [list $ch $net $x $y0 $kind] }

# channel NAME YTOP {tracks}: tracks top to bottom, pitch 0.5 um; a supply track takes two pitches (0.8 um)
proc channel {name ytop tracks} {
    set y [expr {$ytop - 0.25}]
    foreach t $tracks {
        # "-": an empty pitch (space around the integrating and latch nodes, which keeps their coupling low)
        if {$t eq "-"} { set y [expr {$y - 0.5}]; continue }
        set sup [expr {$t in {vdd vss}}]
        if {[string index $t end] eq "~"} { set t [string range $t 0 end-1]; set ::split($name,$t) 1 }
        if {$sup} { set y [expr {$y - 0.25}] }
        foreach net [split $t |] {
            if {[info exists ::trk($name,$net)]} {
                # a second supply track in a channel is a shield: its own key, joined at the edges
                set n 2
                while {[info exists ::trk($name,$net:$n)]} { incr n }
                set net $net:$n
            }
            set ::trk($name,$net) $y
            set ::trw($name,$net) [expr {$sup ? 0.8 : 0.3}]
            lappend ::chnets($name) $net
        }
        set ::shared($name,$t) 1
        set y [expr {$y - ($sup ? 0.75 : 0.5)}]
    }
    set ::chbot($name) [expr {$y + 0.25}]
    return $::chbot($name)
}

# ---------------------------------------------------------------- rows
# A slot: {dev INST MODEL W L WEST GATE EAST} or {tap} or {gap WIDTH}. The right half of a mirrored row is
# written from the middle outward with {inner gate outer}; mirror builds the left half from it.
array set ::mirror {dip din_ din_ dip din dinr dinr din xp xn xn xp yp yn yn yp outp outn outn outp
    gda gdb gdb gda mga mgb mgb mga dfep dfen dfen dfep trim4 trim4b trim4b trim4}
foreach k {0 1 2 3} {
    foreach {a b} [list cp$k cn$k ep\[$k\] en\[$k\] mgp\[$k\] mgn\[$k\]] { set ::mirror($a) $b; set ::mirror($b) $a }
}
proc mn {net} { return [expr {[info exists ::mirror($net)] ? $::mirror($net) : $net}] }
proc mname {inst} { return L$inst }
proc half {slots} {
    set rt {}; set lt {}
    foreach s $slots {
        if {[lindex $s 0] eq "dev"} {
            lassign $s - inst model w len in gt out fl pt
            lappend rt [list dev $inst $model $w $len $in $gt $out $fl $pt]
            set lt [linsert $lt 0 [list dev [mname $inst] $model $w $len [mn $out] [mn $gt] [mn $in] $fl $pt]]
        } elseif {[lindex $s 0] eq "bank"} {
            lassign $s - runs gnet prefix model w ls
            set mr {}
            foreach r $runs { set mr [linsert $mr 0 [lreverse [lmap n $r {mn $n}]]] }
            set mg [expr {[llength $gnet] > 1 ? [lreverse [lmap n $gnet {mn $n}]] : [mn $gnet]}]
            set mw [expr {[llength $w] > 1 ? [lreverse $w] : $w}]
            set model [expr {[llength $model] > 1 ? [lreverse $model] : $model}]
            set ml [expr {[llength $ls] > 1 ? [lreverse $ls] : $ls}]
            lappend rt $s
            set lt [linsert $lt 0 [list bank $mr $mg L$prefix $model $mw {*}[expr {$ls eq "" ? "" : [list $ml]}]]]
        } else {
            lappend rt $s
            set lt [linsert $lt 0 $s]
        }
    }
    return [list $lt $rt]
}

# row NAME YC FLIP TAPNET WMAX UP DOWN SLOTS: places the slots left to right, centred on x = 0, their
# diffusions centred on y = YC. A device leaves its source and drain to channel UP and its gate to DOWN, or
# the other way round when flipped (FLIP, or the slot's own ninth field); the taps go with the row's sources.
# A slot's tenth field sets its pitch (default: the device's width plus 0.86 um, which keeps a metal4 drop
# 0.65 um from the gate stubs at the slot edges). Returns the x of every slot's centre.
proc row {name yc flip tapnet wmax up down slots} {
    set items {}
    set x 0.0
    foreach s $slots {
        switch [lindex $s 0] {
            dev {
                lassign $s - inst model w l west gt east fl pt
                if {$fl eq ""} { set fl $flip }
                set d [mos $inst $model $w $l $fl]
                set pitch [expr {$pt eq "" ? [dict get $d es] - [dict get $d ws] + 0.86 : $pt}]
                lappend items [list dev $d [expr {$x + $pitch/2.0}] $west $gt $east $fl]
                set x [expr {$x + $pitch}]
            }
            tap { lappend items [list tap [expr {$x + 0.5}]]; set x [expr {$x + 1.0}] }
            gap { lappend items [list gap [expr {$x + [lindex $s 1] / 2.0}]]; set x [expr {$x + [lindex $s 1]}] }
            bank {
                set bw [bankwidth [lindex $s 1] [expr {[llength $s] > 6 ? [lindex $s 6] : 0.15}]]
                lappend items [list bank [expr {$x + 0.135}] {*}[lrange $s 1 end]]
                set x [expr {$x + $bw + 0.27}]
            }
        }
    }
    set x0 [expr {-$x / 2.0}]
    set ::rowx($name) [list $x0 [expr {-$x0}]]
    set xs {}
    set h [expr {max($wmax, 0.6)}]
    foreach it $items {
        switch [lindex $it 0] {
            dev {
                lassign $it - d xc west gt east fl
                set xc [expr {$xc + $x0}]
                lappend xs $xc
                # a device narrower than the row sits against the row's source/drain side, so that its drops
                # stay short (the slack goes to its gate stub, on metal3)
                set sl [expr {($h - 2.0 * [dict get $d dtop]) / 2.0}]
                set yd [expr {$fl ? $yc - $sl : $yc + $sl}]
                select cell [dict get $d inst]
                lassign [dict get $d ll] lx ly
                move to [g [expr {$xc + $lx}]]um [g [expr {$yd + $ly}]]um
                select clear
                set sdch [expr {$fl ? $down : $up}]
                set gch  [expr {$fl ? $up : $down}]
                drop $sdch $west [expr {$xc + [dict get $d ws]}] $yd sd
                drop $sdch $east [expr {$xc + [dict get $d es]}] $yd sd
                drop $gch $gt [expr {$xc + [dict get $d gx]}] [expr {$yd + [dict get $d gy]}] [expr {$fl ? "gu" : "gd"}]
            }
            tap {
                set xc [expr {[lindex $it 1] + $x0}]
                lappend xs $xc
                tapcol $xc $yc $h [expr {[string match vdd* $tapnet] ? "n" : "p"}]
                drop [expr {$flip ? $down : $up}] $tapnet $xc $yc sd
            }
            gap { lappend xs [expr {[lindex $it 1] + $x0}] }
            bank {
                lassign $it - bx runs gnet prefix model w ls
                if {$ls eq ""} { set ls 0.15 }
                lappend xs {}
                bankdraw [expr {$bx + $x0}] $yc $h $runs $gnet $prefix $model $w $up $down $ls $flip
            }
        }
    }
    return $xs
}

# ---- a bank of abutted units: runs of one-finger kit PCells (L 0.15, gate up, sources and drains down),
# neighbours in a run sharing a diffusion contact 0.44 um apart, runs 1.0 um apart; all the units' gate
# contacts joined by one poly, li and metal1 bar, which one stub takes to the gate net. RUNS: a list of runs,
# each the list of its contacts' nets left to right (n + 1 nets for n units).
proc bankwidth {runs {ls 0.15}} {
    set w 0.0
    set k 0
    foreach r $runs {
        set n [expr {[llength $r] - 1}]
        for {set u 0} {$u < $n} {incr u} {
            set l [lindex $ls [expr {min($k, [llength $ls] - 1)}]]
            incr k
            set w [expr {$w + ($u == 0 ? $l / 2.0 + 0.29 : $l / 2.0 + 0.145 + $lp / 2.0 + 0.145)}]
            set lp $l
        }
        set w [expr {$w + $lp / 2.0 + 0.29 + 0.27}]
    }
    return [expr {$w - 0.27}]
}
# bankdraw: the units' lengths LS (one for all, or one a unit), widths WS and models likewise; GNET one net for all or
# one a unit: each group of neighbours with one gate net gets one poly, li and metal1 bar and one stub at the
# group's middle. FLIP 1: gates up, sources and drains down (0: the other way round)
proc bankdraw {x yc h runs gnet prefix model ws up down {ls 0.15} {flip 1}} {
    set xu $x
    set i 0
    set k 0
    set gs {}
    if {$flip} { set sdch $down; set gch $up } else { set sdch $up; set gch $down }
    foreach r $runs {
        set n [expr {[llength $r] - 1}]
        for {set u 0} {$u < $n} {incr u} {
            set l [lindex $ls [expr {min($k, [llength $ls] - 1)}]]
            set w [lindex $ws [expr {min($k, [llength $ws] - 1)}]]
            set xu [expr {$xu + ($u == 0 ? $l / 2.0 + 0.29 : $l / 2.0 + 0.145 + $lp / 2.0 + 0.145)}]
            set lp $l
            # the gate contacts of units under 1.5 um carry no metal1 (it would add to the bar's wiring)
            set vg [expr {$w >= 1.5 ? 100 : 0}]
            set vgat([format %.3f $xu]) $vg
            set d [mos $prefix[incr i] [lindex $model [expr {min($k, [llength $model] - 1)}]] $w $l $flip $vg]
            set sl [expr {($h - 2.0 * [dict get $d dtop]) / 2.0}]
            # units of one width sit against the source/drain side (short drops); units of several widths
            # against the gate side, so that one bar at one height joins their gates
            if {[llength [lsort -unique $ws]] > 1} { set sl [expr {-$sl}] }
            set yd [expr {$flip ? $yc - $sl : $yc + $sl}]
            select cell [dict get $d inst]
            lassign [dict get $d ll] lx ly
            move to [g [expr {$xu + $lx}]]um [g [expr {$yd + $ly}]]um
            select clear
            if {$u == 0} { drop $sdch [lindex $r 0] [expr {$xu + [dict get $d ws]}] $yd sd }
            drop $sdch [lindex $r [expr {$u + 1}]] [expr {$xu + [dict get $d es]}] $yd sd
            set gn [lindex $gnet [expr {min($k, [llength $gnet] - 1)}]]
            set gy [expr {$yd + [dict get $d gy]}]
            # a new group where the gate net changes or a run begins
            if {$k == 0 || $gn ne [lindex $gs end 0]} {
                lappend gs [list $gn $gy 1 $xu]
            } else {
                lset gs end end+1 $xu
                if {$u == 0} { lset gs end 2 0 }
            }
            incr k
        }
        set xu [expr {$xu + $lp / 2.0 + 0.29 + 0.27}]
    }
    foreach grp $gs {
        set xs [lrange $grp 3 end]
        lassign $grp gn gy one
        set a [lindex $xs 0]
        set b [lindex $xs end]
        # the stub at the group's middle, or (a group over several runs) at its unit nearest the cell's middle
        set xm [expr {($a + $b) / 2.0}]
        if {!$one} { set xm $a; foreach v $xs { if {abs($v) < abs($xm)} { set xm $v } } }
        # units with metal1 on their gate contacts (1.5 um and wider) are joined on metal1 too
        set all 1
        foreach v $xs { if {!$vgat([format %.3f $v])} { set all 0 } }
        if {[llength $xs] > 1} {
            R poly [expr {$a-0.165}] [expr {$gy-0.165}] [expr {$b+0.165}] [expr {$gy+0.165}]
            R li   [expr {$a-0.165}] [expr {$gy-0.085}] [expr {$b+0.165}] [expr {$gy+0.085}]
            if {$all} { R m1 [expr {$a-0.145}] [expr {$gy-0.115}] [expr {$b+0.145}] [expr {$gy+0.115}] }
        }
        # one mcon under a stub that lands on the bar or on a unit without metal1
        set kx [format %.3f $xm]
        if {!$all && (![info exists vgat($kx)] || $vgat($kx) == 0)} { C mcon $xm $gy 0.17 0.17; C m1 $xm $gy 0.29 0.29 }
        drop $gch $gn $xm $gy [expr {$flip ? "gu" : "gd"}]
    }
}

# a tap column: diffusion 0.41 wide, contact 0.17 inside it by 0.12, li over, mcon and metal1 over that
proc tapcol {x yc h type} {
    set hy [expr {$h / 2.0}]
    R ${type}sd [expr {$x-0.205}] [expr {$yc-$hy}] [expr {$x+0.205}] [expr {$yc+$hy}]
    R li [expr {$x-0.165}] [expr {$yc-$hy+0.04}] [expr {$x+0.165}] [expr {$yc+$hy-0.04}]
    R ${type}sc [expr {$x-0.085}] [expr {$yc-$hy+0.12}] [expr {$x+0.085}] [expr {$yc+$hy-0.12}]
    R mcon [expr {$x-0.085}] [expr {$yc-$hy+0.12}] [expr {$x+0.085}] [expr {$yc+$hy-0.12}]
    R m1 [expr {$x-0.115}] [expr {$yc-$hy+0.06}] [expr {$x+0.115}] [expr {$yc+$hy-0.06}]
}
# a horizontal tap strip (the pair's ring): the same layers turned
proc tapstrip {x1 x2 y type} {
    R ${type}sd $x1 [expr {$y-0.205}] $x2 [expr {$y+0.205}]
    R li [expr {$x1+0.04}] [expr {$y-0.165}] [expr {$x2-0.04}] [expr {$y+0.165}]
    R ${type}sc [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
}

# ---------------------------------------------------------------- wiring
# vert NET X {CHANNELS}: a metal4 vertical at X joining the net's tracks in those channels
set ::verts {}
set ::vias {}
set ::svias {}
proc vert {net x chs} {
    set ys {}
    foreach ch $chs {
        if {![info exists ::trk($ch,$net)]} { error "vert $net: no track in $ch" }
        lappend ys $::trk($ch,$net)
        lappend ::pts($ch,$net) $x
        lappend ::vias [list $x $::trk($ch,$net) $net $ch]
    }
    set w [expr {$net in {vdd vss} ? 2.0 : 0.4}]
    R m4 [expr {$x-$w/2}] [expr {[tcl::mathfunc::min {*}$ys]-0.2}] [expr {$x+$w/2}] [expr {[tcl::mathfunc::max {*}$ys]+0.2}]
    lappend ::verts [list $net $x [expr {[tcl::mathfunc::min {*}$ys]-0.2}] [expr {[tcl::mathfunc::max {*}$ys]+0.2}]]
}

# check: a source/drain drop from above and one from below at the same x (within 0.45 um) must be one net or
# keep apart in y; a metal3 gate stub and a metal4 drop of another net (or of the same net, not touching)
# keep 0.65 um apart where the stub passes the drop's track. Prints each clash.
proc check_drops {} {
    set n 0
    foreach a $::drops {
        lassign $a cha na xa ya ka
        if {![info exists ::trk($cha,$na)]} continue
        set ta $::trk($cha,$na)
        foreach b $::drops {
            lassign $b chb nb xb yb kb
            if {$cha ne $chb || $na eq $nb || abs($xa-$xb) > 0.45} continue
            set tb $::trk($chb,$nb)
            set lo1 [expr {min($ya,$ta)}]; set hi1 [expr {max($ya,$ta)}]
            set lo2 [expr {min($yb,$tb)}]; set hi2 [expr {max($yb,$tb)}]
            set m1a [expr {$ka eq "sd"}]; set m1b [expr {$kb eq "sd"}]
            if {$m1a != $m1b || ($ya - $ta) * ($yb - $tb) > 0} continue
            set gap [expr {$m1a ? 0.45 : 0.65}]
            if {abs($xa-$xb) < $gap && $hi1 + 0.2 > $lo2 && $hi2 + 0.2 > $lo1 && $xa < $xb} {
                puts "CLASH $cha: $ka $na at $xa and $kb $nb at $xb"; incr n
            }
        }
    }
    foreach v $::vias {
        lassign $v x y net ch
        foreach b $::drops {
            lassign $b chb nb xb yb kb
            if {$chb ne $ch || $kb eq "sd"} continue
            set tb $::trk($chb,$nb)
            set d [expr {abs($x-$xb)}]
            if {$d > 0.001 && $d < 0.645 && $y > min($yb,$tb) - 0.5 && $y < max($yb,$tb) + 0.5} {
                puts "CLASH $ch: drop $net at $x and stub $nb at $xb"; incr n
            }
        }
    }
    # metal4 verticals of different nets: 0.7 um apart where their spans overlap
    foreach a $::verts {
        lassign $a na xa ya1 ya2
        foreach b $::verts {
            lassign $b nb xb yb1 yb2
            if {$na ne $nb && $xa < $xb && $xb - $xa < 0.695 && $ya2 > $yb1 - 0.3 && $yb2 > $ya1 - 0.3} {
                puts "CLASH m4: $na at $xa and $nb at $xb"; incr n
            }
        }
    }
    puts "CHECK $n clashes"
}

proc wire_all {} {
    # the drops
    foreach dr $::drops {
        lassign $dr ch net x y0 kind
        if {![info exists ::trk($ch,$net)]} { error "no track for $net in $ch" }
        set yt $::trk($ch,$net)
        lappend ::pts($ch,$net) $x
        if {$kind eq "sd"} {
            R m1 [expr {$x-0.115}] $y0 [expr {$x+0.115}] $yt
            # one via where two drops of a net meet the track closer than 0.45 um (their pads are joined below)
            set near 0
            if {[info exists ::v1at($ch,$net)]} {
                foreach xo $::v1at($ch,$net) { if {abs($xo - $x) < 0.45} { set near 1 } }
            }
            if {!$near} { v1 $x $yt; lappend ::v1at($ch,$net) $x }
        } else {
            # gate: via1 + via2 stacked 0.1 um off the poly contact, away from the diffusion, then metal3
            set yv [expr {$kind eq "gd" ? $y0 - 0.1 : $y0 + 0.1}]
            R m1 [expr {$x-0.145}] $y0 [expr {$x+0.145}] [expr {$kind eq "gd" ? $yv - 0.16 : $yv + 0.16}]
            v1 $x $yv
            C m2 $x $yv 0.37 0.37
            v2 $x $yv
            R m3 [expr {$x-0.17}] $yv [expr {$x+0.17}] $yt
            v2 $x $yt
        }
    }
    # two drops of one net that meet one track less than 0.45 um apart: their pads joined
    foreach a $::drops {
        lassign $a ch na xa ya ka
        if {$ka ne "sd"} continue
        foreach b $::drops {
            lassign $b chb nb xb yb kb
            if {$kb ne "sd" || $chb ne $ch || $nb ne $na || $xb <= $xa || $xb - $xa >= 0.45} continue
            set yt $::trk($ch,$na)
            R m1 $xa [expr {$yt-0.16}] $xb [expr {$yt+0.16}]
        }
    }
    # the tracks: each from its leftmost to its rightmost point (mirror-image nets are mirror images by placement)
    foreach key [array names ::pts] {
        lassign [split $key ,] ch net
        set xs $::pts($key)
        set y $::trk($key)
        set hw [expr {$::trw($key) / 2.0}]
        if {[info exists ::split($key)]} {
            # a split track: one piece on each side of the middle
            foreach side {-1 1} {
                set sx [lmap v $xs {expr {$v * $side > 0 ? $v : [continue]}}]
                if {$sx eq ""} continue
                R m2 [expr {[tcl::mathfunc::min {*}$sx]-0.25}] [expr {$y-$hw}] [expr {[tcl::mathfunc::max {*}$sx]+0.25}] [expr {$y+$hw}]
            }
            set ::span($key) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            continue
        }
        set a [tcl::mathfunc::min {*}$xs]
        set b [tcl::mathfunc::max {*}$xs]
        set ::span($key) [list $a $b]
        R m2 [expr {$a-0.25}] [expr {$y-$hw}] [expr {$b+0.25}] [expr {$y+$hw}]
    }
    foreach v $::vias { lassign $v x y; v23 $x $y }
    foreach v $::svias { lassign $v x y; vsup $x $y }
    # shared tracks: the nets' drawn spans must keep 0.2 um apart
    foreach key [array names ::shared] {
        lassign [split $key ,] ch t
        set nets [split $t |]
        foreach n1 $nets {
            foreach n2 $nets {
                if {$n1 ne $n2 && [info exists ::span($ch,$n1)] && [info exists ::span($ch,$n2)]} {
                    lassign $::span($ch,$n1) a1 b1
                    lassign $::span($ch,$n2) a2 b2
                    if {$b1 + 0.7 > $a2 && $b2 + 0.7 > $a1} { error "track $t in $ch: $n1 and $n2 overlap" }
                }
            }
        }
    }
}

# ================================================================ the floorplan
set N sky130_fd_pr__nfet_01v8
set P sky130_fd_pr__pfet_01v8
set LV sky130_fd_pr__nfet_01v8_lvt

# ---- RZ: the input switches (nfets, gates up, drains and sources down into CA beside the pair's gates)
# and on each side the steering gate's nfets (MGBn*: gdb = NOR(dfen, cal) on the right, MGAn* on the left)
set rzmid [list [list dev XMS2 $N 2 0.15 vref cal din] [list dev XMS1 $N 2 0.15 din calb dq] \
    [list dev XMS3 $N 2 0.15 vref vdd dinr] {gap 1.3}]
lassign [half [list {tap} {gap 1.3} [list dev XMGBn2 $N 0.42 0.15 vss cal gdb] [list dev XMGBn1 $N 1 0.15 gdb dfen vss] {tap}]] rzl rzr
set rz [concat $rzl $rzmid $rzr]
# ---- RA: the pair in one strip (each side's two fingers share its drain, the sides the middle source) with
# its dummies, each side's half of MT, the ring's gaps, the steering gate's pfets
set ramid [list bank {{vdd vdd} {tail dip tail din_ tail} {vdd vdd}} {vdd din din dinr dinr vdd} XMIN $P 3 0.3]
lassign [half [list [list bank {{tail vdd tail}} clkb XMT $P 2 0.15] {gap 1.2} \
    [list dev XMGBp2 $P 0.84 0.15 vdd cal mgb] [list dev XMGBp1 $P 0.84 0.15 mgb dfen gdb] {tap}]] ral rar
# ---- RT: the steering units (four under one bar, td at both ends, dip/din_ under the pair's drains), a tap, the
# limiters (b2 b1 b2 b2 right, b2 b1 b2 b0 left, from the middle), MDL9 or its dummy: td one track over them
set rtl [list {tap} [list dev XMDD $P 0.6 0.5 vdd:2 vdd vdd:2] \
    [list bank {{td tail td tail td}} {dfeb0 dfeb2 dfeb1 dfeb2} LXMDL $P 0.42 0.47] {tap} \
    [list bank {{td dip td dip td}} gda XMDA $P 0.42]]
set rtr [list [list bank {{td din_ td din_ td}} gdb XMDB $P 0.42] {tap} \
    [list bank {{td tail td tail td}} {dfeb2 dfeb1 dfeb2 dfeb2} XMDL $P 0.42 0.47] \
    [list dev XMDL9 $P 0.6 0.5 td vss tail] {tap}]
# ---- RB: MR (flipped: its drain up into CAC beside MI's gate), MI and the varactors under one bar
set bank [list {yn vss}]
foreach {net n} {cn3 8 cn2 4 cn1 2 cn0 1} { lappend bank [lrepeat [expr {$n + 1}] $net] }
lassign [half [list [list dev XMR2 $N 1 0.15 vss clkb din_ 0] \
    [list bank $bank din_ XMCN [concat $LV [lrepeat 15 $N]] [concat 2 [lrepeat 15 0.6]]] {tap}]] rbl rbr
# ---- RC: stage 2's nfets (drains up into CBC, gates down into CCD); MOPn 0.07 um out, under MOPp's stub
lassign [half [list [list dev XMN2 $LV 1.5 0.15 xn xp yn] {gap 0.07} [list dev XMOPn $N 1 0.15 vss xn outp] {tap}]] rcl rcr
# ---- RD: the latch and output pfets (gates up into CCD beside the nfets' gates, drains down into C4)
lassign [half [list [list dev XMP2 $P 1 0.15 vdd xp xn] [list bank {{vdd outp vdd}} xn XMOPp $P 1.25] \
    [list dev XMPC2 $P 0.8 0.15 xn clk vdd] {tap}]] rdl rdr
# ---- R5/R6: the logic; column by column, the pfet over the nfet with the same gate
set r5mid {}; set r6mid {}
foreach {inst in out} {MIDp2 dfe2 dfeb2 MIDp1 dfe1 dfeb1 MIDp0 dfe0 dfeb0 MICp cal calb MISp trim4 trim4b \
        MITp3 trim3 trimb[3] MITp2 trim2 trimb[2] MITp1 trim1 trimb[1] MITp0 trim0 trimb[0]} {
    lappend r5mid [list dev X$inst $P 0.84 0.15 vdd $in $out]
    lappend r6mid [list dev X[string map {p n} $inst] $N 0.42 0.15 vss $in $out]
}
set r5out [list {tap}]
set r6out [list {tap}]
foreach k {3 2 1 0} {
    lappend r5out [list dev XMGNpa$k $P 0.84 0.15 vdd trimb\[$k\] mgn\[$k\]] [list dev XMGNpb$k $P 0.84 0.15 mgn\[$k\] trim4b en\[$k\]]
    lappend r6out [list dev XMGNna$k $N 0.42 0.15 vss trimb\[$k\] en\[$k\]] [list dev XMGNnb$k $N 0.42 0.15 en\[$k\] trim4b vss]
    if {$k % 2 == 0} { lappend r5out {tap}; lappend r6out {tap} }
}
lassign [half $r5out] r5l r5r
lassign [half $r6out] r6l r6r
# ---- R7/R8: the trim control drivers, m units for bit weight m
set r7out {}; set r8out {}
foreach {k m} {3 8 2 4 1 2 0 1} {
    for {set u 0} {$u < $m} {incr u} {
        lappend r7out [list dev XMHN${k}p$u $P 0.84 0.15 vdd en\[$k\] cn$k]
        lappend r8out [list dev XMHN${k}n$u $N 0.42 0.15 vss en\[$k\] cn$k]
        if {$u == 3 || ($u == $m - 1 && $k != 1)} { lappend r7out {tap}; lappend r8out {tap} }
    }
}
lassign [half $r7out] r7l r7r
lassign [half $r8out] r8l r8r

# ---- channels (tracks top to bottom, written by hand) and rows. "-" is an empty pitch; "net~" a track in
# two pieces, one on each side (clkb in CA: each side's MT joins MR through its own vertical, so that no
# clock runs under the pair's gates).
set OUTS {trim4b|trimb[3]|trimb[2]|trimb[1]|trimb[0]}
set LOCP {mgp[3]|mgn[3]|mgp[2]|mgn[2]|mgp[1]|mgn[1]|mgp[0]|mgn[0]}
set EPA {ep[3]|en[3]|ep[0]|en[0]}
set EPB {ep[2]|en[2]|ep[1]|en[1]}
set EPEN $EPA|$EPB
set CPCN {cp3|cn3|cp2|cn2|cp1|cn1|cp0|cn0}
set y 0.0
set y [channel CZ $y {calb cal vdd dfep|dfen}]
set yz [expr {$y - 0.3 - 0.65 - 1.0}]
set y [channel CA [expr {$yz - 1.0 - 0.3}] {vss vref dq din dinr vdd clkb~ vdd cal dfep|dfen vss gda|gdb}]
set ya [expr {$y - 0.3 - 0.65 - 1.5 - 0.9}]
set y [channel CAB [expr {$ya - 1.5 - 0.6 - 0.3}] {vdd mga|mgb gda|gdb - tail - dip|din_ - td - vdd}]
set yt [expr {$y - 0.3 - 0.3}]
set y [channel CAC [expr {$yt - 0.3 - 0.65 - 0.3}] {vdd gda|gdb dfeb2 dfeb1 dfeb0 vss - dip|din_}]
set yb [expr {$y - 0.3 - 0.65 - 1.0}]
set y [channel CBC [expr {$yb - 1.0 - 0.65 - 0.3}] {clkb cp3|cn3 cp2|cn2 cp1|cn1 cp0|cn0 yp|yn vss xp|xn - outn|outp}]
set yc [expr {$y - 0.2 - 0.75}]
set y [channel CCD [expr {$yc - 0.75 - 0.65 - 0.3}] {xp - xn - vss clk}]
set yd [expr {$y - 0.3 - 0.65 - 0.625}]
set y [channel C4 [expr {$yd - 0.625 - 0.3}] [list xp|xn - outn|outp vdd dfeb2 dfeb1 dfeb0 calb $OUTS $LOCP $EPA $EPB]]
set y5 [expr {$y - 0.2 - 0.42}]
set y [channel C5 [expr {$y5 - 0.42 - 0.95}] {dfe2|dfe1|dfe0|trim3|trim2|trim1|trim0 cal trim4 trim4b trimb[3] trimb[2] trimb[1] trimb[0]}]
set y6 [expr {$y - 0.95 - 0.5}]
set y [channel C6 [expr {$y6 - 0.5 - 0.2}] [list vss dfeb2 dfeb1 dfeb0 calb $OUTS $EPA $EPB $CPCN vdd]]
set y7 [expr {$y - 0.2 - 0.42}]
set y [channel C7 [expr {$y7 - 0.42 - 0.95}] [list $EPA $EPB]]
set y8 [expr {$y - 0.95 - 0.21}]
set y [channel C8 [expr {$y8 - 0.21 - 0.2}] [list $CPCN vss]]
set ybot $y

set xz [row RZ $yz 1 vss 2    CZ CA  $rz]
set xa [row RA $ya 1 vdd 3    CA CAB [concat $ral [list $ramid] $rar]]
set xt [row RT $yt 0 vdd:2 0.6  CAB CAC [concat $rtl $rtr]]
set xb [row RB $yb 1 vss 2    CAC CBC [concat $rbl {{tap}} $rbr]]
set xc [row RC $yc 0 vss 1.5  CBC CCD [concat $rcl $rcr]]
set xd [row RD $yd 1 vdd 1.25 CCD C4  [concat $rdl $rdr]]
set x5 [row R5 $y5 0 vdd 0.84 C4 C5 [concat $r5l $r5mid $r5r]]
set x6 [row R6 $y6 1 vss 1.0  C5 C6 [concat $r6l $r6mid $r6r]]
set x7 [row R7 $y7 0 vdd 0.84 C6 C7 [concat $r7l {{tap}} $r7r]]
set x8 [row R8 $y8 1 vss 0.42 C7 C8 [concat $r8l {{tap}} $r8r]]

# ---- wells and the pair's guard ring
proc well {x1 y1 x2 y2} { R nwell $x1 $y1 $x2 $y2 }
foreach r {RD R5 R7} yc [list $yd $y5 $y7] h {1.25 0.84 0.84} {
    lassign $::rowx($r) a b
    well [expr {$a-0.6}] [expr {$yc-$h/2-1.0}] [expr {$b+0.6}] [expr {$yc+$h/2+1.0}]
}
# stage 1's two rows (RA, RT) in one well
set wx [expr {max([lindex $::rowx(RA) 1], [lindex $::rowx(RT) 1]) + 0.6}]
well -$wx [expr {$yt-0.3-1.0}] $wx [expr {$ya+1.5+1.6}]
# the ring round the pair and MT: columns in the 1.2 um gaps, strips above the gate contacts and 0.55 um
# below the diffusion; its columns go down to vdd like the taps
set rt [expr {$ya + 1.5 + 0.85}]
set rb [expr {$ya - 1.5 - 0.55}]
set xr [expr {abs([lindex $xa 3])}]
foreach x [list [expr {-$xr}] $xr] {
    tapcol $x [expr {($rt+$rb)/2.0}] [expr {$rt-$rb+0.41}] n
    drop CAB vdd $x $ya sd
}
tapstrip [expr {-$xr-0.205}] [expr {$xr+0.205}] $rt n
tapstrip [expr {-$xr-0.205}] [expr {$xr+0.205}] $rb n

# ---- the metal4 verticals, placed by hand (x in um; each joins the net's tracks in the listed channels).
# Mirror-image nets sit at mirror-image x. Each x keeps 0.65 um from the gate stubs that pass its tracks.
foreach {net x chs} {
    xp     -2.02  {CBC CCD C4}       xn     2.02  {CBC CCD C4}
    outn   -3.6   {CBC C4}           outp   3.6   {CBC C4}
    gda    -9.17  {CA CAB CAC}       gdb    9.17  {CA CAB CAC}
    dip    -1.6   {CAB CAC}          din_   1.6   {CAB CAC}
    dfep   -8.0   {CZ CA}            dfen   8.0   {CZ CA}
    trim4b  0.65  {C4 C5 C6}
    trimb[3] 1.95 {C4 C5 C6}  trimb[2] 3.25 {C4 C5 C6}  trimb[1] 4.55 {C4 C5 C6}  trimb[0] 5.85 {C4 C5 C6}
    ep[3] -8.65  {C4 C6 C7}  en[3] 8.65  {C4 C6 C7}   ep[2] -12.4  {C4 C6 C7}  en[2] 12.4  {C4 C6 C7}
    ep[1] -18.6  {C4 C6 C7}  en[1] 18.6  {C4 C6 C7}   ep[0] -22.35 {C4 C6 C7}  en[0] 22.35 {C4 C6 C7}
    cp3 -7.6 {CBC C6 C8}   cn3 7.6 {CBC C6 C8}   cp2 -17.45 {CBC C6 C8}  cn2 17.45 {CBC C6 C8}
    cp1 -20.4 {CBC C6 C8}  cn1 20.4 {CBC C6 C8}  cp0 -23.5 {CBC C6 C8}  cn0 23.5 {CBC C6 C8}
    dfeb2 -30.0 {CAC C4 C6}  dfeb1 -30.7 {CAC C4 C6}  dfeb0 -31.4 {CAC C4 C6}
    calb  -32.1 {CZ C4 C6}  cal   -32.8 {CZ CA C5}
} { vert $net $x $chs }
# clkb: each side's vertical on MT's gate stub
foreach dr $::drops {
    lassign $dr ch net x
    if {$ch eq "CA" && $net eq "clkb"} { vert clkb $x {CA CBC} }
}

# ---- supplies: every vdd / vss track (shields too) runs to 2 um metal4 verticals at both edges
set XV 35.0
set XS 38.0
foreach key [array names ::trk] {
    lassign [split $key ,] ch net
    set base [lindex [split $net :] 0]
    if {$base ni {vdd vss}} continue
    set xe [expr {$base eq "vdd" ? $XV : $XS}]
    lappend ::pts($key) [expr {-$xe}] $xe
    foreach x [list [expr {-$xe}] $xe] { lappend ::svias [list $x $::trk($key)] }
}
foreach x [list -$XV $XV] { R m4 [expr {$x-1.0}] [expr {$ybot-0.5}] [expr {$x+1.0}] 0.5 }
foreach x [list -$XS $XS] { R m4 [expr {$x-1.0}] [expr {$ybot-0.5}] [expr {$x+1.0}] 0.5 }

check_drops
wire_all

# ---- labels: every net on its first track; the ports in the order of the schematic's .subckt line
set ports {vdd vss dq vref cal clk clkb dfep dfen dfe2 dfe1 dfe0 trim4 trim3 trim2 trim1 trim0 outp outn}
set done {}
foreach c {CZ CA CAB CAC CBC CCD C4 C5 C6 C7 C8} {
    foreach net $::chnets($c) {
        if {[string first : $net] >= 0 || $net in $done || ![info exists ::span($c,$net)]} continue
        lappend done $net
        lassign $::span($c,$net) a b
        set y $::trk($c,$net)
        box [g [expr {$a-0.1}]]um [g [expr {$y-0.1}]]um [g [expr {$a+0.1}]]um [g [expr {$y+0.1}]]um
        label $net c metal2
    }
}
set i 1
foreach p $ports {
    select clear
    set found 0
    foreach c {CZ CA CAB CAC CBC CCD C4 C5 C6 C7 C8} {
        if {[info exists ::span($c,$p)]} {
            lassign $::span($c,$p) a b
            set y $::trk($c,$p)
            box [g [expr {$a-0.1}]]um [g [expr {$y-0.1}]]um [g [expr {$a+0.1}]]um [g [expr {$y+0.1}]]um
            port make $i
            port use [expr {$p in {vdd vss} ? ($p eq "vdd" ? "power" : "ground") : "signal"}]
            port class [expr {$p in {outp outn} ? "output" : ($p in {vdd vss} ? "bidirectional" : "input")}]
            set found 1
            break
        }
    }
    if {!$found} { error "port $p has no track" }
    incr i
}

select top cell
puts "SAMPLER bbox [box values]"
# the .mag of the cell and of the kit's PCells beside it, and the GDS with the PCells inside
cd $root/build/layout
writeall force
gds write sampler.gds
cd $root
puts "SAMPLER written"
quit -noprompt
