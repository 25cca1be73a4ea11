# Modulator core, drawn with the kit's device generators

# geometry, um
set strap 0.14
set wide_strap 0.26
set track_width 0.14
set rail_width 0.3
set trunk_width 0.3
set via 0.26
set track_pitch 0.5
set trunk_pitch 0.8
set track_gap 0.3
set half [expr {$via / 2.0}]
set device_gap 0.35
set kind_gap 1.2
set resistor_pitch 1.2
set channel_margin 0.35
set channel_min 1.5
set tap_height 1.0
set resistor_lift 0.4
set column_gap 4.5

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

# A row runs across the core. Columns start at the same x in every row, and
# each column of a row has its own body tap, well and rail.
proc row {{orientation upright}} {
    global rows row row_items row_flipped
    set row [llength $rows]
    lappend rows $row
    set row_flipped($row) [expr {$orientation eq "flipped"}]
    set row_items($row) {}
}

proc column {name well} {
    global row row_items column_well column_name
    set column_well $well
    set column_name $name
    lappend row_items($row) [list column $name $well]
}

# A device of W total split into equal fingers, each its own nf=1 instance.
proc device {name kind w l fingers nets} {
    global row row_items block column_well cluster_alias
    lassign $nets d g s b
    set body [net $b]
    set is_pmos [string match p* $kind]
    if {$body ne $column_well || ($is_pmos == ($body eq "vss"))} {
        error "$name: body $body does not fit the column in row $row (well $column_well)"
    }
    set finger_w [expr {double($w) / $fingers}]
    set cluster $block/[lindex [split $name _] 0]
    if {[info exists cluster_alias($cluster)]} { set cluster $cluster_alias($cluster) }
    for {set k 0} {$k < $fingers} {incr k} {
        lappend row_items($row) [list mos ${block}_${name}_$k $kind $finger_w $l \
            [list [net $s] [net $g] [net $d]] $cluster]
    }
}

# Gates of one cluster start at the x of another cluster, in any row.
proc align {block name other} {
    global cluster_alias
    set cluster_alias($block/$name) $block/$other
}

# A poly resistor of L total as equal straight segments in series.
proc resistor {name kind w l segments nets} {
    global row row_items block
    lassign $nets a b
    lappend row_items($row) [list res ${block}_$name $kind $w [expr {double($l) / $segments}] \
        [list [net $a] [net $b]] $segments $block/$name]
}

