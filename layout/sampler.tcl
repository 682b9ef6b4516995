# The drawn Igmara sampler (cells/sampler.sch), attempt 3: a compact, hand-placed cell of 33.6 x 25.65 um,
# painted in Magic (no kit PCells: every finger, contact and wire is a rectangle of this script, so that
# devices share diffusion and gate poly freely). make layout runs it and writes build/layout/sampler.mag and
# build/layout/sampler.gds. Mirror image about x = 0: the dq side (dip, xp, cp, ga) on the left, the vref side
# (din_, xn, cn, gb) on the right. Floorplan, top to bottom:
#   y 0 .. -2.4    top edge: vdd (metal1) under vss (metal2), the decoupling nfets MDEC1 under them (12 fingers
#                  W 1.3 L 2.2, gate vdd, drain / source / body vss, with p-taps; about 270 fF); the digital
#                  inputs (cal, dfe2..0) cross on metal3 over the rails
#   y -2.4 .. -4   dinr / din / vref (metal2) over the pair's gate bars; the input switches MS1 MS2 (left) and
#                  MS3 (right) beside the pair
#   y -4 .. -7     stage 1 in one strip: MT (3 fingers) dummy A A B B B B A A dummy MT, the pair M1 (A) / M2 (B)
#                  common-centroid with its sources on the tail diffusion that MT's drains share; dip / din_
#                  joined by short metal2 links inside the strip
#   y -7.8 .. -9.5 the DFE units MDA / MDB (two rows a side, on the tail and dip / din_ columns of the pair)
#   y -10 .. -12.4 MR (reset) over the trim banks: 15 varactor units a side on two poly lines (dip / din_),
#                  columns of bits 3 2 1 2 3 0 from the middle outward (3, 2, 1 about one centroid)
#   y -12.7 .. -18 stage 2, the latch, in the middle (|x| < 3.3): an n strip (outputs' nfets, MI, MN) over a
#                  p strip (outputs' pfets, MP, MPC) with shared gate polys across the gap between them
#   sides          the DFE code gates (OAI21, y -6.7 .. -10.5, |x| > 7.4), the trim drivers (row 1, y -14.2 ..
#                  -17.3) and the trim decode (row 2, y -19 .. -22)
#   y -22.35 ..    bottom edge: vss (metal2) over vdd (metal1), the decoupling nfets MDEC2 under them (12
#   -25.65         fingers W 2.3 L 2.2, with p-taps; about 490 fF); the trim inputs on a metal4 bus over the rails
# Supplies only on the edges (top, bottom, sides) and on two metal3 vss straps down the middle (x = +-2.15).
# Why: every wire of dip, din_, xp and xn is short and runs beside its own devices (dip / din_ 9 fF of wiring
# in attempt 2, here under 4 fF; xp / xn 7 fF there, here under 2.5 fF), and the cell is a seventh of attempt
# 2's area.
set root [pwd]
file mkdir build/layout
load sampler -force
select top cell
snap internal
tech unlock *

# ---------------------------------------------------------------- painting (um, on the 5 nm grid)
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
proc C {layer x y wx wy} { R $layer [expr {$x-$wx/2.0}] [expr {$y-$wy/2.0}] [expr {$x+$wx/2.0}] [expr {$y+$wy/2.0}] }
# vias: magic's via areas (cut and enclosure), the lower metal 0.085 past the cut on two sides
proc v1 {x y} { C m1 $x $y 0.26 0.32; C m2 $x $y 0.32 0.26; C via1 $x $y 0.26 0.26 }
proc v2 {x y} { C m2 $x $y 0.37 0.28; C m3 $x $y 0.34 0.34; C via2 $x $y 0.28 0.28 }
proc v3 {x y} { C m3 $x $y 0.34 0.38; C m4 $x $y 0.40 0.40; C via3 $x $y 0.32 0.32 }
# a path of width W on LAYER through the points x1 y1 x2 y2 ... (Manhattan; each leg extended by W/2)
proc wire {layer w pts} {
    set h [expr {$w / 2.0}]
    foreach {xa ya} [lrange $pts 0 end-2] {xb yb} [lrange $pts 2 end] {
        if {$xb eq ""} break
        R $layer [expr {min($xa,$xb) - $h}] [expr {min($ya,$yb) - $h}] [expr {max($xa,$xb) + $h}] [expr {max($ya,$yb) + $h}]
    }
}
proc m1w {pts} { wire m1 0.23 $pts }
proc m2w {pts} { wire m2 0.14 $pts }
proc m3w {pts} { wire m3 0.3 $pts }
# a via stack at x y from metal A to metal B (1..4)
proc stack {x y a b} {
    for {set m $a} {$m < $b} {incr m} { v$m $x $y }
    # metal3 passed through: 0.34 x 0.72 (met3.6 area)
    if {$a < 3 && $b > 3} { C m3 $x $y 0.34 0.72 }
}
proc m1p {pts} { wire m1 0.29 $pts }
# mcon with its metal1 (0.29 square: met1.6 area)
proc mc {x y} { C mcon $x $y 0.17 0.17; C m1 $x $y 0.29 0.29 }
# a diffusion contact column at x over the diffusion from y1 to y2: the contact 0.06 inside the diffusion's
# ends, li 0.08 past the contact's ends, mcon and a 0.23 um metal1 column over the diffusion (m1 0: li only)
proc dcon {type x y1 y2 {m1 1}} {
    set c [dict get {p pdc n ndc ps psc ns nsc} $type]
    R $c [expr {$x-0.085}] [expr {$y1+0.06}] [expr {$x+0.085}] [expr {$y2-0.06}]
    R li [expr {$x-0.085}] [expr {$y1-0.02}] [expr {$x+0.085}] [expr {$y2+0.02}]
    if {$m1} {
        R mcon [expr {$x-0.085}] [expr {$y1+0.06}] [expr {$x+0.085}] [expr {$y2-0.06}]
        R m1 [expr {$x-0.115}] $y1 [expr {$x+0.115}] $y2
    }
}
# a horizontal diffusion contact row (devices drawn with horizontal gates): the same turned
proc hcon {type y x1 x2 {m1 1}} {
    set c [dict get {p pdc n ndc ps psc ns nsc} $type]
    R $c [expr {$x1+0.06}] [expr {$y-0.085}] [expr {$x2-0.06}] [expr {$y+0.085}]
    R li [expr {$x1-0.02}] [expr {$y-0.085}] [expr {$x2+0.02}] [expr {$y+0.085}]
    if {$m1} {
        R mcon [expr {$x1+0.06}] [expr {$y-0.085}] [expr {$x2-0.06}] [expr {$y+0.085}]
        R m1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115}]
    }
}
# a poly contact at x y: poly pad 0.33, contact 0.17, li 0.33 along DIR (h or v), mcon and metal1 unless M1 is 0
proc pcon {x y {dir h} {m1 1}} {
    C poly $x $y 0.33 0.33
    C pc $x $y 0.17 0.17
    if {$dir eq "h"} { C li $x $y 0.33 0.17 } else { C li $x $y 0.17 0.33 }
    if {$m1} { mc $x $y }
}

