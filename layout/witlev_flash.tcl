# witlev_flash layout, drawn from the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/witlev_flash.tcl

drc off
snap internal
set out build/layout
file mkdir $out

# Every device sits in a row with m2 tracks in the channel below it (sources
# and drains, reached by m1 stubs) and above it (gates). m3 risers join the
# tracks of one net across channels. Track pitch 0.6, riser pitch 0.8.
set pitch 0.6

# geometry, um
proc grid {v} { expr {round($v / 0.005)} }
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc via1 {x y} { square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2 {x y} { square m2 $x $y 0.19; square m3 $x $y 0.19; square via2 $x $y 0.14 }
proc via3 {x y} { square m3 $x $y 0.21; square m4 $x $y 0.21; square via3 $x $y 0.16 }
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# kit device cells, one per size
proc device {model args} {
    global devices
    set key "$model $args"
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
    }
    return $devices($key)
}
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
}

# One transistor, its diffusion's lower edge at yb, gate contact on top only
proc mos {model w l x yb} {
    set lift [expr {[string match p* $model] ? 0.18 : 0.155}]
    place [device $model w $w l $l nf 1 guard 0 botc 0] $x [expr {$yb + $w / 2.0 + $lift}]
}
proc gate_pad {model w yb} {
    expr {$yb + $w + ([string match p* $model] ? 0.32 : 0.275)}
}

# Substrate or well tap strip under a track, with m1 and vias to the track
proc tap {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.17}] [expr {$x2 - 0.12}] [expr {$y + 0.17}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.16}] [expr {$x2 - 0.1}] [expr {$y + 0.16}]
    rect m2 [expr {$x1 + 0.1}] [expr {$y - 0.16}] [expr {$x2 - 0.1}] [expr {$y + 0.16}]
    via1 [expr {$x1 + 0.4}] $y
    via1 [expr {$x2 - 0.4}] $y
}

# A block of rows. spec alternates
#   channel NAME {gate nets of the row below | source and drain nets of the row above}
#   row NAME {{model w l x left gate right} ...}
# A net that a channel holds twice, for the gates below and for the sources
# and drains above, is written NET.g in the gate part, and "-" leaves a slot
# free. Heights come from frame, so that blocks built on one frame abut with
# their full-width tracks in line.
# taps: {channel net kind}, risers: {net x channels ?low? ?high?},
# full: channel,net tracks that span the block's width x1..x2.
proc block {spec frame taps risers full x1 x2 tapx1 tapx2} {
    global pitch track
    array unset track
    array unset reach

    # heights
    set y 0.0
    foreach {kind name body} $frame {
        if {$kind eq "channel"} {
            set count [llength [lsearch -all -inline -not -exact $body |]]
            for {set i 0} {$i < $count} {incr i} {
                set slot($name,$i) [expr {$y + 0.45 + $i * $pitch}]
            }
            set y [expr {$y + 0.45 + $count * $pitch}]
        } else {
            set bottom($name) $y
            set high 0
            foreach device $body { set high [expr {max($high, [lindex $device 1])}] }
            set y [expr {$y + $high + 0.45}]
        }
    }
    set top $y
    foreach {kind name body} $spec {
        if {$kind ne "channel"} continue
        set i 0
        foreach net [lsearch -all -inline -not -exact $body |] {
            if {$net ne "-"} { set track($name,$net) $slot($name,$i) }
            incr i
        }
    }

    # devices and their stubs
    set below ""
    foreach {kind name body} $spec {
        if {$kind eq "channel"} {
            if {[info exists pending]} {
                foreach {x ypad net} $pending {
                    if {[info exists track($name,$net.g)]} { set net $net.g }
                    set ytrack $track($name,$net)
                    vwire m1 $x $ypad $ytrack 0.23
                    via1 $x $ytrack
                    lappend reach($name,$net) $x
                }
                unset pending
            }
            set below $name
            continue
        }
        set yb $bottom($name)
        foreach device $body {
            lassign $device model w l x left gate right
            mos $model $w $l $x $yb
            set offset [expr {$l / 2.0 + 0.145}]
            foreach {xs net} [list [expr {$x - $offset}] $left [expr {$x + $offset}] $right] {
                set ytrack $track($below,$net)
                vwire m1 $xs [expr {$yb + 0.1}] $ytrack 0.23
                via1 $xs $ytrack
                lappend reach($below,$net) $xs
            }
            lappend pending $x [gate_pad $model $w $yb] $gate
        }
    }

    foreach item $taps {
        lassign $item channel net kind
        tap $kind $tapx1 $tapx2 $track($channel,$net)
    }

    foreach riser $risers {
        lassign $riser net x list low high
        set ys {}
        foreach channel $list {
            foreach name [list $net $net.g] {
                if {![info exists track($channel,$name)]} continue
                lappend ys $track($channel,$name)
                via2 $x $track($channel,$name)
                lappend reach($channel,$name) $x
            }
        }
        if {$low ne ""} { lappend ys $low }
        if {$high eq "top"} { lappend ys $top } elseif {$high ne ""} { lappend ys $high }
        vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
    }

    foreach key [array names track] {
        if {$key in $full} {
            hwire m2 $track($key) $x1 $x2 0.38
        } elseif {[info exists reach($key)]} {
            hwire m2 $track($key) [tcl::mathfunc::min {*}$reach($key)] [tcl::mathfunc::max {*}$reach($key)] 0.38
        }
    }
    return $top
}

