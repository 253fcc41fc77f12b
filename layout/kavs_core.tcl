#------------------------------------------------------------------------------
# kavs_core.tcl  -  core layout: bias generator and first stage
#------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#       layout/kavs_core.tcl    (in an empty folder; `make layout` does this)
#
# Rows of the kit's generator cells.  Each channel between rows holds one m3
# track per net; m2 straps run source/drain up and gates down to them; one m2
# spine per net at the left joins a net's tracks and its row ties.
# Matched pairs alternate in units (A B B A ...); units sharing their outer
# net abut on one diffusion contact.  Dummies have every terminal on the well net
# (shorted devices: LVS drops them); their gates drop straight onto the row's tie.

#---- devices, as in cir/ (w total, ng fingers) ----------------------------------
# block name    kind  w      l    ng  nets: d g s b  (rppd: a b sub)
set devices {
  XB  XMN1C  n     8      1    2   {IBIAS VBNC xr VSS}
  XB  XMN1   n     4      2    2   {xr VBN VSS VSS}
  XB  XMNF   n     0.5    8    1   {VDD IBIAS VBN VSS}
  XB  XMNFS  n     2      4    1   {VBN VBN VSS VSS}
  XB  XCIB   n     3      4    1   {VSS IBIAS VSS VSS}
  XB  XMNPC  n     4      1    1   {VBP VBNC xp VSS}
  XB  XMNP   n     2      2    1   {xp VBN VSS VSS}
  XB  XMPB   p     2      2    2   {VBP VBP VDD VDD}
  XB  XMPN   p     4      2    4   {VBNC VBP VDD VDD}
  XB  XMBN   n     0.4    1    1   {VBNC VBNC yn VSS}
  XB  XMRN   n     5.34   2    2   {yn VBN VSS VSS}
  XB  XMNLC  n     4      1    1   {VBL VBNC xl VSS}
  XB  XMNL   n     2      2    1   {xl VBN VSS VSS}
  XB  XMPL   p     0.75   6    2   {VBL VBL VDD VDD}
  XB  XMNCC  n     8      1    2   {VBPC VBNC xc VSS}
  XB  XMNC   n     4      2    2   {xc VBN VSS VSS}
  XB  XMBP   p     0.75   1    1   {VBPC VBPC zp VDD}
  XB  XCPC   p     2      4    1   {VDD VBPC VDD VDD}
  XB  XRP1   rppd  0.5    86   1   {zp r1 VSS}
  XB  XRP2   rppd  0.5    86   1   {r1 r2 VSS}
  XB  XRP3   rppd  0.5    86   1   {r2 r3 VSS}
  XB  XRP4   rppd  0.5    86   1   {r3 r4 VSS}
  XB  XRP5   rppd  0.5    86   1   {r4 yp VSS}
  XB  XMRP   p     1.875  6    5   {yp VBL VDD VDD}
  XB  XMPV   p     2      2    2   {VPRE VBP VDD VDD}
  XB  XMNV   n     0.5    8    1   {VPRE VPRE VSS VSS}
  XF  XMT    p     14     2    14  {tail VBP VDD VDD}
  XF  XM1    p     40     0.5  4   {fb INP tail tail}
  XF  XM2    p     40     0.5  4   {fa INN tail tail}
  XF  XMSA   n     16     2    8   {fa VBN VSS VSS}
  XF  XMSB   n     16     2    8   {fb VBN VSS VSS}
  XF  XMCA   n     18     1    3   {LG VBNC fa VSS}
  XF  XMCB   n     18     1    3   {O1 VBNC fb VSS}
  XF  XMLA   p     3.375  6    9   {xpa LG VDD VDD}
  XF  XMLB   p     3.375  6    9   {xpb LG VDD VDD}
  XF  XMPA   p     13.5   0.5  9   {LG VBPC xpa VDD}
  XF  XMPB   p     13.5   0.5  9   {O1 VBPC xpb VDD}
}
# kavs_core's ports; any other net is BLOCK_net, as the extracted netlist names it
set ports {VDD VSS IBIAS INP INN O1 VBP VBPC VBN VBNC VPRE LG}
# spines nearest the rows: VBP (short tracks; beside xpa, which spans other
# rows), then the fold, pair and load nets (least wire), the two of each pair apart
set near {VBP XF_xpa LG XF_fa XF_tail XF_fb O1 XF_xpb}
# in a channel holding both, the first of each pair leads and the second closes;
# otherwise a channel's tracks come in the order of their pins from the left
set apart {{VBP VBPC} {XF_fa XF_fb} {XF_xpa XF_xpb} {LG O1}}
# first in their channel's group: yp (the resistor's far end, the width of the
# core) against the resistor, VBP (most felt in the bias start) beside short tracks
set lead {{XB_yp up} {VBP down}}
# spines furthest left: the nets that reach the bottom row, which starts right
# of them (XR) and so runs under the other spines
set low {VSS XB_zp XB_yp}

