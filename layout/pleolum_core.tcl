# =============================================================================
# pleolum_core.tcl -- Magic drawing of the integrating core
# =============================================================================

units internal
snap internal
drc off
load pleolum_core -silent
catch {cellname delete "(UNNAMED)"}

# ----------------------------------------------------------------- geometry
# Coordinates are in um. Magic's grid under the kit's magicrc is 5 nm.

proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
               [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1   $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    square metal3 $x $y 0.2
    square via2   $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3   $x $y 0.16
}

proc mcon {x y} {
    square locali $x $y 0.085
    square metal1 $x $y 0.16
    square viali  $x $y 0.085
}

set port_index 0
proc label_port {name layer x y} {
    global port_index
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make [incr port_index]
}

# ----------------------------------------------------------------- device cells
# Every transistor is the kit's generator cell turned by 90 degrees, so its
# channel length runs up the page. Its pads lie at the top and bottom ends
# and a gate contact bar runs down each side.

set cells [dict create]
set dev [dict create]

proc device_cell {model w l} {
    global cells
    set key "$model $w $l"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf 1 m 1 guard 0]
    }
    return [dict get $cells $key]
}

# distance from the diffusion edge to the gate bar
proc bar_gap {model} {
    return [expr {[string match pfet* $model] ? 0.205 : 0.16}]
}

proc half_width {model w} {
    return [expr {$w / 2.0 + [bar_gap $model] + 0.28}]
}

proc place {name model w l x y} {
    global dev
    box values 0 0 0 0
    getcell [device_cell $model $w $l] 90 child 0 0 parent [u $x] [u $y]
    identify $name
    dict set dev $name [dict create model $model w $w l $l x $x y $y]
}

proc place_cell {name cell x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orientation child 0 0 parent [u $x] [u $y]
    }
    identify $name
}

# Poly resistor in segments joined in series on alternate ends. Its ends are
# the first segment's bottom pad and the last segment's far pad.
set resistors [dict create]
proc resistor {name l segments x y} {
    global resistors
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        l $l nx $segments guard 0]
    place_cell $name $cell $x $y
    set body [expr {($l - 0.16) / 2.0}]
    set pad_near [expr {$body + 0.025}]
    set pad_far  [expr {$body + 2.13}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set xa [expr {$x + ($i - ($segments - 1) / 2.0) * 0.83}]
        set xb [expr {$xa + 0.83}]
        if {$i % 2 == 0} {
            rect metal1 [expr {$xa - 0.125}] [expr {$y + $pad_near}] [expr {$xb + 0.125}] [expr {$y + $pad_far}]
        } else {
            rect metal1 [expr {$xa - 0.125}] [expr {$y - $pad_far}] [expr {$xb + 0.125}] [expr {$y - $pad_near}]
        }
    }
    set first [expr {$x - ($segments - 1) / 2.0 * 0.83}]
    set last  [expr {$x + ($segments - 1) / 2.0 * 0.83}]
    set side  [expr {$segments % 2 ? 1.0 : -1.0}]
    set end   [expr {round(($pad_near + $pad_far) * 50.0) / 100.0}]
    dict set resistors $name [list $first [expr {$y - $end}] $last [expr {$y + $side * $end}]]
}

# ----------------------------------------------------------------- rows and channels
# Rows of devices alternate with routing channels down the page. A channel
# holds one metal2 track per net, every pin reaches its track by a straight
# metal1 stub, and metal3 trunks join the tracks of one net.

set cursor 0.0
set stack {}
set channels [dict create]
set pins {}
set trunks {}
set strips {}
set stack_left  0.0
set stack_right 0.0

proc channel {name tracks args} {
    global cursor stack channels
    set strip ""
    foreach {key value} $args {
        if {$key eq "-strip"} {set strip $value}
    }
    set top $cursor
    set upper [expr {$strip eq "top" ? 1.35 : 0.45}]
    set lower [expr {$strip eq "bottom" ? 1.35 : 0.45}]
    set ys [dict create]
    set index 0
    foreach net $tracks {
        dict set ys $net [expr {$top - $upper - 0.16 - 0.6 * $index}]
        incr index
    }
    set bottom [expr {$top - $upper - 0.6 * $index + 0.28 - $lower}]
    dict set channels $name [dict create top $top bottom $bottom tracks $ys strip $strip \
        spans [dict create]]
    lappend stack [list channel $name]
    set cursor $bottom
}

