load ask_demod
box 0 0 0 0

# drawing helpers, all in um
proc snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc pin {name} {
    goto $name
    set b [box values]
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
}

proc bbox {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}

# places a generated device with its lower left corner near x y and returns its right edge
proc device {name x y cell args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$cell $name {*}$args
    return [lindex [bbox $name] 2]
}

# pins wait here until every row is placed and the channels are known
set links {}
proc link {channel net x y kind} {
    global links
    lappend links [list $channel $net $x $y $kind]
}

# a MOS without its own ring: diffusion and gate nets listed left to right
proc fingers {name x y cell w l diffusions gates} {
    set nf [llength $gates]

    # on the narrow short devices the generator's gate via comes too close to the drain and source vias,
    # so these take their own vias, the lower ones pushed down
    set own [expr {$w < 0.6 && $l < 0.2}]
    set vias [expr {$own ? 0 : 100}]
    set right [device $name $x $y $cell w $w l $l nf $nf guard 0 botc 0 viasrc $vias viadrn $vias viagate $vias]
    if {$nf == 1} {
        set first D
        set second S
        set gatelabels G
    } else {
        set first D0
        set second S1
        set gatelabels {}
        for {set i 0} {$i < $nf} {incr i} { lappend gatelabels G$i }
    }
    lassign [pin $name/$first] x0 y0
    set step [expr {[lindex [pin $name/$second] 0] - $x0}]
    set i 0
    foreach net $diffusions {
        set px [expr {$x0 + $i * $step}]
        if {$own} {
            rect metal1 [expr {$px - 0.15}] [expr {$y0 - 0.18}] [expr {$px + 0.15}] [expr {$y0 + 0.18}]
            square via1 $px [expr {$y0 - 0.05}] 0.2
            link t1 $net $px [expr {$y0 + 0.095}] m2
        } else {
            link t1 $net $px $y0 m2
        }
        incr i
    }
    foreach net $gates label $gatelabels {
        lassign [pin $name/$label] px py
        if {$own} {
            rect metal1 [expr {$px - 0.225}] [expr {$py - 0.11}] [expr {$px + 0.225}] [expr {$py + 0.11}]
            square via1 $px $py 0.2
            link t2 $net $px [expr {$py - 0.145}] m2
        } else {
            link t2 $net $px $py m2
        }
    }
    return $right
}

# tap ring around a group, tapped on its lower left corner
# contacts stop short of the corners, where Metal1 would give them no end cap
proc ring {x1 y1 x2 y2 net contact diffusion} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.36}] $x1 [expr {$y2 - 0.36}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.36}] $y2 [expr {$x2 - 0.36}] $y1 $x2 $y2] {
        rect $diffusion $a $b $c $d
        rect metal1 [expr {$a + 0.05}] [expr {$b + 0.05}] [expr {$c - 0.05}] [expr {$d - 0.05}]
        if {$c - $a > $d - $b} {
            rect $contact [expr {$a + 0.6}] [expr {$b + 0.1}] [expr {$c - 0.6}] [expr {$d - 0.1}]
        } else {
            rect $contact [expr {$a + 0.1}] [expr {$b + 0.6}] [expr {$c - 0.1}] [expr {$d - 0.6}]
        }
    }
    set px [expr {$x1 + 0.18}]
    set py [expr {$y1 + 0.18}]
    square metal1 $px $py 0.38
    square metal2 $px $py 0.38
    square via1 $px $py 0.2
    link t1 $net $px $py m2
}

# devices side by side in one tap ring; p devices get an n-well over the whole group
proc group {x y net type devices} {
    set margin [expr {[string match *hv* [lindex $devices 0 1]] ? 1.4 : $type eq "p" ? 1.0 : 0.8}]
    set cx [expr {$x + $margin}]
    set bottom 1e9
    set top -1e9
    foreach spec $devices {
        lassign $spec name cell w l diffusions gates
        set cx [expr {[fingers $name $cx $y $cell $w $l $diffusions $gates] + 0.6}]
        lassign [bbox $name] bx1 by1 bx2 by2
        set bottom [expr {min($bottom, $by1)}]
        set top [expr {max($top, $by2)}]
    }
    set x2 [expr {$cx - 0.6 + $margin}]
    if {$type eq "p"} {
        rect nwell [expr {$x - 0.4}] [expr {$bottom - $margin - 0.4}] [expr {$x2 + 0.4}] [expr {$top + $margin + 0.4}]
        ring $x [expr {$bottom - $margin}] $x2 [expr {$top + $margin}] $net nsubdiffcont nsubdiff
    } else {
        ring $x [expr {$bottom - $margin}] $x2 [expr {$top + $margin}] $net psubdiffcont psubdiff
    }
    return $x2
}