# ---------------------------------------------------------------- strips of fingers
# strip NAME TYPE XL YB ITEMS: fingers on one diffusion, left to right from XL, their bottoms on YB. ITEMS
# alternate contacts and gates, first and last a contact. A contact is {NET ?REGION? ?M1?} (REGION the
# diffusion's length there, 0.29 by default, 0.35 where the widths of the two gates beside it differ; M1 0: li
# only); a gate is {NET L W}. TYPE p, n or nlvt. Records, for contact k: ::sx(NAME,k) its x, ::sn(NAME,k) its
# net, ::st(NAME,k) the top of the diffusion there; for gate k: ::gx ::gn ::gl ::gw; ::sy(NAME) = YB.
proc strip {name type xl yb items {align b}} {
    set dt [expr {$type eq "p" ? "pdiff" : "ndiff"}]
    set ft [dict get {p pfet n nfet nlvt nfetlvt} $type]
    set ct [expr {$type eq "p" ? "p" : "n"}]
    set n [expr {([llength $items] + 1) / 2}]
    set x $xl
    set ::sy($name) $yb
    for {set k 0} {$k < $n} {incr k} {
        set c [lindex $items [expr {2 * $k}]]
        set wl [expr {$k > 0 ? [lindex $items [expr {2 * $k - 1}] 2] : 0}]
        set wr [expr {$k < $n - 1 ? [lindex $items [expr {2 * $k + 1}] 2] : 0}]
        set wmax [expr {max($wl, $wr)}]
        set wmin [expr {($wl == 0) ? $wr : (($wr == 0) ? $wl : min($wl, $wr))}]
        set r [lindex $c 1]
        if {$r eq ""} { set r [expr {abs($wl - $wr) > 0.001 && $wl > 0 && $wr > 0 ? 0.35 : 0.29}] }
        set m1 [lindex $c 2]
        if {$m1 eq ""} { set m1 1 }
        set offs [lindex $c 3]
        # the diffusion: the narrower gate's height over the whole region, the wider one's from 0.08 past
        # the narrower gate (poly.4: the narrower gate's end cap keeps 0.075 from the wider diffusion); the
        # contact of such a region 0.14 from the wider gate (licon.5a in the narrow corner)
        set sg [expr {$align eq "t" ? -1 : 1}]
        R $dt $x $yb [expr {$x + $r}] [expr {$yb + $sg * $wmin}]
        set xc [expr {$x + $r / 2.0}]
        if {$wmax > $wmin + 0.001} {
            set ww [expr {min($r - 0.08, 0.35)}]
            if {$wl > $wr} { R $dt $x $yb [expr {$x + $ww}] [expr {$yb + $sg * $wmax}]; set xc [expr {$x + 0.14}] } \
            else { R $dt [expr {$x + $r - $ww}] $yb [expr {$x + $r}] [expr {$yb + $sg * $wmax}]; set xc [expr {$x + $r - 0.14}] }
        }
        set ya [expr {min($yb, $yb + $sg * $wmax)}]; set yz [expr {max($yb, $yb + $sg * $wmax)}]
        # a contact over part of the diffusion only: {lo hi} from the strip's edge YB
        set part [lindex $c 4]
        if {$part ne ""} { lassign $part lo hi; set ya [expr {$yb + $sg * $lo}]; set yz [expr {$yb + $sg * $hi}]
            if {$ya > $yz} { lassign [list $ya $yz] yz ya } }
        if {$offs ne ""} {
            set ya [expr {min($yb, $yb + $sg * $wmin)}]; set yz [expr {max($yb, $yb + $sg * $wmin)}]
            foreach o $offs { dcon $ct [expr {$x + $r / 2.0 + $o}] $ya $yz $m1 }
        } elseif {[lindex $c 0] ne "-"} { dcon $ct $xc $ya $yz $m1 }
        set ::sx($name,$k) $xc
        set ::sn($name,$k) [lindex $c 0]
        set ::st($name,$k) [expr {$yb + $sg * $wmax}]
        set x [expr {$x + $r}]
        if {$k < $n - 1} {
            lassign [lindex $items [expr {2 * $k + 1}]] gnet gl gw gt
            R [expr {$gt eq "" ? $ft : $gt}] $x $yb [expr {$x + $gl}] [expr {$yb + $sg * $gw}]
            R poly $x [expr {$yb - $sg * 0.13}] [expr {$x + $gl}] $yb
            R poly $x [expr {$yb + $sg * $gw}] [expr {$x + $gl}] [expr {$yb + $sg * ($gw + 0.13)}]
            set ::gx($name,$k) [expr {$x + $gl / 2.0}]
            set ::gn($name,$k) $gnet
            set ::gl($name,$k) $gl
            set ::gw($name,$k) $gw
            set x [expr {$x + $gl}]
        }
    }
    set ::sxr($name) $x
    set ::sk($name) $n
    set ::sal($name) $sg
}
# the length of a strip of ITEMS (regions default 0.29, or 0.35 at a jog)
proc slen {items} {
    set n [expr {([llength $items] + 1) / 2}]
    set w 0.0
    for {set k 0} {$k < $n} {incr k} {
        set r [lindex $items [expr {2 * $k}] 1]
        set wl [expr {$k > 0 ? [lindex $items [expr {2 * $k - 1}] 2] : 0}]
        set wr [expr {$k < $n - 1 ? [lindex $items [expr {2 * $k + 1}] 2] : 0}]
        if {$r eq ""} { set r [expr {abs($wl - $wr) > 0.001 && $wl > 0 && $wr > 0 ? 0.35 : 0.29}] }
        set w [expr {$w + $r}]
        if {$k < $n - 1} { set w [expr {$w + [lindex $items [expr {2 * $k + 1}] 1]}] }
    }
    return $w
}
# a strip drawn on side S (-1: as written, from XL; +1: its mirror image about x = 0); the index maps
# ci / gi give the mirrored strip's contact / gate index for the index k of the written one
proc mstrip {name type s xl yb items {align b}} {
    if {$s < 0} { strip $name $type $xl $yb $items $align } \
    else { strip $name $type [expr {-$xl - [slen $items]}] $yb [lreverse $items] $align }
    set ::smir($name) $s
}
proc ci {name k} { return [expr {$::smir($name) < 0 ? $k : $::sk($name) - 1 - $k}] }
proc gi {name k} { return [expr {$::smir($name) < 0 ? $k : $::sk($name) - 2 - $k}] }
proc cx {name k} { return $::sx($name,[ci $name $k]) }
proc gxx {name k} { return $::gx($name,[gi $name $k]) }
# a poly contact for logic gates: poly 0.27 x 0.33, li 0.17 x 0.33, mcon, metal1 0.23 x 0.37
proc vpad {x y {m1 1}} {
    C poly $x $y 0.27 0.33
    C pc $x $y 0.17 0.17
    C li $x $y 0.17 0.33
    if {$m1} { C mcon $x $y 0.17 0.17; C m1 $x $y 0.23 0.37 }
}
proc sx {name k} { return $::sx($name,$k) }
proc gx {name k} { return $::gx($name,$k) }
# mirror: the list of a half's items turned round, nets swapped by map
proc mirror_items {items map} {
    set out {}
    foreach it [lreverse $items] {
        set net [lindex $it 0]
        if {[dict exists $map $net]} { set net [dict get $map $net] }
        lappend out [lreplace $it 0 0 $net]
    }
    return $out
}
# poly from a gate's end (top if UP) to height Y, the gate's own width
proc gext {name k y} {
    set x $::gx($name,$k); set l $::gl($name,$k)
    set y1 $::sy($name); set y2 [expr {$y1 + $::sal($name) * $::gw($name,$k)}]
    set y0 [expr {abs($y - $y1) < abs($y - $y2) ? $y1 : $y2}]
    R poly [expr {$x - $l/2.0}] $y0 [expr {$x + $l/2.0}] $y
}

# ================================================================ stage 1: the pair strip
# tail MT dummy A A B B B B A A dummy MT tail: x = 0 in the middle, its contacts 0.59 apart (L 0.3) and
# 0.44 apart at MT (L 0.15)
set yPt -4.0
set yPb -7.0
# the top band: the rails from yRl to the cell's top (0); the cell from x = -XE to XE
set yRl -2.2
set XE 16.7
# the bottom band: the rails from yBb to yBt
set yBt -22.35
set yBb [expr {$yBt - 3.3}]
set half [list {vdd 0.32} {clkb 0.15 3} {tail} {clkb 0.15 3} {vdd} {clkb 0.15 3} {tail} {vdd 0.3 3} {tail} \
    {din 0.3 3} {dip 0.29 0 {} {0.35 2.35}} {din 0.3 3} {tail} {dinr 0.3 3} {din_ 0.29 0 {} {0.35 2.35}} {dinr 0.3 3}]
set pair [concat $half {{tail}} [mirror_items $half {dip din_ din_ dip}]]
strip P p -4.445 $yPb $pair
puts "pair from -4.415 to $::sxr(P)"


# ---- the pair's gate bars (all on top, 0.33 um of poly 0.155 above the diffusion): MT's on clkb reaching a
# contact past each end, the dummies' pads (vdd), the A pairs' bars (din), the B bar (dinr)
set yG [expr {$yPt + 0.32}]
proc bar {x1 x2 y} { R poly $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}] }
for {set k 0} {$k < 16} {incr k} { gext P $k [expr {$yPt + 0.16}] }
foreach s {-1 1} {
    bar [expr {$s * 5.115}] [expr {$s * 3.095}] $yG
    pcon [expr {$s * 4.95}] $yG
    bar [expr {$s * 2.215}] [expr {$s * 1.325}] $yG
    pcon [expr {$s * 2.05}] $yG
    # the end tap of the well, butted to MT's outer vdd contact
    R nsd [expr {$s * 4.445}] $yPb [expr {$s * 4.875}] $yPt
    dcon ns [expr {$s * 4.67}] $yPb $yPt
    R li [expr {$s * 4.285}] [expr {$yPb + 0.04}] [expr {$s * 4.67}] [expr {$yPt - 0.04}]
    R m1 [expr {$s * 4.285}] $yPb [expr {$s * 4.67}] $yPt
}
bar -1.035 1.035 $yG
pcon 0 $yG

# ---- the tail bar under the strip (metal1), tail columns down to it; dip/din_ links inside the strip
set yTb [expr {$yPb - 0.3}]
R m1 -4.255 [expr {$yTb - 0.15}] 4.255 [expr {$yTb + 0.15}]
# the dummies' gates on tail (all their terminals on one net): a contact over each, joined to the tail
# contact beside it
foreach k {3 12} c {3 13} {
    pcon [gx P $k] $yG
    R m1 [expr {min([gx P $k], [sx P $c]) - 0.145}] [expr {$yG - 0.145}] [expr {max([gx P $k], [sx P $c]) + 0.145}] [expr {$yG + 0.145}]
    R m1 [expr {[sx P $c] - 0.115}] $yPt [expr {[sx P $c] + 0.115}] $yG
}
for {set k 0} {$k < 17} {incr k} {
    if {$::sn(P,$k) eq "tail"} { R m1 [expr {[sx P $k] - 0.115}] $yTb [expr {[sx P $k] + 0.115}] $yPb }
}
set yDl [expr {$yPb + 0.95}]
set yNl [expr {$yPb + 0.45}]
# the drains carry li only (less coupling to the tail columns beside them); an mcon where each link lands
foreach s {-1 1} {
    foreach {x y} [list [expr {$s * 1.77}] $yDl [expr {$s * 0.59}] $yNl] { mc $x $y; v1 $x $y }
}
R m2 -1.77 [expr {$yDl - 0.07}] 1.77 [expr {$yDl + 0.07}]
R m2 -0.59 [expr {$yNl - 0.07}] 0.59 [expr {$yNl + 0.07}]