#---- rows, bottom to top --------------------------------------------------------
# well net (VSS: an NMOS row on substrate), then groups from left to right;
# |NET starts a well of that net further right in the same row.
# group: devices whole, in order; {A B n}: a pair in units of n fingers,
# A B B A ...; d: a dummy finger at each end; p/P: piece p of P rows, odd
# pieces reversed (equal centroids in x); snake: resistors in series, one
# bar each, stacked.  BLOCK.NAME where names clash.
set rows {
  {VSS      {XRP1 XRP2 XRP3 XRP4 XRP5 snake}}
  {XF_tail  {XM1 XM2 2 d}  |VDD  {XMT XB.XMPB XMPN XMPV d}}
  {VSS      {XMSA XMSB 2 d}  {XMN1 XMNP XMNL XMNC d}  XMRN  XMNFS}
  {VSS      {XMCA XMCB 1 d}  {XMN1C XMNPC XMNLC XMNCC}  XMBN  XMNF  XCIB  XMNV}
  {VDD      {XMPA XF.XMPB 1 d}  XMBP  XCPC  {XMPL XMRP}}
  {VDD      {XMLA XMLB 1 d 0/2}}
  {VDD      {XMLA XMLB 1 d 1/2}}
}

#---- pitches (um) -----------------------------------------------------------------
set PIT   0.6       ;# m3 track and m2 spine pitch
set TW    0.2       ;# track, spine and strap width: 0.4 apart, for less coupling
set GAP   0.9       ;# contact to contact across a diffusion gap
set RGAP  1.5       ;# gap either side of a resistor
set RPIN  1.0       ;# resistor head to its strap, clear of the other heads
set WGAP  4.5       ;# contact to contact across two wells (NW.b1 1.8 between them)
set TAPDY 0.95      ;# tie centre below a row's diffusion
set X0    17.4      ;# rows start here; spines to the left
set XR    3.3       ;# the bottom row starts here, right of the spines in low
set h    [expr {$TW / 2.0}]

#---- helpers ------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}
proc place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent $x $y
}
proc net {blk n} {
    if {$n in $::ports} {return $n}
    return ${blk}_$n
}
proc bbox_of {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set b [select bbox]
    select clear
    return $b
}
# a MOS cell and its measured geometry: first contact x, pitch, gate bottom, pad y
proc mos_cell {kind w l nf} {
    set key $kind/$w/$l/$nf
    if {![info exists ::CELL($key)]} {
        set c [magic::gencell_makecell sg13g2::sg13_lv_${kind}mos w $w l $l nf $nf \
                   conn_gates 0 topc 0 botc 1 doports 0]
        load $c
        lassign [bbox_of ${kind}mos -100 -100 100 100] - gy0
        lassign [bbox_of via1 -100 $gy0 100 100] vx1 - vx2
        lassign [bbox_of polycont -100 -100 100 $gy0] - py1 - py2
        set ::CELL($key) [list $c [expr {$vx1 + 0.1}] [expr {($vx2 - $vx1 - 0.2) / $nf}] \
                              $gy0 [expr {($py1 + $py2) / 2.0 - $gy0}]]
        load kavs_core
    }
    return $::CELL($key)
}
# n rppd bars side by side in one cell, drawn upright (placed turned):
# head offset from the centre along a bar, bar pitch
proc res_cell {w l n} {
    set key r/$w/$l/$n
    if {![info exists ::CELL($key)]} {
        set c [magic::gencell_makecell sg13g2::rppd w $w l $l nx $n bar 0 guard 0 doports 0]
        load $c
        lassign [bbox_of via1 -100 0 100 100] - y1 - y2
        lassign [bbox_of ppolyres -100 -100 100 100] x1 - x2
        set pb [expr {$n > 1 ? ($x2 - $x1 - $w) / ($n - 1) : 0}]
        set ::CELL($key) [list $c [expr {($y1 + $y2) / 2.0}] $pb]
        load kavs_core
    }
    return $::CELL($key)
}
proc dev {name} {
    if {[info exists ::D($name)]} {return $name}
    set keys [array names ::D -glob *.$name]
    if {[llength $keys] != 1} {error "device $name: [llength $keys] matches"}
    return [lindex $keys 0]
}