# Comparator
# Preamplifier pair as a common-centroid quad in rows 2 and 3, StrongARM
# mirrored about x = 0. The loads stand at the two edges.
set comparator_rows {
    channel c1 {| VSS ps}
    row r1 {
        {nfet_01v8 4 2 -5.4 VSS NB ps} {nfet_01v8 4 2 -1.8 ps NB VSS}
        {nfet_01v8 4 2 1.8 VSS NB ps} {nfet_01v8 4 2 5.4 ps NB VSS}
    }
    channel c2 {NB | ps an ap}
    row r2 {{nfet_01v8_lvt 5 1 -3 an INP ps} {nfet_01v8_lvt 5 1 3 ps INN ap}}
    channel c3 {INP INN | ps ap an}
    row r3 {{nfet_01v8_lvt 5 1 -3 ap INN ps} {nfet_01v8_lvt 5 1 3 ps INP an}}
    channel c4 {INN INP - | VSS - dp tail dn}
    row r4 {
        {nfet_01v8_lvt 4 0.5 -3 dp ap tail} {nfet_01v8_lvt 2 0.15 0 tail CLK VSS}
        {nfet_01v8_lvt 4 0.5 3 tail an dn}
    }
    channel c5 {ap CLK an | op dp on dn}
    row r5 {{nfet_01v8_lvt 2 0.15 -3 op on dp} {nfet_01v8_lvt 2 0.15 3 dn op on}}
    channel c6 {on op - | VSS - sp sn Q QB}
    row r6 {
        {nfet_01v8 0.5 0.15 -5.5 VSS QB Q} {nfet_01v8 0.5 0.15 -3.5 Q sn VSS}
        {nfet_01v8 0.5 0.15 -1.5 VSS op sp} {nfet_01v8 0.5 0.15 1.5 sn on VSS}
        {nfet_01v8 0.5 0.15 3.5 VSS sp QB} {nfet_01v8 0.5 0.15 5.5 QB Q VSS}
    }
    channel c7 {QB sn op.g on.g sp Q - | VDD - dp op on dn}
    row r7 {
        {pfet_01v8_lvt 1 0.35 -5.5 dp CLK VDD} {pfet_01v8_lvt 1 0.35 -3.5 VDD CLK op}
        {pfet_01v8_lvt 1 0.5 -1.5 op on VDD} {pfet_01v8_lvt 1 0.5 1.5 VDD op on}
        {pfet_01v8_lvt 1 0.35 3.5 on CLK VDD} {pfet_01v8_lvt 1 0.35 5.5 VDD CLK dn}
    }
    channel c8 {CLK on op - | VDD - sp sn a1 Q a2 QB}
    row r8 {
        {pfet_01v8 2 0.15 -5.5 Q sn a1} {pfet_01v8 2 0.15 -3.5 a1 QB VDD}
        {pfet_01v8 1 0.15 -1.5 sp op VDD} {pfet_01v8 1 0.15 1.5 VDD on sn}
        {pfet_01v8 2 0.15 3.5 VDD Q a2} {pfet_01v8 2 0.15 5.5 a2 sp QB}
    }
    channel c9 {op on QB sn Q sp | VDD}
}
set comparator_taps {{c1 VSS p} {c4 VSS p} {c6 VSS p} {c7 VDD n} {c8 VDD n} {c9 VDD n}}
set comparator_risers {
    {VSS -7.6 {c1 c4 c6}} {VSS 7.6 {c1 c4 c6}} {VDD -7.6 {c7 c8 c9}} {VDD 7.6 {c7 c8 c9}}
    {ps 0 {c1 c2 c3}} {CLK 0 {c5 c8}}
    {INP -0.8 {c3 c4} -3.5} {INN 0.8 {c3 c4} -3.5}
    {an -1.6 {c2 c3 c5}} {ap 1.6 {c2 c3 c5}}
    {dp -2.4 {c4 c5 c7}} {dn 2.4 {c4 c5 c7}}
    {op -3.2 {c5 c6 c7 c8 c9}} {on 3.2 {c5 c6 c7 c8 c9}}
    {sp -4.0 {c6 c7 c8 c9}} {sn 4.0 {c6 c7 c8 c9}}
    {Q -4.8 {c6 c7 c8 c9} {} top} {QB 4.8 {c6 c7 c8 c9}}
}
set half_width 11.0

