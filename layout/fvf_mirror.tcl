# FVF mirror 1:5 with super-transistor loops and a super-cascode output

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc name_net {name layer x1 y1 x2 y2 {index 0}} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# Trunks: one vertical metal3 line a net, left of the rows. The supplies sit
# between g and the mirror's drains to keep the FVF loop's feedforward low.
set trunk_order {VDD g VSS IIN NB n3 tail n9 nd IOUT v7 y}
set trunk_span [dict create]
proc trunk_x {net} {
    global trunk_order
    set k [lsearch -exact $trunk_order $net]
    if {$k < 0} {
        error "net $net has no trunk"
    }
    return [expr {-2.0 - 1.2 * $k}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Horizontal metal2 from a net's trunk to x_end
proc to_trunk {net y1 y2 x_end} {
    global trunk_span
    set x [trunk_x $net]
    dict lappend trunk_span $net $y1 $y2
    rect m2 [expr {$x - 0.3}] $y1 $x_end $y2
    via2_at $x [expr {($y1 + $y2) / 2.0}]
}

# Contact from li at x y up to metal2 and the trunk
proc li_to_trunk {net x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    to_trunk $net [expr {$y - 0.22}] [expr {$y + 0.22}] [expr {$x + 0.2}]
}

# One row of fingers on a shared diffusion.
# strips: net of every S/D strip; "tie" strips run in li down to tie_y.
# gates: t:NET or b:NET (bar on top or bottom), dl or dr (dummy tied to the
# strip on its left or right, through a poly contact below).
# rails: {net y1 y2} metal2 rails relative to y0, each run to its trunk.
proc mos_row {x0 y0 w l kind strips gates rails {tie_y 0}} {
    switch $kind {
        p { set diff pdiff; set fet pfetlvt; set cont pdc }
        n { set diff ndiff; set fet nfet; set cont ndc }
        nlvt { set diff ndiff; set fet nfetlvt; set cont ndc }
    }
    set nf [llength $gates]
    if {[llength $strips] != $nf + 1} {
        error "[llength $strips] strips for $nf fingers"
    }
    set sd 0.29
    set pitch [expr {$l + $sd}]
    set x1 [expr {$x0 + $nf * $l + ($nf + 1) * $sd}]
    set y1 [expr {$y0 + $w}]
    rect $diff $x0 $y0 $x1 $y1

    # metal1 strips reach every rail, inside the diffusion or below it
    set m1_lo [expr {$y0 + 0.04}]
    foreach rail $rails {
        lassign $rail net r1 r2
        set m1_lo [expr {min($m1_lo, $y0 + $r1 - 0.1)}]
    }

    # S/D strips
    set k 0
    foreach net $strips {
        set cx [expr {$x0 + $k * $pitch + 0.06}]
        rect $cont $cx [expr {$y0 + 0.06}] [expr {$cx + 0.17}] [expr {$y1 - 0.06}]
        rect li $cx [expr {$y0 - 0.02}] [expr {$cx + 0.17}] [expr {$y1 + 0.02}]
        if {$net eq "tie"} {
            rect li $cx $tie_y [expr {$cx + 0.17}] $y0
        } else {
            rect mcon $cx [expr {$y0 + 0.10}] [expr {$cx + 0.17}] [expr {$y1 - 0.10}]
            rect m1 [expr {$cx - 0.045}] $m1_lo [expr {$cx + 0.215}] [expr {$y1 - 0.04}]
            foreach rail $rails {
                lassign $rail rnet r1 r2
                if {$rnet eq $net} {
                    rect via1 [expr {$cx - 0.045}] [expr {$y0 + $r1 + 0.09}] \
                        [expr {$cx + 0.215}] [expr {$y0 + $r2 - 0.09}]
                }
            }
        }
        incr k
    }
    foreach rail $rails {
        lassign $rail net r1 r2
        to_trunk $net [expr {$y0 + $r1}] [expr {$y0 + $r2}] $x1
    }

    # fingers
    set k 0
    foreach gate $gates {
        set gx [expr {$x0 + $sd + $k * $pitch}]
        set gx2 [expr {$gx + $l}]
        switch -glob $gate {
            t:* { set p1 [expr {$y0 - 0.13}]; set p2 [expr {$y1 + 0.85}] }
            default { set p1 [expr {$y0 - 0.85}]; set p2 [expr {$y1 + 0.13}] }
        }
        rect poly $gx $p1 $gx2 $p2
        rect $fet $gx $y0 $gx2 $y1
        if {$gate eq "dl" || $gate eq "dr"} {
            set pcx [expr {$gx + $l / 2.0 - 0.085}]
            rect pc $pcx [expr {$y0 - 0.71}] [expr {$pcx + 0.17}] [expr {$y0 - 0.54}]
            if {$gate eq "dl"} {
                set cx [expr {$gx - $sd + 0.06}]
                rect li $cx [expr {$y0 - 0.79}] [expr {$pcx + 0.25}] [expr {$y0 - 0.46}]
            } else {
                set cx [expr {$gx2 + 0.06}]
                rect li [expr {$pcx - 0.08}] [expr {$y0 - 0.79}] [expr {$cx + 0.17}] [expr {$y0 - 0.46}]
            }
            rect li $cx [expr {$y0 - 0.79}] [expr {$cx + 0.17}] $y0
        }
        incr k
    }

    # gate bars: poly groups of consecutive fingers, one metal1 bar a side
    foreach side {t b} {
        if {$side eq "t"} {
            set bar [expr {$y1 + 0.4}]
        } else {
            set bar [expr {$y0 - 0.85}]
        }
        set first -1
        set last -1
        set bar_net ""
        set group_start -1
        for {set k 0} {$k <= $nf} {incr k} {
            set gate [expr {$k < $nf ? [lindex $gates $k] : ""}]
            set on [string match $side:* $gate]
            if {$on} {
                set net [string range $gate 2 end]
                if {$bar_net ne "" && $bar_net ne $net} {
                    error "two gate nets on one side of a row"
                }
                set bar_net $net
                if {$first < 0} { set first $k }
                set last $k
                if {$group_start < 0} { set group_start $k }
            } elseif {$group_start >= 0} {
                set gx1 [expr {$x0 + $sd + $group_start * $pitch}]
                set gx2 [expr {$x0 + $sd + ($k - 1) * $pitch + $l}]
                rect poly $gx1 $bar $gx2 [expr {$bar + 0.45}]
                rect pc [expr {$gx1 + 0.08}] [expr {$bar + 0.14}] [expr {$gx2 - 0.08}] [expr {$bar + 0.31}]
                rect li $gx1 [expr {$bar + 0.14}] $gx2 [expr {$bar + 0.31}]
                rect mcon [expr {$gx1 + 0.08}] [expr {$bar + 0.14}] [expr {$gx2 - 0.08}] [expr {$bar + 0.31}]
                set group_start -1
            }
        }
        if {$first >= 0} {
            set bx1 [expr {$x0 + $sd + $first * $pitch}]
            set bx2 [expr {$x0 + $sd + $last * $pitch + $l}]
            rect m1 $bx1 [expr {$bar + 0.08}] $bx2 [expr {$bar + 0.37}]
            rect via1 [expr {$bx1 + 0.1}] [expr {$bar + 0.095}] [expr {$bx1 + 0.36}] [expr {$bar + 0.355}]
            to_trunk $bar_net $bar [expr {$bar + 0.45}] [expr {$bx1 + 0.41}]
        }
    }
    return $x1
}

# Tap strip across a region, tied to its net's trunk at the left end
proc tap_strip {kind net x1 x2 y} {
    if {$kind eq "p"} {
        set tap psd; set cont psc
    } else {
        set tap nsd; set cont nsc
    }
    rect $tap $x1 $y [expr {$x2}] [expr {$y + 0.5}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y + 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.335}]
    rect li [expr {$x1 + 0.04}] [expr {$y + 0.08}] [expr {$x2 - 0.04}] [expr {$y + 0.42}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y + 0.165}] [expr {$x1 + 1.0}] [expr {$y + 0.335}]
    rect m1 [expr {$x1 + 0.06}] [expr {$y + 0.105}] [expr {$x1 + 1.06}] [expr {$y + 0.395}]
    rect via1 [expr {$x1 + 0.4}] [expr {$y + 0.12}] [expr {$x1 + 0.66}] [expr {$y + 0.38}]
    to_trunk $net $y [expr {$y + 0.5}] [expr {$x1 + 1.0}]
}

