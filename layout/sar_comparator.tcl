# Comparator layout

# The StrongARM core is drawn mirror-symmetric about x = 0: the tail, two rows of the
# common-centroid input pair between dummy devices, the cross-coupled NMOS straight over the
# upper row's drains, then one PMOS row with the resets and the cross-coupled PMOS. The first
# row of logic above it holds the clock buffer and the whole VALID path, from the inverters on
# the outputs to the VALID driver, and the second one the SR latch and the output drivers.
# Run from the project's root (make layout does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar_comparator.tcl
# It writes build/layout/sar_comparator.mag and .gds. Lengths are in um.


drc off
units internal
snap internal
file mkdir build/layout
cellname rename (UNNAMED) sar_comparator
puts "sar_comparator: drawing"

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

# Draw and label one port
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Diffusion strips
# A strip is a list of nodes {net width ?far?} and gates {net W L ?lvt?} from left to right,
# its edge at y, its devices growing by dir (1 up, -1 down). A node between gates of unequal
# width steps 0.10 from the narrower gate, and its contact stays inside the narrower part. An
# end node marked far has its contact at its outer end. The strip's nodes and gates are kept
# in the arrays node and gate under the strip's name.
proc strip {name kind x0 y dir items} {
    global node gate
    if {$kind eq "n"} {
        set diff ndiff; set cont ndc; set lvt nfetlvt
    } else {
        set diff pdiff; set cont pdc; set lvt pfetlvt
    }
    # positions
    set x $x0
    set parts {}
    foreach item $items {
        if {[llength $item] >= 3 && [string is double -strict [lindex $item 2]]} {
            lassign $item net w l flavour
            lappend parts [list gate $net $x [expr {$x + $l}] $w $flavour]
            set x [expr {$x + $l}]
        } else {
            lassign $item net width where
            lappend parts [list node $net $x [expr {$x + $width}] $where]
            set x [expr {$x + $width}]
        }
    }
    set count [llength $parts]
    set nk 0
    set gk 0
    for {set k 0} {$k < $count} {incr k} {
        set part [lindex $parts $k]
        if {[lindex $part 0] eq "gate"} {
            lassign $part - net x1 x2 w flavour
            set ylo [expr {min($y, $y + $dir * $w)}]
            set yhi [expr {max($y, $y + $dir * $w)}]
            rect $diff $x1 $ylo $x2 $yhi
            set plo [expr {$ylo - 0.13}]
            set phi [expr {$yhi + 0.13}]
            rect poly $x1 $plo $x2 $phi
            if {$flavour eq "lvt"} {
                rect $lvt $x1 $ylo $x2 $yhi
            }
            set gate($name,$gk) [list $net [expr {($x1 + $x2) / 2.0}] $x1 $x2 $plo $phi $w]
            incr gk
            continue
        }
        lassign $part - net x1 x2 where
        # side widths
        set wl 0
        set wr 0
        if {$k > 0} { set wl [lindex $parts [expr {$k - 1}] 4] }
        if {$k < $count - 1} { set wr [lindex $parts [expr {$k + 1}] 4] }
        if {$wl == 0} { set wl $wr }
        if {$wr == 0} { set wr $wl }
        set wmin [expr {min($wl, $wr)}]
        # diffusion
        if {$wl == $wr} {
            rect $diff $x1 [expr {min($y, $y + $dir * $wl)}] $x2 [expr {max($y, $y + $dir * $wl)}]
        } elseif {$wl > $wr} {
            rect $diff $x1 [expr {min($y, $y + $dir * $wl)}] [expr {$x2 - 0.10}] [expr {max($y, $y + $dir * $wl)}]
            rect $diff $x1 [expr {min($y, $y + $dir * $wr)}] $x2 [expr {max($y, $y + $dir * $wr)}]
        } else {
            rect $diff [expr {$x1 + 0.10}] [expr {min($y, $y + $dir * $wr)}] $x2 [expr {max($y, $y + $dir * $wr)}]
            rect $diff $x1 [expr {min($y, $y + $dir * $wl)}] $x2 [expr {max($y, $y + $dir * $wl)}]
        }
        # contact
        if {$k == 0 && $where eq "far"} {
            set cx [expr {$x1 + 0.125}]
        } elseif {$k == $count - 1 && $where eq "far"} {
            set cx [expr {$x2 - 0.125}]
        } elseif {$k == 0} {
            set cx [expr {$x2 - 0.14}]
        } elseif {$k == $count - 1} {
            set cx [expr {$x1 + 0.14}]
        } else {
            set cx [expr {($x1 + $x2) / 2.0}]
        }
        set clo [expr {min($y + $dir * 0.06, $y + $dir * ($wmin - 0.06))}]
        set chi [expr {max($y + $dir * 0.06, $y + $dir * ($wmin - 0.06))}]
        if {$net ne "-"} {
            rect $cont [expr {$cx - 0.085}] $clo [expr {$cx + 0.085}] $chi
            rect li [expr {$cx - 0.085}] [expr {$clo - 0.08}] [expr {$cx + 0.085}] [expr {$chi + 0.08}]
        }
        set node($name,$nk) [list $net $cx $clo $chi $x1 $x2]
        incr nk
    }
}