proc track_y {channel net} {
    global channels
    set ys [dict get $channels $channel tracks]
    if {![dict exists $ys $net]} {
        error "channel $channel has no track for $net"
    }
    return [dict get $ys $net]
}

proc reach {channel net x} {
    global channels
    track_y $channel $net
    set spans [dict get $channels $channel spans]
    set x1 $x
    set x2 $x
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] x1 x2
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x)}]
    }
    dict set channels $channel spans $net [list $x1 $x2]
}

# Row entry: name model w l top bottom gate way options
#   top, bottom  net of the pad, = for a pad tied to the gate, *net for a
#                pad joined by a link
#   way          u or d: gate stub from the left bar up or down, U or D from
#                the right bar, - for none (the bars join the neighbours')
#   options      tie (both pads on the right bar), gap (wider spacing),
#                dx=N (pad stubs moved along the pad)
# step is {pitch P} for unit arrays or {gap G} for packed devices.
proc row {name x0 step devices} {
    global cursor stack dev stack_left stack_right
    set half_height 0.0
    foreach entry $devices {
        set half_height [expr {max($half_height, [lindex $entry 3] / 2.0 + 0.29)}]
    }
    set y [expr {$cursor - $half_height}]
    set x $x0
    set previous ""
    set members {}
    foreach entry $devices {
        lassign $entry device model w l top bottom gate way options
        set extent_x [half_width $model $w]
        if {$previous ne ""} {
            if {[lsearch $options gap] >= 0} {
                set x [expr {$x + $previous + 0.6 + $extent_x}]
            } elseif {[lindex $step 0] eq "pitch"} {
                set x [expr {$x + [lindex $step 1]}]
            } else {
                set x [expr {$x + $previous + [lindex $step 1] + $extent_x}]
            }
        }
        place $device $model $w $l $x $y
        dict set dev $device nets [list $top $bottom $gate $way]
        dict set dev $device options $options
        lappend members $device
        set previous $extent_x
        set stack_left  [expr {min($stack_left, $x - $extent_x)}]
        set stack_right [expr {max($stack_right, $x + $extent_x)}]
    }
    lappend stack [list row $name $members]
    set cursor [expr {$y - $half_height}]
}

