# CSA core of the Ledrion channel, drawn with the kit's device generators.
# Run from build/layout: magic -dnull -noconsole -rcfile <sky130A.magicrc> ../../layout/csa_core.tcl

# channel retuning
set cc_units 2
set cf_units 1

# sizes from the schematic
set pair_nf 50
set pair_w 20
set pair_l 1
set dummy_nf 2
set fold_w 20
set fold_nf 10
set fold_l 0.5
set load_w 30
set load_nf 10
set load_l 1
set mf_w 8
set mf_l 20
set cap_side 22.2

# pair array: the same ABBA order in every row, a dummy at each end
set pattern {D A B B A D}
set rows 4
set row_pitch 24
set device_gap 1.2

# stretched contact pitch of the g5v0d10v5 generators: gate length plus 0.29 um
proc finger_pitch {l} { return [expr {$l + 0.29}] }
proc diff_width {nf l} { return [expr {$nf * [finger_pitch $l] + 0.29}] }

# drawing helpers, in microns
proc um {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    return [getcell $cell child 0 0]
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

# vias from metal1 up to metal2, 3 or 4 on one rectangle (the kit's contacts stack)
proc stack {top x0 y0 x1 y1} {
    rect m1 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    if {$top >= 3} {
        rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    }
    if {$top >= 4} {
        rect via3 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    }
}

# a tap ring through the kit's guard-ring procedure; x0..y1 are the contact centre lines
proc ring {kind x0 y0 x1 y1 {metal_sides {l r t b}}} {
    if {$kind == "n"} {
        set types [dict create plus_diff_type mvnsd plus_contact_type mvnsc \
                       sub_type nwell guard_sub_type nwell guard_sub_surround 0.33]
    } else {
        set types [dict create plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub]
    }
    # side metal stops short of the corners, where the kit's vias would crowd
    set sides [dict create viagl 0 viagr 0 viagt 0 viagb 0]
    foreach side $metal_sides { dict set sides viag$side 96 }
    set params [dict merge $sky130::ruleset $types $sides [dict create full_metal 1]]
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    tech unlock *
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $params
    tech revert

    # the procedure fills the inside with the ring's substrate type: keep the p substrate
    # unpainted, and draw p rings before any well
    if {$kind == "p"} {
        box values [um $x0] [um $y0] [um $x1] [um $y1]
        erase pwell
    }
}

# a contacted n tap strip, for the latch-up reach inside the pair's well
proc tap_strip {x0 x1 y} {
    rect mvnsd $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
    rect mvnsc [expr {$x0 + 0.06}] [expr {$y - 0.085}] [expr {$x1 - 0.06}] [expr {$y + 0.085}]
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}

# via1 on the source/drain strips of a generated device centred at (cx, cy): strip j is a
# drain for even j (the generator puts the first drain on the left)
proc strip_vias {cx cy nf l parity y0 y1} {
    set left [expr {$cx - [diff_width $nf $l] / 2.0}]
    for {set j $parity} {$j <= $nf} {incr j 2} {
        set xs [expr {$left + 0.145 + $j * [finger_pitch $l]}]
        rect via1 [expr {$xs - 0.13}] [expr {$cy + $y0}] [expr {$xs + 0.13}] [expr {$cy + $y1}]
    }
}

# drain and source straps of a generated device on metal2
proc sd_straps {cx cy nf l drain_y source_y} {
    set half [expr {[diff_width $nf $l] / 2.0}]
    lassign $drain_y d0 d1
    lassign $source_y s0 s1
    rect m2 [expr {$cx - $half}] [expr {$cy + $d0}] [expr {$cx + $half}] [expr {$cy + $d1}]
    rect m2 [expr {$cx - $half}] [expr {$cy + $s0}] [expr {$cx + $half}] [expr {$cy + $s1}]
    strip_vias $cx $cy $nf $l 0 [expr {$d0 + 0.3}] [expr {$d1 - 0.3}]
    strip_vias $cx $cy $nf $l 1 [expr {$s0 + 0.3}] [expr {$s1 - 0.3}]
}

proc pfet {w l nf topc botc} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 w $w l $l nf $nf \
                guard 0 topc $topc botc $botc viasrc 100 viadrn 100 viagate 100]
}