proc comparator {} {
    global comparator_rows comparator_taps comparator_risers half_width track
    load comparator
    set top [block $comparator_rows $comparator_rows $comparator_taps $comparator_risers \
                 {c1,VSS c2,NB c8,CLK c9,VDD} -$half_width $half_width -8.0 8.0]

    # nwell over rows 7 and 8
    rect nwell -8.3 [expr {$track(c7,VDD) - 0.5}] 8.3 [expr {$track(c9,VDD) + 0.5}]

    # preamplifier loads, 26k, from the an and ap tracks in c2 up to VDD
    set load [device res_high_po_0p35 w 0.5 l 38 guard 0]
    set middle [expr {($track(c2,an) + $track(c9,VDD)) / 2.0}]
    foreach {x net} {-9.6 an 9.6 ap} {
        place $load $x $middle
        vwire m1 $x $track(c2,$net) [expr {$middle - 20.0}] 0.4
        vwire m1 $x $track(c9,VDD) [expr {$middle + 20.0}] 0.4
        via1 $x $track(c2,$net)
        via1 $x $track(c9,VDD)
        hwire m2 $track(c2,$net) $x [expr {$x < 0 ? -3.6 : 3.6}] 0.38
    }
    return $top
}

# A port's label sits on a patch of its metal drawn in the labelling cell
# itself, since Magic drops a label whose layer only a subcell holds.
# Input networks below the comparator, the VIN side left and the tap side
# right, drawn as one shape moved across. The VIN bus runs at y = -22.
proc slice {} {
    load slice
    place comparator 0 0
    set resistor [device res_high_po_0p35 w 1 l 15 guard 0]
    set capacitor [device cap_mim_m3_1 w 4 l 4]
    foreach side {-1 1} {
        set xr [expr {9.5 * $side}]
        set xc [expr {4.5 * $side}]
        set xplate [expr {$xc - 0.73}]
        set xground [expr {$xc + 1.5}]

        # node from resistor and top plate to the preamplifier riser
        place $resistor $xr -12.0
        via1 $xr -3.5
        hwire m2 -3.5 $xr [expr {0.8 * $side}] 0.38
        via2 [expr {0.8 * $side}] -3.5
        place $capacitor $xc -8.0
        vwire m4 $xplate -8.0 -4.3 0.4
        via3 $xplate -4.3
        vwire m3 $xplate -4.3 -3.5 0.42
        via2 $xplate -3.5

        # bottom plate up to VSS
        vwire m3 $xground -6.0 0.45 0.4
        via2 $xground 0.45

        # far end down through m3, on the bus for VIN and past it for the tap
        via1 $xr -20.5
        via2 $xr -20.5
        vwire m3 $xr -20.5 -22.0 0.3
    }
    via2 -9.5 -22.0
    hwire m2 -22.0 -11 11 0.38
}

