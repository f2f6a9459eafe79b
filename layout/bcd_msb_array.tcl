# ----------------------------------------------------------------------------
# bcd_msb_array.tcl: MSB and reference source array, drawn
# ----------------------------------------------------------------------------
# All dimensions in um. x = 0 is the centre of the S channel, y = 0 the
# horizontal centre line of the main source array (its ground centroid).

snap internal
set top bcd_msb_array

# ---------------------------------------------------------------- pitches
set P      3.5      ;# row pitch
set YG     1.12     ;# gate contacts (and the m2 gate track) above the row line
set YT     0.45     ;# m2 track T
set YB    -0.75     ;# m2 track B
set YR    -1.75     ;# p-tap rail (m1) and the rail-level m2 stubs
set TW     0.40     ;# m2 track width
set GAP    0.30     ;# diffusion gap between two devices of a row
# columns, as distance u from the channel centre (left side x = -u)
set CH     12.2     ;# channel half width
set UN     13.4     ;# N bit switch centre
set UG     14.3     ;# switch gate via stack
set UPO    16.75    ;# P bit switch, outer edge (its VDD strip 0.325 inside)
set UVDD   16.425   ;# VDD line and taps over the P switches' outer strips
set NW0    14.5     ;# nwell of the P switches
set NW1    16.85
set C2IN   17.4     ;# cascode column C2, inner edge
set C2W    12.93    ;# 16 fingers of l = 0.5
set C3IN   [expr {$C2IN + $C2W + 1.0}]
# S lines in the channel: S0..S7 left of VBN, S8..S15 right of it
proc sx {k} { expr {($k - 7.5) * 1.2 + ($k < 8 ? -0.8 : 0.8)} }
# reference trim rows on the left reach S15 by a second line, left of S0
proc sxs {k s} { expr {$k == 15 && $s < 0 ? -11.0 : [sx $k]} }

# ---------------------------------------------------------------- painting
proc um {v} { return [expr {round($v / 0.005)}] }
proc setbox {x0 y0 x1 y1} {
    box values [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] \
               [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
}
proc rect {layer x0 y0 x1 y1} { setbox $x0 $y0 $x1 $y1; paint $layer }
proc cbox {x y w h} {
    setbox [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}
proc v1 {x y} { cbox $x $y 0.26 0.26; sky130::via1_draw }
proc v2 {x y} { cbox $x $y 0.28 0.28; sky130::via2_draw }
proc v3 {x y} { cbox $x $y 0.32 0.32; sky130::via3_draw }
proc v4 {x y} { cbox $x $y 1.18 1.18; sky130::via4_draw }
proc vline {layer x y0 y1 w} { rect $layer [expr {$x - $w/2.0}] $y0 [expr {$x + $w/2.0}] $y1 }
proc hline {layer y x0 x1 w} { rect $layer $x0 [expr {$y - $w/2.0}] $x1 [expr {$y + $w/2.0}] }
proc pin {name layer x y idx} {
    cbox $x $y 0.1 0.1
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $idx
}

# ---------------------------------------------------------------- devices
# One subcell a size, drawn by the kit's generator with the gate contact on
# top only; its strips and gate contacts are read back from the saved cell.
array set DEV {}
proc device {type w l nf} {
    global DEV
    set name [string map {. p} "bcd_${type}_w${w}_l${l}_nf${nf}"]
    if {[info exists DEV($name)]} { return $name }
    load $name -force
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
           [list w $w l $l nf $nf m 1 guard 0 botc 0 topc 1]]
    sky130::sky130_fd_pr__${type}_01v8_draw $p
    select top cell
    set bb [box values]
    save $name
    set strips {}; set gates {}; set layer ""
    set f [open $name.mag]
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} continue
        set r [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        if {$layer eq "ndiffc" || $layer eq "pdiffc"} { lappend strips $r }
        if {$layer eq "polycont"} { lappend gates $r }
    }
    close $f
    set strips [lsort -real -index 0 $strips]
    set gates [lsort -real -index 0 $gates]
    set DEV($name) [dict create bb [lmap v $bb {expr {$v*0.005}}] \
        strips $strips gates $gates]
    return $name
}

