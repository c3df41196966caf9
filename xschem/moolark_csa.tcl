# moolark_csa layout: the kit's device generators, placed and wired by hand
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc xschem/moolark_csa.tcl
# writes build/gds/moolark_csa.gds (without EXTBlock, which the build adds)

# device sizes as in xschem/moolark_csa.sch: total width, length, fingers
array set size {
  Mref  {8 1 1}       Mtop  {8 1 1}       Rdr   {0.5 29.3}      Rdt   {0.5 29.3}
  Mflt  {0.15 40 1}   Mflt2 {0.15 40 1}   Cflt  {51.6 51.6}
  Msfn  {0.5 0.13 1}  Msfp  {0.5 0.13 1}
  Mp    {4 0.13 1}    Mpc   {40 0.3 4}    Mnc   {48 0.5 4}      Mn    {200 0.13 100}
  Cc    {12.9 12.9}   Mpr   {0.15 5 1}    Mprr  {43.5 5 290}    Mprf  {2 1 1}
  Mbpn  {0.5 0.13 1}  Mbpp  {0.5 0.13 1}
  Mfcp  {0.15 80 1}   Ccp   {25.8 25.8}   Mbcpn {0.5 0.13 1}    Mbcpp {0.5 0.13 1}
  Mfcn  {0.15 40 1}   Ccn   {36.5 36.5}   Mbcnn {0.5 0.13 1}    Mbcnp {0.5 0.13 1}
  Cf    {5.7 5.7}     Mrst  {1.2 2 1}     Mrr   {80 2 67}       Cb    {8.1 8.1}
  Mrsn  {0.5 0.13 1}  Mrsp  {0.5 0.13 1}
}

# rows that the replica and the gate hold are folded into
set prrRows 29
set rrRows 6

set out build/gds/moolark_csa.gds
file delete -force $out
units microns
drc off
load moolark_csa -force

# ---------------------------------------------------------------- helpers

proc sn {v} {expr {round($v * 200.0) / 200.0}}

# every wire and via pad drawn here is kept with its net for the short and spacing check at the end
proc rect {layer x1 y1 x2 y2 {net ""}} {
  set xa [sn [expr {min($x1, $x2)}]]; set xb [sn [expr {max($x1, $x2)}]]
  set ya [sn [expr {min($y1, $y2)}]]; set yb [sn [expr {max($y1, $y2)}]]
  box values $xa $ya $xb $yb
  paint $layer
  if {$net ne ""} {lappend ::drawn($layer) [list $xa $ya $xb $yb $net]}
}

set metal {metal1 metal2 metal3 metal4 metal5 metal6}

proc via {n x y net} {
  set lo [lindex $::metal [expr {$n - 1}]]; set hi [lindex $::metal $n]
  if {$n == 5} {
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}] $net
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}] $net
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    return
  }
  rect $lo [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $net
  rect $hi [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $net
  rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# tracks: horizontal Metal3, one net each, as long as what lands on them
proc track {name net y} {
  set ::track($name) [list $net $y]
  set ::reach($name) {}
}
proc tnet {name} {lindex $::track($name) 0}
proc ty {name} {lindex $::track($name) 1}

# vertical Metal2 from (x, y) to a track
proc stub {x y name} {
  set net [tnet $name]
  set yt [ty $name]
  rect metal2 [expr {$x - 0.15}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yt) + 0.15}] $net
  via 2 $x $yt $net
  lappend ::reach($name) $x
}

# vertical Metal4 over several tracks, or down to a via4 point given as a number
proc trunk {x args} {
  set ys {}
  set net ""
  foreach item $args {
    if {[string is double -strict $item]} {
      lappend ys $item
    } else {
      set net [tnet $item]
      lappend ys [ty $item]
      via 3 $x [ty $item] $net
      lappend ::reach($item) $x
    }
  }
  set ys [lsort -real $ys]
  rect metal4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.15}] $net
}

