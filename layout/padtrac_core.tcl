# padtrac_core: pump and bias drawn from the kit's device generators
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/padtrac_core.tcl

drc off
snap internal
load padtrac_core

# device sizes, as in the schematic: model, total width, length, fingers
array set size {
    unit_p {pfet_01v8 150 2 10}
    unit_n {nfet_01v8 60 2.5 6}
    mpuo {pfet_01v8 100 0.5 8}
    mput {pfet_01v8 100 0.5 8}
    mpud {pfet_01v8 100 0.5 8}
    mndo {nfet_01v8 60 0.75 6}
    mndt {nfet_01v8 60 0.75 6}
    mndd {nfet_01v8 60 0.75 6}
    mpuaa {pfet_01v8 2 0.15 1}
    mpuab {pfet_01v8 2 0.15 1}
    mnuaa {nfet_01v8 2 0.15 1}
    mnuab {nfet_01v8 2 0.15 1}
    mpub {pfet_01v8 6 0.15 1}
    mnub {nfet_01v8 3 0.15 1}
    mpuca {pfet_01v8 12 0.15 1}
    mpucb {pfet_01v8 12 0.15 1}
    mnuca {nfet_01v8 3 0.15 1}
    mnucb {nfet_01v8 3 0.15 1}
    mpguo {pfet_01v8 6 0.15 1}
    mnguo {nfet_01v8 20 0.15 1}
    mpgud {pfet_01v8 6 0.15 1}
    mngud {nfet_01v8 20 0.15 1}
    mpgut {pfet_01v8 6 0.15 1}
    mngut {nfet_01v8 20 0.15 1}
    mpdaa {pfet_01v8 2 0.15 1}
    mpdab {pfet_01v8 2 0.15 1}
    mndaa {nfet_01v8 2 0.15 1}
    mndab {nfet_01v8 2 0.15 1}
    mpdb {pfet_01v8 4 0.15 1}
    mndb {nfet_01v8 2 0.15 1}
    mpdc {pfet_01v8 12 0.15 1}
    mndc {nfet_01v8 6 0.15 1}
    mpdda {pfet_01v8 8 0.15 1}
    mpddb {pfet_01v8 8 0.15 1}
    mndda {nfet_01v8 2 0.15 1}
    mnddb {nfet_01v8 2 0.15 1}
    mpde {pfet_01v8 12 0.15 1}
    mnde {nfet_01v8 6 0.15 1}
    mpdf {pfet_01v8 2 0.15 1}
    mndf {nfet_01v8 1 0.15 1}
    mpgdo {pfet_01v8_lvt 52 0.35 2}
    mngdo {nfet_01v8 12 0.15 1}
    mpgdd {pfet_01v8_lvt 52 0.35 2}
    mngdd {nfet_01v8 12 0.15 1}
    mpgdt {pfet_01v8_lvt 52 0.35 2}
    mngdt {nfet_01v8 12 0.15 1}
    mncr {nfet_01v8 15 0.75 2}
    mncf {nfet_01v8 15 0.75 2}
    mpcd {pfet_01v8 25 0.5 2}
    mpm1 {pfet_01v8 8 1 1}
    mpm2 {pfet_01v8 32 1 4}
    mpm3 {pfet_01v8 8 1 1}
    mncn {nfet_01v8 60 0.75 6}
    mpcp {pfet_01v8 100 0.5 8}
    mpsp {pfet_01v8 8 1 2}
    mnsn {nfet_01v8 4 1 1}
}

# res_high_po of 0.69 um: length; cap_mim_m3_1: side and count
array set resistor {rcp 2.7 rcn 3.2 rvbn 40 rvbp 40 rdt 48 rdb 37.5}
array set capacitor {cvbn {20 4} cvbp {20 4} cvcn {25 19} cvcp {25 8} cdmp {25 4}}

# drawing helpers, in um on the 5 nm grid
proc q {v} {expr {round($v*200)/200.0}}
proc f {v} {format %.3f [q $v]}
proc bx {x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box [f $x0]um [f $y0]um [f $x1]um [f $y1]um
}
proc rect {layer x0 y0 x1 y1} {bx $x0 $y0 $x1 $y1; paint $layer}
proc hwire {layer x0 x1 y w} {rect $layer $x0 [expr {$y - $w/2.0}] $x1 [expr {$y + $w/2.0}]}
proc vwire {layer x y0 y1 w} {rect $layer [expr {$x - $w/2.0}] $y0 [expr {$x + $w/2.0}] $y1}
proc cut {kind x y side} {
    set h [expr {$side/2.0}]
    bx [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::${kind}_draw
}
proc via1 {x y} {cut via1 $x $y 0.26}
proc via2 {x y} {cut via2 $x $y 0.28}
proc via3 {x y} {cut via3 $x $y 0.32}

# a tap strip under a supply rail, p+ in the substrate or n+ in a well
proc tapline {kind x0 x1 y {metal 1}} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
    rect $cont [expr {$x0 + 0.15}] [expr {$y - 0.085}] [expr {$x1 - 0.15}] [expr {$y + 0.085}]
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    if {$metal} {rect mcon [expr {$x0 + 0.25}] [expr {$y - 0.085}] [expr {$x1 - 0.25}] [expr {$y + 0.085}]}
}

# a tap column beside a tall device, joined to its row's tap line through local interconnect
proc tapstrip {kind x y0 y1} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1
    rect $cont [expr {$x - 0.085}] [expr {min($y0, $y1) + 0.15}] [expr {$x + 0.085}] [expr {max($y0, $y1) - 0.15}]
    rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}
proc rail {net x0 x1 y {tap ""}} {
    if {$tap ne ""} {tapline $tap $x0 $x1 $y}
    hwire m1 $x0 $x1 $y 0.48
}

