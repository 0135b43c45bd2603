# ------------------------------------------------------------------------------------------------
# fine.tcl  Fine load and retiming register, drawn in Magic
# ------------------------------------------------------------------------------------------------
# Run by make layout from the project's root; writes build/layout/fine.gds. Coordinates in um.

file mkdir build/layout
cd build/layout
random seed 1

# ---- row cell frame (every row cell has these rails and tracks, so they abut)
set rail   0.6     ;# vss rail y 0..rail, vdd rail H-rail..H
set yn     3.8     ;# nmos tops
set t0     4.55    ;# centre of track 0
set pitch  0.42    ;# Metal3 track pitch: a 0.21 via cover on a 0.2 track keeps 0.21 to the next
set ntrack 16
set yp     [expr {$t0 + $pitch * ($ntrack - 1) + 0.7}]   ;# pmos bottoms
set H      18.1
# Shared tracks run the whole row, so they sit three tracks apart, with short local ones between:
# at the track pitch ck, ckb, en and enb coupled by 85 to 90 fF each.
set shared {en enb ck ckb}  ;# tracks 0, 3, 6 and 9 in every cell, joined across the row

proc f {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
proc r {layer x1 y1 x2 y2} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
proc lab {name layer x y} {
    r $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
    port make
}
# a via of 0.29 x 0.21 centred at x,y: one cut with the kit's end and side covers
proc via {layers x y} {
    foreach l $layers { r $l [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}] }
}

# ---- one device from the kit's generator, lower left of its box at x,y
set ndev 0
proc device {type w l nf x y} {
    global ndev
    incr ndev
    box [f $x]um [f $y]um [f $x]um [f $y]um
    if {$type eq "n"} {
        set gen sg13g2::sg13_lv_nmos; set contact {botc 0}
    } else {
        set gen sg13g2::sg13_lv_pmos; set contact {topc 0}
    }
    # The generator's own vias break Metal2 spacing on minimum devices, and a gate pad joined over
    # a long device's fingers comes 0.145 from its drain pads: vias are drawn here, gates joined
    # only across two fingers.
    magic::gencell $gen m$ndev w [expr {$w / $nf}] l $l nf $nf {*}$contact conn_gates [expr {$nf > 1}] \
        viasrc 0 viadrn 0 viagate 0 guard 0
    select cell m$ndev
    return [box values]
}

# source and drain pitch of the generator's devices
proc sdpitch {w l nf} {
    if {$l > 0.5} { return 1.44 }
    if {$w / $nf < 0.3} { return 0.57 }
    return 0.51
}

