# limiter: cross-coupled PMOS input pair, mirror load quad, second stage and output logic

set grid 0.005
proc snapped {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snapped [expr {min($x1, $x2)}]]
    set right [snapped [expr {max($x1, $x2)}]]
    set bottom [snapped [expr {min($y1, $y2)}]]
    set top [snapped [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# vias and stacks, centred on (x, y)
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc m2pad {x y} { rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
proc m1_to_m3 {x y} { via1 $x $y; m2pad $x $y; via2 $x $y }
proc tap_to_m2 {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.175}] [expr {$y - 0.175}] [expr {$x + 0.175}] [expr {$y + 0.175}]
    via1 $x $y
}

# wires: vertical and horizontal, given centre line and width
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# one device cell from the kit's generator, gate contacts at both ends, no own ring
proc device {name type params} {
    load $name
    box 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] {guard 0 topc 1 botc 1} $params]
}

# one tap ring from the kit's generator, contact centres gw by gh about the origin
proc ring {name gw gh diff contact well} {
    load $name
    snap internal
    box 0 0 0 0
    set params [dict merge $sky130::ruleset [dict create \
        plus_diff_type $diff plus_contact_type $contact sub_type $well \
        full_metal 1 glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100 \
        viagb 0 viagt 0 viagl 0 viagr 0]]
    tech unlock *
    sky130::guard_ring $gw $gh $params
    tech revert
}

# devices
device lmtr_pair sky130_fd_pr__pfet_01v8 {w 15 l 0.25 nf 10}
device lmtr_mirror sky130_fd_pr__pfet_01v8 {w 21 l 2.1 nf 6}
device lmtr_load sky130_fd_pr__nfet_01v8 {w 1.5 l 3 nf 6}
device lmtr_p1 sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1}
device lmtr_p2 sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1}
device lmtr_p15 sky130_fd_pr__pfet_01v8 {w 1.5 l 0.15 nf 1}
device lmtr_p4 sky130_fd_pr__pfet_01v8 {w 4 l 0.15 nf 1}
device lmtr_ps sky130_fd_pr__pfet_01v8 {w 2 l 0.3 nf 1}
device lmtr_n1 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1}
device lmtr_n2 sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1}
device lmtr_ng sky130_fd_pr__nfet_01v8 {w 4 l 0.8 nf 1}

# rings
ring lmtr_ring_tail 6.7 36.27 nsd nsc nwell
ring lmtr_ring_mirror 15.8 22.94 nsd nsc nwell
ring lmtr_ring_load 21.0 6.08 psd psc psub
ring lmtr_ring_logicp 30.4 5.9 nsd nsc nwell
ring lmtr_ring_logicn 30.4 5.9 psd psc psub

load limiter
snap internal

# ---------------------------------------------------------------- input pair
# Row 1 fingers D A A B B B B A A D, row 2 D B B A A A A B B D (A = MI1 on inp,
# B = MI2 on inn). Finger pitch 0.54; even fingers have their gate contact at the
# bottom, odd fingers at the top, so each gate net has a track on every side.
set pitch 0.54
set row1 8.535
set row2 -8.535
place lmtr_pair 0 $row1
place lmtr_pair 0 $row2
place lmtr_ring_tail 0 0

proc gate_x {i} { return [expr {($i - 4.5) * 0.54}] }
proc stripe_x {j} { return [expr {($j - 5) * 0.54}] }

# gate tracks: inp near on top, inn near at the bottom, both between the rows
set track_top_near 16.835
set track_top_far 17.335
set track_mid_upper 0.25
set track_mid_lower -0.25
set track_bottom_near -16.835
set track_bottom_far -17.335
foreach y [list $track_top_near $track_top_far $track_mid_upper $track_mid_lower \
        $track_bottom_near $track_bottom_far] {
    hwire m2 $y -4.0 4.0 0.3
}
set inp_tracks [list $track_top_near $track_mid_lower $track_bottom_far]
set inn_tracks [list $track_top_far $track_mid_upper $track_bottom_near]

# gate stub from the contact at (x, pad) to a track
proc gate_stub {x pad track} {
    if {$track > $pad} {
        vwire m1 $x $pad [expr {$track + 0.16}] 0.26
    } else {
        vwire m1 $x [expr {$track - 0.16}] $pad 0.26
    }
    via1 $x $track
}