load fvf_mirror -silent
snap internal

set width 67.5
set tap_x1 -0.8
set tap_x2 [expr {$width + 0.8}]

# NMOS rows over the substrate, a VSS tap strip under each

set y 0.0
tap_strip p VSS $tap_x1 $tap_x2 $y

# Sinks xnfs and xna, W=2 L=4, rails below
set y0 [expr {$y + 3.1}]
mos_row 0 $y0 2 4 n {y VSS v7} {t:NB t:NB} {{y -2.2 -1.76} {VSS -1.54 -1.1} {v7 -0.88 -0.44}}
set y [expr {$y0 + 2 + 1.3}]
tap_strip p VSS $tap_x1 $tap_x2 $y

# Booster tail xbt, W=4 L=8
set y0 [expr {$y + 1.0}]
mos_row 0 $y0 4 8 n {tail VSS} {t:NB} {{tail 0.4 1.4} {VSS 2.4 3.4}}
set y [expr {$y0 + 4 + 1.3}]
tap_strip p VSS $tap_x1 $tap_x2 $y

# Take-back sink xnc, 4 x 10 um at L=8
set y0 [expr {$y + 1.0}]
mos_row 0 $y0 10 8 n {VSS n3 VSS n3 VSS} {t:NB t:NB t:NB t:NB} {{VSS 1.0 3.0} {n3 6.0 8.0}}
set y [expr {$y0 + 10 + 1.3}]
tap_strip p VSS $tap_x1 $tap_x2 $y