# pads of a device placed with its gate via at xg: {net x} pairs, the gate pad's y span and the
# gate-side edge of the source and drain pads; nmos gates face up, pmos gates face down
proc place {type spec xg ytop_or_bot} {
    lassign $spec w l nf d g s
    set p [sdpitch $w $l $nf]
    set left [expr {$xg + 0.46}]    ;# gate wire to first pad wire: 0.2 wires 0.21 apart, 0.05 spare
    set cx [expr {$nf == 1 ? $left + $p / 2 : $left + $p}]
    set bb [device $type $w $l $nf 0 0]
    set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set bh [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set x0 [expr {$cx - $bw / 2}]
    set y0 [expr {$type eq "n" ? $ytop_or_bot - $bh : $ytop_or_bot}]
    move e [f $x0]um
    move n [f $y0]um
    set gap [expr {$l > 0.5 ? 0.145 : 0.21}]
    if {$type eq "n"} {
        set gtop [expr {$y0 + $bh - 0.07}]; set gbot [expr {$gtop - 0.16}]
        set edge [expr {$gbot - $gap}]
    } else {
        set off [expr {$l > 0.5 ? 0.075 : 0.07}]
        set gbot [expr {$y0 + $off}]; set gtop [expr {$gbot + 0.16}]
        set edge [expr {$gtop + $gap}]
    }
    if {$nf == 1} {
        set pads [list $d $left $s [expr {$left + $p}]]
    } else {
        set pads [list $d $left $s [expr {$left + $p}] $d [expr {$left + 2 * $p}]]
    }
    return [list $pads $gbot $gtop $edge [expr {$left + ($nf == 1 ? 1 : 2) * $p}] $cx]
}

# ---- a row cell: columns of {pmos nmos}, each {w l nf drain gate source}; ports {net up|down}
proc rowcell {name cols tracks ports} {
    global rail yn t0 pitch yp H shared
    load $name -silent
    set pins [dict create]
    set L 0.0
    foreach col $cols {
        set right $L
        foreach type {p n} spec $col {
            if {$spec eq ""} continue
            set xg [expr {$L + 0.4}]
            lassign [place $type $spec $xg [expr {$type eq "n" ? $yn : $yp}]] pads gbot gtop edge last cx
            set right [expr {max($right, $last + 0.145)}]
            set g [lindex $spec 4]
            # a long gate's pad is only 0.145 from its source and drain: keep the added metal off that gap
            set s [expr {[lindex $spec 1] > 0.5 ? 0.04 : 0.0}]
            if {$type eq "n"} {
                set y1 [expr {$gbot + $s}]
                r metal1 [expr {$xg - 0.145}] $y1 $cx [expr {$gtop + $s}]
                via {via1 via2 via3} $xg [expr {$y1 + 0.105}]
                r metal2 [expr {$xg - 0.145}] $y1 [expr {$xg + 0.145}] [expr {$y1 + 0.52}]
                r metal3 [expr {$xg - 0.145}] $y1 [expr {$xg + 0.145}] [expr {$y1 + 0.52}]
                dict lappend pins $g [list $xg [expr {$y1 + 0.105}] n]
            } else {
                set y2 [expr {$gtop - $s}]
                r metal1 [expr {$xg - 0.145}] [expr {$gbot - $s}] $cx $y2
                via via1 $xg [expr {$y2 - 0.105}]
                dict lappend pins $g [list $xg [expr {$y2 - 0.105}] p]
            }
            foreach {net x} $pads {
                if {$type eq "n" && $net eq "vss"} {
                    r metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $edge
                } elseif {$type eq "p" && $net eq "vdd"} {
                    r metal1 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] $H
                } elseif {$type eq "n"} {
                    set e [expr {$edge - $s}]
                    set yv [expr {$e - 0.105}]
                    via {via1 via2 via3} $x $yv
                    r metal1 [expr {$x - 0.145}] [expr {$e - 0.34}] [expr {$x + 0.145}] $e
                    r metal2 [expr {$x - 0.145}] [expr {$e - 0.52}] [expr {$x + 0.145}] $e
                    r metal3 [expr {$x - 0.145}] [expr {$e - 0.52}] [expr {$x + 0.145}] $e
                    dict lappend pins $net [list $x $yv n]
                } else {
                    set e [expr {$edge + $s}]
                    set yv [expr {$e + 0.105}]
                    via via1 $x $yv
                    r metal1 [expr {$x - 0.145}] $e [expr {$x + 0.145}] [expr {$e + 0.34}]
                    dict lappend pins $net [list $x $yv p]
                }
            }
        }
        set L [expr {$right + 0.2}]
    }

    # ports: a Metal2 wire each at the right, to the cell's edge or onto its rail, 0.5 apart so
    # that their 0.29 via covers on the tracks keep 0.21
    set x [expr {$L + 0.3}]
    foreach {net dir} $ports {
        dict lappend pins $net [list $x [expr {$dir eq "up" ? $H : 0}] $dir]
        set x [expr {$x + 0.5}]
    }
    set W [expr {$x + 0.1}]

    # tracks and the wires onto them: nmos pins rise on Metal4, pmos pins fall on Metal2
    foreach net [dict keys $pins] {
        set i [lsearch $tracks $net]
        if {$i < 0} { error "$name: no track for $net" }
        set ty [expr {$t0 + $pitch * $i}]
        set xs {}
        foreach pin [dict get $pins $net] {
            lassign $pin x y kind
            lappend xs $x
            switch $kind {
                n    { r metal4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty; via via3 $x $ty }
                p    { r metal2 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $y; via via2 $x $ty }
                up   { r metal2 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $H; via via2 $x $ty }
                down { r metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $ty; via via2 $x $ty }
            }
            if {$net eq "vdd" && $kind eq "up"} { via via1 $x [expr {$H - $rail / 2}] }
            if {$net eq "vss" && $kind eq "down"} { via via1 $x [expr {$rail / 2}] }
        }
        if {$net in $shared} {
            set x1 0; set x2 $W
        } else {
            set x1 [expr {[::tcl::mathfunc::min {*}$xs] - 0.145}]; set x2 [expr {[::tcl::mathfunc::max {*}$xs] + 0.145}]
        }
        r metal3 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
    }

    # rails, taps and well
    r metal1 0 0 $W $rail
    r metal1 0 [expr {$H - $rail}] $W $H
    # taps 0.66 long hold two contacts with the kit's cover at either end
    for {set x 0.5} {$x < $W - 1.4} {set x [expr {$x + 2.0}]} {
        r psc $x 0.15 [expr {$x + 0.66}] 0.45
        r nsc $x [expr {$H - 0.45}] [expr {$x + 0.66}] [expr {$H - 0.15}]
    }
    r nwell 0 [expr {$yp - 0.3}] $W [expr {$H + 0.3}]
    return $W
}