# Units of one size with their own drains, in a common-centroid array over
# the current row and the row below it, each group split between the two
# (the row below takes the odd unit of an odd group).
# In each row half of every group lies left of the centre in interleaved
# order and is mirrored right, with odd units in the middle and dummies at
# both ends. The upper row takes its odd units in reverse order.
proc unit_array {kind w l source gate groups dummies} {
    global row row_items column_name
    set k 0
    foreach r [list [expr {$row - 1}] $row] share {larger smaller} {
        set keyed {}
        set middle {}
        foreach {drain count} $groups {
            set count [expr {$share eq "larger" ? ($count + 1) / 2 : $count / 2}]
            set half [expr {$count / 2}]
            for {set j 0} {$j < $half} {incr j} {
                lappend keyed [list [expr {($j + 0.5) / $half}] $drain]
            }
            if {$count % 2} { lappend middle $drain }
        }
        if {$r == $row} { set middle [lreverse $middle] }
        set left {}
        foreach item [lsort -real -index 0 $keyed] { lappend left [lindex $item 1] }
        set order [concat $left $middle [lreverse $left]]
        set dummy [lrepeat $dummies $source]
        set units {}
        foreach drain [concat $dummy $order $dummy] {
            set drain_net [net $drain]
            set gate_net [expr {$drain eq $source ? [net $source] : [net $gate]}]
            lappend units [list mos unit_$k $kind $w $l \
                [list [net $source] $gate_net $drain_net] units]
            incr k
        }

        # at the end of the same column in the row below
        set at [llength $row_items($r)]
        set inside 0
        for {set j 0} {$j < [llength $row_items($r)]} {incr j} {
            set item [lindex $row_items($r) $j]
            if {[lindex $item 0] ne "column"} continue
            if {$inside} {
                set at $j
                break
            }
            set inside [expr {[lindex $item 1] eq $column_name}]
        }
        set row_items($r) [concat [lrange $row_items($r) 0 [expr {$at - 1}]] $units \
            [lrange $row_items($r) $at end]]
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
# the bottom up and columns from the left. An upright row has its tap at the
# bottom and its gates facing up, a flipped row the reverse, so an NMOS row
# and the flipped PMOS row over it share one channel for their gates.

# nonoverlap latches between the gates they feed
row
column sense vss
block nonoverlap
device EB_NA nfet_01v8 0.42 0.15 1 {bias_on sgb vss vss}
device EB_NB nfet_01v8 0.42 0.15 1 {bias_on p3_det vss vss}
device E1_NA nfet_01v8 0.42 0.15 1 {en1 sgb vss vss}
device E1_NB nfet_01v8 0.42 0.15 1 {en1 p1_done vss vss}
device E3_NA nfet_01v8 0.42 0.15 1 {en3 sgb vss vss}
device E3_NB nfet_01v8 0.42 0.15 1 {en3 p1_done_b vss vss}
device E3_NC nfet_01v8 0.42 0.15 1 {en3 p3_det vss vss}
device O1_N nfet_01v8 0.42 0.15 1 {phase3 p3_det_b vss vss}
column latch vss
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
column gates vss
device G2_NA nfet_01v8 0.42 0.15 1 {p2en_g pu_ok g2_m1 vss}
device G2_NB nfet_01v8 0.42 0.15 1 {g2_m1 p1_done g2_m2 vss}
device G2_NC nfet_01v8 0.42 0.15 1 {g2_m2 p3_det_b vss vss}
device G1_NA nfet_01v8 0.42 0.15 1 {p1_g pu_ok g1_m1 vss}
device G1_NB nfet_01v8 0.42 0.15 1 {g1_m1 p1t_b g1_m2 vss}
device G1_NC nfet_01v8 0.42 0.15 1 {g1_m2 p1_done_b vss vss}
device G3_NA nfet_01v8 0.42 0.15 1 {p3_g pu_ok g3_m vss}
device G3_NB nfet_01v8 0.42 0.15 1 {g3_m p3_det vss vss}
device OK_NA nfet_01v8 0.42 0.15 1 {pu_ok sgb vss vss}
device OK_NB nfet_01v8 0.42 0.15 1 {pu_ok dis_on vss vss}
device DR_NA nfet_01v8 0.42 0.15 1 {dis_on sg vss vss}
device DR_NB nfet_01v8 0.42 0.15 1 {dis_on pu_any vss vss}
device PA_NA nfet_01v8 0.64 0.15 1 {pu_any p1_g pa_m1 vss}
device PA_NB nfet_01v8 0.64 0.15 1 {pa_m1 p3_g pa_m2 vss}
device PA_NC nfet_01v8 0.64 0.15 1 {pa_m2 p3b_g pa_m3 vss}
device PA_ND nfet_01v8 0.64 0.15 1 {pa_m3 p2en_g vss vss}

row flipped
column sense vdd
block nonoverlap
device EB_PA pfet_01v8_hvt 1.68 0.15 1 {eb_m sgb vdd vdd}
device EB_PB pfet_01v8_hvt 1.68 0.15 1 {bias_on p3_det eb_m vdd}
device E1_PA pfet_01v8_hvt 0.84 0.15 1 {e1_m sgb vdd vdd}
device E1_PB pfet_01v8_hvt 0.84 0.15 1 {en1 p1_done e1_m vdd}
device E3_PA pfet_01v8_hvt 0.84 0.15 1 {e3_m1 sgb vdd vdd}
device E3_PB pfet_01v8_hvt 0.84 0.15 1 {e3_m2 p1_done_b e3_m1 vdd}
device E3_PC pfet_01v8_hvt 0.84 0.15 1 {en3 p3_det e3_m2 vdd}
device O1_P pfet_01v8_hvt 0.84 0.15 1 {phase3 p3_det_b vdd vdd}
column latch vdd
device I0_P pfet_01v8_hvt 0.84 0.15 1 {sgb sg vdd vdd}
device S1_P pfet_01v8_hvt 0.84 0.15 1 {p1_set p1t_b vdd vdd}
device L1A_PA pfet_01v8_hvt 0.84 0.15 1 {l1a_m sgb vdd vdd}
device L1A_PB pfet_01v8_hvt 0.84 0.15 1 {p1_done p1_done_b l1a_m vdd}
device L1B_PA pfet_01v8_hvt 0.84 0.15 1 {l1b_m p1_set vdd vdd}
device L1B_PB pfet_01v8_hvt 0.84 0.15 1 {p1_done_b p1_done l1b_m vdd}
device S3_PA pfet_01v8_hvt 0.84 0.15 1 {s3_m p1_done_b vdd vdd}
device S3_PB pfet_01v8_hvt 0.84 0.15 1 {p3_set p3t_b s3_m vdd}
device L3A_PA pfet_01v8_hvt 0.84 0.15 1 {l3a_m sgb vdd vdd}
device L3A_PB pfet_01v8_hvt 0.84 0.15 1 {p3_det p3_det_b l3a_m vdd}
device L3B_PA pfet_01v8_hvt 0.84 0.15 1 {l3b_m p3_set vdd vdd}
device L3B_PB pfet_01v8_hvt 0.84 0.15 1 {p3_det_b p3_det l3b_m vdd}
column gates vdd
device G2_PA pfet_01v8_hvt 0.84 0.15 1 {p2en_g pu_ok vdd vdd}
device G2_PB pfet_01v8_hvt 0.84 0.15 1 {p2en_g p1_done vdd vdd}
device G2_PC pfet_01v8_hvt 0.84 0.15 1 {p2en_g p3_det_b vdd vdd}
device G1_PA pfet_01v8_hvt 0.84 0.15 1 {p1_g pu_ok vdd vdd}
device G1_PB pfet_01v8_hvt 3.36 0.15 2 {p1_g p1t_b vdd vdd}
device G1_PC pfet_01v8_hvt 0.84 0.15 1 {p1_g p1_done_b vdd vdd}
device G3_PA pfet_01v8_hvt 0.84 0.15 1 {p3_g pu_ok vdd vdd}
device G3_PB pfet_01v8_hvt 0.84 0.15 1 {p3_g p3_det vdd vdd}
device OK_PA pfet_01v8_hvt 0.84 0.15 1 {ok_m sgb vdd vdd}
device OK_PB pfet_01v8_hvt 0.84 0.15 1 {pu_ok dis_on ok_m vdd}
device DR_PA pfet_01v8_hvt 0.84 0.15 1 {dr_m sg vdd vdd}
device DR_PB pfet_01v8_hvt 0.84 0.15 1 {dis_on pu_any dr_m vdd}
device PA_PA pfet_01v8_hvt 0.84 0.15 1 {pu_any p1_g vdd vdd}
device PA_PB pfet_01v8_hvt 0.84 0.15 1 {pu_any p3_g vdd vdd}
device PA_PC pfet_01v8_hvt 0.84 0.15 1 {pu_any p3b_g vdd vdd}
device PA_PD pfet_01v8_hvt 0.84 0.15 1 {pu_any p2en_g vdd vdd}

# sensors over the latches, the driver and the code gates over the nonoverlap
# gates, with N2 at the far end from the sensors
row
column sense vss
block p2pull
device BI_N nfet_01v8 0.42 0.15 1 {bias_off bias_on vss vss}
block p1sense
device B2_N nfet_01v8 1.68 0.15 1 {out rawb vss vss}
device B1_N nfet_01v8 0.42 0.5 1 {rawb raw vss vss}
device EN nfet_01v8 1 0.15 1 {x en1 vss vss}
device SN nfet_01v8_lvt 24 0.15 8 {raw sl x vss}
block p3sense
device SN nfet_01v8_lvt 0.42 0.15 1 {x sl vgnd vss}
device EN nfet_01v8 1 0.15 1 {raw en3 x vss}
device B1_N nfet_01v8 0.42 0.15 1 {rawb raw vss vss}
device B2_N nfet_01v8 0.42 0.15 1 {out rawb vss vss}
column logic vss
block driver
device D0_N nfet_01v8 0.42 0.15 1 {p3on p3_g vss vss}
device D1_N nfet_01v8 0.42 1 1 {d1 p3on vss vss}
device D2_N nfet_01v8 0.42 1 1 {d2 d1 vss vss}
device D3_NA nfet_01v8 0.42 0.15 1 {p3b_g p3on d3_m vss}
device D3_NB nfet_01v8 0.42 0.15 1 {d3_m d2 vss vss}
device SK2_N nfet_01v8 0.42 0.15 1 {dis_b dis_on vss vss}
device N1 nfet_01v8 0.42 1 1 {sl dis_on vss vss}
device N2G_NA nfet_01v8 0.42 0.15 1 {n2g dis_b vss vss}
device N2G_NB nfet_01v8 0.42 0.15 1 {n2g slhi vss vss}
device SK3_N nfet_01v8 0.42 0.15 1 {slhi sllo vss vss}
device SK_N nfet_01v8 6 0.15 4 {sllo sl vss vss}
device N2 nfet_01v8 4 0.15 2 {sl n2g vss vss}
block p2pull
device P2ON_N nfet_01v8 0.42 0.15 1 {p2on p2en_g vss vss}
device C0_NA nfet_01v8 0.42 0.15 1 {g0 p2on c0_m vss}
device C0_NB nfet_01v8 0.42 0.15 1 {c0_m c0 vss vss}
device C1_NA nfet_01v8 0.42 0.15 1 {g1 p2on c1_m vss}
device C1_NB nfet_01v8 0.42 0.15 1 {c1_m c1 vss vss}
device C2_NA nfet_01v8 0.42 0.15 1 {g2 p2on c2_m vss}
device C2_NB nfet_01v8 0.42 0.15 1 {c2_m c2 vss vss}
device C3_NA nfet_01v8 0.42 0.15 1 {g3 p2on c3_m vss}
device C3_NB nfet_01v8 0.42 0.15 1 {c3_m c3 vss vss}
device GB_N nfet_01v8 0.42 0.15 1 {gb p2on vss vss}

row flipped
column sense vdd
block p2pull
device BI_P pfet_01v8_hvt 0.84 0.15 1 {bias_off bias_on vdd vdd}
block p1sense
device B2_P pfet_01v8_hvt 0.84 0.15 1 {out rawb vdd vdd}
device B1_P pfet_01v8_hvt 2 0.15 1 {rawb raw vdd vdd}
device LD pfet_01v8_hvt 0.55 4 1 {raw vss vdd vdd}
block p3sense
device LD pfet_01v8_hvt 0.42 1 1 {raw vss vdd vdd}
device B1_P pfet_01v8_hvt 0.84 0.15 1 {rawb raw vdd vdd}
device B2_P pfet_01v8_hvt 0.84 0.15 1 {out rawb vdd vdd}
column logic vdd
block driver
device D0_P pfet_01v8_hvt 0.84 0.15 1 {p3on p3_g vdd vdd}
device D1_P pfet_01v8_hvt 0.42 1 1 {d1 p3on vdd vdd}
device D2_P pfet_01v8_hvt 0.42 1 1 {d2 d1 vdd vdd}
device D3_PA pfet_01v8_hvt 0.84 0.15 1 {p3b_g p3on vdd vdd}
device D3_PB pfet_01v8_hvt 0.84 0.15 1 {p3b_g d2 vdd vdd}
device SK2_P pfet_01v8_hvt 0.84 0.15 1 {dis_b dis_on vdd vdd}
device N2G_PA pfet_01v8_hvt 1.68 0.15 1 {n2g_m dis_b vdd vdd}
device N2G_PB pfet_01v8_hvt 1.68 0.15 1 {n2g slhi n2g_m vdd}
device SK3_P pfet_01v8_hvt 0.84 0.15 1 {slhi sllo vdd vdd}
device SK_P pfet_01v8_hvt 0.42 4 1 {sllo sl skm vdd}
device SK_L pfet_01v8_hvt 0.55 8 1 {skm vss vdd vdd}
block p2pull
device P2ON_P pfet_01v8_hvt 0.84 0.15 1 {p2on p2en_g vdd vdd}
device C0_PA pfet_01v8_hvt 0.84 0.15 1 {g0 p2on vdd vdd}
device C0_PB pfet_01v8_hvt 0.84 0.15 1 {g0 c0 vdd vdd}
device C1_PA pfet_01v8_hvt 0.84 0.15 1 {g1 p2on vdd vdd}
device C1_PB pfet_01v8_hvt 0.84 0.15 1 {g1 c1 vdd vdd}
device C2_PA pfet_01v8_hvt 0.84 0.15 1 {g2 p2on vdd vdd}
device C2_PB pfet_01v8_hvt 0.84 0.15 1 {g2 c2 vdd vdd}
device C3_PA pfet_01v8_hvt 0.84 0.15 1 {g3 p2on vdd vdd}
device C3_PB pfet_01v8_hvt 0.84 0.15 1 {g3 c3 vdd vdd}
device GB_P pfet_01v8_hvt 0.84 0.15 1 {gb p2on vdd vdd}

# Bias branch, then the phase-2 array over two rows whose drains face across
# one channel, then the output stage and the phase-2 enables, each enable
# over its code gate
row flipped
column bias vss
block p2pull
device PARK nfet_01v8 0.42 0.15 1 {vb bias_off vss vss}
device NAM nfet_01v8_lvt 1 0.5 1 {vb na vss vss}
device NA nfet_01v8_lvt 1 0.5 1 {na na vss vss}
device SB nfet_01v8 2 0.15 1 {pb bias_on rb0 vss}
column array vdd_pu
device ER pfet_01v8_hvt 0.42 0.15 1 {vb bias_off dr vdd_pu}
column output vdd_pu
align p2pull EB GB
align p2pull E3 C3
align p2pull E2 C2
align p2pull E1 C1
align p2pull E0 C0
block driver
device P3A pfet_01v8_hvt 0.42 0.15 1 {sl p3_g vdd_pu vdd_pu}
device P1 pfet_01v8_hvt 2 0.15 1 {p1r p1_g vdd_pu vdd_pu}
device P3B pfet_01v8_hvt 16 0.15 4 {sl p3b_g vdd_pu vdd_pu}
block p2pull
device E0 pfet_01v8_hvt 0.42 0.15 1 {sl g0 d0 vdd_pu}
device E1 pfet_01v8_hvt 0.42 0.15 1 {sl g1 d1 vdd_pu}
device E2 pfet_01v8_hvt 0.42 0.15 1 {sl g2 d2 vdd_pu}
device E3 pfet_01v8_hvt 0.42 0.15 1 {sl g3 d3 vdd_pu}
device EB pfet_01v8_hvt 0.42 0.15 1 {sl gb db vdd_pu}

row
column bias vdd
block p2pull
device SA pfet_01v8_hvt 4 0.15 2 {ra0 bias_off vdd vdd}
device PB pfet_01v8_hvt 0.42 1 1 {pb pb vdd vdd}
device PBM pfet_01v8_hvt 0.42 1 1 {vb pb vdd vdd}

# phase-2 units, base leg and replica
column array vdd_pu
unit_array pfet_01v8 0.42 0.5 vdd_pu vb {dr 3 db 5 d0 1 d1 2 d2 4 d3 8} 1

# bias resistors over the bias branch, as straight segments, and the series
# resistor of P1
row
column bias vss
block p2pull
resistor RA res_high_po_0p35 0.35 348 12 {ra0 na}
resistor RB res_high_po_0p35 0.35 348 12 {rb0 vss}
column output vss
block driver
resistor RP1 res_high_po_0p35 0.35 9 1 {sl p1r}

# Placement. Generator cells have no pad data, so the pads are found from the
# generator's own offsets: the diffusion starts 0.13 um over the bbox for an
# NMOS and 0.31 um for a PMOS (its n-well), and source and drain pads sit
# l/2 + 0.145 um either side of the centre. With the gate contact at the
# bottom the generator draws the exact mirror image.
proc mos_size {kind w l} {
    if {[string match p* $kind]} {
        return [list [expr {$l + 0.94}] [expr {$w + 0.81}] 0.31]
    }
    return [list [expr {$l + 0.58}] [expr {$w + 0.57}] 0.13]
}

# Columns, and clusters with the same key, start at the same x in every row,
# so the passes repeat until the pushed starts settle.
set settled 0
for {set pass 0} {!$settled} {incr pass} {
    if {$pass == 12} { error "placement: column and cluster starts do not settle" }
    set settled [expr {$pass > 0}]
    foreach r $rows {
        set x 0.0
        set previous ""
        set previous_cluster ""
        set height 0.0
        set placed($r) {}
        set row_segments($r) {}
        foreach item $row_items($r) {
            set type [lindex $item 0]
            if {$type eq "column"} {
                lassign $item type name well
                if {[llength $row_segments($r)]} {
                    lset row_segments($r) end 1 $x
                    set x [expr {$x + $column_gap}]
                }
                if {![info exists column_x($name)] || $column_x($name) < $x} {
                    set column_x($name) $x
                    set settled 0
                }
                set x $column_x($name)
                lappend row_segments($r) [list $x $x $well]
                set previous ""
                set previous_cluster ""
                continue
            }
            set kind [lindex $item 2]
            set cluster [lindex $item end]
            if {$previous ne ""} {
                set x [expr {$x + ($previous eq $kind ? $device_gap : $kind_gap)}]
            }
            if {$cluster ne $previous_cluster} {
                if {[info exists cluster_x($cluster)] && $cluster_x($cluster) > $x} {
                    set x $cluster_x($cluster)
                } elseif {![info exists cluster_x($cluster)] || $cluster_x($cluster) < $x} {
                    set settled 0
                    set cluster_x($cluster) $x
                }
            }
            set previous $kind
            set previous_cluster $cluster
            if {$type eq "mos"} {
                lassign $item type name kind w l nets
                lassign [mos_size $kind $w $l] width tall diff_offset
                lappend placed($r) [list mos $name $kind $w $l $nets $x $width $tall $diff_offset]
                set x [expr {$x + $width}]
            } else {
                lassign $item type name kind w l nets segments
                # contact heads of 2.08 um at both ends
                set tall [expr {$l + 4.16 + $resistor_lift}]
                lappend placed($r) [list res $name $kind $w $l $nets $x $segments $tall]
                set x [expr {$x + $segments * $resistor_pitch - $device_gap}]
            }
            set height [expr {max($height, $tall)}]
        }
        lset row_segments($r) end 1 $x
        set row_end($r) $x
        set row_height($r) [expr {$tap_height + $height}]
    }
}

# Source and drain sides. Each device turns so that its left pad meets the
# right pad of its left neighbour where they share a net, or else so that
# its right pad meets the next device; such pads are bridged on met1.
foreach r $rows {
    set items $placed($r)
    set count [llength $items]
    set left_net ""
    for {set k 0} {$k < $count} {incr k} {
        set item [lindex $items $k]
        if {[lindex $item 0] ne "mos"} {
            set left_net ""
            continue
        }
        lassign [lindex $item 5] source gate drain
        set turn 0
        if {$drain eq $left_net && $source ne $left_net} {
            set turn 1
        } elseif {$source ne $left_net && $k + 1 < $count} {
            set next [lindex $items [expr {$k + 1}]]
            if {[lindex $next 0] eq "mos"} {
                lassign [lindex $next 5] next_source next_gate next_drain
                set next_pads [list $next_source $next_drain]
                if {$source in $next_pads && $drain ni $next_pads} { set turn 1 }
            }
        }
        if {$turn} {
            lset items $k 5 [list $drain $gate $source]
            set left_net $source
        } else {
            set left_net $drain
        }
    }
    set placed($r) $items
}

# Terminals relative to the row base, as for an upright row: x, y where the
# strap leaves the pad, direction, net. Down straps end in the channel below
# the row, up straps in the channel above. A flipped row mirrors them.
set supplies {vdd vdd_pu vss}
set ports {vdd vdd_pu vss vgnd sleep_global code3 code2 code1 code0 phase3 sl}
set probes {p1_done p3_det dis_on}

foreach r $rows {
    set terms($r) {}
    set bridges($r) {}
    set previous ""
    set previous_gate ""
    foreach item $placed($r) {
        if {[lindex $item 0] eq "mos"} {
            lassign $item type name kind w l nets x width tall diff_offset
            lassign $nets source gate drain
            set centre [expr {$x + $width / 2.0}]
            set pad [expr {$l / 2.0 + 0.145}]
            set middle [expr {$tap_height + $diff_offset + $w / 2.0}]
            set gate_y [expr {$tap_height + $diff_offset + $w + 0.3}]
            lappend terms($r) [list [expr {$centre - $pad}] $middle down $source $name/left]
            lappend terms($r) [list [expr {$centre + $pad}] $middle down $drain $name/right]
            # A device with all three pads on one supply (a dummy) is covered
            # with met1 and needs no gate strap.
            if {$source eq $gate && $drain eq $gate && $gate in $supplies} {
                lappend bridges($r) [list [expr {$centre - $pad - 0.115}] [expr {$centre + $pad + 0.115}] \
                    [expr {($middle + $gate_y + 0.1) / 2.0}] [expr {($gate_y + 0.1 - $middle) / 2.0}]]
            } else {
                lappend terms($r) [list $centre $gate_y up $gate $name/gate]
            }
            if {$previous ne "" && [lindex $previous 0] eq $source
                    && $centre - $pad - [lindex $previous 1] < 2.5} {
                lassign $previous net previous_x previous_w
                set bridge_y [expr {$tap_height + $diff_offset + min($w, $previous_w) / 2.0}]
                lappend bridges($r) [list [expr {$previous_x - 0.115}] [expr {$centre - $pad + 0.115}] \
                    $bridge_y 0.13]
                set joined($r,$name/left) $previous_pad
            }
            set previous [list $drain [expr {$centre + $pad}] $w]
            set previous_pad $name/right

            # neighbouring gates of one net at one height share a bar over the pads
            if {$previous_gate ne "" && [lindex $previous_gate 0] eq $gate
                    && abs([lindex $previous_gate 2] - $gate_y) < 0.001
                    && $centre - [lindex $previous_gate 1] < 2.5} {
                lappend bridges($r) [list [lindex $previous_gate 1] $centre $gate_y 0.1]
                set joined($r,$name/gate) [lindex $previous_gate 3]
            }
            set previous_gate [list $gate $centre $gate_y $name/gate]
        } else {
            set previous ""
            set previous_gate ""
            lassign $item type name kind w l nets x segments tall
            lassign $nets a b
            set centre [expr {$x + $w / 2.0}]
            set bottom [expr {$tap_height + $resistor_lift + 1.0}]
            set top [expr {$tap_height + $tall - 1.0}]
            lappend terms($r) [list $centre $bottom down $a end]
            set last [expr {$centre + ($segments - 1) * $resistor_pitch}]
            if {$segments % 2} {
                lappend terms($r) [list $last $top up $b end]
            } else {
                lappend terms($r) [list $last $bottom down $b end]
            }
        }
    }
    foreach term $terms($r) {
        incr terminal_count([lindex $term 3])
    }
}

# Bridged pads form groups. A group keeps one strap if its net goes
# anywhere else, and none if it holds the whole net.
foreach r $rows {
    foreach term $terms($r) {
        set id [lindex $term 4]
        set root $id
        while {[info exists joined($r,$root)]} { set root $joined($r,$root) }
        set group($r,$id) $root
        incr group_size($r,$root)
    }
}
foreach r $rows {
    set row_terms($r) {}
    foreach term $terms($r) {
        lassign $term x y direction net id
        set to_rail [expr {$net in $supplies && $direction eq "down"}]
        if {$id ne "end" && !$to_rail} {
            set root $group($r,$id)
            if {$root ne $id} continue
            if {$group_size($r,$root) == $terminal_count($net) && $net ni $ports && $net ni $probes} continue
        }
        if {$row_flipped($r)} {
            set y [expr {$row_height($r) - $y}]
            set direction [expr {$direction eq "down" ? "up" : "down"}]
        }
        lappend row_terms($r) [list $x $y $direction $net $to_rail]
    }
}

# Channels: channel c lies under row c and takes the straps of the row below
# (up) and of the row above (down). A net has one track per channel, unless
# its straps from both sides cannot share one (see below).
set channel_count [expr {[llength $rows] + 1}]
foreach r $rows {
    foreach term $row_terms($r) {
        lassign $term x y direction net to_rail
        if {$to_rail} continue
        set c [expr {$direction eq "down" ? $r : $r + 1}]
        lappend channel_pads($c) [list $x $direction $net]
        lappend net_x($net) $x
    }
}

# A strap from below and one from above of another net that lie closer than
# met1 allows must not overlap, so the lower strap's track goes below. When
# those rules form a loop the net is split into an up and a down track.
proc track_of {c direction net} {
    global split
    if {[info exists split($c,$net)]} { return $c,$net,$direction }
    return $c,$net
}

proc pack_channel {c} {
    global channel_pads track_x track_slot track_count span_left span_right
    global trunk_x half track_gap supplies edge_x split
    set keys {}
    foreach pad $channel_pads($c) {
        lassign $pad x direction net
        set key [track_of $c $direction $net]
        if {$key ni $keys} {
            lappend keys $key
            set xs($key) {}
        }
        lappend xs($key) $x
        lappend sides($key) $direction
    }
    foreach key $keys {
        set net [lindex [split $key ,] 1]
        set track_x($key) $xs($key)
        set ends $xs($key)
        if {[info exists trunk_x($net)]} { lappend ends $trunk_x($net) }
        if {$net in $supplies} { lappend ends $edge_x($net,[nearest_edge $net [lindex $xs($key) 0]]) }
        set ends [lsort -real $ends]
        set span_left($key) [expr {[lindex $ends 0] - $half - 0.2}]
        set span_right($key) [expr {[lindex $ends end] + $half + 0.2}]
        set below($key) {}
    }
    foreach low $channel_pads($c) {
        lassign $low x_low side_low net_low
        if {$side_low ne "up"} continue
        foreach high $channel_pads($c) {
            lassign $high x_high side_high net_high
            if {$side_high ne "down" || $net_high eq $net_low} continue
            if {abs($x_low - $x_high) >= 0.44} continue
            set key_high [track_of $c down $net_high]
            set key_low [track_of $c up $net_low]
            if {$key_low ni $below($key_high)} { lappend below($key_high) $key_low }
        }
    }

    # left-edge packing, a track only above every track that must lie below
    set order {}
    foreach key $keys { lappend order [list $span_left($key) $key] }
    set waiting {}
    foreach item [lsort -real -index 0 $order] { lappend waiting [lindex $item 1] }
    set done {}
    set slot 0
    while {[llength $waiting]} {
        if {$slot > [llength $keys]} { error "channel $c: packing does not end" }
        set end -1e9
        set placed {}
        set rest {}
        foreach key $waiting {
            set ready [expr {$span_left($key) >= $end + $track_gap}]
            foreach other $below($key) {
                if {$other ni $done} { set ready 0 }
            }
            if {$ready} {
                set track_slot($key) $slot
                set end $span_right($key)
                lappend placed $key
            } else {
                lappend rest $key
            }
        }
        if {![llength $placed]} {
            foreach key $rest {
                set net [lindex [split $key ,] 1]
                if {[llength [lsort -unique $sides($key)]] == 2} {
                    set split($c,$net) 1
                    return 0
                }
            }
            error "channel $c: no order for its tracks"
        }
        set done [concat $done $placed]
        set waiting $rest
        incr slot
    }
    set track_count($c) $slot
    return 1
}

# Supplies run on met2 rails over the row taps and on met3 trunks at the
# edges of the core. A supply strap on the gate side goes to the nearer edge
# trunk that its rails reach.
set core_right 0.0
foreach r $rows { set core_right [expr {max($core_right, $row_end($r))}] }
set k 0
foreach net $supplies {
    set edge_x($net,left) [expr {-1.6 - $k * $trunk_pitch}]
    set edge_x($net,right) [expr {$core_right + 1.6 + $k * $trunk_pitch}]
    incr k
}

# Rails. A column's rail runs out to the core edge on the side where no
# column of another well lies, and across the whole core where the row has
# one well.
foreach r $rows {
    set wells {}
    foreach segment $row_segments($r) { lappend wells [lindex $segment 2] }
    set rail_sides($r) {}
    set k 0
    foreach well $wells {
        set sides {}
        if {[lsort -unique [lrange $wells 0 $k]] eq $well} { lappend sides left }
        if {[lsort -unique [lrange $wells $k end]] eq $well} { lappend sides right }
        if {![llength $sides]} { error "row $r: the $well rail has no way out" }
        foreach side $sides { set edge_used($well,$side) 1 }
        if {[llength $sides] == 2} { set edge_joined($well) 1 }
        lappend rail_sides($r) $sides
        incr k
    }
}
foreach net $supplies {
    if {[info exists edge_used($net,left)] && [info exists edge_used($net,right)]
            && ![info exists edge_joined($net)]} {
        error "$net: no rail joins its two edge trunks"
    }
}

proc nearest_edge {net x} {
    global edge_x edge_used
    if {![info exists edge_used($net,right)]} { return left }
    if {![info exists edge_used($net,left)]} { return right }
    if {$x - $edge_x($net,left) < $edge_x($net,right) - $x} { return left }
    return right
}

# Trunks for signal nets in more than one track, on met3 over the rows. Each
# goes as near the median of its net's pads as the trunks already placed
# allow, long ones first.
proc net_tracks_of {net} {
    global channel_pads channel_count
    set keys {}
    for {set c 0} {$c < $channel_count} {incr c} {
        if {![info exists channel_pads($c)]} continue
        foreach pad $channel_pads($c) {
            lassign $pad x direction pad_net
            if {$pad_net ne $net} continue
            set key [track_of $c $direction $net]
            if {$key ni $keys} { lappend keys $key }
        }
    }
    return $keys
}

proc channel_span {net} {
    set channels {}
    foreach key [net_tracks_of $net] { lappend channels [lindex [split $key ,] 0] }
    set channels [lsort -integer $channels]
    return [list [lindex $channels 0] [lindex $channels end]]
}

proc trunk_fits {net x} {
    global trunk_x trunk_pitch net_x edge_x
    foreach edge [array names edge_x] {
        if {abs($edge_x($edge) - $x) < $trunk_pitch} { return 0 }
    }
    lassign [channel_span $net] low high
    foreach other [array names trunk_x] {
        if {abs($trunk_x($other) - $x) >= $trunk_pitch} continue
        lassign [channel_span $other] other_low other_high
        if {$other_low <= $high && $other_high >= $low} { return 0 }
    }
    # keep the via2 clear of the net's own via1s
    foreach pad $net_x($net) {
        if {abs($pad - $x) < 0.45} { return 0 }
    }
    return 1
}

proc place_trunks {} {
    global trunk_x trunk_nets net_x supplies trunk_pitch
    array unset trunk_x
    set trunk_nets {}
    set by_span {}
    foreach net [lsort [array names net_x]] {
        if {$net in $supplies || [llength [net_tracks_of $net]] < 2} continue
        lappend trunk_nets $net
        lassign [channel_span $net] low high
        lappend by_span [list [expr {$high - $low}] $net]
    }
    foreach item [lsort -integer -decreasing -index 0 $by_span] {
        set net [lindex $item 1]
        set xs [lsort -real $net_x($net)]
        set median [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $trunk_pitch) * $trunk_pitch}]
        for {set k 0} {![info exists trunk_x($net)]} {incr k} {
            if {$k == 400} { error "no place for the trunk of $net" }
            set step [expr {($k % 2 ? 1 : -1) * (($k + 1) / 2) * $trunk_pitch}]
            if {[trunk_fits $net [expr {$median + $step}]]} {
                set trunk_x($net) [expr {$median + $step}]
            }
        }
    }
}

