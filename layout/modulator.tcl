# Modulator core, drawn with the kit's device generators

# geometry, um
set strap 0.26
set track_pitch 0.6
set trunk_pitch 0.8
set track_half 0.15
set track_gap 0.3
set half [expr {$strap / 2.0}]
set device_gap 0.6
set kind_gap 1.2
set resistor_pitch 1.2
set channel_margin 0.6
set channel_split 1.0
set channel_min 2.0
set tap_height 1.0
set resistor_lift 0.4

set rows {}

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_box {layer x0 y0 x1 y1} {
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

# leaf cells and rows
proc leaf {name ports nets} {
    global port_map
    foreach port $ports net $nets { set port_map($name,$port) $net }
}

proc block {name} {
    global block
    set block $name
}

# Nets inside a leaf get the flattened schematic name (xp1sense_raw).
proc net {name} {
    global block port_map
    if {[info exists port_map($block,$name)]} { return $port_map($block,$name) }
    return x${block}_$name
}

proc row {well {x 0.0}} {
    global rows row row_well row_items row_x
    set row [llength $rows]
    lappend rows $row
    set row_well($row) $well
    set row_x($row) $x
    set row_items($row) {}
}

# A device of W total split into equal fingers, each its own nf=1 instance.
proc device {name kind w l fingers nets} {
    global row row_well row_items block
    lassign $nets d g s b
    set body [net $b]
    set is_pmos [string match p* $kind]
    if {($is_pmos && $body ne $row_well($row)) || (!$is_pmos && $body ne "vss")} {
        error "$name: body $body does not fit row $row (well $row_well($row))"
    }
    set finger_w [expr {double($w) / $fingers}]
    for {set k 0} {$k < $fingers} {incr k} {
        lappend row_items($row) [list mos ${block}_${name}_$k $kind $finger_w $l \
            [list [net $s] [net $g] [net $d]]]
    }
}

# A poly resistor of L total as equal straight segments in series.
proc resistor {name kind w l segments nets} {
    global row row_items block
    lassign $nets a b
    lappend row_items($row) [list res ${block}_$name $kind $w [expr {double($l) / $segments}] \
        [list [net $a] [net $b]] $segments]
}

# Units of one size with their own drains, in a common-centroid row: half of
# each group left of the centre in interleaved order, mirrored right, odd ones
# in the middle, dummies at both ends.
proc unit_array {kind w l source gate groups dummies} {
    global row row_items
    set keyed {}
    set middle {}
    foreach {drain count} $groups {
        set half [expr {$count / 2}]
        for {set k 0} {$k < $half} {incr k} {
            lappend keyed [list [expr {($k + 0.5) / $half}] $drain]
        }
        if {$count % 2} { lappend middle $drain }
    }
    set left {}
    foreach item [lsort -real -index 0 $keyed] { lappend left [lindex $item 1] }
    set order [concat $left $middle [lreverse $left]]
    set dummy [lrepeat $dummies $source]
    set k 0
    foreach drain [concat $dummy $order $dummy] {
        set drain_net [net $drain]
        set gate_net [expr {$drain eq $source ? [net $source] : [net $gate]}]
        lappend row_items($row) [list mos unit_$k $kind $w $l \
            [list [net $source] $gate_net $drain_net]]
        incr k
    }
}

# leaf ports, in .subckt order, and the modulator nets on them
leaf driver {p1_g p3_g p3b_g dis_on sl vdd vdd_pu vss} {p1_g p3_g p3b_g dis_on sl vdd vdd_pu vss}
leaf p2pull {p2en_g bias_on en1 c3 c2 c1 c0 sl vdd vdd_pu vss} \
    {p2en_g bias_on en1 code3 code2 code1 code0 sl vdd vdd_pu vss}
leaf p1sense {sl en1 out vdd vss} {sl en1 p1t_b vdd vss}
leaf p3sense {sl vgnd en3 out vdd vss} {sl vgnd en3 p3t_b vdd vss}
leaf nonoverlap {sg p1t_b p3t_b p1_g p3_g p3b_g p2en_g dis_on en1 en3 bias_on phase3 vdd vss p1_done p3_det} \
    {sleep_global p1t_b p3t_b p1_g p3_g p3b_g p2en_g dis_on en1 en3 bias_on phase3 vdd vss p1_done p3_det}

# Devices, one line each: name, kind, W, L, fingers, d g s b. Rows go from
# the bottom up and each row's PMOS share one well net.

# bias branches, their resistors and the NMOS mirror side by side
row vss
block p2pull
device SB nfet_01v8 2 0.15 1 {pb bias_on rb0 vss}
resistor RB res_high_po_0p35 0.35 112 4 {rb0 vss}
resistor RA res_high_po_0p35 0.35 112 4 {ra0 na}
device NA nfet_01v8 4 0.5 1 {na na vss vss}
device NAM nfet_01v8 4 0.5 1 {vb na vss vss}
device PARK nfet_01v8 0.42 0.15 1 {vb bias_off vss vss}
device BI_N nfet_01v8 0.42 0.15 1 {bias_off bias_on vss vss}

# the PMOS of the bias branches, with the mirror pair side by side
row vdd
block p2pull
device SA pfet_01v8_hvt 4 0.15 1 {ra0 bias_off vdd vdd}
device PB pfet_01v8 0.42 1 1 {pb pb vdd vdd}
device PBM pfet_01v8 0.42 1 1 {vb pb vdd vdd}
device BI_P pfet_01v8_hvt 0.84 0.15 1 {bias_off bias_on vdd vdd}

# phase-2 units, base leg and replica
row vdd_pu
unit_array pfet_01v8 0.42 0.5 vdd_pu vb {dr 10 db 6 d0 1 d1 2 d2 4 d3 8} 1

# driver output stage and phase-2 enables
row vdd_pu
block driver
device P3B pfet_01v8_hvt 20 0.15 2 {sl p3b_g vdd_pu vdd_pu}
device P3A pfet_01v8_hvt 0.42 0.15 1 {sl p3_g vdd_pu vdd_pu}
device P1 pfet_01v8_hvt 2 0.15 1 {p1r p1_g vdd_pu vdd_pu}
block p2pull
device EB pfet_01v8_hvt 0.42 0.15 1 {sl gb db vdd_pu}
device E0 pfet_01v8_hvt 0.42 0.15 1 {sl g0 d0 vdd_pu}
device E1 pfet_01v8_hvt 0.42 0.15 1 {sl g1 d1 vdd_pu}
device E2 pfet_01v8_hvt 0.42 0.15 1 {sl g2 d2 vdd_pu}
device E3 pfet_01v8_hvt 0.42 0.15 1 {sl g3 d3 vdd_pu}
device ER pfet_01v8_hvt 0.42 0.15 1 {vb bias_off dr vdd_pu}

# NMOS of the driver, the code gates and nonoverlap
row vss
block driver
device N2 nfet_01v8 4 0.15 1 {sl n2g vss vss}
device N1 nfet_01v8 0.42 1 1 {sl dis_on vss vss}
resistor RP1 res_high_po_0p35 0.35 8 1 {sl p1r}
device SK_N nfet_01v8 8 0.15 2 {sllo sl vss vss}
device SK3_N nfet_01v8 0.42 0.15 1 {slhi sllo vss vss}
device SK2_N nfet_01v8 0.42 0.15 1 {dis_b dis_on vss vss}
device N2G_NA nfet_01v8 0.42 0.15 1 {n2g dis_b vss vss}
device N2G_NB nfet_01v8 0.42 0.15 1 {n2g slhi vss vss}
device D0_N nfet_01v8 0.42 0.15 1 {p3on p3_g vss vss}
device D1_N nfet_01v8 0.42 1 1 {d1 p3on vss vss}
device D2_N nfet_01v8 0.42 1 1 {d2 d1 vss vss}
device D3_NA nfet_01v8 0.42 0.15 1 {p3b_g p3on d3_m vss}
device D3_NB nfet_01v8 0.42 0.15 1 {d3_m d2 vss vss}
block p2pull
device P2ON_N nfet_01v8 0.42 0.15 1 {p2on p2en_g vss vss}
device GB_N nfet_01v8 0.42 0.15 1 {gb p2on vss vss}
device C0_NA nfet_01v8 0.42 0.15 1 {g0 p2on c0_m vss}
device C0_NB nfet_01v8 0.42 0.15 1 {c0_m c0 vss vss}
device C1_NA nfet_01v8 0.42 0.15 1 {g1 p2on c1_m vss}
device C1_NB nfet_01v8 0.42 0.15 1 {c1_m c1 vss vss}
device C2_NA nfet_01v8 0.42 0.15 1 {g2 p2on c2_m vss}
device C2_NB nfet_01v8 0.42 0.15 1 {c2_m c2 vss vss}
device C3_NA nfet_01v8 0.42 0.15 1 {g3 p2on c3_m vss}
device C3_NB nfet_01v8 0.42 0.15 1 {c3_m c3 vss vss}
block nonoverlap
device I0_N nfet_01v8 0.42 0.15 1 {sgb sg vss vss}
device S1_N nfet_01v8 0.42 0.15 1 {p1_set p1t_b vss vss}
device L1A_NA nfet_01v8 0.42 0.15 1 {p1_done sgb vss vss}
device L1A_NB nfet_01v8 0.42 0.15 1 {p1_done p1_done_b vss vss}
device L1B_NA nfet_01v8 0.42 0.15 1 {p1_done_b p1_set vss vss}
device L1B_NB nfet_01v8 0.42 0.15 1 {p1_done_b p1_done vss vss}
device S3_NA nfet_01v8 0.42 0.15 1 {p3_set p1_done_b vss vss}
device S3_NB nfet_01v8 0.42 0.15 1 {p3_set p3t_b vss vss}
device L3A_NA nfet_01v8 0.42 0.15 1 {p3_det sgb vss vss}
device L3A_NB nfet_01v8 0.42 0.15 1 {p3_det p3_det_b vss vss}
device L3B_NA nfet_01v8 0.42 0.15 1 {p3_det_b p3_set vss vss}
device L3B_NB nfet_01v8 0.42 0.15 1 {p3_det_b p3_det vss vss}
device PA_NA nfet_01v8 0.64 0.15 1 {pu_any p1_g pa_m1 vss}
device PA_NB nfet_01v8 0.64 0.15 1 {pa_m1 p3_g pa_m2 vss}
device PA_NC nfet_01v8 0.64 0.15 1 {pa_m2 p3b_g pa_m3 vss}
device PA_ND nfet_01v8 0.64 0.15 1 {pa_m3 p2en_g vss vss}
device DR_NA nfet_01v8 0.42 0.15 1 {dis_on sg vss vss}
device DR_NB nfet_01v8 0.42 0.15 1 {dis_on pu_any vss vss}
device OK_NA nfet_01v8 0.42 0.15 1 {pu_ok sgb vss vss}
device OK_NB nfet_01v8 0.42 0.15 1 {pu_ok dis_on vss vss}
device G1_NA nfet_01v8 0.42 0.15 1 {p1_g pu_ok g1_m1 vss}
device G1_NB nfet_01v8 0.42 0.15 1 {g1_m1 p1t_b g1_m2 vss}
device G1_NC nfet_01v8 0.42 0.15 1 {g1_m2 p1_done_b vss vss}
device G2_NA nfet_01v8 0.42 0.15 1 {p2en_g pu_ok g2_m1 vss}
device G2_NB nfet_01v8 0.42 0.15 1 {g2_m1 p1_done g2_m2 vss}
device G2_NC nfet_01v8 0.42 0.15 1 {g2_m2 p3_det_b vss vss}
device G3_NA nfet_01v8 0.42 0.15 1 {p3_g pu_ok g3_m vss}
device G3_NB nfet_01v8 0.42 0.15 1 {g3_m p3_det vss vss}
device E1_NA nfet_01v8 0.42 0.15 1 {en1 sgb vss vss}
device E1_NB nfet_01v8 0.42 0.15 1 {en1 p1_done vss vss}
device E3_NA nfet_01v8 0.42 0.15 1 {en3 sgb vss vss}
device E3_NB nfet_01v8 0.42 0.15 1 {en3 p1_done_b vss vss}
device E3_NC nfet_01v8 0.42 0.15 1 {en3 p3_det vss vss}
device EB_NA nfet_01v8 0.42 0.15 1 {bias_on sgb vss vss}
device EB_NB nfet_01v8 0.42 0.15 1 {bias_on p3_det vss vss}
device O1_N nfet_01v8 0.84 0.15 1 {phase3 p3_det_b vss vss}

# their PMOS
row vdd
block driver
device SK_P pfet_01v8_hvt 0.55 8 1 {sllo sl vdd vdd}
device SK3_P pfet_01v8_hvt 0.84 0.15 1 {slhi sllo vdd vdd}
device SK2_P pfet_01v8_hvt 0.84 0.15 1 {dis_b dis_on vdd vdd}
device N2G_PA pfet_01v8_hvt 1.68 0.15 1 {n2g_m dis_b vdd vdd}
device N2G_PB pfet_01v8_hvt 1.68 0.15 1 {n2g slhi n2g_m vdd}
device D0_P pfet_01v8_hvt 0.84 0.15 1 {p3on p3_g vdd vdd}
device D1_P pfet_01v8_hvt 0.42 1 1 {d1 p3on vdd vdd}
device D2_P pfet_01v8_hvt 0.42 1 1 {d2 d1 vdd vdd}
device D3_PA pfet_01v8_hvt 0.84 0.15 1 {p3b_g p3on vdd vdd}
device D3_PB pfet_01v8_hvt 0.84 0.15 1 {p3b_g d2 vdd vdd}
block p2pull
device P2ON_P pfet_01v8_hvt 0.84 0.15 1 {p2on p2en_g vdd vdd}
device GB_P pfet_01v8_hvt 0.84 0.15 1 {gb p2on vdd vdd}
device C0_PA pfet_01v8_hvt 0.84 0.15 1 {g0 p2on vdd vdd}
device C0_PB pfet_01v8_hvt 0.84 0.15 1 {g0 c0 vdd vdd}
device C1_PA pfet_01v8_hvt 0.84 0.15 1 {g1 p2on vdd vdd}
device C1_PB pfet_01v8_hvt 0.84 0.15 1 {g1 c1 vdd vdd}
device C2_PA pfet_01v8_hvt 0.84 0.15 1 {g2 p2on vdd vdd}
device C2_PB pfet_01v8_hvt 0.84 0.15 1 {g2 c2 vdd vdd}
device C3_PA pfet_01v8_hvt 0.84 0.15 1 {g3 p2on vdd vdd}
device C3_PB pfet_01v8_hvt 0.84 0.15 1 {g3 c3 vdd vdd}
block nonoverlap
device I0_P pfet_01v8_hvt 0.84 0.15 1 {sgb sg vdd vdd}
device S1_P pfet_01v8_hvt 2 0.15 1 {p1_set p1t_b vdd vdd}
device L1A_PA pfet_01v8_hvt 1.68 0.15 1 {l1a_m sgb vdd vdd}
device L1A_PB pfet_01v8_hvt 1.68 0.15 1 {p1_done p1_done_b l1a_m vdd}
device L1B_PA pfet_01v8_hvt 1.68 0.15 1 {l1b_m p1_set vdd vdd}
device L1B_PB pfet_01v8_hvt 1.68 0.15 1 {p1_done_b p1_done l1b_m vdd}
device S3_PA pfet_01v8_hvt 1.68 0.15 1 {s3_m p1_done_b vdd vdd}
device S3_PB pfet_01v8_hvt 1.68 0.15 1 {p3_set p3t_b s3_m vdd}
device L3A_PA pfet_01v8_hvt 1.68 0.15 1 {l3a_m sgb vdd vdd}
device L3A_PB pfet_01v8_hvt 1.68 0.15 1 {p3_det p3_det_b l3a_m vdd}
device L3B_PA pfet_01v8_hvt 1.68 0.15 1 {l3b_m p3_set vdd vdd}
device L3B_PB pfet_01v8_hvt 1.68 0.15 1 {p3_det_b p3_det l3b_m vdd}
device PA_PA pfet_01v8_hvt 0.84 0.15 1 {pu_any p1_g vdd vdd}
device PA_PB pfet_01v8_hvt 0.84 0.15 1 {pu_any p3_g vdd vdd}
device PA_PC pfet_01v8_hvt 0.84 0.15 1 {pu_any p3b_g vdd vdd}
device PA_PD pfet_01v8_hvt 0.84 0.15 1 {pu_any p2en_g vdd vdd}
device DR_PA pfet_01v8_hvt 1.68 0.15 1 {dr_m sg vdd vdd}
device DR_PB pfet_01v8_hvt 1.68 0.15 1 {dis_on pu_any dr_m vdd}
device OK_PA pfet_01v8_hvt 1.68 0.15 1 {ok_m sgb vdd vdd}
device OK_PB pfet_01v8_hvt 1.68 0.15 1 {pu_ok dis_on ok_m vdd}
device G1_PA pfet_01v8_hvt 0.84 0.15 1 {p1_g pu_ok vdd vdd}
device G1_PB pfet_01v8_hvt 3.36 0.15 2 {p1_g p1t_b vdd vdd}
device G1_PC pfet_01v8_hvt 0.84 0.15 1 {p1_g p1_done_b vdd vdd}
device G2_PA pfet_01v8_hvt 0.84 0.15 1 {p2en_g pu_ok vdd vdd}
device G2_PB pfet_01v8_hvt 0.84 0.15 1 {p2en_g p1_done vdd vdd}
device G2_PC pfet_01v8_hvt 0.84 0.15 1 {p2en_g p3_det_b vdd vdd}
device G3_PA pfet_01v8_hvt 0.84 0.15 1 {p3_g pu_ok vdd vdd}
device G3_PB pfet_01v8_hvt 0.84 0.15 1 {p3_g p3_det vdd vdd}
device E1_PA pfet_01v8_hvt 1.68 0.15 1 {e1_m sgb vdd vdd}
device E1_PB pfet_01v8_hvt 1.68 0.15 1 {en1 p1_done e1_m vdd}
device E3_PA pfet_01v8_hvt 2 0.15 1 {e3_m1 sgb vdd vdd}
device E3_PB pfet_01v8_hvt 2 0.15 1 {e3_m2 p1_done_b e3_m1 vdd}
device E3_PC pfet_01v8_hvt 2 0.15 1 {en3 p3_det e3_m2 vdd}
device EB_PA pfet_01v8_hvt 1.68 0.15 1 {eb_m sgb vdd vdd}
device EB_PB pfet_01v8_hvt 1.68 0.15 1 {bias_on p3_det eb_m vdd}
device O1_P pfet_01v8_hvt 1.68 0.15 1 {phase3 p3_det_b vdd vdd}

# sensors, at the far end from P3B and N2
row vss 60
block p1sense
device SN nfet_01v8_lvt 48 0.15 8 {raw sl x vss}
device EN nfet_01v8 1 0.15 1 {x en1 vss vss}
device B1_N nfet_01v8 0.42 0.5 1 {rawb raw vss vss}
device B2_N nfet_01v8 1.68 0.15 1 {out rawb vss vss}
block p3sense
device SN nfet_01v8_lvt 0.42 0.15 1 {x sl vgnd vss}
device EN nfet_01v8 1 0.15 1 {raw en3 x vss}
device B1_N nfet_01v8 0.42 0.15 1 {rawb raw vss vss}
device B2_N nfet_01v8 0.42 0.15 1 {out rawb vss vss}

row vdd 60
block p1sense
device LD pfet_01v8_hvt 0.55 4 1 {raw vss vdd vdd}
device B1_P pfet_01v8_hvt 2 0.15 1 {rawb raw vdd vdd}
device B2_P pfet_01v8_hvt 0.84 0.15 1 {out rawb vdd vdd}
block p3sense
device LD pfet_01v8_hvt 0.42 1 1 {raw vss vdd vdd}
device B1_P pfet_01v8_hvt 0.84 0.15 1 {rawb raw vdd vdd}
device B2_P pfet_01v8_hvt 0.84 0.15 1 {out rawb vdd vdd}

# ports in the order of .subckt modulator, then the probed inner nets
set ports {vdd vdd_pu vss vgnd sleep_global code3 code2 code1 code0 phase3 sl}
set probes {p1_done p3_det dis_on}

# Placement. Generator cells have no pad data, so the pads are found from the
# generator's own offsets: the diffusion starts 0.13 um over the bbox for an
# NMOS and 0.31 um for a PMOS (its n-well), and source and drain pads sit
# l/2 + 0.145 um either side of the centre.
proc mos_size {kind w l} {
    if {[string match p* $kind]} {
        return [list [expr {$l + 0.94}] [expr {$w + 0.81}] 0.31]
    }
    return [list [expr {$l + 0.58}] [expr {$w + 0.57}] 0.13]
}

foreach r $rows {
    set x $row_x($r)
    set previous ""
    set height 0.0
    set placed($r) {}
    foreach item $row_items($r) {
        set type [lindex $item 0]
        set kind [lindex $item 2]
        if {$previous ne "" && $previous ne $kind} {
            set x [expr {$x + $kind_gap - $device_gap}]
        }
        set previous $kind
        if {$type eq "mos"} {
            lassign $item type name kind w l nets
            lassign [mos_size $kind $w $l] width tall diff_offset
            lappend placed($r) [list mos $name $kind $w $l $nets $x $width $tall $diff_offset]
            set x [expr {$x + $width + $device_gap}]
            set height [expr {max($height, $tall)}]
        } else {
            lassign $item type name kind w l nets segments
            # contact heads of 2.08 um at both ends
            set tall [expr {$l + 4.16 + $resistor_lift}]
            lappend placed($r) [list res $name $kind $w $l $nets $x $segments $tall]
            set x [expr {$x + $segments * $resistor_pitch + $device_gap}]
            set height [expr {max($height, $tall)}]
        }
    }
    set row_end($r) [expr {$x - $device_gap}]
    set row_height($r) [expr {$tap_height + $height}]
}

# Terminals relative to the row base: x, y where the strap leaves the pad,
# direction, net. Down straps end in the channel below the row, up straps in
# the channel above.
foreach r $rows {
    set row_terms($r) {}
    set tap_y [expr {$tap_height / 2.0 + 0.2}]
    foreach x [list [expr {$row_x($r) - 0.5}] [expr {$row_end($r) + 0.5}]] {
        lappend row_terms($r) [list $x $tap_y down $row_well($r)]
    }
    foreach item $placed($r) {
        if {[lindex $item 0] eq "mos"} {
            lassign $item type name kind w l nets x width tall diff_offset
            lassign $nets source gate drain
            set centre [expr {$x + $width / 2.0}]
            set pad [expr {$l / 2.0 + 0.145}]
            set middle [expr {$tap_height + $diff_offset + $w / 2.0}]
            set gate_y [expr {$tap_height + $diff_offset + $w + 0.3}]
            lappend row_terms($r) [list [expr {$centre - $pad}] $middle down $source]
            lappend row_terms($r) [list [expr {$centre + $pad}] $middle down $drain]
            lappend row_terms($r) [list $centre $gate_y up $gate]
        } else {
            lassign $item type name kind w l nets x segments tall
            lassign $nets a b
            set centre [expr {$x + $w / 2.0}]
            set bottom [expr {$tap_height + $resistor_lift + 1.0}]
            set top [expr {$tap_height + $tall - 1.0}]
            lappend row_terms($r) [list $centre $bottom down $a]
            set last [expr {$centre + ($segments - 1) * $resistor_pitch}]
            if {$segments % 2} {
                lappend row_terms($r) [list $last $top up $b]
            } else {
                lappend row_terms($r) [list $last $bottom down $b]
            }
        }
    }
}

# Channels: channel c lies under row c. Its lower part holds the gate tracks
# of row c-1, its upper part the source and drain tracks of row c.
set channel_count [expr {[llength $rows] + 1}]
foreach r $rows {
    foreach term $row_terms($r) {
        lassign $term x y direction net
        set c [expr {$direction eq "down" ? $r : $r + 1}]
        set key $c,$direction,$net
        if {![info exists track_x($key)]} { lappend net_keys($net) $key }
        lappend track_x($key) $x
        lappend net_x($net) $x
    }
}

# Trunks for nets in more than one half-channel, on met3 over the rows. Each
# goes as near the median of its net's pads as the trunks already placed
# allow, long ones first.
proc channel_span {net} {
    global net_keys
    set channels {}
    foreach key $net_keys($net) { lappend channels [lindex [split $key ,] 0] }
    set channels [lsort -integer $channels]
    return [list [lindex $channels 0] [lindex $channels end]]
}

proc trunk_fits {net x} {
    global trunk_x trunk_pitch net_keys track_x
    lassign [channel_span $net] low high
    foreach other [array names trunk_x] {
        if {abs($trunk_x($other) - $x) >= $trunk_pitch} continue
        lassign [channel_span $other] other_low other_high
        if {$other_low <= $high && $other_high >= $low} { return 0 }
    }
    # keep the via2 clear of the net's own via1s
    foreach key $net_keys($net) {
        foreach pad $track_x($key) {
            if {abs($pad - $x) < 0.45} { return 0 }
        }
    }
    return 1
}

set trunk_nets {}
set by_span {}
foreach net [lsort [array names net_keys]] {
    if {[llength $net_keys($net)] < 2} continue
    lappend trunk_nets $net
    lassign [channel_span $net] low high
    lappend by_span [list [expr {$high - $low}] $net]
}
foreach item [lsort -integer -decreasing -index 0 $by_span] {
    set net [lindex $item 1]
    set xs [lsort -real $net_x($net)]
    set median [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $trunk_pitch) * $trunk_pitch}]
    for {set k 0} {1} {incr k} {
        set step [expr {($k % 2 ? 1 : -1) * (($k + 1) / 2) * $trunk_pitch}]
        if {[trunk_fits $net [expr {$median + $step}]]} {
            set trunk_x($net) [expr {$median + $step}]
            break
        }
    }
}

