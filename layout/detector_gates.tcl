# detector_gates: UP and DN gate paths mirrored about x = 0 above the Ip buffer, retiming flop and tone buffer

set pitch 1.4
set arm 0.45
set tpitch 0.5
set reach 0.9

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
  box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
  paint $layer
}

# kit generator cells, one per size and gate-contact side
proc devcell {type w l face} {
  global devcells
  set model sky130_fd_pr__${type}_01v8
  set name ${type}_[string map {. p} $w]_[string map {. p} $l]_$face
  if {![info exists devcells($name)]} {
    load $name
    box values 0 0 0 0
    set top [expr {$face eq "t"}]
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {1 - $top}]]]
    # the generator centres its bounding box, so the channel and the gate contact are measured
    box values -5um -5um 5um 5um
    select area ${type}
    lassign [select bbox] - y1 - y2
    set channel [expr {($y1 + $y2) * 0.0025}]
    select area pc
    lassign [select bbox] - y1 - y2
    set contact [expr {($y1 + $y2) * 0.0025}]
    select clear
    set devcells($name) [list $channel $contact]
    load detector_gates
  }
  return [list $name {*}$devcells($name)]
}

# device rows: each column is {x pfet nfet}, each device {name w l left gate right}

# UP path, from the axis outwards, as {outer gate inner}; the DN path is its mirror image
set up_columns {
  {2  {MPT1 2 0.15 ub VSS upb}              {MNT1 1 0.15 ub VDDA upb}}
  {3  {MPI1 2 0.15 VDDA ub up}              {MNI1 1 0.15 VSS ub up}}
  {4  {MPN1a 1.5 0.15 VDDA u ub}            {MNN1a 1 0.15 N1_x u ub}}
  {5  {MPN1b 1.5 0.15 ub ndt VDDA}          {MNN1b 1 0.15 VSS ndt N1_x}}
  {6  {MPKU 2 0.15 nu VSS nut}              {MNKU 1 0.15 nu VDDA nut}}
  {7  {MPU2 2 0.15 VDDA nu u}               {MNU2 1 0.15 VSS nu u}}
  {8  {MPU1a 1.5 0.15 VDDA ipx nu}          {MNU1a 1.5 0.15 U1_x1 ipx nu}}
  {9  {MPU1b 1.5 0.15 nu qpx VDDA}          {MNU1b 1.5 0.15 U1_x2 qpx U1_x1}}
  {10 {MPU1c 1.5 0.15 VDDA pr nu}           {MNU1c 1.5 0.15 VSS pr U1_x2}}
  {11 {MPDQ3a 1.5 0.15 dq3 qpx VDDA}        {MNDQ3a 1 0.15 DQ3_x qpx dq3}}
  {12 {MPDQ3b 1.5 0.15 VDDA VDDA dq3}       {MNDQ3b 1 0.15 VSS VDDA DQ3_x}}
  {13 {MPQB2 4 0.15 VDDA qpb qpx}           {MNQB2 2 0.15 VSS qpb qpx}}
  {14 {MPQB1 2 0.15 VDDA qp qpb}            {MNQB1 1 0.15 VSS qp qpb}}
  {15 {MPDQ5 2 0.15 VDDA dq1 dq5}           {MNDQ5 1 0.15 VSS dq1 dq5}}
  {16 {MPDQ1 2 0.15 VDDA qp dq1}            {MNDQ1 1 0.15 VSS qp dq1}}
  {17 {MPQT2 1 0.3 VDDA qp_tone_inv qp_tone} {MNQT2 0.42 0.15 VSS qp_tone_inv qp_tone}}
  {18 {MPQT1 0.84 0.15 VDDA qp qp_tone_inv}  {MNQT1 0.42 0.15 VSS qp qp_tone_inv}}
}