# Splits change the trunks and the trunks change the spans, so packing
# starts over until every channel packs.
set packed 0
for {set pass 0} {!$packed} {incr pass} {
    if {$pass == 40} { error "the channels do not pack" }
    place_trunks
    array unset track_slot
    set packed 1
    for {set c 0} {$c < $channel_count} {incr c} {
        if {![info exists channel_pads($c)]} {
            set track_count($c) 0
            continue
        }
        if {![pack_channel $c]} {
            set packed 0
            break
        }
    }
}

set y 0.0
for {set c 0} {$c < $channel_count} {incr c} {
    foreach key [array names track_slot $c,*] {
        set track_y($key) [expr {$y + $channel_margin + $track_slot($key) * $track_pitch}]
        lappend net_tracks([lindex [split $key ,] 1]) $track_y($key)
    }
    set height [expr {2 * $channel_margin + ($track_count($c) - 1) * $track_pitch}]
    set y [expr {$y + max($height, $channel_min)}]
    if {$c < [llength $rows]} {
        set row_y($c) $y
        set y [expr {$y + $row_height($c)}]
    }
}
set core_top $y

# Drawing
load modulator
select top cell

# Supply straps and the Sleep_Local wiring carry the output current, so they
# keep the wider straps and tracks.
set wide_nets {sl}

