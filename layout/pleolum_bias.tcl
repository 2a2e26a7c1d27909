# =============================================================================
# pleolum_bias.tcl -- Magic drawing of the bias block
# =============================================================================

units internal
snap internal
drc off
load pleolum_bias -silent
catch {cellname delete "(UNNAMED)"}

# ----------------------------------------------------------------- device sizes
# Every row below takes its sizes from these tables. Unit arrays and their
# dummies take the size of their unit.

set sizes {
    M1    nfet_01v8  40    4
    M2    nfet_01v8  40    4
    MK    nfet_01v8  64    1
    MC1   nfet_01v8  6.7   4
    MBN   nfet_01v8  0.5   8
    M3    pfet_01v8  3     16
    M4    pfet_01v8  3     16
    MBP   pfet_01v8  0.5   8
    MBC   pfet_01v8  0.5   8
    MH    pfet_01v8  4     1
    MIP   pfet_01v8  0.42  1
    MIN   nfet_01v8  0.42  1
    MKI   pfet_01v8  0.42  1
    MKP   pfet_01v8  0.42  1
    MKN   nfet_01v8  0.42  1
    MKL   nfet_01v8  0.42  1
    MKH   nfet_01v8  0.42  1
    MSP   pfet_01v8  0.42  1
    MSN   nfet_01v8  5     4
    MST   nfet_01v8  0.42  1
    MSS   nfet_01v8  0.42  1
    MSB   pfet_01v8  0.5   3
    MSBS  nfet_01v8  0.42  1
    MSV   nfet_01v8  0.42  1
    MR    pfet_01v8  0.5   8
    MSX   nfet_01v8  0.42  1
    MSW   nfet_01v8  0.42  1
}

# res_high_po_0p35: name, segment length (um), segments
set resistor_sizes {
    RB    98.7   10
    RDV1  98.7   21
    RDV2  98.7   39
    RK    25     32
    RV    25     96
}

set table $sizes
set sizes [dict create]
foreach {name model w l} $table {
    dict set sizes $name [list $model $w $l]
}
set table $resistor_sizes
set resistor_sizes [dict create]
foreach {name length segments} $table {
    dict set resistor_sizes $name [list $length $segments]
}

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

proc place_cell {name cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $name
}

# ----------------------------------------------------------------- rows and channels
# Rows of devices alternate with routing channels down the page. A channel
# holds one metal2 track per net, every pin reaches its track by a straight
# metal1 stub, and metal3 trunks join the tracks of one net. A lane is a
# track shared by short pieces of several nets that never overlap.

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
    set ys [dict create]
    set index 0
    foreach track $tracks {
        dict set ys $track [expr {$top - $upper - 0.16 - 0.6 * $index}]
        incr index
    }
    set bottom [expr {$top - $upper - 0.6 * $index + 0.28 - 0.45}]
    dict set channels $name [dict create top $top bottom $bottom tracks $ys strip $strip \
        spans [dict create]]
    lappend stack [list channel $name]
    set cursor $bottom
}

proc track_y {channel track} {
    global channels
    set ys [dict get $channels $channel tracks]
    if {![dict exists $ys $track]} {
        error "channel $channel has no track for $track"
    }
    return [dict get $ys $track]
}

proc reach {channel net x {track ""}} {
    global channels
    if {$track eq ""} {set track $net}
    track_y $channel $track
    set spans [dict get $channels $channel spans]
    set x1 $x
    set x2 $x
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] track x1 x2
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x)}]
    }
    dict set channels $channel spans $net [list $track $x1 $x2]
}

