set out_dir build/layout
file mkdir $out_dir/cells

# Coordinates are in Magic's internal units of 5 nm.
proc um {value} { return [format %.3fum [expr {$value * 0.005}]] }

proc draw {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Both metals of a via1 reach 0.05 um further along y, so the pads stay 0.26 um wide on
# stripes 0.44 um apart. The kit's via1 procedure widens metal1 in x instead.
proc via1 {x y} {
    draw via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    draw m1 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
    draw m2 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
}

# The kit's via procedures take a box of the cut's landing size.
proc via2 {x y} {
    box values [um [expr {$x - 28}]] [um [expr {$y - 28}]] [um [expr {$x + 28}]] [um [expr {$y + 28}]]
    sky130::via2_draw
}
proc via3 {x y} {
    box values [um [expr {$x - 32}]] [um [expr {$y - 32}]] [um [expr {$x + 32}]] [um [expr {$y + 32}]]
    sky130::via3_draw
}

# Errors inside a generated device, such as a gate pad under metal1's minimum area, can be
# cured by the parent's wiring, so DRC runs on a flattened copy.
proc drc_count {cell} {
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    drc check
    drc catchup
    set count [drc listall count total]
    if {$count eq ""} { set count 0 }
    if {$count > 0} {
        foreach {rule boxes} [drc listall why] { puts "DRC $cell: $rule, first at [lindex $boxes 0]" }
    }
    load $cell
    cellname delete ${cell}_flat
    return $count
}

# GENERATED DEVICE GEOMETRY
# Every device is probed from the .mag that the generator wrote, so a resize moves its wiring too.

proc contacts_of {def} {
    global out_dir
    load $def
    set root [pwd]
    cd $out_dir/cells
    save $def
    cd $root
    set file [open $out_dir/cells/$def.mag]
    set section ""
    set rects {}
    set bbox {1e9 1e9 -1e9 -1e9}
    foreach line [split [read $file] \n] {
        if {[string match "<< * >>" $line]} { set section [lindex $line 1]; continue }
        if {[lindex $line 0] ne "rect" || $section eq "checkpaint"} continue
        lassign [lrange $line 1 4] x1 y1 x2 y2
        lassign $bbox bx1 by1 bx2 by2
        set bbox [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        if {$section eq "viali"} { lappend rects [list $x1 $y1 $x2 $y2] }
    }
    close $file

    # join contact pieces that abut in y
    set rects [lsort -integer -index 1 [lsort -integer -index 0 $rects]]
    set merged {}
    foreach rect $rects {
        set joined 0
        for {set i 0} {$i < [llength $merged]} {incr i} {
            lassign [lindex $merged $i] x1 y1 x2 y2
            lassign $rect a1 b1 a2 b2
            if {$a1 == $x1 && $a2 == $x2 && ($b1 == $y2 || $b2 == $y1)} {
                lset merged $i [list $x1 [expr {min($y1, $b1)}] $x2 [expr {max($y2, $b2)}]]
                set joined 1
                break
            }
        }
        if {!$joined} { lappend merged $rect }
    }
    return [list $bbox $merged]
}

# PLACEMENT AND TERMINALS
# Devices hang from y with their tops level, so every terminal of the row sits just below the bus.
# Each is moved right until its first terminal clears the last one placed. Terminals are kept as
# {net x y} in the parent's coordinates, each a point where a via1 lands. Only devices marked ring
# get the generator's guard ring, and these serve as the row's substrate and well taps.

set last_terminal -1000000
set last_edge -1000000

proc place_device {cell x y row} {
    global terminals last_terminal last_edge
    lassign $row name kind w l nf drain gate source ring
    switch $kind {
        nfet     { set generator sky130_fd_pr__nfet_01v8;        set body vss }
        nfet_lvt { set generator sky130_fd_pr__nfet_01v8_lvt;    set body vss }
        pfet     { set generator sky130_fd_pr__pfet_01v8;        set body vdd }
        res_po   { set generator sky130_fd_pr__res_generic_po;   set body vss; set ring ring }
        res_high { set generator sky130_fd_pr__res_high_po_0p35; set body vss; set ring ring }
        default  { error "$name: unknown kind $kind" }
    }
    set parameters [sky130::${generator}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters guard [expr {$ring eq "ring"}]
    dict set parameters viagl 100
    if {![string match res* $kind]} {
        dict set parameters nf $nf
        dict set parameters botc 0
    }
    load $cell
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$generator $name {*}$parameters
    set def [instance list celldef $name]
    lassign [contacts_of $def] bbox rects
    load $cell
    lassign $bbox bx1 by1 bx2 by2
    set rects [lsort -integer -index 0 $rects]
    lassign [lindex $rects 0] x1
    set first [expr {($x1 + [lindex $rects 0 2]) / 2 - $bx1}]
    set left [expr {max($x, $last_edge + 20, $last_terminal + 88 - $first)}]
    set dx [expr {$left - $bx1}]
    set dy [expr {$y - $by2}]
    select cell $name
    lassign [box values] px1 py1 px2 py2
    if {$px2 - $px1 != $bx2 - $bx1 || $py2 - $py1 != $by2 - $by1} { error "$name: probed size differs from the placed one" }
    move e [um [expr {$left - $px1}]]
    move n [um [expr {$y - $py2}]]
    set last_edge [expr {$left + $bx2 - $bx1}]

    # ring's left side is the leftmost contact
    if {$ring eq "ring"} {
        lassign [lindex $rects 0] x1 y1 x2 y2
        lappend terminals [list $body [expr {$dx + ($x1 + $x2) / 2}] [expr {$dy + $y2 - 36}]]
        set rects [lrange $rects 1 end]
    }

    if {[string match res* $kind]} {
        # first net on the top contact, second on the bottom one, whose via sits beside the body
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set xc [expr {$dx + ($x1 + $x2) / 2}]
            if {$y1 > 0} {
                lappend terminals [list $drain $xc [expr {$dy + $y2 - 36}]]
            } else {
                set side [expr {$dx + $x2 + 90}]
                draw m1 [expr {$xc - 23}] [expr {$dy + $y1}] [expr {$side + 23}] [expr {$dy + $y1 + 46}]
                lappend terminals [list $gate $side [expr {$dy + $y1 + 23}]]
            }
        }
        set last_terminal [lindex [lsort -integer -index 1 $terminals] end 1]
        return $last_edge
    }

    set stripes {}
    set top_pads {}
    set bottom_pads {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$y2 - $y1 > 40} {
            lappend stripes $rect
        } elseif {$y1 > 0} {
            lappend top_pads $rect
        } else {
            lappend bottom_pads $rect
        }
    }

    # drain on even stripes, source on odd ones
    set index 0
    foreach rect [lsort -integer -index 0 $stripes] {
        lassign $rect x1 y1 x2 y2
        set net [expr {$index % 2 ? $source : $drain}]
        lappend terminals [list $net [expr {$dx + ($x1 + $x2) / 2}] [expr {$dy + $y2 - 36}]]
        incr index
    }

    # gate bars, tied beside the last stripe where the tap clears the stripes' vias
    lassign [lindex [lsort -integer -index 0 $stripes] end] x1 y1 x2 y2
    set tap [expr {$dx + ($x1 + $x2) / 2 + 88}]
    lassign [lindex $top_pads 0] x1 y1 x2 y2
    set top [expr {$dy + ($y1 + $y2) / 2}]
    set bar_left [expr {$dx + [lindex [lsort -integer -index 0 $top_pads] 0 0] - 12}]
    draw m1 $bar_left [expr {$top - 23}] [expr {$tap + 23}] [expr {$top + 23}]
    if {[llength $bottom_pads] > 0} {
        lassign [lindex $bottom_pads 0] x1 y1 x2 y2
        set bottom [expr {$dy + ($y1 + $y2) / 2}]
        set bar_left [expr {$dx + [lindex [lsort -integer -index 0 $bottom_pads] 0 0] - 12}]
        draw m1 $bar_left [expr {$bottom - 23}] [expr {$tap + 23}] [expr {$bottom + 23}]
        draw m1 [expr {$tap - 23}] [expr {$bottom - 23}] [expr {$tap + 23}] [expr {$top + 23}]
    }
    lappend terminals [list $gate $tap $top]
    set last_terminal $tap
    return $last_edge
}

# BUS
# Each terminal runs on metal2 to its net's metal3 track, in the bus above the row or in the one
# below it, which metal2 reaches over the devices. A supply may have several
# tracks, all across the cell and tied at its right end, which shield the differential pairs from
# each other. Both nets of a pair get the same span, so they carry the same wire.

set track_pitch 128   ;# 0.64 um
set track_width 68
set pairs {{out_p out_n} {integrate_p integrate_n} {set clear} {set_b clear_b} {q q_b} {inp inn_gate}
    {fold_p fold_n} {mirror_drain_p mirror_drain_n}}

proc terminal_span {net} {
    global terminals
    set low 1e9
    set high -1e9
    foreach terminal $terminals {
        lassign $terminal name x
        if {$name eq $net} {
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
        }
    }
    return [list $low $high]
}

proc draw_bus {cell y_upper y_lower width upper lower} {
    global terminals track_pitch track_width pairs
    load $cell
    set xs [lsort -integer -index 1 $terminals]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        lassign [lindex $xs [expr {$i - 1}]] net_a xa
        lassign [lindex $xs $i] net_b xb
        if {$xb - $xa < 84 && $net_a ne $net_b} {
            error "$cell: $net_a and $net_b rise [expr {$xb - $xa}] units apart at x $xa"
        }
    }

    # spans
    set tracks [concat $upper $lower]
    foreach net [lsort -unique $tracks] {
        if {$net eq "-"} continue
        lassign [terminal_span $net] low high
        if {$low > $high} { error "$cell: net $net has no terminal" }
        set span($net) [list $low $high]
    }
    foreach pair $pairs {
        lassign $pair net_p net_n
        if {![info exists span($net_p)]} continue
        lassign $span($net_p) low_p high_p
        lassign $span($net_n) low_n high_n
        set span($net_p) [list [expr {min($low_p, $low_n)}] [expr {max($high_p, $high_n)}]]
        set span($net_n) $span($net_p)
    }
    set tie(vss) [expr {$width + 60}]
    set tie(vdd) [expr {$width + 160}]

    set index 0
    foreach net $tracks {
        if {$net eq "-"} {
            incr index
            continue
        }
        if {$index < [llength $upper]} {
            set y [expr {$y_upper + $index * $track_pitch}]
        } else {
            set y [expr {$y_lower - ($index - [llength $upper]) * $track_pitch}]
        }
        lassign $span($net) low high
        if {[info exists tie($net)]} {
            set low 0
            set high [expr {$tie($net) + 40}]
            lappend occurrences($net) $y
        }
        set middle [expr {($low + $high) / 2}]
        set low [expr {min($low - 40, $middle - 120)}]
        set high [expr {max($high + 40, $middle + 120)}]
        if {![info exists track_y($net)]} { set track_y($net) [list $y $low $high] }
        draw m3 $low [expr {$y - $track_width / 2}] $high [expr {$y + $track_width / 2}]
        incr index
    }

    # supply ties
    foreach net [array names occurrences] {
        set x $tie($net)
        set ys [lsort -integer $occurrences($net)]
        draw m2 [expr {$x - 20}] [lindex $ys 0] [expr {$x + 20}] [lindex $ys end]
        foreach y $ys { via2 $x $y }
    }

    # A net of a pair runs as far as its partner's track, so both carry the same metal2.
    foreach pair $pairs {
        lassign $pair net_p net_n
        if {![info exists track_y($net_p)]} continue
        set y_p [lindex $track_y($net_p) 0]
        set y_n [lindex $track_y($net_n) 0]
        set far [expr {$y_p > $y_lower ? max($y_p, $y_n) : min($y_p, $y_n)}]
        set rise($net_p) $far
        set rise($net_n) $far
    }
    foreach terminal $terminals {
        lassign $terminal net x y
        if {![info exists track_y($net)]} { error "$cell: net $net has no track" }
        via1 $x $y
        set track [lindex $track_y($net) 0]
        set end [expr {[info exists rise($net)] ? $rise($net) : $track}]
        draw m2 [expr {$x - 14}] $y [expr {$x + 14}] $end
        via2 $x $track
    }
    return [array get track_y]
}