proc nfet {w l nf topc botc} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w $w l $l nf $nf \
                guard 0 topc $topc botc $botc viasrc 100 viadrn 100 viagate 100]
}

# generated cells
set pair_cell [pfet $pair_w $pair_l $pair_nf 1 1]
set dummy_cell [pfet $pair_w $pair_l $dummy_nf 1 1]
set fold_cell [nfet $fold_w $fold_l $fold_nf 1 0]
set load_cell [pfet $load_w $load_l $load_nf 1 0]
set mf_cell [pfet $mf_w $mf_l 1 1 0]
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side]

load csa_core -silent
tech unlock *
box values 0 0 0 0

# floorplan
set fold_x 300.0
set cascode_x 322.0
set fold_y -20.0
set load_y 32.0
set fold_half [expr {[diff_width $fold_nf $fold_l] / 2.0}]
set load_half [expr {[diff_width $load_nf $load_l] / 2.0}]
set cap_y 125.0
set cf_x 20.0
set cap_pitch 26.0
set cf_left [expr {$cf_x - ($cf_units - 1) * $cap_pitch}]
set in_x [expr {$cf_left - 26.0}]
set edge_x0 [expr {min(-12.0, $in_x - 6.0)}]
set edge_y0 -52.0
set edge_x1 342.0
set edge_y1 152.0

# substrate rings on vssa first: the outer one and the one round M3, M4
ring p $edge_x0 $edge_y0 $edge_x1 $edge_y1
ring p [expr {$fold_x - $fold_half - 1.6}] [expr {$fold_y - $fold_w / 2.0 - 1.6}] \
    [expr {$cascode_x + $fold_half + 1.6}] [expr {$fold_y + $fold_w / 2.0 + 2.0}] {l r}

# ---------------------------------------------------------------- input pair

set pair_wd [diff_width $pair_nf $pair_l]
set dummy_wd [diff_width $dummy_nf $pair_l]
set columns {}
set x 0.0
foreach kind $pattern {
    set width [expr {$kind == "D" ? $dummy_wd : $pair_wd}]
    lappend columns [list $kind $x $width]
    set x [expr {$x + $width + $device_gap}]
}
set pair_right [expr {$x - $device_gap}]
set top_row [expr {($rows - 1) * $row_pitch}]

# gate contacts of the pair: metal1 pads 0.205 um to 0.435 um past the diffusion
set pad_in [expr {$pair_w / 2.0 + 0.205}]
set pad_out [expr {$row_pitch - $pad_in}]

# one channel under each row and one over the top row
set channels {}
for {set c 0} {$c <= $rows} {incr c} {
    set base [expr {($c - 1) * $row_pitch}]
    lappend channels [list [expr {$base + $pad_in}] [expr {$base + $pad_out}]]
}

# well, tie ring and tap strips on tail
set well_bottom [expr {-$pad_out - 3.5}]
set well_top [expr {$top_row + $pad_out + 3.5}]
rect nwell -3.6 $well_bottom [expr {$pair_right + 3.6}] $well_top
ring n -2.2 [expr {-$pad_out - 1.5}] [expr {$pair_right + 2.2}] [expr {$top_row + $pad_out + 1.5}]
for {set c 1} {$c < $rows} {incr c} {
    tap_strip -2.2 [expr {$pair_right + 2.2}] [expr {($c - 0.5) * $row_pitch}]
}

# buses under and over the array
set tail_bus {-26 -21}
set f1_bus {-33 -28}
set f2_bus {-40 -35}
set vref_bus {92 96}
set in_bus {98 102}
rect m2 -6 -26 [expr {$pair_right + 6}] -21
rect m2 -6 -33 [expr {$fold_x + [diff_width $fold_nf $fold_l] / 2.0}] -28
rect m2 -6 -40 [expr {$cascode_x + 2}] -35
rect m2 -6 92 [expr {$pair_right + 6}] 96
rect m2 -6 98 [expr {$pair_right + 6}] 102

