# ============================================================================
# orpin_core.tcl  Layout of the conveyor core, drawn by hand
# ============================================================================

set out      build/layout
set gap      0.5
set tpitch   1.2
set twidth   0.5
set gencells [dict create]

source layout/shapes.tcl

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

proc fet {kind l w nf} {
    return [generate sky130_fd_pr__${kind}fet_g5v0d10v5 \
        w $w l $l nf $nf guard 0 topc 1 botc 1]
}

# ----------------------------------------------------------------------------
# Finger row
# ----------------------------------------------------------------------------
# units lists one letter for each unit, left to right; spec gives each letter
# {fingers source drain gate side}, side being the gate pads used (top, bot).
# d is a dummy finger, every terminal on the row's body net. Each net of
# order gets a second-metal track across the row; each gate side a line of
# second metal over its pads. The row's figures are kept in rows(NAME,...).

proc row {name kind l w cx cy units spec order body} {
    global gap tpitch twidth rows
    dict set spec d [list 1 $body $body - top]
    set pitch [expr {$l + 0.29}]
    set gc [expr {$kind eq "p" ? 0.32 : 0.275}]

    set total [expr {-$gap}]
    foreach u $units {
        set total [expr {$total + [dw $l [lindex [dict get $spec $u] 0]] + $gap}]
    }
    set x1 [expr {$cx - $total / 2.0}]
    set x2 [expr {$cx + $total / 2.0}]

    set n [llength $order]
    set i 0
    foreach net $order {
        set rows($name,$net) [expr {$cy + ($i - ($n - 1) / 2.0) * $tpitch}]
        hwire metal2 $rows($name,$net) $x1 $x2 $twidth
        incr i
    }
    set rows($name,top) [expr {$cy + $w / 2.0 + $gc + 0.03}]
    set rows($name,bot) [expr {$cy - $w / 2.0 - $gc - 0.03}]
    set rows($name,x1) $x1
    set rows($name,x2) $x2
    set rows($name,y) $cy
    set used {}

    set x $x1
    foreach u $units {
        lassign [dict get $spec $u] nf source drain gate side
        set ux [expr {$x + [dw $l $nf] / 2.0}]
        place [fet $kind $l $w $nf] $ux $cy
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$ux + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 ? $drain : $source}]
            via $sx $rows($name,$net) 1 2
        }
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$ux + ($k + 0.5 - $nf / 2.0) * $pitch}]
            set py [expr {$cy + $w / 2.0 + $gc}]
            if {$gate eq "-"} {
                # dummy gate strapped to its left or right contact
                set sx [expr {$gx < $cx ? $gx - $pitch / 2.0 - 0.115 : $gx + $pitch / 2.0 + 0.115}]
                rect metal1 $sx [expr {$py - 0.45}] $gx [expr {$py + 0.115}]
            } else {
                via $gx $rows($name,$side) 1 2
                lappend used $side
                set rows($name,$side,net) $gate
            }
        }
        set x [expr {$x + [dw $l $nf] + $gap}]
    }
    foreach side [lsort -unique $used] {
        hwire metal2 $rows($name,$side) $x1 $x2 0.4
    }
}

# body track of row NAME tied to both sides of the ring around it
proc tie {name net ringbox} {
    global rows
    lassign $ringbox x1 y1 x2 y2
    hwire metal2 $rows($name,$net) $x1 $x2 0.5
    via $x1 $rows($name,$net) 1 2
    via $x2 $rows($name,$net) 1 2
}

# line of row NAME (a track or a gate side) carried to x, with a via there
proc tap {name line x {a 2} {b 3}} {
    global rows
    set y $rows($name,$line)
    set w [expr {$line eq "top" || $line eq "bot" ? 0.4 : 0.5}]
    hwire metal2 $y $rows($name,x1) $x $w
    hwire metal2 $y $rows($name,x2) $x $w
    if {$a != $b} { via $x $y $a $b }
}

# ----------------------------------------------------------------------------
# Rings and wells
# ----------------------------------------------------------------------------

# tap ring whose contacts run along x1 y1 x2 y2, first metal on top; the
# contacts stop short of the corners to keep their own spacing
proc ring {type x1 y1 x2 y2} {
    set diff [dict get {n mvnsd p mvpsd} $type]
    set cont [dict get {n mvnsc p mvpsc} $type]
    foreach {layer w} [list $diff 0.29 locali 0.17 metal1 0.29] {
        hwire $layer $y1 $x1 $x2 $w
        hwire $layer $y2 $x1 $x2 $w
        vwire $layer $x1 $y1 $y2 $w
        vwire $layer $x2 $y1 $y2 $w
    }
    foreach layer [list $cont mcon] {
        hwire $layer $y1 [expr {$x1 + 0.6}] [expr {$x2 - 0.6}] 0.17
        hwire $layer $y2 [expr {$x1 + 0.6}] [expr {$x2 - 0.6}] 0.17
        vwire $layer $x1 [expr {$y1 + 0.6}] [expr {$y2 - 0.6}] 0.17
        vwire $layer $x2 [expr {$y1 + 0.6}] [expr {$y2 - 0.6}] 0.17
    }
}