# Tracks: signals share a track where their spans leave room (left edge
# first), and each supply gets its own track last, next to the row over the
# channel, so that supply straps stay short.
set supplies {vdd vdd_pu vss}
for {set c 0} {$c < $channel_count} {incr c} {
    foreach direction {up down} {
        set spans {}
        set rails {}
        foreach key [array names track_x $c,$direction,*] {
            set net [lindex [split $key ,] 2]
            set xs $track_x($key)
            if {[info exists trunk_x($net)]} { lappend xs $trunk_x($net) }
            set xs [lsort -real $xs]
            set span_left($key) [expr {[lindex $xs 0] - $half - 0.2}]
            set span_right($key) [expr {[lindex $xs end] + $half + 0.2}]
            if {$net in $supplies} {
                lappend rails $key
            } else {
                lappend spans [list $span_left($key) $key]
            }
        }
        set ends {}
        foreach item [lsort -real -index 0 $spans] {
            set key [lindex $item 1]
            set slot 0
            while {$slot < [llength $ends] && [lindex $ends $slot] + $track_gap > $span_left($key)} {
                incr slot
            }
            if {$slot == [llength $ends]} {
                lappend ends $span_right($key)
            } else {
                lset ends $slot $span_right($key)
            }
            set track_slot($key) $slot
        }
        set slot [llength $ends]
        foreach key [lsort $rails] {
            set track_slot($key) $slot
            incr slot
        }
        set track_count($c,$direction) $slot
    }
}