# A row starts at its left edge and spaces its devices by a gap.
# Row entry: name size top bottom gate way options
#   size         key of the size table
#   top, bottom  net of the pad, = for a pad tied to the gate, *net for a
#                pad joined by a link
#   way          u or d: gate stub from the left bar up or down, U or D from
#                the right bar, - for none (the bars join the neighbours')
#   options      tie (both pads on the right bar), gap=G (wider spacing)
proc row {name left spacing devices} {
    global cursor stack dev stack_left stack_right sizes
    set half_height 0.0
    foreach entry $devices {
        lassign [dict get $sizes [lindex $entry 1]] model w l
        set half_height [expr {max($half_height, $l / 2.0 + 0.29)}]
    }
    set y [expr {$cursor - $half_height}]
    set x $left
    set previous ""
    set members {}
    foreach entry $devices {
        lassign $entry device size top bottom gate way options
        lassign [dict get $sizes $size] model w l
        set extent_x [half_width $model $w]
        if {$previous eq ""} {
            set x [expr {$x + $extent_x}]
        } else {
            set gap $spacing
            foreach option $options {
                if {[string match gap=* $option]} {set gap [string range $option 4 end]}
            }
            set x [expr {$x + $previous + $gap + $extent_x}]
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
# supply, so that LVS drops it as a shorted device. Only the first unit
# carries a gate stub, which reaches the others through their joined bars.
set unit_count [dict create]
proc unit_array {row pattern groups supply drain_side way dummy_way} {
    global unit_count
    set entries {}
    set slot 0
    set first 1
    foreach letter [split [string map {" " ""} $pattern] ""] {
        if {$letter eq "d"} {
            set size [lindex [dict get $groups [lindex [dict keys $groups] 0]] 0]
            lappend entries [list "${row}_dummy$slot" $size = = $supply $dummy_way tie]
        } else {
            lassign [dict get $groups $letter] prefix drain source gate
            dict incr unit_count $prefix
            set name "${prefix}_[expr {[dict get $unit_count $prefix] - 1}]"
            set gate_way [expr {$first ? $way : "-"}]
            set first 0
            if {$drain_side eq "top"} {
                lappend entries [list $name $prefix $drain $source $gate $gate_way {}]
            } else {
                lappend entries [list $name $prefix $source $drain $gate $gate_way {}]
            }
        }
        incr slot
    }
    return $entries
}

# ----------------------------------------------------------------- wiring

proc stub {channel net x y1 width {track ""}} {
    global pins
    if {$track eq ""} {set track $net}
    track_y $channel $track
    lappend pins [list $channel $net $track $x $y1 $width]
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
            stub $above $top $x [expr {$y + $l / 2.0 + 0.03}] 0.25
        }
        if {[string index $bottom 0] ni {* =}} {
            stub $below $bottom $x [expr {$y - $l / 2.0 - 0.03}] 0.25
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
    # A via closer than 0.32 um to another one of its net is left out,
    # because the two cuts would break the via spacing. The landing pads
    # overlap, so the stub still reaches the track.
    set shapes {}
    set vias [dict create]
    foreach pin $pins {
        lassign $pin channel net track x y1 width
        set ty [track_y $channel $track]
        set half [expr {$width / 2.0}]
        rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $ty
        set key "$channel $net"
        set near 0
        if {[dict exists $vias $key]} {
            foreach other [dict get $vias $key] {
                if {abs($other - $x) < 0.32} {set near 1}
            }
        }
        if {!$near} {
            via1 $x $ty
            dict lappend vias $key $x
        }
        reach $channel $net $x $track
        lappend shapes [list $net [expr {$x - $half}] [expr {min($y1, $ty)}] \
            [expr {$x + $half}] [expr {max($y1, $ty)}]]
        lappend shapes [list $net [expr {$x - 0.16}] [expr {$ty - 0.16}] \
            [expr {$x + 0.16}] [expr {$ty + 0.16}]]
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

    # tracks and lanes
    dict for {name channel} $channels {
        dict for {net span} [dict get $channel spans] {
            lassign $span track x1 x2
            set ty [track_y $name $track]
            rect metal2 [expr {$x1 - 0.2}] [expr {$ty - 0.16}] [expr {$x2 + 0.2}] [expr {$ty + 0.16}]
        }
    }
}

# =============================================================================
# Bias
# =============================================================================

# ----------------------------------------------------------------- PMOS stacks
# M3a..d and M4a..d interdigitated as 3 4 4 3 3 4 4 3, so both stacks share
# one centroid. Pads of neighbours in one stack are linked, the others meet
# on tracks.

channel C0 {vdda vddb vhi vpi m4_2 sk2 sv2 vss vcas lane_B lane_L lane_H} -strip top
row P1 0.0 0.3 {
    {P1_dummy0 M3  =     =     vdda u tie}
    {M3a       M3  vddb  m3_1  vpi  u {}}
    {M4a       M4  vddb  *m41  vpi  - {}}
    {M4b       M4  m4_2  *m41  vpi  - {}}
    {M3b       M3  *m32  m3_1  vpi  - {}}
    {M3c       M3  *m32  m3_3  vpi  - {}}
    {M4c       M4  m4_2  *m43  vpi  - {}}
    {M4d       M4  vhi   *m43  vpi  - {}}
    {M3d       M3  vpi   m3_3  vpi  - {}}
    {P1_dummy1 M3  =     =     vdda u tie}
}
link M4a M4b bottom
link M3b M3c top
link M4c M4d bottom

# ----------------------------------------------------------------- PMOS header, clamps and start-up
# The header, inverter and clamps sit at the left, the bias lines in the
# middle and the start-up devices at the right end, apart from the stacks.

channel C1 {vdda m3_1 m3_3 vddb pd_a pd_b vpi vbp vbn st sv1} -strip top
set mr_units {}
for {set i 0} {$i < 8} {incr i} {
    lappend mr_units [list MR_$i MR sv1 vdda sv1 [expr {$i ? "-" : "u"}] {}]
}
row P2 0.0 0.3 [concat {
    {MH   MH   vddb  vdda  pd_a u {}}
    {MIP  MIP  pd_b  vdda  pd_a - {}}
    {MKI  MKI  vpi   vdda  pd_b u {}}
    {MKP  MKP  vbp   vdda  pd_b - {}}
    {MBP  MBP  vbp   vdda  vbp  u gap=1.5}
    {MBC  MBC  vbn   vdda  vbp  - {}}
    {MSP  MSP  st    vdda  pd_b u gap=3}
    {MSB  MSB  vddb  sb    vpi  u {}}
} $mr_units]

# ----------------------------------------------------------------- NMOS cascode, mirrors, clamps and start-up
# The well ends under the third tap strip, at the top of C2.

channel C2 {vdda sb vpi vbp vbn pd_b vlo vhi st sk2 vcas pd_a} -strip top
set well_bottom [expr {[dict get $channels C2 top] - 1.35}]
row N1 0.0 0.3 {
    {MK    MK    vpi   n2    vcas u {}}
    {MC1   MC1   vbp   vss   vlo  u gap=1.5}
    {MBN   MBN   vbn   vss   vbn  u gap=1.5}
    {MIN   MIN   pd_b  vss   pd_a u {}}
    {MKN   MKN   vbn   vss   pd_a - {}}
    {MKL   MKL   vlo   vss   pd_a - {}}
    {MKH   MKH   vhi   vss   pd_a - {}}
    {MSN   MSN   st    vss   vlo  u gap=3}
    {MSBS  MSBS  sb    vlo   st   u {}}
    {MSV   MSV   vbp   sv1   st   - {}}
    {MSX   MSX   *sv3  sv1   st   - {}}
    {MSW   MSW   *sv3  sv2   pd_b U {}}
    {MST   MST   vpi   *sk1  st   u {}}
    {MSS   MSS   sk2   *sk1  pd_b u {}}
}
link MSX MSW top
link MST MSS bottom

# ----------------------------------------------------------------- NMOS matched array
# M1 in the middle of a 3 by 7 array of M2 units, dummies in the corners.
# Rows turn over one by one, so drains and sources meet in shared channels.

set array_groups {M {M2 n2 nr vlo} X {M1 vlo vss vlo}}
set array_rows {
    {A1 "d M d" top    u d}
    {A2 "M M M" bottom d d}
    {A3 "M M M" top    u d}
    {A4 "M X M" bottom d d}
    {A5 "M M M" top    u d}
    {A6 "M M M" bottom d d}
    {A7 "d M d" top    u d}
}
set array_channels {
    {C3  {vss n2 vlo sv1 sv2}}
    {Ca1 {vss nr}}
    {Ca2 {n2 vlo}}
    {Ca3 {nr vss}}
    {Ca4 {vlo n2}}
    {Ca5 {vss nr}}
    {Ca6 {n2 vlo}}
}
foreach line $array_rows channel_entry $array_channels {
    lassign $line name pattern drain_side way dummy_way
    lassign $channel_entry channel_name tracks
    if {"vss" in $tracks} {
        channel $channel_name $tracks -strip top
    } else {
        channel $channel_name $tracks
    }
    row $name 0.0 0.3 [unit_array $name $pattern $array_groups vss $drain_side $way $dummy_way]
}
channel Ca7 {vss lane_B lane_L lane_H nr vlo vhi} -strip top

# ----------------------------------------------------------------- start-up resistors
# RK and RV in short segments joined in series on alternate ends, with both
# ends at the top, in the free corner right of the well and above the
# NMOS rows

set res_pitch 0.83

proc resistor {name x y} {
    global resistor_sizes res_pitch
    lassign [dict get $resistor_sizes $name] length segments
    if {$segments % 2} {error "$name needs an even number of segments"}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        l $length nx $segments guard 0]
    place_cell $name $cell [expr {$x + ($segments - 1) / 2.0 * $res_pitch}] $y
    set body [expr {($length - 0.16) / 2.0}]
    set pad_near [expr {$body + 0.025}]
    set pad_far  [expr {$body + 2.13}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set xa [expr {$x + $i * $res_pitch}]
        set xb [expr {$xa + $res_pitch}]
        if {$i % 2} {
            rect metal1 [expr {$xa - 0.125}] [expr {$y + $pad_near}] [expr {$xb + 0.125}] [expr {$y + $pad_far}]
        } else {
            rect metal1 [expr {$xa - 0.125}] [expr {$y - $pad_far}] [expr {$xb + 0.125}] [expr {$y - $pad_near}]
        }
    }
    return [list $x [expr {$x + ($segments - 1) * $res_pitch}] [expr {$y + ($pad_near + $pad_far) / 2.0}]]
}

lassign [extent [concat [row_members P1] [row_members P2]]] well_left well_right
set corner_top    [dict get $channels C0 bottom]
set corner_bottom [dict get $channels C2 top]
set corner_y [expr {($corner_top + $corner_bottom) / 2.0}]
foreach name {RK RV} {
    if {[lindex [dict get $resistor_sizes $name] 0] + 4.1 > $corner_top - $corner_bottom - 1.0} {
        error "$name is too long for the corner above the NMOS rows"
    }
}
lassign [resistor RK [expr {$well_right + 3.5}] $corner_y] rk_x1 rk_x2 rk_y
stub C0 vss $rk_x1 $rk_y 0.25
stub C0 sk2 $rk_x2 $rk_y 0.25
lassign [resistor RV [expr {$rk_x2 + 2.0 * $res_pitch}] $corner_y] rv_x1 rv_x2 rv_y
stub C0 vss $rv_x1 $rv_y 0.25
stub C0 sv2 $rv_x2 $rv_y 0.25

# ----------------------------------------------------------------- resistor array
# R_B, RDV1 and RDV2 share one array of equal segments, interleaved so that
# the three have nearly one centroid, with a dummy at each end. The letters
# are B (R_B), L (RDV1), H (RDV2) and D. Segments of one resistor join in
# series on alternate ends through short lanes in C0 and Ca7. The dummies
# have both ends on vss, so LVS drops them as shorted devices.

set res_pattern "D HLHBHLH HLHBHLH HLHBHLH HLHBHLH HLHBHLL HLHBHLH HLHBHLH HLHBHLH HLHBHLH HLHBHLH D"
set res_letters [split [string map {" " ""} $res_pattern] ""]
set res_count [llength $res_letters]
set res_length [lindex [dict get $resistor_sizes RB] 0]
foreach name {RB RDV1 RDV2} letter {B L H} {
    lassign [dict get $resistor_sizes $name] length segments
    if {$length != $res_length || [llength [lsearch -all $res_letters $letter]] != $segments} {
        error "$name does not fit the resistor pattern"
    }
}

set res_body  [expr {($res_length - 0.16) / 2.0}]
set pad_near  [expr {$res_body + 0.025}]
set pad_far   [expr {$res_body + 2.13}]
set top_lane    [track_y C0 lane_H]
set bottom_lane [track_y Ca7 lane_B]
set res_y  [expr {($top_lane + $bottom_lane) / 2.0}]
set res_x1 [expr {max($stack_right, $rv_x2) + 3.0}]
set res_x  [expr {$res_x1 + ($res_count - 1) / 2.0 * $res_pitch}]
place_cell RARRAY [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    l $res_length nx $res_count guard 0] $res_x $res_y

proc res_pad {side net x track} {
    global res_y pad_near pad_far
    set middle [expr {($pad_near + $pad_far) / 2.0}]
    if {$side eq "top"} {
        stub C0 $net $x [expr {$res_y + $middle}] 0.25 $track
    } else {
        stub Ca7 $net $x [expr {$res_y - $middle}] 0.25 $track
    }
}

# name, letter, side and net of the first end, net of the last end
foreach {name letter first_side first_net last_net} {
    RB    B  bottom  nr    vss
    RDV1  L  bottom  vlo   vcas
    RDV2  H  top     vcas  vhi
} {
    set xs {}
    foreach slot [lsearch -all $res_letters $letter] {
        lappend xs [expr {$res_x1 + $slot * $res_pitch}]
    }
    set other [expr {$first_side eq "top" ? "bottom" : "top"}]
    res_pad $first_side $first_net [lindex $xs 0] $first_net
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set side [expr {$i % 2 ? $first_side : $other}]
        res_pad $side $name.$i [lindex $xs $i] lane_$letter
        res_pad $side $name.$i [lindex $xs [expr {$i + 1}]] lane_$letter
    }
    set last_side [expr {[llength $xs] % 2 ? $other : $first_side}]
    res_pad $last_side $last_net [lindex $xs end] $last_net
}
foreach slot [lsearch -all $res_letters D] {
    set x [expr {$res_x1 + $slot * $res_pitch}]
    res_pad top vss $x vss
    res_pad bottom vss $x vss
}
set res_x2 [expr {$res_x1 + ($res_count - 1) * $res_pitch}]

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
tap_strip C0  n vdda [expr {$well_left - 0.6}] [expr {$well_right + 0.6}]
tap_strip C1  n vdda [expr {$well_left - 0.6}] [expr {$well_right + 0.6}]
tap_strip C2  n vdda [expr {$well_left - 0.6}] [expr {$well_right + 0.6}]
foreach channel_name {C3 Ca1 Ca3 Ca5 Ca7} {
    tap_strip $channel_name p vss [expr {$stack_left - 0.6}] [expr {$stack_right + 0.6}]
}

# ----------------------------------------------------------------- guard ring
set ring_x1 [expr {$stack_left - 3.0}]
set ring_x2 [expr {$res_x2 + 3.0}]
set ring_y1 [expr {min($cursor, $res_y - $pad_far) - 1.8}]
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

# ----------------------------------------------------------------- trunks
# Trunks run over the left end of the rows: supplies and power-down nets
# first, then the start-up nets, the bias lines and the quiet array nets.

set trunk_x 0.6
foreach net {vdda vss pd_a pd_b vddb st sv1 sk2 sv2 vbp vbn vpi vcas vlo vhi n2 nr} {
    set options {}
    if {$net in {vdda vss pd_a vbp vbn vlo vhi}} {
        lappend options -port $net
    }
    if {$net eq "vss"} {
        lappend options -via $ring_y1
        mcon $trunk_x $ring_y1
        via1 $trunk_x $ring_y1
    }
    trunk $net $trunk_x {*}$options
    set trunk_x [expr {$trunk_x + 1.0}]
}

# ----------------------------------------------------------------- draw
set clashes 0
draw_wiring
if {$clashes} {
    puts stderr "pleolum_bias: stub clashes, layout not written"
    quit -noprompt
}

rect nwell [expr {$well_left - 1.2}] 0.0 [expr {$well_right + 1.2}] $well_bottom

# ----------------------------------------------------------------- write
select top cell
writeall force
gds write pleolum_bias
set width  [expr {$ring_x2 - $ring_x1 + 0.6}]
set height [expr {$ring_y2 - $ring_y1 + 0.6}]
set segments [expr {$res_count + [lindex [dict get $resistor_sizes RK] 1] + [lindex [dict get $resistor_sizes RV] 1]}]
puts "pleolum_bias: [dict size $dev] transistors, $segments resistor segments,\
    [format %.1f $width] x [format %.1f $height] um"
quit -noprompt