# Booster pair, cross-coupled: xba (A, gate n3) and xbb (B, gate IIN), one
# finger of each per row, dummies on their own diffusion at both ends
proc booster_row {y0 order tie_y} {
    set l 16.0
    set dummy [expr {$l + 0.58}]
    mos_row 0 $y0 8 $l n {tie tie} {dl} {} $tie_y
    set x0 [expr {$dummy + 0.4}]
    if {$order eq "AB"} {
        set x1 [mos_row $x0 $y0 8 $l n {n9 tail nd} {t:n3 b:IIN} \
            {{n9 0.6 2.2} {tail 3.2 4.8} {nd 5.8 7.4}}]
    } else {
        set x1 [mos_row $x0 $y0 8 $l n {nd tail n9} {b:IIN t:n3} \
            {{n9 0.6 2.2} {tail 3.2 4.8} {nd 5.8 7.4}}]
    }
    mos_row [expr {$x1 + 0.4}] $y0 8 $l n {tie tie} {dl} {} $tie_y
}
set y0 [expr {$y + 1.8}]
booster_row $y0 AB [expr {$y + 0.1}]
set y [expr {$y0 + 8 + 1.3}]
tap_strip p VSS $tap_x1 $tap_x2 $y
set y0 [expr {$y + 1.8}]
booster_row $y0 BA [expr {$y + 0.1}]
set y [expr {$y0 + 8 + 1.3}]
tap_strip p VSS $tap_x1 $tap_x2 $y

# FVF bias sink xn1, W=16 L=16; the DNW follower sits to its
# right, 4.5 um clear of the PMOS n-well
set y0 [expr {$y + 1.3}]
mos_row 0 $y0 16 16 n {g VSS} {t:NB} {{g 0.5 1.5} {VSS 2.0 3.0}}
set y_xn1 $y0
set y [expr {$y0 + 16 + 1.3}]
tap_strip p VSS $tap_x1 $tap_x2 $y
set y_nmos_top [expr {$y + 0.5}]

