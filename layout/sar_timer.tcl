# Timer layout

# The ramp capacitor on the left, the four starving devices beside it, then one row of NMOS
# under one row of PMOS with gate columns shared by both rows: precharge and switch with the
# threshold inverter, the output NAND and inverter, the clock buffer and the TSEL decoder.
# Local interconnect and metal 1 wire the groups, metal 2 carries CKD, ENA, ENB, ENC and TSEL1
# along the cell, and the pins are on metal 1. Run from the project's root (make layout does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar_timer.tcl
# It writes build/layout/sar_timer.mag and .gds. Lengths are in um.

drc off
units internal
snap internal
file mkdir build/layout
cellname rename (UNNAMED) sar_timer
puts "sar_timer: drawing"

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

# Draw and label one port on metal 1
proc pin {name index x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    label $name c metal1
    port make $index
}

# Rows
# NMOS tops meet the middle band at ntop and PMOS bottoms at pbot. The band holds a row of gate
# pads and the ramp track, the lower metal 1 track runs over the NMOS tops and the upper one
# just over the PMOS bottoms.
set ntop 2.75
set pbot [expr {$ntop + 0.75}]
set padlo [expr {$ntop + 0.22}]
set padhi [expr {$ntop + 0.55}]
set padmid [expr {($padlo + $padhi) / 2.0}]
set lowlo [expr {$ntop - 0.30}]
set lowhi [expr {$ntop - 0.07}]
set lowmid [expr {($lowlo + $lowhi) / 2.0}]
set upplo [expr {$pbot - 0.06}]
set upphi [expr {$pbot + 0.17}]
set uppmid [expr {($upplo + $upphi) / 2.0}]
set tapn [expr {$pbot + 2.0 + 0.29}]
set top [expr {$tapn + 0.28 + 0.18}]

# Metal 2 tracks
# Centres of the horizontal tracks: three enables and CKD under the NMOS row, TSEL1 over the
# PMOS row.
set ency 0.755
set enby 1.155
set enay 1.555
set ckdy 1.955
set tsely 4.6

# Local interconnect strap
proc strap {cx ylo yhi} {
    rect li [expr {$cx - 0.085}] $ylo [expr {$cx + 0.085}] $yhi
}

# Local interconnect jog
proc jog {xa xb ylo yhi} {
    rect li [expr {min($xa, $xb) - 0.085}] $ylo [expr {max($xa, $xb) + 0.085}] $yhi
}

# Metal 1 contact
proc contact {cx cy} {
    rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
}

# Contacts from local interconnect to metal 2
proc stack {cx cy} {
    contact $cx $cy
    rect metal1 [expr {$cx - 0.16}] [expr {$cy - 0.13}] [expr {$cx + 0.16}] [expr {$cy + 0.13}]
    rect via1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
    rect metal2 [expr {$cx - 0.16}] [expr {$cy - 0.13}] [expr {$cx + 0.16}] [expr {$cy + 0.13}]
}

# Horizontal metal 2 track
proc track2 {xa xb cy} {
    rect metal2 [expr {min($xa, $xb) - 0.16}] [expr {$cy - 0.13}] [expr {max($xa, $xb) + 0.16}] [expr {$cy + 0.13}]
}

# Vertical metal 2 wire
proc wire2 {cx ya yb} {
    rect metal2 [expr {$cx - 0.13}] [expr {min($ya, $yb) - 0.16}] [expr {$cx + 0.13}] [expr {max($ya, $yb) + 0.16}]
}

