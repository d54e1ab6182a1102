# Flag latch layout

# One row of NMOS under one row of PMOS, with gate columns shared by both rows, local
# interconnect and metal 1 wiring, and metal 1 pins. Run from the project's root
# (make layout does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar_flaglatch.tcl
# It writes build/layout/sar_flaglatch.mag and .gds. Lengths are in um.

drc off
units internal
snap internal
file mkdir build/layout
cellname rename (UNNAMED) sar_flaglatch
puts "sar_flaglatch: drawing"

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
# pads, the lower metal track runs over the NMOS tops and the upper one just under the PMOS.
set ntop 1.91
set pbot [expr {$ntop + 0.75}]
set padlo [expr {$ntop + 0.22}]
set padhi [expr {$ntop + 0.55}]
set lowlo [expr {$ntop - 0.30}]
set lowhi [expr {$ntop - 0.07}]
set upplo [expr {$ntop + 0.69}]
set upphi [expr {$ntop + 0.92}]
set tapn [expr {$pbot + 1.30 + 0.29}]

# Columns
# Each group is one diffusion strip after a gap: its gates (net, NMOS and PMOS width) and the
# nets of the nodes around them (NMOS, PMOS), where "-" is a series node with no contact.
set pitch 0.50
set groups {
    {0.18 {{S 1.26 0.42} {CKC 1.26 0.42} {TOUT 1.26 0.42}}
          {{VSS VDD} {- SETB} {- VDD} {SETB SETB}}}
    {0.61 {{SETB 0.65 0.65} {FLAGB 0.65 0.65} {FLAGB 0.65 1.30}}
          {{FLAG VDD} {- FLAG} {VSS VDD} {F F}}}
    {0.70 {{FLAG 0.65 0.65} {RSTLB 0.65 0.65} {RSTL 0.42 0.84}}
          {{FLAGB VDD} {- FLAGB} {VSS VDD} {RSTLB RSTLB}}}
}

# Diffusion and contacts
# A node between gates of unequal width steps 0.10 from the narrower gate, so that the wider
# gate keeps 0.25 of diffusion beside it, and its contact stays inside the narrower part.
set gates {}
set nodes {}
set gateright 0.0
foreach group $groups {
    lassign $group gap gatelist nodelist
    if {$gates eq {}} {
        set start $gap
    } else {
        set start [expr {$gateright + $gap}]
    }
    set x [expr {$start + 0.29}]
    set count [llength $gatelist]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $gatelist $k] net wn wp
        lappend gates [list $net $x $wn $wp]
        set x [expr {$x + $pitch}]
    }
    set first [expr {[llength $gates] - $count}]
    for {set k 0} {$k <= $count} {incr k} {
        # node span and side widths
        if {$k == 0} {
            set left [lindex $gates $first]
            set x1 [expr {[lindex $left 1] - 0.29}]
            set x2 [lindex $left 1]
            set wnl [lindex $left 2]; set wpl [lindex $left 3]
            set wnr $wnl; set wpr $wpl
            set cx [expr {$x2 - 0.14}]
        } elseif {$k == $count} {
            set right [lindex $gates end]
            set x1 [expr {[lindex $right 1] + 0.15}]
            set x2 [expr {$x1 + 0.29}]
            set wnl [lindex $right 2]; set wpl [lindex $right 3]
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
        rect pdc [expr {$cx - 0.085}] [lindex $pcon 0] [expr {$cx + 0.085}] [lindex $pcon 1]
        lappend nodes [list $nnet $pnet $cx $ncon $pcon]
    }
    set gateright [expr {[lindex $gates end 1] + 0.15}]
}
set right [expr {$gateright + 0.29}]

# Gates
# Diffusion under each gate, and poly 0.13 past both ends.
foreach gate $gates {
    lassign $gate net x wn wp
    rect ndiff $x [expr {$ntop - $wn}] [expr {$x + 0.15}] $ntop
    rect pdiff $x $pbot [expr {$x + 0.15}] [expr {$pbot + $wp}]
    rect poly $x [expr {$ntop - $wn - 0.13}] [expr {$x + 0.15}] [expr {$pbot + $wp + 0.13}]
}

