# SIZES
# Finger widths follow spice/core.spice (w / ng); a split device keeps its total width.
set m1_size {w 5 l 0.3 nf 12}
# M2 and M2b as two halves of 24 fingers each
set m2_half {w 5 l 0.5 nf 24}
# 4 um fingers on the row's 4 um diffusion; two halves of 14 give the 112 um
set ib2_half {w 4 l 2 nf 14}
set sink_a {w 2 l 1 nf 8}
set sink_b {w 2 l 1 nf 7}
set load_half {w 2 l 1 nf 11}
set trim_size {w 4 l 1 nf 6}
set clamp_size {w 2 l 0.5 nf 1}
set inclamp_size {w 10 l 0.3 nf 56}
# input clamp network: replica block (replica, mirror, two sink fingers), reference, follower,
# diode, and the two feeds side by side
set clamp_rep_size {w 5 l 0.5 nf 4}
set clamp_ref_size {w 5 l 0.3 nf 4}
set clamp_shift_size {w 1 l 0.3 nf 1}
set clamp_diode_size {w 10 l 0.3 nf 24}
set clamp_feed_size {w 1.25 l 1 nf 2}
set clamp_ref_cap_size {w 4 l 4 nf 1}
# clamp gate NMOS, eight units under the clamp capacitor
set clamp_gate_cap_size {w 32 l 4 nf 8}
set stack_size {w 2 l 1 nf 5}
set m2b_switch_size {w 5 l 0.13 nf 8}
set ib2b_switch_size {w 5 l 0.13 nf 8}
# inverter and buffer of the large bit
set logic_n_size {w 0.5 l 0.13 nf 1}
set logic_p_size {w 1 l 0.13 nf 1}
set compensation_side 10
# Each 4 um mirror unit is two 2 um fingers with one drain between two sources, so that a
# unit of either kind can sit anywhere in the row.
set mirror_pattern {x d o d d o d d o d d o d d o d x}
set rt_size {w 1 l 20}
set cc_side 36
set c12_side 18
set clamp_cap_side 36
set cvt_side 6

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir

# HELPERS
proc snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

set metal_below {via1 metal1 via2 metal2 via3 metal3 via4 metal4}
set metal_above {via1 metal2 via2 metal3 via3 metal4 via4 metal5}

# A single cut on 0.4 um pads, which meet the minimum metal area alone.
proc via {type x y} {
    global metal_below metal_above
    rect [dict get $metal_below $type] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect [dict get $metal_above $type] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    set levels {via1 via2 via3 via4}
    for {set i [expr {$from - 1}]} {$i < $to - 1} {incr i} {
        via [lindex $levels $i] $x $y
    }
}

