# ============================================================================
# biafad_fcore.tcl   draws the folder-and-interpolator core in Magic
# ============================================================================
# usage: make layout, which runs Magic on this script in build/layout
# Writes biafad_fcore.gds and the cells' .mag files into the working folder.
# Devices come from the kit's own generators; placement and wiring are drawn
# here. Lengths are in um, and every coordinate of a row is taken from its
# base.

snap internal

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc i {v} { return [expr {round($v / 0.005)}] }

proc rect {layer x0 y0 x1 y1} {
    box [i [expr {min($x0,$x1)}]] [i [expr {min($y0,$y1)}]] [i [expr {max($x0,$x1)}]] [i [expr {max($y0,$y1)}]]
    paint $layer
}

# centred square pads and a contact; sizes keep every cut's enclosure
proc pad {layer x y s} { set h [expr {$s / 2.0}]; rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc via1 {x y} { pad metal1 $x $y 0.32; pad metal2 $x $y 0.32; pad via1 $x $y 0.26 }
proc via2 {x y} { pad metal2 $x $y 0.37; pad metal3 $x $y 0.37; pad via2 $x $y 0.28 }
proc via3 {x y} { pad metal3 $x $y 0.4;  pad metal4 $x $y 0.4;  pad via3 $x $y 0.32 }

# wires by centre line and width
proc hwire {layer x0 x1 y w} { rect $layer $x0 [expr {$y - $w/2.0}] $x1 [expr {$y + $w/2.0}] }
proc vwire {layer x y0 y1 w} { rect $layer [expr {$x - $w/2.0}] $y0 [expr {$x + $w/2.0}] $y1 }

# substrate tap strip on AVSS metal1, y0 to y0 + 1
proc taprail {x0 x1 y0} {
    rect metal1 $x0 $y0 $x1 [expr {$y0 + 1.0}]
    box [i [expr {$x0 + 0.3}]] [i [expr {$y0 + 0.25}]] [i [expr {$x1 - 0.3}]] [i [expr {$y0 + 0.75}]]
    sky130::subconn_draw
    rect viali [expr {$x0 + 0.5}] [expr {$y0 + 0.415}] [expr {$x1 - 0.5}] [expr {$y0 + 0.585}]
}

# kit device with its centre at x y
proc device {gen name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move [expr {[i $x] - ($x0 + $x1) / 2}] [expr {[i $y] - ($y0 + $y1) / 2}]
    select clear
}

# instance of a cell of this script with its origin at x y
proc place {cell name x y} {
    global cell_box
    box 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] x0 y0
    lassign $cell_box($cell) cx0 cy0
    move [expr {[i $x] + $cx0 - $x0}] [expr {[i $y] + $cy0 - $y0}]
    select clear
}

# vertical substrate tap strip on AVSS metal1, centred on x
proc vtap {x y0 y1} {
    rect metal1 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    box [i [expr {$x - 0.15}]] [i [expr {$y0 + 0.3}]] [i [expr {$x + 0.15}]] [i [expr {$y1 - 0.3}]]
    sky130::subconn_draw
    rect viali [expr {$x - 0.085}] [expr {$y0 + 0.5}] [expr {$x + 0.085}] [expr {$y1 - 0.5}]
}