proc row_members {name} {
    global stack
    foreach item $stack {
        if {[lindex $item 0] eq "row" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    error "no row $name"
}

proc extent {devices} {
    global dev
    set x1 1e9
    set x2 -1e9
    foreach device $devices {
        set d [dict get $dev $device]
        set extent_x [half_width [dict get $d model] [dict get $d w]]
        set x1 [expr {min($x1, [dict get $d x] - $extent_x)}]
        set x2 [expr {max($x2, [dict get $d x] + $extent_x)}]
    }
    return [list $x1 $x2]
}

# Unit arrays, one letter a slot. A dummy (d) has every terminal on the
# supply, so that LVS drops it as a shorted device. The first unit carries
# the stub of the array's gate, which reaches the other units through their
# joined bars.
set unit_count [dict create]
proc unit_array {row pattern groups model w l gate supply drain_side way} {
    global unit_count
    set entries {}
    set slot 0
    set first 1
    set supply_way [expr {$drain_side eq "top" ? "d" : "u"}]
    foreach letter [split [string map {" " ""} $pattern] ""] {
        if {$letter eq "d"} {
            lappend entries [list "${row}_dummy$slot" $model $w $l = = $supply $supply_way tie]
        } else {
            lassign [dict get $groups $letter] prefix drain
            dict incr unit_count $prefix
            set name "${prefix}_[expr {[dict get $unit_count $prefix] - 1}]"
            set gate_way [expr {$first ? $way : "-"}]
            set first 0
            if {$drain_side eq "top"} {
                lappend entries [list $name $model $w $l $drain $supply $gate $gate_way {}]
            } else {
                lappend entries [list $name $model $w $l $supply $drain $gate $gate_way {}]
            }
        }
        incr slot
    }
    return $entries
}

# ----------------------------------------------------------------- wiring

proc stub {channel net x y1 width} {
    global pins
    track_y $channel $net
    lappend pins [list $channel $net $x $y1 $width]
}

proc trunk {net x args} {
    global trunks
    lappend trunks [list $net $x $args]
}

proc tap_strip {channel type net x1 x2} {
    global strips
    lappend strips [list $channel $type $net $x1 $x2]
}

proc row_pins {members above below} {
    global dev
    set previous ""
    foreach device $members {
        set d [dict get $dev $device]
        lassign [dict get $d nets] top bottom gate way
        set model [dict get $d model]
        set w [dict get $d w]
        set l [dict get $d l]
        set x [dict get $d x]
        set y [dict get $d y]
        set options [dict get $d options]
        set bar [expr {$w / 2.0 + [bar_gap $model] + 0.115}]
        set dx 0.0
        foreach option $options {
            if {[string match dx=* $option]} {set dx [string range $option 3 end]}
        }

        # dummy pads on the gate
        if {[lsearch $options tie] >= 0} {
            set bar_edge [expr {$x + $w / 2.0 + [bar_gap $model] + 0.23}]
            rect metal1 [expr {$x + $w / 2.0 - 0.15}] [expr {$y + $l / 2.0 - 0.3}] \
                $bar_edge [expr {$y + $l / 2.0 + 0.26}]
            rect metal1 [expr {$x + $w / 2.0 - 0.15}] [expr {$y - $l / 2.0 + 0.3}] \
                $bar_edge [expr {$y - $l / 2.0 - 0.26}]
        }

        # pad and gate stubs
        if {[string index $top 0] ni {* =}} {
            stub $above $top [expr {$x + $dx}] [expr {$y + $l / 2.0 + 0.03}] 0.25
        }
        if {[string index $bottom 0] ni {* =}} {
            stub $below $bottom [expr {$x + $dx}] [expr {$y - $l / 2.0 - 0.03}] 0.25
        }
        switch -- $way {
            u {stub $above $gate [expr {$x - $bar}] $y 0.23}
            d {stub $below $gate [expr {$x - $bar}] $y 0.23}
            U {stub $above $gate [expr {$x + $bar}] $y 0.23}
            D {stub $below $gate [expr {$x + $bar}] $y 0.23}
        }

        # bars of neighbours on one gate net and one length
        if {$previous ne ""} {
            set p [dict get $dev $previous]
            if {[lindex [dict get $p nets] 2] eq $gate && [dict get $p l] == $l} {
                set x1 [expr {[dict get $p x] + [dict get $p w] / 2.0 + [bar_gap [dict get $p model]]}]
                set x2 [expr {$x - $w / 2.0 - [bar_gap $model]}]
                rect metal1 $x1 [expr {$y - $l / 2.0 + 0.02}] $x2 [expr {$y + $l / 2.0 - 0.02}]
            }
        }
        set previous $device
    }
}

# series link between the pads on one side of two neighbours
proc link {first second side} {
    global dev
    set a [dict get $dev $first]
    set b [dict get $dev $second]
    set l [dict get $a l]
    set sign [expr {$side eq "top" ? 1.0 : -1.0}]
    set y1 [expr {[dict get $a y] + $sign * ($l / 2.0 + 0.16)}]
    set y2 [expr {[dict get $a y] + $sign * ($l / 2.0 + 0.44)}]
    rect metal1 [expr {[dict get $a x] - 0.125}] $y1 [expr {[dict get $b x] + 0.125}] $y2
}

proc draw_wiring {} {
    global channels pins trunks strips

    # stubs and landing vias
    # A via closer than 0.32 um to another one on its track is left out,
    # because the two cuts would break the via spacing. The landing pads
    # overlap, so the stub still reaches the track.
    set shapes {}
    set vias [dict create]
    foreach pin $pins {
        lassign $pin channel net x y1 width
        set track [track_y $channel $net]
        set half [expr {$width / 2.0}]
        rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $track
        set key "$channel $net"
        set near 0
        if {[dict exists $vias $key]} {
            foreach other [dict get $vias $key] {
                if {abs($other - $x) < 0.32} {set near 1}
            }
        }
        if {!$near} {
            via1 $x $track
            dict lappend vias $key $x
        }
        reach $channel $net $x
        lappend shapes [list $net [expr {$x - $half}] [expr {min($y1, $track)}] \
            [expr {$x + $half}] [expr {max($y1, $track)}]]
        lappend shapes [list $net [expr {$x - 0.16}] [expr {$track - 0.16}] \
            [expr {$x + 0.16}] [expr {$track + 0.16}]]
    }

    # tap strips, joined to their track at the left end
    foreach strip $strips {
        lassign $strip channel type net x1 x2
        if {[dict get $channels $channel strip] eq "bottom"} {
            set y [expr {[dict get $channels $channel bottom] + 0.675}]
        } else {
            set y [expr {[dict get $channels $channel top] - 0.675}]
        }
        rect ${type}subdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        rect locali [expr {$x1 + 0.07}] [expr {$y - 0.085}] [expr {$x2 - 0.07}] [expr {$y + 0.085}]
        rect ${type}subdiffcont [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
        set xc [expr {$x1 + 0.4}]
        mcon $xc $y
        set track [track_y $channel $net]
        rect metal1 [expr {$xc - 0.16}] [expr {$y + 0.16}] [expr {$xc + 0.16}] $track
        via1 $xc $track
        reach $channel $net $xc
        lappend shapes [list $net [expr {$xc - 0.16}] [expr {min($y, $track) - 0.16}] \
            [expr {$xc + 0.16}] [expr {max($y, $track) + 0.16}]]
    }

    # spacing of stubs
    # Stubs of two nets closer than the metal1 spacing stop the drawing. Two
    # stubs of one net that come that close are bridged, because the notch
    # between them is a spacing fault too.
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] net_a ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] net_b bx1 by1 bx2 by2
            if {!($ax1 < $bx2 + 0.14 && $bx1 < $ax2 + 0.14 && $ay1 < $by2 + 0.14 && $by1 < $ay2 + 0.14)} continue
            if {$net_a ne $net_b} {
                puts stderr "stub clash: $net_a at [format %.2f $ax1] [format %.2f $ay1],\
                    $net_b at [format %.2f $bx1] [format %.2f $by1]"
                set ::clashes 1
                continue
            }
            set overlap_x [expr {$ax1 <= $bx2 && $bx1 <= $ax2}]
            set overlap_y [expr {$ay1 <= $by2 && $by1 <= $ay2}]
            if {$overlap_x && $overlap_y} continue
            set gx1 [expr {$overlap_x ? max($ax1, $bx1) : min($ax2, $bx2)}]
            set gx2 [expr {$overlap_x ? min($ax2, $bx2) : max($ax1, $bx1)}]
            set gy1 [expr {$overlap_y ? max($ay1, $by1) : min($ay2, $by2)}]
            set gy2 [expr {$overlap_y ? min($ay2, $by2) : max($ay1, $by1)}]
            rect metal1 $gx1 $gy1 $gx2 $gy2
        }
    }

    # trunks
    foreach entry $trunks {
        lassign $entry net x options
        set ys {}
        dict for {name channel} $channels {
            if {[dict exists [dict get $channel tracks] $net]} {
                set track [track_y $name $net]
                lappend ys $track
                reach $name $net $x
                via2 $x $track
            }
        }
        foreach {key value} $options {
            if {$key eq "-via"} {
                lappend ys $value
                via2 $x $value
            }
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {[dict exists $options -port]} {
            set y2 [expr {$y2 + 1.0}]
        }
        rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
        if {[dict exists $options -port]} {
            label_port [dict get $options -port] metal3 $x [expr {$y2 - 0.2}]
        }
    }

    # tracks
    dict for {name channel} $channels {
        dict for {net span} [dict get $channel spans] {
            lassign $span x1 x2
            set track [track_y $name $net]
            rect metal2 [expr {$x1 - 0.2}] [expr {$track - 0.16}] [expr {$x2 + 0.2}] [expr {$track + 0.16}]
        }
    }
}