# port x of a row cell: the ports follow the last column, 0.5 apart
proc portx {W ports net} {
    set n [expr {[llength $ports] / 2}]
    set j [lsearch [dict keys $ports] $net]
    return [expr {$W - 0.1 - 0.5 * ($n - $j)}]
}

# ---- the flops (cells/rflop.sch and cells/cflop.sch), in columns of {pmos nmos}
set flopcols {
    {{0.4 0.13 1 mi enb d}    {0.3 0.13 1 mi en d}}
    {{0.4 0.13 1 mi en q}     {0.3 0.13 1 mi enb q}}
    {{0.4 0.13 1 m1 ck mi}    {0.3 0.13 1 m1 ckb mi}}
    {{1.2 0.13 1 m2 m1 vdd}   {0.6 0.13 1 m2 m1 vss}}
    {{0.15 1.0 1 m1 m2 vdd}   {0.15 1.0 1 m1 m2 vss}}
    {{0.6 0.13 1 s1 ckb m2}   {0.6 0.13 1 s1 ck m2}}
    {{1.6 0.13 1 q s1 vdd}    {0.8 0.13 1 q s1 vss}}
    {{0.15 1.0 1 s1 q vdd}    {0.15 1.0 1 s1 q vss}}
}
set rports {d up q down}
set rW [rowcell rflop $flopcols {en d q enb mi m1 ck m2 s1 ckb} $rports]

set cflopcols {
    {{0.4 0.13 1 mi enb d}    {0.3 0.13 1 mi en d}}
    {{0.4 0.13 1 mi en q}     {0.3 0.13 1 mi enb q}}
    {{0.4 0.13 1 m1 ck mi}    {0.3 0.13 1 m1 ckb mi}}
    {{2.4 0.13 1 m2 m1 vdd}   {1.2 0.13 1 m2 m1 vss}}
    {{0.15 1.0 1 m1 m2 vdd}   {0.15 1.0 1 m1 m2 vss}}
    {{1.6 0.13 1 s1 ckb m2}   {1.6 0.13 1 s1 ck m2}}
    {{2.4 0.13 1 q s1 vdd}    {1.2 0.13 1 q s1 vss}}
    {{0.15 1.0 1 s1 q vdd}    {0.15 1.0 1 s1 q vss}}
    {{2.4 0.13 1 m2b m2 vdd}  {1.2 0.13 1 m2b m2 vss}}
    {{1.6 0.13 1 m2b ckb s2}  {1.6 0.13 1 s2 ck m2b}}
    {{2.4 0.13 1 qb s2 vdd}   {1.2 0.13 1 qb s2 vss}}
    {{0.15 1.0 1 s2 qb vdd}   {0.15 1.0 1 s2 qb vss}}
}
set cports {d up q down qb down}
set cW [rowcell cflop $cflopcols {en d q enb qb mi ck m1 m2 ckb s1 m2b s2} $cports]

# ---- the register's clock, enable and enable latch (cells/fine.sch), with the enable flop xre;
# Ick1 (m = 2) takes two columns
set ctlcols {
    {{2.0 0.13 1 ckx ckt vdd} {1.0 0.13 1 ckx ckt vss}}
    {{8.0 0.13 2 ck ckx vdd}  {4.0 0.13 2 ck ckx vss}}
    {{6.0 0.13 2 ckb ck vdd}  {3.0 0.13 2 ckb ck vss}}
    {{6.0 0.13 2 ckb ck vdd}  {3.0 0.13 2 ckb ck vss}}
    {{0.4 0.13 1 emi vss eni} {0.3 0.13 1 emi vdd eni}}
    {{0.4 0.13 1 emi vdd en}  {0.3 0.13 1 emi vss en}}
    {{0.4 0.13 1 em1 ck emi}  {0.3 0.13 1 em1 ckb emi}}
    {{1.2 0.13 1 em2 em1 vdd} {0.6 0.13 1 em2 em1 vss}}
    {{0.15 1.0 1 em1 em2 vdd} {0.15 1.0 1 em1 em2 vss}}
    {{0.6 0.13 1 es1 ckb em2} {0.6 0.13 1 es1 ck em2}}
    {{1.6 0.13 1 en es1 vdd}  {0.8 0.13 1 en es1 vss}}
    {{0.15 1.0 1 es1 en vdd}  {0.15 1.0 1 es1 en vss}}
    {{4.0 0.13 1 enb en vdd}  {2.0 0.13 1 enb en vss}}
    {{0.4 0.13 1 en ck lm}    {0.3 0.13 1 lm ckb en}}
    {{0.6 0.13 1 lmb lm vdd}  {0.3 0.13 1 lmb lm vss}}
    {{0.15 1.0 1 lm lmb vdd}  {0.15 1.0 1 lm lmb vss}}
    {{1.2 0.13 1 eno lmb vdd} {0.6 0.13 1 eno lmb vss}}
}
set ctlports {ckt up eni up eno up vdd up vss down}
set ctlW [rowcell ctl $ctlcols {en ckt ckx enb eni emi ck em1 em2 ckb es1 lm lmb eno vdd vss} $ctlports]