load kavs_core
set v12 [magic::gencell_makecell sg13g2::via metalbot metal1 metaltop metal2 nxcuts 1 nycuts 1]
set v23 [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal3 nxcuts 1 nycuts 1]
load kavs_core

# finger widths on the generator's 10 nm grid: where w/ng is off it (0.375u),
# the fingers take the two nearest widths, wider first, so that their sum stays
# within 0.3% of w (netgen allows 1%).  A pair's units i of A and B sit side by
# side, so both get the same widths; fingers of unequal width do not abut (Gat.d).
proc finger_widths {w ng} {
    set wn [expr {round($w * 1000)}]
    set lo [expr {$wn / $ng / 10 * 10}]
    set nhi [expr {round(($wn - $ng * $lo) / 10.0)}]
    set out {}
    for {set k 0} {$k < $ng} {incr k} {
        lappend out [expr {($lo + ($k < $nhi ? 10 : 0)) / 1000.0}]
    }
    return $out
}
# per device: kind, finger widths, l, fingers, nets
foreach {blk name kind w l ng nets} $devices {
    set D($blk.$name) [list $kind [finger_widths $w $ng] $l $ng [lmap n $nets {net $blk $n}]]
}

#---- a group's units, left to right: {device fingers first-finger}; DUMMY:device --------
proc row_units {grp} {
    set devs {}
    set unit ""
    set piece {0 1}
    foreach x $grp {
        if {[regexp {^[0-9]+$} $x]} {
            set unit $x
        } elseif {[regexp {^([0-9]+)/([0-9]+)$} $x - p np]} {
            set piece [list $p $np]
        } elseif {$x ni {d snake}} {
            lappend devs [dev $x]
        }
    }
    set units {}
    if {$unit ne ""} {
        lassign $devs a b
        set nf [lindex $::D($a) 3]
        if {$nf % $unit || $nf != [lindex $::D($b) 3]} {error "pair $a $b: nf"}
        for {set i 0} {$i < $nf / $unit} {incr i} {
            set k0 [expr {$i * $unit}]
            lappend units {*}[expr {$i % 2 ? [list [list $b $unit $k0] [list $a $unit $k0]] \
                                           : [list [list $a $unit $k0] [list $b $unit $k0]]}]
        }
        lassign $piece p np
        set n [expr {[llength $units] / $np}]
        if {$n * $np != [llength $units]} {error "pair $a $b: $np pieces"}
        set units [lrange $units [expr {$p * $n}] [expr {($p + 1) * $n - 1}]]
        if {$p % 2} {set units [lreverse $units]}
    } else {
        set units [lmap u $devs {list $u [lindex $::D($u) 3] 0}]
    }
    # a dummy as wide as the finger beside it
    if {"d" in $grp} {
        lassign [lindex $units end] - nf k0
        set units [list [list DUMMY:[lindex $units 0 0] 1 [lindex $units 0 2]] {*}$units \
                        [list DUMMY:[lindex $units end 0] 1 [expr {$k0 + $nf - 1}]]]
    }
    return $units
}
proc unit_nets {u} {
    lassign $u name
    if {[string match DUMMY:* $name]} {return {}}
    lassign [lindex $::D($name) 4] nd - ns
    return [list $nd $ns]
}