# =============================================================================
# Core
# =============================================================================

# ----------------------------------------------------------------- amplifier bias units
# Tail (MT, 11), second-stage source (M6, 12), boost array (MB, 25) and
# boost sensor (MU) on vbp, interleaved over two rows

set pmos_groups {B {MB bs} T {MT tail} O {M6 vout} U {MU gb}}

channel C0 {vdda} -strip top
row R1 0.0 {pitch 1.7} [unit_array R1 "d BTBOBTBOBTBO U OBTBOBTBOBTB d" $pmos_groups \
    pfet_01v8 0.5 8 vbp vdda bottom d]
channel C1 {tail vout gb bs vbp}
row R2 0.85 {pitch 1.7} [unit_array R2 "d BOBTBOBTBOBB TBOBTBOBTBOB d" $pmos_groups \
    pfet_01v8 0.5 8 vbp vdda top u]
channel C2 {vdda bs vout pd_a gb} -strip top

# ----------------------------------------------------------------- PMOS of both stages
# The cross-coupled loads sit inside their diodes with CM7 first, so that a
# d1 gate bar faces a d2c bar only once.

row R3 1.0 {gap 0.3} {
    {MP   pfet_01v8     1    0.5  bs   bp   pd_a u {}}
    {MS   pfet_01v8     1    0.5  vout bp   gb   u {}}
    {CM4  pfet_01v8_lvt 0.42 7    vdda d1   d1   d {}}
    {CM7  pfet_01v8_lvt 0.42 10.5 vdda d2c  d1   d {}}
    {CM6  pfet_01v8_lvt 0.42 10.5 vdda d1   d2c  d {}}
    {CM5  pfet_01v8_lvt 0.42 7    vdda d2c  d2c  d {}}
    {CM11 pfet_01v8_lvt 0.42 4    vdda x    d2c  d {}}
    {CM13 pfet_01v8     0.42 0.5  vdda trip x    d {}}
    {CM18 pfet_01v8     0.42 1    vdda pd_b pd_a u {}}
    {CM20 pfet_01v8     0.42 1    vdda d1   pd_b d {}}
    {CM21 pfet_01v8     0.42 1    vdda d2c  pd_b d {}}
    {CM22 pfet_01v8     0.42 1    vdda x    pd_b d {}}
    {CM24 pfet_01v8     0.42 1    vdda d2c  gb   u {}}
}
set well_vdda_bottom $cursor