# ---- the top cell
load fine -silent
set upitch 3.4                   ;# load unit pitch: TopMetal1 plates 1.64 wide, 1.64 apart, 0.12 spare
set colW [expr {max($rW, 4 * $upitch)}]

# register row: ctl, cflops 0..2, rflops 3..19; each flop's loads sit under it
box 0 0 0 0
getcell ctl
set x $ctlW
for {set k 0} {$k < 20} {incr k} {
    set xs($k) $x
    box [f $x]um 0 [f $x]um 0
    if {$k < 3} { getcell cflop; set x [expr {$x + $cW}] } else { getcell rflop; set x [expr {$x + $colW}] }
}
set Wtot $x

# rails, shared tracks and well across the row
r metal1 0 0 $Wtot $rail
r metal1 0 [expr {$H - $rail}] $Wtot $H
r nwell 0 [expr {$yp - 0.3}] $Wtot [expr {$H + 0.3}]
foreach i {0 3 6 9} {
    set ty [expr {$t0 + $pitch * $i}]
    r metal3 0 [expr {$ty - 0.1}] $Wtot [expr {$ty + 0.1}]
}

# ports of the register row
foreach {net dir} $ctlports {
    if {$net in {vdd vss}} continue
    lab $net metal2 [portx $ctlW $ctlports $net] [expr {$H - 0.1}]
}
for {set k 0} {$k < 20} {incr k} {
    if {$k < 3} { set W $cW; set pl $cports } else { set W $rW; set pl $rports }
    lab d$k metal2 [expr {$xs($k) + [portx $W $pl d]}] [expr {$H - 0.1}]
    set qx($k) [expr {$xs($k) + [portx $W $pl q]}]
    if {$k < 3} {
        r metal2 [expr {$qx($k) - 0.1}] -0.6 [expr {$qx($k) + 0.1}] 0
        lab q$k metal2 $qx($k) -0.5
        set qbx [expr {$xs($k) + [portx $W $pl qb]}]
        r metal2 [expr {$qbx - 0.1}] -0.6 [expr {$qbx + 0.1}] 0
        lab qb$k metal2 $qbx -0.5
    }
}
lab vdd metal1 0.3 [expr {$H - $rail / 2}]
lab vss metal1 0.3 [expr {$rail / 2}]

# ---- switches and load units under flops 3..19
# The buses keep 3.28 from the other node's plates, twice TopMetal1's spacing: at 1.64 the thick
# metal's sides coupled a to b by 16 fF, which the inverter between them doubles.
set bus   4.1                    ;# bus edge from the unit centres
set yc    -8.1                   ;# unit centres
set yb    [expr {$yc + $bus + 0.82}]    ;# ub line (Metal4) under the b bus
set ya    [expr {$yc - $bus - 0.82}]    ;# ua line (Metal4) under the a bus
# a's switch sits under the units and b's over them, mirrored, so both nodes see alike
set ysw(b) -0.5                  ;# switch tops
set ysw(a) [expr {$yc - $bus - 2.04}]
set ygnd(b) -1.9                 ;# switch ground rails
set ygnd(a) [expr {$ysw(a) - 1.4}]
foreach node {a b} {
    r metal1 $xs(3) [expr {$ygnd($node) - 0.2}] $Wtot [expr {$ygnd($node) + 0.2}]
}
for {set k 3} {$k < 20} {incr k} {
    r metal1 $xs($k) [expr {$ygnd(a) - 0.2}] [expr {$xs($k) + 0.4}] 0
}