# ================================================================ the DFE units: two rows a side under the pair
# row 1 (4 units, ga2): tail dip tail dip tail from x = -4.14 to -0.98; row 2 (3 units, ga1 ga1 ga0): dip tail
# dip tail from -3.35; the dip contacts of both rows on two columns (-3.35, -1.77)
set yR1t [expr {$yPb - 0.85}]
set yR1b [expr {$yR1t - 0.42}]
set yR2t [expr {$yR1b - 0.83}]
set yR2b [expr {$yR2t - 0.42}]
set yMt [expr {$yR2b - 0.64}]
foreach s {-1 1} side {L R} {
    set d [expr {$s < 0 ? "dip" : "din_"}]
    set a [expr {$s < 0 ? "ga" : "gb"}]
    set r1 [list {tail} [list ${a}2 0.5 0.42] [list $d 0.29 0] [list ${a}2 0.5 0.42] {tail} [list ${a}2 0.5 0.42] \
        [list $d 0.29 0] [list ${a}2 0.5 0.42] {tail}]
    set r2 [list [list $d 0.29 0] [list ${a}1 0.5 0.42] {tail} [list ${a}1 0.5 0.42] [list $d 0.29 0] [list ${a}0 0.5 0.42] {tail}]
    if {$s < 0} {
        strip D1$side p -4.285 $yR1b $r1
        strip D2$side p -3.495 $yR2b $r2
    } else {
        strip D1$side p 0.835 $yR1b [mirror_items $r1 {}]
        strip D2$side p 0.835 $yR2b [mirror_items $r2 {}]
    }
}
foreach s {-1 1} side {L R} {
    # row 1: the ga2 bar on top, its contact past the outer end
    for {set k 0} {$k < 4} {incr k} { gext D1$side $k [expr {$yR1t + 0.16}] }
    bar [expr {$s * 4.765}] [expr {$s * 1.125}] [expr {$yR1t + 0.32}]
    pcon [expr {$s * 4.6}] [expr {$yR1t + 0.32}]
    # row 2: ga1 (the outer two) on a bar below, ga0 (the inner one) on a bar between the rows
    set ki [expr {$s < 0 ? 2 : 0}]
    set ko [expr {$s < 0 ? {0 1} : {1 2}}]
    foreach k $ko { gext D2$side $k [expr {$yR2b - 0.16}] }
    bar [expr {$s * 4.165}] [expr {$s * 1.915}] [expr {$yR2b - 0.32}]
    pcon [expr {$s * 4.0}] [expr {$yR2b - 0.32}]
    gext D2$side $ki [expr {$yR2t + 0.49}]
    R poly [expr {$s * 1.625}] [expr {$yR2t + 0.34}] [expr {$s * 4.815}] [expr {$yR2t + 0.49}]
    pcon [expr {$s * 4.65}] [expr {$yR2t + 0.415}]
    # tail columns up to the tail bar, dip columns joining the rows
    foreach x {4.14 2.56 0.98} { R m1 [expr {$s * $x - 0.115}] $yR1t [expr {$s * $x + 0.115}] [expr {$yTb}] }
    foreach x {2.56 0.98} { R m1 [expr {$s * $x - 0.115}] $yR2t [expr {$s * $x + 0.115}] $yR1b }
    foreach x {3.35 1.77} { R li [expr {$s * $x - 0.085}] $yR2t [expr {$s * $x + 0.085}] $yR1b }
    foreach x {3.35 1.77} { mc [expr {$s * $x}] [expr {$yR1b + 0.21}]; v1 [expr {$s * $x}] [expr {$yR1b + 0.21}] }
    R m2 [expr {$s * 3.35}] [expr {$yR1b + 0.14}] [expr {$s * 1.77}] [expr {$yR1b + 0.28}]
}
# dip down from its link to the DFE rows (m2 over its own column); din_ down its right column, then across
R m2 -1.84 [expr {$yMt - 0.145}] -1.70 $yDl
R m2 0.52 [expr {$yTb - 0.35}] 0.66 $yNl
R m2 0.52 [expr {$yTb - 0.42}] 1.84 [expr {$yTb - 0.28}]
R m2 1.70 [expr {$yMt - 0.145}] 1.84 [expr {$yTb - 0.35}]

# ================================================================ the reset devices and the trim banks
# MR (W 1, gate clkb) as a column of horizontal rows under the dip column: dip contact, gate, vss contact
# (no tap of its own: the substrate's taps are those under the OAI blocks, beside the drivers and at the
# decode rows' ends);
# below it the bank's two poly lines (the varactors' gates, dip), joined at both ends, with their contact on
# the dip column
set yMt [expr {$yR2b - 0.64}]
set yL1 [expr {$yMt - 1.39}]
set yL2 [expr {$yMt - 1.83}]
# bank columns from the middle outward: {bit width}; a column crosses both lines (two units a 0.6 um of
# its width) but bit 0's, which crosses L1 only. Bits 3 2 1 2 3: the units of bits 3, 2 and 1 share one
# centroid (bit 1's column); bit 0, one unit, at the outer end
set cols {{3 1.2} {2 0.6} {1 0.6} {2 0.6} {3 1.2} {0 0.6}}
set bits [lmap c $cols {lindex $c 0}]
foreach s {-1 1} {
    set d [expr {$s < 0 ? "dip" : "din_"}]
    set x1 [expr {$s * 2.27}]; set x2 [expr {$s * 1.27}]
    R ndiff $x1 [expr {$yMt - 0.75}] $x2 $yMt
    R nfet $x1 [expr {$yMt - 0.44}] $x2 [expr {$yMt - 0.29}]
    R poly [expr {$s * 2.915}] [expr {$yMt - 0.44}] [expr {$s * 1.14}] [expr {$yMt - 0.29}]
    pcon [expr {$s * 2.75}] [expr {$yMt - 0.365}]
    hcon n [expr {$yMt - 0.145}] [expr {min($x1,$x2)}] [expr {max($x1,$x2)}] 0
    mc [expr {$s * 1.77}] [expr {$yMt - 0.145}]
    hcon n [expr {$yMt - 0.595}] [expr {min($x1,$x2)}] [expr {max($x1,$x2)}]
    # dip: the metal2 column from the pair down over the DFE rows reaches MR's drain, then the bank's contact
    v1 [expr {$s * 1.77}] [expr {$yMt - 0.145}]
    R m2 [expr {$s * 1.77 - 0.07}] [expr {($yL1 + $yL2) / 2.0}] [expr {$s * 1.77 + 0.07}] [expr {$yMt - 0.145}]
    # the bank
    set k 0
    set xe 2.05
    foreach c $cols {
        lassign $c b wc
        set xc [expr {$s * ($xe + $wc / 2.0)}]
        set h [expr {$wc / 2.0}]
        set yb [expr {$b == 0 ? $yL2 + 0.075 : $yL2 - 0.365}]
        R ndiff [expr {$xc - $h}] $yb [expr {$xc + $h}] [expr {$yL1 + 0.365}]
        # one contact a row in the column's middle, joined by a li column (a varactor needs no wide contact;
        # short contacts keep the control nets' li away from the gate lines)
        set ybot [expr {$b == 0 ? ($yL1 + $yL2) / 2.0 : $yL2 - 0.22}]
        foreach yr [list [expr {$yL1 + 0.22}] [expr {($yL1 + $yL2) / 2.0}] [expr {$yL2 - 0.22}]] {
            if {$yr >= $ybot - 0.001} { C ndc $xc $yr 0.17 0.17 }
        }
        R li [expr {$xc - 0.085}] [expr {$ybot - 0.165}] [expr {$xc + 0.085}] [expr {$yL1 + 0.385}]
        mc $xc $ybot
        set ::bankx($s,$k) $xc
        set xe [expr {$xe + $wc + 0.27}]
        incr k
    }
    # the lines (poly over the columns makes the units' gates), joined at the inner end; L2 ends before
    # bit 0's column (the outermost), L1 past it
    set xo [expr {$s * ($xe - 0.27 + 0.13)}]
    set x0 [expr {$s * ($xe - 0.27 - 0.6 - 0.075)}]
    R poly $xo [expr {$yL1 - 0.075}] [expr {$s * 1.605}] [expr {$yL1 + 0.075}]
    R poly $x0 [expr {$yL2 - 0.075}] [expr {$s * 1.605}] [expr {$yL2 + 0.075}]
    R poly [expr {$s * 1.605}] [expr {$yL2 - 0.075}] [expr {$s * 1.935}] [expr {$yL1 + 0.075}]
    pcon [expr {$s * 1.77}] [expr {($yL1 + $yL2) / 2.0}] v
    v1 [expr {$s * 1.77}] [expr {($yL1 + $yL2) / 2.0}]
}
# ================================================================ stage 2: the latch
# n strip (the output nfets, MI (lvt, gate dip/din_) and MN (lvt)), bottoms aligned on yNb; p strip (the
# output pfets, MPC and MP), tops aligned on yQt, 0.65 under it. MN and MP of a side share their gate poly,
# and so do the output nfet and pfet; xp's drains at x = -1.05, xn's at +1.05
set yNb [expr {$yL2 - 0.39 - 2.32}]
set yQt [expr {$yNb - 0.65}]
set nl [list {outn} {xp 0.15 1.0} {vss 0.6} {dip 0.15 2.0 nfetlvt} {yp} {xn 0.15 1.5 nfetlvt} {xp}]
strip NL n -2.885 $yNb $nl
strip NR n 0.905 $yNb [mirror_items $nl {outn outp xp xn xn xp dip din_ yp yn}]
set ph [list {outn} {xp 0.15 2.5} {vdd 1.1} {xn 0.15 1.0} {xp} {clk 0.15 0.8}]
strip Q p -2.885 $yQt [concat $ph {{vdd 1.39 1 {-0.45 0.45}}} [mirror_items $ph {outn outp xp xn xn xp}]] t