# pd_b, static while converting, keeps x off trip, and vout keeps d1 off d2c.
channel C3 {bp trip pd_b x d1 vout d2c o1 vhi}

# ----------------------------------------------------------------- comparator input pair
# CM2 (gate vout) and CM3 (gate vhi) in two fingers each, common centroid,
# right under their loads and beside the amplifier's second stage

row NX 1.5 {gap 0.3} {
    {ND0   nfet_01v8 2    3   =    =      tail_c d tie}
    {CM2_0 nfet_01v8 2    3   d1   tail_c vout   u {}}
    {CM3_0 nfet_01v8 2    3   d2c  tail_c vhi    u {}}
    {CM3_1 nfet_01v8 2    3   d2c  tail_c vhi    u {}}
    {CM2_1 nfet_01v8 2    3   d1   tail_c vout   u {}}
    {ND1   nfet_01v8 2    3   =    =      tail_c d tie}
    {M5    nfet_01v8 2.2  2   vout vss    o1     u {}}
    {MC    nfet_01v8 0.42 1   vout vss    pd_a   d {}}
    {XRST  nfet_01v8 0.6  0.8 vout sum    rst    d {}}
    {CM8   nfet_01v8 0.42 0.5 d1   hs     trip   u {}}
    {CM9   nfet_01v8 0.42 0.5 d2c  hs     x      u {}}
    {CM14  nfet_01v8 0.42 0.5 trip ns     x      u {}}
    {CM16  nfet_01v8 0.42 1   x    fs     trip   u {}}
    {CM19  nfet_01v8 0.42 1   pd_b vss    pd_a   d {}}
    {CM23  nfet_01v8 0.42 1   trip vss    pd_a   d {}}
}
channel C4 {tail_c hs ns fs rst pd_a vss sum vbn x} -strip top

# ----------------------------------------------------------------- comparator bias
# Tail (CM1, 5) and output-stage (CM12, 2) units on vbn, CM15, the
# hysteresis tail of five L=20 devices in series, and R_IN. CM12 takes the
# right end of its array, next to the x trunk.

set comp_groups {T {CM1 tail_c} X {CM12 x}}
row NZ 0.0 {pitch 1.7} [concat \
    [unit_array NZ "d TTTTT XX" $comp_groups nfet_01v8 0.5 8 vbn vss top u] {
    {CM15      nfet_01v8 1    8  ns   vss  vbn - gap}
    {NZ_dummy9 nfet_01v8 0.5  8  =    =    vss d {gap tie}}
    {CM17      nfet_01v8 0.42 16 fs   vss  vbn u gap}
    {CM10a     nfet_01v8 0.5  20 hs   *h1  vbn u gap}
    {CM10b     nfet_01v8 0.5  20 *h2  *h1  vbn - {}}
    {CM10c     nfet_01v8 0.5  20 *h2  *h3  vbn - {}}
    {CM10d     nfet_01v8 0.5  20 *h4  *h3  vbn - {}}
    {CM10e     nfet_01v8 0.5  20 *h4  vss  vbn - {}}
}]
link CM10a CM10b bottom
link CM10b CM10c top
link CM10c CM10d bottom
link CM10d CM10e top