# DN path; its extra inverter (dh) takes the slot at 1 that stays empty on the UP side
set dn_columns {
  {1  {MPI0 2 0.15 dh db VDDA}              {MNI0 1 0.15 dh db VSS}}
  {2  {MPT2 2 0.15 dh VSS dn}               {MNT2 1 0.15 dh VDDA dn}}
  {3  {MPI2 2 0.15 VDDA dh dnb}             {MNI2 1 0.15 VSS dh dnb}}
  {4  {MPN2a 1.5 0.15 VDDA d db}            {MNN2a 1 0.15 N2_x d db}}
  {5  {MPN2b 1.5 0.15 db nut VDDA}          {MNN2b 1 0.15 VSS nut N2_x}}
  {6  {MPKD 2 0.15 nd VSS ndt}              {MNKD 1 0.15 nd VDDA ndt}}
  {7  {MPD2 2 0.15 VDDA nd d}               {MND2 1 0.15 VSS nd d}}
  {8  {MPD1a 1.5 0.15 VDDA qnx nd}          {MND1a 1.5 0.15 D1_x1 qnx nd}}
  {9  {MPD1b 1.5 0.15 nd ipx VDDA}          {MND1b 1.5 0.15 D1_x2 ipx D1_x1}}
  {10 {MPD1c 1.5 0.15 VDDA pr nd}           {MND1c 1.5 0.15 VSS pr D1_x2}}
  {11 {MPDQ4b 1.5 0.15 dq4 qnx VDDA}        {MNDQ4b 1 0.15 DQ4_x qnx VSS}}
  {12 {MPDQ4a 1.5 0.15 VDDA VDDA dq4}       {MNDQ4a 1 0.15 dq4 VDDA DQ4_x}}
  {13 {MPNB2 4 0.15 VDDA qnb qnx}           {MNNB2 2 0.15 VSS qnb qnx}}
  {14 {MPNB1 2 0.15 VDDA qn qnb}            {MNNB1 1 0.15 VSS qn qnb}}
  {15 {MPDQ6 2 0.15 VDDA dq2 dq6}           {MNDQ6 1 0.15 VSS dq2 dq6}}
  {16 {MPDQ2 2 0.15 VDDA qn dq2}            {MNDQ2 1 0.15 VSS qn dq2}}
  {17 {MPNT2 1 0.3 VDDA qn_tone_inv qn_tone} {MNNT2 0.42 0.15 VSS qn_tone_inv qn_tone}}
  {18 {MPNT1 0.84 0.15 VDDA qn qn_tone_inv}  {MNNT1 0.42 0.15 VSS qn qn_tone_inv}}
}

proc swapped {device} {
  if {$device eq {}} { return {} }
  lassign $device name w l outer gate inner
  return [list $name $w $l $inner $gate $outer]
}

set gates_row {}
foreach column $up_columns {
  lassign $column slot pfet nfet
  lappend gates_row [list [expr {-$slot * $pitch}] $pfet $nfet]
}
foreach column $dn_columns {
  lassign $column slot pfet nfet
  lappend gates_row [list [expr {$slot * $pitch}] [swapped $pfet] [swapped $nfet]]
}

# flop, clock inverters, Ip buffer and tone buffer, as {left gate right}; ipx leaves at x = 0
set flop_row {
  {-15 {MPM1 2 0.15 pump ck m}        {MNM1 1 0.15 pump ckb m}}
  {-14 {MPM2a 1.5 0.15 VDDA m mb}     {MNM2a 1 0.15 mb m M2_x}}
  {-13 {MPM2b 1.5 0.15 mb pump VDDA}  {MNM2b 1 0.15 M2_x pump VSS}}
  {-12 {MPM3 0.42 0.15 VDDA mb mf}    {MNM3 0.42 0.15 VSS mb mf}}
  {-11 {MPM4 0.42 0.15 mf ckb m}      {}}
  {-10 {}                             {MNM4 0.42 0.15 mf ck m}}
  {-9  {MPS1 2 0.15 mb ckb s}         {}}
  {-8  {}                             {MNS1 1 0.15 mb ck s}}
  {-7  {MPS4 0.42 0.15 s ck sf}       {MNS4 0.42 0.15 s ckb sf}}
  {-6  {MPS3 0.42 0.15 sf pr VDDA}    {MNS3 0.42 0.15 sf pr VSS}}
  {-5  {MPS2a 3 0.15 pr s S2_x}       {MNS2a 1 0.15 pr s VSS}}
  {-4  {MPS2b 3 0.15 S2_x pumpb VDDA} {MNS2b 1 0.15 VSS pumpb pr}}
  {-3  {MPPC1 2 0.15 pumpb pump VDDA} {MNPC1 1 0.15 pumpb pump VSS}}
  {-2  {MPCK2 2 0.15 ckb ck VDDA}     {MNCK2 1 0.15 ckb ck VSS}}
  {-1  {MPCK1 2 0.15 ck ip VDDA}      {MNCK1 1 0.15 ck ip VSS}}
  {0   {MPIB2 4 0.15 ipx ipb VDDA}    {MNIB2 2 0.15 ipx ipb VSS}}
  {1   {MPIB1 2 0.15 ipb ip VDDA}     {MNIB1 1 0.15 ipb ip VSS}}
  {2   {MPIT1 0.84 0.15 VDDA ip tone_inv} {MNIT1 0.42 0.15 VSS ip tone_inv}}
  {3   {MPIT2 1 0.3 VDDA tone_inv tone}   {MNIT2 0.42 0.15 VSS tone_inv tone}}
}
set bottom_row {}
foreach column $flop_row {
  lassign $column slot pfet nfet
  lappend bottom_row [list [expr {$arm + $slot * $pitch}] $pfet $nfet]
}