# a kit device placed with its lower left corner at (x, y); returns its labels in place
proc place {name gen x y params} {
  box values $x $y $x $y
  magic::gencell sg13g2::$gen $name {*}$params
  select cell $name
  set ib [box values]
  set def [instance list celldef $name]
  if {![info exists ::labels($def)]} {
    load $def
    select top cell
    set cb [box values]
    set found {}
    for {set i [port first]} {$i >= 0} {set i [port $i next]} {
      set text [port $i name]
      findlabel $text
      set b [box values]
      dict set found $text [list [expr {[lindex $b 0] - [lindex $cb 0]}] [expr {[lindex $b 1] - [lindex $cb 1]}]]
    }
    set ::labels($def) $found
    load moolark_csa
  }
  set ::bbox($name) $ib
  set placed {}
  dict for {text at} $::labels($def) {
    dict set placed $text [list [sn [expr {[lindex $ib 0] + [lindex $at 0]}]] [sn [expr {[lindex $ib 1] + [lindex $at 1]}]]]
  }
  return $placed
}

proc right {name} {lindex $::bbox($name) 2}
proc top {name} {lindex $::bbox($name) 3}
proc left {name} {lindex $::bbox($name) 0}
proc bottom {name} {lindex $::bbox($name) 1}

# MOS: dir 1 puts the gate contacts on top, -1 below; fingers overrides the table for folded rows
proc mos {name kind x y dir {key ""} {fingers 0}} {
  if {$key eq ""} {set key $name}
  lassign $::size($key) w l nf
  set wf [sn [expr {double($w) / $nf}]]
  if {$fingers > 0} {set nf $fingers}
  set gen [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
  set p [place $name $gen $x $y [list w $wf l $l nf $nf m 1 guard 0 viasrc 0 viadrn 0 viagate 0 \
      topc [expr {$dir > 0}] botc [expr {$dir < 0}]]]
  if {$nf == 1} {
    set stripes [list [lindex [dict get $p D] 0] [lindex [dict get $p S] 0]]
    set pads [list [lindex [dict get $p G] 0]]
    set yc [lindex [dict get $p D] 1]
    set yg [lindex [dict get $p G] 1]
  } else {
    set x0 [lindex [dict get $p D0] 0]
    set pitch [expr {[lindex [dict get $p S1] 0] - $x0}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {lappend stripes [sn [expr {$x0 + $i * $pitch}]]}
    set pads {}
    for {set i 0} {$i < $nf} {incr i} {lappend pads [lindex [dict get $p G$i] 0]}
    set yc [lindex [dict get $p D0] 1]
    set yg [lindex [dict get $p G0] 1]
  }
  set ::dev($name) [dict create stripes $stripes pads $pads yc $yc yg $yg dir $dir l $l]
}

# drain (even stripes) or source (odd stripes) to a track; the via sits off the gate contacts
proc sd {name which tname} {
  set d $::dev($name)
  set parity [expr {$which eq "D" ? 0 : 1}]
  set y [expr {[dict get $d yc] - 0.1 * [dict get $d dir]}]
  set i 0
  foreach x [dict get $d stripes] {
    if {$i % 2 == $parity} {
      via 1 $x $y [tnet $tname]
      stub $x $y $tname
    }
    incr i
  }
}

# gate to a track: long gates get a via on every contact, short ones a Metal1 bar with one via
# over the first source stripe, which must then leave on the other side
proc gate {name tname} {
  set d $::dev($name)
  set net [tnet $tname]
  set yg [dict get $d yg]
  set y [expr {$yg + 0.1 * [dict get $d dir]}]
  set pads [dict get $d pads]
  if {[dict get $d l] >= 0.8} {
    foreach x $pads {
      via 1 $x $y $net
      stub $x $y $tname
    }
  } else {
    set xs [lindex [dict get $d stripes] 1]
    set xa [expr {min([lindex $pads 0], $xs)}]
    set xb [expr {max([lindex $pads end], $xs)}]
    rect metal1 $xa [expr {$yg - 0.1}] $xb [expr {$yg + 0.1}] $net
    via 1 $xs $y $net
    stub $xs $y $tname
  }
}

# stripes of one side joined straight to a point above or below on Metal2 (no track)
proc sdto {name which yto net} {
  set d $::dev($name)
  set parity [expr {$which eq "D" ? 0 : 1}]
  set y [expr {[dict get $d yc] - 0.1 * [dict get $d dir]}]
  set i 0
  foreach x [dict get $d stripes] {
    if {$i % 2 == $parity} {
      via 1 $x $y $net
      rect metal2 [expr {$x - 0.15}] [expr {min($y, $yto) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yto) + 0.15}] $net
    }
    incr i
  }
}

# rppd, upright, without a ring; R1 is the top end
proc res {name x y {key ""}} {
  if {$key eq ""} {set key $name}
  lassign $::size($key) w l
  set p [place $name rppd $x $y [list w $w l $l m 1 b 0 bar 0 guard 0]]
  set ::dev($name) [dict create R1 [dict get $p R1] R2 [dict get $p R2]]
}
proc rpin {name end tname} {
  lassign [dict get $::dev($name) $end] x y
  stub $x $y $tname
}

# cap_cmim: Metal5 bottom plate, TopMetal1 top plate
proc cap {name x y {key ""}} {
  if {$key eq ""} {set key $name}
  lassign $::size($key) w l
  place $name cap_cmim $x $y [list w $w l $l wmax 60 lmax 60]
}
# bottom plate out through a Metal5 tab to a via4 at (x, y) beside the plate
proc capbottom {name x y net} {
  lassign $::bbox($name) xa ya xb yb
  set tx [expr {min(max($x, $xa + 0.5), $xb - 0.5)}]
  set ty [expr {min(max($y, $ya + 0.5), $yb - 0.5)}]
  rect metal5 [expr {min($tx, $x - 0.5)}] [expr {$y - 0.5}] [expr {max($tx, $x + 0.5)}] [expr {$y + 0.5}] $net
  via 4 $x $y $net
}
# top plate out on TopMetal1 to a TopVia1 and via4 at (x, y) beside the plate
proc captop {name x y net} {
  lassign $::bbox($name) xa ya xb yb
  set cx [expr {($xa + $xb) / 2.0}]; set cy [expr {($ya + $yb) / 2.0}]
  if {$x < $xa || $x > $xb} {
    rect metal6 $cx [expr {$y - 1.0}] $x [expr {$y + 1.0}] $net
  } else {
    rect metal6 [expr {$x - 1.0}] $cy [expr {$x + 1.0}] $y $net
  }
  via 5 $x $y $net
  via 4 $x $y $net
}

# rings: n-well with its n+ tap ring, or a p+ substrate ring; the box is the ring's centre line
proc ring {name kind x1 y1 x2 y2} {
  box values $x1 $y1 $x2 $y2
  if {$kind eq "n"} {sg13g2::nwell_draw} else {sg13g2::subconn_guard_draw}
  set ::bbox($name) [list $x1 $y1 $x2 $y2]
}
proc ringpin {name side x tname} {
  set y [expr {$side eq "bottom" ? [bottom $name] : [top $name]}]
  via 1 $x $y [tnet $tname]
  stub $x $y $tname
}

# ---------------------------------------------------------------- cascode gate filters

set x 2.0
mos Mfcp n $x 2.0 1
mos Mfcn n [expr {$x + 1.0}] 4.7 1
ring Rfc p [expr {$x - 1.0}] 1.0 [expr {max([right Mfcp], [right Mfcn]) + 1.0}] [expr {[top Mfcn] + 1.0}]

track vss0 VSS 0.0
set y [expr {[top Rfc] + 1.1}]
foreach {name net} {vdd0 VDD casp0 VCASP vcp0 VCP casn0 VCASN vcn0 VCN ibias0 IBIAS gt0 GT vdac0 VDAC pg0 PG} {
  track $name $net $y
  set y [expr {$y + 0.7}]
}
ringpin Rfc bottom 2.0 vss0
sd Mfcp D casp0; gate Mfcp vdd0; sd Mfcp S vcp0
sd Mfcn D casn0; gate Mfcn vdd0; sd Mfcn S vcn0

# ---------------------------------------------------------------- calibration switches

set y [expr {[ty pg0] + 1.9}]
set x 6.0
foreach {name d s} {Mbcpn casp0 vcp0 Mbcnn casn0 vcn0 Msfn ibias0 gt0 Mbpn vdac0 pg0} {
  mos $name n $x $y 1
  set nswitch($name) [list $d $s]
  set x [expr {[right $name] + 2.0}]
}
ring Rsn p [expr {[left Mbcpn] - 1.0}] [expr {$y - 1.0}] [expr {[right Mbpn] + 1.0}] [expr {[top Mbpn] + 1.0}]
set x [expr {[right Rsn] + 3.0}]
foreach {name d s} {Mbcpp vcp0 casp0 Mbcnp vcn0 casn0 Msfp gt0 ibias0 Mbpp pg0 vdac0} {
  mos $name p $x $y 1
  set pswitch($name) [list $d $s]
  set x [expr {[right $name] + 1.6}]
}
ring Rsp n [expr {[left Mbcpp] - 0.7}] [expr {$y - 1.0}] [expr {[right Mbpp] + 0.7}] [expr {[top Mbpp] + 1.0}]

set y [expr {[top Rsp] + 1.1}]
foreach {name net} {vss1 VSS vdd1 VDD cal1 CAL caln1 CAL_N ibias1 IBIAS fb1 FB} {
  track $name $net $y
  set y [expr {$y + 0.7}]
}
foreach name [array names nswitch] {
  lassign $nswitch($name) d s
  sd $name D $d; sd $name S $s; gate $name cal1
}
foreach name [array names pswitch] {
  lassign $pswitch($name) d s
  sd $name D $d; sd $name S $s; gate $name caln1
}
ringpin Rsn top [expr {[left Rsn] + 0.5}] vss1
ringpin Rsp top [expr {[left Rsp] + 0.5}] vdd1

# ---------------------------------------------------------------- top source: mirror filter, 1:10 mirror, degeneration

set mx 2.0
set y [expr {[ty fb1] + 1.6}]
mos Mflt p $mx $y 1
track vss2 VSS [expr {[top Mflt] + 1.0}]
track fm2 FM [expr {[ty vss2] + 0.7}]
mos Mflt2 p $mx [expr {[ty fm2] + 1.0}] 1
set y [expr {[top Mflt2] + 1.0}]
foreach {name net} {vss3 VSS gt3 GT vs3 VS ibias3 IBIAS vdd3 VDD} {
  track $name $net $y
  set y [expr {$y + 0.7}]
}
sd Mflt D fm2; gate Mflt vss2; sd Mflt S ibias1
sd Mflt2 S fm2; gate Mflt2 vss3; sd Mflt2 D gt3

# one row, centroid at the reference: dummy, five units, reference, five units, dummy
set columns {Mdum0 Mtop0 Mtop1 Mtop2 Mtop3 Mtop4 Mref Mtop5 Mtop6 Mtop7 Mtop8 Mtop9 Mdum1}
set y [expr {[ty vdd3] + 1.0}]
set x $mx
foreach name $columns {
  mos $name p $x $y -1 [expr {$name eq "Mref" ? "Mref" : "Mtop"}]
  set x [expr {[right $name] + 0.7}]
}
ring Rmir n [expr {$mx - 1.0}] [expr {[bottom Mflt] - 1.0}] [expr {[right Mflt2] + 1.0}] [expr {[top Mdum1] + 0.5}]
track vdd4 VDD [expr {[top Rmir] + 0.6}]
ringpin Rmir top [expr {$mx - 0.5}] vdd4

set ry [expr {[ty vdd4] + 1.0}]
foreach name $columns {
  set sx [lindex [dict get $dev($name) stripes] 1]
  set rname [string map {Mdum Rdum Mtop Rdt Mref Rdr} $name]
  res $rname [expr {$sx - 0.25}] $ry [expr {$name eq "Mref" ? "Rdr" : "Rdt"}]
}
track vdd5 VDD [expr {[top Rdr] + 1.0}]

foreach name $columns {
  set rname [string map {Mdum Rdum Mtop Rdt Mref Rdr} $name]
  rpin $rname R1 vdd5
  switch -glob $name {
    Mdum* {sd $name D vdd3; gate $name vdd3; sd $name S vdd4; rpin $rname R2 vdd4}
    Mref  {sd $name D ibias3; gate $name ibias3; sdto $name S [lindex [dict get $dev($rname) R2] 1] RS}
    default {
      sd $name D vs3; gate $name gt3
      sdto $name S [lindex [dict get $dev($rname) R2] 1] [string map {Mtop TS} $name]
    }
  }
}

# trunks between the mirror and the core
set x [expr {[right Rmir] + 1.4}]
foreach net {IBIAS GT VDAC PG VS} {
  set trunkx($net) $x
  set x [expr {$x + 0.8}]
}

# ---------------------------------------------------------------- reset: gate hold folded in rows, reset beside it

set rx [expr {$x + 2.0}]
set y [expr {[ty fb1] + 1.6}]
set rows {}
set left 67
for {set k 0} {$k < $rrRows} {incr k} {
  set fingers [expr {int(ceil(double($left) / ($rrRows - $k)))}]
  set left [expr {$left - $fingers}]
  mos Mrr$k p $rx [expr {$k == 0 ? $y : [top Mrr[expr {$k - 1}]] + 1.0}] 1 Mrr $fingers
  lappend rows Mrr$k
}
mos Mrst p [expr {[right Mrr0] + 1.0}] $y 1
ring Rrst n [expr {$rx - 1.0}] [expr {$y - 1.0}] [expr {[right Mrst] + 1.0}] [expr {[top Mrr[expr {$rrRows - 1}]] + 1.0}]

mos Mrsn n [expr {[right Rrst] + 2.0}] [expr {$y + 1.0}] -1
ring Rrsn p [expr {[left Mrsn] - 1.0}] [expr {$y}] [expr {[right Mrsn] + 1.0}] [expr {[top Mrsn] + 1.0}]
mos Mrsp p [expr {[right Rrsn] + 2.5}] [expr {$y + 1.0}] -1
ring Rrsp n [expr {[left Mrsp] - 0.7}] [expr {$y}] [expr {[right Mrsp] + 0.7}] [expr {[top Mrsp] + 1.0}]

set y [expr {[top Rrst] + 1.1}]
foreach {name net} {irst5 IRST vss5 VSS in5 IN vss6 VSS nd5 ND pd5 PD vs5 VS} {
  track $name $net $y
  set y [expr {$y + 0.7}]
}
foreach name $rows {sd $name D irst5; gate $name irst5; sd $name S fb1}
sd Mrst D in5; gate Mrst irst5; sd Mrst S fb1
ringpin Rrst bottom [expr {$rx - 0.5}] fb1
sd Mrsn S in5; sd Mrsn D fb1; gate Mrsn cal1
sd Mrsp S in5; sd Mrsp D fb1; gate Mrsp caln1
ringpin Rrsn bottom [expr {[left Rrsn] + 0.5}] vss1
ringpin Rrsp bottom [expr {[left Rrsp] + 0.5}] vdd1

# ---------------------------------------------------------------- core: guarded input, cascodes, pMOS input in its VS well

set y [expr {[ty vs5] + 1.8}]
set x [expr {$rx + 1.0}]
mos Mn n $x $y -1
ring Rn p [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {[right Mn] + 1.0}] [expr {[top Mn] + 1.0}]
set x [expr {[right Rn] + 2.0}]
mos Mnc n $x $y 1
ring Rnc p [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {[right Mnc] + 1.0}] [expr {[top Mnc] + 1.0}]
set x [expr {[right Rnc] + 3.0}]
mos Mpc p $x $y 1
mos Mp p [expr {[right Mpc] + 1.0}] $y 1
ring Rvs n [expr {$x - 0.7}] [expr {$y - 1.0}] [expr {[right Mp] + 0.7}] [expr {[top Mpc] + 0.7}]

set y [expr {[top Rvs] + 1.1}]
foreach {name net} {vss7 VSS out7 OUT vcn7 VCN vcp7 VCP pg7 PG} {
  track $name $net $y
  set y [expr {$y + 0.7}]
}
gate Mn in5; sd Mn D nd5; sd Mn S vss7
ringpin Rn bottom [expr {[left Rn] + 0.5}] vss6
sd Mnc S nd5; sd Mnc D out7; gate Mnc vcn7
ringpin Rnc bottom [expr {[left Rnc] + 1.0}] vss6
sd Mpc S pd5; sd Mpc D out7; gate Mpc vcp7
sd Mp D pd5; sd Mp S vs5; gate Mp pg7
ringpin Rvs bottom [expr {[left Rvs] + 1.0}] vs5

# ---------------------------------------------------------------- coupling: replica rows, the pseudo-resistor beside them, follower

set py [expr {[ty vdd5] + 2.5}]
set px 3.0
track vdac8 VDAC [expr {$py - 1.3}]
# a substrate tap across the middle of the replica rows keeps every part of them within 20 um of a tie (LU.b)
set tapRow [expr {$prrRows / 2}]
for {set k 0} {$k < $prrRows} {incr k} {
  set y [expr {$k == 0 ? $py : [top Mprr[expr {$k - 1}]] + ($k == $tapRow ? 2.4 : 0.8)}]
  mos Mprr$k n $px $y 1 Mprr [expr {[lindex $size(Mprr) 2] / $prrRows}]
}
set tapY [expr {[top Mprr[expr {$tapRow - 1}]] + 1.2}]
box values [expr {$px - 1.3}] [expr {$tapY - 0.25}] [expr {[right Mprr0] + 0.5}] [expr {$tapY + 0.25}]
sg13g2::subconn_draw
set prrTop [top Mprr[expr {$prrRows - 1}]]
set cx [expr {[right Mprr0] + 2.0}]
for {set k 1} {$k <= 4} {incr k} {
  mos Mpr$k n $cx [expr {$k == 1 ? $py : [top Mpr[expr {$k - 1}]] + 0.8}] 1 Mpr
}
mos Mprf n [expr {[right Mpr1] + 2.0}] $py 1
ring Rpr p [expr {$px - 1.0}] [expr {$py - 1.0}] [expr {[right Mprf] + 1.0}] [expr {$prrTop + 1.0}]

set y [expr {[top Rpr] + 1.1}]
foreach {name net} {vss8 VSS ipr8 IPR vpr8 VPR pg8 PG vdd8 VDD} {
  track $name $net $y
  set y [expr {$y + 0.7}]
}
for {set k 0} {$k < $prrRows} {incr k} {sd Mprr$k D ipr8; gate Mprr$k vpr8; sd Mprr$k S vdac8}
foreach k {1 2 3 4} {gate Mpr$k vpr8}
# the chain runs up the column: VDAC, PRM, PRM2, PRM3, PG
sd Mpr1 D vdac8
foreach {k side net} {2 S PRM 3 D PRM2 4 S PRM3} {
  set yb [expr {[dict get $dev(Mpr$k) yc] - 0.1}]
  sdto Mpr[expr {$k - 1}] $side $yb $net
  sdto Mpr$k $side $yb $net
}
sd Mpr4 D pg8
sd Mprf D vdd8; gate Mprf ipr8; sd Mprf S vpr8
ringpin Rpr top [expr {$px - 0.5}] vss8

# ---------------------------------------------------------------- capacitors, stacked beside the devices; plates out to the trunks

set x [expr {max([right Rrsp], [right Rvs]) + 1.8}]
foreach net {VDD VCP VCN GT FB IRST VSS IN PG} {
  set capTrunk($net) $x
  set x [expr {$x + 0.8}]
}
set capx [expr {$x + 1.2}]
proc plates {name topnet bottomnet drop} {
  set cy [expr {([bottom $name] + [top $name]) / 2.0}]
  captop $name $::capTrunk($topnet) $cy $topnet
  capbottom $name $::capTrunk($bottomnet) [expr {$cy - $drop}] $bottomnet
  lappend ::capvia($topnet) $cy
  lappend ::capvia($bottomnet) [expr {$cy - $drop}]
}
set y 0.0
foreach {name topnet bottomnet drop} {Cflt VDD GT 6 Cf FB IN 2.4 Cc IN PG 4 Cb FB IRST 3 Ccp VDD VCP 5 Ccn VCN VSS 5} {
  cap $name $capx $y
  plates $name $topnet $bottomnet $drop
  set y [expr {[top $name] + 2.0}]
}

# ---------------------------------------------------------------- trunks: Metal4 up the left edge, between the mirror and the core, beside the caps

trunk 0.3 vss0 vss1 vss2 vss3 vss8
trunk 1.0 vdd0 vdd1 vdd3 vdd4 vdd5 vdd8
trunk $trunkx(IBIAS) ibias0 ibias1 ibias3
trunk $trunkx(GT) gt0 gt3
trunk $trunkx(VDAC) vdac0 vdac8
trunk $trunkx(PG) pg0 pg7
trunk $trunkx(VS) vs3 vs5
trunk [expr {[right Rpr] + 1.5}] pg7 pg8

trunk $capTrunk(VDD) vdd0 {*}$capvia(VDD)
trunk $capTrunk(VSS) vss0 vss5 vss6 vss7 {*}$capvia(VSS)
trunk $capTrunk(GT) gt0 {*}$capvia(GT)
trunk $capTrunk(VCP) vcp0 vcp7 {*}$capvia(VCP)
trunk $capTrunk(VCN) vcn0 vcn7 {*}$capvia(VCN)
trunk $capTrunk(IN) in5 {*}$capvia(IN)
trunk $capTrunk(FB) fb1 {*}$capvia(FB)
trunk $capTrunk(IRST) irst5 {*}$capvia(IRST)
trunk $capTrunk(PG) pg7 {*}$capvia(PG)

set ports {VDD vdd0 VSS vss0 IN in5 OUT out7 FB fb1 VS vs5 VDAC vdac0 IBIAS ibias1 VCASN casn0 VCASP casp0
           IPR ipr8 VPR vpr8 IRST irst5 CAL cal1 CAL_N caln1}

# ---------------------------------------------------------------- tracks, ports, checks, output

# the input runs between two ground tracks
foreach name {vss5 vss6} {lappend reach($name) {*}$reach(in5)}

foreach name [array names track] {
  set xs [lsort -real $reach($name)]
  if {[llength $xs] == 0} {error "track $name has nothing on it"}
  set y [ty $name]
  rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}] [tnet $name]
}

