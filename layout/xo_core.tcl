# Pierce core: common-source NMOS and its poly bias resistor

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

# S/D strip: diffusion contact, li, mcon and a metal1 strip wide enough for via1
proc sd_strip {cont x y1 y2} {
    rect $cont $x [expr {$y1 + 0.06}] [expr {$x + 0.17}] [expr {$y2 - 0.06}]
    rect li $x [expr {$y1 - 0.02}] [expr {$x + 0.17}] [expr {$y2 + 0.02}]
    rect mcon $x [expr {$y1 + 0.10}] [expr {$x + 0.17}] [expr {$y2 - 0.10}]
    rect m1 [expr {$x - 0.045}] [expr {$y1 + 0.04}] [expr {$x + 0.215}] [expr {$y2 - 0.04}]
}

proc via1 {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
}

# One row of gate fingers on a shared diffusion, gates tied by a poly bar on top.
# Returns the x of every S/D strip, source first.
proc finger_row {x0 y0 nf w l diff fet cont} {
    set sd 0.29
    set pitch [expr {$l + $sd}]
    set x1 [expr {$x0 + $nf * $l + ($nf + 1) * $sd}]
    set y1 [expr {$y0 + $w}]
    rect $diff $x0 $y0 $x1 $y1
    set bar [expr {$y1 + 0.25}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x0 + $sd + $i * $pitch}]
        rect poly $gx [expr {$y0 - 0.13}] [expr {$gx + $l}] $bar
        rect $fet $gx $y0 [expr {$gx + $l}] $y1
    }
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x0 + $i * $pitch + 0.06}]
        sd_strip $cont $cx $y0 $y1
        lappend strips $cx
    }

    # gate bar: poly, contact, li and metal1
    rect poly $x0 $bar $x1 [expr {$bar + 0.45}]
    rect pc [expr {$x0 + 0.08}] [expr {$bar + 0.14}] [expr {$x1 - 0.08}] [expr {$bar + 0.31}]
    rect li $x0 [expr {$bar + 0.14}] $x1 [expr {$bar + 0.31}]
    rect mcon [expr {$x0 + 0.08}] [expr {$bar + 0.14}] [expr {$x1 - 0.08}] [expr {$bar + 0.31}]
    rect m1 $x0 [expr {$bar + 0.08}] $x1 [expr {$bar + 0.37}]
    return $strips
}

# Tap ring with li and metal1 around the area x1 y1 x2 y2
proc tap_ring {tap cont x1 y1 x2 y2} {
    foreach {out in} {0.41 0 0.37 0.04 0.35 0.06} layer [list $tap li m1] {
        rect $layer [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y1 - $in}]
        rect $layer [expr {$x1 - $out}] [expr {$y2 + $in}] [expr {$x2 + $out}] [expr {$y2 + $out}]
        rect $layer [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x1 - $in}] [expr {$y2 + $out}]
        rect $layer [expr {$x2 + $in}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y2 + $out}]
    }
    foreach layer [list $cont mcon] {
        rect $layer [expr {$x1 - 0.29}] [expr {$y1 - 0.29}] [expr {$x2 + 0.29}] [expr {$y1 - 0.12}]
        rect $layer [expr {$x1 - 0.29}] [expr {$y2 + 0.12}] [expr {$x2 + 0.29}] [expr {$y2 + 0.29}]
        rect $layer [expr {$x1 - 0.29}] [expr {$y1 + 0.1}] [expr {$x1 - 0.12}] [expr {$y2 - 0.1}]
        rect $layer [expr {$x2 + 0.12}] [expr {$y1 + 0.1}] [expr {$x2 + 0.29}] [expr {$y2 - 0.1}]
    }
}

load xo_core -silent
snap internal

# Core device, 30 fingers of 8 um at L=0.25
set w 8.0
set strips [finger_row 0 0 30 $w 0.25 ndiff nfet ndc]
set x_end [expr {30 * 0.25 + 31 * 0.29}]