proc strap {type x1 x2 y} {
    set diff [dict get {n mvnsd p mvpsd} $type]
    set cont [dict get {n mvnsc p mvpsc} $type]
    foreach {layer w} [list $diff 0.29 locali 0.17 metal1 0.29] {
        hwire $layer $y $x1 $x2 $w
    }
    foreach layer [list $cont mcon] {
        hwire $layer $y [expr {$x1 + 0.6}] [expr {$x2 - 0.6}] 0.17
    }
}

# ring around rows; margin from the outer diffusion and gate pads
proc ringrows {type names {margin 1.2}} {
    global rows
    set x1 1e9; set x2 -1e9; set y1 1e9; set y2 -1e9
    foreach name $names {
        set x1 [expr {min($x1, $rows($name,x1))}]
        set x2 [expr {max($x2, $rows($name,x2))}]
        set y1 [expr {min($y1, $rows($name,bot))}]
        set y2 [expr {max($y2, $rows($name,top))}]
    }
    set box [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                  [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    ring $type {*}$box

    # tap lines between stacked rows, for latch-up spacing
    set ys [lsort -real [lmap name $names {set rows($name,y)}]]
    foreach name $names { set at($rows($name,y)) $name }
    foreach lower [lrange $ys 0 end-1] upper [lrange $ys 1 end] {
        set y [expr {($rows($at($lower),top) + $rows($at($upper),bot)) / 2.0}]
        strap $type [lindex $box 0] [lindex $box 2] $y
    }
    return $box
}

proc grow {box d} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

# isolated p-well: inner p-tap ring, deep n-well, n-well ring with its n-taps
proc isolated {names} {
    set inner [ringrows p $names]
    set nwin  [grow $inner 1.2]
    set dnw   [grow $nwin 1.5]
    set nwout [grow $dnw 1.5]
    rect dnwell {*}$dnw
    lassign $nwin a b c d
    lassign $nwout e f g h
    rect nwell $e $f $a $h
    rect nwell $c $f $g $h
    rect nwell $e $f $g $b
    rect nwell $e $d $g $h
    set outer [grow $dnw 0]
    ring n {*}$outer
    return [list $inner $outer $nwout]
}

# ============================================================================
# Floor plan
# ============================================================================

load orpin_core_draw -force
tech unlock *
snap internal

# ----------------------------------------------------------------------------
# NMOS mirror (xbot)
# ----------------------------------------------------------------------------

set mn1 [dict create A {2 vss bot_s1 sup_lo top} B {2 vss bot_s2 sup_lo top}]
set mn2 [dict create A {2 bot_s1 sup_lo ncas top} B {2 bot_s2 zi ncas top}]
set abba   {A B B A A B B A A B B A}
set baab   {B A A B B A A B B A A B}
row mn1b n 4 10 70 10   [list d {*}$baab d] $mn1 {bot_s1 vss bot_s2} vss
row mn1a n 4 10 70 23.5 [list d {*}$abba d] $mn1 {bot_s1 vss bot_s2} vss
row mn2  n 2 10 70 37   [list d {*}$abba {*}$abba d] $mn2 \
    {bot_s1 sup_lo vss zi bot_s2} vss
set mnring [ringrows p {mn1b mn1a mn2}]

# ----------------------------------------------------------------------------
# Op-amp: first-stage load and second stage, input pair
# ----------------------------------------------------------------------------

set nl [dict create a {1 vss d1 d1 top} b {1 vss stage d1 top} \
                    C {2 vss gatep stage bot}]
row nl n 2 10 20 53 {d a b b a d C C d} $nl {d1 vss stage gatep} vss
set nlring [ringrows p nl]

set ip [dict create A {2 tail d1 xfb top} B {2 tail stage y bot}]
row ip p 2 10 18.5 87.5 {d A B B A d} $ip {d1 tail stage} tail
set ipring [ringrows n ip]
rect nwell {*}[grow $ipring 0.6]

# ----------------------------------------------------------------------------
# Output followers and class-AB replicas
# ----------------------------------------------------------------------------

row fp p 1 10 56 87.5 {d F F F F F F F F d} {F {2 x sup_lo gatep top}} {x sup_lo} x
set fpring [ringrows n fp]
rect nwell {*}[grow $fpring 0.6]

row rp p 1 10 93 87.5 {d R R R R R R R R d} {R {2 mid gatep gatep top}} {mid gatep} mid
set rpring [ringrows n rp]
rect nwell {*}[grow $rpring 0.6]

row fn n 1 10 96.3 57 {d F F F d} {F {2 x sup_hi gaten top}} {x sup_hi} x
set fnwell [isolated fn]

row rn n 1 10 124.2 57 {d R R R d} {R {2 mid gaten gaten top}} {mid gaten} mid
set rnwell [isolated rn]

# ----------------------------------------------------------------------------
# Compensation
# ----------------------------------------------------------------------------

# top plate first: zc, bottom plate gatep
set mim {62.93 67.0}
place [generate sky130_fd_pr__cap_mim_m3_1 w 20 l 20] {*}$mim
# zero resistor as two segments in series, joined at the top
set res {78.0 58.0}
set rpitch 2.5
set rlength 11.5
foreach k {0 1} {
    place [generate sky130_fd_pr__res_high_po_1p41 l $rlength guard 0] \
        [expr {[lindex $res 0] + $k * $rpitch}] [lindex $res 1]
}

# ----------------------------------------------------------------------------
# Keep-alive, in its own n-well on sup_hi above the N follower
# ----------------------------------------------------------------------------

# Fingers of 2.5 um keep its n-well 4.5 um from the deep n-wells below
# and 2 um from the P replica's well.
row ka p 4 2.5 100 74.53 {d K d} {K {4 sup_hi sup_lo pcas2 top}} {sup_lo sup_hi} sup_hi
set karing [ringrows n ka]
rect nwell {*}[grow $karing 0.6]

# ----------------------------------------------------------------------------
# PMOS mirror (xtop) and the op-amp's current sources
# ----------------------------------------------------------------------------

set mp1 [dict create A {2 vdd top_s1 sup_hi top} B {2 vdd top_s2 sup_hi top}]
set mp2 [dict create A {2 top_s1 sup_hi pcas top} B {2 top_s2 top_s4 pcas top}]
set abba5 {A B B A A B B A A B B A A B B A A B B A}
row mp4 p 2 8  25 102.85 {d T U S d} \
    {T {4 vdd tail pbias top} U {2 vdd gaten pbias top} S {2 vdd gatep pbias top}} \
    {tail vdd gaten gatep} vdd
row mp1 p 2 10 70 115.5 [list d {*}$abba5 d] $mp1 {top_s1 vdd top_s2} vdd
row mp2 p 1 10 70 129   [list d {*}$abba5 d] $mp2 {top_s1 sup_hi vdd top_s4 top_s2} vdd
row mp3 p 1 10 70 142.5 [list d {*}[lrepeat 20 C] d] {C {2 top_s4 zi pcas2 top}} \
    {top_s4 vdd zi} vdd
set mpring [ringrows n {mp4 mp1 mp2 mp3}]
rect nwell {*}[grow $mpring 0.6]

# ============================================================================
# Wiring
# ============================================================================

# ----------------------------------------------------------------------------
# Rails and wells
# ----------------------------------------------------------------------------

foreach name {mn1b mn1a mn2} { tie $name vss $mnring }
tie nl vss $nlring
vwire metal1 20 [lindex $mnring 3] [lindex $nlring 1] 0.6
foreach name {mp4 mp1 mp2 mp3} { tie $name vdd $mpring }
tie ip tail $ipring
tie fp x $fpring
tie rp mid $rpring
tie fn x [lindex $fnwell 0]
tie rn mid [lindex $rnwell 0]

# vdd to the n-well rings of both deep n-wells
vwire metal3 111.2 [lindex $mpring 1] 66.205
via 111.2 [lindex $mpring 1] 1 3
via 111.2 66.205 2 3
hwire metal2 66.205 105 117
via 105 66.205 1 2
via 117 66.205 1 2

# ----------------------------------------------------------------------------
# Mirrors
# ----------------------------------------------------------------------------

foreach {net x} {bot_s1 60 bot_s2 62} {
    foreach name {mn1b mn1a mn2} { via $x $rows($name,$net) 2 3 }
    vwire metal3 $x $rows(mn1b,$net) $rows(mn2,$net)
}
foreach {net x} {top_s1 60 top_s2 62} {
    foreach name {mp1 mp2} { via $x $rows($name,$net) 2 3 }
    vwire metal3 $x $rows(mp1,$net) $rows(mp2,$net)
}
foreach name {mp2 mp3} { via 64 $rows($name,top_s4) 2 3 }
vwire metal3 64 $rows(mp2,top_s4) $rows(mp3,top_s4)

# zi, from the PMOS output stack to the NMOS cascodes
via 38.2 $rows(mp3,zi) 2 3
tap mn2 zi 38.2
vwire metal3 38.2 $rows(mp3,zi) $rows(mn2,zi)

# sup_hi: PMOS mirror input to the N follower's drain
via 104 $rows(mp1,top) 2 3
via 104 $rows(mp2,sup_hi) 2 3
tap fn sup_hi 104
vwire metal3 104 $rows(mp2,sup_hi) $rows(fn,sup_hi)

# sup_lo: NMOS mirror input to the P follower's drain
tap fp sup_lo 39.8
foreach line {mn1b,top mn1a,top mn2,sup_lo} { via 39.8 $rows($line) 2 3 }
vwire metal3 39.8 $rows(fp,sup_lo) $rows(mn1b,top)

# keep-alive to sup_hi, sup_lo and pcas2
tie ka sup_hi $karing
tap ka sup_hi 104
tap ka sup_lo 39.8
via 98 $rows(mp3,top) 2 3
via 98 $rows(ka,top) 2 3
vwire metal3 98 $rows(mp3,top) $rows(ka,top)

# ----------------------------------------------------------------------------
# Op-amp
# ----------------------------------------------------------------------------

# tail
via 26 $rows(mp4,tail) 2 3
via 26 $rows(ip,tail) 2 3
vwire metal3 26 $rows(mp4,tail) $rows(ip,tail)

# d1 and stage between the input pair and its load
foreach {net x nlines} {d1 10 {d1 top} stage 12 {stage bot}} {
    via $x $rows(ip,$net) 2 3
    foreach line $nlines {
        via $x $rows(nl,$line) 2 3
        vwire metal3 $x $rows(ip,$net) $rows(nl,$line)
    }
}

# gaten: current source to the N follower and its replica
tap mp4 gaten 30.5 2 4
hwire metal4 $rows(mp4,gaten) 30.5 113
vwire metal4 113 $rows(mp4,gaten) $rows(fn,top)
hwire metal2 $rows(fn,top) $rows(fn,x1) $rows(rn,x2) 0.4
via 113 $rows(fn,top) 2 4
via 130 $rows(rn,gaten) 2 3
via 130 $rows(rn,top) 2 3
vwire metal3 130 $rows(rn,gaten) $rows(rn,top)

# gatep: second stage to the P follower, its replica and the capacitor
hwire metal2 $rows(fp,top) $rows(fp,x1) $rows(rp,x2) 0.4
via 108 $rows(rp,gatep) 2 3
via 108 $rows(rp,top) 2 3
vwire metal3 108 $rows(rp,gatep) $rows(rp,top)
via 73 $rows(fp,top) 2 3
vwire metal3 73 $rows(fp,top) 76.5
tap nl gatep 41 2 3
hwire metal3 $rows(nl,gatep) 41 60 0.6
vwire metal3 60 $rows(nl,gatep) 58.5 0.6

# slew sources to gatep
tap mp4 gatep 42
vwire metal3 42 $rows(mp4,gatep) $rows(fp,top)
via 42 $rows(fp,top) 2 3

# stage to the zero resistor, resistor to the capacitor's top plate
lassign $res rx ry
set rx2   [expr {$rx + $rpitch}]
set rlow  [expr {$ry - $rlength / 2.0 - 1.0}]
set rhigh [expr {$ry + $rlength / 2.0 + 1.0}]
tap nl bot $rx 2 2
vwire metal2 $rx $rows(nl,bot) $rlow 0.5
via $rx $rlow 1 2
hwire metal1 $rhigh $rx $rx2 0.5
via $rx2 $rlow 1 4
vwire metal4 $rx2 $rlow 79
hwire metal4 79 $rx2 60
vwire metal4 60 79 74

# x: both followers' sources and bodies
tap fp x 75
vwire metal3 75 $rows(fp,x) 64.5
hwire metal3 64.5 75 90
via 90 [lindex [lindex $fnwell 0] 3] 1 3
vwire metal3 90 64.5 [lindex [lindex $fnwell 0] 3]

# mid: both replicas' sources and bodies
tap rp mid 118
vwire metal3 118 $rows(rp,mid) [lindex [lindex $rnwell 0] 3]
via 118 [lindex [lindex $rnwell 0] 3] 1 3

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

foreach {name line} {y ip,bot xfb ip,top ncas mn2,top pbias mp4,top
                     pcas mp2,top pcas2 mp3,top} {
    lassign [split $line ,] row side
    hwire metal2 $rows($line) 0.5 $rows($row,x1) 0.4
    pin $name metal2 0.6 $rows($line)
}
hwire metal2 70 0.5 2 0.4
pin nbias metal2 0.6 70
pin zi metal3 38.2 70
pin x metal3 75 70
pin vdd metal1 [lindex $mpring 0] 125
pin vss metal1 [lindex $mnring 0] 25

# ============================================================================
# Output
# ============================================================================

file mkdir $out
foreach key [lsort [array names ::rows]] { puts "row $key $::rows($key)" }
flatten orpin_core
load orpin_core
select top cell
gds write $out/orpin_core.gds
quit -noprompt
