# charge_pump, drawn by hand with the kit's generators

load charge_pump
units microns
box values 0 0 0 0

# geometry of the kit generator, nf 1 and one gate contact (um)
set shift(n) 0.155
set shift(p) 0.18
set gpad(n) 0.275
set gpad(p) 0.32
set gap 1.0
set pitch 0.8
set ring_w 0.8

proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [r5 $x0] [r5 $y0] [r5 $x1] [r5 $y1]
    paint $layer
}

proc sq {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# via stack on a terminal: to met2 or up to met4
proc stack {x y top} {
    sq metal1 $x $y 0.16
    sq via1 $x $y 0.13
    sq metal2 $x $y 0.19
    if {$top == 4} {
        sq via2 $x $y 0.14
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
        sq via3 $x $y 0.16
        sq metal4 $x $y 0.2
    }
}

# one generated device cell a parameter set; the generators draw at a hundredth of
# the size under units microns, so they run under the default units
array set made {}
proc devcell {type w l gate_top strap} {
    global made
    set key "$type $w $l $gate_top $strap"
    if {![info exists made($key)]} {
        set topc $gate_top
        set botc [expr {1 - $gate_top}]

        # Long gates are contacted over 1.5 um of their length, with 1 um of metal1, to
        # keep the gate lines light. Devices marked short keep the metal1 of source and
        # drain to the 1.2 um next to their via stacks, because the full straps of the
        # 20 um UP cascode put about 2 fF on nu. The li still runs the full width, and its
        # few hundred ohms cost the 10 uA cascodes a few mV.
        set polycov [expr {min(100, int(ceil(150.0 / $l)))}]
        set viagate [expr {min(100, int(ceil(100.0 / $l)))}]
        set viasd 100
        if {$strap eq "short"} {
            set viasd [expr {$gate_top ? "+" : "-"}][expr {int(ceil(120.0 / $w))}]
        }
        units default
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
            w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc polycov $polycov \
            viagate $viagate viasrc $viasd viadrn $viasd]
        load charge_pump
        units microns
    }
    return $made($key)
}

# terminals of the rows, each {channel x y net layer}
set terms {}

proc term {channel x y net layer} {
    global terms
    lappend terms [list $channel [r5 $x] [r5 $y] $net $layer]
}

# a row of devices: orient up puts source and drain toward the channel above and the
# gate toward the channel below; down the reverse
proc row {name orient yedge x0 above below devices} {
    global shift gpad gap
    set x $x0
    set count 0
    foreach dev $devices {
        lassign $dev inst type w l left right gate strap
        set half [expr {$l / 2.0 + 0.29}]
        set cx [expr {$x + $half}]
        set s $shift($type)
        if {$orient eq "up"} {
            set gate_top 0
            set dtop [expr {$yedge - 0.3}]
            set oy [expr {$dtop - $s - $w / 2.0}]
            set dbot [expr {$dtop - $w}]
            set yp [expr {$dbot - $gpad($type)}]
            set yv [expr {$yp - 0.045}]
            set ysd [expr {$dtop - 0.16}]
            set sd_channel $above
            set sd_layer 4
            set g_channel $below
            set g_layer 2
        } else {
            set gate_top 1
            set dbot [expr {$yedge + 0.3}]
            set oy [expr {$dbot + $s + $w / 2.0}]
            set dtop [expr {$dbot + $w}]
            set yp [expr {$dtop + $gpad($type)}]
            set yv [expr {$yp + 0.045}]
            set ysd [expr {$dbot + 0.16}]
            set sd_channel $below
            set sd_layer 2
            set g_channel $above
            set g_layer 4
        }
        set cell [devcell $type $w $l $gate_top $strap]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [r5 $cx] [r5 $oy]
        identify ${name}_[incr count]_$inst

        # source and drain stacks sit just outside the contact strips
        set strip [expr {$l / 2.0 + 0.145}]
        set xl [expr {$cx - $strip - 0.16}]
        set xr [expr {$cx + $strip + 0.16}]
        rect metal1 [expr {$xl - 0.16}] [expr {$ysd - 0.16}] [expr {$cx - $strip}] [expr {$ysd + 0.16}]
        rect metal1 [expr {$cx + $strip}] [expr {$ysd - 0.16}] [expr {$xr + 0.16}] [expr {$ysd + 0.16}]
        stack $xl $ysd $sd_layer
        stack $xr $ysd $sd_layer
        term $sd_channel $xl $ysd $left $sd_layer
        term $sd_channel $xr $ysd $right $sd_layer

        # gate stack on the poly contact
        stack $cx $yv $g_layer
        term $g_channel $cx $yv $gate $g_layer

        set x [expr {$x + 2 * $half + $gap}]
    }
    return $x
}