# R_IN, 129 um in nine segments, from ipd (bottom) to sum
resistor RIN 14.33 9 38.0 [dict get $dev CM10a y]
lassign [dict get $resistors RIN] rin_x1 rin_y1 rin_x2 rin_y2
stub C4 sum $rin_x2 [expr {$rin_y2 - 1.0}] 0.25
channel C5 {vss pd_a} -strip top

# ----------------------------------------------------------------- amplifier NMOS
# Mirror diode (M3, 8) and output (M4, 8) units on d2 with the boost sensor
# copy (MD), and the sleep clamps of o1 and gb

set nmos_groups {3 {M3 d2} 4 {M4 o1} D {MD gb}}
row NY 0.0 {pitch 1.7} [concat \
    [unit_array NY "d 34343434 D 43434343 d" $nmos_groups nfet_01v8 0.5 8 d2 vss bottom d] {
    {MK nfet_01v8 0.42 1 vss o1 pd_a u gap}
    {MG nfet_01v8 0.42 1 vss gb pd_a u gap}
}]
channel C6 {gb o1 d2}

# ----------------------------------------------------------------- amplifier input pair
# M1 (gate vlo) and M2 (gate sum) in four fingers each, cross-coupled over
# two rows with dummies at both ends, in their own well on tail

set well_tail_top $cursor
row Q1 4.0 {gap 0.3} {
    {QD0  pfet_01v8_lvt 5 5 =    =    tail d tie}
    {M1_0 pfet_01v8_lvt 5 5 o1   tail vlo  d dx=-1}
    {M2_0 pfet_01v8_lvt 5 5 d2   tail sum  d dx=-1}
    {M2_1 pfet_01v8_lvt 5 5 d2   tail sum  d dx=-1}
    {M1_1 pfet_01v8_lvt 5 5 o1   tail vlo  d dx=-1}
    {QD1  pfet_01v8_lvt 5 5 =    =    tail d tie}
}
channel Cq {vlo tail sum} -strip top
row Q2 4.0 {gap 0.3} {
    {QD2  pfet_01v8_lvt 5 5 =    =    tail u tie}
    {M2_2 pfet_01v8_lvt 5 5 tail d2   sum  U dx=1}
    {M1_2 pfet_01v8_lvt 5 5 tail o1   vlo  U dx=1}
    {M1_3 pfet_01v8_lvt 5 5 tail o1   vlo  U dx=1}
    {M2_3 pfet_01v8_lvt 5 5 tail d2   sum  U dx=1}
    {QD3  pfet_01v8_lvt 5 5 =    =    tail u tie}
}
set well_tail_bottom $cursor
channel C7 {o1 d2}

# ----------------------------------------------------------------- feedback capacitor
# Cf is four MIM units in a 2x2 array beside the amplifier's output rows.
# The top plates are contacted on a narrow strip (ccov 10), because Magic
# counts all metal4 over a bottom plate as wiring capacitance to vout. The
# bottom plates share one metal3 sheet with the Miller capacitor, and the
# top strips meet above the array and leave it at its lower right corner
# for R_S.

set top_of_core [dict get $channels C0 top]
set cf_x1 [expr {$stack_right + 1.5 + 8.76}]
set cf_x2 [expr {$cf_x1 + 18.4}]
set cf_y1 [expr {$top_of_core - 2.0 - 8.03}]
set cf_y2 [expr {$cf_y1 - 17.0}]
set unit_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 15.66 l 15.66 ccov 10]
place_cell CF1 $unit_cap $cf_x1 $cf_y1 h
place_cell CF2 $unit_cap $cf_x2 $cf_y1
place_cell CF3 $unit_cap $cf_x1 $cf_y2 h
place_cell CF4 $unit_cap $cf_x2 $cf_y2
rect metal3 [expr {$cf_x1 - 8.76}] [expr {$cf_y2 - 8.03}] [expr {$cf_x2 + 8.76}] [expr {$cf_y1 + 8.03}]