#---- place units in x ---------------------------------------------------------------------
# cell: {place cell x dy orient} or {rect layer x1 dy1 x2 dy2}, dy from the row's
# diffusion bottom.  pin: {x dy dir net [flag]}: up: contact, down: gate; flag tap:
# a well tie strapped up to its net's track (a well that does not start the row);
# flag tie: a dummy's gate, which takes no track.
# seg: {well x0 x1 first}: one tie under each well.
set rowinfo {}
foreach row $rows {
    set well [lindex $row 0]
    set x [expr {([llength $rowinfo] ? $X0 : $XR) - $GAP}]   ;# last contact's x
    set prev {}                 ;# {kind w net} at the last contact
    set cells {}
    set pins {}
    set segs {}
    set seg [list $well {} 1]   ;# well, first contact x, ties at the spines
    set maxw 0
    # groups in order, a well switch closing the current segment
    set items {}
    foreach g [lrange $row 1 end] {
        if {[string index $g 0] eq "|"} {
            lappend items [list well [string range $g 1 end]]
        } elseif {"snake" in $g} {
            lappend items [list snake [lmap d $g {expr {$d eq "snake" ? [continue] : [dev $d]}}]]
        } else {
            # a unit in runs of equal finger width (runs of unequal width do not abut)
            foreach u [row_units $g] {
                lassign $u name nf k0
                set ws [lrange [lindex $::D([string map {DUMMY: {}} $name]) 1] $k0 [expr {$k0 + $nf - 1}]]
                set runs {}
                foreach fw $ws {
                    if {[llength $runs] && [lindex $runs end 1] == $fw} {
                        lset runs end 0 [expr {[lindex $runs end 0] + 1}]
                    } else {
                        lappend runs [list 1 $fw]
                    }
                }
                foreach r $runs {lappend items [list unit [list $name {*}$r]]}
            }
        }
    }
    for {set i 0} {$i < [llength $items]} {incr i} {
        lassign [lindex $items $i] what arg
        if {$what eq "well"} {
            lassign $seg sw sx0
            lappend segs [list $sw $sx0 [expr {$x + 0.3}] [lindex $seg 2]]
            set seg [list $arg {} 0]
            set x [expr {$x + $WGAP - $GAP}]
            set prev {}
            continue
        }
        if {$what eq "snake"} {
            # bar k (0 at the top) runs left to right when k is even
            set n [llength $arg]
            lassign $::D([lindex $arg 0]) kind w l
            set w [lindex $w 0]
            for {set k 1} {$k < $n} {incr k} {
                if {[lindex $::D([lindex $arg $k-1]) 4 1] ne [lindex $::D([lindex $arg $k]) 4 0]} {
                    error "snake: [lindex $arg $k-1] and [lindex $arg $k] not in series"
                }
            }
            lassign [res_cell $w $l $n] c dp pb
            # jumpers between heads in metal1 and metal2 (a head's metal2 alone is under M2.d)
            set hgt [expr {($n - 1) * $pb + $w}]
            set xl [expr {$x + $RGAP + $RPIN}]
            set xc [expr {$xl + $dp}]
            set xr [expr {$xc + $dp}]
            lappend cells [list place $c $xc [expr {$hgt / 2.0}] 90]
            for {set k 0} {$k < $n - 1} {incr k} {
                set hx [expr {$k % 2 ? $xl : $xr}]
                set y1 [expr {$hgt - $w / 2.0 - ($k + 1) * $pb - 0.23}]
                set y2 [expr {$hgt - $w / 2.0 - $k * $pb + 0.23}]
                lappend cells [list rect metal1 [expr {$hx - 0.145}] $y1 [expr {$hx + 0.145}] $y2] \
                              [list rect metal2 [expr {$hx - 0.185}] $y1 [expr {$hx + 0.185}] $y2]
            }
            # ends: the first bar's left head, the last bar's far head, each by a stub
            set ya [expr {$hgt - $w / 2.0}]
            set yb [expr {$w / 2.0}]
            set xa [expr {$xl - $RPIN}]
            set xb [expr {($n - 1) % 2 ? $xl - 2 * $RPIN : $xr + $RPIN}]
            lappend cells [list rect metal2 [expr {$xa - $h}] [expr {$ya - $h}] $xl [expr {$ya + $h}]] \
                          [list rect metal2 [expr {min($xb, $xr) - $h}] [expr {$yb - $h}] \
                                [expr {max($xb, $xr) + $h}] [expr {$yb + $h}]]
            lappend pins [list $xa $ya up [lindex $::D([lindex $arg 0]) 4 0]] \
                         [list $xb $yb up [lindex $::D([lindex $arg end]) 4 1]]
            if {[lindex $seg 1] eq ""} {lset seg 1 [expr {$x + $RGAP}]}
            set maxw [expr {max($maxw, $hgt)}]
            set x [expr {$xr + $RPIN}]
            set prev {}
            continue
        }
        lassign $arg name nf w
        set dummy [string match DUMMY:* $name]
        if {$dummy} {set name [string range $name 6 end]}
        lassign $::D($name) kind - l - nets
        set maxw [expr {max($maxw, $w)}]
        lassign $nets nd ng ns
        if {$dummy} {lassign [list [lindex $seg 0] [lindex $seg 0] [lindex $seg 0]] nd ng ns}
        lassign [mos_cell $kind $w $l $nf] c bx0 pitch gy0 pady
        # abut where the last contact carries one of our source/drain nets;
        # else start so that the last contact carries one of the next unit's
        lassign $prev pk pw pn
        if {$pk eq $kind && $pw == $w && $pn in [list $ns $nd]} {
            set first $pn
        } else {
            set first $ns
            set nxt [lindex $items $i+1]
            if {[lindex $nxt 0] eq "unit"} {
                set nn [unit_nets [lindex $nxt 1]]
                if {[llength $nn] == 0} {set nn [list [lindex $seg 0]]}
                set end_s [expr {$nf % 2 ? $nd : $ns}]
                if {$end_s ni $nn && [expr {$nf % 2 ? $ns : $nd}] in $nn} {set first $nd}
            }
            set x [expr {$x + $GAP}]
        }
        if {[lindex $seg 1] eq ""} {lset seg 1 $x}
        set other [expr {$first eq $ns ? $nd : $ns}]
        lappend cells [list place $c [expr {$x - $bx0}] [expr {-$gy0}] 0]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend pins [list [expr {$x + $k * $pitch}] [expr {$w / 2.0}] up \
                              [expr {$k % 2 ? $other : $first}]]
        }
        # a dummy's gates drop straight onto the row's tie
        for {set k 0} {$k < $nf} {incr k} {
            lappend pins [list [expr {$x + ($k + 0.5) * $pitch}] $pady down $ng \
                              {*}[expr {$dummy ? "tie" : ""}]]
        }
        # narrow devices: source/drain metal1 up to its minimum area, clear of the gate pads
        if {$w < 0.5} {
            set y1 [expr {max($w / 2.0 - 0.1, 0.07)}]
            for {set k 0} {$k <= $nf} {incr k} {
                set px [expr {$x + $k * $pitch}]
                lappend cells [list rect metal1 [expr {$px - 0.1}] $y1 [expr {$px + 0.1}] [expr {$y1 + 0.45}]]
            }
        }
        set x [expr {$x + $nf * $pitch}]
        set prev [list $kind $w [expr {$nf % 2 ? $other : $first}]]
    }
    lappend segs [list [lindex $seg 0] [lindex $seg 1] [expr {$x + 0.3}] [lindex $seg 2]]
    # a well that does not start the row: its tie reaches left of its first
    # contact, where an m2 strap climbs to its net's track above the row
    set segs2 {}
    foreach s $segs {
        lassign $s sw sx0 sx1 first
        if {!$first} {
            set xs [expr {$sx0 - 0.75}]
            lappend pins [list $xs [expr {-$TAPDY}] up $sw tap]
            set sx0 [expr {$xs - 0.35}]
        }
        lappend segs2 [list $sw $sx0 $sx1 $first]
    }
    lappend rowinfo [list $segs2 $cells [lsort -real -index 0 [lsort -unique $pins]] $maxw $x]
}