# Taps and rails
set width [expr {$right + 0.25}]
set top [expr {$tapn + 0.28 + 0.18}]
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
rect nwell 0.0 [expr {$pbot - 0.18}] $width $top

# Supply straps
foreach node $nodes {
    lassign $node nnet pnet cx ncon pcon
    if {$nnet eq "VSS"} {
        rect li [expr {$cx - 0.085}] 0.2 [expr {$cx + 0.085}] [expr {[lindex $ncon 1] + 0.08}]
    }
    if {$pnet eq "VDD"} {
        rect li [expr {$cx - 0.085}] [expr {[lindex $pcon 0] - 0.08}] [expr {$cx + 0.085}] $tapn
    }
}

# Node and gate centres
proc node {k} {
    global nodes
    return [lindex $nodes $k 2]
}
proc gatex {k} {
    global gates
    return [expr {[lindex $gates $k 1] + 0.075}]
}

# Gate pad
proc gatepad {cx} {
    global padlo padhi
    rect poly [expr {$cx - 0.135}] $padlo [expr {$cx + 0.135}] $padhi
    rect pc [expr {$cx - 0.085}] [expr {$padlo + 0.08}] [expr {$cx + 0.085}] [expr {$padhi - 0.08}]
    rect li [expr {$cx - 0.085}] $padlo [expr {$cx + 0.085}] $padhi
}

# Metal 1 contact
proc via {cx cy} {
    rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
}

# Node strap
proc strap {cx ylo yhi} {
    rect li [expr {$cx - 0.085}] $ylo [expr {$cx + 0.085}] $yhi
}

set lowmid [expr {($lowlo + $lowhi) / 2.0}]
set uppmid [expr {($upplo + $upphi) / 2.0}]
set padmid [expr {($padlo + $padhi) / 2.0}]

# Input pads
foreach k {0 1 2 8} {
    gatepad [gatex $k]
    via [gatex $k] $padmid
}

# SETB
# The NAND3 output crosses the band past its last gate, clear of that gate's pad, and the pad
# of the SETB gate sits on the crossing.
set e1 [node 1]
set e3 [node 3]
set cross [expr {$e3 + 0.27}]
set n3 [lindex $nodes 3 3]
set p3 [lindex $nodes 3 4]
strap $e3 [expr {[lindex $n3 0] - 0.08}] [expr {[lindex $n3 1] + 0.08}]
strap $e3 [expr {$upplo + 0.03}] [expr {[lindex $p3 1] + 0.08}]
rect li [expr {$e3 - 0.085}] [expr {$ntop - 0.15}] [expr {$cross + 0.085}] [expr {$ntop + 0.02}]
rect li [expr {$e3 - 0.085}] [expr {$upplo + 0.03}] [expr {$cross + 0.085}] [expr {$upphi - 0.03}]
strap $cross [expr {$ntop - 0.15}] [expr {$upphi - 0.03}]
rect poly [expr {$cross - 0.135}] $padlo [gatex 3] $padhi
rect pc [expr {$cross - 0.085}] [expr {$padlo + 0.08}] [expr {$cross + 0.085}] [expr {$padhi - 0.08}]
strap $e1 [expr {$upplo + 0.03}] [expr {[lindex $nodes 1 4 1] + 0.08}]
via $e1 $uppmid
via $e3 $uppmid
rect metal1 [expr {$e1 - 0.145}] $upplo [expr {$e3 + 0.145}] $upphi

# FLAGB pad
# Both FLAGB gates share one pad over the supply node between them.
set e6 [node 6]
set flagbpad $e6
rect poly [lindex $gates 4 1] $padlo [expr {[lindex $gates 5 1] + 0.15}] $padhi
rect pc [expr {$e6 - 0.085}] [expr {$padlo + 0.08}] [expr {$e6 + 0.085}] [expr {$padhi - 0.08}]
rect li [expr {$e6 - 0.085}] $padlo [expr {$e6 + 0.085}] $padhi
via $e6 $padmid
rect metal1 [expr {$e6 - 0.115}] [expr {$padmid - 0.145}] [expr {$e6 + 0.115}] $upphi