# resistor units in one generated array, each owner chained in series from its first unit's top
# owner 0 jumps in metal1 and owner 1 in metal2, both 1 um off the heads, so the two chains can cross
proc resistors {name x y cell l owners nets} {
    set n [llength $owners]
    set right [device $name $x $y $cell w 0.5 l $l nx $n bar 0 guard 0]

    # the generated heads carry Metal2 stubs under the minimum area
    for {set i 0} {$i < $n} {incr i} {
        foreach end {R1 R2} {
            lassign [pin $name/${end}_$i] px py
            square metal2 $px $py 0.4
        }
    }

    set layers {metal1 metal2}
    foreach owner [lsort -unique $owners] {
        set units [lsearch -all $owners $owner]
        set layer [lindex $layers $owner]
        lassign [lindex $nets $owner] first last
        lassign [pin $name/R1_[lindex $units 0]] px py
        link r $first $px $py m2
        lassign [pin $name/R1_[lindex $units end]] px py
        link r $last $px $py m2
        for {set k 0} {$k < [llength $units] - 1} {incr k} {
            set end [expr {$k % 2 ? "R1" : "R2"}]
            set offset [expr {$k % 2 ? 1.0 : -1.0}]
            set unit [lindex $units $k]
            set next [lindex $units [expr {$k + 1}]]
            lassign [pin $name/${end}_$unit] xa ya
            lassign [pin $name/${end}_$next] xb yb
            set yj [expr {$ya + $offset}]
            vline $layer $xa $ya $yj 0.2
            vline $layer $xb $yb $yj 0.2
            hline $layer $yj [expr {$xa - 0.1}] [expr {$xb + 0.1}] 0.2
        }
    }
    return $right
}

# one MIM unit: top plate down or up in TopMetal1 from its centre, bottom plate in Metal5 at its right edge
proc mim {name x y size top bottom channel} {
    set right [device $name $x $y cap_cmim w $size l $size]
    lassign [pin $name/C1] px py
    link $channel $top $px $py m6
    lassign [pin $name/C2] px py
    link $channel $bottom [expr {$right - 0.3}] $py m5
    return $right
}

# resistors and the MIM units above them
set rowy 6.0
set x 2.0
set pattern {}
for {set i 0} {$i < 10} {incr i} { lappend pattern 0 1 0 1 0 }
set x [expr {[resistors summing $x $rowy rppd 58.33 $pattern {{VRECT ISENSE} {ISENSE VSS}}] + 1.0}]
set x [expr {[resistors lowpass $x $rowy rppd 50 {0 0 0 0} {{PK LP}}] + 1.0}]
set x [expr {[resistors twin $x $rowy rhigh 56.333 {0 1 0 1 0 1 0 1 0 1 0 1} {{DIF VL} {VL VLF}}] + 1.0}]
set pattern {}
for {set i 0} {$i < 18} {incr i} { lappend pattern 0 1 }
set x [expr {[resistors level $x $rowy rhigh 55.556 $pattern {{VDD VL} {VL VSS}}] + 1.0}]
set x [expr {[resistors preset $x $rowy rhigh 55.556 [lrepeat 18 0] {{RST_N RD}}] + 1.0}]
set resistorright [expr {$x - 0.6}]
set resistory $rowy
set rowtop 0
foreach name {summing lowpass twin level preset} { set rowtop [expr {max($rowtop, [lindex [bbox $name] 3])}] }

# differentiator and its twin in common centroid, the preset capacitor beside them
set capy $rowy
set x 2.0
set x [expr {[mim preset1 $x $capy 29 RD VSS b] + 0.6}]
set x [expr {[mim preset2 $x $capy 29 RD VSS b] + 0.6}]
set twinx $x
foreach {name top bottom} {twinf1 VLF VSS twind1 DIF LP twind2 DIF LP twinf2 VLF VSS} {
    set x [expr {[mim $name $x $capy 18 $top $bottom b] + 0.6}]
}
set capy [expr {$rowy + 30.8 + 30.2 - 19.2}]
set x $twinx
foreach {name top bottom} {twind3 DIF LP twinf3 VLF VSS twinf4 VLF VSS twind4 DIF LP} {
    set x [expr {[mim $name $x $capy 18 $top $bottom r] + 0.6}]
}

# channels: r above the resistors, t1 under the transistors, t2 over them
set trackpitch 0.8
set channel(b) 0.6
set channel(r) [expr {max($rowtop, $rowy + 30.8 + 30.2) + 1.0}]
set channel(t1) [expr {$channel(r) + 12 * $trackpitch + 1.0}]
set rowy [expr {$channel(t1) + 16 * $trackpitch + 2.0}]