# row 1: top contacts on fingers 1 3 5 7, bottom on 2 4 6 8
set pad_top [expr {$row1 + 7.82}]
set pad_bottom [expr {$row1 - 7.82}]
gate_stub [gate_x 1] $pad_top $track_top_near
gate_stub [gate_x 3] $pad_top $track_top_far
gate_stub [gate_x 5] $pad_top $track_top_far
gate_stub [gate_x 7] $pad_top $track_top_near
gate_stub [gate_x 2] $pad_bottom $track_mid_lower
gate_stub [gate_x 4] $pad_bottom $track_mid_upper
gate_stub [gate_x 6] $pad_bottom $track_mid_upper
gate_stub [gate_x 8] $pad_bottom $track_mid_lower

# row 2
set pad_top [expr {$row2 + 7.82}]
set pad_bottom [expr {$row2 - 7.82}]
gate_stub [gate_x 1] $pad_top $track_mid_upper
gate_stub [gate_x 3] $pad_top $track_mid_lower
gate_stub [gate_x 5] $pad_top $track_mid_lower
gate_stub [gate_x 7] $pad_top $track_mid_upper
gate_stub [gate_x 2] $pad_bottom $track_bottom_near
gate_stub [gate_x 4] $pad_bottom $track_bottom_far
gate_stub [gate_x 6] $pad_bottom $track_bottom_far
gate_stub [gate_x 8] $pad_bottom $track_bottom_near

# dummies: gate, both sides and well on tail
foreach row [list $row1 $row2] {
    rect m1 -2.815 [expr {$row - 7.935}] -2.045 [expr {$row - 7.5}]
    rect m1 2.045 [expr {$row + 7.5}] 2.815 [expr {$row + 7.935}]
}

# source and drain buses; d1 and o1 swap sides between the rows
proc pair_buses {row d1_y o1_y stripes} {
    hwire m2 $row -2.9 2.9 0.3
    hwire m2 $d1_y -4.86 4.86 0.3
    hwire m2 $o1_y -4.86 4.86 0.3
    for {set j 0} {$j <= 10} {incr j} {
        switch [lindex $stripes $j] {
            t {via1 [stripe_x $j] $row}
            d {via1 [stripe_x $j] $d1_y}
            o {via1 [stripe_x $j] $o1_y}
        }
    }
    via2 0 $row
    via2 -4.6 $d1_y
    via2 4.6 $o1_y
}
pair_buses $row1 [expr {$row1 + 3.75}] [expr {$row1 - 3.75}] {t t d t o t o t d t t}
pair_buses $row2 [expr {$row2 - 3.75}] [expr {$row2 + 3.75}] {t t o t d t d t o t t}

# gate nets up to metal3
vwire m3 -3.8 -17.5 17.5 0.4
vwire m3 3.8 -17.5 17.5 0.4
foreach y $inp_tracks { via2 -3.8 $y }
foreach y $inn_tracks { via2 3.8 $y }

# tail: well ring and both rows to the mirror above
vwire m3 0 -18.335 35.2 0.4
tap_to_m2 0 18.135
m2pad 0 18.135
via2 0 18.135
tap_to_m2 0 -18.135
m2pad 0 -18.135
via2 0 -18.135

# first-stage outputs down to the loads
vwire m3 -4.6 -24.53 12.5 0.4
vwire m3 4.6 -24.53 12.5 0.4

# ---------------------------------------------------------------- MB and MT
# One row of six 21/2.1 fingers: MB on the left, then the five fingers of MT.
# Stripes: ibp VDDA tail VDDA tail VDDA tail.
set mirror_y 32
place lmtr_mirror 0 $mirror_y
place lmtr_ring_mirror 0 $mirror_y
proc mirror_stripe {j} { return [expr {($j - 3) * 2.39}] }

# gates on both ends, joined to the MB drain at the top left
foreach side {1 -1} {
    hwire m1 [expr {$mirror_y + $side * 10.82}] -7.005 7.005 0.23
}
rect m1 -7.285 [expr {$mirror_y + 10.5}] -6.9 [expr {$mirror_y + 10.935}]