set index 0
foreach column $columns {
    lassign $column kind x0 width
    set cx [expr {$x0 + $width / 2.0}]
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {$r * $row_pitch}]
        if {$kind == "D"} {
            place $dummy_cell $cx $yr
        } else {
            place $pair_cell $cx $yr
            sd_straps $cx $yr $pair_nf $pair_l {1 9} {-9 -1}
        }
    }

    # dummies: gate, source and drain on one metal1 sheet, down to the tail bus
    if {$kind == "D"} {
        rect m1 $x0 -26 [expr {$x0 + $width}] [lindex $channels end 1]
        rect via1 [expr {$x0 + 0.3}] -25.7 [expr {$x0 + $width - 0.3}] -21.3
        set side [expr {$x0 < 1 ? -2.4 : $pair_right + 2.4}]
        rect m1 [expr {min($side, $x0)}] [expr {$row_pitch / 2.0 - 1}] [expr {max($side, $x0 + $width)}] [expr {$row_pitch / 2.0 + 1}]
        continue
    }

    # gate bars in every channel, taken up to a metal3 column
    set gate_x0 [expr {$x0 + 2}]
    set gate_x1 [expr {$x0 + 6}]
    # two 1 um bars a channel, each under 3 um so that the 0.205 um gap to the strips holds
    foreach channel $channels {
        lassign $channel y0 y1
        rect m1 $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + 1.0}]
        rect m1 $x0 [expr {$y1 - 1.0}] [expr {$x0 + $width}] $y1
        rect m2 $gate_x0 $y0 $gate_x1 $y1
        rect via1 [expr {$gate_x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$gate_x1 - 0.1}] [expr {$y0 + 0.9}]
        rect via1 [expr {$gate_x0 + 0.1}] [expr {$y1 - 0.9}] [expr {$gate_x1 - 0.1}] [expr {$y1 - 0.1}]
        rect via2 [expr {$gate_x0 + 0.1}] [expr {$y0 + 1.2}] [expr {$gate_x1 - 0.1}] [expr {$y1 - 1.2}]
    }
    set gate_bus [expr {$kind == "A" ? $in_bus : $vref_bus}]
    lassign $gate_bus b0 b1
    rect m3 $gate_x0 [lindex $channels 0 0] $gate_x1 $b1
    rect via2 [expr {$gate_x0 + 0.3}] [expr {$b0 + 0.3}] [expr {$gate_x1 - 0.3}] [expr {$b1 - 0.3}]

    # drain column to f1 or f2, source column to tail
    set drain_x0 [expr {$x0 + 8}]
    set drain_x1 [expr {$x0 + 34}]
    set drain_bus [expr {$kind == "A" ? $f1_bus : $f2_bus}]
    lassign $drain_bus b0 b1
    rect m3 $drain_x0 $b0 $drain_x1 [expr {$top_row + 9}]
    rect via2 [expr {$drain_x0 + 0.3}] [expr {$b0 + 0.3}] [expr {$drain_x1 - 0.3}] [expr {$b1 - 0.3}]
    set tail_x0 [expr {$x0 + 37}]
    set tail_x1 [expr {$x0 + 63}]
    lassign $tail_bus b0 b1
    rect m3 $tail_x0 $b0 $tail_x1 [expr {$top_row - 1}]
    rect via2 [expr {$tail_x0 + 0.3}] [expr {$b0 + 0.3}] [expr {$tail_x1 - 0.3}] [expr {$b1 - 0.3}]
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {$r * $row_pitch}]
        rect via2 [expr {$drain_x0 + 0.3}] [expr {$yr + 1.5}] [expr {$drain_x1 - 0.3}] [expr {$yr + 8.5}]
        rect via2 [expr {$tail_x0 + 0.3}] [expr {$yr - 8.5}] [expr {$tail_x1 - 0.3}] [expr {$yr - 1.5}]
    }
    incr index
}