# sources to the VSS rail, drains to the XO rail, both in metal2 over the device
set vss_y1 0.6
set vss_y2 3.2
set xo_y1 4.8
set xo_y2 7.4
foreach x $strips k [lsearch -all $strips *] {
    if {$k % 2 == 0} {
        via1 [expr {$x - 0.045}] [expr {$vss_y1 + 0.2}] [expr {$x + 0.215}] [expr {$vss_y2 - 0.2}]
    } else {
        via1 [expr {$x - 0.045}] [expr {$xo_y1 + 0.2}] [expr {$x + 0.215}] [expr {$xo_y2 - 0.2}]
    }
}
rect m2 -1.5 $vss_y1 $x_end $vss_y2
rect m2 0 $xo_y1 [expr {$x_end + 3.0}] $xo_y2

# body ring to VSS
tap_ring ptap psc -0.6 -0.6 [expr {$x_end + 0.6}] [expr {$w + 1.4}]
via1 -0.94 [expr {$vss_y1 + 0.2}] -0.68 [expr {$vss_y2 - 0.2}]

# Bias resistor: six 8.75 um segments of res_high_po in series, XI to XO
set rl 8.75
box 20um -1um 20um -1um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrb w 0.35 l $rl nx 6 guard 1

# The generated segments end in metal1 pads, 0.83 um apart
proc pad {i end} {
    global rx ry rl
    set x [expr {$rx + 0.615 + 0.83 * $i}]
    if {$end eq "bottom"} {
        return [list $x [expr {$ry + 0.595}] [expr {$x + 0.25}] [expr {$ry + 2.7}]]
    }
    return [list $x [expr {$ry + $rl + 2.59}] [expr {$x + 0.25}] [expr {$ry + $rl + 4.695}]]
}

proc join_pads {i end} {
    lassign [pad $i $end] x1 y1
    lassign [pad [expr {$i + 1}] $end] - - x2 y2
    if {$end eq "bottom"} {
        rect m1 $x1 $y1 $x2 [expr {$y1 + 0.5}]
    } else {
        rect m1 $x1 [expr {$y2 - 0.5}] $x2 $y2
    }
}

set rx 20.0
set ry -1.0
set top [expr {$ry + $rl}]
join_pads 0 bottom
join_pads 1 top
join_pads 2 bottom
join_pads 3 top
join_pads 4 bottom

# XI: gate bar up through metal2 to the first segment
set bar_y [expr {$w + 0.25}]
via1 15.5 [expr {$bar_y + 0.095}] 15.76 [expr {$bar_y + 0.355}]
rect m2 15.45 [expr {$bar_y + 0.05}] 16.05 [expr {$top + 4.6}]
lassign [pad 0 top] x1 y1 x2 y2
rect m1 [expr {$x1 - 0.06}] [expr {$top + 3.5}] [expr {$x2 + 0.06}] $y2
via1 [expr {$x1 - 0.005}] [expr {$top + 3.7}] [expr {$x2 + 0.005}] [expr {$top + 3.96}]
rect m2 15.45 [expr {$top + 3.6}] [expr {$x2 + 0.06}] [expr {$top + 4.6}]

# XO: drain rail under the resistor, up the right side to the last segment
lassign [pad 5 top] x1 y1 x2 y2
rect m2 [expr {$x_end + 3.0}] $xo_y1 27.0 $xo_y2
rect m2 26.3 $xo_y1 27.0 [expr {$top + 4.6}]
rect m1 [expr {$x1 - 0.06}] [expr {$top + 3.5}] [expr {$x2 + 0.06}] $y2
via1 [expr {$x1 - 0.005}] [expr {$top + 3.7}] [expr {$x2 + 0.005}] [expr {$top + 3.96}]
rect m2 [expr {$x1 - 0.06}] [expr {$top + 3.6}] 27.0 [expr {$top + 4.6}]

# resistor ring to the device's body ring
rect li [expr {$x_end + 0.64}] -0.97 20.05 -0.64

# ports
pin XI m2 15.45 9.0 16.05 10.0 1
pin XO m2 26.3 9.0 27.0 10.0 2
pin VSS m1 -0.95 2.0 -0.66 3.0 3

select top cell
gds write build/gds/xo_core.gds
quit -noprompt
