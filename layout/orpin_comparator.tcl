# ============================================================================
# orpin_comparator.tcl  Layout of the StrongARM comparator, drawn by hand
# ============================================================================

set out      build/layout
set gap      0.5
set tpitch   0.55
set twidth   0.4
set gencells [dict create]

source layout/shapes.tcl

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# device is nfet_05v0_nvt, nfet_01v8 or pfet_01v8; the gate pads are drawn
# on the sides given
proc fet {device l w nf {top 1} {bot 1}} {
    return [generate sky130_fd_pr__$device \
        w $w l $l nf $nf guard 0 topc $top botc $bot]
}

# distance from the diffusion edge to the centre of a gate pad
proc padgap {device} {
    return [expr {[string match p* $device] ? 0.32 : 0.275}]
}

# device with its diffusion centred on x y; a generator cell with gate pads
# on one side only is centred on its outline, not on its diffusion
proc placefet {device l w nf top bot x y} {
    set shift [expr {[string match p* $device] ? 0.18 : 0.155}]
    set dy [expr {$top == $bot ? 0 : ($top ? $shift : -$shift)}]
    place [fet $device $l $w $nf $top $bot] $x [expr {$y + $dy}]
}

# ----------------------------------------------------------------------------
# Finger row
# ----------------------------------------------------------------------------
# units lists one letter for each unit, left to right; spec gives each letter
# {fingers source drain gate side}, side being the gate pads used (top, bot).
# d is a dummy finger, every terminal on the row's body net. Each net of
# order gets a second-metal track across the row; each gate side a line of
# second metal over its pads. The row's figures are kept in rows(NAME,...).

proc row {name device l w cx cy units spec order body} {
    global gap tpitch twidth rows
    dict set spec d [list 1 $body $body - top]
    set pitch [expr {$l + 0.29}]
    set gc [padgap $device]

    # gate pads only on the sides in use, as a lone pad of a short gate is
    # under the first metal's minimum area
    set pads {}
    dict for {u item} $spec { lappend pads [lindex $item 4] }
    set padtop [expr {"top" in $pads}]
    set padbot [expr {"bot" in $pads}]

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
        placefet $device $l $w $nf $padtop $padbot $ux $cy
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$ux + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 ? $drain : $source}]
            via $sx $rows($name,$net) 1 2
        }
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$ux + ($k + 0.5 - $nf / 2.0) * $pitch}]
            set py [expr {$cy + $w / 2.0 + $gc}]
            if {$gate eq "-"} {
                # dummy gate strapped to its outer contact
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
    global rows twidth
    lassign $ringbox x1 y1 x2 y2
    hwire metal2 $rows($name,$net) $x1 $x2 $twidth
    via $x1 $rows($name,$net) 1 2
    via $x2 $rows($name,$net) 1 2
}

# line of row NAME (a track or a gate side) carried to x, with a via there
proc tap {name line x {a 2} {b 3}} {
    global rows twidth
    set y $rows($name,$line)
    set w [expr {$line eq "top" || $line eq "bot" ? 0.4 : $twidth}]
    hwire metal2 $y $rows($name,x1) $x $w
    hwire metal2 $y $rows($name,x2) $x $w
    if {$a != $b} { via $x $y $a $b }
}

# ----------------------------------------------------------------------------
# Taps and wells
# ----------------------------------------------------------------------------
# Tap types: n and p are thin-oxide taps, P the thick-oxide tap that sits
# beside the native pair.

proc taplayers {type} {
    return [dict get {n {nsd nsc} p {psd psc} P {mvpsd mvpsc}} $type]
}