# ---- the latch's wiring
set kMI 1
# MI's gate poly runs up into the bank's lines (one poly: MI's gate and the varactors' gates)
set yXl [expr {$yNb + 2.32}]
foreach stp {NL NR} s {-1 1} { gext $stp $kMI [expr {$yL2 - 0.07}] }
# xp's link above the n strip: xp's drain column (-1.05) to MN2's gate (+1.27)
gext NR 0 [expr {$yXl + 0.165}]
pcon [gx NR 0] $yXl
R m1 [expr {[sx NL 3] - 0.115}] $yNb [expr {[sx NL 3] + 0.115}] [expr {$yXl + 0.115}]
R m1 [sx NL 3] [expr {$yXl - 0.115}] [gx NR 0] [expr {$yXl + 0.115}]
# the gap: the shared polys (output inverters, MN/MP), the output inverters' gate contacts joined to the
# drains of their side's latch node; MPC's gates on one li bar with a contact in the middle (clk)
set yGp [expr {$yNb - 0.3}]
foreach stp {NL NR} kO {0 2} kN {2 0} kc {3 0} s {-1 1} {
    foreach kk [list $kO $kN] {
        set x [gx $stp $kk]
        R poly [expr {$x - 0.075}] $yQt [expr {$x + 0.075}] $yNb
    }
    pcon [gx $stp $kO] $yGp
    set xd [sx $stp $kc]
    set xq [sx Q [expr {$s < 0 ? 2 : 4}]]
    R m1 [expr {$xd - 0.115}] [expr {$yGp - 0.115}] [expr {$xd + 0.115}] $yNb
    R m1 [expr {$xq - 0.115}] $yQt [expr {$xq + 0.115}] [expr {$yGp + 0.115}]
    R m1 [gx $stp $kO] [expr {$yGp - 0.115}] $xd [expr {$yGp + 0.115}]
    # the outputs: n and p drains joined on metal2 across the gap
    set xo [sx $stp [expr {$s < 0 ? 0 : 3}]]
    v1 $xo [expr {$yNb + 0.2}]
    v1 $xo [expr {$yQt - 0.2}]
    R m2 [expr {$xo - 0.07}] [expr {$yQt - 0.2}] [expr {$xo + 0.07}] [expr {$yNb + 0.2}]
}
foreach k {2 3} { gext Q $k $yGp; pcon [gx Q $k] $yGp h 0 }
R li [gx Q 2] [expr {$yGp - 0.085}] [gx Q 3] [expr {$yGp + 0.085}]
mc 0 $yGp
# dummy poly beyond the n strips' inner ends (MN's drain side), 0.075 um from the diffusion, over the
# strips' height: a dummy transistor there would hang its gate on xp or xn. The two lines are joined low
# between the strips, and their contact goes up a via stack to a metal3 bar across the vss straps (a grounded
# line between xp and xn, away from xp's link above)
set xdo [expr {-$::sxr(NL) - 0.075}]
set yDb [expr {$yNb + 0.3}]
foreach s {-1 1} { R poly [expr {$s * $xdo}] [expr {$yNb + 0.08}] [expr {$s * ($xdo - 0.15)}] [expr {$yNb + 1.5}] }
R poly [expr {-$xdo}] [expr {$yDb - 0.075}] $xdo [expr {$yDb + 0.075}]
pcon 0 $yDb
stack 0 $yDb 1 3
R m3 -2.35 [expr {$yDb - 0.15}] 2.35 [expr {$yDb + 0.15}]
# xn's link under the p strip: MP1's gate (-1.27) to xn's drain column (+1.05)
set yXn [expr {$yQt - 1.32}]
gext Q 1 [expr {$yXn - 0.165}]
pcon [gx Q 1] $yXn
R m1 [expr {[sx Q 4] - 0.115}] [expr {$yXn - 0.115}] [expr {[sx Q 4] + 0.115}] [expr {$yQt - 1.0}]
R m1 [gx Q 1] [expr {$yXn - 0.115}] [sx Q 4] [expr {$yXn + 0.115}]
R nwell -3.3 $yBt 3.3 [expr {$yNb - 0.34}]

# ================================================================ the inputs: switches, din / dinr / vref, clkb
# MS1 (dq -> din, calb) and MS2 (vref -> din, cal) on the left, MS3 (vref -> dinr, vdd) on the right
strip S n -6.91 [expr {$yPt - 2.5}] {{dq} {calb 0.15 2} {din} {cal 0.15 2} {vref}}
strip S3 n 5.74 [expr {$yPt - 2.5}] {{vref} {vdd 0.15 2} {dinr}}
set ySt [expr {$yPt - 0.5}]
# the lines above the pair: dinr (its B bar), din (its A bars), vref (the switches)
set yDr [expr {$yPt + 0.32}]
set yDin [expr {$yPt + 0.82}]
set yVr [expr {$yPt + 1.32}]
R m2 0 [expr {$yDr - 0.07}] [sx S3 1] [expr {$yDr + 0.07}]
R m2 [sx S 1] [expr {$yDin - 0.07}] 2.05 [expr {$yDin + 0.07}]
R m2 [sx S 2] [expr {$yVr - 0.07}] [sx S3 0] [expr {$yVr + 0.07}]
v1 0 $yDr
foreach s {-1 1} { m1w [list [expr {$s * 2.05}] $yG [expr {$s * 2.05}] $yDin]; v1 [expr {$s * 2.05}] $yDin }
m1w [list [sx S 1] $ySt [sx S 1] $yDin]; v1 [sx S 1] $yDin
m1w [list [sx S 2] $ySt [sx S 2] $yVr]; v1 [sx S 2] $yVr
m1w [list [sx S3 0] $ySt [sx S3 0] $yVr]; v1 [sx S3 0] $yVr
m1w [list [sx S3 1] $ySt [sx S3 1] $yDr]; v1 [sx S3 1] $yDr
m1w [list [sx S 0] $ySt [sx S 0] [expr {$yVr + 0.2}]]
# MS3's gate on vdd: a contact under the strip, metal2 to MT's outer vdd contact
gext S3 0 [expr {$yPt - 2.7}]
pcon [gx S3 0] [expr {$yPt - 2.82}]
v1 [gx S3 0] [expr {$yPt - 2.82}]
m2w [list [gx S3 0] [expr {$yPt - 2.82}] 4.5 [expr {$yPt - 2.82}]]
v1 4.5 [expr {$yPt - 2.82}]
# MS1's and MS2's gate contacts under the strip, staggered
gext S 0 [expr {$yPt - 2.7}]
pcon [expr {[gx S 0] - 0.045}] [expr {$yPt - 2.82}]
gext S 1 [expr {$yPt - 3.2}]
pcon [gx S 1] [expr {$yPt - 3.32}]
# vdd from MT's outer contacts and the dummies' gates straight up to the rail
foreach k {0 2 14 16} { R m1 [expr {[sx P $k] - 0.115}] $yPt [expr {[sx P $k] + 0.115}] $yRl }
# clkb: MT's contacts at the ends, down each side (metal1, x = +-5.25) to MR's gate contact; the two sides
# joined by metal4 across the pair
set xCk 5.25
set yCk4 [expr {$yPb + 2.2}]
foreach s {-1 1} {
    m1p [list [expr {$s * 4.95}] $yG [expr {$s * $xCk}] $yG [expr {$s * $xCk}] [expr {$yMt - 0.365}] [expr {$s * 2.75}] [expr {$yMt - 0.365}]]
    stack [expr {$s * $xCk}] $yCk4 1 4
}
R m4 [expr {-$xCk - 0.2}] [expr {$yCk4 - 0.15}] [expr {$xCk + 0.2}] [expr {$yCk4 + 0.15}]
# ================================================================ the DFE code gates (OAI21), one block a side
# ga_k = not(dfe_k and (dfep or cal)). Cells with shared gate polys, pfets over nfets: pfet row vdd [cal] qa
# [dfep] ga [dfe_k] vdd, nfet row ma [cal] ga [dfep] ma [dfe_k] vss (bit 2's nfets as two 1.5 um fingers
# each, its two extra polys rising past the pfet row's end); bits 0 and 1 mirrored about a shared vdd /
# vss. All gate contacts in one row above the pfets (pitch 0.5), the inputs on metal2 up to metal3
# tracks; in the gap the ga links (li) and the ga lines (metal1) out to the right, the pfets' vdd on
# metal2; under the nfets the ma links (li) and vss.
set yOp -7.5
set yOn [expr {$yOp - 1.5}]
set yOpad [expr {$yOp + 0.42 + 0.4}]
set p2 {{vdd 0.35} {cal 0.15 0.42} {qa2 0.35} {dfep 0.15 0.42} {ga2 0.35} {dfe2 0.15 0.42} {vdd 0.35}}
set n2 {{ma2 0.35} {cal 0.15 0.42} {ga2 0.35} {dfep 0.15 1.5} {ma2 0.35} {dfe2 0.15 1.5} {vss 0.5} {dfe2 0.15 1.5} {ma2 0.35} {dfep 0.15 1.5} {ga2 0.35}}
set p01 {{vdd 0.35} {cal 0.15 0.42} {qa0 0.35} {dfep 0.15 0.42} {ga0 0.35} {dfe0 0.15 0.42} {vdd 0.35} {dfe1 0.15 0.42} {ga1 0.35} {dfep 0.15 0.42} {qa1 0.35} {cal 0.15 0.42} {vdd 0.35}}
set n01 {{ma0 0.35} {cal 0.15 0.42} {ga0 0.35} {dfep 0.15 0.75} {ma0 0.35} {dfe0 0.15 0.75} {vss 0.35} {dfe1 0.15 1.5} {ma1 0.35} {dfep 0.15 1.5} {ga1 0.35} {cal 0.15 0.42} {ma1 0.35}}
set xO2 -16.0
set xO01 [expr {$xO2 + 3.3}]
foreach s {-1 1} side {L R} {
    set map [expr {$s < 0 ? {} : {ga2 gb2 ga1 gb1 ga0 gb0 qa2 qb2 qa1 qb1 qa0 qb0 ma2 mb2 ma1 mb1 ma0 mb0 dfep dfen}}]
    set mp2 [lmap it $p2 {lreplace $it 0 0 [expr {[dict exists $map [lindex $it 0]] ? [dict get $map [lindex $it 0]] : [lindex $it 0]}]}]
    set mn2 [lmap it $n2 {lreplace $it 0 0 [expr {[dict exists $map [lindex $it 0]] ? [dict get $map [lindex $it 0]] : [lindex $it 0]}]}]
    set mp01 [lmap it $p01 {lreplace $it 0 0 [expr {[dict exists $map [lindex $it 0]] ? [dict get $map [lindex $it 0]] : [lindex $it 0]}]}]
    set mn01 [lmap it $n01 {lreplace $it 0 0 [expr {[dict exists $map [lindex $it 0]] ? [dict get $map [lindex $it 0]] : [lindex $it 0]}]}]
    mstrip OP2$side p $s $xO2 $yOp $mp2
    mstrip ON2$side n $s $xO2 $yOn $mn2 t
    # on the left, the cal inverter (MIC, calb) after bit 1: its pfet on the last vdd, its nfet a strip of its own
    if {$s < 0} { set mp01 [lreplace $mp01 end end {vdd 0.97} {cal 0.15 0.42} {calb 0.35} {cal 0.15 0.42} {vdd 0.35}] }
    mstrip OP1$side p $s $xO01 $yOp $mp01
    mstrip ON1$side n $s $xO01 $yOn $mn01 t
    if {$s < 0} {
        mstrip MICN n -1 [expr {$xO01 + [slen $n01] + 0.27}] $yOn {{vss 0.35} {cal 0.15 0.42} {calb 0.35}} t
        set x [gx MICN 0]
        R poly [expr {$x - 0.075}] $yOn [expr {$x + 0.075}] $yOp
        foreach k {6 7} { gext OP1$side $k [expr {$yOpad + 0.1}]; vpad [gx OP1$side $k] $yOpad }
        R m1 [gx OP1$side 6] [expr {$yOpad - 0.185}] [gx OP1$side 7] [expr {$yOpad + 0.185}]
    }
    # shared polys through the gap; every gate's contact in the row above the pfets
    foreach {pn nn ng} [list OP2$side ON2$side 3 OP1$side ON1$side 6] {
        for {set k 0} {$k < $ng} {incr k} {
            set x [gxx $pn $k]
            R poly [expr {$x - 0.075}] $yOn [expr {$x + 0.075}] $yOp
            gext $pn [gi $pn $k] [expr {$yOpad + 0.1}]
            vpad $x $yOpad
        }
    }
    foreach k {3 4} {
        set x [gxx ON2$side $k]
        R poly [expr {$x - 0.075}] $yOn [expr {$x + 0.075}] [expr {$yOpad + 0.1}]
        vpad $x $yOpad
    }
    # well and its tap (butted at the outer vdd contact, joined to the edge's vdd)
    R nwell [expr {$s * $XE}] [expr {$yOp - 0.3}] [expr {$s * 7.37}] [expr {$yOpad + 0.3}]
    set xt [expr {-$s * ($xO2 - 0.215)}]
    R nsd [expr {-$s * $xO2}] $yOp [expr {-$s * ($xO2 - 0.43)}] [expr {$yOp + 0.42}]
    dcon ns $xt $yOp [expr {$yOp + 0.42}]
    R li [cx OP2$side 0] [expr {$yOp + 0.04}] $xt [expr {$yOp + 0.38}]
    R m1 [cx OP2$side 0] $yOp [expr {$s * ($XE - 0.3)}] [expr {$yOp + 0.42}]
    # pfets' vdd: metal2 along the pfet row, from the edge's vdd (via1 on its metal1)
    foreach {pn k} [concat [list OP2$side 0 OP2$side 3 OP1$side 0 OP1$side 3 OP1$side 6] [expr {$s < 0 ? {OP1L 8} : {}}]] { v1 [cx $pn $k] [expr {$yOp + 0.21}] }
    R m2 [cx OP2$side 0] [expr {$yOp + 0.14}] [cx OP1$side [expr {$s < 0 ? 8 : 6}]] [expr {$yOp + 0.28}]
    # the ga links (li) across the gap, then metal1 lines to the block's end
    set ya [expr {$yOp - 0.3}]; set yb [expr {$yOp - 0.76}]; set yc [expr {$yOp - 1.22}]
    foreach {pn pk nn nk yt xe} [list OP2$side 2 ON2$side 1 $ya 7.1 OP1$side 2 ON1$side 1 $yb 6.8 OP1$side 4 ON1$side 5 $yc 6.3] {
        set xp [cx $pn $pk]; set xn [cx $nn $nk]; set xe [expr {$s * $xe}]
        wire li 0.17 [list $xp $yOp $xp $yt $xn $yt $xn $yOn]
        C mcon $xp $yt 0.17 0.17
        R m1 [expr {min($xp, $xe) - 0.145}] [expr {$yt - 0.115}] [expr {max($xp, $xe) + 0.145}] [expr {$yt + 0.115}]
        v1 $xe $yt
    }
    # bit 2's second ga2 contact up to its line
    set xg [cx ON2$side 5]
    wire li 0.17 [list $xg $yOn $xg $ya]
    C mcon $xg $ya 0.17 0.17
    # the ma links (li) under the nfets, vss down to metal2 from the edge
    set yd [expr {$yOn - 1.5 - 0.3}]
    foreach {nn ks yl} [list ON2$side {0 2 4} $yd ON1$side {0 2} [expr {$yOn - 0.75 - 0.3}] ON1$side {4 6} $yd] {
        set xs [lmap k $ks {cx $nn $k}]
        foreach x $xs { R li [expr {$x - 0.085}] $yl [expr {$x + 0.085}] [expr {$yOn - 0.3}] }
        R li [expr {[tcl::mathfunc::min {*}$xs] - 0.085}] [expr {$yl - 0.085}] [expr {[tcl::mathfunc::max {*}$xs] + 0.085}] [expr {$yl + 0.085}]
    }
    set yv [expr {$yd - 0.4}]
    foreach {nn k} [list ON2$side 3 ON1$side 3] {
        set x [cx $nn $k]
        R m1 [expr {$x - 0.115}] [expr {$yv - 0.16}] [expr {$x + 0.115}] [expr {$yOn - 1.0}]
        v1 $x $yv
    }
    R m2 [expr {$s * ($XE - 0.3)}] [expr {$yv - 0.13}] [cx ON1$side 3] [expr {$yv + 0.13}]
    # ga lines (metal2) to the DFE's gate contacts
    set g [expr {$s < 0 ? "ga" : "gb"}]
    m2w [list [expr {$s * 7.1}] $ya [expr {$s * 5.0}] $ya [expr {$s * 5.0}] [expr {$yR1t + 0.32}] [expr {$s * 4.6}] [expr {$yR1t + 0.32}]]
    v1 [expr {$s * 4.6}] [expr {$yR1t + 0.32}]
    m2w [list [expr {$s * 6.8}] $yb [expr {$s * 5.6}] $yb [expr {$s * 5.6}] [expr {$yR2t + 0.415}] [expr {$s * 4.65}] [expr {$yR2t + 0.415}]]
    v1 [expr {$s * 4.65}] [expr {$yR2t + 0.415}]
    m2w [list [expr {$s * 6.3}] $yc [expr {$s * 6.3}] [expr {$yR2b - 0.32}] [expr {$s * 4.0}] [expr {$yR2b - 0.32}]]
    v1 [expr {$s * 4.0}] [expr {$yR2b - 0.32}]
}