# SLICER
# Devices in one row in table order, 1 um between a run of NMOS and a run of PMOS. Widths are per
# finger.

proc build_slicer {cell devices tracks} {
    global terminals slicer_tracks slicer_size last_terminal last_edge
    set terminals {}
    set last_terminal -1000000
    set last_edge -1000000
    load $cell
    set x 60
    set last_kind ""
    foreach row [concat $devices {{- end}}] {
        set kind [lindex $row 1]

        # one n-well over each run of PMOS
        if {$last_kind eq "pfet" && $kind ne "pfet"} {
            lassign $well x1 y1 x2 y2
            draw nwell $x1 $y1 $x2 $y2
        }
        if {$kind eq "end"} break
        if {$last_kind ne "" && ($kind eq "pfet") != ($last_kind eq "pfet")} {
            set x [expr {$last_edge + 200}]
            set last_edge $x
        }
        set x [place_device $cell $x 0 $row]
        select cell [lindex $row 0]
        lassign [box values] x1 y1 x2 y2
        if {$kind eq "pfet" && $last_kind ne "pfet"} { set well [list $x1 $y1 $x2 $y2] }
        if {$kind eq "pfet"} {
            lassign $well a1 b1 a2 b2
            set well [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
        }
        set last_kind $kind
    }
    set x [expr {$last_edge + 60}]
    set width $x
    select top cell
    set y_lower [expr {[lindex [box values] 1] - 150}]
    set slicer_tracks($cell) [draw_bus $cell 150 $y_lower $width [lindex $tracks 0] [lindex $tracks 1]]
    foreach net {inp inn clk q q_b vdd vss} {
        lassign [dict get $slicer_tracks($cell) $net] y low
        box values [um $low] [um [expr {$y - 10}]] [um [expr {$low + 20}]] [um [expr {$y + 10}]]
        label $net c metal3
        port make
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    set slicer_size($cell) [list $width $y1 $y2]
}

proc common_span {net} {
    global slicer_tracks
    set low -1e9
    set high 1e9
    foreach cell {rx_slicer rx_slicer_low} {
        lassign [dict get $slicer_tracks($cell) $net] y a b
        set low [expr {max($low, $a)}]
        set high [expr {min($high, $b)}]
    }
    return [list $low $high]
}

# A Tcl error leaves Magic's exit status at zero, so the build is caught here.
if {[catch {
    # LATCH AND OUTPUTS
    #   name               kind      w    l    nf  drain         gate         source      guard
    set latch_devices {
        {reset_integrate_p pfet      2    0.15 1   integrate_p   clk          vdd}
        {reset_integrate_n pfet      2    0.15 1   integrate_n   clk          vdd}
        {tap_latch_n       nfet      0.42 0.15 1   vss           vss          vss          ring}
        {latch_n_p         nfet_lvt  1.5  0.15 1   out_p         out_n        integrate_p}
        {latch_n_n         nfet_lvt  1.5  0.15 1   out_n         out_p        integrate_n}
        {tap_latch         pfet      0.42 0.15 1   vdd           vdd          vdd          ring}
        {latch_p_p         pfet      1.5  0.15 1   out_p         out_n        vdd}
        {latch_p_n         pfet      1.5  0.15 1   out_n         out_p        vdd}
        {reset_out_p       pfet      1.5  0.15 1   out_p         clk          vdd}
        {reset_out_n       pfet      1.5  0.15 1   out_n         clk          vdd}
        {set_p             pfet      3    0.15 1   set           out_p        vdd}
        {clear_p           pfet      3    0.15 1   clear         out_n        vdd}
        {set_n             nfet      1    0.15 1   set           out_p        vss}
        {clear_n           nfet      1    0.15 1   clear         out_n        vss}
        {tap_output        nfet      0.42 0.15 1   vss           vss          vss          ring}
        {set_b_n           nfet      3    0.15 1   set_b         set          vss}
        {clear_b_n         nfet      3    0.15 1   clear_b       clear        vss}
        {q_down            nfet      1.8  0.15 2   q             clear        vss}
        {q_b_down          nfet      1.8  0.15 2   q_b           set          vss}
        {keep_q_n          nfet      0.42 0.15 1   q             q_b          vss}
        {keep_q_b_n        nfet      0.42 0.15 1   q_b           q            vss}
        {tap_output_p      pfet      0.42 0.15 1   vdd           vdd          vdd          ring}
        {set_b_p           pfet      2    0.15 2   set_b         set          vdd}
        {clear_b_p         pfet      2    0.15 2   clear_b       clear        vdd}
        {q_up              pfet      3    0.15 3   q             set_b        vdd}
        {q_b_up            pfet      3    0.15 3   q_b           clear_b      vdd}
        {keep_q_p          pfet      0.42 0.15 1   q             q_b          vdd}
        {keep_q_b_p        pfet      0.42 0.15 1   q_b           q            vdd}
    }

    # Resistors take their first net on the top contact and their second on the bottom one. The tap
    # rows are shorted dummies with a guard ring, which LVS drops.
    #   name               kind      w    l    nf  drain         gate         source      guard
    set rx_slicer_devices [concat {
        {cancel_delay      res_high  0.35 1.2  1   clk           cancel       -}
        {balance           res_po    2    3.1  1   inn           inn_gate     -}
        {edge_left         nfet      3    0.3  1   vss           vss          vss          ring}
        {dummy_p           nfet      2    0.5  2   cancel        inp          cancel}
        {input_p_a         nfet      3    0.3  1   integrate_p   inp          tail}
        {input_n_a         nfet      3    0.3  1   integrate_n   inn_gate     tail}
        {input_n_b         nfet      3    0.3  1   integrate_n   inn_gate     tail}
        {input_p_b         nfet      3    0.3  1   integrate_p   inp          tail}
        {dummy_n           nfet      2    0.5  2   cancel        inn_gate     cancel}
        {edge_right        nfet      3    0.3  1   vss           vss          vss          ring}
        {tail              nfet      3    0.15 2   tail          clk          vss}
        {tap_reset         pfet      0.42 0.15 1   vdd           vdd          vdd          ring}
    } $latch_devices]

    # TRACKS
    # Above the row from the devices upwards, then below it from the devices downwards. The inputs take
    # the bus below, away from the clock's metal2, which kicked inn_gate 54 mV against dq's 40 mV when
    # both ran beside it and left every slicer deciding one way at 10 mV. The two nets of a pair that
    # swing apart have a free track between them, since their coupling would count twice, and each has
    # a supply on its other side. A dash is a free track.
    set latch_tracks {vss out_p - out_n vdd integrate_p - integrate_n vss set clear - set_b clear_b vdd q - q_b vss clk
        tail cancel}
    set rx_slicer_tracks [list [concat $latch_tracks vdd] {vss inp - inn_gate vdd inn}]

    #   name               kind      w    l    nf  drain          gate         source      guard
    set rx_slicer_low_devices [concat {
        {cancel_delay      res_high  0.35 0.6  1   clk            cancel       -}
        {balance           res_po    2    3.1  1   inn            inn_gate     -}
        {edge_left         nfet_lvt  3    0.3  2   vss            vss          vss          ring}
        {dummy_p           nfet_lvt  3    0.5  2   cancel         inp          cancel}
        {input_p_a         nfet_lvt  3    0.3  2   integrate_p    inp          tail}
        {input_n_a         nfet_lvt  3    0.3  2   integrate_n    inn_gate     tail}
        {input_n_b         nfet_lvt  3    0.3  2   integrate_n    inn_gate     tail}
        {input_p_b         nfet_lvt  3    0.3  2   integrate_p    inp          tail}
        {dummy_n           nfet_lvt  3    0.5  2   cancel         inn_gate     cancel}
        {edge_right        nfet_lvt  3    0.3  2   vss            vss          vss          ring}
        {tail              nfet      3    0.15 6   tail           clk          vss}
        {gate_p            nfet      2    0.15 4   integrate_p    clk          mirror_drain_p}
        {gate_n            nfet      2    0.15 4   integrate_n    clk          mirror_drain_n}
        {tap_fold          nfet      0.42 0.15 1   vss            vss          vss          ring}
        {mirror_p          nfet      2    0.2  4   mirror_drain_n fold_p       vss}
        {mirror_n          nfet      2    0.2  4   mirror_drain_p fold_n       vss}
        {diode_p           nfet      2    0.2  1   fold_p         fold_p       vss}
        {diode_n           nfet      2    0.2  1   fold_n         fold_n       vss}
        {equalise_fold     nfet_lvt  1    0.15 1   fold_p         clk_b        fold_n}
        {clock_b_n         nfet      3    0.15 1   clk_b          clk          vss}
        {clock_b_p         pfet      3    0.15 2   clk_b          clk          vdd}
        {edge_low_left     pfet      3    0.15 1   vdd            vdd          vdd          ring}
        {input_low_p_a     pfet      3    0.15 4   fold_p         inp          tail_low}
        {input_low_n_a     pfet      3    0.15 4   fold_n         inn_gate     tail_low}
        {input_low_n_b     pfet      3    0.15 4   fold_n         inn_gate     tail_low}
        {input_low_p_b     pfet      3    0.15 4   fold_p         inp          tail_low}
        {edge_low_right    pfet      3    0.15 1   vdd            vdd          vdd          ring}
        {tail_low          pfet      3    0.15 12  tail_low       clk_b        vdd}
    } $latch_devices]
    set rx_slicer_low_tracks [list [concat $latch_tracks clk_b tail_low vdd] \
        {vss inp - inn_gate vdd fold_p - fold_n vss mirror_drain_p - mirror_drain_n vdd inn}]

    build_slicer rx_slicer $rx_slicer_devices $rx_slicer_tracks
    build_slicer rx_slicer_low $rx_slicer_low_devices $rx_slicer_low_tracks
    foreach cell {rx_slicer rx_slicer_low} {
        puts "DRC $cell [drc_count $cell]"
        load $cell
        if {[info exists env(SLICER_GDS)]} { gds write $out_dir/$cell.gds }
        select top cell
        erase labels
    }

    # BANK
    # The six slicers are stacked in one column, each high, middle and low slicer on ckr directly above
    # its twin on ckf. dq, ckr, ckf and the supplies run down the column on metal4 and drop onto each
    # slicer's own track at the same spot, so every slicer of a kind sees the same stub. Both strobe
    # trunks span all six slicers, so each carries the same wire and the same three slicers.
    # Vrefs enter on the left edge, q leaves on the right one.

    #   instance  cell           clock  vref   balance
    set bank_slicers {
        {xslicer0 rx_slicer      ckr    vref0  xbalance0}
        {xslicer3 rx_slicer      ckf    vref3  xbalance3}
        {xslicer1 rx_slicer      ckr    vref1  -}
        {xslicer4 rx_slicer      ckf    vref4  -}
        {xslicer2 rx_slicer_low  ckr    vref2  -}
        {xslicer5 rx_slicer_low  ckf    vref5  -}
    }
    set balance_size {2 10.4}   ;# w and l of xbalance0 and xbalance3
    set margin 1000             ;# left edge to the slicers, room for a balance resistor
    set trunk_width 80

    load rx_slicer_bank
    set terminals {}

    # trunk columns, inside the port tracks of both slicer kinds
    lassign [common_span inp] low high
    set trunk_x(dq) [expr {$margin + ($low + $high) / 2}]
    lassign [common_span clk] low high
    # the strobe phases run 8 um either side of dq, far enough apart that they barely couple
    set trunk_x(ckr) [expr {max($trunk_x(dq) - 1600, $margin + $low + 100)}]
    set trunk_x(ckf) [expr {min($trunk_x(dq) + 1600, $margin + $high - 100)}]
    lassign [common_span vss] low high
    set trunk_x(vss) [expr {$margin + $high - 400}]
    set trunk_x(vdd) [expr {$margin + $high - 600}]
    foreach trunk {dq ckr ckf vss vdd} { puts "TRUNK $trunk at x [magic::i2u $trunk_x($trunk)] um" }

    set bank_width [expr {$margin + max([lindex $slicer_size(rx_slicer) 0], [lindex $slicer_size(rx_slicer_low) 0]) + 200}]
    set y 0
    foreach slicer [lreverse $bank_slicers] {
        lassign $slicer instance cell clock vref balance
        lassign $slicer_size($cell) width bottom top
        set bottom_y $y
        set y [expr {$bottom_y - $bottom}]
        set q q[string index $instance end]
        box values [um $margin] [um $y] [um $margin] [um $y]
        getcell $cell child 0 0 parent [um $margin] [um $y]
        identify $instance
        set tracks $slicer_tracks($cell)

        # drops from the trunks
        foreach {net trunk} [list inp dq clk $clock vss vss vdd vdd] {
            lassign [dict get $tracks $net] track_y
            via3 $trunk_x($trunk) [expr {$y + $track_y}]
        }

        # q to the right edge
        lassign [dict get $tracks q] track_y low high
        draw m3 [expr {$margin + $high - 40}] [expr {$y + $track_y - 34}] $bank_width [expr {$y + $track_y + 34}]
        box values [um [expr {$bank_width - 20}]] [um [expr {$y + $track_y - 10}]] [um $bank_width] [um [expr {$y + $track_y + 10}]]
        label $q c metal3
        port make

        # Vref from the left edge, through the balance resistor on the high slicers
        lassign [dict get $tracks inn] track_y low high
        set inn_y [expr {$y + $track_y}]
        if {$balance eq "-"} {
            draw m3 0 [expr {$inn_y - 34}] [expr {$margin + $low + 40}] [expr {$inn_y + 34}]
            box values [um 0] [um [expr {$inn_y - 10}]] [um 20] [um [expr {$inn_y + 10}]]
            label $vref c metal3
            port make
        } else {
            set terminals {}
            set last_terminal -1000000
            set last_edge -1000000
            lassign $balance_size w l
            place_device rx_slicer_bank 200 [expr {$y + $top - 100}] [list $balance res_po $w $l 1 $vref ${vref}_gate -]
            lassign [dict get $tracks vss] track_y
            set vss_y [expr {$y + $track_y}]
            set top_y [expr {$y + $top + 40}]
            foreach terminal $terminals {
                lassign $terminal net x y_terminal
                if {$net eq "vss"} {
                    set target $vss_y
                    set track vss
                } elseif {$net eq "${vref}_gate"} {
                    set target $inn_y
                    set track inn
                } else {
                    set target $top_y
                }
                via1 $x $y_terminal
                draw m2 [expr {$x - 20}] $y_terminal [expr {$x + 20}] $target
                via2 $x $target
                if {$net eq $vref} {
                    draw m3 0 [expr {$target - 34}] [expr {$x + 40}] [expr {$target + 34}]
                    box values [um 0] [um [expr {$target - 10}]] [um 20] [um [expr {$target + 10}]]
                    label $vref c metal3
                    port make
                } else {
                    draw m3 [expr {$x - 40}] [expr {$target - 34}] [expr {$margin + [lindex [dict get $tracks $track] 1] + 40}] [expr {$target + 34}]
                }
            }
        }
        set y [expr {$y + $top + 160}]
    }
    set bank_height $y

    foreach trunk {dq ckr ckf vss vdd} {
        set x $trunk_x($trunk)
        draw m4 [expr {$x - $trunk_width / 2}] 0 [expr {$x + $trunk_width / 2}] $bank_height
        box values [um [expr {$x - 20}]] [um [expr {$bank_height - 20}]] [um [expr {$x + 20}]] [um $bank_height]
        label $trunk c metal4
        port make
    }

    puts "DRC rx_slicer_bank [drc_count rx_slicer_bank]"
    load rx_slicer_bank
    select top cell
    puts [format "SIZE rx_slicer_bank %.2f x %.2f um" [magic::i2u [box width]] [magic::i2u [box height]]]
    gds write $out_dir/rx_slicer_bank.gds
} message options]} {
    puts stderr "layout: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
quit -noprompt