# ---------------------------------------------------------------- rows
# A row's m2 tracks collect net segments; they are painted when the row is
# done, and two nets on one track may not meet.
proc seg {trk net x} {
    global TRK
    if {![info exists TRK($trk,$net)]} { set TRK($trk,$net) [list $x $x]; return }
    lassign $TRK($trk,$net) a b
    set TRK($trk,$net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}

# Place device spec {type w l nf gate netE trkE netO trkO} with its inner
# bbox edge at distance u from the channel centre, on side s (-1 left, +1
# right), in the row whose line is at y. Strips are numbered from the inner
# end: even strips take netE, odd strips netO. A track is T or B (m2 via),
# R (m1 down to the VSS rail) or D (m1 down to a via at rail level).
# Returns the outer edge distance.
proc place {spec s u y} {
    global DEV YG YT YB YR TOP
    lassign $spec type w l nf gate netE trkE netO trkO
    set name [device $type $w $l $nf]
    set d $DEV($name)
    lassign [dict get $d bb] bx0 by0 bx1 by1
    set wid [expr {$bx1 - $bx0}]
    # origin so that the inner edge lies at u and the gate contacts at y + YG
    set g0 [lindex [dict get $d gates] 0]
    set gyc [expr {([lindex $g0 1] + [lindex $g0 3]) / 2.0}]
    set oy [expr {$y + $YG - $gyc}]
    if {$s < 0} { set ox [expr {-$u - $bx1}] } else { set ox [expr {$u - $bx0}] }
    load $TOP
    box values [um [expr {$ox + $bx0}]] [um [expr {$oy + $by0}]] \
               [um [expr {$ox + $bx0}]] [um [expr {$oy + $by0}]]
    getcell $name
    # strips
    set strips [dict get $d strips]
    set ns [llength $strips]
    for {set j 0} {$j < $ns} {incr j} {
        lassign [lindex $strips $j] cx0 cy0 cx1 cy1
        set xs [expr {$ox + ($cx0 + $cx1) / 2.0}]
        set st [expr {$oy + $cy1 + 0.06}]
        set sb [expr {$oy + $cy0 - 0.06}]
        set k [expr {$s < 0 ? $ns - 1 - $j : $j}]
        if {$k % 2 == 0} { set net $netE; set trk $trkE } else { set net $netO; set trk $trkO }
        switch $trk {
            T { set yv [expr {$y + $YT}] }
            B { set yv [expr {$y + $YB}] }
            R - D { set yv [expr {$y + $YR}] }
        }
        if {$yv - 0.18 < $sb} { vline m1 $xs [expr {$yv - 0.13}] $st 0.23 }
        if {$yv + 0.18 > $st} { vline m1 $xs $sb [expr {$yv + 0.13}] 0.23 }
        if {$trk eq "T" || $trk eq "B" || $trk eq "D"} {
            v1 $xs $yv
            if {$trk ne "D"} { seg $trk $net $xs }
        }
        if {$trk eq "D"} { seg D $net $xs }
    }
    # gate contacts joined by an m1 bar
    set gl [dict get $d gates]
    set gx0 [expr {$ox + [lindex [lindex $gl 0] 0] - 0.06}]
    set gx1 [expr {$ox + [lindex [lindex $gl end] 2] + 0.06}]
    hline m1 [expr {$y + $YG}] $gx0 $gx1 0.23
    if {$gate eq "VSS"} {
        # dummy: gate bar tied down to the outermost strip
        set j [expr {$s < 0 ? 0 : $ns - 1}]
        lassign [lindex $strips $j] cx0 cy0 cx1 cy1
        set xs [expr {$ox + ($cx0 + $cx1) / 2.0}]
        set xe [expr {$s < 0 ? $gx0 + 0.3 : $gx1 - 0.3}]
        rect m1 [expr {$xs + 0.115 * $s}] [expr {$oy + $cy1}] $xe [expr {$y + $YG + 0.115}]
    } elseif {$gate ne "-"} {
        foreach g $gl {
            set xg [expr {$ox + ([lindex $g 0] + [lindex $g 2]) / 2.0}]
            v1 $xg [expr {$y + $YG}]
            seg G $gate $xg
        }
    }
    return [expr {$u + $wid}]
}

# paint the collected tracks of a row; return their extents by net
proc tracks {y} {
    global TRK YT YB YR YG TW
    set out {}
    foreach trk {T B G D} yo [list $YT $YB $YG $YR] {
        set segs {}
        foreach key [array names TRK "$trk,*"] {
            set net [lindex [split $key ,] 1]
            lassign $TRK($key) a b
            foreach s2 $segs {
                lassign $s2 n2 a2 b2
                if {$a < $b2 + 0.5 && $a2 < $b + 0.5} {
                    error "row at $y: nets $net and $n2 meet on track $trk"
                }
            }
            lappend segs [list $net $a $b]
            set w [expr {$trk eq "G" ? 0.36 : $TW}]
            hline m2 [expr {$y + $yo}] [expr {$a - 0.18}] [expr {$b + 0.18}] $w
            dict set out $trk,$net [list $a $b]
        }
    }
    array unset TRK
    return $out
}

# VSS rail: a p-tap strip with m1 over it, from u0 to u1 on side s
proc rail {s u0 u1 y} {
    global YR
    set x0 [expr {$s * $u0}]; set x1 [expr {$s * $u1}]
    set yr [expr {$y + $YR}]
    rect psd $x0 [expr {$yr - 0.205}] $x1 [expr {$yr + 0.205}]
    set xa [expr {min($x0,$x1) + 0.12}]; set xb [expr {max($x0,$x1) - 0.12}]
    rect psc $xa [expr {$yr - 0.085}] $xb [expr {$yr + 0.085}]
    rect li [expr {$xa - 0.08}] [expr {$yr - 0.085}] [expr {$xb + 0.08}] [expr {$yr + 0.085}]
    rect mcon $xa [expr {$yr - 0.085}] $xb [expr {$yr + 0.085}]
    hline m1 $yr [expr {$xa - 0.08}] [expr {$xb + 0.08}] 0.5
}

# ---------------------------------------------------------------- floorplan
# Rows from the top, r = 0 .. NROW-1, row line at y(r); row r's rail lies at
# (16 - r) P, so the centre line y = 0 falls between rows 16 and 17.
#   r = 0, 33       dummy rows of the main array
#   r = 1 .. 32     main rows: upper u = 15 .. 0, lower u = 0 .. 15
#   r = 34 ..       trim rows, then one dummy row
proc yrow {r} { global P YR; expr {(16 - $r) * $P - $YR} }

set TOP $top
load $TOP -force

# Common centroid: cell k lies in the upper and the lower main row at the
# same distance u from the centre line, one segment each side of the
# channel. The reference sits nearest the centroid; the others alternate.
set ORDER {15 0 14 1 13 2 12 3 11 4 10 5 9 6 8 7}
set UOUT [expr {$C3IN + 145.0}]

# device specs: {type w l nf gate netE trkE netO trkO}
proc dummy {w nf} { list nfet $w 8 $nf VSS VSS R VSS R }

# one side of a main row: cascode, source segment, dummy fill to the ring
proc main_side {s y k n} {
    global C2IN C3IN GAP
    set t [expr {$s < 0 ? "L" : "R"}]
    place [list nfet 2 0.5 $n VBC_$t S$k B x$t T] $s $C2IN $y
    set uo [place [list nfet 2 8 $n VBN_$t VSS R x$t T] $s $C3IN $y]
    place [dummy 2 [expr {17 - $n}]] $s [expr {$uo + $GAP}] $y
    # S runs on track B across the channel to the other side's cascode
    seg B S$k [expr {$s * 1.0}]
}

# one side of a trim row: devices in C3 (inner first) and C2, and the bit
# switches {wn wp} when tb is a control net
proc trim_side {s y c3 c2 tb k w sw} {
    global C2IN C3IN GAP UN UPO UVDD UG YG YT YR UOUT TBLINES
    set u $C3IN
    set used 0
    foreach d $c3 { set u [expr {[place $d $s $u $y] + $GAP}]; incr used [lindex $d 3] }
    place [dummy $w [expr {17 - $used}]] $s $u $y
    set u $C2IN
    foreach d $c2 { set u [expr {[place $d $s $u $y] + $GAP}] }
    if {$tb eq ""} return
    set t [expr {$s < 0 ? "L" : "R"}]
    set a [lindex [lindex $c2 end] 5]
    lassign $sw wn wp
    # P switch (off: current to VDD), l = 0.5, outer edge at UPO. Above
    # w = 1.68 it is two fingers, VDD outside: a taller one would cross the
    # rail. The outer strip is always VDD, under the VDD line.
    set nfp [expr {$wp > 1.68 ? 2 : 1}]
    set wpf [expr {$wp / $nfp}]
    set dp [device pfet $wpf 0.5 $nfp]
    lassign [dict get $::DEV($dp) bb] px0 - px1
    if {abs(($px1 - [lindex [dict get $::DEV($dp) strips] end 2] + 0.085) - ($UPO - $UVDD)) > 0.001} {
        error "P switch w=$wp: its outer strip misses the VDD line"
    }
    if {$nfp == 1} { set pe [list $a B VDD_$t D] } else { set pe [list VDD_$t D $a B] }
    place [list pfet $wpf 0.5 $nfp - {*}$pe] $s [expr {$UPO - ($px1 - $px0)}] $y
    # N switch (on: current to S)
    set dn [device nfet $wn 0.15 1]
    set hn [expr {([lindex [dict get $::DEV($dn) bb] 2] - [lindex [dict get $::DEV($dn) bb] 0]) / 2.0}]
    set sn [expr {$k == 15 && $s < 0 ? "S15L" : "S$k"}]
    place [list nfet $wn 0.15 1 - $sn D $a B] $s [expr {$UN - $hn}] $y
    seg D $sn [sxs $k $s]
    # gates: one m1 bar, a via stack to the m4 control line
    hline m1 [expr {$y + $YG}] [expr {$s * ($UN - 0.1)}] [expr {$s * ($UPO - 0.6)}] 0.23
    set xg [expr {$s * $UG}]
    v1 $xg [expr {$y + $YG}]; v2 $xg [expr {$y + $YG}]; v3 $xg [expr {$y + $YG}]
    cbox $xg [expr {$y + $YG}] 0.5 0.5; paint m3
    # a p-tap beside the N switch: the nwell column parts it from the rails
    cbox [expr {$s * ($UN + 0.6)}] [expr {$y - 1.35}] 0.41 0.41; paint psd
    cbox [expr {$s * ($UN + 0.6)}] [expr {$y - 1.35}] 0.17 0.17; paint psc
    cbox [expr {$s * ($UN + 0.6)}] [expr {$y - 1.35}] 0.17 0.33; paint li
    rect m4 [expr {$xg - 0.2}] [expr {$y + $YT - 0.2}] [expr {$xg + 0.2}] [expr {$y + $YG + 0.2}]
    hline m4 [expr {$y + $YT}] $xg [expr {$s * $UOUT}] 0.4
    lappend TBLINES [list $tb [expr {$s * ($UOUT - 0.3)}] [expr {$y + $YT}]]
}

# The reference trim as the schematic has it: for each bit, its series
# stack (devices XU<b>a, XU<b>b, .. or XU<b>_0, XU<b>_1, ..) and their m.
# The rows hold w = 1.4, l = 8 stacks only: any other size stops the build.
proc read_trim7 {file} {
    set f [open $file]; set text [read $f]; close $f
    if {![regexp {\.subckt bcd_trim7 [^\n]*\n(.*?)\.ends bcd_trim7} $text -> body]} {
        error "no bcd_trim7 in $file"
    }
    set stacks {}
    for {set b 0} {$b < 7} {incr b} {
        set ms {}
        foreach line [split $body \n] {
            if {[regexp "^XU${b}(_\\d+|\[a-z\]) " $line]} {
                set m 1
                regexp {\sm=(\d+)} $line -> m
                if {![regexp {\sw=1\.4\s} $line] || ![regexp {\sl=8\s} $line]} {
                    error "bcd_trim7 bit $b: a stack device is not w=1.4 l=8; the rows cannot hold it"
                }
                lappend ms $m
            }
        }
        if {[llength $ms] < 2} { error "bcd_trim7 bit $b: stack of [llength $ms]" }
        if {[llength [lsort -unique $ms]] != 1} { error "bcd_trim7 bit $b: levels of unequal m" }
        lappend stacks [list [llength $ms] [lindex $ms 0]]
    }
    return $stacks
}

# The bit switches of a trim as the schematic has them: bit (0.., R) ->
# {wn wp}, NMOS XS<b> at l = 0.15, PMOS XP<b> at l = 0.5. Switch column C1
# holds an NMOS up to w = 1.68 and a PMOS up to 3.36 (two fingers).
proc read_switches {file cell} {
    set f [open $file]; set text [read $f]; close $f
    if {![regexp "\\.subckt $cell \[^\n\]*\n(.*?)\\.ends $cell" $text -> body]} {
        error "no $cell in $file"
    }
    set sw {}
    foreach line [split $body \n] {
        if {![regexp {^X([SP])(\d|R) } $line -> kind b]} continue
        if {![regexp {\sw=([0-9.]+)\s} $line -> w] || ![regexp {\sl=([0-9.]+)\s} $line -> l]} {
            error "$cell X$kind$b: no w or l"
        }
        if {[regexp {\sm=} $line]} { error "$cell X$kind$b: a switch with m" }
        set lw [expr {$kind eq "S" ? 0.15 : 0.5}]
        set wmax [expr {$kind eq "S" ? 1.68 : 3.36}]
        if {$l != $lw || $w > $wmax} {
            error "$cell X$kind$b: w=$w l=$l; the switch column holds l=$lw up to w=$wmax"
        }
        dict set sw $b [expr {$kind eq "S" ? 0 : 1}] $w
    }
    dict for {b d} $sw {
        if {[dict size $d] != 2} { error "$cell bit $b: no switch pair" }
        dict set sw $b [list [dict get $d 0] [dict get $d 1]]
    }
    return $sw
}

# rows of a stack of depth d, m fingers a level, level 0 first: one level a
# row (16-finger parts above 16); n_i joins level i and i+1 on track T or B,
# alternating so that the last level's c lies on T; nets over several rows
# are strapped; the last level sits beside its cascode
proc stack_rows {t k b d m tb sw} {
    set rows {}
    set parts [expr {($m + 15) / 16}]
    set nf [expr {$m / $parts}]
    for {set i 0} {$i < $d} {incr i} {
        set out [expr {$i == $d - 1 ? "c${b}_$k$t" : "n${b}_${i}_$k$t"}]
        set to [expr {($d - 1 - $i) % 2 ? "B" : "T"}]
        if {$i == 0} { set in VSS; set ti R } else {
            set in n${b}_[expr {$i - 1}]_$k$t; set ti [expr {$to eq "T" ? "B" : "T"}]
        }
        # the net between the last two levels joins the head to the tail
        set jump {}
        if {$i > 0} { lappend jump [expr {$i == $d - 1 ? "L" : "n"}]$ti $in }
        if {$i < $d - 1} { lappend jump [expr {$i == $d - 2 ? "L" : "n"}]$to $out }
        for {set p 0} {$p < $parts} {incr p} {
            set c3 [list [list nfet 1.4 8 $nf VBN_$t $out $to $in $ti]]
            if {$i < $d - 1} { lappend rows [list $c3 {} "" {} $jump]; continue }
            set last [expr {$p == $parts - 1}]
            lappend rows [list $c3 [list [list nfet 1.4 0.5 $nf VBC_$t a${b}_$k$t B c${b}_$k$t T]] \
                               [expr {$last ? $tb : ""}] $sw \
                               [concat $jump [list c c${b}_$k$t a a${b}_$k$t]]]
        }
    }
    return $rows
}

# rows of one trim: list of {c3 c2 tb sw jump}; sws holds its switches
proc trim_rows {s k bits tbnames sws} {
    set t [expr {$s < 0 ? "L" : "R"}]
    set rows {}
    set w 1.4
    for {set b [expr {$bits - 1}]} {$b >= 0} {incr b -1} {
        set nb [expr {1 << $b}]
        set n n${b}_$k$t; set c c${b}_$k$t; set a a${b}_$k$t
        set tb [lindex $tbnames $b]
        set sw [dict get $sws $b]
        if {$nb <= 8} {
            lappend rows [list [list [list nfet $w 8 $nb VBN_$t $c T $n B] \
                                     [list nfet $w 8 $nb VBN_$t VSS R $n B]] \
                               [list [list nfet $w 0.5 $nb VBC_$t $a B $c T]] $tb $sw {}]
        } else {
            set parts [expr {$nb / 16}]
            for {set i 0} {$i < $parts} {incr i} {
                lappend rows [list [list [list nfet $w 8 16 VBN_$t VSS R $n B]] {} "" {} [list n $n]]
            }
            for {set i 0} {$i < $parts} {incr i} {
                set last [expr {$i == $parts - 1}]
                lappend rows [list [list [list nfet $w 8 16 VBN_$t $c T $n B]] \
                                   [list [list nfet $w 0.5 16 VBC_$t $a B $c T]] \
                                   [expr {$last ? $tb : ""}] $sw \
                                   [list n $n c $c a $a]]
            }
        }
    }
    # rounding unit: four devices in series, then its cascode
    set r [lindex $tbnames end]
    lappend rows [list [list [list nfet $w 8 1 VBN_$t cR_$k$t T r3_$k$t B] \
                             [list nfet $w 8 1 VBN_$t r3_$k$t B r2_$k$t T] \
                             [list nfet $w 8 1 VBN_$t r2_$k$t T r1_$k$t B] \
                             [list nfet $w 8 1 VBN_$t r1_$k$t B VSS R]] \
                       [list [list nfet $w 0.5 1 VBC_$t aR_$k$t B cR_$k$t T]] $r [dict get $sws R] {}]
    return $rows
}

# ---------------------------------------------------------------- the rows
set TBLINES {}
array set JUMP {}
set r 0
# top dummy row
foreach s {-1 1} { place [dummy 2 17] $s $C3IN [yrow $r] }
set ROWKIND($r) dummy
# main rows
for {set i 0} {$i < 32} {incr i} {
    incr r
    set u [expr {$i < 16 ? 15 - $i : $i - 16}]
    set k [lindex $ORDER $u]
    set y [yrow $r]
    # segment sizes: an MSB cell's 14-unit segment turns round the quadrants
    if {$k == 15} { set n {11 11 11 11} } else {
        set n {15 15 15 15}; lset n [expr {$k % 4}] 14
    }
    set q [expr {($i < 16 ? 0 : 2)}]
    main_side -1 $y $k [lindex $n $q]
    main_side  1 $y $k [lindex $n [expr {$q + 1}]]
    set EXT($r) [tracks $y]
    lappend STOP($k) [expr {$y + $YB}]
    set ROWKIND($r) main
}
incr r
foreach s {-1 1} { place [dummy 2 17] $s $C3IN [yrow $r] }
set ROWKIND($r) dummy
set RMAIN $r

# trim rows: cells 0..7 left, 8..14 right (S0..S7 lie left of VBN); the
# reference trim's bits go, largest first, to the shorter side
set ROOT [file normalize [file join [file dirname [info script]] ..]]
set TRIMF [file join $ROOT cells bcd_trim.spice]
set STACKS [read_trim7 $TRIMF]
set SW5 [read_switches $TRIMF bcd_trim5]
set SW7 [read_switches $TRIMF bcd_trim7]
puts "bcd_trim7 stacks (depth, m): $STACKS"
puts "switches {wn wp}: bcd_trim5 $SW5; bcd_trim7 $SW7"
set LROWS {}; set RROWS {}
for {set k 0} {$k < 15} {incr k} {
    set s [expr {$k < 8 ? -1 : 1}]
    set tb {}
    for {set b 0} {$b < 5} {incr b} { lappend tb TM[expr {5 * $k + $b}] }
    lappend tb RND$k
    foreach row [trim_rows $s $k 5 $tb $SW5] {
        if {$s < 0} { lappend LROWS [list $k {*}$row] } else { lappend RROWS [list $k {*}$row] }
    }
}
# A reference trim bit as a head, its last level beside the cascodes with
# the switches in its top row, and a tail, the other levels. The heads lie
# next to the main array and the tails below the MSB trims, so that the S15
# lines end a few rows into the band.
proc ref_block {s b} {
    global STACKS SW7
    set t [expr {$s < 0 ? "L" : "R"}]
    set k 15
    if {$b == 7} {
        # rounding unit: the last row of trim_rows
        return [list [lrange [trim_rows $s $k 0 {RND15} $SW7] end end] {}]
    }
    lassign [lindex $STACKS $b] d m
    set rows [lreverse [stack_rows $t $k $b $d $m TR$b [dict get $SW7 $b]]]
    set parts [expr {($m + 15) / 16}]
    return [list [lrange $rows 0 $parts-1] [lrange $rows $parts end]]
}
# sides: each bit, largest first, to the shorter side; on a side the heads
# go in order of size, the largest last, and the tails in the same order
set side(L) {}; set side(R) {}
set nrows(L) [llength $LROWS]; set nrows(R) [llength $RROWS]
set blocks {}
for {set b 0} {$b <= 7} {incr b} {
    lassign [ref_block 1 $b] h tl
    lappend blocks [list $b [expr {[llength $h] + [llength $tl]}] [llength $h]]
}
foreach blk [lsort -integer -decreasing -index 1 $blocks] {
    set t [expr {$nrows(L) < $nrows(R) ? "L" : "R"}]
    lappend side($t) $blk
    incr nrows($t) [lindex $blk 1]
}
foreach t {L R} s {-1 1} {
    set heads {}; set tails {}
    foreach blk [lsort -integer -increasing -index 2 $side($t)] {
        lassign [ref_block $s [lindex $blk 0]] h tl
        foreach row $h { lappend heads [list 15 {*}$row] }
        foreach row $tl { lappend tails [list 15 {*}$row] }
    }
    if {$t eq "L"} { set LROWS [concat $heads $LROWS $tails] } else {
        set RROWS [concat $heads $RROWS $tails]
    }
}
set NTRIM [expr {max([llength $LROWS], [llength $RROWS])}]
set RTRIM0 [expr {$RMAIN + 1}]
for {set i 0} {$i < $NTRIM} {incr i} {
    set r [expr {$RTRIM0 + $i}]
    set y [yrow $r]
    foreach s {-1 1} rows [list $LROWS $RROWS] {
        if {$i >= [llength $rows]} { place [dummy 1.4 17] $s $C3IN $y; continue }
        lassign [lindex $rows $i] k c3 c2 tbn sw jump
        trim_side $s $y $c3 $c2 $tbn $k 1.4 $sw
        foreach {kind net} $jump { lappend JUMP($kind,$net) $y }
    }
    set ext [tracks $y]
    set EXT($r) $ext
    foreach key [dict keys $ext] {
        if {[regexp {^D,S(\d+L?)$} $key -> k]} { lappend STOP($k) [expr {$y + $YR}] }
    }
    set ROWKIND($r) trim
}
incr r
foreach s {-1 1} { place [dummy 1.4 17] $s $C3IN [yrow $r] }
set ROWKIND($r) dummy
set NROW [expr {$r + 1}]
set RLAST $r
load $TOP

# ---------------------------------------------------------------- VSS
# a rail under every row; m3 lines over the source columns tie the rails
# and meet m5 straps on every other row, fed from both ends of the array
set YTOP [expr {[yrow 0] + $YR}]
set YBOT [expr {[yrow $RLAST] + $YR}]
set YPIN [expr {$YTOP + 5.0}]
set VSSU {}
for {set i 0} {$i <= 16} {incr i} { lappend VSSU [expr {$C3IN + 4.29 + 8.29 * $i}] }
for {set r 0} {$r < $NROW} {incr r} {
    set y [yrow $r]
    foreach s {-1 1} {
        rail $s $C2IN $UOUT $y
        foreach u $VSSU {
            v1 [expr {$s * $u}] [expr {$y + $YR}]; v2 [expr {$s * $u}] [expr {$y + $YR}]
            if {$r % 2 == 1} {
                v3 [expr {$s * $u}] [expr {$y + $YR}]; v4 [expr {$s * $u}] [expr {$y + $YR}]
            }
        }
    }
    if {$r % 2 == 1} { hline m5 [expr {$y + $YR}] [expr {-$UOUT}] $UOUT 2.5 }
}
foreach s {-1 1} {
    foreach u $VSSU { vline m3 [expr {$s * $u}] $YBOT $YTOP 1.0 }
    # edge bars: the level above feeds VSS here, on both sides
    vline m5 [expr {$s * ($UOUT + 2.0)}] [expr {$YBOT - 1.25}] [expr {$YTOP + 1.25}] 4.0
}

# ---------------------------------------------------------------- VBN, VBC
# land a via2 from the m3 line at x on the m2 segment of net on track trk of
# row r, if the segment passes under x
proc land {r trk net x} {
    global EXT YT YB YG YR
    if {![info exists EXT($r)] || ![dict exists $EXT($r) $trk,$net]} { return 0 }
    lassign [dict get $EXT($r) $trk,$net] a b
    if {$x < $a - 0.05 || $x > $b + 0.05} { return 0 }
    set yo [dict get {T 0.45 B -0.75 G 1.12 D -1.75} $trk]
    v2 $x [expr {[yrow $r] + $yo}]
    return 1
}

# VBN comes down the channel to the centre line, where an m4 line feeds the
# gate lines over both halves: the gates see the ground of the centroid.
set VBNU {}
foreach i {0 4 8 12} { lappend VBNU [expr {[lindex $VSSU $i] + 2.2}] }
foreach s {-1 1} t {L R} {
    foreach u $VBNU {
        set x [expr {$s * $u}]
        set n 0
        for {set r 1} {$r < $RLAST} {incr r} { incr n [land $r G VBN_$t $x] }
        if {$n == 0} { error "VBN line at $x lands nowhere" }
        vline m3 $x [yrow $RLAST] [expr {[yrow 1] + $YG + 0.3}] 0.5
        v3 $x 0
    }
    # VBC: one line over the inner end of the cascode column
    set x [expr {$s * ($C2IN + 0.54)}]
    for {set r 1} {$r < $RLAST} {incr r} { land $r G VBC_$t $x }
    vline m3 $x [expr {[yrow [expr {$RLAST - 1}]] + $YG}] $YPIN 0.5
    v3 $x [expr {$YPIN - 1.5}]
}
hline m4 0 [expr {-[lindex $VBNU end] - 0.3}] [expr {[lindex $VBNU end] + 0.3}] 0.6
vline m3 0 -0.3 $YPIN 0.5
v3 0 0
hline m4 [expr {$YPIN - 1.5}] [expr {-$C2IN - 0.84}] [expr {$C2IN + 0.84}] 0.6

# ---------------------------------------------------------------- S lines
for {set k 0} {$k < 16} {incr k} {
    set x [sx $k]
    set n 0
    for {set r 1} {$r < $RLAST} {incr r} { incr n [land $r B S$k $x]; incr n [land $r D S$k $x] }
    # each line runs from the pin down to its lowest stub, no further
    set ylo [expr {[tcl::mathfunc::min {*}$STOP($k)] - 0.2}]
    if {$k == 15} {
        set n2 0
        for {set r 1} {$r < $RLAST} {incr r} { incr n2 [land $r D S15L [sxs 15 -1]] }
        if {$n2 > 0} {
            # the second S15 line joins the first at the top of the trim band
            set yb [expr {[yrow $RTRIM0] + 1.5}]
            vline m3 [sxs 15 -1] [expr {[tcl::mathfunc::min {*}$STOP(15L)] - 0.2}] [expr {$yb + 0.3}] 0.5
            v3 [sxs 15 -1] $yb; v3 $x $yb
            hline m4 $yb [expr {[sxs 15 -1] - 0.3}] [expr {$x + 0.3}] 0.6
            set ylo [expr {min($ylo, $yb - 0.3)}]
        }
        incr n $n2
    }
    if {$n != ($k == 15 ? 10 : 8)} { error "S$k lands $n times" }
    vline m3 $x $ylo $YPIN 0.5
}

# ---------------------------------------------------------------- VDD
# the P switches' sources, one line a side over the switch column; the
# nwell column is tied at every row under that line and ends at the lowest
# switch row: Magic's full rules find no tap for a long tail of it
load $TOP
set yt0 [expr {[yrow $RTRIM0] + $P / 2.0}]
foreach s {-1 1} t {L R} {
    set x [expr {$s * $UVDD}]
    set n 0
    for {set r $RTRIM0} {$r < $RTRIM0 + $NTRIM} {incr r} {
        if {[land $r D VDD_$t $x]} {
            incr n
            set yr [expr {[yrow $r] + $YR}]
            set yt1 [expr {$yr - 0.6}]
            cbox $x $yr 0.17 0.17; paint nsc
            cbox $x $yr 0.41 0.41; paint nsd
            cbox $x $yr 0.17 0.33; paint li
            cbox $x $yr 0.17 0.17; paint mcon
        }
    }
    if {$n == 0} { error "VDD line at $x lands nowhere" }
    vline m3 $x $yt1 $YPIN 0.5
    v3 $x [expr {$YPIN - 3.0}]
    rect nwell [expr {$s * $NW0}] $yt0 [expr {$s * $NW1}] $yt1
}
hline m4 [expr {$YPIN - 3.0}] [expr {-$UVDD - 0.3}] [expr {$UVDD + 0.3}] 0.6

# ---------------------------------------------------------------- jumpers
# nets of a trim bit drawn over several rows: n over the sources, c across
# the gap between the columns, a over the cascodes; a head joins its tail
# on a line of its own, where the narrowest stack (three fingers) has the
# net in both rows and no other line runs
set LXS {8.8 9.6 11.4 15.3 16.1}
array set LX {}
foreach key [lsort [array names JUMP L*]] {
    set net [lindex [split $key ,] 1]
    set t [string index $net end]
    set i [llength [array names LX *$t]]
    if {$i >= [llength $LXS]} { error "no line left for $net" }
    set LX($net) [lindex $LXS $i]
}
foreach key [array names JUMP] {
    lassign [split $key ,] kind net
    set ys [lsort -real -unique $JUMP($key)]
    if {[llength $ys] < 2} continue
    set s [expr {[string index $net end] eq "L" ? -1 : 1}]
    switch $kind {
        n - nB { set u [expr {$C3IN + 10.4}]; set trk B }
        nT { set u [expr {$C3IN + 14.5}]; set trk T }
        c { set u [expr {$C3IN - 0.5}];  set trk T }
        a { set u [expr {$C2IN + 6.5}];  set trk B }
        LB - LT { set u [expr {$C3IN + $LX($net)}]; set trk [string index $kind 1] }
    }
    set x [expr {$s * $u}]
    foreach y $ys {
        set r [expr {round(16 - ($y + $YR) / $P)}]
        if {![land $r $trk $net $x]} { error "jumper $net misses row $r" }
    }
    set yo [dict get {T 0.45 B -0.75} $trk]
    vline m3 $x [expr {[lindex $ys 0] + $yo - 0.2}] [expr {[lindex $ys end] + $yo + 0.2}] 0.5
}

# ---------------------------------------------------------------- ports
# in the schematic's order
set idx 1
for {set k 0} {$k < 16} {incr k} { pin S$k metal3 [sx $k] [expr {$YPIN - 0.3}] $idx; incr idx }
pin VBN metal3 0 [expr {$YPIN - 0.3}] $idx; incr idx
pin VBC metal3 [expr {-$C2IN - 0.54}] [expr {$YPIN - 0.3}] $idx; incr idx
pin VDD metal3 [expr {-$UVDD}] [expr {$YPIN - 0.3}] $idx; incr idx
pin VSS metal5 [expr {-$UOUT - 2.0}] 0 $idx
cbox [expr {$UOUT + 2.0}] 0 0.1 0.1
label VSS FreeSans 0.1um 0 0 0 c metal5
incr idx
array set TBAT {}
foreach l $TBLINES { set TBAT([lindex $l 0]) [lrange $l 1 2] }
set names {}
for {set i 0} {$i < 75} {incr i} { lappend names TM$i }
for {set i 0} {$i < 7} {incr i} { lappend names TR$i }
for {set i 0} {$i < 16} {incr i} { lappend names RND$i }
foreach nm $names {
    if {![info exists TBAT($nm)]} { error "no control line for $nm" }
    lassign $TBAT($nm) x y
    pin $nm metal4 $x $y $idx; incr idx
}

# ---------------------------------------------------------------- write
select top cell
puts "bcd_msb_array: [expr {[lindex [box values] 2]*0.005 - [lindex [box values] 0]*0.005}] x [expr {[lindex [box values] 3]*0.005 - [lindex [box values] 1]*0.005}] um"
save $TOP
gds write $TOP

# flat extraction, capacitance only, parallel fingers merged into m
flatten ${TOP}_flat
load ${TOP}_flat
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o ${TOP}_flat.spice
# the netlist under the block's own name
set f [open ${TOP}_flat.spice]; set text [read $f]; close $f
regsub -all -- "${TOP}_flat" $text $TOP text
# Each merged device carries its multiplicity as the kit's mult too: the kit
# scales a device's mismatch by 1/sqrt(l w mult), and m alone would give a
# merged group the mismatch of one finger.
regsub -all -line -- { M=([0-9.]+)$} $text { M=\1 mult=\1} text
# Magic writes the wiring capacitors in an order, and with terminals in an
# order, that change from run to run. The order reaches the simulator's
# matrix and, at its Newton tolerance, a calibration decision within a few uV
# of its threshold (one sample's codes moved by one between two builds):
# capacitors sorted, every build simulates alike.
set lines {}; set caps {}; set at -1
foreach line [split $text "\n"] {
    if {[regexp {^C[0-9]+ (\S+) (\S+) (\S+)$} $line -> a b v]} {
        if {[string compare $a $b] > 0} { set t $a; set a $b; set b $t }
        lappend caps [list $a $b $v]
        if {$at < 0} { set at [llength $lines] }
    } else {
        lappend lines $line
    }
}
set sorted {}; set n 0
foreach c [lsort $caps] {
    lappend sorted "C$n [join $c]"; incr n
}
set text [join [linsert $lines $at {*}$sorted] "\n"]
set f [open $TOP.spice w]; puts -nonewline $f $text; close $f
quit -noprompt