# Follower xnf, W=6 L=1 LVT, in an isolated p-well over deep n-well with its
# body on its source y; the n-well ring is tied to VDD
set dnw_x1 22.0
set dnw_y1 [expr {$y_xn1 + 0.5}]
set dnw_x2 31.0
set dnw_y2 [expr {$y_xn1 + 13.5}]
rect dnwell $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2
foreach {a b c d} [list \
        [expr {$dnw_x1 - 0.4}] [expr {$dnw_y1 - 0.4}] [expr {$dnw_x2 + 0.4}] [expr {$dnw_y1 + 1.03}] \
        [expr {$dnw_x1 - 0.4}] [expr {$dnw_y2 - 1.03}] [expr {$dnw_x2 + 0.4}] [expr {$dnw_y2 + 0.4}] \
        [expr {$dnw_x1 - 0.4}] [expr {$dnw_y1 - 0.4}] [expr {$dnw_x1 + 1.03}] [expr {$dnw_y2 + 0.4}] \
        [expr {$dnw_x2 - 1.03}] [expr {$dnw_y1 - 0.4}] [expr {$dnw_x2 + 0.4}] [expr {$dnw_y2 + 0.4}]] {
    rect nwell $a $b $c $d
}
rect pwell [expr {$dnw_x1 + 1.03}] [expr {$dnw_y1 + 1.03}] [expr {$dnw_x2 - 1.03}] [expr {$dnw_y2 - 1.03}]
set ring_x [expr {$dnw_x1 + 0.05}]
rect nsd $ring_x [expr {$dnw_y1 + 0.5}] [expr {$ring_x + 0.5}] [expr {$dnw_y2 - 0.5}]
rect nsc [expr {$ring_x + 0.165}] [expr {$dnw_y1 + 0.62}] [expr {$ring_x + 0.335}] [expr {$dnw_y2 - 0.62}]
rect li [expr {$ring_x + 0.08}] [expr {$dnw_y1 + 0.54}] [expr {$ring_x + 0.42}] [expr {$dnw_y2 - 0.54}]
li_to_trunk VDD [expr {$ring_x + 0.25}] [expr {$y_xn1 + 4.0}]

set y0 [expr {$y_xn1 + 4.5}]
set x_nf [mos_row 25.0 $y0 6 1 nlvt {VDD y} {t:IIN} {{VDD 0.5 1.7} {y 3.0 4.2}}]
set tap_x [expr {$x_nf + 0.4}]
rect psd $tap_x $y0 [expr {$tap_x + 0.5}] [expr {$y0 + 6}]
rect psc [expr {$tap_x + 0.165}] [expr {$y0 + 0.12}] [expr {$tap_x + 0.335}] [expr {$y0 + 5.88}]
rect li [expr {$tap_x + 0.165}] [expr {$y0 + 0.04}] [expr {$tap_x + 0.335}] [expr {$y0 + 5.96}]
rect li [expr {$x_nf - 0.23}] [expr {$y0 + 2.5}] [expr {$tap_x + 0.335}] [expr {$y0 + 2.84}]

# PMOS rows in one n-well, a VDD tap strip between rows

set y [expr {$y_nmos_top + 1.2}]
set nwell_y1 [expr {$y - 0.6}]
tap_strip n VDD $tap_x1 $tap_x2 $y

# FVF device xp3, 2 x 8 um at L=0.5
set y0 [expr {$y + 1.0}]
mos_row 0 $y0 8 0.5 p {IIN g IIN} {t:v7 t:v7} {{IIN 1.0 3.0} {g 5.0 7.0}}
set y [expr {$y0 + 8 + 1.3}]
tap_strip n VDD $tap_x1 $tap_x2 $y

# Loop amplifier xpa, W=0.7 L=1, rails below
set y0 [expr {$y + 2.4}]
mos_row 0 $y0 0.7 1 p {v7 VDD} {t:y} {{v7 -1.6 -1.16} {VDD -0.94 -0.5}}
set y [expr {$y0 + 0.7 + 1.3}]
tap_strip n VDD $tap_x1 $tap_x2 $y

# Mirror array, xp1 (A, to IIN) and xp2a..xp2e (B, to n3): four rows of
# twelve drains, two fingers each, A placed point-symmetric about the centre
set array_a {{0 3} {0 8} {1 1} {1 10} {2 1} {2 10} {3 3} {3 8}}
for {set row 0} {$row < 4} {incr row} {
    set strips {VDD VDD}
    set gates {dl}
    for {set j 0} {$j < 12} {incr j} {
        if {[lsearch -exact $array_a [list $row $j]] >= 0} {
            lappend strips IIN VDD
        } else {
            lappend strips n3 VDD
        }
        lappend gates t:g t:g
    }
    lappend strips VDD
    lappend gates dr
    set y0 [expr {$y + 1.5}]
    # VDD rail on top, next to the gate bar
    mos_row 0 $y0 7.5 2.0 p $strips $gates {{IIN 0.3 0.9} {n3 2.0 4.0} {VDD 5.0 7.2}}
    set y [expr {$y0 + 7.5 + 1.3}]
    tap_strip n VDD $tap_x1 $tap_x2 $y
}

