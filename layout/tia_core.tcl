# tia_core layout

# Rf segment length, the same as each RFn in the schematic
set segment_length 23.92

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

# Start from an empty cell, since load reads an earlier run's file
foreach old [glob -nocomplain *.mag] {file delete $old}
load tia_core
box values 0 0 0 0

# Channel geometry: m3 stubs from the devices to m4 tracks, m5 columns
set slot_pitch 0.8
set channel_margin 0.7
set column_pitch 1.4
set problems 0

proc um {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

# Paint one rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    global dry
    if {$dry || $x2 <= $x1 || $y2 <= $y1} return
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# Paint a centred square via of the given size with metal pads
proc via_stack {x y layers {size 0.2} {pad 0.4}} {
    if {$pad > 0} {
    foreach layer $layers {
        switch $layer {
            via1 {set metals {metal1 metal2}}
            via2 {set metals {metal2 metal3}}
            via3 {set metals {metal3 metal4}}
            via4 {set metals {metal4 metal5}}
        }
        foreach metal $metals {
            rect $metal [expr {$x - $pad / 2.0}] [expr {$y - $pad / 2.0}] [expr {$x + $pad / 2.0}] [expr {$y + $pad / 2.0}]
        }
    }
    }
    foreach layer $layers {
        rect $layer [expr {$x - $size / 2.0}] [expr {$y - $size / 2.0}] [expr {$x + $size / 2.0}] [expr {$y + $size / 2.0}]
    }
}

# Place a kit device centred on x y
proc place {name device params x y} {
    global dry
    if {$dry} return
    set cell [eval magic::gencell_makecell sg13g2::$device $params]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x]um [um $y]um
    identify $name
}

# Record a stub from a terminal at x y to its net's track above or below
proc stub {row side net x y} {
    global stubs
    lappend stubs [list $row $side $net $x $y]
}

# Unit outlines: half width, extent below and above the centre line
proc extents {kind params} {
    switch $kind {
        nmos - pmos {
            lassign $params w l nf
            set half [expr {$nf * ($l + 0.38) / 2.0 + 1.3}]
            set vertical [expr {$w / 2.0 + ($kind eq "pmos" ? 1.4 : 1.2)}]
            return [list $half $vertical $vertical]
        }
        res {
            lassign $params l
            return [list 1.6 [expr {$l / 2.0 + 1.5}] [expr {$l / 2.0 + 1.5}]]
        }
        cap {
            lassign $params side
            return [list [expr {$side / 2.0 + 0.6}] [expr {$side / 2.0 + 2.6}] [expr {$side / 2.0 + 3.6}]]
        }
        gap {
            return [list [expr {[lindex $params 0] / 2.0}] 0 0]
        }
    }
}

# Draw a MOS unit and its terminal vias
proc mos {row kind name params nets x y} {
    lassign $params w l nf
    lassign $nets drain source gate body
    set narrow [expr {$w < 0.8}]
    set vias [expr {$narrow ? 0 : 70}]
    place $name sg13_hv_$kind "w $w l $l nf $nf conn_gates [expr {!$narrow}] guard 1 viasrc $vias viadrn $vias" $x $y
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    set contact [expr {$narrow ? -0.02 : 0.35 * $w - 0.15}]

    # Drains up, sources down, each contact widened on metal2
    for {set k 0} {$k <= $nf} {incr k} {
        set fx [expr {$x - $half + $k * $pitch}]
        set fy [expr {$k % 2 == 0 || $narrow ? $y + $contact : $y - $contact}]
        if {$narrow} {
            # Too narrow for the generator's vias: own stack on a metal1 pad
            rect metal1 [expr {$fx - 0.22}] [expr {$fy - 0.11}] [expr {$fx + 0.22}] [expr {$fy + 0.11}]
            set outward [expr {$k == 0 ? -0.45 : 0.45}]
            rect metal2 [expr {$fx - 0.15 + min($outward, 0)}] [expr {$fy - 0.1}] [expr {$fx + 0.15 + max($outward, 0)}] [expr {$fy + 0.1}]
            via_stack $fx $fy via1 0.2 0
        } else {
            rect metal2 [expr {$fx - 0.15}] [expr {$y - 0.35 * $w}] [expr {$fx + 0.15}] [expr {$y + 0.35 * $w}]
        }
        via_stack $fx $fy via2 0.2 0
        if {$k % 2 == 0} {
            stub $row up $drain $fx $fy
        } else {
            stub $row down $source $fx $fy
        }
    }

    # Gate from the upper gate bar, between the first two contacts
    set gx [expr {$x - $half + $pitch / 2.0}]
    set gy [expr {$y + $w / 2.0 + 0.22}]
    via_stack $gx $gy via2 0.2 0
    stub $row up $gate $gx $gy

    # Body from a pad on the lower left corner of the guard ring
    set rx [expr {$x - $half - 0.59}]
    set ry [expr {$y - $w / 2.0 - 0.67}]
    rect metal1 [expr {$rx - 0.45}] [expr {$ry - 0.45}] [expr {$rx + 0.16}] [expr {$ry + 0.16}]
    set bx [expr {$rx - 0.225}]
    set by [expr {$ry - 0.225}]
    via_stack $bx $by {via1 via2}
    stub $row down $body $bx $by
}