# bias and valley detector
set x 2.0
set x [group $x $rowy VSS n {
    {bias sg13_hv_nmos 4 4 {IBIAS VSS} IBIAS}
    {bias1 sg13_hv_nmos 1 4 {PB VSS} IBIAS}
    {tail sg13_hv_nmos 2 4 {TAIL VSS} IBIAS}
}]
set x [group [expr {$x + 2.0}] $rowy VRECT p {
    {bias2 sg13_hv_pmos 1 4 {PB VRECT} PB}
    {pullup sg13_hv_pmos 1 4 {PK VRECT} PB}
}]
set x [group [expr {$x + 2.5}] $rowy PK p {
    {follower sg13_hv_pmos 4 0.5 {VSS PK} ISENSE}
}]

# comparator pair ABBA and the cross-coupled loads interdigitated, each with a dummy at both ends
set x [group [expr {$x + 2.5}] $rowy VSS n {
    {dummyc1 sg13_lv_nmos 2 1 {VSS VSS} VSS}
    {pair sg13_lv_nmos 2 1 {O1 TAIL O2 TAIL O1} {DIF VLF VLF DIF}}
    {dummyc2 sg13_lv_nmos 2 1 {VSS VSS} VSS}
}]
set x [group [expr {$x + 2.5}] $rowy VDD p {
    {dummyl1 sg13_lv_pmos 1 1 {VDD VDD} VDD}
    {loads sg13_lv_pmos 1 1 {O1 VDD O2 VDD O1 VDD O2} {O2 O1 O2 O1 O2 O1}}
    {dummyl2 sg13_lv_pmos 1 1 {VDD VDD} VDD}
}]

# preset and output
set x [group [expr {$x + 2.5}] $rowy VDD p {
    {preseto sg13_lv_pmos 1 0.13 {O2 VDD} RD}
    {presetq sg13_lv_pmos 1 0.13 {Q VDD} RD}
    {outp sg13_lv_pmos 1 0.5 {Q VDD} O1}
    {mirrorp sg13_lv_pmos 1 0.5 {M VDD} O2}
    {invp1 sg13_lv_pmos 1 0.13 {QB VDD} Q}
    {invp2 sg13_lv_pmos 2 0.13 {DOUT VDD} QB}
}]
set x [group [expr {$x + 2.5}] $rowy VSS n {
    {mirrorn sg13_lv_nmos 0.5 0.5 {M VSS} M}
    {outn sg13_lv_nmos 0.5 0.5 {Q VSS} M}
    {invn1 sg13_lv_nmos 0.5 0.13 {QB VSS} Q}
    {invn2 sg13_lv_nmos 1 0.13 {DOUT VSS} QB}
}]
set rowright $x
set rowtop 0
set rowbottom 1e9
foreach name {bias bias1 tail bias2 pullup follower pair loads dummyl1 preseto presetq outp mirrorp invp1 invp2 mirrorn outn invn1 invn2} {
    set b [bbox $name]
    set rowtop [expr {max($rowtop, [lindex $b 3])}]
    set rowbottom [expr {min($rowbottom, [lindex $b 1])}]
}
if {$rowbottom < $channel(t1) + 16 * $trackpitch} { error "transistor row overlaps channel t1" }
set channel(t2) [expr {$rowtop + 1.5}]

# level filter and valley capacitors over channel t2
set capy [expr {$channel(t2) + 18 * $trackpitch + 1.0}]
set x 2.0
set x [expr {[mim levelcap $x $capy 26 VL VSS t2] + 0.6}]
set x [expr {[mim valleycap $x $capy 18 PK VSS t2] + 0.6}]
set x [expr {[mim lowpasscap $x $capy 18 LP VSS t2] + 0.6}]

# tracks: one per net and channel, the comparator's outputs next to the devices with quiet nets beside them,
# the rest in order of first use
set order(t1) {IBIAS PB VRECT PK DOUT QB M Q TAIL O2 VDD O1 VSS}
set order(t2) {O1 VSS O2 VDD Q M QB RD DIF VLF}
foreach chan {t1 t2} {
    set used($chan) 0
    foreach net $order($chan) {
        set track($chan,$net) [expr {$channel($chan) + $trackpitch * $used($chan) + 0.4}]
        incr used($chan)
    }
}
set right 0
foreach item $links {
    lassign $item chan net px py kind
    if {![info exists track($chan,$net)]} {
        if {![info exists used($chan)]} { set used($chan) 0 }
        set track($chan,$net) [expr {$channel($chan) + $trackpitch * $used($chan) + 0.4}]
        incr used($chan)
    }
    if {![info exists channels($net)] || $chan ni $channels($net)} { lappend channels($net) $chan }
    lappend span($chan,$net) $px
    set right [expr {max($right, $px)}]
}
foreach {chan limit} {b 5 r 12 t1 16 t2 18} {
    puts "channel $chan: $used($chan) tracks"
    if {$used($chan) > $limit} { error "channel $chan needs $used($chan) tracks" }
}