proc hwire {layer y x1 x2 {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc pin {name layer x y} {
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# MOS DEVICES
# The kit draws the fingers with gate heads on top only and a guard ring pushed out by
# 0.7 um, which leaves room for a gate via inside the ring. The offsets below are those of
# that drawing: contact pitch l + 0.38, diffusion 0.095 um below the centre, ring metal
# 1.055 um beyond the diffusion edge of a w/2 device.
proc ring_half {size} {
    set p [expr {[dict get $size l] + 0.38}]
    return [expr {[dict get $size nf] / 2.0 * $p + 0.59}]
}

# The generators paint at the origin of the cell being edited, so each device is drawn in
# a cell of its own and placed by its origin; the top is flattened at the end.
proc place {name x y} {
    load core_build -silent
    box values 0 0 0 0
    getcell $name child 0 0 parent [snap $x] [snap $y]
}

proc mos {name type x y size} {
    load $name -silent
    box values 0 0 0 0
    set params [sg13g2::sg13_lv_${type}_defaults]
    dict for {key value} $size {dict set params $key $value}
    dict set params guard 1
    dict set params doports 0
    dict set params topc 1
    dict set params botc 0
    dict set params conn_gates 0
    dict set params viagate 0
    dict set params set_y_to_guard 0.7
    sg13g2::sg13_lv_${type}_draw $params
    place $name $x $y

    set w [dict get $size w]
    set l [dict get $size l]
    set nf [dict get $size nf]
    set p [expr {$l + 0.38}]
    set geometry [dict create x $x y $y w $w l $l nf $nf p $p]
    dict set geometry top [expr {$y + $w / 2.0 - 0.095}]
    dict set geometry bottom [expr {$y - $w / 2.0 - 0.095}]
    dict set geometry ring_x [ring_half $size]
    dict set geometry ring_top [expr {$y + $w / 2.0 + 1.055}]
    dict set geometry ring_bottom [expr {$y - $w / 2.0 - 1.055}]
    return $geometry
}

proc contact_x {g k} {
    return [expr {[dict get $g x] + ($k - [dict get $g nf] / 2.0) * [dict get $g p]}]
}

proc finger_x {g i} {
    return [expr {[dict get $g x] + ($i + 0.5 - [dict get $g nf] / 2.0) * [dict get $g p]}]
}

# Straps one device onto the buses of its row.
# nets: one net for each source/drain contact, left to right. A contact whose net is the
# row's lower net for this device goes down on Metal2; the others go up on Metal3, or on
# Metal4 when listed in high. gates: one net for each finger; a gate on the body net is
# tied to the ring, a gate on an upper Metal3 net is a diode.
proc strap {g row nets gates lower body {high {}}} {
    set top [dict get $g top]
    set bottom [dict get $g bottom]
    set lower_y [dict get $row lower]
    set upper_y [dict get $row upper]
    set high_y [dict get $row high]
    set gate_y [dict get $row gate]
    set spans [dict create]

    # source and drain
    set k 0
    foreach net $nets {
        set x [contact_x $g $k]
        if {$net eq $lower} {
            rect metal2 [expr {$x - 0.1}] [expr {$lower_y - 0.2}] [expr {$x + 0.1}] [expr {min($bottom + 0.5, $top - 0.1)}]
            dict lappend spans lower,$net $x
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$bottom + 0.1}] [expr {$x + 0.1}] [expr {$top - 0.1}]
            if {$net in $high} {
                rect metal3 [expr {$x - 0.1}] [expr {$bottom + 0.03}] [expr {$x + 0.1}] [expr {$top - 0.03}]
                rect via3 [expr {$x - 0.1}] [expr {$bottom + 0.1}] [expr {$x + 0.1}] [expr {$top - 0.1}]
                rect metal4 [expr {$x - 0.1}] [expr {$bottom + 0.03}] [expr {$x + 0.1}] [expr {$high_y + 0.2}]
                dict lappend spans high,$net $x
            } else {
                rect metal3 [expr {$x - 0.1}] [expr {$bottom + 0.03}] [expr {$x + 0.1}] [expr {$upper_y + 0.2}]
                dict lappend spans upper,$net $x
            }
        }
        incr k
    }

    # gates
    set half [expr {max([dict get $g l] / 2.0 - 0.02, 0.13)}]
    set i 0
    set run_net ""
    set run_start 0
    foreach net [concat $gates {{}}] {
        if {$net ne $run_net} {
            if {$run_net ne ""} {
                set x1 [expr {[finger_x $g $run_start] - $half}]
                set x2 [expr {[finger_x $g [expr {$i - 1}]] + $half}]
                rect metal1 $x1 [expr {$top + 0.14}] $x2 [expr {$top + 0.30}]
                if {$run_net eq $body} {
                    rect metal1 $x1 [expr {$top + 0.14}] $x2 [expr {[dict get $g ring_top] - 0.08}]
                }
            }
            set run_net $net
            set run_start $i
        }
        if {$net ne "" && $net ne $body} {
            set x [finger_x $g $i]
            rect metal1 [expr {$x - 0.13}] [expr {$top + 0.14}] [expr {$x + 0.13}] [expr {$top + 0.50}]
            rect via1 [expr {$x - 0.1}] [expr {$top + 0.25}] [expr {$x + 0.1}] [expr {$top + 0.45}]
            if {[dict exists $spans upper,$net]} {
                rect metal2 [expr {$x - 0.1}] [expr {$top + 0.20}] [expr {$x + 0.1}] [expr {$upper_y + 0.2}]
                via via2 $x $upper_y
                dict lappend spans upper,$net $x
            } else {
                rect metal2 [expr {$x - 0.1}] [expr {$top + 0.20}] [expr {$x + 0.1}] [expr {$gate_y + 0.2}]
                dict lappend spans gate,$net $x
            }
        }
        incr i
    }

    # buses
    dict for {key xs} $spans {
        lassign [split $key ,] side net
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
        switch $side {
            lower {hwire metal2 $lower_y $x1 $x2}
            upper {hwire metal3 $upper_y $x1 $x2}
            high {hwire metal4 $high_y $x1 $x2}
            gate {hwire metal2 $gate_y $x1 $x2}
        }
        dict set spans $key [list $x1 $x2]
    }

    # body ties
    if {[dict exists $spans lower,$body]} {
        lassign [dict get $spans lower,$body] x1 x2
        set mid [expr {($x1 + $x2) / 2.0}]
        rect metal1 [expr {min($x1, $mid - 0.15)}] [expr {$lower_y - 0.2}] \
            [expr {max($x2, $mid + 0.15)}] [expr {[dict get $g ring_bottom] + 0.08}]
        rect via1 [expr {min($x1 + 0.1, $mid - 0.1)}] [expr {$lower_y - 0.1}] \
            [expr {max($x2 - 0.1, $mid + 0.1)}] [expr {$lower_y + 0.1}]
    }
    if {[dict exists $spans upper,$body]} {
        rect metal1 [expr {[contact_x $g 0] - 0.1}] [expr {[dict get $g ring_top] - 0.08}] \
            [expr {[contact_x $g [dict get $g nf]] + 0.1}] [expr {$upper_y + 0.2}]
        set k 0
        foreach net $nets {
            if {$net eq $body} {
                set x [contact_x $g $k]
                rect metal2 [expr {$x - 0.12}] [expr {$upper_y - 0.35}] [expr {$x + 0.12}] [expr {$upper_y + 0.35}]
                rect via1 [expr {$x - 0.1}] [expr {$upper_y - 0.1}] [expr {$x + 0.1}] [expr {$upper_y + 0.1}]
                rect via2 [expr {$x - 0.1}] [expr {$upper_y - 0.1}] [expr {$x + 0.1}] [expr {$upper_y + 0.1}]
            }
            incr k
        }
    }
    return $spans
}

# Alternating nets on the contacts of a device, starting with the first.
proc alternate {nf first second} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $second : $first}]
    }
    return $nets
}

proc repeat {count net} {
    return [lrepeat $count $net]
}

# Row buses, in um from the row's ring edges.
proc row_buses {ring_bottom ring_top} {
    return [dict create lower [expr {$ring_bottom - 0.6}] upper [expr {$ring_top + 0.5}] \
        high [expr {$ring_top + 1.3}] gate [expr {$ring_top + 2.1}]]
}