proc nets_of {pins dir} {
    set out {}
    foreach p $pins {
        lassign $p - - d n flag
        if {$d eq $dir && $flag ne "tie" && $n ni $out} {lappend out $n}
    }
    foreach l [lreverse $::lead] {
        lassign $l n ndir
        if {$ndir eq $dir && $n in $out} {set out [list $n {*}[lsearch -all -inline -exact -not $out $n]]}
    }
    foreach pair $::apart {
        lassign $pair a b
        if {$a ni $out || $b ni $out} continue
        set out [list $a {*}[lsearch -all -inline -exact -not $out $a]]
        set out [list {*}[lsearch -all -inline -exact -not $out $b] $b]
    }
    return $out
}

#---- rows and channels in y: channel k lies below row k ---------------------------------
# track: {net y row dir}: the pins of that row and direction land on it
set y 0.0
set tracks {}
set taps {}
set nrow [llength $rowinfo]
for {set k 0} {$k <= $nrow} {incr k} {
    if {$k > 0} {
        set y [expr {$rowtop + 0.7}]
        foreach n [nets_of [lindex $rowinfo $k-1 2] up] {
            lappend tracks [list $n $y [expr {$k - 1}] up]
            set y [expr {$y + $PIT}]
        }
    }
    if {$k == $nrow} break
    lassign [lindex $rowinfo $k] segs cells pins maxw
    foreach n [nets_of $pins down] {
        lappend tracks [list $n $y $k down]
        set y [expr {$y + $PIT}]
    }
    set ytap [expr {$y + 0.45}]
    set ybase($k) [expr {$ytap + $TAPDY}]
    set rowtop [expr {$ybase($k) + $maxw}]
    set ytop($k) $rowtop
    foreach s $segs {
        lassign $s sw sx0 sx1 first
        lappend taps [list $sw $ytap $sx0 $sx1 $rowtop $first]
    }
}