# Draw an rppd segment, R1 on top
proc res {row name params nets x y} {
    lassign $params l
    lassign $nets top bottom
    place $name rppd "w 1 l $l bar 0" $x $y
    set head [expr {$l / 2.0 + 0.19}]
    via_stack $x [expr {$y + $head}] via2 0.2 0
    stub $row up $top $x [expr {$y + $head}]
    via_stack $x [expr {$y - $head}] via2 0.2 0
    stub $row down $bottom $x [expr {$y - $head}]
}

# Draw a MIM capacitor, top plate reached through a tab above it
proc cap {row name params nets x y} {
    lassign $params side
    lassign $nets top bottom
    place $name cap_cmim "w $side l $side wmax 80 lmax 80" $x $y
    set edge [expr {$side / 2.0}]

    # Bottom plate through a metal5 tab below it
    set by [expr {$y - $edge - 2.0}]
    rect metal5 [expr {$x - 0.8}] [expr {$by - 0.4}] [expr {$x + 0.8}] [expr {$y - $edge}]
    via_stack $x $by {via3 via4}
    stub $row down $bottom $x $by

    # Top plate: TopMetal1 tab to an m5 island clear of the bottom plate
    set iy [expr {$y + $edge + 2.6}]
    rect metal6 [expr {$x - 1.0}] [expr {$y + $edge - 0.5}] [expr {$x + 1.0}] [expr {$iy + 1.2}]
    rect metal5 [expr {$x - 0.8}] [expr {$iy - 0.8}] [expr {$x + 0.8}] [expr {$iy + 0.8}]
    rect via5 [expr {$x - 0.4}] [expr {$iy - 0.4}] [expr {$x + 0.4}] [expr {$iy + 0.4}]
    via_stack $x $iy {via3 via4}
    stub $row up $top $x $iy
}

# Isolated p-well around the units between x1 and x2, ring tied to VDD
proc isolate {row x1 y1 x2 y2} {
    global dry
    if {!$dry} {
        box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
        sg13g2::hvdeep_nwell_draw
        puts "layout: isolated p-well box [um [expr {$x2 - $x1}]] x [um [expr {$y2 - $y1}]] um at [um $x1] [um $y1]"
    }
    set ry [expr {$y1 - 0.03}]
    set tx [expr {$x2 - 1.2}]
    rect metal1 [expr {$tx - 0.3}] [expr {$ry - 0.6}] [expr {$tx + 0.3}] [expr {$ry + 0.085}]
    via_stack $tx [expr {$ry - 0.3}] {via1 via2}
    stub $row down VDD $tx [expr {$ry - 0.3}]
}

# Floorplan, bottom row first: kind name {w l nf} {drain source gate body}
set load_sink {1 30 1}
proc sinks {pattern} {
    global load_sink
    set units {}
    foreach letter [split $pattern ""] {
        switch $letter {
            A {lappend units [list nmos ML1 $load_sink {d1 VSS nbias VSS}]}
            B {lappend units [list nmos ML2 $load_sink {d2 VSS nbias VSS}]}
            T {lappend units [list nmos MT $load_sink {tail VSS nbias VSS}]}
        }
    }
    return $units
}

set rf_nets {fb rf1 rf2 rf3 rf4 rf5 rf6 rf7 rb}
set rf_row {}
for {set i 1} {$i <= 8} {incr i} {
    set a [lindex $rf_nets [expr {$i - 1}]]
    set b [lindex $rf_nets $i]
    set nets [expr {$i % 2 ? [list $a $b] : [list $b $a]}]
    lappend rf_row [list res RF$i [list $segment_length] $nets]
}
lappend rf_row {gap {} 3} {res RZ {19} {vo nz}} {gap {} 3} {cap CLOG2 {54.77} {fb inn}}
set rf_row [linsert $rf_row 0 {gap {} 1}]