# ================================================================ the trim drivers (row 1 under the banks)
# cp_k = not ep_k, m units of N 0.42 / P 0.84 for weight m: as fingers of 0.84 / 1.68 (bit 0 one of 0.42 /
# 0.84), nfets over pfets with shared polys, the gate contacts under the pfets; the outputs' n and p
# contacts joined by li across the gap, the n contacts up to four metal2 tracks under the bank, and from
# them to the bank's columns. vss (nfets) and vdd (pfets) on metal2 along the rows from the edges.
set yDn -14.2
set yDp [expr {$yDn - 0.84 - 0.55}]
set yDpad [expr {$yDp - 1.68 - 0.4}]
set dn {{cp1 0.35} {ep1 0.15 0.84} {vss 0.35} {ep3 0.15 0.84} {cp3 0.35} {ep3 0.15 0.84} {vss 0.35} {ep3 0.15 0.84} {cp3 0.35} {ep3 0.15 0.84} {vss 0.35} {ep2 0.15 0.84} {cp2 0.35} {ep2 0.15 0.84} {vss 0.35} {ep0 0.15 0.42} {cp0 0.35}}
set ycp {cp1 -12.63 cp3 -13.05 cp2 -13.47 cp0 -13.89}
foreach s {-1 1} side {L R} {
    set map [expr {$s < 0 ? {} : {cp0 cn0 cp1 cn1 cp2 cn2 cp3 cn3 ep0 en[0] ep1 en[1] ep2 en[2] ep3 en[3]}}]
    set mn [lmap it $dn {lreplace $it 0 0 [expr {[dict exists $map [lindex $it 0]] ? [dict get $map [lindex $it 0]] : [lindex $it 0]}]}]
    set mp {}
    foreach it $mn {
        if {[llength $it] > 2} { lappend mp [list [lindex $it 0] [lindex $it 1] [expr {2 * [lindex $it 2]}]] } \
        else { lappend mp [list [string map {vss vdd} [lindex $it 0]] [lindex $it 1]] }
    }
    set xl -8.05
    mstrip DN$side n $s $xl $yDn $mn t
    mstrip DP$side p $s $xl $yDp $mp t
    for {set k 0} {$k < 8} {incr k} {
        set x [gxx DN$side $k]
        gext DN$side [gi DN$side $k] $yDp
        gext DP$side [gi DP$side $k] [expr {$yDpad + 0.1}]
        vpad $x $yDpad
    }
    # outputs: n and p contacts joined by li; supplies on metal2 along the rows
    for {set k 0} {$k < 9} {incr k} {
        set net $::sn(DN$side,[ci DN$side $k])
        set x [cx DN$side $k]
        if {$net eq "vss"} {
            v1 $x [expr {$yDn - 0.7}]
            v1 [cx DP$side $k] [expr {$yDp - 0.84}]
        } else {
            R li [expr {$x - 0.085}] [expr {$yDp - 0.1}] [expr {$x + 0.085}] [expr {$yDn - 0.4}]
        }
    }
    R m2 [expr {$s * ($XE - 0.3)}] [expr {$yDn - 0.77}] [cx DN$side 7] [expr {$yDn - 0.63}]
    R m2 [expr {$s * 13.9}] [expr {$yDp - 0.91}] [cx DP$side 7] [expr {$yDp - 0.77}]
    R m1 [expr {$s * 13.9}] [expr {$yDp - 1.2}] [expr {$s * ($XE - 0.3)}] [expr {$yDp - 0.5}]
}
# the drivers' pfets in the latch's well, tapped at each row's outer end
R nwell -$XE [expr {$yDp - 1.68 - 0.3}] -3.25 [expr {$yDp + 0.2}]
R nwell 3.25 [expr {$yDp - 1.68 - 0.3}] $XE [expr {$yDp + 0.2}]
foreach s {-1 1} {
    set x [expr {$s * 13.9}]
    R nsd [expr {$x - 0.205}] [expr {$yDp - 1.2}] [expr {$x + 0.205}] [expr {$yDp - 0.5}]
    dcon ns $x [expr {$yDp - 1.2}] [expr {$yDp - 0.5}]
    v1 $x [expr {$yDp - 0.84}]
}