# generated cells, one for each size, contact side and metal coverage;
# extra holds more generator parameters (viasrc is the odd columns' metal 1)
# the generator places its cell in the edit cell, so the use is deleted and
# the definition kept for placing
proc generate {device params} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device generated {*}$params
    set cell [instance list celldef generated]
    select cell generated
    delete
    return $cell
}
proc devcell {model w l nf top bottom {extra {}}} {
    global cellof
    set key "$model $w $l $nf $top $bottom $extra"
    if {![info exists cellof($key)]} {
        set p [sky130::sky130_fd_pr__${model}_defaults]
        dict set p w [expr {double($w)/$nf}]
        dict set p l $l
        dict set p nf $nf
        dict set p guard 0
        dict set p topc $top
        dict set p botc $bottom
        set cellof($key) [generate $model [dict merge $p $extra]]
    }
    return $cellof($key)
}
proc place {cell x y {turn 0}} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    getcell $cell $turn child 0 0
}

# Contacts on a unit's drain columns are kept over the middle only. A contact
# column couples to the gates beside it along its whole length, while the few
# uA of a finger drop less than 3 mV in the uncontacted diffusion.
proc middlecontacts {cell model wf nf dx keep} {
    set diff [expr {[string match p* $model] ? "pdiff" : "ndiff"}]
    load $cell
    foreach c [columns 0 $nf $dx 1] {
        foreach side {1 -1} {
            set y0 [expr {$side*$keep/2.0}]
            bx [expr {$c - 0.085}] $y0 [expr {$c + 0.085}] [expr {$side*($wf/2.0 + 0.1)}]
            erase ${diff}c
            erase li
            bx [expr {$c - 0.085}] $y0 [expr {$c + 0.085}] [expr {$side*$wf/2.0}]
            paint $diff
            bx [expr {$c - 0.085}] $y0 [expr {$c + 0.085}] [expr {$y0 + $side*0.1}]
            paint li
        }
    }
    load padtrac_core
}

# finger pitch, gate contact offset and gate pad half width of a size
proc mosgeom {key} {
    global size
    lassign $size($key) model w l nf
    set wf [expr {double($w)/$nf}]
    set leff [expr {($nf > 1 && $l < 0.185) ? 0.185 : $l}]
    set dx [expr {$leff + 0.29}]
    set gpc [expr {[string match p* $model] ? 0.32 : 0.275}]
    set ph [expr {max($l/2.0 - 0.02, 0.145)}]
    return [list $model $w $l $nf $wf $dx $gpc $ph]
}

# distance from a row device's centre to its side pins
proc pinoffset {key} {
    lassign [mosgeom $key] model w l nf wf dx
    expr {$nf == 1 ? 0.75 : $nf*$dx/2.0 + 0.75}
}

# The generator centres a cell on its diffusion and both gate contact rows;
# with one row only, the diffusion sits this far from the cell origin.
proc shift {model} {
    expr {[string match p* $model] ? 0.18 : 0.155}
}
proc columns {x nf dx first} {
    set cols {}
    for {set i $first} {$i <= $nf} {incr i 2} {lappend cols [expr {$x + ($i - $nf/2.0)*$dx}]}
    return $cols
}

# pins are points on metal 3; a pin in a channel reaches that channel's track of its net
proc pin {net x y {channel ""}} {lappend ::pins [list $net [q $x] [q $y] $channel]}
proc strappin {net x y {channel ""}} {via2 $x $y; pin $net $x $y $channel}

# A row transistor. Its gate contacts face the row's channel. Each diffusion
# net (A on the even columns, B on the odd ones) is strapped on metal 2 to a
# pin beside the device, or run on metal 1 to the rail when written =NET.
# With xfar set, the B columns keep that percentage of their metal 1 at the
# far end for a common strap, and the A columns their metal 1 at the channel
# end, so that the two never run side by side.
proc dev {name x args} {
    global row
    set opt [dict merge {aside left bside right bfar 0 atrail 0 xfar 0 A - B - G -} $args]
    lassign [mosgeom $name] model w l nf wf dx gpc ph
    set s $row(facing)
    set edge $row(edge)
    if {[dict get $opt atrail]} {set edge [expr {$row(rail) + $s*(0.6 + $wf)}]}
    set far [expr {$edge - $s*$wf}]
    set metal {}
    if {[set pct [dict get $opt xfar]]} {
        set toward [expr {$s > 0 ? "-" : "+"}]
        set away [expr {$s > 0 ? "+" : "-"}]
        set metal [list viasrc $away$pct viadrn $toward[expr {95 - $pct}]]
    }
    place [devcell $model $w $l $nf [expr {$s > 0}] [expr {$s < 0}] $metal] $x [expr {$edge - $s*$wf/2.0 + $s*[shift $model]}]

    # gate bar and via stack
    set yg [expr {$edge + $s*$gpc}]
    set half [expr {($nf - 1)*$dx/2.0 + $ph}]
    rect m1 [expr {$x - $half}] [expr {$yg - 0.115}] [expr {$x + $half}] [expr {$yg + 0.115}]
    set ys [expr {$yg + $s*0.3}]
    rect m1 [expr {$x - 0.18}] $yg [expr {$x + 0.18}] $ys
    via1 $x $ys
    via2 $x $ys
    pin [dict get $opt G] $x $ys $row(channel)

    # diffusion straps
    set depth 0.2
    foreach t {A B} first {0 1} {
        set net [dict get $opt $t]
        set cols [columns $x $nf $dx $first]
        if {$net eq "-"} continue
        if {[string index $net 0] eq "="} {
            foreach c $cols {vwire m1 $c $far $row(rail) 0.23}
            continue
        }
        if {$t eq "B" && [dict get $opt bfar]} {
            set y [expr {$far + $s*0.2}]
            set channel ""
        } else {
            set y [expr {$edge - $s*$depth}]
            set depth [expr {$depth + 0.6}]
            set channel $row(channel)
        }
        foreach c $cols {via1 $c $y}
        if {[dict get $opt [string tolower $t]side] eq "left"} {
            set px [expr {$x - [pinoffset $name]}]
        } else {
            set px [expr {$x + [pinoffset $name]}]
        }
        hwire m2 [expr {min($px, [lindex $cols 0])}] [expr {max($px, [lindex $cols end])}] $y 0.36
        via2 $px $y
        pin $net $px $y $channel
    }
}