# Bias and clock buffer column, on the comparator's frame so that VSS, NB,
# the clock and VDD run on through the row.
set bias_rows {
    channel c1 {| VSS NB}
    row r1 {{nfet_01v8 4 2 -1.8 VSS NB NB} {nfet_01v8 4 2 1.8 NB NB VSS}}
    channel c2 {NB | VSS clkb clki}
    row r2 {
        {nfet_01v8 2 0.15 -3.6 VSS CLK clkb}
        {nfet_01v8 4 0.15 -1.2 clki clkb VSS} {nfet_01v8 4 0.15 1.2 VSS clkb clki}
    }
    channel c3 {CLK clkb | - - -}
    row r3 {}
    channel c4 {- - | - - - -}
    row r4 {}
    channel c5 {- - - | - - - -}
    row r5 {}
    channel c6 {- - | - - - - -}
    row r6 {}
    channel c7 {- - - - - - | - - - - -}
    row r7 {}
    channel c8 {clki.g - - | VDD clkb clki}
    row r8 {
        {pfet_01v8 2 0.15 -5.4 clkb CLK VDD} {pfet_01v8 2 0.15 -4.2 VDD CLK clkb}
        {pfet_01v8 2 0.15 -3.0 clki clkb VDD} {pfet_01v8 2 0.15 -1.8 VDD clkb clki}
        {pfet_01v8 2 0.15 -0.6 clki clkb VDD} {pfet_01v8 2 0.15 0.6 VDD clkb clki}
        {pfet_01v8 2 0.15 1.8 clki clkb VDD} {pfet_01v8 2 0.15 3.0 VDD clkb clki}
        {pfet_01v8 2 0.15 4.2 clki clkb VDD} {pfet_01v8 2 0.15 5.4 VDD clkb clki}
    }
    channel c9 {clkb CLK - - - - | VDD}
}
set bias_taps {{c1 VSS p} {c2 VSS p} {c8 VDD n} {c9 VDD n}}
set bias_risers {
    {NB -6.0 {c1 c2}} {VSS 7.6 {c1 c2}} {VDD 7.6 {c8 c9}}
    {CLK -6.8 {c3 c9}} {clkb 6.0 {c2 c3 c8 c9}} {clki 6.8 {c2 c8}}
}

proc bias {} {
    global bias_rows comparator_rows bias_taps bias_risers track
    load bias
    block $bias_rows $comparator_rows $bias_taps $bias_risers \
        {c1,VSS c2,NB c8,clki.g c9,VDD} -16.5 11 -6.0 8.3
    rect nwell -6.3 [expr {$track(c8,VDD) - 0.5}] 8.6 [expr {$track(c9,VDD) + 0.5}]
    set clock_port $track(c9,CLK)

    # 140k in five strips from VDD down to NB
    set strip [device res_high_po_0p35 w 0.35 l 27.225 guard 0]
    set low $track(c2,NB)
    set high [expr {$low + 29.225}]
    for {set i 0} {$i < 5} {incr i} {
        set x [expr {-15.6 + 2.0 * $i}]
        place $strip $x [expr {($low + $high) / 2.0}]
        if {$i % 2 == 0 && $i < 4} { hwire m1 $low $x [expr {$x + 2.0}] 0.3 }
        if {$i % 2 == 1} { hwire m1 $high $x [expr {$x + 2.0}] 0.3 }
    }
    via1 -7.6 $low
    vwire m1 -15.6 $high $track(c9,VDD) 0.3
    via1 -15.6 $track(c9,VDD)

    # 0.2 pF on NB below the column
    place [device cap_mim_m3_1 w 10 l 10] 0 -10.0
    vwire m4 -0.73 -10.0 -2.5 0.4
    via3 -0.73 -2.5
    vwire m3 -0.73 -2.5 $track(c2,NB) 0.42
    via2 -0.73 $track(c2,NB)
    vwire m3 3.5 -6.0 $track(c1,VSS) 0.4
    via2 3.5 $track(c1,VSS)
}