# Gate line capacitor xcg, 4 x 10 um at L=10
set y0 [expr {$y + 1.0}]
mos_row 0 $y0 10 10 p {VDD VDD VDD VDD VDD} {t:g t:g t:g t:g} {{VDD 4.0 6.0}}
set y [expr {$y0 + 10 + 1.3}]
tap_strip n VDD $tap_x1 $tap_x2 $y

# Cascode xp10, 80 fingers of 10 um at L=0.35
set strips {n3}
set gates {}
for {set k 0} {$k < 40} {incr k} {
    lappend strips IOUT n3
    lappend gates t:n9 t:n9
}
set y0 [expr {$y + 1.0}]
mos_row 0 $y0 10 0.35 p $strips $gates {{n3 1.0 4.0} {IOUT 6.0 9.0}}
set y [expr {$y0 + 10 + 1.3}]
tap_strip n VDD $tap_x1 $tap_x2 $y

# Booster loads xm1 (diode) and xm2, 4 x 8 um each at L=1
set y0 [expr {$y + 1.0}]
mos_row 0 $y0 8 1 p {VDD nd VDD nd VDD n9 VDD n9 VDD} \
    {t:nd t:nd t:nd t:nd t:nd t:nd t:nd t:nd} {{VDD 0.6 2.2} {nd 3.2 4.8} {n9 5.8 7.4}}
set y [expr {$y0 + 8 + 1.3}]
tap_strip n VDD $tap_x1 $tap_x2 $y

set nwell_y2 [expr {$y + 1.1}]
rect nwell [expr {$tap_x1 - 0.6}] $nwell_y1 [expr {$tap_x2 + 0.6}] $nwell_y2

# MIM capacitors above the rows: xc9 (n9 to VDD, 31.5 um) and xc7 (v7 to VSS, 9.85 um)
set y_cap [expr {$nwell_y2 + 7.0}]
proc mim {name x y size top bottom stub_top stub_bottom} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size wmax $size lmax $size

    # bottom plate: metal3 tab down to a metal2 stub
    rect m3 [expr {$x + 1.0}] $stub_bottom [expr {$x + 2.0}] [expr {$y + 0.5}]
    via2_at [expr {$x + 1.5}] [expr {$stub_bottom + 0.25}]
    to_trunk $bottom $stub_bottom [expr {$stub_bottom + 0.5}] [expr {$x + 2.0}]

    # top plate: metal4 tab past the plate's edge, via3 to metal3, then metal2
    # (metal3 keeps 1.34 um from the MIM)
    rect m4 [expr {$x + 4.0}] [expr {$y - 2.4}] [expr {$x + 5.0}] [expr {$y + 1.5}]
    rect via3 [expr {$x + 4.3}] [expr {$y - 2.3}] [expr {$x + 4.7}] [expr {$y - 1.9}]
    rect m3 [expr {$x + 4.0}] $stub_top [expr {$x + 5.0}] [expr {$y - 1.8}]
    via2_at [expr {$x + 4.5}] [expr {$stub_top + 0.25}]
    to_trunk $top $stub_top [expr {$stub_top + 0.5}] [expr {$x + 5.0}]
}
mim xc9 10.0 $y_cap 31.5 n9 VDD [expr {$y_cap - 3.0}] [expr {$y_cap - 2.0}]
mim xc7 46.0 $y_cap 9.85 v7 VSS [expr {$y_cap - 5.0}] [expr {$y_cap - 4.0}]

# Trunks, each as long as its taps, labelled; the ports in the schematic's order
set ports {VDD 1 VSS 2 IIN 3 IOUT 4 NB 5}
foreach net $trunk_order {
    set x [trunk_x $net]
    set span [lsort -real [dict get $trunk_span $net]]
    set bottom [expr {[lindex $span 0] - 0.3}]
    set top [expr {[lindex $span end] + 0.3}]
    rect m3 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
    set index [expr {[dict exists $ports $net] ? [dict get $ports $net] : 0}]
    name_net $net m3 [expr {$x - 0.3}] [expr {$top - 1.0}] [expr {$x + 0.3}] $top $index
}

select top cell
gds write build/gds/fvf_mirror.gds
quit -noprompt