# ================================================================ row 2: the trim decode
# Left, one cell a bit k (1 3 2 0 from the outside in, under the drivers' gate contacts of ep1, ep3, ep2,
# ep0): MIT_k (trimb_k = not trim_k) and MGP_k (ep_k = NOR(trimb_k, trim4)) on shared polys, nfets over
# pfets: n trimb [trim_k] vss [trimb] ep [trim4] vss, p trimb [trim_k] vdd [trimb] m [trim4] ep. Right:
# MGN_k (en_k = NOR(trimb_k, trim4b)) cells n en [trimb_k] vss [trim4b] en, p vdd [trimb_k] m [trim4b] en,
# and MIS (trim4b = not trim4). trim_k and trim4 / trim4b contacts above the nfets (trim4 / trim4b on one
# metal1 line), trimb_k's contact in the gap; trimb_k and trim4 cross on metal4 lines over the bottom rail.
set yEn -20.05
set yEp [expr {$yEn - 0.42 - 0.75}]
set yEg [expr {$yEn - 0.42 - 0.34}]
set yE4 [expr {$yEn + 0.35}]
set yEt [expr {$yEn + 1.0}]
set ybus {}
for {set k 0} {$k < 5} {incr k} { lappend ybus [expr {$yBt - 0.45 - 0.65 * $k}] }
# bus lines: trimb3 trimb2 trimb1 trimb0 trim4
foreach y $ybus { R m4 [expr {-$XE + 0.4}] [expr {$y - 0.15}] [expr {$XE - 0.4}] [expr {$y + 0.15}] }
proc busy {net} { return [lindex $::ybus [dict get {trimb[3] 0 trimb[2] 1 trimb[1] 2 trimb[0] 3 trim4 4} $net]] }
set kx {1 -15.15 3 -12.2 2 -9.25 0 -6.3}
foreach {k x0} $kx {
    set n [list [list trimb\[$k\] 0.55] [list trim$k 0.15 0.42] {vss 0.55} [list trimb\[$k\] 0.15 0.42] [list ep$k 0.55] {trim4 0.15 0.42} {vss 0.55}]
    set p [list [list trimb\[$k\] 0.55] [list trim$k 0.15 0.84] {vdd 0.55} [list trimb\[$k\] 0.15 0.84] [list m$k 0.55] {trim4 0.15 0.84} [list ep$k 0.55]]
    strip EN$k n $x0 $yEn $n t
    strip EP$k p $x0 $yEp $p t
    for {set g 0} {$g < 3} {incr g} { R poly [expr {[gx EN$k $g] - 0.075}] $yEp [expr {[gx EN$k $g] + 0.075}] [expr {$yEn - 0.42}] }
    # trim_k above (its port), trim4 above on its line, trimb_k's gate in the gap joined to its drains
    gext EN$k 0 [expr {$yEt + 0.1}]; vpad [gx EN$k 0] $yEt
    gext EN$k 2 [expr {$yE4 + 0.1}]; vpad [gx EN$k 2] $yE4
    vpad [gx EN$k 1] $yEg
    wire li 0.17 [list [sx EN$k 0] [expr {$yEn - 0.42}] [sx EN$k 0] $yEg [gx EN$k 1] $yEg]
    R li [expr {[sx EN$k 0] - 0.085}] $yEp [expr {[sx EN$k 0] + 0.085}] $yEg
    # ep: n drain to p drain across the gap (li), out on metal2 upward
    wire li 0.17 [list [sx EN$k 2] [expr {$yEn - 0.42}] [sx EN$k 2] $yEg [sx EP$k 3] $yEg [sx EP$k 3] $yEp]
    v1 [sx EN$k 2] [expr {$yEn - 0.21}]
    # supplies: vss on metal2 from the n sources down to the bottom rail, vdd on metal1 to the rail
    foreach c {1 3} {
        v1 [sx EN$k $c] [expr {$yEn - 0.21}]
        R m2 [expr {[sx EN$k $c] - 0.07}] $yBt [expr {[sx EN$k $c] + 0.07}] [expr {$yEn - 0.21}]
    }
    R m1 [expr {[sx EP$k 1] - 0.115}] $yBt [expr {[sx EP$k 1] + 0.115}] $yEp
    # trimb_k down to its bus line (metal3 from the p drain, metal4 over the rail)
    set xb [sx EP$k 0]
    stack $xb [expr {$yEp - 0.55}] 1 3
    R m3 [expr {$xb - 0.15}] [expr {[busy trimb\[$k\]] - 0.2}] [expr {$xb + 0.15}] [expr {$yEp - 0.55}]
    v3 $xb [busy trimb\[$k\]]
}
R m1 [gx EN1 2] [expr {$yE4 - 0.185}] [gx EN0 2] [expr {$yE4 + 0.185}]
# right: MGN_k cells (en0 nearest the middle, then en2 en3 en1) and MIS outermost
set kxr {0 3.65 2 5.9 3 8.15 1 10.4}
foreach {k x0} $kxr {
    set n [list {vss 0.55} [list trimb\[$k\] 0.15 0.42] [list en\[$k\] 0.55] {trim4b 0.15 0.42} {vss 0.55}]
    set p [list {vdd 0.55} [list trimb\[$k\] 0.15 0.84] [list mgn\[$k\] 0.55] {trim4b 0.15 0.84} [list en\[$k\] 0.55]]
    strip FN$k n $x0 $yEn $n t
    strip FP$k p $x0 $yEp $p t
    for {set g 0} {$g < 2} {incr g} {
        R poly [expr {[gx FN$k $g] - 0.075}] $yEp [expr {[gx FN$k $g] + 0.075}] [expr {$yEn - 0.42}]
    }
    gext FN$k 0 [expr {$yEt + 0.1}]; vpad [expr {[gx FN$k 0] - 0.1}] $yEt
    gext FN$k 1 [expr {$yE4 + 0.1}]; vpad [gx FN$k 1] $yE4
    wire li 0.17 [list [sx FN$k 1] [expr {$yEn - 0.42}] [sx FN$k 1] $yEg [sx FP$k 2] $yEg [sx FP$k 2] $yEp]
    v1 [sx FN$k 1] [expr {$yEn - 0.21}]
    foreach c {0 2} {
        v1 [sx FN$k $c] [expr {$yEn - 0.21}]
        R m2 [expr {[sx FN$k $c] - 0.07}] $yBt [expr {[sx FN$k $c] + 0.07}] [expr {$yEn - 0.21}]
    }
    R m1 [expr {[sx FP$k 0] - 0.115}] $yBt [expr {[sx FP$k 0] + 0.115}] $yEp
    # trimb_k up from its bus line (metal4) to its contact above the nfets
    set xb [expr {[gx FN$k 0] - 0.1}]
    stack $xb $yEt 1 3
    R m3 [expr {$xb - 0.17}] [expr {[busy trimb\[$k\]] - 0.2}] [expr {$xb + 0.17}] $yEt
    v3 $xb [busy trimb\[$k\]]
}
strip FNS n 12.65 $yEn {{vss 0.55} {trim4 0.15 0.42} {trim4b 0.55}} t
strip FPS p 12.65 $yEp {{vdd 0.55} {trim4 0.15 0.84} {trim4b 0.55}} t
R poly [expr {[gx FNS 0] - 0.075}] $yEp [expr {[gx FNS 0] + 0.075}] [expr {$yEn - 0.42}]
gext FNS 0 [expr {$yEt + 0.1}]; vpad [gx FNS 0] $yEt
stack [gx FNS 0] $yEt 1 3
R m3 [expr {[gx FNS 0] - 0.17}] [expr {[busy trim4] - 0.2}] [expr {[gx FNS 0] + 0.17}] $yEt
v3 [gx FNS 0] [busy trim4]
R li [expr {[sx FNS 1] - 0.085}] $yEp [expr {[sx FNS 1] + 0.085}] [expr {$yEn - 0.42}]
R m1 [expr {[sx FNS 1] - 0.115}] [expr {$yEn - 0.1}] [expr {[sx FNS 1] + 0.115}] [expr {$yE4 + 0.185}]
v1 [sx FNS 0] [expr {$yEn - 0.21}]
R m2 [expr {[sx FNS 0] - 0.07}] $yBt [expr {[sx FNS 0] + 0.07}] [expr {$yEn - 0.21}]
R m1 [expr {[sx FPS 0] - 0.115}] $yBt [expr {[sx FPS 0] + 0.115}] $yEp
R m1 [gx FN0 1] [expr {$yE4 - 0.185}] [sx FNS 1] [expr {$yE4 + 0.185}]
foreach s {-1 1} {
    set x [expr {$s * 15.7}]
    R nsd [expr {$x - 0.205}] [expr {$yEp - 0.84}] [expr {$x + 0.205}] $yEp
    dcon ns $x [expr {$yEp - 0.84}] $yEp
    R m1 $x [expr {$yEp - 0.6}] [expr {$s * ($XE - 0.3)}] [expr {$yEp - 0.24}]
}
R nwell 3.25 [expr {$yEp - 1.04}] $XE [expr {$yEp + 0.2}]
R nwell -$XE [expr {$yEp - 1.04}] -3.25 [expr {$yEp + 0.2}]