# tap ring whose contacts run along x1 y1 x2 y2, first metal on top; the
# contacts stop short of the corners to keep their own spacing
proc ring {type x1 y1 x2 y2} {
    lassign [taplayers $type] diff cont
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
    lassign [taplayers $type] diff cont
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

# second-metal line on a rail, with a via to the ring at each end
proc shield {y x1 x2} {
    global twidth
    hwire metal2 $y $x1 $x2 $twidth
    via $x1 $y 1 2
    via $x2 $y 1 2
}

proc grow {box d} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

# ----------------------------------------------------------------------------
# Logic column
# ----------------------------------------------------------------------------
# A PMOS over an NMOS with one gate, as in a standard cell. The PMOS bottom
# edge sits at pedge and the NMOS top edge at nedge; a first-metal strap
# joins the two gate pads. Each contact's first metal is carried away from
# the gate, to the rail or to a via at the height given ("-" for the rail,
# "" for none). The contacts' x are kept in cols(NAME,...).

proc column {name x pw nw pedge nedge prail nrail pleft pright nleft nright} {
    global cols
    set pitch 0.44
    set py [expr {$pedge + $pw / 2.0}]
    set ny [expr {$nedge - $nw / 2.0}]
    placefet pfet_01v8 0.15 $pw 1 0 1 $x $py
    placefet nfet_01v8 0.15 $nw 1 1 0 $x $ny

    set pgate [expr {$pedge - [padgap pfet]}]
    set ngate [expr {$nedge + [padgap nfet]}]
    vwire metal1 $x [expr {$ngate + 0.05}] [expr {$pgate - 0.05}] 0.3

    foreach {side end} [list left $pleft right $pright] {
        set sx [expr {$x + ($side eq "left" ? -$pitch : $pitch) / 2.0}]
        set cols($name,$side) $sx
        if {$end eq ""} continue
        set y [expr {$end eq "-" ? $prail : $end}]
        vwire metal1 $sx $py $y 0.23
        if {$end ne "-"} { via $sx $y 1 2 }
    }
    foreach {side end} [list left $nleft right $nright] {
        set sx [expr {$x + ($side eq "left" ? -$pitch : $pitch) / 2.0}]
        if {$end eq ""} continue
        set y [expr {$end eq "-" ? $nrail : $end}]
        vwire metal1 $sx $ny $y 0.23
        if {$end ne "-"} { via $sx $y 1 2 }
    }
}

# ============================================================================
# Floor plan
# ============================================================================

load orpin_comparator_draw -force
tech unlock *
snap internal

# ----------------------------------------------------------------------------
# Tail switch and native input pair
# ----------------------------------------------------------------------------

row tail nfet_01v8 0.15 2 0 0 {T U} \
    {T {1 vss tail clk top} U {1 tail vss clk top}} {vss tail} vss
set tailring [ringrows p tail]

# Each ring, or the n-well around it, sits 2 um above the ring below.

# The outer tracks are both on vss, and each drain contact faces the other
# drain across a gap, so that both drains have the same neighbours.
set pair [dict create A {1 tail drain_p inp top} B {1 drain_m tail inm bot} \
                      a {1 drain_p tail inp top} b {1 tail drain_m inm bot}]
set y [expr {[lindex $tailring 3] + 2.0 + 2.5 + 0.305 + 1.2}]
row in nfet_05v0_nvt 1.5 5 0 $y {d A B b a d} $pair \
    {vss drain_p tail drain_m guard} vss
set inring [ringrows P in]

# ----------------------------------------------------------------------------
# Latch, NMOS pair
# ----------------------------------------------------------------------------

set latchn [dict create A {1 drain_p latch_p latch_m top} \
                        B {1 latch_m drain_m latch_p bot}]
set y [expr {[lindex $inring 3] + 2.0 + 2.305 + 1.2}]
row nl nfet_01v8 1 4 0 $y {d A B d} $latchn \
    {drain_p latch_p vss latch_m drain_m} vss
set nlring [ringrows p nl]

# ----------------------------------------------------------------------------
# Latch, PMOS pair and precharge switches
# ----------------------------------------------------------------------------

set latchp [dict create A {1 vddl latch_p latch_m top} \
                        B {1 latch_m vddl latch_p bot}]
set y [expr {[lindex $nlring 3] + 2.6 + 2.35 + 1.2}]
row pl pfet_01v8 1 4 0 $y {d A B d} $latchp {latch_p vddl latch_m} vddl

# clk on both sides of the row, so that it passes both drains alike
set pre [dict create E {1 vddl drain_p clk top} F {1 vddl latch_p clk bot} \
                     G {1 latch_m vddl clk bot} H {1 drain_m vddl clk top}]
row pc pfet_01v8 1 4 0 [expr {$rows(pl,y) + 7.5}] {d E F G H d} $pre \
    {drain_p latch_p vddl latch_m drain_m} vddl
set pring [ringrows n {pl pc}]
rect nwell {*}[grow $pring 0.6]

# ----------------------------------------------------------------------------
# Latch node buffers and SR latch
# ----------------------------------------------------------------------------
# Above the precharge row and mirrored about the centre line: the buffer of
# latch_p and the NOR that set drives on the left, those of latch_m and
# reset on the right. A few tenths of a femtofarad more on one latch node
# moves the offset by millivolts, so both nodes see the same wiring.

set mid   [expr {[lindex $pring 3] + 7.6}]
set pedge [expr {$mid + 2.8}]
set nedge [expr {$mid - 3.25}]
set prail [expr {$mid + 6.8}]
set nrail [expr {$mid - 5.6}]
set t1    [expr {$mid + 5.3}]
set t2    [expr {$mid + 5.9}]
set b1    [expr {$mid - 4.55}]
set offsets [dict create outb -1.2 latch -0.6 set 0.6 out 1.2]
dict for {net dy} $offsets { set lines($net) [expr {$mid + $dy}] }
set lines(reset) $lines(set)

set c6 -6.25
set c5 -3.75
set c1 -1.25
set c2  1.25
set c3  3.75
set c4  6.25

# name    x   pmos nmos              p left, right      n left, right
column c6 $c6 2 0.5 $pedge $nedge $prail $nrail $t1 $t2  $b1 -
column c5 $c5 2 0.5 $pedge $nedge $prail $nrail $t2 -    $b1 -
column c1 $c1 1 0.5 $pedge $nedge $prail $nrail -   $t1  -   $b1
column c2 $c2 1 0.5 $pedge $nedge $prail $nrail $t1 -    $b1 -
column c3 $c3 2 0.5 $pedge $nedge $prail $nrail -   $t2  -   $b1
column c4 $c4 2 0.5 $pedge $nedge $prail $nrail $t2 $t1  -   $b1

set lx 8.0
strap n -$lx $lx $prail
strap p -$lx $lx $nrail
rect nwell [expr {-$lx - 0.6}] [expr {$pedge - 0.4}] \
           [expr {$lx + 0.6}] [expr {$prail + 0.6}]

# ============================================================================
# Wiring
# ============================================================================

# ----------------------------------------------------------------------------
# Rails and wells
# ----------------------------------------------------------------------------

tie tail vss $tailring
foreach net {vss guard} { tie in $net $inring }
tie nl vss $nlring
foreach name {pl pc} { tie $name vddl $pring }

# Shields above and below each latch row, so that the gate lines of latch_p
# and latch_m see the same rail at the same distance and nothing beyond it.
# The upper one of the PMOS row mirrors its ring's lower edge.
lassign $nlring x1 y1 x2 y2
foreach y [list $y1 $y2] { shield $y $x1 $x2 }
lassign $pring x1 y1 x2 y2
foreach y [list $y1 [expr {2 * $rows(pl,y) - $y1}]] { shield $y $x1 $x2 }

# substrate rings joined on first metal
vwire metal1 [lindex $tailring 0] [lindex $tailring 3] [lindex $inring 1] 0.29
vwire metal1 [lindex $tailring 2] [lindex $tailring 3] [lindex $inring 1] 0.29
foreach x [list [lindex $nlring 0] [lindex $nlring 2]] {
    vwire metal1 $x [lindex $inring 3] [lindex $nlring 1] 0.29
}

# logic rails: vddl down both sides to the precharge ring, vss on second
# metal past that ring to the latch's substrate ring
set top [lindex $pring 3]
foreach side {-1 1} {
    set x [expr {$side * ($lx + 0.6)}]
    vwire metal1 $x $top $prail 0.29
    hwire metal1 $top $x [expr {$side * [lindex $pring 2]}] 0.29
    hwire metal1 $prail $x [expr {$side * $lx}] 0.29
}
via -$lx $nrail 1 2
via [lindex $nlring 0] [lindex $nlring 3] 1 2
vwire metal2 -$lx [lindex $nlring 3] $nrail 0.4
hwire metal2 [lindex $nlring 3] -$lx [lindex $nlring 0] 0.4

# ----------------------------------------------------------------------------
# StrongARM nets
# ----------------------------------------------------------------------------

# tail, on the centre line
via 0 $rows(tail,tail) 2 3
via 0 $rows(in,tail) 2 3
vwire metal3 0 $rows(tail,tail) $rows(in,tail)

# drains of the pair, one column each side
foreach {net x} {drain_p -2.4 drain_m 2.4} {
    foreach name {in nl pc} { via $x $rows($name,$net) 2 3 }
    vwire metal3 $x $rows(in,drain_p) $rows(pc,drain_m)
}

# latch nodes: tracks and the opposite pair's gates
foreach {net x gates} {latch_p -1.6 {nl,bot pl,bot} latch_m 1.6 {nl,top pl,top}} {
    foreach name {nl pl pc} { via $x $rows($name,$net) 2 3 }
    foreach line $gates { via $x $rows($line) 2 3 }
    vwire metal3 $x $rows(nl,bot) $lines(latch)
}

# clock to the tail and precharge gates, one column each side
foreach x {-4.6 4.6} {
    tap tail top $x
    foreach line {bot top} { via $x $rows(pc,$line) 2 3 }
    vwire metal3 $x $rows(tail,top) $rows(pc,top)
}

# ----------------------------------------------------------------------------
# Latch nodes to the buffers
# ----------------------------------------------------------------------------

foreach {x gate} [list -1.6 $c1 1.6 $c2] {
    via $x $lines(latch) 2 3
    via $gate $lines(latch) 1 2
    hwire metal2 $lines(latch) $x $gate 0.4
}

# ----------------------------------------------------------------------------
# SR latch
# ----------------------------------------------------------------------------

# set and reset: buffer drains to the NOR beside each
foreach {net col side x gate} [list set c1 right -2.5 $c5 reset c2 left 2.5 $c3] {
    hwire metal2 $t1 $cols($col,$side) $x 0.3
    hwire metal2 $b1 $cols($col,$side) $x 0.3
    hwire metal2 $lines($net) $x $gate 0.4
    foreach y [list $t1 $b1 $lines($net)] { via $x $y 2 3 }
    vwire metal3 $x $t1 $b1 0.3
    via $gate $lines($net) 1 2
}

# PMOS series nodes
hwire metal2 $t2 $cols(c3,right) $cols(c4,left) 0.3
hwire metal2 $t2 $cols(c5,left) $cols(c6,right) 0.3

# out and outb: NOR outputs across to the other NOR's gate
set outx  [expr {$cols(c4,right) + 0.78}]
set outbx [expr {$cols(c6,left) - 0.78}]
foreach {net x first second gate} [list out $outx c3,right c4,right $c6 \
                                        outb $outbx c5,left c6,left $c4] {
    hwire metal2 $t1 $cols($second) $x 0.3
    hwire metal2 $b1 $cols($first) $x 0.3
    hwire metal2 $lines($net) $x $gate 0.4
    foreach y [list $t1 $b1 $lines($net)] { via $x $y 2 3 }
    vwire metal3 $x $t1 $b1 0.3
    via $gate $lines($net) 1 2
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set edge [expr {[lindex $inring 0] - 1.5}]
tap in top $edge 2 2
tap in bot $edge 2 2
tap tail top $edge 2 2
pin inp metal2 $edge $rows(in,top)
pin inm metal2 $edge $rows(in,bot)
pin clk metal2 $edge $rows(tail,top)
pin out metal3 $outx $mid
pin vddl metal1 [lindex $pring 0] $rows(pl,y)
pin vss metal1 [lindex $inring 0] $rows(in,y)

# ============================================================================
# Output
# ============================================================================

file mkdir $out
flatten orpin_comparator
load orpin_comparator
select top cell
gds write $out/orpin_comparator.gds
quit -noprompt
