# ============================================================================
# orpin_comparator.tcl  Layout of the StrongARM comparator, drawn by hand
# ============================================================================

set out      build/layout
set gap      0.5
set tpitch   0.6
set twidth   0.4
set gencells [dict create]

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

proc um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc at {x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# horizontal and vertical wires, centred on the coordinate given
proc hwire {layer y x1 x2 {w 0.5}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.5}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# via stack from metal a to metal b (1 to 4), centred on x y; a metal passed
# through gets a pad, as a bare via leaves it under its minimum area
proc via {x y a b} {
    set sizes {1 0.26 2 0.28 3 0.32}
    for {set m $a} {$m < $b} {incr m} {
        set h [expr {[dict get $sizes $m] / 2.0}]
        at [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        sky130::via${m}_draw
        if {$m > $a} {
            rect metal$m [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

proc pin {name layer x y} {
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

proc dw {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

# one generator cell for each device size, placed as often as needed
proc generate {device args} {
    global gencells
    set key "$device $args"
    if {![dict exists $gencells $key]} {
        box 0 0 0 0
        magic::gencell sky130::$device scratch {*}$args
        select cell scratch
        dict set gencells $key [lindex [lindex [lindex [what -list] 2] 0] 1]
        delete
        select clear
    }
    return [dict get $gencells $key]
}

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

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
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
    global rows
    lassign $ringbox x1 y1 x2 y2
    hwire metal2 $rows($name,$net) $x1 $x2 0.5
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

    foreach {side end rail} [list left $pleft $prail right $pright $prail] {
        set sx [expr {$x + ($side eq "left" ? -$pitch : $pitch) / 2.0}]
        set cols($name,$side) $sx
        if {$end eq ""} continue
        set y [expr {$end eq "-" ? $rail : $end}]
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

set pair [dict create A {2 tail drain_p inp top} B {2 tail drain_m inm bot}]
row in nfet_05v0_nvt 1.5 2.5 0 7.3 {d A B B A d} $pair \
    {drain_p tail vss drain_m} vss
set inring [ringrows P in]

# ----------------------------------------------------------------------------
# Latch, NMOS pair
# ----------------------------------------------------------------------------

set latchn [dict create A {1 drain_p latch_p latch_m top} \
                        B {1 latch_m drain_m latch_p bot}]
row nl nfet_01v8 1 4 0 15.6 {d A B d} $latchn \
    {drain_p latch_p vss latch_m drain_m} vss
set nlring [ringrows p nl]

# ----------------------------------------------------------------------------
# Latch, PMOS pair and precharge switches
# ----------------------------------------------------------------------------

set latchp [dict create A {1 vddl latch_p latch_m top} \
                        B {1 latch_m vddl latch_p bot}]
row pl pfet_01v8 1 4 0 25.25 {d A B d} $latchp {latch_p vddl latch_m} vddl

set pre [dict create E {1 vddl drain_p clk top} F {1 vddl latch_p clk top} \
                     G {1 latch_m vddl clk top} H {1 drain_m vddl clk top}]
row pc pfet_01v8 1 4 0 32.75 {d E F G H d} $pre \
    {drain_p latch_p vddl latch_m drain_m} vddl
set pring [ringrows n {pl pc}]
rect nwell {*}[grow $pring 0.6]

# ----------------------------------------------------------------------------
# Latch node buffers and SR latch
# ----------------------------------------------------------------------------

set mid   $rows(pl,y)
set pedge [expr {$mid + 2.8}]
set nedge [expr {$mid - 3.25}]
set prail [expr {$mid + 6.8}]
set nrail [expr {$mid - 5.6}]
set t1    [expr {$mid + 5.3}]
set t2    [expr {$mid + 5.9}]
set b1    [expr {$mid - 4.55}]
set line  [dict create latch_p -0.6 latch_m 0.6 set -1.8 reset 1.8 \
                       out -1.2 outb 1.2]
dict for {net dy} $line { set lines($net) [expr {$mid + $dy}] }

set c1 16.0
set c2 18.5
set c3 21.0
set c4 23.5
set c5 26.0
set c6 28.5

# name    x   pmos nmos              p left, right      n left, right
column c1 $c1 1 0.5 $pedge $nedge $prail $nrail -   $t1  -  $b1
column c2 $c2 1 0.5 $pedge $nedge $prail $nrail -   $t1  -  $b1
column c3 $c3 2 0.5 $pedge $nedge $prail $nrail -   $t2  -  $b1
column c4 $c4 2 0.5 $pedge $nedge $prail $nrail $t2 $t1  -  $b1
column c5 $c5 2 0.5 $pedge $nedge $prail $nrail -   $t2  -  $b1
column c6 $c6 2 0.5 $pedge $nedge $prail $nrail $t2 $t1  -  $b1

set lx1 [expr {$c1 - 1.4}]
set lx2 [expr {$c6 + 1.6}]
strap n $lx1 $lx2 $prail
strap p $lx1 $lx2 $nrail
rect nwell [expr {$lx1 - 0.6}] [expr {$pedge - 0.4}] \
           [expr {$lx2 + 0.6}] [expr {$prail + 0.6}]

# ============================================================================
# Wiring
# ============================================================================

# ----------------------------------------------------------------------------
# Rails and wells
# ----------------------------------------------------------------------------

tie tail vss $tailring
tie in vss $inring
tie nl vss $nlring
foreach name {pl pc} { tie $name vddl $pring }

# substrate rings joined on first metal
vwire metal1 [lindex $tailring 0] [lindex $tailring 3] [lindex $inring 1] 0.29
vwire metal1 [lindex $tailring 2] [lindex $tailring 3] [lindex $inring 1] 0.29
foreach x [list [lindex $nlring 0] [lindex $nlring 2]] {
    vwire metal1 $x [lindex $inring 3] [lindex $nlring 1] 0.29
}

# logic rails to the latch rings
hwire metal1 $prail [lindex $pring 2] $lx1 0.29
vwire metal1 [lindex $nlring 2] [lindex $nlring 3] $nrail 0.29
hwire metal1 $nrail [lindex $nlring 2] $lx1 0.29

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
    vwire metal3 $x $rows(in,$net) $rows(pc,$net)
}

# latch nodes: tracks and the opposite pair's gates
foreach {net x gates} {latch_p -1.6 {nl,bot pl,bot} latch_m 1.6 {nl,top pl,top}} {
    foreach name {nl pl pc} { via $x $rows($name,$net) 2 3 }
    foreach line $gates { via $x $rows($line) 2 3 }
    vwire metal3 $x $rows(nl,bot) $rows(pc,$net)
}

# clock to the tail and precharge gates
set clkx -4.6
tap tail top $clkx
via $clkx $rows(pc,top) 2 3
vwire metal3 $clkx $rows(tail,top) $rows(pc,top)

# ----------------------------------------------------------------------------
# Latch nodes to the buffers
# ----------------------------------------------------------------------------

hwire metal2 $lines(latch_p) $rows(pl,x2) $c1 $twidth
hwire metal2 $lines(latch_m) $rows(pl,x2) $c2 $twidth
via $c1 $lines(latch_p) 1 2
via $c2 $lines(latch_m) 1 2

# ----------------------------------------------------------------------------
# SR latch
# ----------------------------------------------------------------------------

# set and reset: buffer drains to the opposite NOR's gate
foreach {net col gate} [list set c1 $c5 reset c2 $c3] {
    set x [expr {$cols($col,right) + 0.78}]
    hwire metal2 $t1 $cols($col,right) $x 0.3
    hwire metal2 $b1 $cols($col,right) $x 0.3
    hwire metal2 $lines($net) $x $gate 0.3
    foreach y [list $t1 $b1 $lines($net)] { via $x $y 2 3 }
    vwire metal3 $x $t1 $b1 0.3
    via $gate $lines($net) 1 2
}

# PMOS series nodes
hwire metal2 $t2 $cols(c3,right) $cols(c4,left) 0.3
hwire metal2 $t2 $cols(c5,right) $cols(c6,left) 0.3

# out and outb: NOR outputs to the other NOR's gate
foreach {net first second gate} [list out c3 c4 $c6 outb c5 c6 $c4] {
    set x [expr {$cols($second,right) + 0.78}]
    hwire metal2 $t1 $cols($second,right) $x 0.3
    hwire metal2 $b1 $cols($first,right) $x 0.3
    hwire metal2 $lines($net) $x $gate 0.3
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
pin out metal3 [expr {$cols(c4,right) + 0.78}] $mid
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