# each channel's tracks, bottom to top, into the log
foreach t $tracks {lappend CH([lindex $t 2]/[lindex $t 3]) [lindex $t 0]}
foreach k [lsort [array names CH]] {puts "kavs_core: row $k tracks: $CH($k)"}

#---- devices ----------------------------------------------------------------------------
for {set k 0} {$k < $nrow} {incr k} {
    foreach c [lindex $rowinfo $k 1] {
        if {[lindex $c 0] eq "rect"} {
            lassign $c - layer x1 dy1 x2 dy2
            rect $layer $x1 [expr {$ybase($k) + $dy1}] $x2 [expr {$ybase($k) + $dy2}]
        } else {
            lassign $c - cell cx dy orient
            place $cell $cx [expr {$ybase($k) + $dy}] $orient
        }
    }
}

#---- spines: one a net, left of the rows ------------------------------------------------
set nets {}
foreach t [concat $tracks $taps] {
    if {[lindex $t 0] ni $nets} {lappend nets [lindex $t 0]}
}
set nets [concat [lmap n $low {expr {$n in $nets ? $n : [continue]}}] \
                 [lmap n $nets {expr {$n in [concat $low $near] ? [continue] : $n}}] \
                 [lmap n $near {expr {$n in $nets ? $n : [continue]}}]]
foreach n $nets {set SX($n) [expr {0.6 + [lsearch $nets $n] * $PIT}]}
if {([llength $nets] - 1) * $PIT + 0.6 + 1.5 > $X0} {error "spines reach the rows: raise X0"}
if {([llength $low] - 1) * $PIT + 0.6 + 1.5 > $XR} {error "low spines reach the bottom row: raise XR"}