# res_high_po drawn by the kit generator, turned to lie along x
proc resistor {name x y w l left right channel} {
    units default
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $w l $l guard 0]
    load charge_pump
    units microns
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [r5 $x] [r5 $y]
    identify $name
    set end [expr {$l / 2.0 + 1.0}]
    stack [expr {$x - $end}] $y 4
    stack [expr {$x + $end}] $y 4
    term $channel [expr {$x - $end}] $y $left 4
    term $channel [expr {$x + $end}] $y $right 4
}

# tap ring of four sides: diffusion, contacts, li, mcon and met1
proc tapstrip {x0 y0 x1 y1 diff cont} {
    rect $diff $x0 $y0 $x1 $y1
    rect metal1 [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    rect $cont [expr {$x0 + 0.23}] [expr {$y0 + 0.23}] [expr {$x1 - 0.23}] [expr {$y1 - 0.23}]
    rect viali [expr {$x0 + 0.27}] [expr {$y0 + 0.27}] [expr {$x1 - 0.27}] [expr {$y1 - 0.27}]
}

proc ring {x0 y0 x1 y1 diff cont} {
    global ring_w
    set w $ring_w
    foreach side [list \
        [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
        [list $x0 [expr {$y1 - $w}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $w}] $y1] \
        [list [expr {$x1 - $w}] $y0 $x1 $y1]] {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect metal1 [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
    foreach side [list \
        [list [expr {$x0 + 0.23}] [expr {$y0 + 0.23}] [expr {$x1 - 0.23}] [expr {$y0 + $w - 0.23}]] \
        [list [expr {$x0 + 0.23}] [expr {$y1 - $w + 0.23}] [expr {$x1 - 0.23}] [expr {$y1 - 0.23}]] \
        [list [expr {$x0 + 0.23}] [expr {$y0 + 0.23}] [expr {$x0 + $w - 0.23}] [expr {$y1 - 0.23}]] \
        [list [expr {$x1 - $w + 0.23}] [expr {$y0 + 0.23}] [expr {$x1 - 0.23}] [expr {$y1 - 0.23}]]] {
        lassign $side a b c d
        rect $cont $a $b $c $d
        rect viali [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
    }
}

# ---------------------------------------------------------------- devices

# Every device is drawn as its schematic's nf units of W/nf, each with its own contacts.
# LVS merges the units and drops the dummies, whose terminals all sit on one rail.

# Rows, top down: P1 the PMOS sources, P2 the PMOS cascodes, steering, precharge and
# start-up, N1 the same on the NMOS side, N2 and N3 the sinks. The cascode drains nu and nd
# sit beside their steering switches, mirrored about the middle channel, and the cascode
# sources take the risers instead.

# risers, left to right, and the x where rows start; the gate lines of pb and pc are
# nearest the rows
set risers {VSS VDDA xpr xnc xnr sx ibs preset en presetb enb gs kb kc gp bs cs kg
            gx ibn xpu xnd gn pc pb}
set riser_x0 2.0
set x0 [expr {$riser_x0 + $pitch * [llength $risers] + 1.5}]

# tracks of each channel, bottom to top; a dash keeps a track free beside the gate line
# of pb
set channels {
    RES {gn ibn sx VDDA VSS xnd xnc xnr}
    N23 {VSS gn}
    N12 {VSS xnd xnc xnr gx kc kb gs ibs enb en preset gn ibn dn dnb}
    CM  {nd xnd xnc xnr VSS ibs gx gs kb kc enb presetb gp kg bs cs gn pc pb vpre vrep vcp
         xk sx xpr VDDA xpu nu}
    P12 {up upb pc presetb preset en gp kg bs cs VDDA - pb}
    P0  {xpr xpu VDDA}
}

# unit devices: instance type w l left right gate
proc unit_list {inst type w l left right gate n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [list $inst $type $w $l $left $right $gate] }
    return $out
}

# P1, UP source and PMOS reference, 4 + 4 units of 20/12 in ABBA ABBA, dummies at the ends
set pdum {DUM p 20 12 VDDA VDDA VDDA}
set pua {MPUA p 20 12 VDDA xpu pb}
set pra {MPRA p 20 12 VDDA xpr pb}
set P1 [list $pdum $pua $pra $pra $pua $pua $pra $pra $pua $pdum]

# P2, UP cascode and steering pair (mirror of the DN side below), precharge with a vcp
# side next to MSU1, the other cascodes, the cascode bias and the start-up
set P2 [concat \
    [list {MPUB p 20 0.5 xpu nu pc short} {MSU2 p 2 0.15 nu vrep up} {MSU1 p 2 0.15 nu vcp upb}] \
    [list {MPP p 10 0.15 vcp vpre presetb} {MPP p 10 0.15 vpre vcp presetb} \
          {MPP p 10 0.15 vcp vpre presetb} {MPP p 10 0.15 vpre vcp presetb}] \
    [list {MPRB p 20 0.5 xpr pb pc} {MPKA p 16 12 VDDA xk pc} {MPKB p 20 0.5 xk pc pc} \
          {MPKA p 16 12 xk VDDA pc}] \
    [list {MCS p 1.12 3 VDDA cs pc} {MCD p 2 0.5 VDDA cs cs} {MCO p 10 0.5 VDDA kc cs} \
          {MBS p 3.1 3 VDDA bs pb} {MBD p 2 0.5 VDDA bs bs} {MBO p 10 0.5 VDDA kb bs} \
          {MPPB p 2 0.15 VDDA presetb preset} {MEA p 1 0.5 VDDA enb en} \
          {MPD p 4 2 VDDA gp gp} {MPS p 4 2 VDDA gs gp} {MGB p 2 2 VDDA kg gp} \
          {MKG p 4 0.5 VDDA kg kg} {MGC p 0.5 0.5 VDDA kg en}] \
    [unit_list MGK p 8 0.5 VDDA gn kg 2] [unit_list MPX p 20 3 sx gx pb 5]]

# N1, DN cascode and steering pair, precharge, the other cascodes, cascode bias and start-up
set N1 [concat \
    [list {MNDB n 10 0.5 xnd nd ibn short} {MSD2 n 1 0.15 nd vrep dnb} {MSD1 n 1 0.15 nd vcp dn}] \
    [list {MPN n 10 0.15 vcp vpre preset} {MPN n 10 0.15 vpre vcp preset}] \
    [list {MNCB n 10 0.5 xnc pb ibn} {MBK n 8 0.5 pb VSS kb} {MBK n 8 0.5 VSS pb kb} \
          {MNRB n 10 0.5 xnr gn ibn}] \
    [list {MNK n 10 2 VSS pc gx} {MCK n 8 0.5 pc VSS kc} {MNK n 10 2 VSS pc gx}] \
    [unit_list MNX n 10 2 VSS gx gx 2] \
    [list {MSC n 4 4 VSS cs ibs} {MKC n 2 0.5 VSS kc kc} {MCB n 2 4 VSS kc ibs} \
          {MCC n 0.5 0.5 VSS kc enb} {MSB n 4 4 VSS bs ibs} {MKB n 2 0.5 VSS kb kb}] \
    [list {MBB n 2 4 VSS kb ibs} {MBC n 0.5 0.5 VSS kb enb} \
          {MNPB n 1 0.15 VSS presetb preset} {MEB n 0.5 0.5 VSS enb en} \
          {MSD n 8 4 VSS ibs ibs} {MSG n 4 4 VSS gp ibs} {MGS n 4.6 8 VSS gs gn} \
          {MGD n 2 0.5 VSS gs gs} {MGO n 10 0.5 VSS kg gs}]]

# N2 and N3, DN sink and copy (4 + 4 units of 10/16) about the reference (2 units of 10/8),
# cross-coupled over two rows whose gates face one channel
set ndum {DUM n 10 16 VSS VSS VSS}
set nda {MNDA n 10 16 VSS xnd gn}
set nca {MNCA n 10 16 VSS xnc gn}
set nra {MNRA n 10 8 VSS xnr gn}
set N2 [list $ndum $nda $nca $nra $nca $nda $ndum]
set N3 [list $ndum $nca $nda $nra $nda $nca $ndum]

# ---------------------------------------------------------------- floorplan, bottom up

proc channel_height {name} {
    global channels pitch
    return [expr {[llength [dict get $channels $name]] * $pitch + 1.2}]
}

# track y of every net in every channel
proc place_channel {name ybot} {
    global channels pitch track_y chan_edge
    set chan_edge($name) [list [expr {$ybot + 0.5}] [expr {$ybot + [channel_height $name] - 0.5}]]
    set i 0
    foreach net [dict get $channels $name] {
        set track_y($name,$net) [r5 [expr {$ybot + 0.8 + $pitch * $i}]]
        incr i
    }
    return [expr {$ybot + [channel_height $name]}]
}

proc row_height {devices} {
    set h 0
    foreach dev $devices {
        set w [lindex $dev 2]
        if {$w > $h} { set h $w }
    }
    return [expr {$h + 1.3}]
}

set y 0.0
set nring_y0 $y
set y [expr {$y + $ring_w + 1.0}]

# the two poly resistors below the sinks, RN 77 um long with its contacts
set res_y [expr {$y + 0.8}]
set xres [expr {$x0 + 40.5}]
resistor RN $xres $res_y 1 75 gn ibn RES
resistor RX [expr {$xres + 55.5}] $res_y 1 24 sx VDDA RES
set y [expr {$y + 2.0}]

set y [place_channel RES $y]
row N3 down $y $x0 N23 RES $N3
set y [expr {$y + [row_height $N3]}]
set y [place_channel N23 $y]
set y [expr {$y + [row_height $N2]}]
row N2 up $y $x0 N12 N23 $N2
set y [place_channel N12 $y]
set y [expr {$y + [row_height $N1]}]
row N1 up $y $x0 CM N12 $N1

# middle channel, with the two tap rings and the well edge across it
set cm_y0 $y
set y [place_channel CM $y]
set cm_y1 $y
row P2 down $y $x0 P12 CM $P2
set y [expr {$y + [row_height $P2]}]
set y [place_channel P12 $y]
set y [expr {$y + [row_height $P1]}]
row P1 up $y $x0 P0 P12 $P1
set y [place_channel P0 $y]
set y [expr {$y + 1.0}]
set pring_y1 [expr {$y + $ring_w}]

# ---------------------------------------------------------------- routing

# A row above a channel reaches its tracks (met3) with met2 stubs and a row below it
# with met4 stubs, so stubs from the two sides never cross. Nets that use more than one
# channel climb on met4 risers in the left margin.

# stubs from each terminal to its track; a track spans its stubs and, where the net has
# a riser, reaches left to it
array set span {}
foreach t $terms {
    lassign $t channel x yt net layer
    set ty $track_y($channel,$net)
    if {$layer == 2} {
        rect metal2 [expr {$x - 0.19}] [expr {min($yt, $ty) - 0.2}] [expr {$x + 0.19}] [expr {max($yt, $ty) + 0.2}]
        sq via2 $x $ty 0.14
    } else {
        rect metal4 [expr {$x - 0.2}] [expr {min($yt, $ty) - 0.2}] [expr {$x + 0.2}] [expr {max($yt, $ty) + 0.2}]
        sq via3 $x $ty 0.16
    }
    set key $channel,$net
    if {[info exists span($key)]} {
        lassign $span($key) a b
        set span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

set i 0
foreach net $risers {
    set riser($net) [r5 [expr {$riser_x0 + 0.4 + $pitch * $i}]]
    incr i
}

# every net met in more than one channel must have a riser
array set seen {}
foreach key [array names span] {
    lassign [split $key ,] channel net
    lappend seen($net) $channel
}
foreach net [array names seen] {
    if {[llength $seen($net)] > 1 && ![info exists riser($net)]} {
        error "net $net is in channels $seen($net) and has no riser"
    }
}
foreach net $risers {
    if {$net ni {VSS VDDA} && [llength $seen($net)] < 2} {
        error "net $net has a riser but is only in channel $seen($net)"
    }
}

array set reach {}
foreach key [array names span] {
    lassign [split $key ,] channel net
    lassign $span($key) a b
    set ty $track_y($key)
    if {[info exists riser($net)]} {
        set a $riser($net)
        sq via3 $a $ty 0.16
        lappend reach($net) $ty
    }
    set b [expr {max($b, $a + 0.6)}]
    rect metal3 [expr {$a - 0.2}] [expr {$ty - 0.2}] [expr {$b + 0.2}] [expr {$ty + 0.2}]
}

# tap rings: p+ around the NMOS, n-well tap around the PMOS, each tied at its outer side
set xmax 0
foreach t $terms { set xmax [expr {max($xmax, [lindex $t 1])}] }
set ring_x1 [r5 [expr {$xmax + 2.0}]]
set pring_y0 [r5 [expr {$cm_y1 - 8.0}]]
set nring_y1 [r5 [expr {$pring_y0 - 2.4}]]
rect nwell -0.4 [expr {$pring_y0 - 0.4}] [expr {$ring_x1 + 0.4}] [expr {$pring_y1 + 0.4}]
ring 0 $pring_y0 $ring_x1 $pring_y1 nsd nsc
ring 0 $nring_y0 $ring_x1 $nring_y1 psd psc

# rungs along the edges of the inner channels keep every diffusion within 15 um of a tap;
# a narrow channel gets one wide rung
foreach {name diff cont} {P12 nsd nsc N12 psd psc N23 psd psc} {
    lassign $chan_edge($name) ylow yhigh
    if {$yhigh - $ylow < 2 * $ring_w + 0.5} {
        tapstrip 0 $ylow $ring_x1 $yhigh $diff $cont
    } else {
        tapstrip 0 $ylow $ring_x1 [expr {$ylow + $ring_w}] $diff $cont
        tapstrip 0 [expr {$yhigh - $ring_w}] $ring_x1 $yhigh $diff $cont
    }
}

set ytie [expr {$pring_y1 - $ring_w / 2.0}]
stack $riser(VDDA) $ytie 4
lappend reach(VDDA) $ytie
set ytie [expr {$nring_y0 + $ring_w / 2.0}]
stack $riser(VSS) $ytie 4
lappend reach(VSS) $ytie

foreach net $risers {
    set ys [lsort -real $reach($net)]
    set x $riser($net)
    rect metal4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# ---------------------------------------------------------------- ports

set ports {up upb dn dnb vcp vrep preset vpre en ibn ibs VDDA VSS}
set index 0
foreach net $ports {
    incr index
    if {[info exists riser($net)]} {
        set ys [lsort -real $reach($net)]
        set x $riser($net)
        set yl [lindex $ys end]
        box values [r5 [expr {$x - 0.2}]] [r5 [expr {$yl - 0.2}]] [r5 [expr {$x + 0.2}]] [r5 [expr {$yl + 0.2}]]
        label $net c metal4
    } else {
        set key [lindex [array names span *,$net] 0]
        lassign $span($key) a b
        set ty $track_y($key)
        box values [r5 [expr {$a - 0.2}]] [r5 [expr {$ty - 0.2}]] [r5 [expr {$a + 0.2}]] [r5 [expr {$ty + 0.2}]]
        label $net c metal3
    }
    port make $index
}

# internal nets, labelled on a track so that they can be probed after extraction
foreach {net channel} {nu CM nd CM xpu CM xnd CM pb CM pc CM gn CM} {
    lassign $span($channel,$net) a b
    set x [expr {($a + $b) / 2.0}]
    set ty $track_y($channel,$net)
    box values [r5 [expr {$x - 0.2}]] [r5 [expr {$ty - 0.2}]] [r5 [expr {$x + 0.2}]] [r5 [expr {$ty + 0.2}]]
    label $net c metal3
}

select top cell
puts "charge_pump bounding box (um): [box values]"
gds write charge_pump
quit -noprompt