set tail_bus [expr {$mirror_y + 3}]
set vdda_bus [expr {$mirror_y - 3}]
hwire m2 $tail_bus -2.6 7.4 0.3
hwire m2 $vdda_bus -8.1 9.2 0.3
foreach j {2 4 6} { via1 [mirror_stripe $j] $tail_bus }
foreach j {1 3 5} { via1 [mirror_stripe $j] $vdda_bus }
via2 0 $tail_bus
tap_to_m2 -7.9 $vdda_bus
tap_to_m2 7.9 $vdda_bus

# ibp down to the logic
set ibp_strap [expr {$mirror_y - 10.82}]
m1_to_m3 6.5 $ibp_strap
vwire m3 6.5 2.6 [expr {$ibp_strap + 0.2}] 0.4

# VDDA down to the logic rail
vwire m3 9 10.25 [expr {$vdda_bus + 0.2}] 0.4
via2 9 $vdda_bus

# ---------------------------------------------------------------- loads
# Two rows of 1.5/3 fingers, D A A B B D over D B B A A D (A = ML1, B = ML2).
# Stripes row 1: VSS VSS d1 VSS o1 VSS VSS, row 2 with d1 and o1 swapped.
set load1 -21.2
set load2 -23.88
place lmtr_load 0 $load1
place lmtr_load 0 $load2
place lmtr_ring_load 0 [expr {($load1 + $load2) / 2.0}]
proc load_stripe {j} { return [expr {($j - 3) * 3.29}] }

# gates of both rows joined between the rows, dummies to VSS at the ends
set gate_mid [expr {($load1 + $load2) / 2.0}]
rect m1 -6.415 [expr {$load2 + 0.91}] 6.415 [expr {$load1 - 0.91}]
m1_to_m3 -4.6 $gate_mid
rect m1 -9.985 [expr {$load2 + 0.75}] -9.4 [expr {$load1 - 0.75}]
rect m1 9.4 [expr {$load2 + 0.75}] 9.985 [expr {$load1 - 0.75}]

proc load_buses {row d1_y o1_y stripes} {
    hwire m2 $row -10.7 11.7 0.32
    hwire m2 $d1_y -4.86 4.86 0.32
    hwire m2 $o1_y -4.86 4.86 0.32
    for {set j 0} {$j <= 6} {incr j} {
        switch [lindex $stripes $j] {
            s {via1 [load_stripe $j] $row}
            d {via1 [load_stripe $j] $d1_y}
            o {via1 [load_stripe $j] $o1_y}
        }
    }
    via2 -4.6 $d1_y
    via2 4.6 $o1_y
    via2 11.5 $row
    tap_to_m2 -10.5 $row
    tap_to_m2 10.5 $row
}
load_buses $load1 [expr {$load1 + 0.46}] [expr {$load1 - 0.46}] {s s d s o s s}
load_buses $load2 [expr {$load2 - 0.46}] [expr {$load2 + 0.46}] {s s o s d s s}

# VSS up to the logic rail
vwire m3 11.5 [expr {$load2 - 0.2}] -10.25 0.4

# ---------------------------------------------------------------- logic
# PMOS row at y 7.5, NMOS row at y -7.5, devices staggered by 2 um so that every
# stub into the channel has its own x. Sources face the rails, drains and gates the
# channel, where each net has one metal3 track.
set prow 7.5
set nrow -7.5
set vdda_rail 10.45
set vss_rail -10.45
place lmtr_ring_logicp 23 $prow
place lmtr_ring_logicn 23 $nrow
hwire m2 $vdda_rail 7.8 38.2 0.4
hwire m2 $vss_rail 7.8 38.2 0.4
foreach x {10 19 27 35} {
    tap_to_m2 $x $vdda_rail
    tap_to_m2 $x $vss_rail
}
via2 9 $vdda_rail
via2 11.5 $vss_rail

array set track {ibp 2.8 en 2.0 enb 1.2 o2 0.4 o3 -0.4 o4 -1.2 out -2.0 o1 -2.8}
hwire m3 $track(ibp) 6.3 12.5 0.4
hwire m3 $track(en) 8.1 32.5 0.4
hwire m3 $track(enb) 10.1 21.42 0.4
hwire m3 $track(o2) 12.1 24.5 0.4
hwire m3 $track(o3) 23.0 30.5 0.4
hwire m3 $track(o4) 28.1 36.5 0.4
hwire m3 $track(out) 35.0 37.5 0.4
hwire m3 $track(o1) 4.4 14.5 0.4