# ---- the drivers' outputs to the banks: four metal2 tracks (top to bottom cp1 cp3 cp2 cp0, an order in
# which no bank column's drop meets a driver's rise at one x); metal1 drops from the columns' bottom
# contacts and rises from the drivers' n contacts
foreach s {-1 1} side {L R} {
    set tr {}
    foreach {net y} $ycp { dict set tr [expr {$s < 0 ? $net : [string map {cp cn} $net]}] $y }
    set xs {}
    set k 0
    foreach b $bits {
        set net [expr {$s < 0 ? "cp$b" : "cn$b"}]
        set x $::bankx($s,$k)
        set y [dict get $tr $net]
        R m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$b == 0 ? ($yL1 + $yL2) / 2.0 : $yL2 - 0.22}]
        v1 $x $y
        dict lappend xs $net $x
        incr k
    }
    for {set c 0} {$c < 9} {incr c 2} {
        set net $::sn(DN$side,[ci DN$side $c])
        set x [cx DN$side $c]
        set y [dict get $tr $net]
        # the driver's rise on metal3 (the bank's drops are metal1)
        stack $x [expr {$yDn - 0.25}] 1 3
        R m3 [expr {$x - 0.17}] [expr {$yDn - 0.25}] [expr {$x + 0.17}] [expr {$y + 0.17}]
        v2 $x $y
        dict lappend xs $net $x
    }
    dict for {net xx} $xs {
        set y [dict get $tr $net]
        R m2 [expr {[tcl::mathfunc::min {*}$xx] - 0.185}] [expr {$y - 0.14}] [expr {[tcl::mathfunc::max {*}$xx] + 0.185}] [expr {$y + 0.14}]
    }
}
# ---- ep / en: the decode's outputs up to the drivers' gate contacts, metal2 on three levels
set yLv {-18.05 -18.33 -18.61}
foreach s {-1 1} side {L R} {
    set pre [expr {$s < 0 ? "ep" : "en"}]
    # the drivers' gate contacts of one net joined on metal1
    foreach {a b} {1 4 5 6} {
        R m1 [gxx DP$side $a] [expr {$yDpad - 0.185}] [gxx DP$side $b] [expr {$yDpad + 0.185}]
    }
    # source x (the decode cell's output), target gate index, level
    if {$s < 0} {
        set routes [list [expr {[sx EN1 2]}] 0 0  [expr {[sx EN3 2]}] 1 1  [expr {[sx EN2 2]}] 5 2  [expr {[sx EN0 2]}] 7 2]
    } else {
        set routes [list [expr {[sx FN1 1]}] 0 0  [expr {[sx FN3 1]}] 2 1  [expr {[sx FN2 1]}] 5 2  [expr {[sx FN0 1]}] 7 2]
    }
    foreach {xs kg lv} $routes {
        set xt [gxx DP$side $kg]
        set yl [lindex $yLv $lv]
        m2w [list $xs [expr {$yEn - 0.21}] $xs $yl $xt $yl $xt $yDpad]
        v1 $xt $yDpad
    }
}

# ---- the OAI blocks' inputs: each gate contact up on metal2 to a metal3 track of its net over the block;
# cal and the code bits come down (metal4) from their lines over the top rail, dfep / dfen from the edge
set ytr [dict create cal [expr {$yOpad + 0.7}] dfep [expr {$yOpad + 1.4}] dfe2 [expr {$yOpad + 2.1}] \
    dfe1 [expr {$yOpad + 2.8}] dfe0 [expr {$yOpad + 3.5}]]
set ytop [dict create cal -0.3 dfe2 -0.95 dfe1 -1.6 dfe0 -2.25]
foreach {net y} $ytop { R m3 [expr {-$XE + 0.1}] [expr {$y - 0.15}] [expr {$XE - 0.1}] [expr {$y + 0.15}] }
foreach s {-1 1} side {L R} {
    set fb [expr {$s < 0 ? "dfep" : "dfen"}]
    set pads {}
    foreach k {0 1 2} { lappend pads [gxx OP2$side $k] $::gn(OP2$side,[gi OP2$side $k]) }
    foreach k {3 4} { lappend pads [gxx ON2$side $k] $::gn(ON2$side,[gi ON2$side $k]) }
    foreach k {0 1 2 3 4 5} { lappend pads [gxx OP1$side $k] $::gn(OP1$side,[gi OP1$side $k]) }
    if {$s < 0} { lappend pads [gx OP1L 6] cal }
    set span {}
    foreach {x net} $pads {
        set key [expr {$net eq $fb ? "dfep" : $net}]
        set y [dict get $ytr $key]
        v1 $x $yOpad
        R m2 [expr {$x - 0.07}] $yOpad [expr {$x + 0.07}] $y
        v2 $x $y
        dict lappend span $key $x
    }
    # drops from the lines over the top rail, x from the edge inward
    set xd [expr {$s * ($XE - 1.1)}]
    foreach net {cal dfe2 dfe1 dfe0} {
        dict lappend span $net $xd
        v3 $xd [dict get $ytr $net]
        v3 $xd [dict get $ytop $net]
        R m4 [expr {$xd - 0.2}] [dict get $ytr $net] [expr {$xd + 0.2}] [dict get $ytop $net]
        set xd [expr {$xd - $s * 0.7}]
    }
    dict lappend span dfep [expr {$s * ($XE - 0.1)}]
    if {$s < 0} { dict lappend span cal [gx S 1] }
    dict for {net xs} $span {
        set y [dict get $ytr $net]
        R m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }
}
# MS2's gate (cal) from the cal track; calb from the cal inverter's nfet drain to MS1's gate
set xm2 [gx S 1]
v2 $xm2 [dict get $ytr cal]
R m2 [expr {$xm2 - 0.07}] [expr {$yPt - 3.32}] [expr {$xm2 + 0.07}] [dict get $ytr cal]
v1 $xm2 [expr {$yPt - 3.32}]
R li [expr {[sx MICN 1] - 0.085}] $yOn [expr {[sx MICN 1] + 0.085}] $yOp
R m1 [expr {[sx MICN 0] - 0.115}] [expr {$yOn - 2.2}] [expr {[sx MICN 0] + 0.115}] [expr {$yOn - 0.42}]
v1 [sx MICN 0] [expr {$yOn - 2.2}]
R m2 [cx ON1L 3] [expr {$yOn - 2.33}] [sx MICN 0] [expr {$yOn - 2.07}]
v1 [sx MICN 1] [expr {$yOn - 0.21}]
m2w [list [sx MICN 1] [expr {$yOn - 0.21}] -7.5 [expr {$yOn - 0.21}] -7.5 [expr {$yPt - 2.82}] [expr {[gx S 0] - 0.045}] [expr {$yPt - 2.82}]]
v1 [expr {[gx S 0] - 0.045}] [expr {$yPt - 2.82}]
# trim4 from its metal1 line down to its metal4 bus line
set x4 [expr {[gx EN0 2] + 0.45}]
R m1 [gx EN0 2] [expr {$yE4 - 0.185}] [expr {$x4 + 0.2}] [expr {$yE4 + 0.185}]
stack $x4 $yE4 1 3
R m3 [expr {$x4 - 0.17}] [expr {[busy trim4] - 0.2}] [expr {$x4 + 0.17}] $yE4
v3 $x4 [busy trim4]
# clk: from MPC's gate contact down the middle (metal2) to its port above the bottom rail
v1 0 $yGp
R m2 -0.07 [expr {$yBt + 0.6}] 0.07 $yGp
# ---- p-taps (vss): under the OAI blocks, beside the drivers, at the ends of the decode rows
proc ptap {x1 y1 x2 y2} {
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]; set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    R psd $xa $ya $xb $yb
    set xc [expr {($xa + $xb) / 2.0}]; set yc [expr {($ya + $yb) / 2.0}]
    if {$xb - $xa > $yb - $ya} {
        R psc [expr {$xa + 0.12}] [expr {$yc - 0.085}] [expr {$xb - 0.12}] [expr {$yc + 0.085}]
        R li [expr {$xa + 0.04}] [expr {$yc - 0.085}] [expr {$xb - 0.04}] [expr {$yc + 0.085}]
        R mcon [expr {$xa + 0.12}] [expr {$yc - 0.085}] [expr {$xb - 0.12}] [expr {$yc + 0.085}]
        R m1 [expr {$xa + 0.06}] [expr {$yc - 0.115}] [expr {$xb - 0.06}] [expr {$yc + 0.115}]
    } else {
        R psc [expr {$xc - 0.085}] [expr {$ya + 0.12}] [expr {$xc + 0.085}] [expr {$yb - 0.12}]
        R li [expr {$xc - 0.085}] [expr {$ya + 0.04}] [expr {$xc + 0.085}] [expr {$yb - 0.04}]
        R mcon [expr {$xc - 0.085}] [expr {$ya + 0.12}] [expr {$xc + 0.085}] [expr {$yb - 0.12}]
        R m1 [expr {$xc - 0.115}] [expr {$ya + 0.06}] [expr {$xc + 0.115}] [expr {$yb - 0.06}]
    }
}
foreach s {-1 1} {
    # under the OAI block, up to its vss line
    set yt [expr {$yOn - 2.2 - 0.6}]
    ptap [expr {$s * 15.6}] [expr {$yt - 0.2}] [expr {$s * 10.4}] [expr {$yt + 0.2}]
    R m1 [expr {$s * 12.9 - 0.115}] [expr {$yt}] [expr {$s * 12.9 + 0.115}] [expr {$yOn - 2.2}]
    v1 [expr {$s * 12.9}] [expr {$yOn - 2.2}]
    # beside the drivers' nfets, on their vss line
    ptap [expr {$s * 9.2}] [expr {$yDn - 0.84}] [expr {$s * 8.79}] $yDn
    v1 [expr {$s * 8.995}] [expr {$yDn - 0.7}]
    R m2 [expr {$s * 9.2}] [expr {$yDn - 0.77}] [expr {$s * 8.05}] [expr {$yDn - 0.63}]
    # at the outer end of the decode row, to the edge's vss
    ptap [expr {$s * 15.93}] [expr {$yEn - 0.42}] [expr {$s * 15.52}] $yEn
    v1 [expr {$s * 15.725}] [expr {$yEn - 0.21}]
    R m2 [expr {$s * 15.725}] [expr {$yEn - 0.28}] [expr {$s * ($XE - 0.3)}] [expr {$yEn - 0.14}]
}