# ---------------------------------------------------------------- folding and load cascodes

foreach cx [list $fold_x $cascode_x] {
    place $fold_cell $cx $fold_y
    sd_straps $cx $fold_y $fold_nf $fold_l {1 9} {-9 -1}
    place $load_cell $cx $load_y
    sd_straps $cx $load_y $load_nf $load_l {-14 -1} {1 14}
}

# f2 reaches M4's source strap past M3
rect m2 [expr {$cascode_x - 2}] -40 [expr {$cascode_x + 2}] -21

# M3, M4 gates (vbnc) on the top contacts; their substrate ring on vssa
set fold_pad [expr {$fold_y + $fold_w / 2.0 + 0.16}]
rect m1 [expr {$fold_x - $fold_half}] $fold_pad [expr {$cascode_x + $fold_half}] [expr {$fold_pad + 0.8}]
rect m1 309.6 $fold_pad 312.4 -5

# M5, M6 gates (vbpc); their well and ring on vdda
set load_pad [expr {$load_y + $load_w / 2.0 + 0.205}]
rect m1 [expr {$fold_x - $load_half}] $load_pad [expr {$cascode_x + $load_half}] [expr {$load_pad + 0.8}]
rect m1 309.6 $load_pad 312.4 [expr {$load_pad + 6}]
set load_ring [list [expr {$fold_x - $load_half - 1.6}] [expr {$load_y - $load_w / 2.0 - 1.6}] \
                   [expr {$cascode_x + $load_half + 1.6}] [expr {$load_y + $load_w / 2.0 + 2.0}]]
lassign $load_ring lx0 ly0 lx1 ly1
rect nwell [expr {$lx0 - 1.3}] [expr {$ly0 - 1.3}] [expr {$lx1 + 1.3}] [expr {$ly1 + 1.3}]
ring n $lx0 $ly0 $lx1 $ly1 {l r}

# out: M3 drain to M5 drain, on to Cc through metal4; o2: M4 drain to M6 drain
set out_x0 [expr {$fold_x - 3}]
set out_x1 [expr {$fold_x + 3}]
rect m3 $out_x0 [expr {$fold_y + 1}] $out_x1 [expr {$load_y + $load_w / 2.0 + 9}]
rect via2 [expr {$out_x0 + 0.3}] [expr {$fold_y + 1.3}] [expr {$out_x1 - 0.3}] [expr {$fold_y + 8.7}]
rect via2 [expr {$out_x0 + 0.3}] [expr {$load_y - 13.7}] [expr {$out_x1 - 0.3}] [expr {$load_y - 1.3}]
set o2_x0 [expr {$cascode_x - 3}]
set o2_x1 [expr {$cascode_x + 3}]
rect m3 $o2_x0 [expr {$fold_y + 1}] $o2_x1 [expr {$load_y - 1}]
rect via2 [expr {$o2_x0 + 0.3}] [expr {$fold_y + 1.3}] [expr {$o2_x1 - 0.3}] [expr {$fold_y + 8.7}]
rect via2 [expr {$o2_x0 + 0.3}] [expr {$load_y - 13.7}] [expr {$o2_x1 - 0.3}] [expr {$load_y - 1.3}]

# ---------------------------------------------------------------- feedback network

set plate [expr {$cap_side / 2.0}]