# Source resistor: 66 Rf segments in series from fb to MLG's source
set rs_nets [list fb]
for {set i 1} {$i < 66} {incr i} {lappend rs_nets rs$i}
lappend rs_nets ls
set rs_row {{gap {} 1}}
for {set i 1} {$i <= 66} {incr i} {
    set a [lindex $rs_nets [expr {$i - 1}]]
    set b [lindex $rs_nets $i]
    set nets [expr {$i % 2 ? [list $a $b] : [list $b $a]}]
    lappend rs_row [list res RS$i [list $segment_length] $nets]
}

# MLG and its replica MLGR, interdigitated two-finger units on VW
# Each MLG unit has its one shared diffusion on inn, three in all as before.
set mlg {pmos MLG {8 0.5 2} {ls inn VG VW}}
set mlgr {pmos MLGR {8 0.5 2} {VX VGR VGR VW}}
lappend rs_row {gap {} 3} $mlg $mlgr $mlgr $mlg $mlg $mlgr

set quad_lower {
    {iso begin} {nmos DM1 {10 1 1} {s1 s1 s1 s1}} {nmos M1 {10 1 2} {d1 s1 inp_s s1}}
    {nmos DM1 {10 1 1} {s1 s1 s1 s1}} {iso end}
    {iso begin} {nmos DM2 {10 1 1} {s2 s2 s2 s2}} {nmos M2 {10 1 2} {d2 s2 inn_s s2}}
    {nmos DM2 {10 1 1} {s2 s2 s2 s2}} {iso end}
}
set quad_upper {
    {iso begin} {nmos DM2 {10 1 1} {s2 s2 s2 s2}} {nmos M2 {10 1 2} {d2 s2 inn_s s2}}
    {nmos DM2 {10 1 1} {s2 s2 s2 s2}} {iso end}
    {iso begin} {nmos DM1 {10 1 1} {s1 s1 s1 s1}} {nmos M1 {10 1 2} {d1 s1 inp_s s1}}
    {nmos DM1 {10 1 1} {s1 s1 s1 s1}} {iso end}
}
set loads {
    {pmos M7 {5 1 1} {d1 VDD d1 VDD}} {pmos M8 {5 1 1} {d2 VDD d2 VDD}}
    {pmos M8 {5 1 1} {d2 VDD d2 VDD}} {pmos M7 {5 1 1} {d1 VDD d1 VDD}}
    {pmos M5 {2.5 1 1} {d1 VDD d2 VDD}} {pmos M6 {2.5 1 1} {d2 VDD d1 VDD}}
    {pmos M6 {2.5 1 1} {d2 VDD d1 VDD}} {pmos M5 {2.5 1 1} {d1 VDD d2 VDD}}
    {pmos M9 {1 1 1} {x VDD d1 VDD}} {pmos M10 {1 1 1} {dm VDD d2 VDD}}
    {pmos MP {10 0.5 10} {vo VDD x VDD}}
}
set shifters {
    {pmos MCA {4 12 1} {inp_s VDD pbias VDD}} {pmos MCB {4 12 1} {inn_s VDD pbias VDD}}
    {gap {} 3} {pmos MSA {10 2 2} {VSS inp_s inp inp_s}}
    {gap {} 3} {pmos MSB {10 2 2} {VSS inn_s inn inn_s}}
}

set rows [list \
    [list {nmos MSK {1 8 27} {vo VSS nbias VSS}}] \
    [list {nmos MB1 {1 48 1} {s1 VSS nbias VSS}} {nmos MB2 {1 48 1} {s2 VSS nbias VSS}} \
          {nmos MN1 {1 4 1} {dm VSS dm VSS}} {nmos MN2 {1 4 1} {x VSS dm VSS}} \
          {nmos MSU {0.45 2 1} {x inn inp VSS}}] \
    [sinks ABBAABBA] \
    [sinks BAABBAAB] \
    [sinks ABBAABBA] \
    [sinks BTTTTTA] \
    [concat {{gap {} 1.2} {iso begin} {nmos M3 {8 1.25 2} {s1 tail s2 tail}} {nmos M4 {8 1.25 2} {s2 tail s1 tail}}
             {nmos M4 {8 1.25 2} {s2 tail s1 tail}} {nmos M3 {8 1.25 2} {s1 tail s2 tail}} {iso end}
             {gap {} 4}} $shifters] \
    [concat $quad_lower {{gap {} 4}} $loads] \
    [concat $quad_upper {{gap {} 4}} $rf_row] \
    [list {cap CF1 {63.25} {fb rb}} {gap {} 3} {cap CLOG1 {54.77} {fb inn}} {gap {} 3} \
          {cap CC1 {60.53} {nz x}} {gap {} 3} {cap CC2 {60.53} {nz x}}] \
    $rs_row \
]
set ports {inp inn vo fb nbias pbias VDD VSS s1 s2 tail inp_s inn_s rb VG VW VX VGR}