# ports in the schematic's order, each labelled on one of its tracks
set index 0
foreach {net tname} $ports {
  incr index
  if {[tnet $tname] ne $net} {error "port $net labelled on a track of [tnet $tname]"}
  set xs [lsort -real $reach($tname)]
  set x [sn [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]]
  set y [ty $tname]
  box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  label $net c metal3
  port make $index
}

# shorts and spacing between different nets among the wires drawn here
set space {metal1 0.18 metal2 0.21 metal3 0.21 metal4 0.21 metal5 0.21 metal6 1.64}
set faults {}
foreach layer [array names drawn] {
  set gap [dict get $space $layer]
  set rects [lsort -real -index 0 $drawn($layer)]
  set count [llength $rects]
  for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $rects $i] xa ya xb yb net
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
      lassign [lindex $rects $j] xc yc xd yd other
      if {$xc >= $xb + $gap} break
      if {$net eq $other} continue
      set dx [expr {max(0.0, max($xc - $xb, $xa - $xd))}]
      set dy [expr {max(0.0, max($yc - $yb, $ya - $yd))}]
      if {hypot($dx, $dy) < $gap - 1e-6} {
        lappend faults "$layer $net/$other at [sn $xa] [sn $ya] / [sn $xc] [sn $yc]"
      }
    }
  }
}
if {[llength $faults] > 0} {
  puts stderr [join [lrange $faults 0 40] \n]
  error "[llength $faults] clashes between nets"
}

select top cell
drc on
drc check
drc catchup
set why [drc listall why]
puts "Magic DRC: [expr {[llength $why] / 2}] rules broken"
foreach {rule boxes} $why {puts "  $rule: [llength $boxes] [lrange $boxes 0 5]"}
gds write $out
quit -noprompt
