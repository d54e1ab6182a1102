# Clock generator layout

# Three rows of NMOS and PMOS with shared rails. The state chain runs S7 to S3 right to left in
# the middle row and S2 to S0 left to right in the top row, so that it turns round at one end.
# The front end gates fill the bottom row, with the DONE stage among them: DONE must lower ALLOW
# before SETTLE raises READY again, and that race is too close to send DONE between rows. Every
# row is a run of gate columns on diffusion strips. Each net of a row has a horizontal metal 2
# track at a height chosen below, reached from every contact and gate pad of the net by a
# vertical metal 1 stub; nets shared between rows rise on metal 3. Run from the project's root
# (make layout does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar_clkgen.tcl
# It writes build/layout/sar_clkgen.mag and .gds. Lengths are in um.

drc off
units internal
snap internal
file mkdir build/layout
cellname rename (UNNAMED) sar_clkgen
puts "sar_clkgen: drawing"

# Frame of the row being drawn, as origin and direction
set frame {0 0 1 1}

# Paint one rectangle in the frame
proc rect {layer x1 y1 x2 y2} {
    lassign $::frame ox oy sx sy
    set ax [expr {$ox + $sx * $x1}]
    set bx [expr {$ox + $sx * $x2}]
    set ay [expr {$oy + $sy * $y1}]
    set by [expr {$oy + $sy * $y2}]
    box values [expr {round(min($ax, $bx) * 200)}] [expr {round(min($ay, $by) * 200)}] \
        [expr {round(max($ax, $bx) * 200)}] [expr {round(max($ay, $by) * 200)}]
    paint $layer
}