# a logic device: cell, gate x, width, length, and the nets of source, gate, drain
proc logic {kind cell x width length source gate drain} {
    global prow nrow vdda_rail vss_rail track
    set side [expr {$length / 2.0 + 0.145}]
    if {$kind eq "p"} {
        set y $prow
        set dir -1
        set pad [expr {$y - $width / 2.0 - 0.32}]
    } else {
        set y $nrow
        set dir 1
        set pad [expr {$y + $width / 2.0 + 0.275}]
    }
    place $cell $x $y

    # the unused gate contact on the rail side, grown to the minimum metal1 area
    set outer [expr {2 * $y - $pad}]
    rect m1 [expr {$x - 0.145}] [expr {$outer + $dir * 0.115}] [expr {$x + 0.145}] [expr {$outer - $dir * 0.25}]

    # source at the outer end of its stripe, to the rail
    set source_x [expr {$x - $side}]
    set source_y [expr {$y - $dir * ($width / 2.0 - 0.16)}]
    if {$source eq "rail"} {
        via1 $source_x $source_y
        if {$kind eq "p"} {
            vwire m2 $source_x [expr {$source_y - 0.13}] $vdda_rail 0.26
        } else {
            vwire m2 $source_x $vss_rail [expr {$source_y + 0.13}] 0.26
        }
    }

    # drain at the inner end of its stripe, to its track
    if {[info exists track($drain)]} {
        set drain_x [expr {$x + $side}]
        set drain_y [expr {$y + $dir * ($width / 2.0 - 0.16)}]
        via1 $drain_x $drain_y
        vwire m2 $drain_x $drain_y $track($drain) 0.26
        m2pad $drain_x $track($drain)
        via2 $drain_x $track($drain)
    }

    # gate: down (or up) from the contact, left by 0.7, then to its track
    set jog [expr {$pad + $dir * 0.45}]
    set stub_x [expr {$x - 0.7}]
    vwire m1 $x $pad [expr {$jog + $dir * 0.13}] 0.26
    hwire m1 $jog [expr {$x - 0.83}] [expr {$x + 0.13}] 0.26
    if {$kind eq "p"} {
        vwire m1 $stub_x [expr {$track($gate) - 0.16}] [expr {$jog + 0.13}] 0.26
    } else {
        vwire m1 $stub_x [expr {$jog - 0.13}] [expr {$track($gate) + 0.16}] 0.26
    }
    m1_to_m3 $stub_x $track($gate)
}

logic p lmtr_p1 9 1 0.15 rail en ibp
logic p lmtr_ps 13 2 0.3 rail ibp o2
logic p lmtr_p1 17 1 0.15 rail en o2
logic p lmtr_p2 21 2 0.15 rail en enb
logic p lmtr_p2 25 2 0.15 rail o2 o3
logic p lmtr_p15 29 1.5 0.15 rail o3 o4
logic p lmtr_p15 33 1.5 0.15 rail en o4
logic p lmtr_p4 37 4 0.15 rail o4 out

logic n lmtr_n1 11 1 0.15 rail enb o1
logic n lmtr_ng 15 4 0.8 rail o1 o2
logic n lmtr_n1 19 1 0.15 rail en enb
logic n lmtr_n1 23 1 0.15 rail o2 o3
logic n lmtr_n1 27 1 0.15 rail en x
logic n lmtr_n1 31 1 0.15 x o3 o4
logic n lmtr_n2 35 2 0.15 rail o4 out

# NAND series node between MN2b (drain, right) and MN2a (source, left)
hwire m1 $nrow 27.105 30.895 0.26

# ---------------------------------------------------------------- ports
proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port_label inp m3 -3.8 0
port_label inn m3 3.8 0
port_label out m3 37.2 $track(out)
port_label en m3 8.4 $track(en)
port_label ibp m3 6.5 10
port_label VDDA m2 20 $vdda_rail
port_label VSS m2 20 $vss_rail

select top cell
gds write limiter
quit -noprompt