proc label_port {name layer x y} {
    box [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Folder f is row f, ten pair columns and an eleventh column for its offset
# tail, then its load. The interpolator stands right of the loads.

set pitch     20.0
set row       73.0
set pair_y    51.5
set xa_y      70.0
set xb_y      71.2
set vbn_y     30.2
set ena_y     7.4
set load_x    [expr {11 * $pitch}]
set core_top  292.0

# Ten fingers of 30 by 0.25, ABBA along the drain strips so both devices
# share one centroid. Few wide fingers keep the extracted core's device count
# near the schematic's: per-finger devices made the DC sweep seven times
# slower.
set fingers   10
set finger_w  30.0
set drains    {A B B A}

# gate lines: rows 0 and 1 from the bottom edge, 2 and 3 from the top;
# rows 1 and 2 cross a neighbour on the outer pair of tracks
proc gate_track {f} { return [expr {$f == 1 || $f == 2 ? 7.0 : 3.0}] }

# Fine taps on the loads' outputs, from the row's base, and the first string
# column. A B tap sits a step below its A tap so a pair's lines barely couple.
set tap_top    63.0
set tap_bottom 37.5
set tap_step   8.5
set column_a   [expr {$load_x + 26.5}]

# ----------------------------------------------------------------------------
# Pair cell
# ----------------------------------------------------------------------------
# One diffusion: a dummy finger at each end with gate, drain and source on
# VS, and the pair's fingers sharing the source strips. Finger j has its gate
# contact on top when j is even. Tap strips on both sides hold the substrate.

proc draw_pair {} {
    global pair_y drains fingers finger_w
    set y  $pair_y
    set hh [expr {$finger_w / 2.0}]
    set mid [expr {$fingers / 2.0}]
    # metal1 only over the middle 6 um of each strip: full-length strips
    # coupled 17 fF from each drain to VS and slowed the source in hold
    device sky130_fd_pr__nfet_01v8_lvt dev 10 $y w $finger_w l 0.25 nf $fingers guard 0 full_metal 1 \
        viasrc 20 viadrn 20
    vtap 6.0 33.0 [expr {$y + $hh + 2.2}]
    vtap 14.0 33.0 [expr {$y + $hh + 2.2}]

    # straps: gates above and below, source and drains across the middle
    set gap_a [expr {$hh + 1.25}]
    set gap_b [expr {$hh + 2.05}]
    # Each strap runs only over the fingers it joins, and A's gates are
    # joined on the left, B's on the right, to keep the floating gates'
    # wiring and their coupling to each other small.
    foreach {net sy x0 x1 w} [list ga_b -$gap_a 7.0 12.05 0.3  gb_b -$gap_b 9.0 13.0 0.3 \
                                   ga_t  $gap_a 7.0 12.05 0.3  gb_t  $gap_b 9.0 13.0 0.3 \
                                   vs 0.0 7.1 12.9 0.4  da 1.8 5.0 12.0 0.4  db -1.8 8.0 15.0 0.4] {
        hwire metal2 $x0 $x1 [expr {$y + $sy}] $w
        set strap($net) [expr {$y + $sy}]
    }

    # source strips, outer strips included
    for {set s 0} {$s <= $fingers} {incr s} {
        set x [expr {10 + ($s - $mid) * 0.54}]
        if {$s % 2 == 1 || $s == 0 || $s == $fingers} {
            via1 $x $strap(vs)
        } else {
            set dev [lindex $drains [expr {$s / 2 - 1}]]
            via1 $x $strap([string tolower d$dev])
        }
    }

    # gates by finger
    for {set j 2} {$j < $fingers} {incr j} {
        set x [expr {10 + ($j - $mid - 0.5) * 0.54}]
        set dev [string tolower [lindex $drains [expr {$j / 2 - 1}]]]
        if {$j % 2 == 0} {
            set to $strap(g${dev}_t); vwire metal1 $x [expr {$y + $hh + 0.16}] [expr {$to + 0.16}] 0.32
        } else {
            set to $strap(g${dev}_b); vwire metal1 $x [expr {$to - 0.16}] [expr {$y - $hh - 0.16}] 0.32
        }
        via1 $x $to
    }

    # dummy gates to their outer strips
    set left  [expr {10 - $mid * 0.54}]
    set right [expr {10 + $mid * 0.54}]
    rect metal1 [expr {$left - 0.115}] [expr {$y - $hh - 0.39}] [expr {$left + 0.28}] [expr {$y - $hh + 0.15}]
    rect metal1 [expr {$left - 0.115}] [expr {$y - $hh - 0.39}] [expr {$left + 0.115}] [expr {$y - 2.9}]
    rect metal1 [expr {$right - 0.28}] [expr {$y + $hh - 0.15}] [expr {$right + 0.115}] [expr {$y + $hh + 0.39}]
    rect metal1 [expr {$right - 0.115}] [expr {$y + 2.9}] [expr {$right + 0.115}] [expr {$y + $hh + 0.39}]

    # vertical joins: gates A at 7, B at 13, drains at 5 and 15, source at 10
    vwire metal3 7.0 $strap(ga_b) $strap(ga_t) 0.3
    via2 7.0 $strap(ga_b); via2 7.0 $strap(ga_t)
    vwire metal3 13.0 $strap(gb_b) $strap(gb_t) 0.3
    via2 13.0 $strap(gb_b); via2 13.0 $strap(gb_t)
    global xb_y
    set top [expr {$xb_y + 0.3}]
    via2 5.0 $strap(da); vwire metal3 5.0 $strap(da) $top 0.3
    via2 15.0 $strap(db); vwire metal3 15.0 $strap(db) $top 0.3
    via2 10.0 $strap(vs)
}

# ----------------------------------------------------------------------------
# Tail array
# ----------------------------------------------------------------------------
# One tail a column: MT (two fingers of 5 by 1) feeds the pair's source from
# its middle strip, RD (1.41 by 25) degenerates it, MPD cuts it in power-down.

proc draw_tail {n x0 y0} {
    global vbn_y ena_y
    device sky130_fd_pr__nfet_01v8 mt$n [expr {$x0 + 10}] [expr {$y0 + 26.0}] w 5 l 1 nf 2 guard 0 full_metal 1
    device sky130_fd_pr__res_high_po_1p41 rd$n [expr {$x0 + 2.5}] [expr {$y0 + 16.0}] w 1.41 l 25 guard 0
    device sky130_fd_pr__nfet_01v8 mpd$n [expr {$x0 + 16}] [expr {$y0 + 5.0}] w 2 l 0.15 nf 1 guard 0 full_metal 1

    # drain, up to the pair's source line
    via1 [expr {$x0 + 10}] [expr {$y0 + 27.5}]
    via2 [expr {$x0 + 10}] [expr {$y0 + 27.5}]

    # outer strips to the resistor's upper end
    set vt [expr {$y0 + 24.5}]
    via1 [expr {$x0 + 8.71}] $vt; via1 [expr {$x0 + 11.29}] $vt
    hwire metal2 [expr {$x0 + 2.5}] [expr {$x0 + 11.29}] $vt 0.32
    vwire metal2 [expr {$x0 + 2.5}] $vt [expr {$y0 + 29.5}] 0.32
    via1 [expr {$x0 + 2.5}] [expr {$y0 + 29.5}]

    # gates to the tail line
    foreach dx {-0.645 0.645} {
        vwire metal1 [expr {$x0 + 10 + $dx}] [expr {$y0 + 28.66}] [expr {$y0 + $vbn_y + 0.16}] 0.32
        via1 [expr {$x0 + 10 + $dx}] [expr {$y0 + $vbn_y}]
    }

    # resistor's lower end to the switch
    set vd [expr {$y0 + 2.5}]
    via1 [expr {$x0 + 2.5}] $vd
    hwire metal2 [expr {$x0 + 2.5}] [expr {$x0 + 15.78}] $vd 0.32
    vwire metal2 [expr {$x0 + 15.78}] $vd [expr {$y0 + 4.5}] 0.32
    via1 [expr {$x0 + 15.78}] [expr {$y0 + 4.5}]

    # switch source to AVSS, gate to ENA
    via1 [expr {$x0 + 16.22}] [expr {$y0 + 5.5}]
    vwire metal2 [expr {$x0 + 16.22}] [expr {$y0 + 0.5}] [expr {$y0 + 5.5}] 0.2
    via1 [expr {$x0 + 16.22}] [expr {$y0 + 0.5}]
    vwire metal1 [expr {$x0 + 16}] [expr {$y0 + 6.16}] [expr {$y0 + $ena_y + 0.16}] 0.32
    via1 [expr {$x0 + 16}] [expr {$y0 + $ena_y}]
    rect metal1 [expr {$x0 + 15.855}] [expr {$y0 + 3.3}] [expr {$x0 + 16.145}] [expr {$y0 + 3.84}]
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

proc draw_row {f} {
    global row pitch pair_y xa_y xb_y vbn_y ena_y load_x core_top
    set y0 [expr {$f * $row}]
    set x1 $load_x

    taprail 0 $x1 $y0
    taprail 0 $x1 [expr {$y0 + 32.0}]
    hwire metal2 0 $x1 [expr {$y0 + $vbn_y}] 0.4
    hwire metal2 0 $x1 [expr {$y0 + $ena_y}] 0.4
    hwire metal2 0 [expr {$x1 + 6.8}] [expr {$y0 + $xa_y}] 0.6
    hwire metal2 0 [expr {$x1 + 19.8}] [expr {$y0 + $xb_y}] 0.6

    for {set s 0} {$s < 11} {incr s} {
        set x0 [expr {$s * $pitch}]
        draw_tail $f$s $x0 $y0
        if {$s == 10} {
            # offset tail into XB
            vwire metal3 [expr {$x0 + 10}] [expr {$y0 + 27.5}] [expr {$y0 + $xb_y}] 0.3
            via2 [expr {$x0 + 10}] [expr {$y0 + $xb_y}]
            continue
        }

        place biafad_fcore_pair p$f$s $x0 $y0

        # source line down to the tail
        vwire metal3 [expr {$x0 + 10}] [expr {$y0 + 27.5}] [expr {$y0 + $pair_y}] 0.3

        # drains: odd slices put A on XA
        if {$s % 2 == 1} { set ya $xa_y; set yb $xb_y } else { set ya $xb_y; set yb $xa_y }
        via2 [expr {$x0 + 5}]  [expr {$y0 + $ya}]
        via2 [expr {$x0 + 15}] [expr {$y0 + $yb}]
    }

    # load; the interpolator taps its outputs
    place biafad_fcore_load l$f $x1 [expr {$y0 + $xa_y - 48.0}]

    # left edge: rails to the vertical bias and AVSS lines
    foreach y [list [expr {$y0 + 0.5}] [expr {$y0 + 32.5}]] {
        rect metal1 -1.8 [expr {$y - 0.5}] 0 [expr {$y + 0.5}]
        via1 -1.5 $y; via2 -1.5 $y
    }
    hwire metal2 -3.3 0 [expr {$y0 + $ena_y}] 0.4; via2 -3.0 [expr {$y0 + $ena_y}]
    hwire metal2 -4.8 0 [expr {$y0 + $vbn_y}] 0.4; via2 -4.5 [expr {$y0 + $vbn_y}]

    # gate lines
    for {set s 0} {$s < 10} {incr s} {
        set x0 [expr {$s * $pitch}]
        set k [format %02d [expr {10 * $f + $s}]]
        set yg [expr {$y0 + $pair_y}]
        set d [gate_track $f]
        set edge [expr {$f < 2 ? 0 : $core_top}]
        set pin  [expr {$f < 2 ? 0.3 : $core_top - 0.3}]
        foreach {net x xj} [list P$k [expr {$x0 + 10 - $d}] [expr {$x0 + 7.0}] N$k [expr {$x0 + 10 + $d}] [expr {$x0 + 13.0}]] {
            via3 $xj $yg
            hwire metal4 [expr {min($x, $xj) - 0.15}] [expr {max($x, $xj) + 0.15}] $yg 0.3
            vwire metal4 $x $edge $yg 0.3
            label_port $net metal4 $x $pin
        }
    }
}

# ----------------------------------------------------------------------------
# Load cell
# ----------------------------------------------------------------------------
# Cascodes MCA and MCB (four fingers of 5 by 0.15), loads RLA and RLB
# (1.41 by 13.3), and the output short MSH in its own n-well. The cell is
# drawn with its bus heights at 48 and 49.2 and moved to the row's. Vertical
# lines:
# OUTA 9.5, VCASC 13, OUTB 16.5, AVDD 22, TRKB 5, from the cell's left edge.

proc draw_load {} {
    set xa_y 48.0
    set xb_y 49.2
    taprail 0 24 32.0
    device sky130_fd_pr__nfet_01v8_lvt mca 8 41 w 5 l 0.15 nf 4 guard 0 full_metal 1
    device sky130_fd_pr__nfet_01v8_lvt mcb 18 41 w 5 l 0.15 nf 4 guard 0 full_metal 1
    device sky130_fd_pr__res_high_po_1p41 rla 10 20 w 1.41 l 13.3 guard 0
    device sky130_fd_pr__res_high_po_1p41 rlb 16 20 w 1.41 l 13.3 guard 0
    device sky130_fd_pr__pfet_01v8 msh 13 6 w 5 l 0.15 nf 2 guard 0 full_metal 1

    # cascodes: sources 39.5, drains 42.5, gate bars above and below
    foreach {x src drn} {8 6.5 9.5 18 19.5 16.5} {
        hwire metal2 [expr {$x - 1.1}] [expr {$x + 1.1}] 39.5 0.32
        hwire metal2 [expr {$x - 1.1}] [expr {$x + 1.1}] 42.5 0.32
        foreach dx {-0.96 0 0.96} { via1 [expr {$x + $dx}] 39.5 }
        foreach dx {-0.48 0.48} { via1 [expr {$x + $dx}] 42.5 }
        hwire metal2 [expr {min($x, $src)}] [expr {max($x, $src)}] 39.5 0.32
        hwire metal2 [expr {min($x, $drn)}] [expr {max($x, $drn)}] 42.5 0.32
        via2 $src 39.5
        via2 $drn 42.5
        foreach {dx side} {-0.72 b -0.24 t 0.24 b 0.72 t} {
            if {$side eq "t"} { vwire metal1 [expr {$x + $dx}] 43.66 44.5 0.29 } else { vwire metal1 [expr {$x + $dx}] 37.5 38.34 0.29 }
        }
        hwire metal1 [expr {$x - 0.9}] [expr {$x + 0.9}] 44.35 0.3
        hwire metal1 [expr {$x - 0.9}] [expr {$x + 0.9}] 37.65 0.3
        via1 $x 44.35; via1 $x 37.65
        hwire metal2 [expr {min($x, 13)}] [expr {max($x, 13)}] 44.35 0.32
        hwire metal2 [expr {min($x, 13)}] [expr {max($x, 13)}] 37.65 0.32
    }
    via2 13 44.35; via2 13 37.65
    vwire metal3 6.5 39.5 $xa_y 0.3;  via2 6.5 $xa_y
    vwire metal3 19.5 39.5 $xb_y 0.3; via2 19.5 $xb_y

    # outputs down to the loads and the short
    vwire metal3 9.5 5 42.5 0.3
    vwire metal3 16.5 7 42.5 0.3
    foreach {x xr} {9.5 10 16.5 16} {
        via1 $xr 27.6; hwire metal2 [expr {min($x, $xr)}] [expr {max($x, $xr)}] 27.6 0.32; via2 $x 27.6
    }

    # short: outer strips OUTA at 5, middle OUTB at 7
    via1 12.52 5; via1 13.48 5; hwire metal2 9.5 13.48 5 0.32; via2 9.5 5
    via1 13 7; hwire metal2 13 16.5 7 0.32; via2 16.5 7
    vwire metal1 13.24 8.66 9.56 0.29; via1 13.24 9.4
    vwire metal1 12.76 2.44 3.34 0.29; via1 12.76 2.6
    hwire metal2 5 13.24 9.4 0.32; via2 5 9.4
    hwire metal2 5 12.76 2.6 0.32; via2 5 2.6

    # n-well and its tap on AVDD
    rect nwell 11.2 1.9 14.8 11.9
    box [i 12.2] [i 10.6] [i 13.8] [i 11.1]
    paint nsc
    rect li 12.1 10.6 13.9 11.1
    rect nsd 12.07 10.47 13.93 11.23
    rect viali 12.4 10.765 13.6 10.935
    rect metal1 12.1 10.55 13.9 11.15
    via1 13.6 10.85

    # loads' far ends on AVDD
    via1 10 12.3; via1 16 12.3
    hwire metal2 10 22 12.3 0.32
    vwire metal2 13.6 10.85 12.3 0.32
    via2 22 12.3
}

# ----------------------------------------------------------------------------
# Interpolator
# ----------------------------------------------------------------------------
# Eight strings of two resistors. The string from folder k to k + 1 stands
# between their loads, A strings in column a and B strings in column b, and
# the folder lines cross to it on metal4 from their loads' output lines,
# which carry them most of the way up or down. The ring's last two strings
# stand halfway up, right of the others, so only A0, B0, A3 and B3 climb or
# descend, about 80 um each. Ports sit at the interpolator: a midpoint's on
# its strap, a folder line's where its line across ends. Each string is
# listed from its lower head.

set strings {A0 MA1 A1  B0 MB1 B1  A1 MA3 A2  B1 MB3 B2  A2 MA5 A3  B2 MB5 B3  B0 MA7 A3  A0 MB7 B3}

# metal1 to metal4 on a resistor head, metal3 grown to its minimum area
proc head_stack {x y} {
    via1 $x $y; via2 $x $y; via3 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.32}] [expr {$x + 0.2}] [expr {$y + 0.32}]
}

# string n with its lower head at y, its midpoint port on the strap
proc draw_string {n x y} {
    global strings
    set yc [expr {$y + 7.65}]
    device sky130_fd_pr__res_high_po_1p41 ri${n}a $x $yc w 1.41 l 13.3 guard 0
    device sky130_fd_pr__res_high_po_1p41 ri${n}b $x [expr {$yc + 18}] w 1.41 l 13.3 guard 0
    rect metal1 [expr {$x - 0.655}] [expr {$yc + 8.6}] [expr {$x + 0.655}] [expr {$yc + 9.4}]
    label_port [lindex $strings [expr {3 * $n + 1}]] metal1 $x [expr {$yc + 9.0}]
    head_stack $x $y
    head_stack $x [expr {$yc + 25.65}]
}

proc draw_interp {} {
    global row load_x tap_top tap_bottom tap_step column_a
    set span [expr {18.0 + 2 * 7.65}]

    # Taps and string columns, A then B. Column b stands as far right of
    # column a as OUTB does of OUTA, so that a pair's lines are equally long.
    set shift 7.0
    foreach p {0 1} {
        set out($p) [expr {$load_x + 9.5 + $shift * $p}]
        set x($p)   [expr {$column_a + $shift * $p}]
        for {set f 0} {$f < 4} {incr f} {
            set top($f,$p)    [expr {$f * $row + $tap_top - $tap_step * $p}]
            set bottom($f,$p) [expr {$f * $row + $tap_bottom - $tap_step * $p}]
        }
    }
    set ring_x [expr {$x(1) + $tap_step}]

    # Ring strings: B0 to A3 at ring_x, A0 to B3 a step right and a shift
    # lower. The offsets even each pair's lengths, the height A0's with A3's.
    set low(7) [expr {($top(0,0) + $bottom(3,0) - $span - $shift - $tap_step) / 2.0}]
    set low(6) [expr {$low(7) + $shift}]
    draw_string 6 $ring_x $low(6)
    draw_string 7 [expr {$ring_x + $tap_step}] $low(7)

    # band strings, jogs shared between the heads
    for {set k 0} {$k < 3} {incr k} {
        foreach p {0 1} {
            set y0 $top($k,$p)
            set y1 $bottom([expr {$k + 1}],$p)
            set jog [expr {($y1 - $y0 - $span) / 2.0}]
            draw_string [expr {2 * $k + $p}] $x($p) [expr {$y0 + $jog}]
            vwire metal4 $x($p) $y0 [expr {$y0 + $jog}] 0.3
            vwire metal4 $x($p) [expr {$y1 - $jog}] $y1 0.3
        }
    }

    # Lines across from the loads; rows 0 and 3 go on to the ring columns.
    # The ring lines leave their rows on metal3 for a step and a micron, so
    # B0 and A3 pass under A0 and B3.
    set hop [expr {$tap_step + 1.0}]
    foreach p {0 1} net {A B} {
        set ring0 [expr {$ring_x + $tap_step * (1 - $p)}]
        set ring3 [expr {$ring_x + $tap_step * $p}]
        foreach f {0 1 2 3} end [list $ring0 $x($p) $x($p) $ring3] {
            set heights {}
            if {$f < 3} { lappend heights $top($f,$p) }
            if {$f > 0} { lappend heights $bottom($f,$p) }
            foreach y $heights {
                via3 $out($p) $y
                hwire metal4 $out($p) [expr {$end + 0.15}] $y 0.3
            }
            label_port $net$f metal4 $end [lindex $heights 0]
        }
        set head0 [expr {$p ? $low(6) : $low(7)}]
        set head3 [expr {($p ? $low(7) : $low(6)) + $span}]
        foreach {column y0 y1 y2} [list $ring0 $top(0,$p) [expr {$top(0,$p) + $hop}] $head0 \
                                        $ring3 $bottom(3,$p) [expr {$bottom(3,$p) - $hop}] $head3] {
            via3 $column $y0; via3 $column $y1
            vwire metal3 $column $y0 $y1 0.3
            vwire metal4 $column $y1 $y2 0.3
        }
    }
}

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

load biafad_fcore_pair
draw_pair
select top cell
set cell_box(biafad_fcore_pair) [box values]

load biafad_fcore_load
draw_load
select top cell
set cell_box(biafad_fcore_load) [box values]

load biafad_fcore
for {set f 0} {$f < 4} {incr f} { draw_row $f }
draw_interp

# vertical lines at the edges
foreach {net x} [list AVSS -1.5 ENA -3.0 VBN -4.5] {
    vwire metal3 $x 0 $core_top 0.6
    label_port $net metal3 $x 0.3
}
foreach {net dx} {TRKB 5 VCASC 13 AVDD 22} {
    vwire metal3 [expr {$load_x + $dx}] 0 $core_top [expr {$net eq "AVDD" ? 0.6 : 0.3}]
    label_port $net metal3 [expr {$load_x + $dx}] [expr {$core_top - 0.3}]
}

select top cell
writeall force
gds write biafad_fcore.gds
quit -noprompt