# Poly contact with its local interconnect
proc polycontact {cx cy} {
    rect pc [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    rect li [expr {$cx - 0.085}] [expr {$cy - 0.165}] [expr {$cx + 0.085}] [expr {$cy + 0.165}]
}

# Gate pad in the band
proc gatepad {cx} {
    global padlo padhi padmid
    rect poly [expr {$cx - 0.135}] $padlo [expr {$cx + 0.135}] $padhi
    polycontact $cx $padmid
}

# Pad in the band joining poly from x1 to x2, contacted at cx
proc barpad {x1 x2 cx} {
    global padlo padhi padmid
    rect poly [expr {min($x1, $cx - 0.135)}] $padlo [expr {max($x2, $cx + 0.135)}] $padhi
    polycontact $cx $padmid
}

# Ramp capacitor
# An nfet_01v8 of two 3.95 um fingers, 4 um long, with drains and source on VSS. A poly bar
# over its top joins the fingers and carries a row of contacts under a local interconnect bar.
set capbot 0.75
set captop [expr {$capbot + 3.95}]
set capx {0.30 0.59 4.59 4.94 8.94 9.23}
lassign $capx c0 c1 c2 c3 c4 c5
rect ndiff $c0 $capbot $c5 $captop
rect poly $c1 [expr {$capbot - 0.13}] $c2 [expr {$captop + 0.13}]
rect poly $c3 [expr {$capbot - 0.13}] $c4 [expr {$captop + 0.13}]
set barlo [expr {$captop + 0.13}]
set barhi [expr {$barlo + 0.33}]
set barmid [expr {($barlo + $barhi) / 2.0}]
set rampx 9.40
rect poly $c1 $barlo [expr {$rampx + 0.15}] $barhi
foreach cx [list [expr {$c0 + 0.145}] [expr {($c2 + $c3) / 2.0}] [expr {$c5 - 0.145}]] {
    rect ndc [expr {$cx - 0.085}] [expr {$capbot + 0.06}] [expr {$cx + 0.085}] [expr {$captop - 0.06}]
    strap $cx 0.2 [expr {$captop + 0.02}]
}
for {set x 0.9} {$x < 9.0} {set x [expr {$x + 1.0}]} {
    rect pc [expr {$x - 0.085}] [expr {$barmid - 0.085}] [expr {$x + 0.085}] [expr {$barmid + 0.085}]
}
rect pc [expr {$rampx - 0.085}] [expr {$barmid - 0.085}] [expr {$rampx + 0.085}] [expr {$barmid + 0.085}]
rect li [expr {0.9 - 0.165}] [expr {$barmid - 0.085}] [expr {$rampx + 0.165}] [expr {$barmid + 0.085}]
contact $rampx $barmid
rect metal1 [expr {$rampx - 0.115}] [expr {$padmid - 0.115}] [expr {$rampx + 0.115}] [expr {$barmid + 0.145}]

# Starving devices
# Four LVT islands side by side, each with FOOT on its left and RAMP on its right, so that
# all four carry their current the same way. Each gate drops to a pad on its metal 2 track.
# The ENB and ENC devices are longer than the others, which sets TSEL 01 and 00.
set islands {}
set x 9.80
foreach {net width length pady} [list VDD 0.42 0.15 $enay ENA 0.42 0.15 $enay ENB 0.42 0.30 $enby ENC 0.42 1.00 $ency] {
    set bottom [expr {$ntop - $width}]
    set gx [expr {$x + 0.29 + $length / 2.0}]
    set drain [expr {$x + 0.29 + $length + 0.145}]
    rect ndiff $x $bottom [expr {$x + 0.58 + $length}] $ntop
    rect poly [expr {$x + 0.29}] [expr {$pady - 0.165}] [expr {$x + 0.29 + $length}] [expr {$ntop + 0.13}]
    rect nfetlvt [expr {$x + 0.29}] $bottom [expr {$x + 0.29 + $length}] $ntop
    foreach cx [list [expr {$x + 0.145}] $drain] {
        rect ndc [expr {$cx - 0.085}] [expr {$bottom + 0.06}] [expr {$cx + 0.085}] [expr {$ntop - 0.06}]
    }
    rect poly [expr {$gx - 0.135}] [expr {$pady - 0.165}] [expr {$gx + 0.135}] [expr {$pady + 0.165}]
    polycontact $gx $pady
    stack $gx $pady
    # FOOT to the lower track, RAMP up to the ramp track
    strap [expr {$x + 0.145}] [expr {$bottom - 0.02}] [expr {$ntop + 0.02}]
    contact [expr {$x + 0.145}] $lowmid
    strap $drain [expr {$bottom - 0.02}] [expr {$padmid + 0.115}]
    contact $drain $padmid
    lappend islands [list $net $x $gx]
    set x [expr {$x + 0.85 + $length}]
}
set groups [expr {$x + 0.20}]

# Gate groups
# Each group is one diffusion strip of NMOS under one of PMOS after a start: its gates (net,
# NMOS and PMOS width) and the nets of the nodes around them (NMOS, PMOS), where "-" is a
# series node with no contact. A node between gates of unequal width steps 0.10 from the
# narrower gate, so that the wider gate keeps 0.25 of diffusion beside it. Every NMOS gate is
# LVT, so that the timer's logic slows with the comparator's latch at the slow corner.
set gates {}
set nodes {}
proc group {start gatelist nodelist} {
    global gates nodes ntop pbot
    set x [expr {$start + 0.29}]
    set first [llength $gates]
    foreach gate $gatelist {
        lassign $gate net wn wp
        lappend gates [list $net $x $wn $wp]
        set x [expr {$x + 0.50}]
    }
    set count [llength $gatelist]
    for {set k 0} {$k <= $count} {incr k} {
        # node span and side widths
        if {$k == 0} {
            set right [lindex $gates $first]
            set x1 [expr {[lindex $right 1] - 0.29}]
            set x2 [lindex $right 1]
            set wnl [lindex $right 2]; set wpl [lindex $right 3]
            set wnr $wnl; set wpr $wpl
            set cx [expr {$x2 - 0.14}]
        } elseif {$k == $count} {
            set left [lindex $gates end]
            set x1 [expr {[lindex $left 1] + 0.15}]
            set x2 [expr {$x1 + 0.29}]
            set wnl [lindex $left 2]; set wpl [lindex $left 3]
            set wnr $wnl; set wpr $wpl
            set cx [expr {$x1 + 0.14}]
        } else {
            set left [lindex $gates [expr {$first + $k - 1}]]
            set right [lindex $gates [expr {$first + $k}]]
            set x1 [expr {[lindex $left 1] + 0.15}]
            set x2 [lindex $right 1]
            set wnl [lindex $left 2]; set wpl [lindex $left 3]
            set wnr [lindex $right 2]; set wpr [lindex $right 3]
            set cx [expr {($x1 + $x2) / 2.0}]
        }
        lassign [lindex $nodelist $k] nnet pnet
        # NMOS diffusion
        if {$wnl == $wnr} {
            rect ndiff $x1 [expr {$ntop - $wnl}] $x2 $ntop
        } elseif {$wnl > $wnr} {
            rect ndiff $x1 [expr {$ntop - $wnl}] [expr {$x2 - 0.10}] $ntop
            rect ndiff $x1 [expr {$ntop - $wnr}] $x2 $ntop
        } else {
            rect ndiff [expr {$x1 + 0.10}] [expr {$ntop - $wnr}] $x2 $ntop
            rect ndiff $x1 [expr {$ntop - $wnl}] $x2 $ntop
        }
        # PMOS diffusion
        if {$wpl == $wpr} {
            rect pdiff $x1 $pbot $x2 [expr {$pbot + $wpl}]
        } elseif {$wpl > $wpr} {
            rect pdiff $x1 $pbot [expr {$x2 - 0.10}] [expr {$pbot + $wpl}]
            rect pdiff $x1 $pbot $x2 [expr {$pbot + $wpr}]
        } else {
            rect pdiff [expr {$x1 + 0.10}] $pbot $x2 [expr {$pbot + $wpr}]
            rect pdiff $x1 $pbot $x2 [expr {$pbot + $wpl}]
        }
        # contacts
        set wn [expr {min($wnl, $wnr)}]
        set wp [expr {min($wpl, $wpr)}]
        set ncon [list [expr {$ntop - $wn + 0.06}] [expr {$ntop - 0.06}]]
        set pcon [list [expr {$pbot + 0.06}] [expr {$pbot + $wp - 0.06}]]
        if {$nnet ne "-"} {
            rect ndc [expr {$cx - 0.085}] [lindex $ncon 0] [expr {$cx + 0.085}] [lindex $ncon 1]
        }
        if {$pnet ne "-"} {
            rect pdc [expr {$cx - 0.085}] [lindex $pcon 0] [expr {$cx + 0.085}] [lindex $pcon 1]
        }
        lappend nodes [list $nnet $pnet $cx $ncon $pcon]
    }
    # gates: diffusion under each, and poly 0.13 past both ends
    for {set k $first} {$k < [llength $gates]} {incr k} {
        lassign [lindex $gates $k] net gx wn wp
        rect ndiff $gx [expr {$ntop - $wn}] [expr {$gx + 0.15}] $ntop
        rect pdiff $gx $pbot [expr {$gx + 0.15}] [expr {$pbot + $wp}]
        rect poly $gx [expr {$ntop - $wn - 0.13}] [expr {$gx + 0.15}] [expr {$pbot + $wp + 0.13}]
        rect nfetlvt $gx [expr {$ntop - $wn}] [expr {$gx + 0.15}] $ntop
    }
    return [expr {[lindex $gates end 1] + 0.15 + 0.29}]
}

# Node and gate accessors
proc node {k} {
    global nodes
    return [lindex $nodes $k 2]
}
proc nlo {k} {
    global nodes
    return [lindex $nodes $k 3 0]
}
proc nhi {k} {
    global nodes
    return [lindex $nodes $k 3 1]
}
proc plo {k} {
    global nodes
    return [lindex $nodes $k 4 0]
}
proc phi {k} {
    global nodes
    return [lindex $nodes $k 4 1]
}
proc gatex {k} {
    global gates
    return [expr {[lindex $gates $k 1] + 0.075}]
}
proc gateleft {k} {
    global gates
    return [lindex $gates $k 1]
}
proc gateright {k} {
    global gates
    return [expr {[lindex $gates $k 1] + 0.15}]
}

# Precharge, switch and threshold inverter
# Four fingers of MPRE over four of MSW on CKD, then the threshold inverter on RAMP.
set R [llength $nodes]
set GR [llength $gates]
set right [group $groups {{CKD 0.5 2.0} {CKD 0.5 2.0} {CKD 0.5 2.0} {CKD 0.5 2.0} {RAMP 1.0 2.0}} \
    {{VSS VDD} {FOOT RAMP} {VSS VDD} {FOOT RAMP} {VSS VDD} {RAMPB RAMPB}}]

# Output NAND of RAMPB and CKD
set N [llength $nodes]
set GN [llength $gates]
set right [group [expr {$right + 0.61}] {{RAMPB 2.0 1.0} {CKD 2.0 2.0}} \
    {{TN VDD} {- TN} {VSS VDD}}]

# Output inverter, two fingers
set O [llength $nodes]
set GO [llength $gates]
set right [group [expr {$right + 0.50}] {{TN 1.0 2.0} {TN 1.0 2.0}} \
    {{TOUT TOUT} {VSS VDD} {TOUT TOUT}}]

# Clock buffer: CKC to CKB, CKB to CKD in two fingers
set C [llength $nodes]
set GC [llength $gates]
set right [group [expr {$right + 0.60}] {{CKC 0.84 1.68} {CKB 1.5 2.0} {CKB 1.5 2.0}} \
    {{CKB CKB} {VSS VDD} {CKD CKD} {VSS VDD}}]

# Decoder: NOR of TSEL1 and TSEL0 to ENC, TSEL1 inverted to ENB
set D [llength $nodes]
set GD [llength $gates]
set right [group [expr {$right + 0.60}] {{TSEL0 0.42 0.84} {TSEL1 0.42 0.84} {TSEL1 0.42 0.84}} \
    {{VSS ENC} {ENC -} {VSS VDD} {ENB ENB}}]

# Decoder: NAND of TSEL0 and TSEL1 to ENA
set E [llength $nodes]
set GE [llength $gates]
set right [group [expr {$right + 0.50}] {{TSEL0 0.42 0.42} {TSEL1 0.42 0.42}} \
    {{VSS VDD} {- ENA} {ENA VDD}}]

# Taps and rails
set width [expr {$right + 0.25}]
rect psd 0.18 0.085 [expr {$width - 0.18}] 0.365
rect nsd 0.18 $tapn [expr {$width - 0.18}] [expr {$tapn + 0.28}]
rect li 0.0 0.06 $width 0.39
rect li 0.0 [expr {$tapn - 0.025}] $width [expr {$tapn + 0.305}]
rect metal1 0.0 0.0 $width 0.48
rect metal1 0.0 [expr {$tapn - 0.10}] $width [expr {$tapn + 0.38}]
for {set x 0.30} {$x + 0.47 < $width} {set x [expr {$x + 0.5}]} {
    rect psc $x 0.14 [expr {$x + 0.17}] 0.31
    rect mcon $x 0.14 [expr {$x + 0.17}] 0.31
    rect nsc $x [expr {$tapn + 0.055}] [expr {$x + 0.17}] [expr {$tapn + 0.225}]
    rect mcon $x [expr {$tapn + 0.055}] [expr {$x + 0.17}] [expr {$tapn + 0.225}]
}

# N-well
# One well over the PMOS row and the n-tap, kept 0.34 from the ramp capacitor.
set wellx [expr {$c5 + 0.34}]
rect nwell $wellx [expr {$pbot - 0.18}] $width $top
rect nwell 0.0 [expr {$top - 0.84}] $wellx $top

# Supply straps
foreach node $nodes {
    lassign $node nnet pnet cx ncon pcon
    if {$nnet eq "VSS"} {
        strap $cx 0.2 [expr {[lindex $ncon 1] + 0.08}]
    }
    if {$pnet eq "VDD"} {
        strap $cx [expr {[lindex $pcon 0] - 0.08}] $tapn
    }
}

# MSTV0 gate to VDD
# Its pad stack rises on metal 2 to the VDD rail.
set gx [lindex $islands 0 2]
wire2 $gx $enay [expr {$tapn + 0.14}]
rect via1 [expr {$gx - 0.13}] [expr {$tapn + 0.01}] [expr {$gx + 0.13}] [expr {$tapn + 0.27}]

# CKD on the precharge and switch
# A poly bar under the switch fingers joins the four gates, contacted under the first FOOT node.
set barlo [expr {$ckdy - 0.165}]
set barhi [expr {$ckdy + 0.165}]
rect poly [gateleft $GR] $barlo [gateright [expr {$GR + 3}]] $barhi
set foot1 [node [expr {$R + 1}]]
rect pc [expr {$foot1 - 0.085}] [expr {$ckdy - 0.085}] [expr {$foot1 + 0.085}] [expr {$ckdy + 0.085}]
rect li [expr {$foot1 - 0.165}] [expr {$ckdy - 0.085}] [expr {$foot1 + 0.165}] [expr {$ckdy + 0.085}]
stack $foot1 $ckdy

# FOOT
# The lower track joins the left node of every island to the switch drains.
foreach k [list [expr {$R + 1}] [expr {$R + 3}]] {
    strap [node $k] [expr {[nlo $k] - 0.08}] [expr {[nhi $k] + 0.08}]
    contact [node $k] $lowmid
}
set footleft [expr {[lindex $islands 0 1] + 0.145}]
rect metal1 [expr {$footleft - 0.145}] $lowlo [expr {[node [expr {$R + 3}]] + 0.145}] $lowhi

# RAMP
# The ramp track in the band joins the capacitor, the island drains, the precharge drains and
# the threshold gate.
foreach k [list [expr {$R + 1}] [expr {$R + 3}]] {
    strap [node $k] [expr {$padmid - 0.115}] [expr {[phi $k] + 0.08}]
    contact [node $k] $padmid
}
set thr [gatex [expr {$GR + 4}]]
gatepad $thr
contact $thr $padmid
rect metal1 [expr {$rampx - 0.115}] [expr {$padmid - 0.115}] [expr {$thr + 0.145}] [expr {$padmid + 0.115}]

# RAMPB
# The threshold output crosses the band past its last gate, and the RAMPB pad of the NAND
# sits on the crossing.
set e [node [expr {$R + 5}]]
set cross [expr {$e + 0.27}]
strap $e [expr {[nlo [expr {$R + 5}]] - 0.08}] [expr {$ntop + 0.02}]
strap $e [expr {$upplo + 0.03}] [expr {[phi [expr {$R + 5}]] + 0.08}]
jog $e $cross [expr {$ntop - 0.15}] [expr {$ntop + 0.02}]
jog $e $cross [expr {$upplo + 0.03}] [expr {$upphi - 0.03}]
strap $cross [expr {$ntop - 0.15}] [expr {$upphi - 0.03}]
barpad $cross [gateright $GN] $cross

# TN
# The NAND output runs from the PMOS node down across the band, over the series node, to the
# NMOS drain, and on the lower track to the pad of the output inverter.
set tnp [node [expr {$N + 1}]]
set tnn [node $N]
strap $tnp [expr {$ntop - 0.15}] [expr {[phi [expr {$N + 1}]] + 0.08}]
jog $tnn $tnp [expr {$ntop - 0.15}] [expr {$ntop + 0.02}]
strap $tnn [expr {[nlo $N] - 0.08}] [expr {$ntop + 0.02}]
contact $tnn $lowmid
set outpad [node [expr {$O + 1}]]
barpad [gateleft $GO] [gateright [expr {$GO + 1}]] $outpad
contact $outpad $padmid
rect metal1 [expr {$outpad - 0.115}] $lowlo [expr {$outpad + 0.115}] [expr {$padmid + 0.145}]
rect metal1 [expr {$tnn - 0.145}] $lowlo [expr {$outpad + 0.115}] $lowhi

# CKD of the NAND
# Its pad sits on the supply node past the gate and drops on metal 2 to the CKD track.
set ckdpad [node [expr {$N + 2}]]
barpad [gateleft [expr {$GN + 1}]] $ckdpad $ckdpad
stack $ckdpad $padmid
wire2 $ckdpad [expr {$ckdy + 0.03}] $padmid

# TOUT
# Both drains of the output inverter cross the band and meet on the upper track.
foreach k [list $O [expr {$O + 2}]] {
    strap [node $k] [expr {[nlo $k] - 0.08}] [expr {[phi $k] + 0.08}]
    contact [node $k] $uppmid
}
set toutlo [expr {[node $O] - 0.145}]
set touthi [expr {[node [expr {$O + 2}]] + 0.145}]

# CKC pad
set ckc [gatex $GC]
gatepad $ckc
contact $ckc $padmid

# CKB
# The first inverter's output crosses the band left of its node and runs on the lower track
# to the pad of both CKB gates, which sits on the last supply node.
set e [node $C]
set cross [expr {$e - 0.27}]
strap $e [expr {[nlo $C] - 0.08}] [expr {$ntop + 0.02}]
strap $e [expr {$upplo + 0.03}] [expr {[phi $C] + 0.08}]
jog $cross $e [expr {$ntop - 0.15}] [expr {$ntop + 0.02}]
jog $cross $e [expr {$upplo + 0.03}] [expr {$upphi - 0.03}]
strap $cross [expr {$ntop - 0.15}] [expr {$upphi - 0.03}]
contact $e $lowmid
set ckbpad [node [expr {$C + 3}]]
barpad [gateleft [expr {$GC + 1}]] $ckbpad $ckbpad
contact $ckbpad $padmid
rect metal1 [expr {$ckbpad - 0.115}] $lowlo [expr {$ckbpad + 0.115}] [expr {$padmid + 0.145}]
rect metal1 [expr {$e - 0.145}] $lowlo [expr {$ckbpad + 0.115}] $lowhi

# CKD of the clock buffer
# The drains cross the band and drop to the CKD track, which runs back to the switch.
set ckd [node [expr {$C + 2}]]
strap $ckd [expr {$ckdy - 0.13}] [expr {[phi [expr {$C + 2}]] + 0.08}]
stack $ckd $ckdy
track2 $foot1 $ckd $ckdy

# TSEL0
# The pad of the NOR's TSEL0 gate carries the pin and joins the NAND's TSEL0 pad on the
# upper track.
set tsel0 [gatex $GD]
gatepad $tsel0
contact $tsel0 $padmid
set tsel0b [node $E]
barpad [expr {$tsel0b - 0.135}] [gateright $GE] $tsel0b
contact $tsel0b $padmid
rect metal1 [expr {$tsel0 - 0.115}] $padmid [expr {$tsel0 + 0.115}] $upphi
rect metal1 [expr {$tsel0b - 0.115}] [expr {$padmid - 0.145}] [expr {$tsel0b + 0.115}] $upphi
rect metal1 [expr {$tsel0 - 0.115}] $upplo [expr {$tsel0b + 0.115}] $upphi

# TSEL1
# The pad between the inverter and NOR gates carries the pin and joins the NAND's TSEL1 pad
# on metal 2 over the PMOS row.
set tsel1 [node [expr {$D + 2}]]
barpad [gateleft [expr {$GD + 1}]] [gateright [expr {$GD + 2}]] $tsel1
stack $tsel1 $padmid
set tsel1b [node [expr {$E + 2}]]
barpad [gateleft [expr {$GE + 1}]] $tsel1b $tsel1b
stack $tsel1b $padmid
wire2 $tsel1 $padmid $tsely
wire2 $tsel1b $padmid $tsely
track2 $tsel1 $tsel1b $tsely

# ENC
# The PMOS drain crosses the band left of the decoder, and both drains drop to the ENC track.
set e [node $D]
set cross [expr {$e - 0.40}]
strap $e [expr {$upplo + 0.03}] [expr {[phi $D] + 0.08}]
jog $cross $e [expr {$upplo + 0.03}] [expr {$upphi - 0.03}]
strap $cross [expr {$ency - 0.13}] [expr {$upphi - 0.03}]
stack $cross $ency
set encn [node [expr {$D + 1}]]
strap $encn [expr {$ency - 0.13}] [expr {[nhi [expr {$D + 1}]] + 0.08}]
stack $encn $ency
track2 [lindex $islands 3 2] $encn $ency

# ENB
set enb [node [expr {$D + 3}]]
strap $enb [expr {$enby - 0.13}] [expr {[phi [expr {$D + 3}]] + 0.08}]
stack $enb $enby
track2 [lindex $islands 2 2] $enb $enby

# ENA
# The PMOS drain crosses the band over the series node and joins the NMOS drain, which drops
# to the ENA track.
set enap [node [expr {$E + 1}]]
set enan [node [expr {$E + 2}]]
strap $enap [expr {$ntop - 0.15}] [expr {[phi [expr {$E + 1}]] + 0.08}]
jog $enap $enan [expr {$ntop - 0.15}] [expr {$ntop + 0.02}]
strap $enan [expr {$enay - 0.13}] [expr {$ntop + 0.02}]
stack $enan $enay
track2 [lindex $islands 1 2] $enan $enay

# Ports
# Ports keep the schematic's order: CKC TSEL1 TSEL0 TOUT VDD VSS.
pin CKC 1 [expr {$ckc - 0.15}] [expr {$padmid - 0.145}] [expr {$ckc + 0.15}] [expr {$padmid + 0.145}]
pin TSEL1 2 [expr {$tsel1 - 0.16}] [expr {$padmid - 0.145}] [expr {$tsel1 + 0.16}] [expr {$padmid + 0.145}]
pin TSEL0 3 [expr {$tsel0 - 0.15}] [expr {$padmid - 0.145}] [expr {$tsel0 + 0.15}] [expr {$padmid + 0.145}]
pin TOUT 4 $toutlo $upplo $touthi $upphi
pin VDD 5 0.0 [expr {$tapn - 0.10}] $width [expr {$tapn + 0.38}]
pin VSS 6 0.0 0.0 $width 0.48

# Size
puts [format "sar_timer: %.2f um x %.2f um" $width $top]

# Files
cd build/layout
save sar_timer
gds write sar_timer
cd ../..
puts "sar_timer: wrote build/layout/sar_timer.mag and .gds"
quit -noprompt