# Cf: top plate on in, bottom plate on fb
for {set i 0} {$i < $cf_units} {incr i} {
    set x [expr {$cf_x - $i * $cap_pitch}]
    place $cap_cell $x $cap_y
}
rect m3 [expr {$cf_left - 12.03}] [expr {$cap_y - $plate - 3.6}] [expr {$cf_x + 12.03}] [expr {$cap_y - $plate + 0.4}]
rect m4 [expr {$cf_left - 12.0}] [expr {$cap_y + $plate + 3.0}] [expr {$cf_x + 8}] [expr {$cap_y + $plate + 6.0}]
for {set i 0} {$i < $cf_units} {incr i} {
    set x [expr {$cf_x - $i * $cap_pitch}]
    rect m4 [expr {$x - 10}] [expr {$cap_y + $plate - 1}] [expr {$x + 8}] [expr {$cap_y + $plate + 3.5}]
}
rect m4 $in_x 100 [expr {$in_x + 4}] [expr {$cap_y + $plate + 6.0}]
rect m4 $in_x [expr {$cap_y + $plate + 3.0}] [expr {$cf_left - 11.0}] [expr {$cap_y + $plate + 6.0}]
rect m3 $in_x 98 [expr {$in_x + 4}] 108
rect m2 $in_x 98 -3 102
rect via3 [expr {$in_x + 0.3}] 104.3 [expr {$in_x + 3.7}] 107.7
rect via2 [expr {$in_x + 0.3}] 98.3 [expr {$in_x + 3.7}] 101.7

# Mf: drain on in, source and its own well on fb, gate on vgf
set mf_x 55.0
set mf_half [expr {[diff_width 1 $mf_l] / 2.0}]
place $mf_cell $mf_x $cap_y
set mf_left [expr {$mf_x - $mf_half}]
set mf_right [expr {$mf_x + $mf_half}]
set mf_bottom [expr {$cap_y - $mf_w / 2.0}]
set mf_top [expr {$cap_y + $mf_w / 2.0}]
set mf_ring [list [expr {$mf_left - 1.5}] [expr {$mf_bottom - 1.5}] [expr {$mf_right + 1.5}] [expr {$mf_top + 2.0}]]
lassign $mf_ring mx0 my0 mx1 my1
rect nwell [expr {$mx0 - 1.3}] [expr {$my0 - 1.3}] [expr {$mx1 + 1.3}] [expr {$my1 + 1.3}]
ring n $mx0 $my0 $mx1 $my1 {l r}

# drain strip to the in bus
strip_vias $mf_x $cap_y 1 $mf_l 0 [expr {-$mf_w / 2.0 + 0.3}] [expr {$mf_w / 2.0 - 0.3}]
rect m2 [expr {$mf_left - 0.1}] [expr {$mf_bottom + 0.2}] [expr {$mf_left + 0.4}] [expr {$mf_top - 0.2}]
rect m2 [expr {$mf_left - 1.5}] 98 [expr {$mf_left + 0.4}] [expr {$mf_bottom + 0.2}]

# source strip to its well ring and, through metal3, to Cf's bottom plate
strip_vias $mf_x $cap_y 1 $mf_l 1 [expr {-$mf_w / 2.0 + 0.3}] [expr {$mf_w / 2.0 - 0.3}]
rect m1 [expr {$mf_right - 0.26}] [expr {$cap_y - 3}] [expr {$mx1 + 0.1}] [expr {$cap_y + 3}]
rect m2 [expr {$mf_right - 0.4}] [expr {$mf_bottom + 0.2}] [expr {$mx1 + 3}] [expr {$mf_top - 0.2}]
rect via2 [expr {$mx1 + 0.5}] [expr {$mf_bottom + 0.5}] [expr {$mx1 + 2.7}] [expr {$mf_top - 0.5}]
rect m3 [expr {$cf_x + 10}] [expr {$mf_bottom + 0.2}] [expr {$mx1 + 3}] [expr {$mf_top - 0.2}]

# gate bar on the top contact, out to the vgf pin
set mf_pad [expr {$mf_top + 0.205}]
rect m1 [expr {$mf_left + 0.4}] $mf_pad [expr {$mf_right - 0.4}] [expr {$mf_pad + 0.8}]
rect m1 [expr {$mf_x - 1.4}] $mf_pad [expr {$mf_x + 1.4}] [expr {$my1 + 3}]