# channel tracks, counted from the track nearest the row's own pfets' far side upwards
set gates_tracks {
  VDDA 0 ipx 1
  qp 2 qpx 2 u 2 upb 2 qn 2 qnx 2 d 2 dn 2
  up 3 nu 3 dq3 3 qpb 3 dq1 3 qp_tone_inv 3 dnb 3 nd 3 dq4 3 qnb 3 dq2 3 qn_tone_inv 3
  ub 4 db 4 dh 5 nut 6 ndt 7 pr 8 VSS 9
}
set flop_tracks {
  ck 0 ckb 1 ipb 1 tone_inv 1 pump 2 ipx 2 tone 2
  m 3 s 3 pumpb 3 ip 3 mb 4 pr 4 mf 5 sf 5
}

# stack nodes joined inside their strip
set local_nets {U1_x1 U1_x2 N1_x DQ3_x D1_x1 D1_x2 N2_x DQ4_x M2_x S2_x}

# vertical plan: shared VSS rail at y = 0, gate rows above, flop row below
set rail_half 0.24
set gap 0.6
set wn_top 2.0
set wp_top 4.0
set wn_bot 2.0
set wp_bot 4.0

set yvss 0
set top(nedge) [expr {$rail_half + $gap + $wn_top}]
set top(track0) [expr {$top(nedge) + $reach}]
set top(pedge) [expr {$top(track0) + 9 * $tpitch + $reach}]
set top(vdda) [expr {$top(pedge) + $wp_top + $gap + $rail_half}]
set bot(nedge) [expr {-($rail_half + $gap + $wn_bot)}]
set bot(track0) [expr {$bot(nedge) - $reach - 5 * $tpitch}]
set bot(pedge) [expr {$bot(track0) - $reach}]
set bot(vdda) [expr {$bot(pedge) - $wp_bot - $gap - $rail_half}]

set xleft -27.0
set xright 27.0

load detector_gates

# place a row and wire every terminal to its rail, its neighbour or its track
proc build_row {row tracks_var rowname} {
  global arm tpitch local_nets yvss
  upvar #0 $tracks_var tracks
  upvar #0 $rowname geo
  if {$rowname eq "top"} {
    set dir(p) 1;  set dir(n) -1; set face(p) b; set face(n) t
    set rail(p) $geo(vdda); set rail(n) $yvss
  } else {
    set dir(p) -1; set dir(n) 1;  set face(p) t; set face(n) b
    set rail(p) $geo(vdda); set rail(n) $yvss
  }
  set edge(p) $geo(pedge); set edge(n) $geo(nedge)
  set railnet(p) VDDA; set railnet(n) VSS
  set lines {}
  set bridges {}
  foreach column $row {
    lassign $column x pfet nfet
    foreach type {p n} device [list $pfet $nfet] {
      if {$device eq {}} continue
      lassign $device name w l left gate right
      set ye $edge($type)
      set d $dir($type)
      set yc [expr {$ye + $d * $w / 2.0}]
      lassign [devcell [expr {$type eq "p" ? "pfet" : "nfet"}] $w $l $face($type)] cell channel contact
      set yo [expr {$yc - $channel}]
      box values [um $x] [um $yo] [um $x] [um $yo]
      getcell $cell child 0 0
      set sd [expr {$l / 2.0 + 0.145}]
      foreach side {-1 1} net [list $left $right] {
        set xt [expr {$x + $side * $sd}]
        set xl [expr {$x + $side * $arm}]
        if {$net eq $railnet($type)} {
          rect m1 [expr {$xt - 0.115}] $yc [expr {$xt + 0.115}] $rail($type)
        } elseif {[lsearch $local_nets $net] >= 0} {
          lappend bridges [list $net $type $xt $ye [expr {$ye + $d * $w}]]
        } else {
          rect m1 [expr {$xt - $side * 0.115}] $ye [expr {$xl + $side * 0.07}] [expr {$ye + $d * 0.29}]
          lappend lines [list $net $type $xl $ye $d]
        }
      }
      # gate contact faces the channel
      lappend lines [list $gate $type $x [expr {$yo + $contact}] $d]
    }
  }

  # stacked devices share their inner node through a met1 bridge
  foreach net $local_nets {
    set ends [lsearch -all -inline -index 0 $bridges $net]
    if {[llength $ends] == 0} continue
    if {[llength $ends] != 2} { error "local net $net has [llength $ends] ends" }
    lassign [lindex $ends 0] - t1 x1 ye ya
    lassign [lindex $ends 1] - t2 x2 - yb
    if {$t1 ne $t2} { error "local net $net spans both strips" }
    set yfar [expr {abs($ya - $ye) < abs($yb - $ye) ? $ya : $yb}]
    rect m1 [expr {min($x1,$x2) - 0.115}] $ye [expr {max($x1,$x2) + 0.115}] $yfar
  }

  # one track per net; lines drop from the device to it
  set spans [dict create]
  foreach line $lines {
    lassign $line net type xl
    dict lappend spans $net $xl
  }
  foreach net [dict keys $spans] {
    if {[dict exists $tracks $net]} continue
    set xs [lsort -unique -real [dict get $spans $net]]
    if {[llength $xs] != 1} { error "net $net has no track and several lines" }
    set these [lsearch -all -inline -index 0 $lines $net]
    if {[llength $these] != 2} { error "net $net has no track" }
    lassign [lindex $these 0] - - xl y1
    lassign [lindex $these 1] - - - y2
    rect m1 [expr {$xl - 0.07}] $y1 [expr {$xl + 0.07}] $y2
    dict unset spans $net
  }
  set used {}
  foreach line $lines {
    lassign $line net type xl ye d
    if {![dict exists $tracks $net]} continue
    set y [expr {$geo(track0) + [dict get $tracks $net] * $tpitch}]
    # a pfet's line and an nfet's line on one x must not cross
    foreach other [lsearch -all -inline -index 2 -real $lines $xl] {
      lassign $other onet otype
      if {$otype ne $type && $onet ne $net && [dict exists $tracks $onet]} {
        set oy [expr {$geo(track0) + [dict get $tracks $onet] * $tpitch}]
        if {($y - $oy) * $d < 0} { error "lines of $net and $onet cross at x = $xl" }
      }
    }
    rect m1 [expr {$xl - 0.07}] $ye [expr {$xl + 0.07}] $y
    via1 $xl $y
  }
  set result {}
  foreach net [dict keys $spans] {
    set xs [dict get $spans $net]
    lappend result $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
  }
  return $result
}