# FLAG
set e4 [node 4]
set e5 [node 5]
set n4 [lindex $nodes 4 3]
strap $e4 [expr {[lindex $n4 0] - 0.08}] [expr {[lindex $n4 1] + 0.08}]
strap $e5 $lowlo [expr {[lindex $nodes 5 4 1] + 0.08}]
via $e4 $lowmid
via $e5 $lowmid
set flag [gatex 6]
gatepad $flag
via $flag $padmid
rect metal1 [expr {$flag - 0.115}] $lowlo [expr {$flag + 0.115}] [expr {$padmid + 0.145}]
rect metal1 [expr {$e4 - 0.145}] $lowlo [expr {$flag + 0.115}] $lowhi

# F
set e7 [node 7]
set n7 [lindex $nodes 7 3]
set p7 [lindex $nodes 7 4]
strap $e7 [expr {[lindex $n7 0] - 0.08}] [expr {[lindex $p7 1] + 0.08}]
set fmid [expr {$pbot + 0.845}]
via $e7 $fmid

# FLAGB
# The NMOS drain crosses the band left of its own node, clear of the supply strap above it.
set e8 [node 8]
set e9 [node 9]
set n8 [lindex $nodes 8 3]
set jog [expr {$e7 + 0.35}]
strap $e8 [expr {[lindex $n8 0] - 0.08}] [expr {[lindex $n8 1] + 0.08}]
rect li [expr {$jog - 0.085}] [expr {$ntop - 0.15}] [expr {$e8 + 0.085}] [expr {$ntop + 0.02}]
strap $jog [expr {$ntop - 0.15}] [expr {$upphi - 0.03}]
strap $e9 [expr {$upplo + 0.03}] [expr {[lindex $nodes 9 4 1] + 0.08}]
via $jog $uppmid
via $e9 $uppmid
rect metal1 [expr {$flagbpad - 0.115}] $upplo [expr {$e9 + 0.145}] $upphi

# RSTLB
# The inverter output crosses the band past the last gate, clear of the RSTL pad.
set e11 [node 11]
set out [expr {$e11 + 0.22}]
set n11 [lindex $nodes 11 3]
set p11 [lindex $nodes 11 4]
strap $e11 [expr {[lindex $n11 0] - 0.08}] [expr {[lindex $n11 1] + 0.08}]
strap $e11 [expr {$upplo + 0.03}] [expr {[lindex $p11 1] + 0.08}]
rect li [expr {$e11 - 0.085}] [expr {$ntop - 0.15}] [expr {$out + 0.085}] [expr {$ntop + 0.02}]
rect li [expr {$e11 - 0.085}] [expr {$upplo + 0.03}] [expr {$out + 0.085}] [expr {$upphi - 0.03}]
strap $out [expr {$ntop - 0.15}] [expr {$upphi - 0.03}]
set rstlb [gatex 7]
gatepad $rstlb
via $rstlb $padmid
via $e11 $lowmid
rect metal1 [expr {$rstlb - 0.115}] $lowlo [expr {$rstlb + 0.115}] [expr {$padmid + 0.145}]
rect metal1 [expr {$rstlb - 0.115}] $lowlo [expr {$e11 + 0.145}] $lowhi

# Ports
# Ports keep the schematic's order: TOUT CKC S RSTL F VDD VSS.
foreach {k name index} {2 TOUT 1 1 CKC 2 0 S 3 8 RSTL 4} {
    set cx [gatex $k]
    pin $name $index [expr {$cx - 0.15}] [expr {$padmid - 0.145}] [expr {$cx + 0.15}] [expr {$padmid + 0.145}]
}
pin F 5 [expr {$e7 - 0.14}] [expr {$fmid - 0.165}] [expr {$e7 + 0.14}] [expr {$fmid + 0.165}]
pin VDD 6 0.0 [expr {$tapn - 0.10}] $width [expr {$tapn + 0.38}]
pin VSS 7 0.0 0.0 $width 0.48

# Size
puts [format "sar_flaglatch: %.2f um x %.2f um" $width $top]

# Files
cd build/layout
save sar_flaglatch
gds write sar_flaglatch
cd ../..
puts "sar_flaglatch: wrote build/layout/sar_flaglatch.mag and .gds"
quit -noprompt