# top strips, cft
set strip_x1 [expr {$cf_x1 + 0.73}]
set strip_x2 [expr {$cf_x2 - 0.73}]
set cft_y [expr {$cf_y2 - 8.8}]
set bridge_y [expr {$cf_y1 + 8.9}]
rect metal4 [expr {$strip_x1 - 0.5}] [expr {$cf_y2 - 7.0}] [expr {$strip_x1 + 0.5}] [expr {$bridge_y + 0.3}]
rect metal4 [expr {$strip_x2 - 0.5}] [expr {$cft_y - 0.3}] [expr {$strip_x2 + 0.5}] [expr {$bridge_y + 0.3}]
rect metal4 [expr {$strip_x1 - 0.5}] [expr {$bridge_y - 0.3}] [expr {$strip_x2 + 0.5}] [expr {$bridge_y + 0.3}]

# bottom sheet to the vout trunk
set vout_x [expr {$stack_right - 0.2}]
set vout_strap_y [expr {$cf_y1 + 2.0}]
rect metal3 [expr {$vout_x - 0.2}] [expr {$vout_strap_y - 0.3}] [expr {$cf_x1 - 8.5}] \
    [expr {$vout_strap_y + 0.3}]

# ----------------------------------------------------------------- Miller network
# CC under the right column with its bottom plate in the sheet, RZ (650 um
# in thirteen segments) under the left column from o1 (bottom) to cz

set cc_x [expr {$cf_x2 + 0.9}]
set cc_y [expr {$cf_y2 - 8.03 - 1.5 - 4.7}]
set miller_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 9 l 9 ccov 20]
place_cell CC $miller_cap $cc_x $cc_y
rect metal3 [expr {$cc_x - 3.0}] [expr {$cc_y + 4.0}] [expr {$cc_x + 3.0}] [expr {$cf_y2 - 7.5}]

resistor RZ 50.0 13 [expr {$cf_x1 + 0.17}] [expr {$cc_y + 4.7 - 27.175}]
lassign [dict get $resistors RZ] rz_x1 rz_y1 rz_x2 rz_y2
via1 $rz_x1 $rz_y1
via2 $rz_x1 $rz_y1
rect metal3 [expr {$rz_x1 - 0.2}] [track_y C6 o1] [expr {$rz_x1 + 0.2}] $rz_y1
via2 $rz_x1 [track_y C6 o1]
reach C6 o1 $rz_x1
rect metal4 [expr {$rz_x2 - 0.25}] [expr {$rz_y2 - 0.3}] [expr {$cc_x - 0.23}] [expr {$rz_y2 + 0.3}]
via3 $rz_x2 $rz_y2
via2 $rz_x2 $rz_y2
via1 $rz_x2 $rz_y2

# ----------------------------------------------------------------- delay compensation resistor
# R_S, 1146 um in 25 segments, right of RZ and under CC, from sum (bottom
# left) to cft (top right). cft runs on metal4 in the gap between Cf and CC
# and stays clear of every switching net.

set rs_length 45.84
set rs_x [expr {$cf_x2 - 1.2}]
set rs_y [expr {$cc_y - 6.0 - ($rs_length - 0.16) / 2.0 - 2.13}]
resistor RS $rs_length 25 $rs_x $rs_y
lassign [dict get $resistors RS] rs_x1 rs_y1 rs_x2 rs_y2
set sum_x [expr {$stack_right - 1.2}]
via1 $rs_x1 $rs_y1
rect metal2 $sum_x [expr {$rs_y1 - 0.16}] $rs_x1 [expr {$rs_y1 + 0.16}]

rect metal4 [expr {$strip_x2 - 0.5}] [expr {$cft_y - 0.3}] [expr {$rs_x2 + 0.25}] [expr {$cft_y + 0.3}]
rect metal4 [expr {$rs_x2 - 0.25}] [expr {$rs_y2 - 0.25}] [expr {$rs_x2 + 0.25}] [expr {$cft_y + 0.3}]
via3 $rs_x2 $rs_y2
via2 $rs_x2 $rs_y2
via1 $rs_x2 $rs_y2

# ----------------------------------------------------------------- pins
set above ""
set pending {}
foreach item $stack {
    if {[lindex $item 0] eq "channel"} {
        foreach members $pending {
            row_pins $members $above [lindex $item 1]
        }
        set pending {}
        set above [lindex $item 1]
    } else {
        lappend pending [lindex $item 2]
    }
}