set y 0.0
for {set c 0} {$c < $channel_count} {incr c} {
    set lower $track_count($c,up)
    set upper $track_count($c,down)
    set base [expr {$y + $channel_margin + $lower * $track_pitch + $channel_split}]
    foreach key [array names track_slot $c,*] {
        if {[lindex [split $key ,] 1] eq "up"} {
            set track_y($key) [expr {$y + $channel_margin + $track_slot($key) * $track_pitch}]
        } else {
            set track_y($key) [expr {$base + $track_slot($key) * $track_pitch}]
        }
        lappend net_tracks([lindex [split $key ,] 2]) $track_y($key)
    }
    set height [expr {2 * $channel_margin + ($lower + $upper) * $track_pitch + $channel_split}]
    set y [expr {$y + max($height, $channel_min)}]
    if {$c < [llength $rows]} {
        set row_y($c) $y
        set y [expr {$y + $row_height($c)}]
    }
}

# Drawing
load modulator
select top cell

proc strap_to {x y0 y1} {
    global half
    paint_box metal1 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

proc via_at {x y} {
    global half
    paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

foreach r $rows {
    set base $row_y($r)
    set x0 [expr {$row_x($r) - 1.0}]
    set x1 [expr {$row_end($r) + 1.0}]
    set tap_y [expr {$base + $tap_height / 2.0}]

    # body tap strip on li, n-well over PMOS rows
    if {$row_well($r) eq "vss"} {
        set tap psubdiff
        set contact psubdiffcont
    } else {
        set tap nsubdiff
        set contact nsubdiffcont
        paint_box nwell [expr {$x0 - 0.5}] $base [expr {$x1 + 0.5}] [expr {$base + $row_height($r)}]
    }
    paint_box $tap [expr {$x0 - 0.12}] [expr {$tap_y - 0.205}] [expr {$x1 + 0.12}] [expr {$tap_y + 0.205}]
    paint_box $contact $x0 [expr {$tap_y - 0.085}] $x1 [expr {$tap_y + 0.085}]
    paint_box locali [expr {$x0 - 0.1}] [expr {$tap_y - 0.085}] [expr {$x1 + 0.1}] [expr {$tap_y + 0.085}]
    foreach x [list [expr {$row_x($r) - 0.5}] [expr {$row_end($r) + 0.5}]] {
        paint_box viali [expr {$x - 0.085}] [expr {$tap_y - 0.085}] [expr {$x + 0.085}] [expr {$tap_y + 0.085}]
    }

    # Devices. gencell with a name already in the cell edits that instance in
    # place, so every name carries its row and leaf.
    foreach item $placed($r) {
        if {[lindex $item 0] eq "mos"} {
            lassign $item type name kind w l nets x
            box [on_grid $x]um [on_grid [expr {$base + $tap_height}]]um [on_grid $x]um [on_grid [expr {$base + $tap_height}]]um
            magic::gencell sky130::sky130_fd_pr__$kind r${r}_$name \
                w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
        } else {
            lassign $item type name kind w l nets x segments tall
            set bottom [expr {$base + $tap_height + $resistor_lift}]
            set tall [expr {$tall - $resistor_lift}]
            for {set k 0} {$k < $segments} {incr k} {
                set sx [expr {$x + $k * $resistor_pitch}]
                box [on_grid $sx]um [on_grid $bottom]um [on_grid $sx]um [on_grid $bottom]um
                magic::gencell sky130::sky130_fd_pr__$kind r${r}_${name}_$k \
                    w $w l $l nx 1 m 1 guard 0
            }
            # series links, alternately over the top and bottom contacts
            set centre [expr {$x + $w / 2.0}]
            for {set k 0} {$k < $segments - 1} {incr k} {
                set xa [expr {$centre + $k * $resistor_pitch - $half}]
                set xb [expr {$centre + ($k + 1) * $resistor_pitch + $half}]
                if {$k % 2 == 0} {
                    set ya [expr {$bottom + $tall - 1.6}]
                } else {
                    set ya [expr {$bottom + 0.4}]
                }
                paint_box metal1 $xa $ya $xb [expr {$ya + 1.2}]
            }
        }
    }
}

# straps and tracks
proc via2_at {x y} {
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

foreach r $rows {
    foreach term $row_terms($r) {
        lassign $term x y direction net
        set y [expr {$row_y($r) + $y}]
        set c [expr {$direction eq "down" ? $r : $r + 1}]
        set ty $track_y($c,$direction,$net)
        if {$direction eq "down"} {
            strap_to $x $y [expr {$ty - $half - 0.1}]
        } else {
            strap_to $x $y [expr {$ty + $half + 0.1}]
        }
        via_at $x $ty
    }
}
foreach key [array names track_x] {
    set net [lindex [split $key ,] 2]
    if {[info exists trunk_x($net)]} { via2_at $trunk_x($net) $track_y($key) }
    paint_box metal2 $span_left($key) [expr {$track_y($key) - $track_half}] \
        $span_right($key) [expr {$track_y($key) + $track_half}]
}
foreach net $trunk_nets {
    set ys [lsort -real $net_tracks($net)]
    paint_box metal3 [expr {$trunk_x($net) - 0.2}] [expr {[lindex $ys 0] - 0.35}] \
        [expr {$trunk_x($net) + 0.2}] [expr {[lindex $ys end] + 0.35}]
}

# labels
proc label_net {net} {
    global trunk_x net_tracks half track_y
    set ys [lsort -real $net_tracks($net)]
    if {[info exists trunk_x($net)]} {
        set x $trunk_x($net)
        set y [expr {[lindex $ys 0] - 0.25}]
        set layer metal3
    } else {
        set key [lindex [array names track_y *,$net] 0]
        set y $track_y($key)
        set x [expr {[lindex [lsort -real $::track_x($key)] 0] - $half - 0.1}]
        set layer metal2
    }
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $net c $layer
}
set index 1
foreach net $ports {
    label_net $net
    port make $index
    incr index
}
foreach net $probes { label_net $net }

select top cell
gds write modulator.gds
quit -noprompt