# ================================================================ supplies: rails on the top and bottom edges
# Each edge carries vdd on metal1 and vss on metal2 over it, and under them the decoupling capacitors of the
# schematic, MDEC1 (top) and MDEC2 (bottom): nfets with their gate on vdd and drain, source and body on vss,
# dcN fingers of L dcL a half-band (W 1.3 under the top rails, 2.3 under the bottom ones), the two halves
# mirror images. Each finger's gate poly leaves the diffusion on the rail's inner side for three poly
# contacts under the vdd rail; the drain / source columns (li only) leave it on the cell's edge side for a li
# bar, and from it through an mcon and a via1 each to a metal1 vss bar (in the strip of the edge that the vdd
# rail leaves free) and the vss rail above. A p-tap butted at each end of each half (the one in the middle
# shared) ties the body and keeps all of the bands' diffusion within reach of a tap (LU.2). The side edges
# carry the same pair of verticals. Metal3 (top) and metal4 (bottom) lines over the rails carry the digital
# inputs across the cell, shielded by the rails.
set dcL 2.2
set dcN 6
# decap NAME YB W YPC YBAR: the band's two halves, their diffusion from YB up by W, the gates' poly contacts
# at YPC, the li / metal1 vss bars at YBAR
proc decap {name yb w ypc ybar} {
    # the written half (left), from its outer tap to the middle one: vss [vdd] vss ... [vdd] vss, the end
    # regions 0.31 long (n diffusion of at least 0.3 between a butted p-tap and a gate, poly.6)
    set items [list {vss 0.31 0}]
    for {set k 0} {$k < $::dcN} {incr k} { lappend items [list vdd $::dcL $w] [list vss [expr {$k < $::dcN - 1 ? 0.29 : 0.31}] 0] }
    set xl [expr {-0.205 - [slen $items]}]
    set yt [expr {$yb + $w}]
    set yd [expr {$ybar > $yb ? $yt : $yb}]
    set ye [expr {$ypc > $yb ? $ypc + 0.165 : $ypc - 0.165}]
    foreach s {-1 1} side {L R} {
        mstrip $name$side n $s $xl $yb $items
        for {set k 0} {$k < $::dcN} {incr k} {
            set x [gx $name$side $k]
            gext $name$side $k $ye
            foreach o {-0.6 0 0.6} { pcon [expr {$x + $o}] $ypc }
        }
        for {set k 0} {$k <= $::dcN} {incr k} {
            set x [sx $name$side $k]
            R li [expr {$x - 0.085}] $yd [expr {$x + 0.085}] $ybar
            mc $x $ybar
            v1 $x $ybar
        }
        # the outer tap, butted to the end contact region
        set xo [expr {$s * (-$xl + 0.205)}]
        R psd [expr {$xo - 0.205}] $yb [expr {$xo + 0.205}] $yt
        dcon ps $xo $yb $yt 0
        R li [expr {$xo - 0.085}] $yd [expr {$xo + 0.085}] $ybar
    }
    # the middle tap, shared by the halves
    R psd -0.205 $yb 0.205 $yt
    dcon ps 0 $yb $yt 0
    R li -0.085 $yd 0.085 $ybar
    # the li bar and the metal1 vss bar over it
    set xb [expr {-$xl + 0.29}]
    R li -$xb [expr {$ybar - 0.1}] $xb [expr {$ybar + 0.1}]
    R m1 [expr {-$xb + 0.2}] [expr {$ybar - 0.16}] [expr {$xb - 0.2}] [expr {$ybar + 0.16}]
}
# top: m2 vss from yRt to 0, m1 vdd from yRl up to 0.52 under the edge (the metal1 vss bar above it), MDEC1
# under them
set yRt -2.4
R m2 -$XE $yRt $XE 0
R m1 -$XE $yRl $XE -0.52
decap DCT -1.78 1.3 -2.055 -0.22
# bottom: m2 vss over the whole band, m1 vdd from 0.53 above the edge (the metal1 vss bar under it), MDEC2
# under them
R m2 -$XE $yBb $XE $yBt
R m1 -$XE [expr {$yBb + 0.53}] $XE $yBt
decap DCB [expr {$yBb + 0.45}] 2.3 [expr {$yBb + 0.45 + 2.3 + 0.275}] [expr {$yBb + 0.22}]
# the side edges
foreach s {-1 1} {
    R m1 [expr {$s * $XE}] $yBb [expr {$s * ($XE - 0.6)}] 0
    R m2 [expr {$s * $XE}] $yBb [expr {$s * ($XE - 0.3)}] 0
}
# vss straps (metal3, x = +-2.15) from the bottom rail up to MR's source: the latch's nfets on the way
foreach s {-1 1} {
    set x [expr {$s * 2.15}]
    R m3 [expr {$x - 0.2}] $yBb [expr {$x + 0.2}] [expr {$yMt - 0.595 + 0.2}]
    foreach yy [list [expr {$yBb + 0.6}] [expr {$yBt - 0.4}]] { v2 $x $yy }
    stack [expr {$s * 2.2}] [expr {$yMt - 0.595}] 1 3
    # the latch's shared nfet source (MI / output nfet) to the strap
    set xs [sx [expr {$s < 0 ? "NL" : "NR"}] [expr {$s < 0 ? 1 : 2}]]
    R m1 [expr {min($x, $xs) - 0.115}] [expr {$yNb + 0.6}] [expr {max($x, $xs) + 0.115}] [expr {$yNb + 0.9}]
    stack $x [expr {$yNb + 0.75}] 1 3
}
# the latch pfets' sources down to the bottom rail (metal1; the middle ones on metal2 past xn's link)
foreach k {1 5} { R m1 [expr {[sx Q $k] - 0.115}] $yBt [expr {[sx Q $k] + 0.115}] [expr {$yQt - 1.0}] }
foreach o {-0.45 0.45} {
    v1 $o [expr {$yQt - 0.85}]
    R m2 [expr {$o - 0.07}] [expr {$yBt + 0.7}] [expr {$o + 0.07}] [expr {$yQt - 0.85}]
    v1 $o [expr {$yBt + 0.7}]
    R m1 [expr {$o - 0.115}] $yBt [expr {$o + 0.115}] [expr {$yBt + 0.7}]
}

# the well of stage 1
R nwell -5.4 [expr {$yR2b - 0.3}] 5.4 [expr {$yPt + 0.6}]

# ---- names of the inner nets (labels on their metal, for the extraction's netlist)
proc nl {name x y layer} {
    select clear
    box [g [expr {$x - 0.02}]]um [g [expr {$y - 0.02}]]um [g [expr {$x + 0.02}]]um [g [expr {$y + 0.02}]]um
    label $name c $layer
}
nl tail 0 $yTb metal1
nl dip 0 $yDl metal2
nl din_ 0 $yNl metal2
nl din 0.6 $yDin metal2
nl dinr 3.0 $yDr metal2
nl xp [sx NL 3] [expr {$yNb + 0.75}] metal1
nl xn [sx NR 0] [expr {$yNb + 0.75}] metal1
nl yp [sx NL 2] [expr {$yNb + 0.75}] metal1
nl yn [sx NR 1] [expr {$yNb + 0.75}] metal1
foreach s {-1 1} side {L R} a {ga gb} {
    nl ${a}2 [expr {$s * 6.0}] [expr {$yR1t + 0.32}] metal2
    nl ${a}0 [expr {$s * 5.6}] [expr {$yR2t + 0.2}] metal2
    nl ${a}1 [expr {$s * 6.3}] [expr {$yR2b - 0.6}] metal2
}
foreach s {-1 1} c {cp cn} {
    foreach {net y} $ycp {
        set nm [string map [list cp $c] $net]
        set xs {}
        set k 0
        foreach b $bits { if {"cp$b" eq $net} { lappend xs $::bankx($s,$k) }; incr k }
        nl $nm [lindex $xs 0] $y metal2
    }
}
foreach k {0 1 2 3} {
    nl trimb\[$k\] [sx EP$k 0] [expr {$yEp - 0.3}] metal1
    nl ep\[$k\] [sx EN$k 2] [expr {$yEn - 0.21}] metal2
    nl en\[$k\] [sx FN$k 1] [expr {$yEn - 0.21}] metal2
}
nl trim4b [sx FNS 1] $yE4 metal1
nl calb -7.5 [expr {$yOn - 0.21}] metal2

# ================================================================ ports: every port of the .subckt line, labelled on its metal
proc port_at {name x y layer} {
    select clear
    box [g [expr {$x - 0.05}]]um [g [expr {$y - 0.05}]]um [g [expr {$x + 0.05}]]um [g [expr {$y + 0.05}]]um
    label $name c $layer
}
set plist [list \
    vdd   -10.0 -1.0 metal1 \
    vss   -10.0 [expr {$yBb + 1.0}] metal2 \
    dq    [sx S 0] $yVr metal1 \
    vref  0 $yVr metal2 \
    cal   [expr {-$XE + 0.3}] [dict get $ytop cal] metal3 \
    clk   0 [expr {$yBt + 0.8}] metal2 \
    clkb  0 $yCk4 metal4 \
    dfep  [expr {-$XE + 0.3}] [dict get $ytr dfep] metal3 \
    dfen  [expr {$XE - 0.3}] [dict get $ytr dfep] metal3 \
    dfe2  [expr {-$XE + 0.3}] [dict get $ytop dfe2] metal3 \
    dfe1  [expr {-$XE + 0.3}] [dict get $ytop dfe1] metal3 \
    dfe0  [expr {-$XE + 0.3}] [dict get $ytop dfe0] metal3 \
    trim4 [expr {[gx EN0 2] + 0.3}] $yE4 metal1 \
    trim3 [gx EN3 0] $yEt metal1 \
    trim2 [gx EN2 0] $yEt metal1 \
    trim1 [gx EN1 0] $yEt metal1 \
    trim0 [gx EN0 0] $yEt metal1 \
    outp  [sx NR 3] [expr {($yNb + $yQt) / 2.0}] metal2 \
    outn  [sx NL 0] [expr {($yNb + $yQt) / 2.0}] metal2]
set i 1
foreach {p x y layer} $plist {
    port_at $p $x $y $layer
    port make $i
    port use [expr {$p eq "vdd" ? "power" : ($p eq "vss" ? "ground" : "signal")}]
    port class [expr {$p in {outp outn} ? "output" : ($p in {vdd vss} ? "bidirectional" : "input")}]
    incr i
}

# ---------------------------------------------------------------- check (SAMPLER_DRC=1 in the environment)
select top cell
puts "SAMPLER bbox [box values]"
if {[info exists ::env(SAMPLER_DRC)]} {
    drc style drc(full)
    drc check
    drc catchup
    puts "DRC count [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "DRC: $why ([llength $boxes]) [lrange $boxes 0 2]" }
}
cd $root/build/layout
writeall force
gds write sampler.gds
cd $root
puts "SAMPLER written"
quit -noprompt