proc span_mid {spans key} {
    lassign [dict get $spans $key] x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

# CAPACITORS
# MIM with its Metal5 bottom plate 0.6 um beyond the dielectric and TopMetal1 on top.
proc mim {name x y side} {
    load $name -silent
    box values 0 0 0 0
    set params [sg13g2::cap_cmim_defaults]
    dict set params w $side
    dict set params l $side
    dict set params doports 0
    sg13g2::cap_cmim_draw $params
    place $name $x $y
}

proc top_exit {x cap_floor top_y} {
    rect metal6 [expr {$x - 1.0}] [expr {$top_y - 0.65}] [expr {$x + 1.0}] [expr {$cap_floor + 2.5}]
    rect metal5 [expr {$x - 0.5}] [expr {$top_y - 0.5}] [expr {$x + 0.5}] [expr {$top_y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$top_y - 0.31}] [expr {$x + 0.31}] [expr {$top_y + 0.31}]
}

proc bottom_exit {x cap_floor bottom_y} {
    rect metal5 [expr {$x - 0.2}] [expr {$bottom_y - 0.2}] [expr {$x + 0.2}] [expr {$cap_floor + 0.3}]
    via via4 $x $bottom_y
}

# START
load core_build -silent

# PMOS ROW
# mirror | trim | clamp_ref capacitor | clamp feeds | load A | IB2 A | IB2b A | IB2b B | IB2 B |
# load B | IB2b drain switch | inverter | buffer, rings shared. Load, IB2 and IB2b halves nest in
# ABBA order about one centroid.
set p_y 0
set p_wide 4
set p_ring_bottom [expr {$p_y - $p_wide / 2.0 - 1.055}]
set p_ring_top [expr {$p_y + $p_wide / 2.0 + 1.055}]
set p_row [row_buses $p_ring_bottom $p_ring_top]

set mirror_size [dict create w 2 l 1 nf [expr {2 * [llength $mirror_pattern]}]]
set pmos_order [list mirror $mirror_size trim $trim_size clamp_ref_cap $clamp_ref_cap_size \
    clamp_feed $clamp_feed_size \
    load_a $load_half ib2_a $ib2_half ib2b_a $ib2_half ib2b_b $ib2_half ib2_b $ib2_half \
    load_b $load_half ib2b_switch $ib2b_switch_size large_inv_p $logic_p_size large_buf_p $logic_p_size]
set x 0
set previous 0
foreach {name size} $pmos_order {
    set half [ring_half $size]
    set x [expr {$previous > 0 ? $x + $previous + $half - 0.16 : $half}]
    set g_$name [mos $name pmos $x $p_y $size]
    set previous $half
}

# Mirror: diode units d drain onto tin, output units o onto vt, dummies x wholly on vdd.
set mirror_nets {}
set mirror_gates {}
foreach unit $mirror_pattern {
    lappend mirror_nets vdd [dict get {x vdd d tin o vt} $unit]
    set gate [expr {$unit eq "x" ? "vdd" : "tin"}]
    lappend mirror_gates $gate $gate
}
lappend mirror_nets vdd
set s_mirror [strap $g_mirror $p_row $mirror_nets $mirror_gates vdd vdd {vt}]

set nf [dict get $trim_size nf]
set s_trim [strap $g_trim $p_row [alternate $nf vdd out] [repeat $nf vfb] vdd vdd {out}]
set s_clamp_ref_cap [strap $g_clamp_ref_cap $p_row {vdd vdd} {clamp_ref} vdd vdd]
set s_clamp_feed [strap $g_clamp_feed $p_row {clamp_ref vdd clamp_gate} {pb1 pb1} vdd vdd]
set nf [dict get $load_half nf]
set s_load_a [strap $g_load_a $p_row [alternate $nf vdd out] [repeat $nf pb1] vdd vdd {out}]
set s_load_b [strap $g_load_b $p_row [alternate $nf vdd out] [repeat $nf pb1] vdd vdd {out}]
set nf [dict get $ib2_half nf]
set s_ib2_a [strap $g_ib2_a $p_row [alternate $nf vdd g1] [repeat $nf pb1] vdd vdd]
set s_ib2_b [strap $g_ib2_b $p_row [alternate $nf vdd g1] [repeat $nf pb1] vdd vdd]
set s_ib2b_a [strap $g_ib2b_a $p_row [alternate $nf vdd ib2b_drain] [repeat $nf pb1] vdd vdd]
set s_ib2b_b [strap $g_ib2b_b $p_row [alternate $nf vdd ib2b_drain] [repeat $nf pb1] vdd vdd]

set p_left [expr {[dict get $g_mirror x] - [dict get $g_mirror ring_x]}]
set p_right [expr {[dict get $g_large_buf_p x] + [dict get $g_large_buf_p ring_x]}]
set p_lower [dict get $p_row lower]
set p_upper [dict get $p_row upper]
set p_high [dict get $p_row high]
set p_gate [dict get $p_row gate]

# CAPACITOR ROW PLAN
# cvt over R_T, then Cc, the clamp capacitor and C12; the row is drawn after the NMOS row.
set rt_pitch 2.12
set rt_x [expr {$p_left - 2.5}]
set rt_vss [expr {$rt_x - $rt_pitch}]
set cvt_x [expr {($rt_x + $rt_vss) / 2.0}]
set cc1_x [expr {$cvt_x + $cvt_side / 2.0 + 1.8 + $cc_side / 2.0}]
# TopMetal1 plates 1.64 um apart; the bottom plates are joined
set cc2_x [expr {$cc1_x + $cc_side + 1.24}]
set clamp_cap_x [expr {$cc2_x + $cc_side / 2.0 + 1.8 + $clamp_cap_side / 2.0}]
set c12_x [expr {$clamp_cap_x + $clamp_cap_side / 2.0 + 1.24 + $c12_side / 2.0}]
set cap_right [expr {$c12_x + $c12_side / 2.0 + 0.6}]

# NMOS ROW
# TIA stack ts5..ts1 over the mirror, then the clamp's replica block | reference | follower |
# diode | input clamp | sink A | M1 | sink B | M2 A | M2b A | M2b B | M2 B | output clamp |
# M2b switch | inverter | buffer. The sink halves sit on either side of M1, and the M2 and M2b
# halves in ABBA order share one centroid.
set n_wide 10
set n_ring_bottom [expr {$p_gate + 3.4}]
set n_y [expr {$n_ring_bottom + $n_wide / 2.0 + 1.055}]
set n_ring_top [expr {$n_y + $n_wide / 2.0 + 1.055}]
set n_row [row_buses $n_ring_bottom $n_ring_top]
set n_lower [dict get $n_row lower]
set n_upper [dict get $n_row upper]
set n_high [dict get $n_row high]
set n_gate [dict get $n_row gate]
set cap_floor [expr {$n_gate + 2.2}]
set top_y [expr {$cap_floor - 1.3}]

# tin comes down at the last diode unit, clear of the vt bus; the stack ends just left of it.
set tin_drop [contact_x $g_mirror [expr {2 * [llength $mirror_pattern] - 3}]]
set stack_half [ring_half $stack_size]
set x [expr {$tin_drop - 1.0 - $stack_half}]
set nf [dict get $stack_size nf]
foreach {name lower upper} {ts1 n1 tin  ts2 n1 n2  ts3 n3 n2  ts4 n3 n4  ts5 vss n4} {
    set g_$name [mos $name nmos $x $n_y $stack_size]
    set s_$name [strap [set g_$name] $n_row [alternate $nf $lower $upper] [repeat $nf nb2] $lower vss]
    set x [expr {$x - 2 * $stack_half + 0.16}]
}

set nmos_order [list clamp_rep $clamp_rep_size clamp_ref $clamp_ref_size \
    clamp_shift $clamp_shift_size clamp_diode $clamp_diode_size inclamp $inclamp_size \
    sink_a $sink_a m1 $m1_size sink_b $sink_b m2_a $m2_half m2b_a $m2_half m2b_b $m2_half \
    m2_b $m2_half clamp $clamp_size m2b_switch $m2b_switch_size large_inv_n $logic_n_size \
    large_buf_n $logic_n_size]

# The conveyor starts where sink B, and the in pin at its end, clears the capacitor row, so
# that in and sense stay open from above.
set x 0
set previous 0
foreach {name size} $nmos_order {
    set half [ring_half $size]
    set x [expr {$previous > 0 ? $x + $previous + $half - 0.16 : $half}]
    if {$name eq "sink_b"} {
        set sink_b_end [expr {$x + $half}]
    }
    set previous $half
}
set x [expr {max($tin_drop + 1.0, $cap_right + 2.0 - $sink_b_end)}]
set previous 0
foreach {name size} $nmos_order {
    set half [ring_half $size]
    set x [expr {$previous > 0 ? $x + $previous + $half - 0.16 : $x + $half}]
    set g_$name [mos $name nmos $x $n_y $size]
    set previous $half
}

# replica block: the mirror's clamp_ref and the sink's shift leave on Metal4
set s_clamp_rep [strap $g_clamp_rep $n_row {clamp_ref vss shift vss rep} {rep rep rep rep} vss vss \
    {clamp_ref shift}]
set s_clamp_ref [strap $g_clamp_ref $n_row {rep vdd rep vdd rep} [repeat 4 clamp_ref] vdd vss]
set s_clamp_shift [strap $g_clamp_shift $n_row {vdd shift} {clamp_ref} vdd vss {shift}]
set nf [dict get $clamp_diode_size nf]
set s_clamp_diode [strap $g_clamp_diode $n_row [alternate $nf shift clamp_gate] [repeat $nf clamp_gate] \
    shift vss]
set nf [dict get $inclamp_size nf]
set s_inclamp [strap $g_inclamp $n_row [alternate $nf vdd in] [repeat $nf clamp_gate] vdd vss]
set nf [dict get $sink_a nf]
set s_sink_a [strap $g_sink_a $n_row [alternate $nf vss in] [repeat $nf nb1] vss vss]
set nf [dict get $m1_size nf]
set s_m1 [strap $g_m1 $n_row [alternate $nf out in] [repeat $nf g1] out vss]
set nf [dict get $sink_b nf]
set s_sink_b [strap $g_sink_b $n_row [alternate $nf vss in] [repeat $nf nb1] vss vss]
set nf [dict get $m2_half nf]
set s_m2_a [strap $g_m2_a $n_row [alternate $nf g1 vss] [repeat $nf sense] g1 vss]
set s_m2_b [strap $g_m2_b $n_row [alternate $nf g1 vss] [repeat $nf sense] g1 vss]
set s_m2b_a [strap $g_m2b_a $n_row [alternate $nf g1 m2b_source] [repeat $nf sense] g1 vss {m2b_source}]
set s_m2b_b [strap $g_m2b_b $n_row [alternate $nf g1 m2b_source] [repeat $nf sense] g1 vss {m2b_source}]
set s_clamp [strap $g_clamp $n_row {out vdd} {vdd} out vss]
# At this finger pitch a source tied on the upper bus would crowd the gate riser, so vss goes
# down here.
set nf [dict get $m2b_switch_size nf]
set s_m2b_switch [strap $g_m2b_switch $n_row [alternate $nf vss m2b_source] [repeat $nf large] vss vss \
    {m2b_source}]
set s_large_inv_n [strap $g_large_inv_n $n_row {vss large_n} {large} vss vss]
# The buffer's gate stops at the upper bus, which brings large_n from the inverter, and leaves
# the gate bus to large.
set s_large_buf_n [strap $g_large_buf_n [dict replace $n_row gate $n_upper high $top_y] {vss large_buf} \
    {large_n} vss vss {large_buf}]
via via2 [finger_x $g_large_buf_n 0] $n_upper
# The half-micron drains' contacts are short of the minimum metal area; their pads grow
# downwards, away from the gate risers.
foreach {g layers} [list $g_large_inv_n {metal2} $g_large_buf_n {metal2 metal3}] {
    foreach layer $layers {
        vwire $layer [contact_x $g 1] [expr {[dict get $g bottom] - 0.5}] [expr {[dict get $g top] - 0.03}] 0.2
    }
}

# PMOS ROW END
# Strapped here, where the capacitor row's height is known. The IB2b drain switch takes g1 on
# the upper bus and the IB2b drains on Metal4 at the out bus height, past the end of the out
# bus. large_n runs on the gate bus from the switch to the buffer, over the inverter, whose
# gate takes large lower down.
set nf [dict get $ib2b_switch_size nf]
set s_ib2b_switch [strap $g_ib2b_switch $p_row [alternate $nf ib2b_drain g1] [repeat $nf large_n] none vdd \
    {ib2b_drain}]
set large_y [expr {[dict get $g_large_inv_p ring_top] + 0.55}]
set s_large_inv_p [strap $g_large_inv_p [dict replace $p_row upper $p_gate gate $large_y] {vdd large_n} {large} \
    vdd vdd]
via via2 [contact_x $g_large_inv_p 1] $p_gate
set s_large_buf_p [strap $g_large_buf_p [dict replace $p_row high $top_y] {vdd large_buf} {large_n} vdd vdd \
    {large_buf}]
hwire metal2 $p_gate [lindex [dict get $s_ib2b_switch gate,large_n] 0] [lindex [dict get $s_large_buf_p gate,large_n] 1]
set large_n_x [expr {[contact_x $g_large_inv_p 0] - 0.35}]
via via2 $large_n_x $p_gate
set large_x [expr {[contact_x $g_large_buf_p 0] - 0.41}]
hwire metal2 $large_y [lindex [dict get $s_large_inv_p gate,large] 0] [expr {$large_x + 0.2}]
via via2 $large_x $large_y

set n_right [expr {[dict get $g_large_buf_n x] + [dict get $g_large_buf_n ring_x]}]
if {[contact_x $g_large_buf_n 1] > $large_n_x - 0.4} {
    error "the NMOS buffer's drain no longer clears the large_n riser at $large_n_x"
}
set stack_left [expr {[dict get $g_ts5 x] - [dict get $g_ts5 ring_x]}]
set stack_right [expr {[dict get $g_ts1 x] + [dict get $g_ts1 ring_x]}]
set conveyor_left [expr {[dict get $g_clamp_rep x] - [dict get $g_clamp_rep ring_x]}]

# JOINS ALONG THE ROWS
hwire metal2 $p_lower [expr {$p_left + 0.2}] [expr {max($p_right, $n_right) - 0.2}]
hwire metal4 $p_high [lindex [dict get $s_trim high,out] 0] \
    [expr {max([lindex [dict get $s_load_b high,out] 1], [dict get $g_clamp x] + 0.3)}]
hwire metal2 $p_gate [lindex [dict get $s_clamp_feed gate,pb1] 0] [lindex [dict get $s_load_b gate,pb1] 1]
hwire metal3 $p_upper [lindex [dict get $s_ib2b_a upper,ib2b_drain] 0] [lindex [dict get $s_ib2b_b upper,ib2b_drain] 1]
hwire metal3 $p_upper [lindex [dict get $s_ib2_b upper,g1] 1] [lindex [dict get $s_ib2b_switch upper,g1] 0]
# IB2b drains to the switch over IB2 B and load B, above the g1 bus
set ib2b_drain_x [expr {[lindex [dict get $s_ib2b_b upper,ib2b_drain] 1] - 0.1}]
set ib2b_switch_x [contact_x $g_ib2b_switch 0]
vwire metal3 $ib2b_drain_x $p_upper $p_high
hwire metal3 $p_high $ib2b_drain_x $ib2b_switch_x
via via3 $ib2b_switch_x $p_high

foreach {a b side net} {ts1 ts2 lower n1  ts2 ts3 upper n2  ts3 ts4 lower n3  ts4 ts5 upper n4} {
    set layer [expr {$side eq "lower" ? "metal2" : "metal3"}]
    hwire $layer [dict get $n_row $side] [lindex [dict get [set s_$b] $side,$net] 0] [lindex [dict get [set s_$a] $side,$net] 1]
}
hwire metal2 $n_gate [lindex [dict get $s_ts5 gate,nb2] 0] [lindex [dict get $s_ts1 gate,nb2] 1]
hwire metal3 $n_upper [lindex [dict get $s_inclamp upper,in] 0] [lindex [dict get $s_sink_b upper,in] 1]
hwire metal2 $n_lower [lindex [dict get $s_m2_a lower,g1] 0] [lindex [dict get $s_m2_b lower,g1] 1]
hwire metal2 $n_gate [lindex [dict get $s_m2_a gate,sense] 0] [lindex [dict get $s_m2_b gate,sense] 1]
hwire metal4 $n_high [lindex [dict get $s_m2b_a high,m2b_source] 0] \
    [lindex [dict get $s_m2b_switch high,m2b_source] 1]

# stack rings to the conveyor rings across the tin column and the gap before the conveyor
rect metal1 [expr {$stack_right - 0.16}] [expr {$n_y - 0.2}] [expr {$conveyor_left + 0.16}] [expr {$n_y + 0.2}]

# ROUTES BETWEEN THE ROWS
# g1: IB2 A's drains up to a runner that feeds the M1 gate beside M1 on Metal4 and rises onto
# the M2 drains. IB2 B's drains reach the M2 drains on Metal5, over the IB2b drain runner.
set g1_runner [expr {$n_lower - 0.75}]
set m1_wall [expr {[dict get $g_m1 x] + [dict get $g_m1 ring_x] - 0.08}]
set ib2_a_drop [expr {[lindex [dict get $s_ib2_a upper,g1] 1] - 0.1}]
set m2_rise [expr {[lindex [dict get $s_m2_a lower,g1] 0] + 0.1}]
vwire metal3 $ib2_a_drop $p_upper $g1_runner
hwire metal3 $g1_runner $ib2_a_drop $m2_rise
vwire metal3 $m2_rise $g1_runner $n_lower
via via2 $m2_rise $n_lower
set g1_drop [expr {[lindex [dict get $s_ib2_b upper,g1] 0] + 0.1}]
stack 3 5 $g1_drop $p_upper
vwire metal5 $g1_drop $p_upper $n_lower
stack 2 5 $g1_drop $n_lower
via via3 $m1_wall $g1_runner
vwire metal4 $m1_wall $g1_runner $n_gate
hwire metal2 $n_gate [lindex [dict get $s_m1 gate,g1] 1] $m1_wall
stack 2 4 $m1_wall $n_gate

# out: M1 and output clamp sources down to the load drains
foreach x [list [dict get $g_m1 x] [span_mid $s_clamp lower,out]] {
    vwire metal4 $x $p_high $n_lower
    stack 2 4 $x $n_lower
}

# large and large_n: up from the PMOS row's end, past the end of the NMOS row
vwire metal3 $large_x $large_y $n_gate
via via2 $large_x $n_gate
hwire metal2 $n_gate [lindex [dict get $s_m2b_switch gate,large] 0] [expr {$large_x + 0.2}]
vwire metal3 $large_n_x $p_gate $n_upper 0.2
hwire metal3 $n_upper [lindex [dict get $s_large_inv_n upper,large_n] 0] [expr {$large_n_x + 0.1}]

# tin: stack top down to the mirror diodes
vwire metal4 $tin_drop $p_upper $n_upper
via via3 $tin_drop $p_upper
via via3 $tin_drop $n_upper
hwire metal3 $n_upper [lindex [dict get $s_ts1 upper,tin] 1] $tin_drop

# vdd to the output clamp and to the input clamp drains on Metal5
set clamp_vdd [span_mid $s_clamp upper,vdd]
vwire metal5 $clamp_vdd $p_lower $n_upper
stack 2 5 $clamp_vdd $p_lower
stack 3 5 $clamp_vdd $n_upper
set inclamp_vdd [expr {[span_mid $s_inclamp lower,vdd] + 2.0}]
vwire metal5 $inclamp_vdd $p_lower $n_lower
stack 2 5 $inclamp_vdd $p_lower
stack 2 5 $inclamp_vdd $n_lower

# CLAMP NETWORK
# rep: replica block to the reference sources on Metal3
hwire metal3 $n_upper [lindex [dict get $s_clamp_rep upper,rep] 0] [lindex [dict get $s_clamp_ref upper,rep] 1]
# vdd: reference and follower drains on their lower bus, fed on Metal5 like the clamp's
hwire metal2 $n_lower [lindex [dict get $s_clamp_ref lower,vdd] 0] [lindex [dict get $s_clamp_shift lower,vdd] 1]
set ref_vdd [span_mid $s_clamp_ref lower,vdd]
vwire metal5 $ref_vdd $p_lower $n_lower
stack 2 5 $ref_vdd $p_lower
stack 2 5 $ref_vdd $n_lower
# shift: sink finger and follower source along Metal4, down onto the diode's source bus
set shift_x [contact_x $g_clamp_diode 2]
hwire metal4 $n_high [lindex [dict get $s_clamp_rep high,shift] 0] [expr {$shift_x + 0.2}]
vwire metal4 $shift_x $n_lower $n_high
stack 2 4 $shift_x $n_lower
# clamp_ref: mirror drain up to the gate bus of the reference and the follower
set cref_x [contact_x $g_clamp_rep 0]
vwire metal4 $cref_x $n_high $n_gate
stack 2 4 $cref_x $n_gate
hwire metal2 $n_gate [expr {$cref_x - 0.2}] [lindex [dict get $s_clamp_shift gate,clamp_ref] 1]
# clamp_gate: diode drains to the gate bus of the input clamp
set diode_x [contact_x $g_clamp_diode [expr {[dict get $clamp_diode_size nf] - 1}]]
vwire metal3 $diode_x $n_upper $n_gate
via via2 $diode_x $n_gate
hwire metal2 $n_gate [expr {$diode_x - 0.2}] [lindex [dict get $s_inclamp gate,clamp_gate] 1]
# PMOS side: the capacitor's gate onto the clamp_ref feed's drain
set cap_gate_x [span_mid $s_clamp_ref_cap gate,clamp_ref]
hwire metal3 $p_upper [expr {$cap_gate_x - 0.2}] [lindex [dict get $s_clamp_feed upper,clamp_ref] 1]
vwire metal3 $cap_gate_x $p_upper $p_gate
via via2 $cap_gate_x $p_gate
# clamp_ref and clamp_gate from the feeds up to the NMOS gate buses on Metal5. The two gate-bus
# pieces on Metal2 and the Metal4 shift bus must stay apart, which holds while the feeds sit
# over the diode, left of its clamp_gate riser.
set feed_gate_x [span_mid $s_clamp_feed upper,clamp_gate]
if {$cap_gate_x < $shift_x + 1.0 || $feed_gate_x < $cap_gate_x + 1.5 || $feed_gate_x > $diode_x} {
    error "clamp feeds at $cap_gate_x and $feed_gate_x no longer sit between $shift_x and $diode_x"
}
hwire metal2 $n_gate [expr {$cref_x - 0.2}] [expr {$cap_gate_x + 0.2}]
vwire metal5 $cap_gate_x $p_gate $n_gate
stack 2 5 $cap_gate_x $p_gate
stack 2 5 $cap_gate_x $n_gate
hwire metal2 $n_gate [expr {$feed_gate_x - 0.2}] [expr {$diode_x + 0.2}]
vwire metal5 $feed_gate_x $p_upper $n_gate
stack 3 5 $feed_gate_x $p_upper
stack 2 5 $feed_gate_x $n_gate

# nb1: the two sink halves, over the M1 gate on Metal5
set nb1_a [span_mid $s_sink_a gate,nb1]
set nb1_b [span_mid $s_sink_b gate,nb1]
foreach x [list $nb1_a $nb1_b] {
    stack 2 5 $x $n_gate
    vwire metal5 $x $n_high $n_gate
}
hwire metal5 $n_high $nb1_a $nb1_b

# R_T
# Two rppd units side by side left of the mirror, bodies vertical, vt in at the top of the
# right one, rt1 joining the bottoms and vss at the top of the left one. R_D copies this.
set rt_y [expr {$n_y - 6.0}]
set rt_end [expr {[dict get $rt_size l] / 2.0 + 0.24}]
load rt_unit -silent
box values 0 0 0 0
set params [sg13g2::rppd_defaults]
dict set params w [dict get $rt_size w]
dict set params l [dict get $rt_size l]
dict set params bar 0
dict set params doports 0
sg13g2::rppd_draw $params
place rt_unit $rt_x $rt_y
place rt_unit $rt_vss $rt_y
set rt_top [expr {$rt_y + $rt_end}]
set rt_bottom [expr {$rt_y - $rt_end}]
hwire metal2 $rt_bottom $rt_vss $rt_x
rect metal1 [expr {$rt_vss - 0.3}] $rt_top [expr {$rt_vss + 0.3}] [expr {$rt_top + 0.8}]
set rt_ring [expr {$rt_y + [dict get $rt_size l] / 2.0 + 1.07}]
rect metal1 [expr {$rt_vss - 1.14}] [expr {$rt_ring - 0.16}] [expr {$rt_x + 1.14}] $rt_ring
rect metal1 [expr {$rt_x + 0.9}] [expr {$n_y - 0.2}] [expr {$stack_left + 0.16}] [expr {$n_y + 0.2}]

# vt: output units along the row to the right unit
hwire metal4 $p_high [expr {$rt_x - 0.2}] [lindex [dict get $s_mirror high,vt] 0]
vwire metal4 $rt_x $p_high $rt_top
stack 2 4 $rt_x $rt_top

# CAPACITORS
# One row above the NMOS row, ending short of M1 and M2.
mim cvt $cvt_x [expr {$cap_floor + $cvt_side / 2.0 + 0.6}] $cvt_side
mim cc1 $cc1_x [expr {$cap_floor + $cc_side / 2.0 + 0.6}] $cc_side
mim cc2 $cc2_x [expr {$cap_floor + $cc_side / 2.0 + 0.6}] $cc_side
mim clamp_cap $clamp_cap_x [expr {$cap_floor + $clamp_cap_side / 2.0 + 0.6}] $clamp_cap_side
mim c12 $c12_x [expr {$cap_floor + $c12_side / 2.0 + 0.6}] $c12_side
rect metal5 [expr {$cc1_x + $cc_side / 2.0}] $cap_floor [expr {$cc2_x - $cc_side / 2.0}] [expr {$cap_floor + $cc_side + 1.2}]
rect metal5 [expr {$clamp_cap_x + $clamp_cap_side / 2.0}] $cap_floor [expr {$c12_x - $c12_side / 2.0}] \
    [expr {$cap_floor + min($clamp_cap_side, $c12_side) + 1.2}]

# Each top plate leaves on its own TopMetal1 strap down to a TopVia1 under the row, since
# TopMetal1 running along the row would sit within 1.64 um of the plates. Bottom plates
# reach down on Metal5 to a Via4 0.85 um from the dielectric.
set bottom_y [expr {$cap_floor - 0.35}]

# cvt: vt on top from the R_T riser, vss below onto the left unit's top
vwire metal4 $rt_x $rt_top $top_y
top_exit $rt_x $cap_floor $top_y
via via4 $rt_x $top_y
vwire metal4 $rt_vss $rt_top $bottom_y
bottom_exit $rt_vss $cap_floor $bottom_y
stack 2 4 $rt_vss $rt_top

# Cc: tin below from the stack riser, out on top of both down to the trim drains
vwire metal4 $tin_drop $n_upper $bottom_y
bottom_exit $tin_drop $cap_floor $bottom_y
# between the clamp network's two Metal5 risers, where the NMOS row has no Metal4
set out_riser [expr {($cap_gate_x + $feed_gate_x) / 2.0}]
top_exit $cc1_x $cap_floor $top_y
top_exit $out_riser $cap_floor $top_y
hwire metal5 $top_y $cc1_x $out_riser
vwire metal4 $out_riser $p_high $top_y
via via4 $out_riser $top_y

# clamp capacitor: clamp_gate on top, down onto the gate bus of the input clamp
lassign [dict get $s_inclamp gate,clamp_gate] clamp_bus_left clamp_bus_right
set clamp_drop [expr {(max($clamp_bus_left, $clamp_cap_x - $clamp_cap_side / 2.0 + 1.0) + \
    min($clamp_bus_right, $clamp_cap_x + $clamp_cap_side / 2.0 - 1.0)) / 2.0}]
top_exit $clamp_drop $cap_floor $top_y
via via4 $clamp_drop $top_y
vwire metal4 $clamp_drop $n_gate $top_y
stack 2 4 $clamp_drop $n_gate

# CLAMP GATE NMOS
# Under the clamp capacitor, with one gate finger over the capacitor's riser, which climbs on
# Metal4 to a Metal2 bar over the gate heads. Sources and drains go down to the ring, and
# Metal1 straps join the ring to that of the input clamp below.
set gate_cap_w [dict get $clamp_gate_cap_size w]
set gate_cap_p [expr {[dict get $clamp_gate_cap_size l] + 0.38}]
set gate_cap_nf [dict get $clamp_gate_cap_size nf]
set gate_cap_x [expr {$clamp_drop + $gate_cap_p / 2.0}]
set gate_cap_y [expr {$cap_floor + 1.0 + $gate_cap_w / 2.0 + 1.055}]
set g_gate_cap [mos clamp_gate_cap nmos $gate_cap_x $gate_cap_y $clamp_gate_cap_size]
set gate_cap_top [dict get $g_gate_cap top]
set gate_cap_ring [dict get $g_gate_cap ring_bottom]
if {abs([finger_x $g_gate_cap [expr {$gate_cap_nf / 2 - 1}]] - $clamp_drop) > 0.01} {
    error "no finger of the clamp gate NMOS over the riser at $clamp_drop"
}
for {set k 0} {$k <= $gate_cap_nf} {incr k} {
    set x [contact_x $g_gate_cap $k]
    rect metal1 [expr {$x - 0.15}] [expr {$gate_cap_ring + 0.05}] [expr {$x + 0.15}] [expr {[dict get $g_gate_cap bottom] + 0.1}]
}
set head [expr {[dict get $clamp_gate_cap_size l] / 2.0 - 0.02}]
rect metal1 [expr {[finger_x $g_gate_cap 0] - $head}] [expr {$gate_cap_top + 0.14}] \
    [expr {[finger_x $g_gate_cap [expr {$gate_cap_nf - 1}]] + $head}] [expr {$gate_cap_top + 0.30}]
for {set i 0} {$i < $gate_cap_nf} {incr i} {
    set x [finger_x $g_gate_cap $i]
    rect metal1 [expr {$x - 0.13}] [expr {$gate_cap_top + 0.14}] [expr {$x + 0.13}] [expr {$gate_cap_top + 0.50}]
    rect via1 [expr {$x - 0.1}] [expr {$gate_cap_top + 0.25}] [expr {$x + 0.1}] [expr {$gate_cap_top + 0.45}]
}
set gate_bar [expr {$gate_cap_top + 0.35}]
hwire metal2 $gate_bar [expr {[finger_x $g_gate_cap 0] - 0.13}] \
    [expr {[finger_x $g_gate_cap [expr {$gate_cap_nf - 1}]] + 0.13}] 0.3
vwire metal4 $clamp_drop $top_y $gate_bar
stack 2 4 $clamp_drop $gate_bar
set inclamp_ring [expr {[dict get $g_inclamp ring_top] - 0.08}]
foreach k [list 1 [expr {$gate_cap_nf - 1}]] {
    set x [contact_x $g_gate_cap $k]
    rect metal1 [expr {$x - 0.3}] $inclamp_ring [expr {$x + 0.3}] [expr {$gate_cap_ring + 0.08}]
}

# C12: g1 on top along Metal5 to the M1 gate riser. Its bottom plate, joined to that of the
# clamp capacitor, takes vss from the ring of sink A.
top_exit $c12_x $cap_floor $top_y
hwire metal5 $top_y $c12_x $m1_wall
vwire metal4 $m1_wall $n_gate $top_y
via via4 $m1_wall $top_y
set c12_vss [contact_x $g_sink_a 2]
set sink_ring [expr {[dict get $g_sink_a ring_top] - 0.08}]
vwire metal4 $c12_vss $sink_ring $bottom_y
bottom_exit $c12_vss $cap_floor $bottom_y
rect metal1 [expr {$c12_vss - 0.2}] [expr {$sink_ring - 0.08}] [expr {$c12_vss + 0.2}] [expr {$sink_ring + 0.35}]
stack 1 4 $c12_vss [expr {$sink_ring + 0.15}]

# COMPENSATION CAPACITOR
# Over M2 B, clear of the sense and large pins. pb1 rises into the bottom plate on Metal5 from
# its bus, and large_buf comes to the top plate along Metal5 from the buffer's drains.
set compensation_x [dict get $g_m2_b x]
mim compensation $compensation_x [expr {$cap_floor + $compensation_side / 2.0 + 0.6}] $compensation_side
set compensation_pb1 [expr {$compensation_x - 3.0}]
stack 2 5 $compensation_pb1 $p_gate
vwire metal5 $compensation_pb1 $p_gate [expr {$cap_floor + 0.3}]
set compensation_top [expr {$compensation_x + 3.0}]
top_exit $compensation_top $cap_floor $top_y
set buf_p_drain [contact_x $g_large_buf_p 1]
hwire metal5 $top_y $compensation_top $buf_p_drain
via via4 [contact_x $g_large_buf_n 1] $top_y
via via4 $buf_p_drain $top_y

# PORTS
pin in metal3 [expr {[lindex [dict get $s_sink_b upper,in] 1] - 0.3}] $n_upper
pin sense metal2 [expr {([lindex [dict get $s_m2_a gate,sense] 0] + [lindex [dict get $s_m2_b gate,sense] 1]) / 2.0}] \
    $n_gate
pin vfb metal2 [span_mid $s_trim gate,vfb] $p_gate
pin out metal4 [span_mid $s_load_b high,out] $p_high
pin vt metal4 [expr {$rt_x + 1.0}] $p_high
pin vdd metal2 [expr {$p_left + 1.0}] $p_lower
pin vss metal2 [span_mid $s_ts5 lower,vss] $n_lower
pin nb1 metal2 [expr {[span_mid $s_sink_a gate,nb1] + 1.0}] $n_gate
pin pb1 metal2 [span_mid $s_ib2_a gate,pb1] $p_gate
pin nb2 metal2 [span_mid $s_ts3 gate,nb2] $n_gate
pin large metal2 [span_mid $s_m2b_switch gate,large] $n_gate

load core_build -silent
flatten core
load core -silent
gds write $out_dir/core.gds
quit -noprompt