# ----------------------------------------------------------------- well and substrate taps
lassign [extent [concat [row_members R1] [row_members R2] [row_members R3]]] well_left well_right
lassign [extent {QD0 QD1 QD2 QD3}] pair_left pair_right
tap_strip C0 n vdda [expr {$well_left - 0.6}] [expr {$well_right + 0.6}]
tap_strip C2 n vdda [expr {$well_left - 0.6}] [expr {$well_right + 0.6}]
tap_strip C4 p vss  [expr {$stack_left - 0.6}] [expr {$stack_right + 0.6}]
tap_strip C5 p vss  [expr {$stack_left - 0.6}] [expr {$stack_right + 0.6}]
tap_strip Cq n tail [expr {$pair_left - 0.3}] [expr {$pair_right + 0.3}]

# ----------------------------------------------------------------- guard ring
set ring_x1 [expr {$stack_left - 3.0}]
set ring_x2 [expr {$cf_x2 + 8.76 + 2.0}]
set ring_y1 [expr {$cursor - 1.8}]
set ring_y2 1.8

proc ring_side {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect locali $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
        rect psubdiffcont [expr {$x1 + 0.15}] [expr {$yc - 0.085}] [expr {$x2 - 0.15}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect locali [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
        rect psubdiffcont [expr {$xc - 0.085}] [expr {$y1 + 0.6}] [expr {$xc + 0.085}] [expr {$y2 - 0.6}]
    }
}
ring_side $ring_x1 [expr {$ring_y1 - 0.3}] $ring_x2 [expr {$ring_y1 + 0.3}]
ring_side $ring_x1 [expr {$ring_y2 - 0.3}] $ring_x2 [expr {$ring_y2 + 0.3}]
ring_side [expr {$ring_x1 - 0.3}] [expr {$ring_y1 - 0.3}] [expr {$ring_x1 + 0.3}] [expr {$ring_y2 + 0.3}]
ring_side [expr {$ring_x2 - 0.3}] [expr {$ring_y1 - 0.3}] [expr {$ring_x2 + 0.3}] [expr {$ring_y2 + 0.3}]
mcon 7.6 $ring_y1
via1 7.6 $ring_y1

# ----------------------------------------------------------------- trunks
# Switching nets run on the left, then vss as a shield, the quiet
# references, and the amplifier's own nets. sum and vout run at the right
# edge, next to the capacitor array. x joins only C3 and C4, so its trunk
# runs under CM11 and CM12, below bs in the same column, to keep the
# comparator's slow node short.

trunk vdda  0.6 -port vdda
trunk trip  1.6 -port trip
trunk pd_a  3.6 -port pd_a
trunk rst   4.6 -port rst
trunk gb    6.6
trunk vss   7.6 -port vss -via $ring_y1
trunk vbp   8.6 -port vbp
trunk vbn   9.6 -port vbn
trunk vlo  10.6 -port vlo
trunk vhi  11.6 -port vhi
trunk x    12.6
trunk bs   12.6
trunk tail 13.6
trunk o1   14.6
trunk d2   15.6
trunk sum  $sum_x -via $rs_y1
trunk vout $vout_x -port vout -via $vout_strap_y

# ----------------------------------------------------------------- draw
set clashes 0
draw_wiring
if {$clashes} {
    puts stderr "pleolum_core: stub clashes, layout not written"
    quit -noprompt
}

# ipd on its own metal2 tab beside the via
via1 $rin_x1 $rin_y1
rect metal2 [expr {$rin_x1 - 0.16}] [expr {$rin_y1 - 1.0}] [expr {$rin_x1 + 0.16}] $rin_y1
label_port ipd metal2 $rin_x1 [expr {$rin_y1 - 0.7}]

rect nwell [expr {$well_left - 1.2}] $top_of_core \
    [expr {$well_right + 1.2}] [expr {$well_vdda_bottom - 0.35}]
rect nwell [expr {$pair_left - 0.8}] [expr {$well_tail_top + 0.35}] \
    [expr {$pair_right + 0.8}] [expr {$well_tail_bottom - 0.35}]

# ----------------------------------------------------------------- write
select top cell
writeall force
gds write pleolum_core
puts "pleolum_core: [dict size $dev] transistors, [dict size $resistors] resistors"
quit -noprompt
