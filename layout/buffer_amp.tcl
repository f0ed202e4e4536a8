# buffer_amp, two-stage NMOS-input op amp, drawn by hand with the kit's generators

load buffer_amp
units microns
box values 0 0 0 0

# kit generator at nf 1 with one gate contact (um): diffusion offset from the origin,
# gate pad centre beyond the diffusion edge
set offset(n) 0.155
set offset(p) 0.18
set pad(n) 0.275
set pad(p) 0.32
set unit_gap 0.7
set pitch 0.8
set ring_width 0.8

proc snap5 {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap5 $x0] [snap5 $y0] [snap5 $x1] [snap5 $y1]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 to metal2, and on to metal3
proc via12 {x y} {
    square metal1 $x $y 0.16
    square via1 $x $y 0.13
    square metal2 $x $y 0.19
}

proc via123 {x y} {
    via12 $x $y
    square via2 $x $y 0.14
    square metal3 $x $y 0.2
}

# one generated cell a parameter set; the generators want the default units
array set generated {}
proc device_cell {type w l gate_top} {
    global generated
    set key "$type $w $l $gate_top"
    if {![info exists generated($key)]} {
        units default
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
            w $w l $l nf 1 m 1 guard 0 topc $gate_top botc [expr {1 - $gate_top}]]
        load buffer_amp
        units microns
    }
    return $generated($key)
}

# terminals, each {channel track x y}; a track is a net, with a ":suffix" where one
# channel holds the net twice
set terminals {}

proc net_of {track} { return [lindex [split $track :] 0] }

# A row of nf 1 units. With gates "down", source and drain reach the channel above and
# the gates the channel below, and "up" is the reverse. yedge is the row's edge on the
# source and drain side.
proc row {name gates yedge x0 sd_channel gate_channel devices} {
    global offset pad unit_gap terminals
    set x $x0
    set count 0
    foreach device $devices {
        lassign $device inst type w l left right gate
        set half [expr {$l / 2.0 + 0.29}]
        set cx [expr {$x + $half}]
        if {$gates eq "down"} {
            set top_diff [expr {$yedge - 0.3}]
            set bottom_diff [expr {$top_diff - $w}]
            set origin [expr {$top_diff - $offset($type) - $w / 2.0}]
            set y_sd [expr {$top_diff - 0.16}]
            set y_gate [expr {$bottom_diff - $pad($type) - 0.045}]
            set cell [device_cell $type $w $l 0]
        } else {
            set bottom_diff [expr {$yedge + 0.3}]
            set top_diff [expr {$bottom_diff + $w}]
            set origin [expr {$bottom_diff + $offset($type) + $w / 2.0}]
            set y_sd [expr {$bottom_diff + 0.16}]
            set y_gate [expr {$top_diff + $pad($type) + 0.045}]
            set cell [device_cell $type $w $l 1]
        }
        box values 0 0 0 0
        getcell $cell child 0 0 parent [snap5 $cx] [snap5 $origin]
        identify ${name}_[incr count]_$inst

        set strip [expr {$l / 2.0 + 0.145}]
        foreach {xt track} [list [expr {$cx - $strip}] $left [expr {$cx + $strip}] $right] {
            via12 $xt $y_sd
            lappend terminals [list $sd_channel $track [snap5 $xt] [snap5 $y_sd]]
        }
        via12 $cx $y_gate
        lappend terminals [list $gate_channel $gate [snap5 $cx] [snap5 $y_gate]]

        set x [expr {$x + 2 * $half + $unit_gap}]
    }
    return $x
}

proc row_height {devices} {
    set tallest 0
    foreach device $devices { set tallest [expr {max($tallest, [lindex $device 2])}] }
    return [expr {$tallest + 1.3}]
}