proc strap_to {x y0 y1 {width 0.14}} {
    set side [expr {$width / 2.0}]
    paint_box metal1 [expr {$x - $side}] [expr {min($y0, $y1)}] [expr {$x + $side}] [expr {max($y0, $y1)}]
}

# Straps and tracks are of minimum width, so each via gets pads along the
# track to meet the enclosure rules.
proc via_at {x y} {
    global half
    paint_box metal1 [expr {$x - 0.215}] [expr {$y - 0.13}] [expr {$x + 0.215}] [expr {$y + 0.13}]
    paint_box metal2 [expr {$x - 0.215}] [expr {$y - 0.13}] [expr {$x + 0.215}] [expr {$y + 0.13}]
    paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via2_at {x y} {
    paint_box metal2 [expr {$x - 0.225}] [expr {$y - 0.14}] [expr {$x + 0.225}] [expr {$y + 0.14}]
    paint_box metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tap contact with a via1 to the rail over it. The met1 pad is wider than a
# strap to meet the enclosure rules of both cuts.
proc rail_contact_at {x y} {
    paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.25}]
    paint_box viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

foreach r $rows {
    set base $row_y($r)
    set top [expr {$base + $row_height($r)}]
    set flipped $row_flipped($r)
    if {$flipped} {
        set tap_y($r) [expr {$top - $tap_height / 2.0}]
    } else {
        set tap_y($r) [expr {$base + $tap_height / 2.0}]
    }
    set ty $tap_y($r)

    # Body tap strip on li under a met2 rail, n-well over PMOS. The rail runs
    # out to the core edge on the side where no column of another well lies.
    set k 0
    foreach segment $row_segments($r) {
        lassign $segment start end well
        set x0 [expr {$start - 1.0}]
        set x1 [expr {$end + 1.0}]
        if {$well eq "vss"} {
            set tap psubdiff
            set contact psubdiffcont
        } else {
            set tap nsubdiff
            set contact nsubdiffcont
            paint_box nwell [expr {$x0 - 0.5}] $base [expr {$x1 + 0.5}] $top
        }
        paint_box $tap [expr {$x0 - 0.12}] [expr {$ty - 0.205}] [expr {$x1 + 0.12}] [expr {$ty + 0.205}]
        paint_box $contact $x0 [expr {$ty - 0.085}] $x1 [expr {$ty + 0.085}]
        paint_box locali [expr {$x0 - 0.1}] [expr {$ty - 0.085}] [expr {$x1 + 0.1}] [expr {$ty + 0.085}]
        foreach x [list [expr {$start - 0.5}] [expr {$end + 0.5}]] {
            rail_contact_at $x $ty
        }
        set sides [lindex $rail_sides($r) $k]
        set rail_x0 [expr {$start - 0.7}]
        set rail_x1 [expr {$end + 0.7}]
        if {"left" in $sides} { set rail_x0 [expr {$edge_x($well,left) - 0.2}] }
        if {"right" in $sides} { set rail_x1 [expr {$edge_x($well,right) + 0.2}] }
        paint_box metal2 $rail_x0 [expr {$ty - $rail_width / 2.0}] $rail_x1 [expr {$ty + $rail_width / 2.0}]
        foreach side $sides {
            via2_at $edge_x($well,$side) $ty
            lappend supply_ys($well,$side) $ty
        }
        incr k
    }

    # met1 bridges between neighbouring pads of one net
    foreach bridge $bridges($r) {
        lassign $bridge xa xb y half_height
        if {$flipped} { set y [expr {$row_height($r) - $y}] }
        set y [expr {$base + $y}]
        paint_box metal1 $xa [expr {$y - $half_height}] $xb [expr {$y + $half_height}]
    }

    # Devices. gencell with a name already in the cell edits that instance in
    # place, so every name carries its row and leaf.
    foreach item $placed($r) {
        if {[lindex $item 0] eq "mos"} {
            lassign $item type name kind w l nets x width tall
            if {$flipped} {
                set y [expr {$top - $tap_height - $tall}]
            } else {
                set y [expr {$base + $tap_height}]
            }
            box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
            magic::gencell sky130::sky130_fd_pr__$kind r${r}_$name \
                w $w l $l nf 1 m 1 guard 0 topc [expr {!$flipped}] botc $flipped
        } else {
            lassign $item type name kind w l nets x segments tall
            if {$flipped} { error "$name: resistors go in upright rows" }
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

# straps, tracks and trunks
foreach r $rows {
    foreach term $row_terms($r) {
        lassign $term x y direction net to_rail
        set y [expr {$row_y($r) + $y}]
        if {$to_rail} {
            strap_to $x $y [expr {$tap_y($r) + ($direction eq "down" ? -0.15 : 0.15)}] $wide_strap
            rail_contact_at $x $tap_y($r)
            continue
        }
        set c [expr {$direction eq "down" ? $r : $r + 1}]
        set key [track_of $c $direction $net]
        set ty $track_y($key)
        strap_to $x $y [expr {$ty + ($direction eq "down" ? -$half : $half)}] \
            [expr {$net in $wide_nets ? $wide_strap : $strap}]
        via_at $x $ty
        lappend track_pads($key) [list $x 0.215 via1]
    }
}
foreach key [array names track_y] {
    set net [lindex [split $key ,] 1]
    if {[info exists trunk_x($net)]} {
        via2_at $trunk_x($net) $track_y($key)
        lappend track_pads($key) [list $trunk_x($net) 0.225 via2]
    }
    if {$net in $supplies} {
        set side [nearest_edge $net [lindex $track_x($key) 0]]
        set edge $edge_x($net,$side)
        via2_at $edge $track_y($key)
        lappend track_pads($key) [list $edge 0.225 via2]
        lappend supply_ys($net,$side) $track_y($key)
    }
    set width [expr {$net in $wide_nets ? $rail_width : $track_width}]
    paint_box metal2 $span_left($key) [expr {$track_y($key) - $width / 2.0}] \
        $span_right($key) [expr {$track_y($key) + $width / 2.0}]

    # Pads of one track that nearly touch leave a notch, so the gap is filled.
    set previous ""
    foreach pad [lsort -real -index 0 $track_pads($key)] {
        lassign $pad x reach type
        if {$previous ne ""} {
            lassign $previous previous_x previous_reach previous_type
            if {$x - $reach - $previous_x - $previous_reach < 0.3} {
                set y0 [expr {$track_y($key) - 0.13}]
                set y1 [expr {$track_y($key) + 0.13}]
                paint_box metal2 $previous_x $y0 $x $y1
                if {$type eq "via1" && $previous_type eq "via1"} { paint_box metal1 $previous_x $y0 $x $y1 }
            }
        }
        set previous $pad
    }
}
foreach net $trunk_nets {
    set ys [lsort -real $net_tracks($net)]
    paint_box metal3 [expr {$trunk_x($net) - $trunk_width / 2.0}] [expr {[lindex $ys 0] - 0.35}] \
        [expr {$trunk_x($net) + $trunk_width / 2.0}] [expr {[lindex $ys end] + 0.35}]
}
foreach net $supplies {
    foreach side {left right} {
        if {![info exists supply_ys($net,$side)]} continue
        set ys [lsort -real $supply_ys($net,$side)]
        paint_box metal3 [expr {$edge_x($net,$side) - 0.2}] [expr {[lindex $ys 0] - 0.35}] \
            [expr {$edge_x($net,$side) + 0.2}] [expr {[lindex $ys end] + 0.35}]
    }
}

# labels
proc label_net {net} {
    global trunk_x net_tracks half track_y track_x supplies edge_x supply_ys
    if {$net in $supplies} {
        set side [nearest_edge $net 0]
        set x $edge_x($net,$side)
        set y [lindex [lsort -real $supply_ys($net,$side)] 0]
        set layer metal3
    } elseif {[info exists trunk_x($net)]} {
        set x $trunk_x($net)
        set y [expr {[lindex [lsort -real $net_tracks($net)] 0] - 0.25}]
        set layer metal3
    } else {
        set key [lindex [array names track_y *,$net*] 0]
        set y $track_y($key)
        set x [expr {[lindex [lsort -real $track_x($key)] 0] - $half - 0.1}]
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