# Node and gate look-ups
proc nx {name k} { global node; return [lindex $node($name,$k) 1] }
proc nlo {name k} { global node; return [lindex $node($name,$k) 2] }
proc nhi {name k} { global node; return [lindex $node($name,$k) 3] }
proc gx {name k} { global gate; return [lindex $gate($name,$k) 1] }
proc glo {name k} { global gate; return [lindex $gate($name,$k) 4] }
proc ghi {name k} { global gate; return [lindex $gate($name,$k) 5] }

# Wiring pieces
# A vertical local interconnect strap, a metal 1 contact with its metal, a via from metal 1 to
# metal 2 with both metals, and a poly contact on a poly pad.
proc strap {cx ylo yhi} {
    rect li [expr {$cx - 0.085}] $ylo [expr {$cx + 0.085}] $yhi
}
proc mcon {cx cy} {
    rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    rect li [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    rect metal1 [expr {$cx - 0.115}] [expr {$cy - 0.145}] [expr {$cx + 0.115}] [expr {$cy + 0.145}]
}
proc via {cx cy} {
    rect via1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
    rect metal1 [expr {$cx - 0.16}] [expr {$cy - 0.13}] [expr {$cx + 0.16}] [expr {$cy + 0.13}]
    rect metal2 [expr {$cx - 0.13}] [expr {$cy - 0.16}] [expr {$cx + 0.13}] [expr {$cy + 0.16}]
}
proc polypad {cx cy} {
    rect poly [expr {$cx - 0.135}] [expr {$cy - 0.165}] [expr {$cx + 0.135}] [expr {$cy + 0.165}]
    rect pc [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    rect li [expr {$cx - 0.085}] [expr {$cy - 0.165}] [expr {$cx + 0.085}] [expr {$cy + 0.165}]
}
# Horizontal metal 1 and metal 2 tracks, and a vertical metal 2 track
proc track1 {x1 x2 cy} {
    rect metal1 [expr {min($x1, $x2) - 0.115}] [expr {$cy - 0.145}] [expr {max($x1, $x2) + 0.115}] [expr {$cy + 0.145}]
}
proc htrack2 {x1 x2 cy} {
    rect metal2 [expr {min($x1, $x2) - 0.13}] [expr {$cy - 0.13}] [expr {max($x1, $x2) + 0.13}] [expr {$cy + 0.13}]
}
proc track2 {cx y1 y2} {
    rect metal2 [expr {$cx - 0.13}] [expr {min($y1, $y2) - 0.16}] [expr {$cx + 0.13}] [expr {max($y1, $y2) + 0.16}]
}

# Core rows
# Every drain of the pair sits at x = +-0.985, straight under the source of its cross-coupled
# NMOS and the drain of its reset, so that DIP and DIN are short straps. The tail nodes sit at
# x = 0 and +-1.69 in every row, joined by straight straps.

# Tail
# Four fingers of 2 um with their drains at the middle and both ends.
strip tail n -1.815 1.0 1 {
    {TAIL 0.34 far} {CKD 2 0.15} {VSS 0.36} {CKD 2 0.15} {TAIL 1.63}
    {CKD 2 0.15} {VSS 0.36} {CKD 2 0.15} {TAIL 0.34 far}
}

# Input pair
# Each device has four fingers of 3.25 um in two pairs around a drain, BBAA on the lower row
# and AABB on the upper one, so that both share the centroid at x = 0 between the rows and the
# mirror about x = 0 exchanges them.
set row1 3.88
set row2 8.57
strip pair1 n -1.815 $row1 1 {
    {TAIL 0.34 far} {INN 3.25 0.3} {DIN 0.38} {INN 3.25 0.3} {TAIL 0.99}
    {INP 3.25 0.3} {DIP 0.38} {INP 3.25 0.3} {TAIL 0.34 far}
}
strip pair2 n -1.815 $row2 1 {
    {TAIL 0.34 far} {INP 3.25 0.3} {DIP 0.38} {INP 3.25 0.3} {TAIL 0.99}
    {INN 3.25 0.3} {DIN 0.38} {INN 3.25 0.3} {TAIL 0.34 far}
}

# Dummy devices
# One dummy finger on its own diffusion at each end of both rows, with gate, source and drain
# on VSS.
foreach {name x0 y} [list dummy1l -2.965 $row1 dummy1r 2.085 $row1 dummy2l -2.965 $row2 dummy2r 2.085 $row2] {
    strip $name n $x0 $y 1 {{VSS 0.29} {VSS 3.25 0.3} {VSS 0.29}}
}

# Cross-coupled NMOS
# Sources over the pair's drains, drains outside with their contacts at the outer end.
set latchbottom 12.85
strip latchl n -1.725 $latchbottom 1 {{OUTN 0.45 far} {OUTP 3 0.15 lvt} {DIP 0.29}}
strip latchr n 0.835 $latchbottom 1 {{DIN 0.29} {OUTN 3 0.15 lvt} {OUTP 0.45 far}}

# PMOS row
# From the axis: the tail reset in two halves, the DI resets in two fingers around their drain
# straight over the NMOS sources, the output resets and the cross-coupled PMOS. The nodes
# beside a low-Vt gate are 0.45 wide for the spacing of the LVTN implant.
set prow 17.30
strip prow p -2.88 $prow 1 {
    {VDD 0.29} {OUTP 3 0.35 lvt} {OUTN 0.45} {CKD 1 0.15} {VDD 0.36} {CKD 0.75 0.15}
    {DIP 0.29} {CKD 0.75 0.15} {VDD 0.36} {CKD 0.5 0.15} {TAIL 0.36} {CKD 0.5 0.15}
    {VDD 0.36} {CKD 0.75 0.15} {DIN 0.29} {CKD 0.75 0.15} {VDD 0.36} {CKD 1 0.15}
    {OUTP 0.45} {OUTN 3 0.35 lvt} {VDD 0.29}
}

# Logic rows
# Each group is one diffusion strip of NMOS and one of PMOS with gate columns shared across
# the band between them: its gates {net Wn Wp} and its nodes {NMOS PMOS width ?far?}, where
# "-" is a series node with no contact. An output node inside a group is 0.54 wide, so that
# its strap across the band clears the gate pads beside it, and one at a group's end has its
# contact at the outer end.
proc cmos {name x0 nedge ndir pedge pdir gates nodes} {
    set nitems {}
    set pitems {}
    set count [llength $gates]
    for {set k 0} {$k <= $count} {incr k} {
        lassign [lindex $nodes $k] nnet pnet width where
        lappend nitems [list $nnet $width $where]
        lappend pitems [list $pnet $width $where]
        if {$k < $count} {
            lassign [lindex $gates $k] net wn wp
            lappend nitems [list $net $wn 0.15]
            lappend pitems [list $net $wp 0.15]
        }
    }
    strip ${name}n n $x0 $nedge $ndir $nitems
    strip ${name}p p $x0 $pedge $pdir $pitems
    # gate columns across the band
    for {set k 0} {$k < $count} {incr k} {
        set x1 [expr {[gx ${name}n $k] - 0.075}]
        rect poly $x1 [expr {min($nedge, $pedge)}] [expr {$x1 + 0.15}] [expr {max($nedge, $pedge)}]
    }
}

# Row 1 over the core: PMOS below its band, NMOS above
# From the left: the clock buffer, the OUTN inverters, the VALID NOR on the axis, the OUTP
# inverters, then V1 to V4 and the VALID driver in order. Each chain inverter has its own
# diffusion, so that its output runs across the gap straight to the next gate. The clock
# buffer has a band of 1.60 with three tracks, the NOR one of 1.15 with two levels, and the
# output inverters and the chain one of 0.72 with one level.
set p1 24.21
set n1 25.81
set nlogic [expr {$p1 + 1.15}]
set nchain [expr {$p1 + 0.72}]
set gap 0.27
cmos clock -5.165 $n1 1 $p1 -1 {{CKC 1 2} {CKB 1.5 3} {CKB 1.5 3}} {
    {CKB CKB 0.40 far} {VSS VDD 0.36} {CKD CKD 0.54} {VSS VDD 0.29}
}
cmos first [expr {-0.71 - $gap - 1.24}] $nchain 1 $p1 -1 {{OUTN 1 2} {OUTN 1 0.5}} {
    {SETL SETL 0.29 far} {VSS VDD 0.36} {SET SET 0.29 far}
}
cmos validnor -0.71 $nlogic 1 $p1 -1 {{SET 0.84 1.68} {RST 0.84 1.68}} {
    {VSS VDD 0.29} {V0 - 0.54} {VSS V0 0.29 far}
}
cmos firstr [expr {0.71 + $gap}] $nchain 1 $p1 -1 {{OUTP 1 0.5} {OUTP 1 2}} {
    {RST RST 0.29 far} {VSS VDD 0.36} {RSTL RSTL 0.29 far}
}
set x [expr {0.71 + $gap + 1.24 + $gap}]
foreach {name in out} {chain1 V0 V1 chain2 V1 V2 chain3 V2 V3 chain4 V3 V4} {
    cmos $name $x $nchain 1 $p1 -1 [list [list $in 1 2]] [list {VSS VDD 0.29 far} [list $out $out 0.29 far]]
    set x [expr {$x + 0.73 + $gap}]
}
cmos valid $x $nchain 1 $p1 -1 {{V4 1.5 3} {V4 1.5 3}} {
    {VSS VDD 0.29 far} {VALID VALID 0.54} {VSS VDD 0.29 far}
}

# Row 2: NMOS below its band, PMOS above
# The SR latch is one strip: the NOR of SETL and Q, then the NOR of RSTL and QB, sharing the
# supply node between them.
set n2 29.67
set p2 31.27
cmos latch -5.165 $n2 -1 $p2 1 {{Q 1.5 4} {SETL 1.5 4} {RSTL 1.5 4} {QB 1.5 4}} {
    {VSS QB 0.40 far} {QB - 0.54} {VSS VDD 0.36} {Q - 0.54} {VSS Q 0.40 far}
}
cmos drivers -1.875 $n2 -1 $p2 1 {{QB 1.5 3} {QB 1.5 3} {Q 1.5 3} {Q 1.5 3}} {
    {VSS VDD 0.29} {DP DP 0.54} {VSS VDD 0.36} {DM DM 0.54} {VSS VDD 0.29}
}

# Rails, taps and wells
# Each rail is a tap row under a metal 1 strip across the cell.
set left -5.40
set right 8.145
proc rail {tap base} {
    global left right
    if {$tap eq "psd"} { set contact psc } else { set contact nsc }
    rect $tap [expr {$left + 0.18}] [expr {$base + 0.085}] [expr {$right - 0.18}] [expr {$base + 0.365}]
    rect li $left [expr {$base + 0.06}] $right [expr {$base + 0.39}]
    rect metal1 $left $base $right [expr {$base + 0.48}]
    for {set x [expr {$left + 0.30}]} {$x + 0.47 < $right} {set x [expr {$x + 0.5}]} {
        rect $contact $x [expr {$base + 0.14}] [expr {$x + 0.17}] [expr {$base + 0.31}]
        rect mcon $x [expr {$base + 0.14}] [expr {$x + 0.17}] [expr {$base + 0.31}]
    }
}
set vssbottom 0.0
set vddmiddle 20.56
set vssmiddle 27.515
set vddtop 35.475
rail psd $vssbottom
rail nsd $vddmiddle
rail psd $vssmiddle
rail nsd $vddtop
set top [expr {$vddtop + 0.365 + 0.18}]
rect nwell $left [expr {$prow - 0.18}] $right [expr {$p1 + 0.18}]
rect nwell $left [expr {$p2 - 0.18}] $right $top

# Supply straps
# Every supply node reaches its rail's local interconnect.
proc supply {name net y} {
    global node
    for {set k 0} {[info exists node($name,$k)]} {incr k} {
        lassign $node($name,$k) nodenet cx clo chi
        if {$nodenet ne $net} { continue }
        if {$y < $clo} {
            strap $cx $y [expr {$chi + 0.08}]
        } else {
            strap $cx [expr {$clo - 0.08}] $y
        }
    }
}
supply tail VSS [expr {$vssbottom + 0.2}]
supply prow VDD [expr {$vddmiddle + 0.2}]
foreach name {clock first validnor firstr chain1 chain2 chain3 chain4 valid} {
    supply ${name}p VDD [expr {$vddmiddle + 0.2}]
    supply ${name}n VSS [expr {$vssmiddle + 0.2}]
}
foreach name {latch drivers} {
    supply ${name}n VSS [expr {$vssmiddle + 0.2}]
    supply ${name}p VDD [expr {$vddtop + 0.2}]
}

# Node straps
# A strap across a band joins the NMOS and PMOS contacts of one node; a part strap runs from
# one contact to a track.
proc cross {name k} {
    set lo [expr {min([nhi ${name}n $k], [nhi ${name}p $k])}]
    set hi [expr {max([nlo ${name}n $k], [nlo ${name}p $k])}]
    strap [nx ${name}n $k] $lo $hi
}
proc part {name k y} {
    if {$y < [nlo $name $k]} {
        strap [nx $name $k] [expr {$y - 0.085}] [nlo $name $k]
    } else {
        strap [nx $name $k] [nhi $name $k] [expr {$y + 0.085}]
    }
}
# Gate pad with its metal 1 contact, and a poly bar joining two gates at a pad
proc gatepad {x y} {
    polypad $x $y
    mcon $x $y
}
proc bar {x1 x2 y} {
    rect poly [expr {$x1 - 0.075}] [expr {$y - 0.165}] [expr {$x2 + 0.075}] [expr {$y + 0.165}]
}

# Tail wiring
# The tail gates meet in a poly bar under the row, contacted to CKD at both ends. CKD climbs
# both sides in metal 2 at x = +-4.45, well away from the pair, to the PMOS row's reset gates,
# so that both inputs and both outputs see the same CKD. Straight straps join the tail nodes
# of the tail and both pair rows at x = 0 and +-1.69.
set ckdx -4.45
rect poly -2.335 0.72 2.335 0.90
foreach side {-1 1} {
    gatepad [expr {$side * 2.2}] 0.81
    track1 [expr {$side * 2.2}] [expr {$side * -$ckdx}] 0.81
    via [expr {$side * -$ckdx}] 0.81
    track2 [expr {$side * -$ckdx}] 0.81 [expr {$prow + 1.45}]
}
foreach k {0 2 4} {
    strap [nx tail $k] [nhi tail $k] [nlo pair1 $k]
    strap [nx pair1 $k] [nhi pair1 $k] [nlo pair2 $k]
}
strap 0 [nhi pair2 2] [nlo prow 5]
# Join the tail's three drains in metal 1 across the row
set ytail 2.0
foreach k {0 2 4} {
    mcon [nx tail $k] $ytail
}
track1 [nx tail 0] [nx tail 4] $ytail

# Lower row's gates
# Both fingers of each input meet in a poly bar under the row, contacted under their drain,
# and each input runs out to its own side in metal 1, then up in metal 2 at x = +-2.2.
set inx 2.2
set ylow [expr {$row1 - 0.365}]
foreach x {-0.985 0.985} {
    rect poly [expr {$x - 0.49}] [expr {$ylow - 0.165}] [expr {$x + 0.49}] [expr {$ylow + 0.165}]
    gatepad $x $ylow
    foreach finger {-0.34 0.34} {
        set gatex [expr {$x + $finger}]
        rect poly [expr {$gatex - 0.15}] $ylow [expr {$gatex + 0.15}] $row1
    }
    track1 $x [expr {$x < 0 ? -$inx : $inx}] $ylow
    via [expr {$x < 0 ? -$inx : $inx}] $ylow
}

# Drain crossing
# DIN leaves the lower row at x = -0.985 and DIP at x = 0.985, and each climbs into the upper
# row on the other side. DIN crosses in metal 2 and DIP in metal 1, and both make two
# contacts and two vias.
set ya [expr {$row1 + 3.25 + 0.30}]
set yb [expr {$ya + 0.46}]
set yc [expr {$yb + 0.46}]
strap -0.985 [nhi pair1 1] [expr {$ya + 0.085}]
mcon -0.985 $ya
via -0.985 $ya
htrack2 -0.985 0.985 $ya
track2 0.985 $ya $yc
via 0.985 $yc
mcon 0.985 $yc
strap 0.985 [expr {$yc - 0.085}] [nlo pair2 3]
strap 0.985 [nhi pair1 3] [expr {$yb + 0.085}]
mcon 0.985 $yb
track1 0.985 -0.985 $yb
via -0.985 $yb
track2 -0.985 $yb $yc
via -0.985 $yc
mcon -0.985 $yc
strap -0.985 [expr {$yc - 0.085}] [nlo pair2 1]

# Dummy devices to VSS
# The dummy gates of both rows are one poly column with a contact between the rows, joined to
# the dummies' nodes there; the outer node strap runs down to the VSS rail and up to a
# substrate tap over the upper row, which keeps the cross-coupled NMOS within the 15 um of a
# tap that the latch-up rule asks (the n-well over the core spans the whole cell).
foreach side {-1 1} {
    set outer [expr {$side * 2.815}]
    set inner [expr {$side * 2.235}]
    set gatex [expr {$side * 2.525}]
    rect poly [expr {$gatex - 0.15}] [expr {$row1 + 3.25}] [expr {$gatex + 0.15}] $row2
    polypad $gatex $yb
    rect li [expr {min($outer, $inner) - 0.085}] [expr {$yb - 0.165}] [expr {max($outer, $inner) + 0.085}] [expr {$yb + 0.165}]
    strap $inner [nlo dummy1l 1] [nhi dummy2l 1]
    strap $outer [expr {$vssbottom + 0.2}] 12.57
    rect psd [expr {$outer - 0.205}] 12.195 [expr {$outer + 0.205}] 12.605
    rect psc [expr {$outer - 0.085}] 12.315 [expr {$outer + 0.085}] 12.485
}

# Upper row's gates
# Bars over the row, contacted at their outer finger beside the drain strap. INP comes in on
# the lower track from the right, INN on the upper one from the left.
set yt1 [expr {$row2 + 3.25 + 0.285}]
set yt2 [expr {$yt1 + 0.46}]
foreach x {-0.985 0.985} {
    rect poly [expr {$x - 0.49}] [expr {$yt1 - 0.165}] [expr {$x + 0.49}] [expr {$yt1 + 0.165}]
}
polypad -1.325 $yt1
mcon -1.325 $yt1
polypad 1.325 $yt1
strap 1.325 $yt1 [expr {$yt2 + 0.085}]
mcon 1.325 $yt2
track1 $inx -1.325 $yt1
via $inx $yt1
track2 $inx $ylow $yt1
track1 [expr {-$inx}] 1.325 $yt2
via [expr {-$inx}] $yt2
track2 [expr {-$inx}] $ylow $yt2

# Drains to the cross-coupled NMOS and the DI resets
foreach {x lower latch k upper} {-0.985 1 latchl 1 3 0.985 3 latchr 0 7} {
    strap $x [nhi pair2 $lower] [nlo $latch $k]
    strap $x [nhi $latch $k] [nlo prow $upper]
}

# Cross coupling
# Each side's NMOS and PMOS gates meet in a poly bar over the NMOS, contacted near the axis.
# OUTN runs on the lower track from the left drains to the right gates, OUTP on the upper one
# from the right drains to the left gates, and both gate contacts reach both tracks. Each
# side's drains meet in a strap jog under the PMOS row.
set yg [expr {$latchbottom + 3 + 0.35}]
set yq [expr {$yg + 0.70}]
set yj [expr {$prow - 0.32}]
foreach side {-1 1} {
    set nmos [expr {$side * 1.2}]
    set pmos [expr {$side * 2.415}]
    set pad [expr {$side * 0.55}]
    set drain [expr {$side * 1.60}]
    set pdrain [expr {$side * 2.015}]
    rect poly [expr {$nmos - 0.075}] [expr {$latchbottom + 3}] [expr {$nmos + 0.075}] $yg
    rect poly [expr {min($pad, $pmos) - 0.175}] [expr {$yg - 0.165}] [expr {max($pad, $pmos) + 0.175}] [expr {$yg + 0.165}]
    rect poly [expr {$pmos - 0.175}] $yg [expr {$pmos + 0.175}] $prow
    polypad $pad $yg
    strap $drain [expr {$latchbottom + 3 - 0.1}] [expr {$yj + 0.085}]
    rect li [expr {min($drain, $pdrain) - 0.085}] [expr {$yj - 0.085}] [expr {max($drain, $pdrain) + 0.085}] [expr {$yj + 0.085}]
    strap $pdrain $yj [expr {$prow + 0.2}]
}
mcon -1.60 $yg
mcon 0.55 $yg
track1 -1.60 0.55 $yg
strap -0.55 $yg [expr {$yq + 0.085}]
strap 0.55 $yg [expr {$yq + 0.085}]
mcon -0.55 $yq
mcon 1.60 $yq
track1 1.60 -0.55 $yq

# Reset gates
# The eight reset gates meet in one poly bar over the PMOS row, contacted on the axis. The CKD
# track over it crosses both cross-coupled PMOS and both output risers alike.
set yk [expr {$prow + 1.45}]
rect poly -1.79 [expr {$yk - 0.165}] 1.79 [expr {$yk + 0.165}]
for {set k 1} {$k <= 8} {incr k} {
    rect poly [expr {[gx prow $k] - 0.075}] [ghi prow $k] [expr {[gx prow $k] + 0.075}] $yk
}
polypad 0 $yk
mcon 0 $yk
track1 $ckdx [expr {-$ckdx}] $yk
via $ckdx $yk
via [expr {-$ckdx}] $yk

# CKD to the clock buffer
# A second riser at x = -3.835 ends on the contact strap of the buffer's PMOS drain, under
# row 1. A stub at x = 3.835 gives OUTP the coupling that the riser gives OUTN; its length is
# chosen so that the extracted CKD coupling of both outputs agrees.
set ckdtop [expr {$vddmiddle + 0.89}]
via -3.835 $yk
track2 -3.835 $yk $ckdtop
via 3.835 $yk
track2 3.835 $yk [expr {$yk + 0.9}]
via -3.835 $ckdtop
mcon -3.835 $ckdtop

# Outputs to the first inverters
# Each output runs in local interconnect over its own PMOS drain to the drain's top, which
# keeps the metal 2 climb to a poly bar under its pair of inverters in row 1 short. The via
# sits on the bar's contact.
set yout [expr {$vddmiddle + 1.19}]
set yfrom [expr {$prow + 2.70}]
foreach {side first} {-1 first 1 firstr} {
    set x [expr {$side * 2.015}]
    strap $x [expr {$prow + 0.90}] [expr {$yfrom + 0.085}]
    mcon $x $yfrom
    via $x $yfrom
    track2 $x $yfrom $yout
    via $x $yout
    set xs [list $x [gx ${first}p 0] [gx ${first}p 1]]
    rect poly [expr {min([lindex $xs 0], [lindex $xs 1], [lindex $xs 2]) - 0.135}] [expr {$yout - 0.165}] \
        [expr {max([lindex $xs 0], [lindex $xs 1], [lindex $xs 2]) + 0.135}] [expr {$yout + 0.165}]
    foreach k {0 1} {
        rect poly [expr {[gx ${first}p $k] - 0.075}] $yout [expr {[gx ${first}p $k] + 0.075}] [glo ${first}p $k]
    }
    polypad $x $yout
    mcon $x $yout
}
# Balance the outputs
# OUTP carries more of the logic's coupling than OUTN, where V0 crosses the OUTP inverters,
# and a metal 1 stub on OUTN's via makes up for it. Its length comes from simulation, since
# 0.1 fF between the outputs moves a 1 mV decision at the slow corner by about 20 ps.
track1 -2.015 -2.615 $yout

# Row 1 wiring
# Tracks in the clock buffer's band: ta next to the PMOS, tb in the middle, tc next to the
# NMOS. Levels in the NOR's band: lev1 on ta, and lev2 for its gate pads, which the SET and
# RST jumpers reach from their inverters' NMOS contacts. The chain's pads sit on lev1, 0.105
# beside their gates so that they clear the output strap.
set ta 24.57
set tb 25.015
set tc 25.46
set lev1 $ta
set lev2 [expr {$nlogic - 0.355}]
set setlx -4.00
set rstlx -3.49
set over 28.57
# Join a node strap to a gate pad in local interconnect
proc jumper {x1 x2 y} {
    rect li [expr {min($x1, $x2) - 0.085}] [expr {$y - 0.085}] [expr {max($x1, $x2) + 0.085}] [expr {$y + 0.085}]
}
# Pad a chain gate beside its column
proc chainpad {name y} {
    set x [expr {[gx ${name}n 0] - 0.105}]
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [gx ${name}n 0] [expr {$y + 0.165}]
    polypad $x $y
    return $x
}
# clock buffer
cross clock 0
cross clock 2
mcon [nx clockn 0] $tc
gatepad [gx clockn 1] $tc
bar [gx clockn 1] [gx clockn 2] $tc
track1 [nx clockn 0] [gx clockn 1] $tc
gatepad [gx clockn 0] $tb
# SETL
cross first 0
mcon [nx firstn 0] $ta
track1 [nx firstn 0] $setlx $ta
via $setlx $ta
# SET and RST into the VALID NOR
# Both run on lev2 in local interconnect, mirror images about the axis.
cross first 2
polypad [gx validnorn 0] $lev2
jumper [nx firstn 2] [gx validnorn 0] $lev2
cross firstr 0
polypad [gx validnorn 1] $lev2
jumper [nx firstrn 0] [gx validnorn 1] $lev2
# V0
# V0 leaves the NOR on lev1 and crosses the OUTP inverters in metal 1 to the first chain gate.
part validnorn 1 $lev1
part validnorp 2 $lev1
jumper [nx validnorn 1] [nx validnorp 2] $lev1
mcon [nx validnorp 2] $lev1
set x [chainpad chain1 $lev1]
mcon $x $lev1
track1 [nx validnorp 2] $x $lev1
# RSTL
# RSTL climbs from lev2 to a track over the NMOS of row 2 and crosses to the latch there.
cross firstr 2
mcon [nx firstrn 2] $lev2
via [nx firstrn 2] $lev2
track2 [nx firstrn 2] $lev2 $over
via [nx firstrn 2] $over
track1 [nx firstrn 2] $rstlx $over
via $rstlx $over
# V1 to V4 and VALID
foreach {from to} {chain1 chain2 chain2 chain3 chain3 chain4} {
    cross $from 1
    jumper [nx ${from}n 1] [chainpad $to $lev1] $lev1
}
cross chain4 1
polypad [gx validn 0] $lev1
jumper [nx chain4n 1] [gx validn 0] $lev1
bar [gx validn 0] [gx validn 1] $lev1
cross valid 1
mcon [nx validn 1] $lev1

# Row 2 wiring
set ua 30.02
set ub 30.475
set uc 30.93
# QB
part latchp 0 $ua
mcon [nx latchp 0] $ua
part latchn 1 $ua
mcon [nx latchn 1] $ua
gatepad [gx latchn 3] $ua
gatepad [gx driversn 0] $ua
bar [gx driversn 0] [gx driversn 1] $ua
track1 [nx latchp 0] [gx driversn 0] $ua
# Q
part latchn 3 $ub
mcon [nx latchn 3] $ub
part latchp 4 $ub
mcon [nx latchp 4] $ub
gatepad [gx latchn 0] $ub
gatepad [gx driversn 2] $ub
bar [gx driversn 2] [gx driversn 3] $ub
track1 [gx latchn 0] [gx driversn 2] $ub
# SETL and RSTL from row 1
gatepad $setlx $uc
via $setlx $uc
track2 $setlx $ta $uc
gatepad $rstlx $uc
via $rstlx $uc
track2 $rstlx $over $uc
# outputs
cross drivers 1
cross drivers 3
mcon [nx driversn 1] $uc
mcon [nx driversn 3] $uc

# Supply connections
# Metal 2 joins the two VSS rails at the left edge and the two VDD rails beside it.
set vssx -5.20
set vddx -4.60
via $vssx [expr {$vssbottom + 0.24}]
via $vssx [expr {$vssmiddle + 0.24}]
track2 $vssx [expr {$vssbottom + 0.24}] [expr {$vssmiddle + 0.24}]
via $vddx [expr {$vddmiddle + 0.24}]
via $vddx [expr {$vddtop + 0.24}]
track2 $vddx [expr {$vddmiddle + 0.24}] [expr {$vddtop + 0.24}]

# Ports
# Ports keep the schematic's order: INP INN CKC DP DM VALID VDD VSS.
pin INP 1 metal2 [expr {$inx - 0.13}] [expr {$ylow + 0.5}] [expr {$inx + 0.13}] [expr {$yt1 - 0.5}]
pin INN 2 metal2 [expr {-$inx - 0.13}] [expr {$ylow + 0.5}] [expr {-$inx + 0.13}] [expr {$yt2 - 0.5}]
pin CKC 3 metal1 $left [expr {$tb - 0.145}] [expr {[gx clockn 0] + 0.115}] [expr {$tb + 0.145}]
pin DP 4 metal1 [expr {[nx driversn 1] - 0.15}] [expr {$uc - 0.145}] [expr {[nx driversn 1] + 0.15}] [expr {$uc + 0.145}]
pin DM 5 metal1 [expr {[nx driversn 3] - 0.15}] [expr {$uc - 0.145}] [expr {[nx driversn 3] + 0.15}] [expr {$uc + 0.145}]
pin VALID 6 metal1 [expr {[nx validn 1] - 0.2}] [expr {$lev1 - 0.145}] [expr {[nx validn 1] + 0.2}] [expr {$lev1 + 0.145}]
pin VDD 7 metal1 $left $vddtop $right [expr {$vddtop + 0.48}]
pin VSS 8 metal1 $left $vssbottom $right [expr {$vssbottom + 0.48}]

# Size
puts [format "sar_comparator: %.2f um x %.2f um" [expr {$right - $left}] $top]

# Files
cd build/layout
save sar_comparator
gds write sar_comparator
cd ../..
puts "sar_comparator: wrote build/layout/sar_comparator.mag and .gds"
quit -noprompt