proc via1 {x y} {
  rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
  rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
  rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc draw_tracks {spans tracks_var rowname} {
  global tpitch
  upvar #0 $tracks_var tracks
  upvar #0 $rowname geo
  foreach net [dict keys $spans] {
    lassign [dict get $spans $net] x1 x2
    set y [expr {$geo(track0) + [dict get $tracks $net] * $tpitch}]
    rect m2 [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}]
  }
  # tracks sharing a row must keep apart
  foreach a [dict keys $spans] {
    foreach b [dict keys $spans] {
      if {[string compare $a $b] >= 0} continue
      if {[dict get $tracks $a] != [dict get $tracks $b]} continue
      lassign [dict get $spans $a] a1 a2
      lassign [dict get $spans $b] b1 b2
      if {$a1 < $b2 + 0.6 && $b1 < $a2 + 0.6} { error "tracks of $a and $b overlap" }
    }
  }
  return $spans
}

set top_spans [build_row $gates_row gates_tracks top]
set bot_spans [build_row $bottom_row flop_tracks bot]

# mirrored nets get equal extents; ipx and pr reach the axis from the flop row
set pairs {qp qn qpb qnb qpx qnx dq1 dq2 qp_tone_inv qn_tone_inv dq3 dq4 nu nd u d ub db up dnb upb dn}
foreach {a b} $pairs {
  lassign [dict get $top_spans $a] a1 a2
  lassign [dict get $top_spans $b] b1 b2
  set lo [expr {min($a1, -$b2)}]
  set hi [expr {max($a2, -$b1)}]
  dict set top_spans $a [list $lo $hi]
  dict set top_spans $b [list [expr {-$hi}] [expr {-$lo}]]
}
foreach net {ipx pr} {
  lassign [dict get $top_spans $net] a1 a2
  set reachx [expr {max(-$a1, $a2)}]
  dict set top_spans $net [list [expr {-$reachx}] $reachx]
}
set axis_pr -0.8
set axis_supply 0.5
lassign [dict get $bot_spans pr] a1 a2
dict set bot_spans pr [list $a1 [expr {max($a2, $axis_pr)}]]
set top_spans [draw_tracks $top_spans gates_tracks top]
set bot_spans [draw_tracks $bot_spans flop_tracks bot]

proc track_y {tracks_var rowname net} {
  global tpitch
  upvar #0 $tracks_var tracks
  upvar #0 $rowname geo
  return [expr {$geo(track0) + [dict get $tracks $net] * $tpitch}]
}