#---- tracks (m3) and straps (m2) ----------------------------------------------------------
foreach t $tracks {
    lassign $t n yt k dir
    set xmax $SX($n)
    foreach p [lindex $rowinfo $k 2] {
        lassign $p px dy pdir pn flag
        if {$pn ne $n || $pdir ne $dir} continue
        set py [expr {$ybase($k) + $dy}]
        # up: from the contact's own via, clear of the gate pads
        if {$dir eq "up"} {
            rect metal2 [expr {$px - $h}] $py [expr {$px + $h}] [expr {$yt + $h}]
        } else {
            rect metal2 [expr {$px - $h}] [expr {$yt - $h}] [expr {$px + $h}] $py
        }
        if {$flag eq "tap"} {place $v12 $px $py}
        place $v23 $px $yt
        set xmax [expr {max($xmax, $px)}]
    }
    rect metal3 [expr {$SX($n) - $h}] [expr {$yt - $h}] [expr {$xmax + $h}] [expr {$yt + $h}]
    place $v23 $SX($n) $yt
    lappend SY($n) $yt
}

#---- dummies' gates: m2 down to the tie, via there ---------------------------------------
for {set k 0} {$k < $nrow} {incr k} {
    foreach p [lindex $rowinfo $k 2] {
        lassign $p px dy - - flag
        if {$flag ne "tie"} continue
        set ytap [expr {$ybase($k) - $TAPDY}]
        rect metal2 [expr {$px - $h}] $ytap [expr {$px + $h}] [expr {$ybase($k) + $dy}]
        place $v12 $px $ytap
    }
}

#---- ties: substrate under NMOS rows, n-well under PMOS rows ----------------------------
# the first well of a row is tied by metal1 to its net's spine
foreach t $taps {
    lassign $t n ytap x0 x1 rowtop first
    box $x0 [expr {$ytap - 0.08}] $x1 [expr {$ytap + 0.08}]
    if {$n eq "VSS"} {
        sg13g2::subconn_draw
    } else {
        paint nsc
        box grow c 0.07
        paint nsd
        rect nwell [expr {$x0 - 0.6}] [expr {$ytap - 0.5}] [expr {$x1 + 0.6}] [expr {$rowtop + 0.5}]
    }
    if {$first} {
        rect metal1 [expr {$SX($n) - $h}] [expr {$ytap - $h}] [expr {$x1 + 0.05}] [expr {$ytap + $h}]
        place $v12 $SX($n) $ytap
        lappend SY($n) $ytap
    } else {
        rect metal1 [expr {$x0 - 0.05}] [expr {$ytap - $h}] [expr {$x1 + 0.05}] [expr {$ytap + $h}]
    }
}

#---- spines, each labelled below its lowest via; ports numbered as kavs_core's --------------
# inner nets are labelled too (XF_fa ...): signoff's extracted netlist names them
# xf_fa ..., and under a layout fault only labelled nets keep their names
foreach n $nets {
    set ys [lsort -real $SY($n)]
    set y1 [expr {[lindex $ys 0] - 1.2}]
    if {$n ni $low && $y1 - $h < $ytop(0) + 0.3} {error "spine $n reaches the bottom row: add it to low"}
    rect metal2 [expr {$SX($n) - $h}] [expr {$y1 - $h}] [expr {$SX($n) + $h}] [expr {[lindex $ys end] + $h}]
    box [expr {$SX($n) - $h}] [expr {$y1 - $h}] [expr {$SX($n) + $h}] [expr {$y1 + 0.45}]
    label $n c metal2
    if {$n in $ports} {
        select clear
        select area label
        port make [expr {[lsearch $ports $n] + 1}]
        select clear
    }
}

#---- write ------------------------------------------------------------------------------
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "kavs_core: size %.2f x %.2f um" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
catch {cellname delete (UNNAMED)}
save kavs_core
writeall force
set gds kavs_core.gds
if {[info exists env(KAVS_GDS)]} {set gds $env(KAVS_GDS)}
gds write $gds
puts "kavs_core: written $gds"
quit -noprompt