# drops from each pin to its track
foreach item $links {
    lassign $item chan net px py kind
    set ty $track($chan,$net)
    switch $kind {
        m2 {
            set beyond [expr {$ty > $py ? $ty + 0.2 : $ty - 0.2}]
            vline metal2 $px $py $beyond 0.2
            square via2 $px $ty 0.2
        }
        m5 {
            vline metal5 $px $py $ty 0.4
            square metal5 $px $ty 0.6
            square metal4 $px $ty 0.38
            square via4 $px $ty 0.2
            square via3 $px $ty 0.2
        }
        m6 {
            vline metal6 $px $py $ty 1.64
            square metal6 $px $ty 1.64
            square metal5 $px $ty 1.0
            square via5 $px $ty 0.62
            square metal4 $px $ty 0.38
            square via4 $px $ty 0.2
            square via3 $px $ty 0.2
        }
    }
}

# risers in Metal4 join a net's tracks in different channels; those of the transistor row alone stand
# right of it, which keeps the comparator's outputs short
set riser [expr {$right + 2.0}]
set local [expr {$rowright + 1.5}]
foreach net [lsort [array names channels]] {
    set ends {}
    if {[lsort $channels($net)] eq {t1 t2}} {
        set x $local
        set local [expr {$local + $trackpitch}]
        foreach chan {t1 t2} {
            set ty $track($chan,$net)
            lappend span($chan,$net) $x
            square metal4 $x $ty 0.38
            square via3 $x $ty 0.2
        }
        vline metal4 $x $track(t1,$net) $track(t2,$net) 0.3
    } elseif {[llength $channels($net)] > 1} {
        foreach chan $channels($net) {
            set ty $track($chan,$net)
            lappend ends $ty
            lappend span($chan,$net) $riser
            square metal4 $riser $ty 0.38
            square via3 $riser $ty 0.2
        }
        vline metal4 $riser [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.3
        set riserof($net) $riser
        set riser [expr {$riser + $trackpitch}]
    }
}
# metal3 over the resistors, tied to VSS, so the plates and tracks above couple to VSS and not to each unit's joint
# in strips joined at the top, since wider metal3 needs slits
set shieldtop [expr {$channel(r) - 0.6}]
for {set x 1.6} {$x < $resistorright} {set x [expr {$x + 20.6}]} {
    rect metal3 $x [expr {$resistory - 1.0}] [expr {min($x + 20.0, $resistorright)}] $shieldtop
}
rect metal3 1.6 [expr {$shieldtop - 1.0}] $resistorright $shieldtop
square via3 2.0 [expr {$channel(r) - 0.8}] 0.2
square metal4 2.0 [expr {$channel(r) - 0.8}] 0.38
vline metal4 2.0 [expr {$channel(r) - 0.8}] $track(r,VSS) 0.3
square via3 2.0 $track(r,VSS) 0.2
square metal4 2.0 $track(r,VSS) 0.38
lappend span(r,VSS) 2.0

foreach key [array names span] {
    set xs $span($key)
    lappend xs [expr {[lindex $xs 0] + 1.0}]
    hline metal3 $track($key) [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] 0.3
}

# ports on their tracks, in the schematic's order; VREF has no use inside and gets a bare pad
set index 1
foreach net {VRECT ISENSE VREF VDD IBIAS RST_N DOUT VSS} {
    if {$net eq "VREF"} {
        set px 1.0
        set py [expr {$channel(t1) - 0.5}]
        square metal3 $px $py 0.6
    } else {
        foreach chan {r t1 t2 b} {
            if {[info exists track($chan,$net)]} { break }
        }
        set px [expr {[tcl::mathfunc::min {*}$span($chan,$net)] - 0.05}]
        set py $track($chan,$net)
    }
    box [snap [expr {$px - 0.1}]]um [snap [expr {$py - 0.1}]]um [snap [expr {$px + 0.1}]]um [snap [expr {$py + 0.1}]]um
    label $net c metal3
    port make $index
    incr index
}

select top cell
puts "ask_demod bbox [box values]"
file mkdir build/gds
gds write build/gds/ask_demod_magic.gds
quit -noprompt