# Lay out every row at the given centre lines
proc draw_rows {centres} {
    global rows stubs
    set stubs {}
    set heights {}
    set spans {}
    set row 0
    foreach units $rows {
        set y [lindex $centres $row]
        set cursor 0.0
        set down 0.0
        set up 0.0
        set right 0.0
        foreach unit $units {
            lassign $unit kind name params nets
            if {$kind eq "iso"} {
                if {$name eq "begin"} {
                    set cursor [expr {$cursor + 1.7}]
                    set iso_left [expr {$cursor - 0.86}]
                    set iso_half 0.0
                } else {
                    set iso_right [expr {$right + 0.86}]
                    set edge [expr {$iso_half + 0.74 + 1.5}]
                    isolate $row $iso_left [expr {$y - $edge}] $iso_right [expr {$y + $edge}]
                    set reach [expr {$edge + 1.6}]
                    if {$reach > $down} {set down $reach}
                    if {$reach > $up} {set up $reach}
                    set cursor [expr {$iso_right + 1.8}]
                    set right $cursor
                }
                continue
            }
            if {$kind eq "gap"} {
                set cursor [expr {$cursor + $params}]
                continue
            }
            lassign [extents $kind $params] half below above
            set x [expr {$cursor + $half}]
            switch $kind {
                nmos - pmos {
                    mos $row $kind $name $params $nets $x $y
                    set iso_half [expr {max([info exists iso_half] ? $iso_half : 0, [lindex $params 0] / 2)}]
                }
                res {res $row $name $params $nets $x $y}
                cap {cap $row $name $params $nets $x $y}
            }
            if {$below > $down} {set down $below}
            if {$above > $up} {set up $above}
            set right [expr {$x + $half}]
            set cursor [expr {$right + 0.6}]
        }
        lappend heights [list $down $up]
        lappend spans $right
        incr row
    }
    return [list $heights $spans]
}

# Group the stubs of each channel by net
proc channel_nets {} {
    global stubs
    set channels [dict create]
    foreach item $stubs {
        lassign $item row side net x y
        set channel [expr {$side eq "up" ? $row + 1 : $row}]
        dict lappend channels $channel [list $net $x $y $side]
    }
    return $channels
}

# Dry run for the stubs, then tracks, columns and row heights
set dry 1
lassign [draw_rows [lrepeat [llength $rows] 0.0]] heights spans
set channels [channel_nets]
set row_count [llength $rows]

set seen [dict create]
dict for {channel items} $channels {
    foreach item $items {
        dict set seen [lindex $item 0] $channel 1
    }
}
set columns [dict create]
set column_x -2.0
foreach net [lsort [dict keys $seen]] {
    if {[dict size [dict get $seen $net]] > 1 || $net in $ports} {
        dict set columns $net $column_x
        set column_x [expr {$column_x - $column_pitch}]
    }
}