# ipx and pr rise on met3 along the axis
set yi_bot [track_y flop_tracks bot ipx]
set yi_top [track_y gates_tracks top ipx]
via2 0 $yi_bot
via2 0 $yi_top
rect m3 -0.17 $yi_bot 0.17 $yi_top
set yp_bot [track_y flop_tracks bot pr]
set yp_top [track_y gates_tracks top pr]
via2 $axis_pr $yp_bot
via2 $axis_pr $yp_top
rect m3 [expr {$axis_pr - 0.17}] $yp_bot [expr {$axis_pr + 0.17}] $yp_top

# tie-offs of the pass-gate and dummy gates reach their rails on the axis
set y [track_y gates_tracks top VDDA]
via1 -$axis_supply $y
rect m1 [expr {-$axis_supply - 0.07}] $y [expr {-$axis_supply + 0.07}] $top(vdda)
set y [track_y gates_tracks top VSS]
via1 $axis_supply $y
rect m1 [expr {$axis_supply - 0.07}] $y [expr {$axis_supply + 0.07}] $yvss

# rails with their taps
proc rail {y tap contact} {
  global xleft xright rail_half
  rect $tap [expr {$xleft + 0.2}] [expr {$y - 0.15}] [expr {$xright - 0.2}] [expr {$y + 0.15}]
  rect $contact [expr {$xleft + 0.3}] [expr {$y - 0.085}] [expr {$xright - 0.3}] [expr {$y + 0.085}]
  rect li [expr {$xleft + 0.2}] [expr {$y - 0.1}] [expr {$xright - 0.2}] [expr {$y + 0.1}]
  rect mcon [expr {$xleft + 0.3}] [expr {$y - 0.085}] [expr {$xright - 0.3}] [expr {$y + 0.085}]
  rect m1 $xleft [expr {$y - $rail_half}] $xright [expr {$y + $rail_half}]
}
rail $yvss psubdiff psubdiffcont
rail $top(vdda) nsubdiff nsubdiffcont
rail $bot(vdda) nsubdiff nsubdiffcont
rect nwell $xleft [expr {$top(pedge) - 0.5}] $xright [expr {$top(vdda) + 0.5}]
rect nwell $xleft [expr {$bot(vdda) - 0.5}] $xright [expr {$bot(pedge) + 0.5}]

# both VDDA rails joined at the cell's ends
foreach x [list [expr {$xleft + 0.4}] [expr {$xright - 0.4}]] {
  foreach y [list $bot(vdda) $top(vdda)] {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  }
  rect m2 [expr {$x - 0.2}] $bot(vdda) [expr {$x + 0.2}] $top(vdda)
}

# outputs rise on met3 to the top edge, mirrored
set ytop [expr {$top(vdda) + 0.8}]
set pins {}
foreach net {up upb dnb dn} {
  lassign [dict get $top_spans $net] x1 x2
  set x [expr {$net in {up upb} ? $x1 : $x2}]
  set y [track_y gates_tracks top $net]
  via2 $x $y
  rect m3 [expr {$x - 0.17}] $y [expr {$x + 0.17}] $ytop
  lappend pins $net m3 [expr {$x - 0.17}] [expr {$ytop - 0.34}] [expr {$x + 0.17}] $ytop
}

# inputs and tone on their tracks
foreach {net rowname tracks_var end} {qp top gates_tracks 0 qn top gates_tracks 1 ip bot flop_tracks 0 pump bot flop_tracks 0 tone bot flop_tracks 1} {
  set spans [expr {$rowname eq "top" ? $top_spans : $bot_spans}]
  set x [lindex [dict get $spans $net] $end]
  set y [track_y $tracks_var $rowname $net]
  lappend pins $net m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
lappend pins VDDA m1 [expr {$xleft + 1}] [expr {$top(vdda) - $rail_half}] [expr {$xleft + 2}] [expr {$top(vdda) + $rail_half}]
lappend pins VSS m1 [expr {$xleft + 1}] [expr {$yvss - $rail_half}] [expr {$xleft + 2}] [expr {$yvss + $rail_half}]

set order {ip qp qn pump up upb dn dnb tone VDDA VSS}
foreach {net layer x1 y1 x2 y2} $pins {
  box values [um $x1] [um $y1] [um $x2] [um $y2]
  label $net c $layer
  port make [expr {[lsearch $order $net] + 1}]
}

select top cell
box values [um $xleft] [um [expr {$bot(vdda) - 0.5}]] [um $xright] [um $ytop]
gds write detector_gates
quit -noprompt