for {set k 3} {$k < 20} {incr k} {
    set X $xs($k)
    if {$k == 3} { set sw {0.15 0.13 1}; set unit 1.2; set m 1 } \
    elseif {$k == 4} { set sw {0.25 0.13 1}; set unit 1.7; set m 1 } \
    else { set sw {0.5 0.13 2}; set unit 1.7; set m 2 }

    # switches: gate bars out to q, which runs down past both
    foreach node {a b} xg [list [expr {$X + 1.0}] [expr {$X + 5.0}]] {
        lassign [place n [list {*}$sw u$node$k q$k vss] $xg $ysw($node)] pads gbot gtop edge last
        set yl [expr {$node eq "a" ? $ya : $yb}]
        foreach {net x} $pads {
            if {$net eq "vss"} {
                r metal1 [expr {$x - 0.13}] $ygnd($node) [expr {$x + 0.13}] $edge
            } else {
                via {via1 via2} $x [expr {$edge - 0.105}]
                r metal1 [expr {$x - 0.145}] [expr {$edge - 0.34}] [expr {$x + 0.145}] $edge
                r metal2 [expr {$x - 0.145}] [expr {$edge - 0.52}] [expr {$x + 0.145}] $edge
                r metal3 [expr {$x - 0.1}] [expr {min($yl, $edge)}] [expr {$x + 0.1}] [expr {max($yl, $edge)}]
                via via3 $x $yl
                lappend drop($node) $x
            }
        }
        r metal1 [lindex $pads 1] $gbot [expr {$qx($k) + 0.145}] $gtop
        via via1 $qx($k) [expr {$gbot + 0.105}]
        if {$node eq "a"} { set qbot [expr {$gbot + 0.105}] }
    }
    r metal2 [expr {$qx($k) - 0.1}] $qbot [expr {$qx($k) + 0.1}] 0
    lab q$k metal2 $qx($k) -0.3

    # load units in pairs, mirrored from one flop to the next (a a b b, b b a a), so a and b meet
    # once a flop, where TopMetal1 couples them, and share one centroid over two flops
    set order [concat [lrepeat $m a] [lrepeat $m b]]
    if {$k % 2 == 0} { set order [lreverse $order] }
    set i 0
    foreach node $order {
        set cx [expr {$X + 1.7 + $upitch * $i}]
        box [f [expr {$cx - 1.45}]]um [f [expr {$yc - 1.45}]]um [f [expr {$cx - 1.45}]]um [f [expr {$yc - 1.45}]]um
        # the generator leaves a 1.2 um unit without its Vmim cut unless the cut may come within 0.03 of the edge
        magic::gencell sg13g2::cap_cmim c$node${k}_$i w $unit l $unit lmin 1.14 wmin 1.14 cap_surround 0.03
        select cell c$node${k}_$i
        set cb [box values]
        move e [f [expr {$cx - ([lindex $cb 0] + [lindex $cb 2]) / 2}]]um
        move n [f [expr {$yc - ([lindex $cb 1] + [lindex $cb 3]) / 2}]]um
        set yl [expr {$node eq "a" ? $ya : $yb}]
        if {$node eq "a"} {
            r metal5 [expr {$cx - 0.3}] [expr {$yl - 0.105}] [expr {$cx + 0.3}] [expr {$yc - 1.0}]
        } else {
            r metal5 [expr {$cx - 0.3}] [expr {$yc + 1.0}] [expr {$cx + 0.3}] [expr {$yl + 0.105}]
        }
        via via4 $cx $yl
        lappend drop($node) $cx
        if {$node eq "a"} {
            r metal6 [expr {$cx - 0.82}] [expr {$yc - $bus}] [expr {$cx + 0.82}] [expr {$yc + 0.82}]
        } else {
            r metal6 [expr {$cx - 0.82}] [expr {$yc - 0.82}] [expr {$cx + 0.82}] [expr {$yc + $bus}]
        }
        incr i
    }
    foreach node {a b} {
        set yl [expr {$node eq "a" ? $ya : $yb}]
        set x1 [expr {[::tcl::mathfunc::min {*}$drop($node)] - 0.145}]
        set x2 [expr {max([::tcl::mathfunc::max {*}$drop($node)] + 0.145, $x1 + 0.7)}]
        r metal4 $x1 [expr {$yl - 0.105}] $x2 [expr {$yl + 0.105}]
        unset drop($node)
    }
}

# a and b buses on TopMetal1, labelled at the left, where the coarse stage meets them
r metal6 $xs(3) [expr {$yc - $bus - 1.64}] [expr {$Wtot - 0.2}] [expr {$yc - $bus}]
r metal6 $xs(3) [expr {$yc + $bus}] [expr {$Wtot - 0.2}] [expr {$yc + $bus + 1.64}]
lab a metal6 [expr {$xs(3) + 0.82}] [expr {$yc - $bus - 0.82}]
lab b metal6 [expr {$xs(3) + 0.82}] [expr {$yc + $bus + 0.82}]

select top cell
gds write fine.gds
puts "fine: [box values]"
quit -noprompt