# Cc: top plate on out, bottom plate on vssa
set cc_x 120.0
for {set i 0} {$i < $cc_units} {incr i} {
    set x [expr {$cc_x + $i * $cap_pitch}]
    place $cap_cell $x $cap_y
    rect m4 [expr {$x - 10}] [expr {$cap_y + $plate - 1}] [expr {$x + 8}] [expr {$cap_y + $plate + 3.5}]
}
set cc_right [expr {$cc_x + ($cc_units - 1) * $cap_pitch}]
rect m3 [expr {$cc_x - 12.03}] [expr {$cap_y - $plate - 3.6}] [expr {$cc_right + 12.03}] [expr {$cap_y - $plate + 0.4}]
rect m4 [expr {$cc_x - 10}] [expr {$cap_y + $plate + 3.0}] [expr {$out_x1 + 1}] [expr {$cap_y + $plate + 6.5}]
rect m4 [expr {$out_x0 - 1}] [expr {$load_y + $load_w / 2.0 + 4}] [expr {$out_x1 + 1}] [expr {$cap_y + $plate + 6.5}]
rect via3 [expr {$out_x0 + 0.3}] [expr {$load_y + $load_w / 2.0 + 4.3}] [expr {$out_x1 - 0.3}] [expr {$load_y + $load_w / 2.0 + 8.7}]

# ---------------------------------------------------------------- vssa ties

# Cc's bottom plates to the ring's top side
set vx [expr {$cc_x - 18}]
rect m3 $vx [expr {$cap_y - $plate - 3.6}] [expr {$vx + 4}] [expr {$edge_y1 + 0.6}]
rect m3 $vx [expr {$cap_y - $plate - 3.6}] [expr {$cc_x - 12}] [expr {$cap_y - $plate + 0.4}]
stack 3 $vx [expr {$edge_y1 - 0.6}] [expr {$vx + 4}] [expr {$edge_y1 + 0.6}]

# the cascodes' substrate ring to the outer ring
rect m1 [expr {$cascode_x + $fold_half + 1.4}] -27 [expr {$edge_x1 + 0.1}] -25

# ---------------------------------------------------------------- pins

pin in m2 -5 98 -3 102
pin vref m2 -5 92 -3 96
pin vgf m1 [expr {$mf_x - 1.4}] [expr {$my1 + 1}] [expr {$mf_x + 1.4}] [expr {$my1 + 3}]
pin vbnc m1 309.6 -7 312.4 -5
pin vbpc m1 309.6 [expr {$load_pad + 4}] 312.4 [expr {$load_pad + 6}]
pin out m3 $out_x0 [expr {$load_y + $load_w / 2.0 + 1}] $out_x1 [expr {$load_y + $load_w / 2.0 + 3}]
pin fb m3 [expr {$mx1 - 4}] [expr {$mf_bottom + 0.2}] [expr {$mx1 - 2}] [expr {$mf_top - 0.2}]
pin tail m2 -5 -26 -3 -21
pin f1 m2 -5 -33 -3 -28
pin f2 m2 -5 -40 -3 -35
pin o2 m3 $o2_x0 [expr {$load_y - 12}] $o2_x1 [expr {$load_y - 10}]
pin p1 m2 [expr {$fold_x - 2}] [expr {$load_y + 1}] [expr {$fold_x + 2}] [expr {$load_y + 14}]
pin p2 m2 [expr {$cascode_x - 2}] [expr {$load_y + 1}] [expr {$cascode_x + 2}] [expr {$load_y + 14}]
pin vdda m1 [expr {$lx1 - 0.1}] [expr {$load_y - 2}] [expr {$lx1 + 0.1}] [expr {$load_y + 2}]
pin vssa m1 [expr {$edge_x0 - 0.1}] 40 [expr {$edge_x0 + 0.1}] 44

property FIXED_BBOX {}
select top cell

# the pair device's cell, for the gate resistance estimate
set record [open pair_cell w]
puts $record $pair_cell
close $record
writeall force
gds write csa_core.gds
quit -noprompt