# Paint a square contact cut of half size h at a point
proc cut {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Height of a frame's point in the cell
proc globaly {y} {
    lassign $::frame ox oy sx sy
    return [expr {$oy + $sy * $y}]
}

# Row heights
# NMOS hang from ntop and PMOS stand on pbot. The band between them holds two rows of gate
# pads, at ypn and ypp, with room for one track between them.
proc rowgeometry {hn hp} {
    global ntop ypn ypp pbot ptop vddc
    set ntop [expr {0.67 + $hn}]
    set ypn [expr {$ntop + 0.385}]
    set ypp [expr {$ypn + 0.92}]
    set pbot [expr {$ypp + 0.385}]
    set ptop [expr {$pbot + $hp}]
    set vddc [expr {$ptop + 0.43}]
}

# Half pitch of a gate column
# Columns sit 0.4 from their nodes, so that stubs on neighbouring columns never meet; long
# gates need more to keep the contacts 0.055 from the poly.
proc halfpitch {length} {
    return [expr {max(0.4, ceil(($length / 2.0 + 0.15) * 20.0 - 1e-6) / 20.0)}]
}

# Gate pad
proc gatepad {x y length} {
    set half [expr {max(0.135, $length / 2.0)}]
    rect poly [expr {$x - $half}] [expr {$y - 0.165}] [expr {$x + $half}] [expr {$y + 0.165}]
    cut pc $x $y 0.085
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Record a terminal of a net
proc terminal {row net x y} {
    lappend ::terms($row,$net) [list $x $y]
}

# Height of a net's track in a row
proc level {row net} {
    if {[info exists ::levels($row,$net)]} {
        return $::levels($row,$net)
    }
    error "sar_clkgen: no track for $net in row $row"
}

# Diffusion of one node, stepping 0.10 from the narrower gate
proc nodediffusion {layer x1 x2 wl wr base sign} {
    if {$wl == $wr} {
        rect $layer $x1 $base $x2 [expr {$base + $sign * $wl}]
    } elseif {$wl > $wr} {
        rect $layer $x1 $base [expr {$x2 - 0.10}] [expr {$base + $sign * $wl}]
        rect $layer $x1 $base $x2 [expr {$base + $sign * $wr}]
    } else {
        rect $layer [expr {$x1 + 0.10}] $base $x2 [expr {$base + $sign * $wr}]
        rect $layer $x1 $base $x2 [expr {$base + $sign * $wl}]
    }
}

# Draw the strips of a row
# A strip is a gap from the last node of the strip before, its gates {Ngate Pgate Wn Wp Ln Lp}
# and its nodes {Nnet Pnet}, where "-" is a series node with no contact. Gates whose N and P
# nets differ come in pairs, as the transmission gates of the state stages do.
proc strips {row x0 stripslist} {
    global ntop ypn ypp pbot vddc
    set mid [expr {($ypn + $ypp) / 2.0}]
    set x $x0
    set first 1
    foreach strip $stripslist {
        lassign $strip gap gatelist nodelist
        if {!$first} {
            set x [expr {$x + $gap}]
        }
        set first 0

        # columns
        set nodex [list $x]
        set gates {}
        foreach gate $gatelist {
            lassign $gate nnet pnet wn wp ln lp
            if {$ln eq ""} {set ln 0.15}
            if {$lp eq ""} {set lp $ln}
            set half [halfpitch [expr {max($ln, $lp)}]]
            set gx [expr {[lindex $nodex end] + $half}]
            lappend gates [list $nnet $pnet $wn $wp $ln $lp $gx]
            lappend nodex [expr {$gx + $half}]
        }
        set count [llength $gates]
        if {[llength $nodelist] != $count + 1} {
            error "sar_clkgen: strip at $x has $count gates and [llength $nodelist] nodes"
        }

        # nodes
        for {set k 0} {$k <= $count} {incr k} {
            set cx [lindex $nodex $k]
            set left [lindex $gates [expr {max($k - 1, 0)}]]
            set right [lindex $gates [expr {min($k, $count - 1)}]]
            if {$k == 0} {
                set left $right
            }
            if {$k == $count} {
                set right $left
            }
            lassign $left - - wnl wpl lnl lpl gl
            lassign $right - - wnr wpr lnr lpr gr
            set nx1 [expr {$k == 0 ? $cx - 0.15 : $gl + $lnl / 2.0}]
            set nx2 [expr {$k == $count ? $cx + 0.15 : $gr - $lnr / 2.0}]
            set px1 [expr {$k == 0 ? $cx - 0.15 : $gl + $lpl / 2.0}]
            set px2 [expr {$k == $count ? $cx + 0.15 : $gr - $lpr / 2.0}]
            nodediffusion ndiff $nx1 $nx2 $wnl $wnr $ntop -1
            nodediffusion pdiff $px1 $px2 $wpl $wpr $pbot 1
            lassign [lindex $nodelist $k] nnet pnet
            set wn [expr {min($wnl, $wnr)}]
            set wp [expr {min($wpl, $wpr)}]
            set ntap [expr {$ntop - 0.145}]
            set ptap [expr {$pbot + 0.145}]
            # contacts, with local interconnect 0.08 past both ends
            if {$nnet ne "-"} {
                rect ndc [expr {$cx - 0.085}] [expr {$ntop - $wn + 0.06}] [expr {$cx + 0.085}] [expr {$ntop - 0.06}]
                rect li [expr {$cx - 0.085}] [expr {$ntop - $wn - 0.02}] [expr {$cx + 0.085}] [expr {$ntop + 0.02}]
            }
            if {$pnet ne "-"} {
                rect pdc [expr {$cx - 0.085}] [expr {$pbot + 0.06}] [expr {$cx + 0.085}] [expr {$pbot + $wp - 0.06}]
                rect li [expr {$cx - 0.085}] [expr {$pbot - 0.02}] [expr {$cx + 0.085}] [expr {$pbot + $wp + 0.02}]
            }
            # supply straps
            if {$nnet eq "VSS"} {
                rect li [expr {$cx - 0.085}] 0.3 [expr {$cx + 0.085}] [expr {$ntop + 0.02}]
            } elseif {$nnet ne "-"} {
                terminal $row $nnet $cx $ntap
            }
            if {$pnet eq "VDD"} {
                rect li [expr {$cx - 0.085}] [expr {$pbot - 0.02}] [expr {$cx + 0.085}] [expr {$vddc - 0.1}]
            } elseif {$pnet eq "VSS"} {
                # A PMOS source on VSS joins the NMOS source below it.
                cut mcon $cx $ntap 0.085
                cut mcon $cx $ptap 0.085
                rect metal1 [expr {$cx - 0.13}] [expr {$ntap - 0.16}] [expr {$cx + 0.13}] [expr {$ptap + 0.16}]
            } elseif {$pnet ne "-"} {
                terminal $row $pnet $cx $ptap
            }
        }

        # gates
        for {set k 0} {$k < $count} {incr k} {
            lassign [lindex $gates $k] nnet pnet wn wp ln lp gx
            rect ndiff [expr {$gx - $ln / 2.0}] [expr {$ntop - $wn}] [expr {$gx + $ln / 2.0}] $ntop
            rect pdiff [expr {$gx - $lp / 2.0}] $pbot [expr {$gx + $lp / 2.0}] [expr {$pbot + $wp}]
            set nbottom [expr {$ntop - $wn - 0.13}]
            set ptopend [expr {$pbot + $wp + 0.13}]
            if {$nnet eq $pnet} {
                set y [expr {[level $row $nnet] < $mid ? $ypn : $ypp}]
                rect poly [expr {$gx - $ln / 2.0}] $nbottom [expr {$gx + $ln / 2.0}] $mid
                rect poly [expr {$gx - $lp / 2.0}] $mid [expr {$gx + $lp / 2.0}] $ptopend
                gatepad $gx $y [expr {max($ln, $lp)}]
                terminal $row $nnet $gx $y
                continue
            }
            # split pair
            # Two neighbouring gates with their N and P nets swapped share both nets. The net
            # with the higher track joins its N gate to its P gate by a poly jog across the band,
            # and the other has a pad on each side.
            lassign [lindex $gates [expr {$k + 1}]] nnext pnext wnext wpnext lnext lpnext gnext
            if {$nnext ne $pnet || $pnext ne $nnet} {
                error "sar_clkgen: split gate at $gx has no partner"
            }
            rect ndiff [expr {$gnext - $lnext / 2.0}] [expr {$ntop - $wnext}] [expr {$gnext + $lnext / 2.0}] $ntop
            rect pdiff [expr {$gnext - $lpnext / 2.0}] $pbot [expr {$gnext + $lpnext / 2.0}] [expr {$pbot + $wpnext}]
            if {[level $row $nnet] > [level $row $pnet]} {
                set joined $nnet
                set other $pnet
                set xn $gx
                set xp $gnext
                set wjn $wn
                set wjp $wpnext
                set wkn $wnext
                set wkp $wp
            } else {
                set joined $pnet
                set other $nnet
                set xn $gnext
                set xp $gx
                set wjn $wnext
                set wjp $wp
                set wkn $wn
                set wkp $wpnext
            }
            set half 0.075
            rect poly [expr {$xn - $half}] [expr {$ntop - $wjn - 0.13}] [expr {$xn + $half}] [expr {$mid + $half}]
            rect poly [expr {min($xn, $xp) - $half}] [expr {$mid - $half}] [expr {max($xn, $xp) + $half}] [expr {$mid + $half}]
            rect poly [expr {$xp - $half}] [expr {$mid - $half}] [expr {$xp + $half}] [expr {$pbot + $wjp + 0.13}]
            gatepad $xp $ypp 0.15
            terminal $row $joined $xp $ypp
            rect poly [expr {$xp - $half}] [expr {$ntop - $wkn - 0.13}] [expr {$xp + $half}] $ypn
            gatepad $xp $ypn 0.15
            terminal $row $other $xp $ypn
            rect poly [expr {$xn - $half}] $ypp [expr {$xn + $half}] [expr {$pbot + $wkp + 0.13}]
            gatepad $xn $ypp 0.15
            terminal $row $other $xn $ypp
            incr k
        }
        set x [lindex $nodex end]
    }
    return $x
}

# Route the nets of a row
# Every terminal gets a metal 1 stub to its net's track, and the track runs from the first
# stub to the last, or to a riser. A net with no track joins terminals of one column only.
proc route {row} {
    global extras
    set stubs {}
    set tracks {}
    foreach key [lsort [array names ::terms $row,*]] {
        set net [string range $key [string length $row,] end]
        set points $::terms($key)
        if {![info exists ::levels($row,$net)]} {
            set xs [lsort -unique [lmap point $points {format %.3f [lindex $point 0]}]]
            if {[llength $xs] != 1} {
                error "sar_clkgen: $net in row $row spans columns $xs with no track"
            }
            set ys [lmap point $points {lindex $point 1}]
            set x [lindex $points 0 0]
            foreach y $ys {
                cut mcon $x $y 0.085
            }
            set ylo [tcl::mathfunc::min {*}$ys]
            set yhi [tcl::mathfunc::max {*}$ys]
            rect metal1 [expr {$x - 0.13}] [expr {$ylo - 0.16}] [expr {$x + 0.13}] [expr {$yhi + 0.16}]
            lappend stubs [list $x $ylo $yhi $net]
            continue
        }
        set y0 [level $row $net]
        set xs {}
        foreach point $points {
            lassign $point x y
            cut mcon $x $y 0.085
            cut via1 $x $y0 0.13
            set ylo [expr {min($y, $y0)}]
            set yhi [expr {max($y, $y0)}]
            rect metal1 [expr {$x - 0.13}] [expr {$ylo - 0.16}] [expr {$x + 0.13}] [expr {$yhi + 0.16}]
            lappend stubs [list $x $ylo $yhi $net]
            lappend xs $x
        }
        if {[info exists extras($row,$net,$y0)]} {
            lappend xs {*}$extras($row,$net,$y0)
        }
        # Narrow tracks widen only at their vias, to keep their capacitance down.
        foreach x $xs {
            rect metal2 [expr {$x - 0.16}] [expr {$y0 - 0.13}] [expr {$x + 0.16}] [expr {$y0 + 0.13}]
        }
        set xlo [tcl::mathfunc::min {*}$xs]
        set xhi [tcl::mathfunc::max {*}$xs]
        rect metal2 $xlo [expr {$y0 - 0.07}] $xhi [expr {$y0 + 0.07}]
        lappend tracks [list $y0 $xlo $xhi $net]
        set ::spans($row,$net,$y0) [list $xlo $xhi]
    }

    # Check that stubs of one column and tracks of one height keep apart
    set stubs [lsort -real -index 1 $stubs]
    foreach a $stubs {
        foreach b $stubs {
            lassign $a xa loa hia neta
            lassign $b xb lob hib netb
            if {$neta ne $netb && abs($xa - $xb) < 0.39 && $lob > $loa - 1e-6 && $lob < $hia + 0.46 - 1e-6} {
                error "sar_clkgen: stubs of $neta and $netb meet at x $xa in row $row"
            }
        }
    }
    foreach a $tracks {
        foreach b $tracks {
            lassign $a ya loa hia neta
            lassign $b yb lob hib netb
            if {$neta ne $netb && abs($ya - $yb) < 0.39 && $lob > $loa - 1e-6 && $lob < $hia + 0.46 - 1e-6} {
                error "sar_clkgen: tracks of $neta and $netb meet at y $ya in row $row"
            }
        }
    }
}

# Riser on metal 3 joining a net's tracks in several rows, at a cell's x
# Each place is {row frame height}; the track there is stretched to reach the riser.
proc riser {net x places} {
    global extras
    set ys {}
    foreach place $places {
        lassign $place row frame y
        set ::frame $frame
        set local [expr {($x - [lindex $frame 0]) / [lindex $frame 2]}]
        lappend extras($row,$net,$y) $local
        lappend ys [globaly $y]
    }
    lappend ::risers [list $net $x $ys]
}

# Draw the risers once every track is in place
proc drawrisers {} {
    set ::frame {0 0 1 1}
    foreach item $::risers {
        lassign $item net x ys
        foreach y $ys {
            cut via2 $x $y 0.14
            rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
        }
        set ylo [tcl::mathfunc::min {*}$ys]
        set yhi [tcl::mathfunc::max {*}$ys]
        rect metal3 [expr {$x - 0.17}] [expr {$ylo - 0.17}] [expr {$x + 0.17}] [expr {$yhi + 0.17}]
    }
}

# Rail with its taps, centred at y across the cell
proc rail {kind y width} {
    set ::frame {0 0 1 1}
    set implant [expr {$kind eq "VSS" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "VSS" ? "psc" : "nsc"}]
    rect $implant 0.18 [expr {$y - 0.14}] [expr {$width - 0.18}] [expr {$y + 0.14}]
    rect li 0.0 [expr {$y - 0.165}] $width [expr {$y + 0.165}]
    rect metal1 0.0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
    for {set x 0.30} {$x + 0.47 < $width} {set x [expr {$x + 0.5}]} {
        rect $contact $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
}

# Supply strap on metal 3 joining rails of one net
proc strap {x ys} {
    set ::frame {0 0 1 1}
    foreach y $ys {
        cut via1 $x $y 0.13
        cut via2 $x $y 0.14
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    }
    set ylo [tcl::mathfunc::min {*}$ys]
    set yhi [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - 0.17}] [expr {$ylo - 0.17}] [expr {$x + 0.17}] [expr {$yhi + 0.17}]
}

# Front end
# Input buffers, the window-opening delay (OPEN, CLKLATE), the RSTL pulse, RST and RSTN, the
# SETTLE delay and the state clock (STEP) on the left; then the DONE stage, the DONE gate (ALLOW)
# and the READY and CKC gates, so that DONE lowers ALLOW through short wires.
set frontleft {
    {0.6 {{CLK CLK 1.0 1.8} {CLKB CLKB 1.0 2.0}}
         {{CLKB CLKB} {VSS VDD} {CLKP CLKP}}}
    {0.6 {{CLKP CLKP 0.42 0.84} {CLKD1 CLKD1 0.42 0.84}}
         {{CLKD1 CLKD1} {VSS VDD} {CLKD2 CLKD2}}}
    {0.6 {{CLKD2 CLKD2 0.42 0.84} {OPEN OPEN 0.42 0.84 0.9}}
         {{OPEN OPEN} {VSS VDD} {CLKD4 CLKD4}}}
    {0.6 {{CLKD4 CLKD4 0.42 0.84 0.9} {CLKD5 CLKD5 0.42 0.84 0.9}}
         {{CLKD5 CLKD5} {VSS VDD} {CLKLATE CLKLATE}}}
    {0.6 {{RSTLB RSTLB 2.0 2.0} {RSTLB RSTLB 2.0 2.0} {CLKLATE CLKLATE 1.5 2.0} {CLKP CLKP 1.5 2.0}}
         {{VSS VDD} {RSTL RSTL} {VSS VDD} {- RSTLB} {RSTLB VDD}}}
    {0.6 {{RSTL RSTL 0.42 0.84 0.5} {RSTD RSTD 1.0 2.0}}
         {{RSTD RSTD} {VSS VDD} {RST RST}}}
    {0.6 {{RST RST 1.0 2.0}}
         {{RSTN RSTN} {VSS VDD}}}
    {0.6 {{VALID VALID 0.42 0.84} {VALIDB VALIDB 0.42 1.68 0.25 0.15}}
         {{VALIDB VALIDB} {VSS VDD} {SET1 SET1}}}
    {0.6 {{SET1 SET1 0.84 0.42 0.15 0.25} {SET2 SET2 0.42 1.68 0.25 0.15}}
         {{SET2 SET2} {VSS VDD} {SETTLE SETTLE}}}
    {0.6 {{VALIDB VALIDB 0.84 0.84} {CLKB CLKB 0.84 0.84} {STEP STEP 1.5 3.0}}
         {{STEP VDD} {- STEP} {VSS VDD} {STEPB STEPB}}}
    {0.6 {{STEPB STEPB 1.5 3.0}}
         {{VSS VDD} {STEPC STEPC}}}
}
set frontright {
    {0.6 {{DONE DONE 0.84 0.84} {DONEB DONEB 0.42 1.0} {OPEN OPEN 0.42 0.42}}
         {{DONEB DONEB} {VSS VDD} {- ALLOWB} {ALLOWB VDD}}}
    {0.6 {{ALLOWB ALLOWB 1.5 0.84}}
         {{VSS VDD} {ALLOW ALLOW}}}
    {0.6 {{VALID VALID 0.84 1.0} {SETTLE SETTLE 0.84 1.0} {ALLOW ALLOW 2.0 3.0} {CLKB CLKB 2.0 3.0} {READY READY 2.0 3.0}}
         {{VSS READY} {READY -} {VSS VDD} {- CKCB} {- VDD} {CKCB CKCB}}}
    {0.6 {{CKCB CKCB 1.665 1.0} {CKCB CKCB 1.665 1.0} {CKCB CKCB 1.665 1.0}}
         {{VSS VDD} {CKC CKC} {VSS VDD} {CKC CKC}}}
}

# Front end tracks
# Heights 0.85 + 0.46 k; nets that overlap get different heights. In the DONE stage STEPB joins
# its gates across the band, so its track must lie at least 0.46 above STEPC's.
foreach {net k} {
    CLKB 0 CKC 0
    CLKP 1 RST 1 ALLOW 1
    OPEN 2 READY 2
    CLKD1 3 CLKD4 3 CLKLATE 3 RSTD 3 RSTN 3 DONE_SA 3 DONEB 3
    CLKD2 4 CLKD5 4 RSTLB 4 VALIDB 4 S0 4 DONE_MAB 4 DONE 4 ALLOWB 4 CKCB 4
    CLK 5 RSTL 5 SET1 5 STEP 5 STEPC 5
    SET2 6 STEPB 6
    VALID 7
    SETTLE 8
    DONE_MA 9
} {
    set levels(front,$net) [expr {0.85 + 0.46 * $k}]
}

# State stage
# Master and slave of one flop of the one-hot chain, clocked by STEPB and STEPC: strip A holds
# the input and feedback gates, the master inverter and the master gate, strip B the slave gates,
# the slave inverter and the output gate. S7 sets on reset, the others clear.
proc stage {output previous} {
    set ma ${output}_MA
    set mab ${output}_MAB
    set mf ${output}_MF
    set sa ${output}_SA
    set sf ${output}_SF
    if {$output eq "S7"} {
        set a [list {STEPC STEPB 0.42 0.42} {STEPB STEPC 0.42 0.42} [list $mab $mab 0.42 0.42] \
            {RST RST 0.42 0.84} [list $ma $ma 0.42 0.84]]
        set anodes [list {VSS VSS} [list $ma $ma] [list $mf $mf] {VSS VDD} [list $mab -] [list VSS $mab]]
        set b [list {STEPB STEPC 0.42 0.42} {STEPC STEPB 0.42 0.42} [list $output $output 0.42 0.42] \
            {RSTN RSTN 0.84 0.84} [list $sa $sa 0.84 0.84]]
        set bnodes [list [list $mab $mab] [list $sa $sa] [list $sf $sf] {VSS VDD} [list - $output] [list $output VDD]]
    } else {
        set a [list {STEPC STEPB 0.42 0.42} {STEPB STEPC 0.42 0.42} [list $mab $mab 0.42 0.42] \
            {RSTN RSTN 0.42 0.42} [list $ma $ma 0.42 0.42]]
        set anodes [list [list $previous $previous] [list $ma $ma] [list $mf $mf] {VSS VDD} [list - $mab] [list $mab VDD]]
        set b [list {STEPB STEPC 0.42 0.42} {STEPC STEPB 0.42 0.42} [list $output $output 0.42 0.42] \
            {RST RST 0.65 1.3} [list $sa $sa 0.65 1.3]]
        set bnodes [list [list $mab $mab] [list $sa $sa] [list $sf $sf] {VSS VDD} [list $output -] [list VSS $output]]
    }
    return [list [list 0.6 $a $anodes] [list 0.6 $b $bnodes]]
}

# Stage row tracks
# STEPC runs on the row of NMOS pads and STEPB on the row of PMOS pads, with no track beside
# either closer than 0.5. RST and RSTN run below the NMOS. Stage outputs and masters' inverted
# nodes share one height over the PMOS, masters and slaves another.
set stagewidth 9.2
set chain {S7 S6 S5 S4 S3 S2 S1 S0}
foreach row {middle top} {
    rowgeometry 0.84 1.3
    set levels($row,RST) 0.85
    set levels($row,RSTN) 1.31
    set levels($row,STEPC) $ypn
    set levels($row,STEPB) $ypp
    foreach output $chain {
        set levels($row,$output) [expr {$pbot + 0.71}]
        set levels($row,${output}_MAB) [expr {$pbot + 0.71}]
        set levels($row,${output}_MA) [expr {$pbot + 1.17}]
        set levels($row,${output}_SA) [expr {$pbot + 1.17}]
    }
}

# Rows
# The middle row is turned round about the rail it shares with the front end, so that its chain
# runs right to left, and the top row turns the chain back.
set left 0.6
rowgeometry 2.0 3.0
set frontvdd $vddc
set framefront [list 0 0 1 1]
rowgeometry 0.84 1.3
set stagevdd $vddc
set frontheight [expr {$frontvdd + $stagevdd}]
set right [expr {$left + 5 * $stagewidth}]
set framemiddle [list $right $frontheight -1 -1]
set frametop [list $left [expr {$frontheight - 0.48}] 1 1]
set height [expr {$frontheight - 0.48 + $stagevdd + 0.32}]

# Front end row
set frame $framefront
rowgeometry 2.0 3.0
set frontend [strips front 0.6 [concat $frontleft [stage DONE S0] $frontright]]

# Cell width
# The front end is longer than the stage rows since the reset delay's gates grew to 0.9 um.
set width [expr {max($right + 0.8, $frontend + 0.6)}]
rect nwell 0.0 [expr {$pbot - 0.18}] $width [expr {$vddc + 0.14}]

# Middle row, S7 to S3
set frame $framemiddle
rowgeometry 0.84 1.3
set x 0.0
set previous VSS
foreach output [lrange $chain 0 4] {
    strips middle $x [stage $output $previous]
    set previous $output
    set x [expr {$x + $stagewidth}]
}
rect nwell [expr {$right - $width}] [expr {$pbot - 0.18}] $right [expr {$vddc + 0.14}]

# Top row, S2 to S0
set frame $frametop
set x 0.0
foreach output [lrange $chain 5 end] {
    strips top $x [stage $output $previous]
    set previous $output
    set x [expr {$x + $stagewidth}]
}
rect nwell [expr {-$left}] [expr {$pbot - 0.18}] [expr {$width - $left}] [expr {$vddc + 0.32}]
puts [format "sar_clkgen: front end %.2f um, stage rows %.2f um" $frontend [expr {5 * $stagewidth}]]

# Risers
# STEPB, STEPC, RST and RSTN rise from the front end to both stage rows, S0 falls to the DONE
# stage, and S3 turns the chain round at the left.
rowgeometry 0.84 1.3
foreach {net x} {STEPB 30.6 STEPC 29.3 RST 15.5 RSTN 16.3} {
    riser $net $x [list [list front $framefront $levels(front,$net)] \
        [list middle $framemiddle $levels(middle,$net)] [list top $frametop $levels(top,$net)]]
}
riser S0 26.2 [list [list front $framefront $levels(front,S0)] [list top $frametop $levels(top,S0)]]
riser S3 $left [list [list middle $framemiddle $levels(middle,S3)] [list top $frametop $levels(top,S3)]]

# Wiring
set frame $framefront
rowgeometry 2.0 3.0
route front
set frame $framemiddle
rowgeometry 0.84 1.3
route middle
set frame $frametop
route top
drawrisers

# Rails
set frame {0 0 1 1}
set vsslow 0.24
set vddlow $frontvdd
set vssmid [expr {$frontheight - 0.24}]
set vddtop [expr {$frontheight - 0.48 + $stagevdd}]
rail VSS $vsslow $width
rail VDD $vddlow $width
rail VSS $vssmid $width
rail VDD $vddtop $width
strap [expr {$width - 0.3}] [list $vsslow $vssmid]
strap [expr {$width - 1.0}] [list $vddlow $vddtop]

# Pins
# Ports keep the schematic's order: CLK VALID CKC S7 S6 S5 S4 S3 S2 S1 S0 DONE RSTL VDD VSS.
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
proc trackpin {name index row frame} {
    set ::frame $frame
    lassign $::spans($row,$name,[level $row $name]) xlo xhi
    set y [level $row $name]
    pin $name $index metal2 [expr {$xlo - 0.16}] [expr {$y - 0.13}] [expr {$xlo + 0.16}] [expr {$y + 0.13}]
}
trackpin CLK 1 front $framefront
trackpin VALID 2 front $framefront
trackpin CKC 3 front $framefront
set index 4
foreach output $chain {
    if {[lsearch [lrange $chain 0 4] $output] >= 0} {
        trackpin $output $index middle $framemiddle
    } else {
        trackpin $output $index top $frametop
    }
    incr index
}
trackpin DONE 12 front $framefront
trackpin RSTL 13 front $framefront
set frame {0 0 1 1}
pin VDD 14 metal1 0.0 [expr {$vddlow - 0.24}] $width [expr {$vddlow + 0.24}]
pin VSS 15 metal1 0.0 [expr {$vsslow - 0.24}] $width [expr {$vsslow + 0.24}]

# Size
puts [format "sar_clkgen: %.2f um x %.2f um" $width $height]

# Files
cd build/layout
save sar_clkgen
gds write sar_clkgen
cd ../..
puts "sar_clkgen: wrote build/layout/sar_clkgen.mag and .gds"
quit -noprompt