# tap ring: diffusion, contacts, li, li-to-metal1 contacts and metal1 on each side
proc ring {x0 y0 x1 y1 diff contact} {
    global ring_width
    set w $ring_width
    foreach side [list \
        [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
        [list $x0 [expr {$y1 - $w}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $w}] $y1] \
        [list [expr {$x1 - $w}] $y0 $x1 $y1]] {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect metal1 [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
        rect $contact [expr {$a + 0.23}] [expr {$b + 0.23}] [expr {$c - 0.23}] [expr {$d - 0.23}]
        rect viali [expr {$a + 0.27}] [expr {$b + 0.27}] [expr {$c - 0.27}] [expr {$d - 0.27}]
    }
}

# ---------------------------------------------------------------- devices

# Units of nf 1, each with its own diffusion, drawn as the schematic's fingers. LVS adds
# parallel units and drops the dummies, whose terminals all sit on one rail. The pair and
# the PMOS mirror are split in halves for ABBA. Every other device is in fingers as wide
# as the rows allow, because each finger is one more device in every time step.

# second-stage sink XM6 at the row ends around the bias diode XMB and the tail XMT. Their
# ratios set bias currents alone, so the row needs no dummies.
set mirror_row {
    {XM6 n 20 1 VSS out ibn}
    {XMB n 10 1 ibn VSS ibn}
    {XMT n 20 1 VSS tail ibn}
    {XM6 n 20 1 out VSS ibn}
}

# input pair, XM1 (inn) outside, XM2 (inp) inside
set pair_row {
    {DUM n 5 0.5 VSS:pair VSS:pair VSS}
    {XM1 n 5 0.5 a tail inn}
    {XM2 n 5 0.5 tail o1 inp}
    {XM2 n 5 0.5 o1 tail inp}
    {XM1 n 5 0.5 tail a inn}
    {DUM n 5 0.5 VSS:pair VSS:pair VSS}
}

# PMOS mirror XM3/XM4 in ABBA between the two fingers of XM5. XM5 has the mirror's length
# and gate spacing, so it stands in for the dummies at the mirror's ends.
set pmos_row {
    {XM5 p 16 0.3 VDDA out o1}
    {XM3 p 4 0.3 a VDDA a}
    {XM4 p 4 0.3 VDDA o1 a}
    {XM4 p 4 0.3 o1 VDDA a}
    {XM3 p 4 0.3 VDDA a a}
    {XM5 p 16 0.3 out VDDA o1}
}

# channel tracks, bottom to top. In the middle channel the mirror row reaches the
# lower four and the pair the upper four, so their stubs never meet; tail is shared.
set channels {
    gates_mirror {ibn}
    drains {VSS ibn out tail a o1 VSS:pair}
    gates_pair {VSS inn inp}
    gates_pmos {a o1}
    drains_pmos {VDDA a o1 out}
}

# ---------------------------------------------------------------- floorplan, bottom up

proc place_channel {name ybot} {
    global channels pitch track_y
    set index 0
    foreach track [dict get $channels $name] {
        set track_y($name,$track) [snap5 [expr {$ybot + 0.8 + $pitch * $index}]]
        incr index
    }
    return [expr {$ybot + $pitch * $index + 1.2}]
}

# risers on metal2 left of the rings, then the left ring sides, then the rows
set risers {ibn a o1 out}
set index 0
foreach net $risers {
    set riser_x($net) [expr {0.4 + $pitch * $index}]
    incr index
}
set ring_x0 [expr {$pitch * [llength $risers] + 0.8}]
set x0 [expr {$ring_x0 + $ring_width + 1.5}]

set y 0.0
set pring_y0 $y
set y [expr {$y + $ring_width + 0.6}]
set y [place_channel gates_mirror $y]
set y [expr {$y + [row_height $mirror_row]}]
set x_end [row mirror down $y $x0 drains gates_mirror $mirror_row]
set y [place_channel drains $y]

set x_end [expr {max($x_end, [row pair up $y $x0 drains gates_pair $pair_row])}]
set y [expr {$y + [row_height $pair_row]}]
set y [place_channel gates_pair $y]

# p+ ring closes here, the n-well ring opens 1.4 um above
set pring_y1 [expr {$y + $ring_width}]
set nring_y0 [expr {$pring_y1 + 1.4}]
set y [expr {$nring_y0 + $ring_width - 0.4}]
set y [place_channel gates_pmos $y]
set y [expr {$y + [row_height $pmos_row]}]
set x_end [expr {max($x_end, [row pmos down $y $x0 drains_pmos gates_pmos $pmos_row])}]
set y [place_channel drains_pmos $y]
set nring_y1 [expr {$y + $ring_width}]

set ring_x1 [snap5 [expr {$x_end + 0.8 + $ring_width}]]

# ---------------------------------------------------------------- rings

rect nwell [expr {$ring_x0 - 0.4}] [expr {$nring_y0 - 0.4}] [expr {$ring_x1 + 0.4}] [expr {$nring_y1 + 0.4}]
ring $ring_x0 $nring_y0 $ring_x1 $nring_y1 nsd nsc
ring $ring_x0 $pring_y0 $ring_x1 $pring_y1 psd psc
set tie_x [expr {$ring_x0 + $ring_width / 2.0}]

# ---------------------------------------------------------------- routing

# metal2 stub from each terminal to its metal3 track
array set span {}
array set vias {}
foreach terminal $terminals {
    lassign $terminal channel track x yt
    set key $channel,$track
    set ty $track_y($key)
    rect metal2 [expr {$x - 0.19}] [expr {min($yt, $ty) - 0.19}] [expr {$x + 0.19}] [expr {max($yt, $ty) + 0.19}]

    # a stub that lands beside another one of its track shares that one's via
    set shared ""
    if {[info exists vias($key)]} {
        foreach xv $vias($key) {
            if {abs($xv - $x) < 0.6} { set shared $xv }
        }
    }
    if {$shared eq ""} {
        square via2 $x $ty 0.14
        lappend vias($key) $x
    } else {
        rect metal2 [expr {min($x, $shared) - 0.19}] [expr {$ty - 0.19}] [expr {max($x, $shared) + 0.19}] [expr {$ty + 0.19}]
    }
    if {[info exists span($key)]} {
        lassign $span($key) a b
        set span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# the two inputs get tracks of one length
set b [expr {max([lindex $span(gates_pair,inp) 1], [lindex $span(gates_pair,inn) 1])}]
set span(gates_pair,inp) [list $tie_x $b]
set span(gates_pair,inn) [list $tie_x $b]

# Tracks reach left to their riser, or for the rails to the left side of their ring.
# o1 and out run on to the capacitor.
array set reach {}
foreach key [array names span] {
    lassign [split $key ,] channel track
    set net [net_of $track]
    lassign $span($key) a b
    set ty $track_y($key)
    if {[info exists riser_x($net)]} {
        set a $riser_x($net)
        square via2 $a $ty 0.14
        lappend reach($net) $ty
    } elseif {$net eq "VSS" || $net eq "VDDA"} {
        set a $tie_x
        via123 $a $ty
    }
    set track_x1($key) [expr {$b + 0.2}]
    rect metal3 [expr {$a - 0.2}] [expr {$ty - 0.2}] [expr {$b + 0.2}] [expr {$ty + 0.2}]
}

foreach net $risers {
    set ys [lsort -real $reach($net)]
    set x $riser_x($net)
    rect metal2 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# ---------------------------------------------------------------- Miller capacitor

# XCC beside the second stage, top plate (metal4) on o1, bottom plate (metal3) on out.
# The generator centres the metal3 plate at +-(side/2 + 0.93) by +-(side/2 + 0.2) and
# starts the top plate's metal4 at side/2 + 0.535 left of the origin.
set miller_side 15
units default
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $miller_side l $miller_side nx 1 ny 1]
load buffer_amp
units microns
set plate_half_x [expr {$miller_side / 2.0 + 0.93}]
set plate_half_y [expr {$miller_side / 2.0 + 0.2}]
set o1_y $track_y(drains_pmos,o1)
set out_y $track_y(drains_pmos,out)
set mim_x [snap5 [expr {$ring_x1 + 3.0 + $plate_half_x}]]
set mim_y [snap5 [expr {$nring_y1 - $plate_half_y}]]
box values 0 0 0 0
getcell $mim child 0 0 parent $mim_x $mim_y
identify XCC

set plate_x0 [expr {$mim_x - $plate_half_x}]
rect metal3 [expr {$track_x1(drains_pmos,out) - 0.4}] [expr {$out_y - 0.2}] [expr {$plate_x0 + 0.5}] [expr {$out_y + 0.2}]
set via_x [expr {$plate_x0 - 2.0}]
rect metal3 [expr {$track_x1(drains_pmos,o1) - 0.4}] [expr {$o1_y - 0.2}] [expr {$via_x}] [expr {$o1_y + 0.2}]
rect metal3 [expr {$via_x - 0.31}] [expr {$o1_y - 0.2}] [expr {$via_x + 0.31}] [expr {$o1_y + 0.2}]
square via3 $via_x $o1_y 0.16
rect metal4 [expr {$via_x - 0.2}] [expr {$o1_y - 0.3}] [expr {$mim_x - $miller_side / 2.0}] [expr {$o1_y + 0.3}]

# ---------------------------------------------------------------- ports

set ports {
    inp gates_pair,inp
    inn gates_pair,inn
    out drains_pmos,out
    ibn gates_mirror,ibn
    VDDA drains_pmos,VDDA
    VSS drains,VSS
}
set index 0
foreach {net key} $ports {
    incr index
    set x [expr {$tie_x + 1.2}]
    if {[info exists riser_x($net)]} { set x [expr {$riser_x($net) + 0.6}] }
    set ty $track_y($key)
    box values [snap5 [expr {$x - 0.2}]] [snap5 [expr {$ty - 0.2}]] [snap5 [expr {$x + 0.2}]] [snap5 [expr {$ty + 0.2}]]
    label $net c metal3
    port make $index
}

select top cell
puts "buffer_amp bounding box (um): [box values]"
gds write buffer_amp
quit -noprompt