# common strap over the odd columns of several row devices (the X nodes)
proc xstrap {net names px} {
    global row
    set xs {}
    foreach {name x} $names {
        lassign [mosgeom $name] model w l nf wf dx gpc ph
        set y [expr {$row(edge) - $row(facing)*($wf - 0.2)}]
        foreach c [columns $x $nf $dx 1] {via1 $c $y; lappend xs $c}
    }
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.3
    via2 $px $y
    pin $net $px $y
}

# kit guard ring around a rectangle, metal 1 on all four sides
proc ring {kind x0 y0 x1 y1 {sides {80 80 80 80}}} {
    if {$kind eq "n"} {
        set p {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set p {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    lassign $sides t b l r
    set p [dict merge $sky130::ruleset $p [list full_metal 1 viagt $t viagb $b viagl $l viagr $r]]
    bx [expr {($x0 + $x1)/2.0}] [expr {($y0 + $y1)/2.0}] [expr {($x0 + $x1)/2.0}] [expr {($y0 + $y1)/2.0}]
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $p
}

# trunks: vertical metal 3 at the sides, reached by tracks, rails and stubs
proc trunkpoint {net y} {lappend ::trunky($net) [q $y]}

# ---------------------------------------------------------------------------
# current-source arrays

# Pitch, widths and heights of a row of units. End fingers and the dummy rows
# are one finger and one turned device; their diffusion is a unit's length
# plus its two contact columns wide.
proc arraygeom {key count centre} {
    lassign [mosgeom $key] model w l nf wf dx gpc ph
    set dw [expr {$nf*$dx + 0.29}]
    set pitch [q [expr {$dw + 0.3}]]
    set fw [expr {$l + 0.58}]
    set x0 [expr {-$centre*$pitch - $dw/2.0 - 0.3 - $fw}]
    set x1 [expr {($count - 1 - $centre)*$pitch + $dw/2.0 + 0.3 + $fw}]
    set gap [expr {$wf/2.0 + 2*$gpc + 0.83}]
    set yr [expr {$gap + $fw + 1.2}]
    return [list $pitch $dw $fw $x0 $x1 $gap $yr [expr {$x0 - 1.3}] [expr {$x1 + 1.3}]]
}

# One row of identical units, a dummy finger at each end, one wide dummy
# above and below, drawn turned so that its width runs along the row, and one
# guard ring. The units' drain contacts and metal 1 keep only the middle of
# each finger, 0.7 um beyond the drain tracks, one metal 2 track for each
# drain net. The supply is strapped on the full-length source metal.
# Track offsets are in um from the row centre.
proc unitarray {key slots centre yc drains tracks supply tapkind gatenet} {
    global arr
    lassign [mosgeom $key] model w l nf wf dx gpc ph
    lassign [arraygeom $key [llength $slots] $centre] pitch dw fw x0 x1 gap yr xl xr
    set reach 0
    foreach net [dict values $drains] {set reach [expr {max($reach, abs([dict get $tracks $net]))}]}
    set unit [devcell $model $w $l $nf 1 1 [list viasrc [expr {int(ceil(100*(2*$reach + 0.8)/$wf))}]]]
    middlecontacts $unit $model $wf $nf $dx [expr {2*$reach + 1.4}]
    set finger [devcell $model $wf $l 1 1 1]
    set dummy [devcell $model [q [expr {$x1 - $x0}]] $l 1 1 1]
    set n [llength $slots]
    set first [expr {-$centre*$pitch}]
    set last [expr {($n - 1 - $centre)*$pitch}]
    set pad [expr {$wf/2.0 + $gpc}]
    set yd [expr {$gap + $fw/2.0}]
    set xm [expr {($x0 + $x1)/2.0}]

    foreach {net offset} $tracks {set ty($net) [expr {$yc + $offset}]}
    set ysup $ty($supply)
    for {set k 0} {$k < $n} {incr k} {
        set name [lindex $slots $k]
        set x [expr {($k - $centre)*$pitch}]
        place $unit $x $yc
        foreach c [columns $x $nf $dx 0] {via1 $c $ysup}
        set net [dict get $drains $name]
        foreach c [columns $x $nf $dx 1] {
            via1 $c $ty($net)
            lappend span($net) $c
        }
    }

    # dummies tied to the supply
    foreach x [list [expr {$x0 + $fw/2.0}] [expr {$x1 - $fw/2.0}]] {
        place $finger $x $yc
        set h [expr {($l + 0.29)/2.0}]
        rect m1 [expr {$x - $h - 0.115}] [expr {$yc - $pad - 0.115}] [expr {$x + $h + 0.115}] [expr {$yc + $pad + 0.115}]
        foreach c [list [expr {$x - $h}] [expr {$x + $h}]] {via1 $c $ysup}
    }
    foreach side {1 -1} {
        place $dummy $xm [expr {$yc + $side*$yd}] 90
        rect m1 [expr {$x0 - $gpc - 0.25}] [expr {$yc + $side*$gap}] [expr {$x1 + $gpc + 0.25}] [expr {$yc + $side*($gap + $fw)}]
    }
    set ex [expr {0.35*($xr - $xl)}]
    rect m1 [expr {$xm - $ex}] [expr {$yc + $yd}] [expr {$xm + $ex}] [expr {$yc + $yr}]
    rect m1 [expr {$xm - $ex}] [expr {$yc - $yd}] [expr {$xm + $ex}] [expr {$yc - $yr}]

    # drain straps, extended to their pins
    foreach net [array names span] {
        set xs $span($net)
        if {[info exists arr(pinx,$net)]} {lappend xs {*}$arr(pinx,$net)}
        hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ty($net) 0.3
    }

    # supply strap to the trunks on both sides
    hwire m2 $arr(left,$supply) $arr(right,$supply) $ysup 1.0
    via2 $arr(left,$supply) $ysup
    via2 $arr(right,$supply) $ysup
    trunkpoint $supply $ysup

    # gate bars over the units; the top one leaves for the trunk
    set gx0 [expr {$first - ($nf - 1)*$dx/2.0 - $ph}]
    set gx1 [expr {$last + ($nf - 1)*$dx/2.0 + $ph}]
    rect m1 $gx0 [expr {$yc + $pad - 0.115}] $gx1 [expr {$yc + $pad + 0.225}]
    rect m1 $gx0 [expr {$yc - $pad + 0.115}] $gx1 [expr {$yc - $pad - 0.225}]
    set yv [expr {$yc + $pad + 0.055}]
    set xv [expr {$gx1 - 0.3}]
    via1 $xv $yv
    hwire m2 $xv $arr(right,$gatenet) $yv 0.36
    via2 $arr(right,$gatenet) $yv
    trunkpoint $gatenet $yv

    if {$tapkind eq "n"} {rect nwell $xl [expr {$yc - $yr}] $xr [expr {$yc + $yr}]}
    ring $tapkind $xl [expr {$yc - $yr}] $xr [expr {$yc + $yr}]
    via1 $xl $ysup
    via1 $xr $ysup
    set arr(top) [expr {$yc + $yr}]
    set arr(bottom) [expr {$yc - $yr}]
    set arr(dummy) [expr {$yc + $yd}]
    set arr(xl) $xl
    set arr(xr) $xr
    foreach net [array names ty] {set arr(y,$net) $ty($net)}
}

# ---------------------------------------------------------------------------
# floorplan

# The UP/DN ratio is set by the feed, the pmos diode and the two sources, and
# the reference diode cancels from it. So in each one-row array the diode
# sits at the centroid of the four up units and the feed at the centroid of
# the four dn units, which cancels a linear gradient in both directions. The
# dn units stand next to the feed, so that the xn strap spans them alone, and
# the reference, the start copy, the VSP copy and the four VCP sinks fill the
# ends.
set pslots {mpu1 mpu2 mpdi mpu3 mpu4}
set nslots {mnsk1 mnsk2 mnsp mnref mnd1 mnd2 mnfd mnd3 mnd4 mnst mnsk3 mnsk4}
set pcentre [lsearch $pslots mpdi]
set ncentre [lsearch $nslots mnfd]
lassign [arraygeom unit_n [llength $nslots] $ncentre] npitch - - - - - - nleft nright

# trunks beside the nmos array
set x [expr {$nright + 3.5}]
foreach {net width} {VBN 0.6 VBP 0.6 IREF 0.6 vbpd 0.6 ycp 0.6 ycn 0.6 DUMP 0.6 VCN 0.6 VCP 0.6 VDD 2 VSS 2} {
    set x [expr {$x + $width/2.0}]
    set trunkx(right,$net) $x
    set arr(right,$net) $x
    set trunkw($net) $width
    set x [expr {$x + $width/2.0 + 1.0}]
}
set rightedge $x
set x [expr {$nleft - 3.5}]
foreach {net width} {RUN 0.6 OUT_INT 0.6 VDD 2 VSS 2} {
    set x [expr {$x - $width/2.0}]
    set trunkx(left,$net) $x
    set arr(left,$net) $x
    set trunkw($net) $width
    set x [expr {$x - $width/2.0 - 1.0}]
}
set leftedge $x
foreach net {RUN OUT_INT} {set side($net) left}
foreach net {VBN VBP IREF vbpd ycp ycn DUMP VCN VCP} {set side($net) right}

# cascode pitch, shared by both sources so that their drivers mirror
lassign [mosgeom mpuo] - - - pnf - pdx
lassign [mosgeom mndo] - - - nnf - ndx
set a [q [expr {2*max($pnf*$pdx/2.0, $nnf*$ndx/2.0) + 1.5 + 1.2}]]

# device x positions on the bias side of the cascodes
set xcf [expr {-$a - [pinoffset mndo] - 0.7 - [pinoffset mncf]}]
set xcr [expr {$xcf - 2*[pinoffset mncr] - 1.0}]
set xpm [expr {$a + [pinoffset mndo] + 1.2}]
set xcn [expr {$xpm + 1.2 + [pinoffset mncn]}]
set xcd [expr {$a + [pinoffset mpuo] + 2.6}]
set xcp [expr {$xcd + [pinoffset mpcd] + 1.5 + [pinoffset mpcp]}]

# ---------------------------------------------------------------------------
# arrays

set arr(pinx,xnf) [expr {$xcf + [pinoffset mncf]}]
set arr(pinx,xnr) [expr {$xcr + [pinoffset mncr]}]
set arr(pinx,pm) $xpm
unitarray unit_n $nslots $ncentre 0 \
    {mnsk1 kl mnsk2 kl mnsp VSP mnd1 xn mnd2 xn mnref xnr mnfd xnf mnst pm mnd3 xn mnd4 xn mnsk3 kr mnsk4 kr} \
    {xnf 0.6 xnr 0.6 pm 0.6 VSP 0 kl 0 kr 0 xn -0.6 VSS 3} VSS p VBN
set ntop $arr(top)
set nbottom $arr(bottom)
strappin xn 0 $arr(y,xn)
strappin xnr $arr(pinx,xnr) $arr(y,xnr)
strappin xnf $arr(pinx,xnf) $arr(y,xnf)
strappin pm $xpm $arr(y,pm) C1
set xsp [expr {([lsearch $nslots mnsp] - $ncentre)*$npitch}]
strappin VSP $xsp $arr(y,VSP) C1

# vcp sinks at both ends, bridged on metal 4 over the top dummy, away from xn
set kl [expr {([lsearch $nslots mnsk1] - $ncentre)*$npitch}]
set kr [expr {([lsearch $nslots mnsk4] - $ncentre)*$npitch}]
foreach xk [list $kl $kr] {
    via2 $xk $arr(y,kl)
    vwire m3 $xk $arr(y,kl) $arr(dummy) 0.3
    via3 $xk $arr(dummy)
}
hwire m4 $kl $kr $arr(dummy) 0.6
hwire m2 $kr $trunkx(right,VCP) $arr(y,kr) 0.6
via2 $trunkx(right,VCP) $arr(y,kr)
trunkpoint VCP $arr(y,kr)

set ypa [q [expr {$ntop + 2.5 + [lindex [arraygeom unit_p [llength $pslots] $pcentre] 6]}]]
set arr(pinx,xpd) [expr {$xcd + [pinoffset mpcd]}]
unitarray unit_p $pslots $pcentre $ypa {mpu1 xp mpu2 xp mpdi xpd mpu3 xp mpu4 xp} \
    {xp 0.6 xpd -0.6 VDD -4.5} VDD n VBP
set ptop $arr(top)
strappin xp 0 $arr(y,xp)
strappin xpd $arr(pinx,xpd) $arr(y,xpd)

# ---------------------------------------------------------------------------
# rows: cascodes, turn-on drivers, logic channel, turn-off drivers

set trackpitch 0.8
set near 7
set inner 3
set hon 0
foreach name {mnguo mngut mngud mpgdo mpgdt mpgdd} {set hon [expr {max($hon, [lindex [mosgeom $name] 4])}]}
set hoff 0
foreach name {mpguo mpgut mpgud mpuaa mpuab mpub mpuca mpucb mngdo mngdt mngdd mndaa mndab mndb mndc mndda mnddb mnde mndf mnsn} {
    set hoff [expr {max($hoff, [lindex [mosgeom $name] 4])}]
}

# band offsets from a cascode row's channel edge, the same for both sources
proc band {edge sigma} {
    global trackpitch near inner hon hoff
    set c1 [expr {$edge + $sigma*1.35}]
    set onrail [expr {$c1 + $sigma*(($near - 1)*$trackpitch + 1.5)}]
    set onedge [expr {$onrail + $sigma*(0.6 + $hon)}]
    set c2 [expr {$onedge + $sigma*1.35}]
    set offedge [expr {$c2 + $sigma*(($inner - 1)*$trackpitch + 1.35)}]
    set offrail [expr {$offedge + $sigma*($hoff + 0.6)}]
    return [list $c1 $onrail $onedge $c2 $offedge $offrail]
}

# logic columns between a source's output and dump drivers
proc column {k n} {expr {($k - ($n - 1)/2.0)*2.25}}
proc tallest {names} {
    set h 0
    foreach name $names {set h [expr {max($h, [lindex [mosgeom $name] 4])}]}
    return $h
}

set wfc [lindex [mosgeom mpuo] 4]
set upedge [expr {$ptop + 1.5 + $wfc}]
lassign [band $upedge 1] chan(C3) uprail upedge2 chan(C4) upedge3 uptoprail
set dir(C3) 1
set dir(C4) 1
set wfn [lindex [mosgeom mndo] 4]
set dnedge [expr {$nbottom - 1.5 - $wfn}]
lassign [band $dnedge -1] chan(C2) dnrail dnedge2 chan(C1) dnedge3 dnbotrail
set dir(C2) -1
set dir(C1) -1
set lx [expr {-$a - 11}]
set rx [expr {$a + 11}]

# up cascodes in the pmos array's well
array set row [list facing 1 channel C3 edge $upedge rail $ptop]
dev mpuo [expr {-$a}] A OUT_INT G guo xfar 15
dev mput 0 A TUP aside right G gut xfar 15
dev mpud $a A DUMP aside right G gud xfar 15
xstrap xp [list mpuo [expr {-$a}] mput 0 mpud $a] 0
dev mpcd $xcd A vbpd B xpd bfar 1 G VCP
dev mpcp $xcp A VCP B ycp G VCP
rect nwell [expr {$arr(xl) - 0.5}] $ptop [expr {$xcp + 5}] [expr {$upedge + 1.0}]

# Up turn-on drivers from VCP. The test driver stands beside the dump driver,
# so that the steering logic fits between the output and dump drivers; gut
# reaches its cascode on a track of C3.
array set row [list facing 1 channel C4 edge $upedge2 rail $uprail]
set d [expr {$a - 0.75}]
set tu [expr {$a + 8.85}]
dev mnguo [expr {-$d}] A guo B =VCP G aup
dev mngud $d A =VCP B gud G dup
dev mngut $tu A gut B =VCP G RD_UP
pin gut [expr {$tu - 0.75}] $uprail C3
tapline p [expr {$lx - 12}] [expr {-$a - 1.5}] $uprail
tapline p [expr {-$a - 1.5}] [expr {$tu + 1.5}] $uprail 0
tapline p [expr {$tu + 1.5}] [expr {$tu + 6}] $uprail
rail VSS $trunkx(left,VSS) [expr {-$a - 1.5}] $uprail
rail VCP [expr {-$a + 0.5}] [expr {$tu + 0.6}] $uprail
rail VSS [expr {$tu + 1.5}] $trunkx(right,VSS) $uprail
foreach x [list [expr {-$d + 1.05}] [expr {$d - 1.05}] [expr {$tu + 1.05}]] {tapstrip p $x $uprail $upedge2}
foreach s {left right} {via1 $trunkx($s,VSS) $uprail; via2 $trunkx($s,VSS) $uprail; trunkpoint VSS $uprail}
via1 [expr {-$a/2.0}] $uprail
via2 [expr {-$a/2.0}] $uprail
pin VCP [expr {-$a/2.0}] $uprail C3

# up logic nmos at the channel edge, on a rail and tap line of their own
set ulrail [expr {$upedge2 - 0.6 - [tallest {mnuaa mnuab mnub mnuca mnucb}]}]
array set row [list facing 1 channel C4 edge $upedge2 rail $ulrail]
dev mnuab [column 0 5] A =VSS B uas G RUN
dev mnuaa [column 1 5] A uas B nup G UP
dev mnub [column 2 5] A aup B =VSS G nup
dev mnuca [column 3 5] A dup B =VSS G aup
dev mnucb [column 4 5] A dup B =VSS G RD_UP
set ue [expr {[column 4 5] + 1.1}]
rail VSS [expr {-$ue}] $ue $ulrail p
via1 [expr {-$ue + 0.3}] $ulrail
hwire m2 $trunkx(left,VSS) [expr {-$ue + 0.3}] $ulrail 0.48
via2 $trunkx(left,VSS) $ulrail
trunkpoint VSS $ulrail

# up turn-off drivers and logic pmos to VDD
array set row [list facing -1 channel C4 edge $upedge3 rail $uptoprail]
dev mpguo [expr {-$d}] A guo B =VDD G aup
dev mpgud $d A =VDD B gud G dup
dev mpgut $tu A gut B =VDD G RD_UP
dev mpuab [column 0 5] A nup B =VDD G RUN
dev mpuaa [column 1 5] A =VDD B nup G UP
dev mpub [column 2 5] A aup B =VDD G nup
dev mpuca [column 3 5] A =VDD B ucs G aup
dev mpucb [column 4 5] A dup B ucs G RD_UP
rail VDD $trunkx(left,VDD) $trunkx(right,VDD) $uptoprail
tapline n [expr {-$a - 3}] [expr {$tu + 3}] $uptoprail
rect nwell [expr {-$a - 3.5}] [expr {$upedge3 - 0.6}] [expr {$tu + 3.5}] [expr {$uptoprail + 0.6}]
foreach s {left right} {via1 $trunkx($s,VDD) $uptoprail; via2 $trunkx($s,VDD) $uptoprail; trunkpoint VDD $uptoprail}

# dn cascodes under the nmos array
array set row [list facing -1 channel C2 edge $dnedge rail $nbottom]
dev mndo [expr {-$a}] A OUT_INT G gdo xfar 15
dev mndt 0 A TDN aside right G gdt xfar 15
dev mndd $a A DUMP aside right G gdd xfar 15
xstrap xn [list mndo [expr {-$a}] mndt 0 mndd $a] 0
dev mncf $xcf A vbpd B xnf bfar 1 G VCN
dev mncr $xcr A IREF B xnr bfar 1 G VCN
dev mncn $xcn A VCN B ycn G VCN

# Dn turn-on drivers from VCN and the start mirror. The test driver stands
# beside the dump driver, clear of the pm link from the array at xpm.
array set row [list facing -1 channel C1 edge $dnedge2 rail $dnrail]
set offset [pinoffset mpgdo]
set td [expr {$a + 8.1}]
dev mpgdo [expr {-$a - $offset}] A =VCN B gdo G bdn
dev mpgdd [expr {$a + $offset}] A =VCN B gdd bside left G edn
dev mpgdt [expr {$td - $offset}] A =VCN B gdt G frd
pin gdt $td $dnrail C2
dev mpsp [expr {$lx - 18}] A =VDD B VSP G VSP atrail 1
dev mpdf [expr {$rx + 10}] A frd B =VDD G RD_DN atrail 1
dev mpm1 [expr {$rx + 16}] A pm B =VDD G pm atrail 1
dev mpm3 [expr {$rx + 20}] A VSN B =VDD G pm atrail 1
dev mpm2 [expr {$rx + 26}] A =VDD B VCN G pm atrail 1
set vl0 [expr {$lx - 20}]
set vl1 [expr {$lx + 3.5}]
set vr0 [expr {$rx + 6.5}]
set vr1 [expr {$rx + 30}]
set vcnl [expr {-$a - 2*$offset - 0.8}]
set vcnr [expr {$td + 0.9}]
rail VDD $trunkx(left,VDD) $vl1 $dnrail
tapline n $vl0 $vl1 $dnrail
rail VCN [expr {-$a - $offset - 1.8}] [expr {$vcnr - 0.3}] $dnrail n
foreach x [list [expr {-$a - 2*$offset}] [expr {$a + 2*$offset}] [expr {$td - 2*$offset}]] {tapstrip n $x $dnrail $dnedge2}
rail VDD $vr0 $vr1 $dnrail n
via1 $trunkx(left,VDD) $dnrail
via2 $trunkx(left,VDD) $dnrail
trunkpoint VDD $dnrail
set yj [expr {$dnrail + 0.8}]
via1 $vl1 $yj
via1 $vr0 $yj
vwire m1 $vl1 $dnrail $yj 0.26
vwire m1 $vr0 $dnrail $yj 0.26
hwire m2 $vl1 $vr0 $yj 0.36
via1 [expr {-$a/2.0}] $dnrail
via2 [expr {-$a/2.0}] $dnrail
pin VCN [expr {-$a/2.0}] $dnrail C2

# dn logic pmos at the channel edge, in a well of their own with its own rail
set dlrail [expr {$dnedge2 + 0.6 + [tallest {mpdaa mpdab mpdb mpdc mpdda mpddb mpde}]}]
array set row [list facing -1 channel C1 edge $dnedge2 rail $dlrail]
dev mpdc [column 0 7] A bdn B =VDD G adn
dev mpdb [column 1 7] A adn B =VDD G ndn
dev mpdab [column 2 7] A ndn B =VDD G RUN
dev mpdaa [column 3 7] A ndn B =VDD G DN
dev mpdda [column 4 7] A =VDD B dds G adn
dev mpddb [column 5 7] A ddn B dds G RD_DN
dev mpde [column 6 7] A edn aside right B =VDD G ddn
set de [expr {[column 6 7] + 0.5}]
rail VDD [expr {-$de}] $de $dlrail n
via1 [expr {-$de + 0.3}] $dlrail
hwire m2 $trunkx(left,VDD) [expr {-$de + 0.3}] $dlrail 0.48
via2 $trunkx(left,VDD) $dlrail
trunkpoint VDD $dlrail

# the VCN well has a leg for each driver, joined above the logic's own well
set ylw [expr {$dlrail + 0.6}]
set inl [expr {-$a - $offset + 1.25}]
rect nwell [expr {$vl0 - 0.5}] [expr {$dnrail + 0.6}] [expr {$vl1 + 0.5}] [expr {$dnedge2 - 0.3}]
rect nwell $vcnl [expr {$dnrail + 0.6}] $vcnr [expr {$ylw + 1.4}]
rect nwell $vcnl [expr {$ylw + 1.4}] $inl [expr {$dnedge2 - 0.3}]
rect nwell [expr {-$inl}] [expr {$ylw + 1.4}] $vcnr [expr {$dnedge2 - 0.3}]
rect nwell [expr {-$de - 0.25}] $ylw [expr {$de + 0.25}] [expr {$dnedge2 - 0.6}]
rect nwell [expr {$vr0 - 0.5}] [expr {$dnrail + 0.6}] [expr {$vr1 + 0.5}] [expr {$dnedge2 - 0.3}]

# dn turn-off drivers and logic nmos to VSS
array set row [list facing 1 channel C1 edge $dnedge3 rail $dnbotrail]
dev mngdo [expr {-$d}] A gdo B =VSS G bdn
dev mngdd $d A =VSS B gdd G edn
dev mngdt [expr {$td + 0.75}] A gdt B =VSS G frd
dev mndc [column 0 7] A bdn B =VSS G adn
dev mndb [column 1 7] A adn B =VSS G ndn
dev mndab [column 2 7] A =VSS B das G RUN
dev mndaa [column 3 7] A ndn B das G DN
dev mndda [column 4 7] A ddn B =VSS G adn
dev mnddb [column 5 7] A ddn B =VSS G RD_DN
dev mnde [column 6 7] A edn aside right B =VSS G ddn
dev mndf [expr {$rx + 10}] A frd B =VSS G RD_DN
dev mnsn [expr {$rx + 34}] A VSN B =VSS G VSN
rail VSS $trunkx(left,VSS) [expr {$rx + 36}] $dnbotrail p
via1 $trunkx(left,VSS) $dnbotrail
via2 $trunkx(left,VSS) $dnbotrail
trunkpoint VSS $dnbotrail

# ---------------------------------------------------------------------------
# resistor block below the feed side: one row, a dummy at each end, bodies on VSS

set rnames {dummy rcp rcn rvbn rvbp rdt rdb dummy}
set rends {rcp {ycp VDD} rcn {ycn VSS} rvbn {IREF VBN} rvbp {vbpd VBP} rdt {VDD DUMP} rdb {DUMP VSS}}
set rpitch 1.17
set rx0 [expr {$rx + 44}]
set lmax 0
foreach name [array names resistor] {set lmax [expr {max($lmax, $resistor($name))}]}
set stub [expr {$chan(C2) - ($near - 1)*$trackpitch - 1.0}]
set ringtop [expr {$stub - [dict size $rends]*$trackpitch}]
set yb [expr {$ringtop - $lmax - 2.645}]
set k 0
foreach name $rnames {
    set x [expr {$rx0 + $k*$rpitch}]
    if {$name eq "dummy"} {
        set l $resistor([lindex $rnames [expr {$k == 0 ? 1 : $k - 1}]])
    } else {
        set l $resistor($name)
    }
    set p [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    dict set p l $l
    dict set p guard 0
    place [generate res_high_po_0p69 $p] $x [expr {$yb + $l/2.0}]
    set ytop [expr {$yb + $l + 1.0}]
    set ybot [expr {$yb - 1.0}]
    if {$name eq "dummy"} {
        set xs [expr {$k == 0 ? $x - 0.91 : $x + 0.91}]
        foreach y [list $ytop $ybot] {hwire m1 $xs $x $y 0.6}
    } else {
        lassign [dict get $rends $name] top bottom
        set i [expr {$k - 1}]
        set yt [expr {$stub - $i*$trackpitch}]
        set yl [expr {$yb - 2.645 - 0.8 - $i*$trackpitch}]
        vwire m1 $x $ytop $yt 0.59
        vwire m1 $x $ybot $yl 0.59
        foreach net [list $top $bottom] y [list $yt $yl] {
            via1 $x $y
            hwire m2 $x $trunkx(right,$net) $y 0.36
            via2 $trunkx(right,$net) $y
            trunkpoint $net $y
        }
    }
    incr k
}
set rxl [expr {$rx0 - 0.91}]
set rxr [expr {$rx0 + ($k - 1)*$rpitch + 0.91}]
ring p $rxl [expr {$yb - 2.645}] $rxr $ringtop {0 0 100 100}
set ym [expr {$yb + $lmax/2.0}]
via1 $rxr $ym
hwire m2 $rxr $trunkx(right,VSS) $ym 0.36
via2 $trunkx(right,VSS) $ym
trunkpoint VSS $ym

# ---------------------------------------------------------------------------
# mim banks beside the trunks, up to eight units a row; top plates joined
# above on metal 4, bottom plates below, both run to the trunks

proc capbank {c n xc yc top bottom} {
    global trunkx
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $c
    dict set p l $c
    dict set p nx $n
    dict set p ny 1
    place [generate cap_mim_m3_1 $p] $xc $yc
    set px [expr {$c + 3.06}]
    set yt [expr {$yc + $c/2.0 + 1.1}]
    set ylow [expr {$yc - $c/2.0 - 1.1}]
    for {set i 0} {$i < $n} {incr i} {
        set cx [expr {$xc + ($i - ($n - 1)/2.0)*$px - 0.73}]
        vwire m4 $cx [expr {$yc + $c/2.0 - 0.5}] $yt 1.0
        vwire m4 [expr {$cx + $c/2.0 + 1.4}] [expr {$yc - $c/2.0}] $ylow 0.48
    }
    set xe [expr {$xc + $n*$px/2.0}]
    foreach net [list $top $bottom] y [list $yt $ylow] {
        hwire m4 $trunkx(right,$net) $xe $y 0.6
        via3 $trunkx(right,$net) $y
        trunkpoint $net $y
    }
}
set xbank [expr {$rightedge + 3.0}]
set y $uptoprail
foreach {name top bottom} {cvcp VCP VDD cvbp VBP VDD cvbn VBN VSS cdmp DUMP VSS cvcn VCN VSS} {
    lassign $capacitor($name) c count
    for {set left $count} {$left > 0} {incr left -8} {
        set n [expr {min($left, 8)}]
        set y [expr {$y - $c/2.0 - 1.9}]
        capbank $c $n [expr {$xbank + $n*($c + 3.06)/2.0}] $y $top $bottom
        set y [expr {$y - $c/2.0 - 1.9}]
    }
}

# ---------------------------------------------------------------------------
# wiring: a spine joins the pins of a net at one x, a track the pins of a
# net in one channel, and trunk nets run on to their trunk

proc taken {spans x0 x1} {
    foreach s $spans {
        lassign $s a b
        if {$a < $x1 + 0.7 && $b > $x0 - 0.7} {return 1}
    }
    return 0
}

foreach p $pins {
    lassign $p net x y ch
    lappend at($net,$x) $y
}
set m3seg {}
foreach key [array names at] {
    if {[llength $at($key)] < 2} continue
    lassign [split $key ,] net x
    set ys [lsort -real $at($key)]
    vwire m3 $x [lindex $ys 0] [lindex $ys end] 0.3
    lappend m3seg [list $net $x [lindex $ys 0] [lindex $ys end]]
}
foreach ch {C3 C4 C2 C1} {
    set order {}
    foreach p $pins {
        lassign $p net x y pc
        if {$pc ne $ch} continue
        if {$net ni $order} {lappend order $net}
        lappend cx($ch,$net) $x
    }
    set k 0
    foreach net $order {
        set xs [lsort -unique -real $cx($ch,$net)]
        set trunk [expr {[info exists side($net)] ? $trunkx($side($net),$net) : ""}]
        if {[llength $xs] < 2 && $trunk eq ""} continue
        if {$trunk ne ""} {lappend xs $trunk}
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]

        # in the inner channels a net takes the first track free over its span
        set t $k
        if {$ch in {C4 C1}} {
            set t 0
            while {[info exists span($ch,$t)] && [taken $span($ch,$t) $x0 $x1]} {incr t}
        }
        lappend span($ch,$t) [list $x0 $x1]
        set k [expr {max($k, $t + 1)}]
        set y [expr {$chan($ch) + $dir($ch)*$t*$trackpitch}]
        if {$trunk ne ""} {
            via2 $trunk $y
            trunkpoint $net $y
        }
        hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.3
        foreach p $pins {
            lassign $p pnet x py pc
            if {$pc ne $ch || $pnet ne $net} continue
            set linked($pnet,$x) 1
            via2 $x $y
            vwire m3 $x $py $y 0.3
            lappend m3seg [list $net $x $py $y]
        }
    }
    set limit [expr {$ch in {C3 C2} ? $near : $inner}]
    if {$k > $limit} {error "channel $ch needs $k tracks, has $limit"}
}
foreach p $pins {
    lassign $p net x y
    if {[llength $at($net,$x)] < 2 && ![info exists linked($net,$x)]} {
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}
foreach key [array names trunkx] {
    lassign [split $key ,] s net
    if {![info exists trunky($net)]} continue
    set ys [lsort -real $trunky($net)]
    vwire m3 $trunkx($key) [lindex $ys 0] [lindex $ys end] $trunkw($net)
    lappend m3seg [list $net $trunkx($key) [lindex $ys 0] [lindex $ys end]]
}

# metal 3 verticals of two nets must not meet
foreach s1 $m3seg {
    lassign $s1 n1 x1 a1 b1
    foreach s2 $m3seg {
        lassign $s2 n2 x2 a2 b2
        if {$n1 eq $n2 || abs($x1 - $x2) >= 0.7} continue
        if {max(min($a1,$b1), min($a2,$b2)) <= min(max($a1,$b1), max($a2,$b2)) + 0.7} {
            error "metal 3 of $n1 and $n2 meet near x = $x1"
        }
    }
}

# ---------------------------------------------------------------------------
# ports

proc tag {net x y layer} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $net c $layer
}
foreach port {UP DN RUN RD_UP RD_DN IREF OUT_INT TUP TDN VSP VSN} {
    foreach p $pins {
        lassign $p net x y
        if {$net eq $port} {tag $net $x $y m3; break}
    }
}
foreach net {VDD VSS} {tag $net $trunkx(right,$net) [lindex [lsort -real $trunky($net)] 0] m3}

file mkdir build/gds
select top cell
gds write build/gds/padtrac_core.gds
puts "padtrac_core: [llength $pins] pins, bounding box [lmap v [box values] {f [expr {$v*0.005}]}] um"
quit -noprompt