# Ladder: strip positions 0 to 17 under comparator 4, dummies at 0 and 17.
# Segment k is split between positions k and 17 - k, so every segment has
# its centroid in the middle of the row. Segment 1's trim is the strip at
# position 1 and segment 8's the strip at position 9.
set unit 2.38
set strip_pitch 3.5
set ladder_x 88.0
proc ladder {} {
    global unit strip_pitch ladder_x
    set ycentre -31.6
    set length [dict create 1 2.29 9 2.48]
    for {set p 0} {$p <= 17} {incr p} {
        set x [expr {$ladder_x + ($p - 8.5) * $strip_pitch}]
        set l [expr {[dict exists $length $p] ? [dict get $length $p] : $unit}]
        place [device res_high_po_0p35 w 2 l $l guard 0] $x $ycentre
        set ytop [expr {$ycentre + $l / 2.0 + 1.0}]
        set ybottom [expr {$ycentre - $l / 2.0 - 1.0}]
        if {$p == 0 || $p == 17} {
            # dummy, both ends on the ladder's own end
            set xo [expr {$p == 0 ? $x - 1.6 : $x + 1.6}]
            hwire m1 $ytop $x $xo 0.4
            vwire m1 $xo $ytop $ybottom 0.4
            hwire m1 $ybottom $x $xo 0.4
            set node [expr {$p == 0 ? 0 : 8}]
        } elseif {$p <= 8} {
            set link $p
            set node [expr {$p - 1}]
        } else {
            set link [expr {17 - $p}]
            set node [expr {17 - $p}]
        }
        if {$p > 0 && $p < 17} {
            set y [expr {-23.5 - 0.6 * ($link - 1)}]
            vwire m1 $x $ytop $y 0.4
            via1 $x $y
            lappend reach(link$link) $x
        }
        set y [expr {-35.5 - 0.6 * $node}]
        vwire m1 $x $ybottom $y 0.4
        via1 $x $y
        lappend reach($node) $x
    }

    # taps up to the comparators' reference networks, VREFL to comparator 0
    for {set k 0} {$k <= 7} {incr k} {
        set x [expr {22.0 * $k + 9.5}]
        set y [expr {-35.5 - 0.6 * $k}]
        via2 $x $y
        vwire m3 $x $y -22.0 0.3
        lappend reach($k) $x
    }
    foreach key [array names reach] {
        set y [expr {[string match link* $key] ? -23.5 - 0.6 * ([string range $key 4 end] - 1) : -35.5 - 0.6 * $key}]
        hwire m2 $y [tcl::mathfunc::min {*}$reach($key)] [tcl::mathfunc::max {*}$reach($key)] 0.38
    }
}

proc label_at {name layer x y} {
    square $layer $x $y 0.15
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

set comparator_top [comparator]
slice
bias

# whole block
load witlev_flash
place bias -22.0 0
for {set k 0} {$k <= 7} {incr k} { place slice [expr {22.0 * $k}] 0 }
ladder
label_at VSS m2 -38 $track(c1,VSS)
label_at VDD m2 -38 $track(c9,VDD)
label_at CLK m3 -28.8 [expr {$track(c9,CLK) - 0.5}]
label_at VIN m2 12 -22.0
label_at VREFL m2 [expr {$ladder_x - 7.5 * $strip_pitch}] -35.5
label_at VREFH m2 [expr {$ladder_x + 0.5 * $strip_pitch}] [expr {-35.5 - 0.6 * 8}]
for {set k 0} {$k <= 7} {incr k} {
    label_at T$k m3 [expr {22.0 * $k - 4.8}] [expr {$comparator_top - 0.2}]
}
gds write $out/witlev_flash.gds

quit -noprompt