# Tracks by the left-edge rule, nets apart by 1 um
# A net whose stub rises from below where another's drops from above takes
# the lower track, so that the two stubs never overlap.
set slots [dict create]
set slot_count [dict create]
dict for {channel items} $channels {
    set spans_by_net [dict create]
    set below [dict create]
    foreach item $items {
        lassign $item net x y side
        dict set below $net {}
        if {[dict exists $spans_by_net $net]} {
            lassign [dict get $spans_by_net $net] left right
            dict set spans_by_net $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
        } else {
            dict set spans_by_net $net [list $x $x]
        }
    }
    dict for {net span} $spans_by_net {
        if {[dict exists $columns $net]} {
            dict set spans_by_net $net [list [dict get $columns $net] [lindex $span 1]]
        }
    }
    foreach item $items {
        lassign $item net x y side
        if {$side ne "down"} continue
        foreach other $items {
            lassign $other onet ox oy oside
            if {$oside eq "up" && $onet ne $net && abs($ox - $x) < 0.41} {
                dict lappend below $net $onet
            }
        }
    }

    # Place each net once the nets that must lie below it are placed
    set tracks {}
    set placed [dict create]
    set pending [lsort -command {apply {{a b} {
        upvar 1 spans_by_net spans
        expr {[lindex [dict get $spans $a] 0] < [lindex [dict get $spans $b] 0] ? -1 : 1}
    }}} [dict keys $spans_by_net]]
    while {[llength $pending] > 0} {
        set progress 0
        foreach net $pending {
            set floor 0
            set ready 1
            foreach lower [dict get $below $net] {
                if {![dict exists $placed $lower]} {set ready 0; break}
                set floor [expr {max($floor, [dict get $placed $lower] + 1)}]
            }
            if {!$ready} continue
            lassign [dict get $spans_by_net $net] left right
            for {set k $floor} {1} {incr k} {
                if {$k >= [llength $tracks]} {lappend tracks {}}
                set free 1
                foreach span [lindex $tracks $k] {
                    lassign $span a b
                    if {$left < $b + 1.0 && $a < $right + 1.0} {set free 0; break}
                }
                if {$free} break
            }
            lset tracks $k [concat [lindex $tracks $k] [list [list $left $right]]]
            dict set placed $net $k
            dict set slots $channel $net [list $k $left $right]
            set pending [lsearch -all -inline -not -exact $pending $net]
            set progress 1
        }
        if {!$progress} {
            puts stderr "layout: stubs in channel $channel need each other's tracks: $pending"
            incr problems
            break
        }
    }
    dict set slot_count $channel [llength $tracks]
}

# Row centre lines and channel bottoms
set bottoms {}
set centres {}
set y 0.0
for {set c 0} {$c <= $row_count} {incr c} {
    lappend bottoms $y
    set count [expr {[dict exists $slot_count $c] ? [dict get $slot_count $c] : 0}]
    set y [expr {$y + 2 * $channel_margin + max($count - 1, 0) * $slot_pitch}]
    if {$c < $row_count} {
        lassign [lindex $heights $c] down up
        set y [expr {$y + $down}]
        lappend centres $y
        set y [expr {$y + $up}]
    }
}
proc slot_y {channel net} {
    global slots bottoms channel_margin slot_pitch
    set k [lindex [dict get $slots $channel $net] 0]
    return [expr {[lindex $bottoms $channel] + $channel_margin + $k * $slot_pitch}]
}

# Draw the rows
set dry 0
draw_rows $centres
set channels [channel_nets]

# Stubs, tracks and vias, with a check for crossing stubs
dict for {channel items} $channels {
    foreach item $items {
        lassign $item net x y side
        set sy [slot_y $channel $net]
        if {$side eq "up"} {
            rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$sy + 0.15}]
        } else {
            rect metal3 [expr {$x - 0.1}] [expr {$sy - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        }
        via_stack $x $sy via3 0.2 0
        foreach other $items {
            lassign $other onet ox oy oside
            if {$onet eq $net || abs($ox - $x) >= 0.41 || $oside eq $side} continue
            set osy [slot_y $channel $onet]
            set low [expr {min($y, $sy)}]
            set high [expr {max($y, $sy)}]
            if {max($oy, $osy) > $low - 0.3 && min($oy, $osy) < $high + 0.3} {
                puts stderr "layout: stubs of $net and $onet cross at x $x in channel $channel"
                incr problems
            }
        }
    }
    dict for {net slot} [dict get $slots $channel] {
        lassign $slot k left right
        set sy [slot_y $channel $net]
        rect metal4 [expr {$left - 0.3}] [expr {$sy - 0.15}] [expr {$right + 0.3}] [expr {$sy + 0.15}]
    }
}

# Columns on metal5, joined to each track of their net
dict for {net x} $columns {
    set levels {}
    dict for {channel slot_map} $slots {
        if {[dict exists $slot_map $net]} {lappend levels [slot_y $channel $net]}
    }
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    rect metal5 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.3}]
    foreach level $levels {via_stack $x $level via4}
    if {$net in $ports} {
        box values [um [expr {$x - 0.2}]]um [um [expr {$low - 0.3}]]um [um [expr {$x + 0.2}]]um [um [expr {$low + 0.3}]]um
        label $net c metal5
        port make
    }
}

# Save and write GDS
puts "layout: [llength $stubs] stubs, [dict size $columns] columns, $problems crossings"
if {$problems > 0} {exit 1}
select top cell
puts "layout: bounding box [box values]"
drc style drc(full)
drc check
drc catchup
set count 0
foreach {why places} [drc listall why] {
    puts "drc: [llength $places] x $why"
    incr count [llength $places]
}
puts "layout: $count Magic DRC errors"
writeall force
gds write tia_core.gds
quit -noprompt
