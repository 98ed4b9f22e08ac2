# Offset DAC

# Paint one rectangle
proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# Cut vias from metal level first up to level last, with 0.05 um of metal around every cut
proc stack {x0 y0 x1 y1 first last} {
    set grown [list [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]]
    for {set level $first} {$level <= $last} {incr level} {
        box {*}$grown
        paint metal$level
    }
    box $x0 $y0 $x1 $y1
    for {set level $first} {$level < $last} {incr level} {
        paint via$level
    }
}

# Cut one via stack centred on x y
# A half height of 0.22 um gives the inner metal pads their minimum area.
proc cut {x y first last {half 0.1}} {
    stack [expr {$x - 0.1}] [expr {$y - $half}] [expr {$x + 0.1}] [expr {$y + $half}] $first $last
}

# Contact poly to a Metal1 pad centred on x y
proc polycut {x y} {
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Make a kit PCell into its own GDS and read it
proc device {name pcell args} {
    exec $::env(KLAYOUT_PYTHON) ../../layout/pcell.py devices/$name.gds $name $pcell {*}$args
    gds read devices/$name.gds
}

# Place one instance with its origin at x y
proc place {cell instance x y} {
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $instance
}

# Widen the extent of one wire to cover low to high
proc widen {wire low high} {
    global extent
    if {[info exists extent($wire)]} {
        lassign $extent($wire) old_low old_high
        set low [expr {min($low, $old_low)}]
        set high [expr {max($high, $old_high)}]
    }
    set extent($wire) [list $low $high]
}

# Label a port on metal
proc pin {name layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Generate the devices
file mkdir devices
gds readonly true
gds flatten false
device unit pmos w=30u l=2u ng=6
device unitres rppd w=2u l=30.5u b=0
device mr1 pmos w=150u l=1u ng=30
device mr23 nmos w=40u l=4u ng=8
device tapn ntap1
device tapp ptap1
set switches {5 48u 4 4 24u 2 3 12u 1 2 6u 1 1 3u 1 0 1.5u 1}
foreach {bit width fingers} $switches {
    device switch$bit pmos w=$width l=0.13u ng=$fingers
}
# Size the drivers of each bit: M_3, M_A, M_5, M_7 (PMOS) and M_4, M_9,
# M_6, M_8 (NMOS), with - for a device the bit goes without
set drivers {
    5 {p 0.8 p 0.8 p 1.2 p 1.2 n 0.4 n 0.4 n 2.5 n 2.5}
    4 {p 0.4 p 0.4 p 0.6 p 0.6 n 0.3 n 0.3 n 1.25 n 1.25}
    3 {p 0.3 p 0.3 p 0.3 p 0.3 n 0.3 n 0.3 n 0.62 n 0.62}
    2 {p 0.3 - - p 0.3 p 0.3 n 0.3 - - n 0.6 n 0.6}
    1 {p 0.3 - - p 0.3 p 0.3 n 0.3 - - n 0.6 n 0.6}
    0 {p 0.3 - - p 0.3 p 0.3 n 0.3 - - n 0.6 n 0.6}
}
set made {}
foreach {bit sizes} $drivers {
    foreach {kind width} $sizes {
        set name ${kind}[string map {. _} $width]
        if {$kind ne "-" && $name ni $made} {
            device $name [expr {$kind eq "p" ? "pmos" : "nmos"}] w=${width}u l=0.13u ng=1
            lappend made $name
        }
    }
}
load offset_dac
drc off

# Lay out the unit array
# Ten inner rows of eight units (5 to 0 are the bits, R the reference diode MR4,
# D a dummy) with a ring of dummies. Row 9 - r is row r turned end for end, so
# every bit has its centroid at the centre of the array, bit 0 next to it.
set pattern {
    {5 4 R 5 3 R 4 5}
    {R 5 4 3 5 4 5 R}
    {4 5 R 2 5 R 5 4}
    {5 R 5 1 2 5 4 5}
    {3 5 4 0 5 R 5 3}
    {3 5 R 5 D 4 5 3}
    {5 4 5 2 1 5 R 5}
    {4 5 R 5 2 R 5 4}
    {R 5 4 5 3 4 5 R}
    {5 4 R 3 5 R 4 5}
}
set unit_pitch 14.9
set unit_width 14.58
set array_right [expr {9 * $unit_pitch + $unit_width}]

# Place the buses on Metal3
# The degeneration nodes run down the west side to the resistor array, the
# source nodes down the east side to the switches.
set vdd_bus -9.0
set degen_bus [dict create]
set count 0
foreach net {5 4 R 3 2 1 0} {
    dict set degen_bus $net [expr {-1.25 - 1.0 * $count}]
    incr count
}
set gate_bus 149.95
set src_bus [dict create]
set count 0
foreach net {5 4 3 2 1 0} {
    dict set src_bus $net [expr {151.45 + 1.0 * $count}]
    incr count
}

# Stack the rows
# Even rows put their gate bar below, odd rows above, so a gate strap is shared
# by rows 1 and 2, 3 and 4 and so on, and a vdd strap with its well taps by
# rows 0 and 1, 2 and 3 and so on.
set row_y {}
set y 0.0
for {set row 0} {$row < 12} {incr row} {
    lappend row_y $y
    set y [expr {$y + 5.0 + ($row % 2 ? 1.5 : 2.4)}]
}

# Place the unit array
for {set row 0} {$row < 12} {incr row} {
    set bottom [lindex $row_y $row]
    set top [expr {$bottom + 5.0}]

    # Find the gate and vdd sides of the row
    if {$row % 2} {
        set gate_edge $top
        set gate_side 1.0
        set vdd_edge $bottom
        set vdd_side -1.0
    } else {
        set gate_edge $bottom
        set gate_side -1.0
        set vdd_edge $top
        set vdd_side 1.0
    }

    # Collect the nets of the row, each with its own Metal2 track
    set nets {}
    for {set column 0} {$column < 10} {incr column} {
        if {$row == 0 || $row == 11 || $column == 0 || $column == 9} {
            set net D
        } else {
            set net [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
        }
        lappend nets $net
    }
    set tracks [dict create]
    foreach net $nets {
        if {$net eq "D"} {
            continue
        }
        if {![dict exists $tracks degen$net]} {
            dict set tracks degen$net [expr {$bottom + 0.40 + 0.5 * [dict size $tracks]}]
        }
        if {$net ne "R" && ![dict exists $tracks src$net]} {
            dict set tracks src$net [expr {$bottom + 0.40 + 0.5 * [dict size $tracks]}]
        }
    }
    array unset extent track*

    for {set column 0} {$column < 10} {incr column} {
        set x [expr {$column * $unit_pitch}]
        set net [lindex $nets $column]
        place unit unit_${row}_$column $x $bottom

        if {$net eq "D"} {
            # Tie a dummy to vdd: gate bar on the vdd side, every strip to the vdd strap
            set edge $vdd_edge
            set side $vdd_side
        } else {
            set edge $gate_edge
            set side $gate_side
        }

        # Join the six gates with a poly bar and contact it under every finger
        set near [expr {$edge + $side * 0.18}]
        set far [expr {$edge + $side * 0.65}]
        rect poly [expr {$x + 0.34}] [expr {min($near, $far)}] [expr {$x + 14.24}] [expr {max($near, $far)}]
        for {set finger 0} {$finger < 6} {incr finger} {
            set xf [expr {$x + 1.34 + 2.38 * $finger}]
            polycut $xf [expr {$edge + $side * 0.43}]
            if {$net eq "D"} {
                set strap [expr {$edge + $side * 0.75}]
                rect metal1 [expr {$xf - 0.13}] [expr {min($edge + $side * 0.30, $strap)}] [expr {$xf + 0.13}] [expr {max($edge + $side * 0.30, $strap)}]
            }
        }

        for {set strip 0} {$strip < 7} {incr strip} {
            set xs [expr {$x + 0.15 + 2.38 * $strip}]
            if {$net eq "D"} {
                set strap [expr {$vdd_edge + $vdd_side * 0.75}]
                rect metal1 [expr {$xs - 0.08}] [expr {min($vdd_edge, $strap)}] [expr {$xs + 0.08}] [expr {max($vdd_edge, $strap)}]
            } elseif {$strip % 2 == 0} {
                # Take a source to its degeneration track
                set track [dict get $tracks degen$net]
                cut $xs $track 1 2
                widen trackdegen$net [expr {$xs - 0.15}] [expr {$xs + 0.15}]
            } elseif {$net eq "R"} {
                # Tie a reference drain to the gate strap (MR4 is a diode)
                set strap [expr {$gate_edge + $gate_side * 0.30}]
                rect metal1 [expr {$xs - 0.08}] [expr {min($gate_edge, $strap)}] [expr {$xs + 0.08}] [expr {max($gate_edge, $strap)}]
            } else {
                # Take a drain to its source-node track
                set track [dict get $tracks src$net]
                cut $xs $track 1 2
                widen tracksrc$net [expr {$xs - 0.15}] [expr {$xs + 0.15}]
            }
        }
    }

    # Run the tracks to their buses
    dict for {track y} $tracks {
        set net [string range $track end end]
        if {[string match degen* $track]} {
            set bus [dict get $degen_bus $net]
        } else {
            set bus [dict get $src_bus $net]
        }
        widen track$track [expr {$bus - 0.25}] [expr {$bus + 0.25}]
        rect metal2 [lindex $extent(track$track) 0] [expr {$y - 0.13}] [lindex $extent(track$track) 1] [expr {$y + 0.13}]
        cut $bus $y 2 3
        widen bus$track [expr {$y - 0.25}] [expr {$y + 0.25}]
    }
}

# Strap between the rows
for {set row 0} {$row < 11} {incr row} {
    set edge [expr {[lindex $row_y $row] + 5.0}]
    if {$row % 2} {
        # Gate strap, taken to the unit_gate bus
        rect metal1 0.0 [expr {$edge + 0.30}] [expr {$gate_bus + 0.25}] [expr {$edge + 1.20}]
        stack [expr {$gate_bus - 0.15}] [expr {$edge + 0.45}] [expr {$gate_bus + 0.15}] [expr {$edge + 1.05}] 1 3
        set gate_top [expr {$edge + 1.20}]
    } else {
        # vdd strap with a well tap under every column, taken to the vdd bus
        rect metal1 [expr {$vdd_bus - 0.5}] [expr {$edge + 0.75}] $array_right [expr {$edge + 1.65}]
        stack [expr {$vdd_bus - 0.4}] [expr {$edge + 0.90}] [expr {$vdd_bus + 0.4}] [expr {$edge + 1.50}] 1 3
        for {set column 0} {$column < 10} {incr column} {
            place tapn welltap_${row}_$column [expr {$column * $unit_pitch + 6.90}] [expr {$edge + 0.81}]
        }
    }
}
rect nwell -0.6 -0.45 [expr {$array_right + 0.6}] [expr {[lindex $row_y 11] + 5.6}]

# Lay out the resistor array
# Two rows of 40 unit rppd between end dummies. The bottom row is the top row
# turned end for end, so each bit is centred as in the unit array. The spare
# slot opposite bit 0 is a dummy too.
set res_top_row {}
foreach extra {3 2 3 0 1 3 2 3} {
    lappend res_top_row 5 4 5 R $extra
}
set res_rows [list [concat D $res_top_row D] [concat D [string map {0 D} [lreverse $res_top_row]] D]]
set res_x 14.35
set res_pitch 2.9
set res_y {-34.0 -69.62}
set res_tracks [dict create 5 -38.31 4 -37.81 R -37.31 3 -36.81 2 -36.31 1 -35.81 0 -35.31 D -34.81]
set res_right [expr {$res_x + 41 * $res_pitch + 2.0}]

foreach row {0 1} bottom $res_y {
    for {set column 0} {$column < 42} {incr column} {
        set x [expr {$res_x + $column * $res_pitch}]
        set net [lindex $res_rows $row $column]
        place unitres res_${row}_$column $x $bottom

        # Take the inner end to its track; the outer end sits on a vdd rail
        set y [dict get $res_tracks $net]
        if {$row == 0} {
            rect metal1 [expr {$x + 0.02}] [expr {$y - 0.15}] [expr {$x + 0.32}] [expr {$bottom - 0.13}]
            cut [expr {$x + 0.17}] $y 1 2
            widen res$net $x [expr {$x + 0.32}]
        } else {
            rect metal1 [expr {$x + 1.68}] [expr {$bottom + 30.63}] [expr {$x + 1.98}] [expr {$y + 0.15}]
            cut [expr {$x + 1.83}] $y 1 2
            widen res$net $x [expr {$x + 1.98}]
        }
    }
}

# Run the resistor tracks to their buses, and the vdd rails to the vdd bus
dict for {net y} $res_tracks {
    set bus [expr {$net eq "D" ? $vdd_bus : [dict get $degen_bus $net]}]
    rect metal2 [expr {$bus - 0.25}] [expr {$y - 0.13}] [lindex $extent(res$net) 1] [expr {$y + 0.13}]
    cut $bus $y 2 3
    widen busdegen$net [expr {$y - 0.25}] [expr {$y + 0.25}]
}
foreach {low high} {-3.37 -2.57 -70.55 -69.75} {
    rect metal1 [expr {$vdd_bus - 0.5}] $low $res_right $high
    stack [expr {$vdd_bus - 0.4}] [expr {$low + 0.15}] [expr {$vdd_bus + 0.4}] [expr {$high - 0.15}] 1 3
}

# Draw the west buses
dict for {net x} $degen_bus {
    rect metal3 [expr {$x - 0.25}] [lindex $extent(busdegen$net) 0] [expr {$x + 0.25}] [lindex $extent(busdegen$net) 1]
}
rect metal3 [expr {$vdd_bus - 0.5}] -70.55 [expr {$vdd_bus + 0.5}] 84.0

# Lay out the reference
# MR1 is four rows of 30 fingers in pairs that share their drain bus (copy).
# MR2 (A) and MR3 (B) are rows of 8 fingers in the order A B B A: the B rows
# share their drain bus (unit_gate), and each A row has its own copy bus.
# Every y below is taken from the top of the first MR1 row.
set ref_x 139.0
set ref_top -13.5
set copy_line [expr {$ref_x - 1.10}]
set vbp_line [expr {$ref_x - 2.40}]
set vdd_line 171.4
set vss_line 172.9
set mr1_rows {-5.0 -1 -11.2 1 -18.6 -1 -24.8 1}
set mr23_rows {-33.4 1 -41.4 -1 -47.6 1 -55.6 -1}
set count 0
foreach {bottom side} [concat $mr1_rows $mr23_rows] {
    incr count
    place [expr {$count <= 4 ? "mr1" : "mr23"}] reference_$count $ref_x [expr {$ref_top + $bottom}]
}

# Route one row of a multi-finger device: drains to a bus on one side, sources
# across the gate bar to a bus on the other side, the bar contacted at the west end
proc row {x bottom side strips pitch drain_gap source_gap bar_right bar_x} {
    set top [expr {$bottom + 5.0}]
    if {$side < 0} {
        set drain_edge $bottom
        set source_edge $top
    } else {
        set drain_edge $top
        set source_edge $bottom
    }
    for {set strip 0} {$strip < $strips} {incr strip} {
        set xs [expr {$x + 0.07 + $pitch * $strip}]
        if {$strip % 2} {
            set end [expr {$drain_edge + $side * $drain_gap}]
            rect metal1 $xs [expr {min($drain_edge, $end)}] [expr {$xs + 0.16}] [expr {max($drain_edge, $end)}]
        } else {
            set end [expr {$source_edge - $side * $source_gap}]
            rect metal1 $xs [expr {min($source_edge, $end)}] [expr {$xs + 0.16}] [expr {max($source_edge, $end)}]
        }
    }
    set bar [expr {$source_edge - $side * 0.33}]
    rect poly [expr {$x - 0.77}] [expr {$bar - 0.15}] [expr {$x + $bar_right}] [expr {$bar + 0.15}]
    polycut [expr {$x - 0.62}] $bar
    rect metal1 [expr {$bar_x - 0.15}] [expr {$bar - 0.13}] [expr {$x - 0.49}] [expr {$bar + 0.13}]
    cut $bar_x $bar 1 2
}

# Route MR1: sources to vdd straps with well taps, drains to copy buses
foreach {bottom side} $mr1_rows {
    row $ref_x [expr {$ref_top + $bottom}] $side 31 1.38 0.9 0.75 41.36 $vbp_line
}
set count 0
foreach edge {0.0 -11.2 -24.8} side {1 -1 -1} {
    set near [expr {$ref_top + $edge + $side * 0.75}]
    set far [expr {$ref_top + $edge + $side * 1.65}]
    rect metal1 $ref_x [expr {min($near, $far)}] [expr {$ref_x + 41.63}] [expr {max($near, $far)}]
    stack [expr {$vdd_line - 0.4}] [expr {min($near, $far) + 0.15}] [expr {$vdd_line + 0.4}] [expr {max($near, $far) - 0.15}] 1 3
    foreach offset {2.0 12.0 22.0 32.0 40.5} {
        place tapn referencetap_[incr count] [expr {$ref_x + $offset}] [expr {min($near, $far) + 0.06}]
    }
}
foreach low {-5.9 -19.5} {
    rect metal1 [expr {$copy_line - 0.15}] [expr {$ref_top + $low}] [expr {$ref_x + 41.6}] [expr {$ref_top + $low + 0.6}]
    cut $copy_line [expr {$ref_top + $low + 0.3}] 1 2
}
rect nwell [expr {$ref_x - 0.6}] [expr {$ref_top - 26.8}] [expr {$ref_x + 42.3}] [expr {$ref_top + 1.9}]

# Route MR2 and MR3: sources to vss buses with substrate taps
foreach {bottom side} $mr23_rows {
    row $ref_x [expr {$ref_top + $bottom}] $side 9 4.38 0.9 0.6 35.0 $copy_line
}
foreach low {-35.8 -50.0} {
    set low [expr {$ref_top + $low}]
    rect metal1 $ref_x $low [expr {max($vss_line + 0.5, $ref_x + 35.27)}] [expr {$low + 1.8}]
    stack [expr {$vss_line - 0.4}] [expr {$low + 0.3}] [expr {$vss_line + 0.4}] [expr {$low + 1.5}] 1 3
    foreach offset {4.0 15.0 26.0 33.5} {
        place tapp referencetap_[incr count] [expr {$ref_x + $offset}] [expr {$low + 0.51}]
    }
}
foreach low {-28.1 -56.5} {
    rect metal1 [expr {$copy_line - 0.15}] [expr {$ref_top + $low}] [expr {$ref_x + 35.2}] [expr {$ref_top + $low + 0.6}]
    cut $copy_line [expr {$ref_top + $low + 0.3}] 1 2
}
rect metal1 $ref_x [expr {$ref_top - 42.3}] [expr {$ref_x + 35.2}] [expr {$ref_top - 41.7}]
stack [expr {$gate_bus - 0.15}] [expr {$ref_top - 42.2}] [expr {$gate_bus + 0.15}] [expr {$ref_top - 41.8}] 1 3

# Draw the reference lines
rect metal2 [expr {$copy_line - 0.15}] [expr {$ref_top - 56.5}] [expr {$copy_line + 0.15}] [expr {$ref_top - 5.3}]
rect metal2 [expr {$vbp_line - 0.15}] [expr {$ref_top - 25.5}] [expr {$vbp_line + 0.15}] [expr {$ref_top + 1.0}]
rect metal3 [expr {$gate_bus - 0.25}] [expr {$ref_top - 42.3}] [expr {$gate_bus + 0.25}] $gate_top

# Lay out the switches and drivers
# Each bit is a band, mirrored about x_c: the switch to bbp on the west and
# to bbn on the east, the load and pull-down that make its gate drive right
# below it, and the pass gate and inverter that feed the pull-downs beside
# them. Metal2 tracks run below the band, with the one next to code_d and
# code_n left empty to keep their load down, and the code input comes in
# from the east edge on Metal4.
set x_c 162.6
set band_base {5 70.2 4 48.25 3 28.15 2 14.95 1 4.8 0 -4.35}
set band_track {code_d 0 code_n 0 vss 2 vdd 3 code 4}
set bbp_line [list [expr {$x_c - 2.4}] [expr {$x_c - 0.5}]]
set bbn_line [list [expr {$x_c + 0.5}] [expr {$x_c + 2.4}]]

foreach {bit width fingers} $switches {
    set base [dict get $band_base $bit]
    set finger_width [expr {[string trimright $width u] / $fingers}]
    set span [expr {0.81 + 0.51 * ($fingers - 1)}]
    set y_source [expr {$base + 0.35}]
    set y_drain [expr {$base + $finger_width - 0.35}]
    set sizes [dict get $drivers $bit]
    set load [lindex $sizes 5]
    set pull_down [lindex $sizes 13]
    set load_top [expr {$base - 1.8}]
    set load_bottom [expr {$load_top - $load}]
    set pull_top [expr {$load_bottom - 0.65}]
    set pull_bottom [expr {$pull_top - $pull_down}]
    set load_middle [expr {($load_top + $load_bottom) / 2.0}]
    set track [dict create]
    dict for {net k} $band_track {
        dict set track $net [expr {$pull_bottom - 0.85 - 0.5 * $k}]
    }
    array unset extent band*

    # Place the switch pair and the well taps beside it
    set west [expr {$x_c - 0.5 - $span}]
    set east [expr {$x_c + 0.5}]
    place switch$bit switch_p$bit $west $base
    place switch$bit switch_n$bit $east $base
    place tapn switchtap_w$bit [expr {$x_c - 4.22}] $base
    place tapn switchtap_e$bit [expr {$x_c + 3.44}] $base

    # Sort the strips of each switch into source and drain
    # A single finger is mirrored, so its drain faces the axis on both sides.
    foreach side {-1 1} x [list $west $east] {
        set drains {}
        set sources {}
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set xs [expr {$x + 0.15 + 0.51 * $strip}]
            if {$fingers == 1} {
                set is_drain [expr {($side < 0) == ($strip == 1)}]
            } else {
                set is_drain [expr {$strip % 2}]
            }
            lappend [expr {$is_drain ? "drains" : "sources"}] $xs
        }

        # Hang the drains on the bbp or bbn line on Metal5
        foreach xs $drains {
            cut $xs $y_drain 1 5 0.22
        }

        # Join the sources on a Metal2 bar across the pair
        foreach xs $sources {
            cut $xs $y_source 1 2
        }

        # Join the gates with a poly bar and take the contact to the drive column
        set xg [expr {$x + $span / 2.0}]
        set column [expr {$x_c + $side * 0.65}]
        set bar_left [expr {$fingers == 1 ? $xg - 0.15 : $x + 0.34}]
        set bar_right [expr {$fingers == 1 ? $xg + 0.15 : $x + $span - 0.34}]
        rect poly $bar_left [expr {$base - 0.48}] $bar_right [expr {$base - 0.18}]
        polycut $xg [expr {$base - 0.33}]
        rect metal1 [expr {min($xg - 0.13, $column - 0.08)}] [expr {$base - 0.46}] [expr {max($xg + 0.13, $column + 0.08)}] [expr {$base - 0.20}]
    }
    rect metal2 [expr {$x_c - 5.15}] [expr {$y_source - 0.13}] [expr {$east + $span}] [expr {$y_source + 0.13}]

    # Bring the source node from its bus on Metal4
    set bus [dict get $src_bus $bit]
    rect metal4 [expr {$bus - 0.25}] [expr {$y_source - 0.15}] [expr {$x_c - 4.85}] [expr {$y_source + 0.15}]
    cut $bus $y_source 3 4
    cut [expr {$x_c - 5.0}] $y_source 2 4 0.22
    widen bussrc$bit [expr {$y_source - 0.25}] [expr {$y_source + 0.25}]

    # Tie both well taps to the vdd track
    foreach xt [list [expr {$x_c - 3.83}] [expr {$x_c + 3.83}]] {
        rect metal1 [expr {$xt - 0.15}] [expr {[dict get $track vdd] - 0.15}] [expr {$xt + 0.15}] [expr {$base + 0.5}]
        cut $xt [dict get $track vdd] 1 2
        widen bandvdd [expr {$xt - 0.15}] $vdd_line
    }

    # Place the gate drive of each switch right below it
    # The west half makes drive_p (M_5 over M_6), the east half drive_n
    # (M_7 over M_8). Each load takes the other half's node on its gate
    # through a poly bend and a Metal2 crossing, at its own height.
    foreach side {-1 1} slot {5 7} pull_net [list [expr {$bit >= 3 ? "code_d" : "code"}] code_n] bend {-0.90 -1.45} {
        set x [expr {$side < 0 ? $x_c - 1.31 : $x_c + 0.5}]
        set inner [expr {$x_c + $side * 0.65}]
        set outer [expr {$x_c + $side * 1.16}]
        set xg [expr {$x_c + $side * 0.905}]
        place p[string map {. _} $load] driver$bit$slot $x $load_bottom
        place n[string map {. _} $pull_down] driver$bit[expr {$slot + 1}] $x $pull_bottom

        # Join both drains to the switch gate
        rect metal1 [expr {$inner - 0.08}] $pull_bottom [expr {$inner + 0.08}] [expr {$base - 0.20}]

        # Take the load source to the well tap, the pull-down source to the vss track
        rect metal1 [expr {min($outer, $x_c + $side * 3.98)}] [expr {$load_middle - 0.15}] [expr {max($outer, $x_c + $side * 3.98)}] [expr {$load_middle + 0.15}]
        set middle [expr {($pull_top + $pull_bottom) / 2.0}]
        set xv [expr {$x_c + $side * 1.85}]
        rect metal1 [expr {min($outer, $xv)}] [expr {$middle - 0.15}] [expr {max($outer, $xv)}] [expr {$middle + 0.15}]
        rect metal1 [expr {$xv - 0.15}] [expr {[dict get $track vss] - 0.15}] [expr {$xv + 0.15}] [expr {$middle + 0.15}]
        cut $xv [dict get $track vss] 1 2
        widen bandvss [expr {$xv - 0.15}] [expr {$vss_line + 0.15}]

        # Contact the pull-down gate below it and drop it to its track
        set y [dict get $track $pull_net]
        rect poly [expr {$xg - 0.15}] [expr {$pull_bottom - 0.48}] [expr {$xg + 0.15}] [expr {$pull_bottom - 0.18}]
        polycut $xg [expr {$pull_bottom - 0.33}]
        rect metal1 [expr {$xg - 0.15}] [expr {$y - 0.15}] [expr {$xg + 0.15}] [expr {$pull_bottom - 0.25}]
        cut $xg $y 1 2
        widen band$pull_net [expr {$xg - 0.15}] [expr {$xg + 0.15}]

        # Bend the load gate outwards and cross to the other drive column
        set yb [expr {$base + $bend}]
        rect poly [expr {$xg - 0.065}] [expr {$load_top + 0.1}] [expr {$xg + 0.065}] [expr {$yb + 0.15}]
        rect poly [expr {min($xg, $x_c + $side * 1.85)}] [expr {$yb - 0.15}] [expr {max($xg, $x_c + $side * 1.85)}] [expr {$yb + 0.15}]
        polycut [expr {$x_c + $side * 1.7}] $yb
        cut [expr {$x_c + $side * 1.7}] $yb 1 2
        cut [expr {$x_c - $side * 0.65}] $yb 1 2
        rect metal2 [expr {min($x_c + $side * 1.85, $x_c - $side * 0.8)}] [expr {$yb - 0.13}] [expr {max($x_c + $side * 1.85, $x_c - $side * 0.8)}] [expr {$yb + 0.13}]
    }

    # Place the inverter east and the pass gate west of the pair
    # Each feeds the pull-down on its own side, so code_n and code_d get
    # equal wires on the two halves of one track. Each NMOS sits under its
    # PMOS, and the nets they share run down one column. The inverter load
    # takes vdd from the load line.
    set x0 [expr {$x_c + 4.8}]
    place p[string map {. _} [lindex $sizes 1]] driver${bit}3 $x0 $load_bottom
    place n[string map {. _} [lindex $sizes 9]] driver${bit}4 $x0 $pull_bottom
    set columns [list [expr {$x0 - 0.40}] code 0.15 $load_bottom [expr {$x0 + 0.66}] code_n 0.08 [expr {$load_bottom + 0.05}] [expr {$x0 + 0.15}] vss 0.08 [expr {$pull_bottom + 0.05}]]
    set gates [list $x0 $load_bottom -1 $x0 $pull_bottom -1]
    rect metal1 [expr {$x_c + 1.16}] [expr {$load_middle - 0.15}] [expr {$x0 + 0.23}] [expr {$load_middle + 0.15}]
    if {$bit >= 3} {
        # Keep the pass gate NMOS 1 um from the well's nBuLay (NBL.e), because
        # neither of its nets reaches vdd, so the deck takes it as unrelated.
        set x1 [expr {$x_c - 5.61}]
        set pass_bottom [expr {min($pull_bottom, $load_bottom - 1.31 - [lindex $sizes 11])}]
        place p[string map {. _} [lindex $sizes 3]] driver${bit}A $x1 $load_bottom
        place n[string map {. _} [lindex $sizes 11]] driver${bit}9 $x1 $pass_bottom
        lappend columns [expr {$x1 + 1.21}] vss 0.15 $load_bottom [expr {$x1 + 0.66}] code 0.08 [expr {$load_bottom + 0.05}] [expr {$x1 + 0.15}] code_d 0.08 [expr {$load_bottom + 0.05}] [expr {$x1 - 0.40}] vdd 0.15 $pass_bottom
        lappend gates $x1 $load_bottom 1 $x1 $pass_bottom -1
    }
    foreach {x bottom side} $gates {
        set xp [expr {$side < 0 ? $x - 0.40 : $x + 1.21}]
        rect poly [expr {min($x + 0.34, $xp - 0.15)}] [expr {$bottom - 0.50}] [expr {max($x + 0.47, $xp + 0.15)}] [expr {$bottom - 0.18}]
        polycut $xp [expr {$bottom - 0.34}]
    }
    foreach {x net width top} $columns {
        set y [dict get $track $net]
        rect metal1 [expr {$x - $width}] [expr {$y - 0.15}] [expr {$x + $width}] [expr {$top - ($width > 0.1 ? 0.21 : 0.0)}]
        cut $x $y 1 2
        widen band$net [expr {$x - 0.15}] [expr {$x + 0.15}]
    }

    # Tie the substrate east of the inverter, 0.5 um clear of the well's nBuLay
    set xt [expr {$x_c + 6.99}]
    place tapp drivertap$bit [expr {$xt - 0.39}] $pull_bottom
    rect metal1 [expr {$xt - 0.15}] [expr {[dict get $track vss] - 0.15}] [expr {$xt + 0.15}] [expr {$pull_bottom + 0.5}]
    cut $xt [dict get $track vss] 1 2

    # Run the tracks
    dict for {net k} $band_track {
        if {[info exists extent(band$net)]} {
            set y [dict get $track $net]
            rect metal2 [lindex $extent(band$net) 0] [expr {$y - 0.13}] [lindex $extent(band$net) 1] [expr {$y + 0.13}]
        }
    }
    cut $vdd_line [dict get $track vdd] 2 3
    cut $vss_line [dict get $track vss] 2 3

    # Paint the well of the switches and the loads
    # Magic writes nBuLay under every tapped well and reads an island under
    # 2.28 um back as a PNP, so no band is less than 2.62 um tall.
    rect nwell [expr {$x_c - 5.92}] [expr {$load_bottom - 0.31}] [expr {$x_c + 5.92}] [expr {$base + max($finger_width, 2.0) + 0.31}]

    # Bring the code in from the east edge
    set y [dict get $track code]
    set xs [expr {$x0 - 0.40}]
    stack [expr {$xs - 0.22}] [expr {$y - 0.1}] [expr {$xs + 0.22}] [expr {$y + 0.1}] 2 4
    rect metal4 $xs [expr {$y - 0.15}] [expr {$vss_line + 1.5}] [expr {$y + 0.15}]
    pin code$bit metal4 [expr {$vss_line + 0.9}] [expr {$y - 0.15}] [expr {$vss_line + 1.5}] [expr {$y + 0.15}]
}

# Draw the east buses and the output pair
dict for {net x} $src_bus {
    rect metal3 [expr {$x - 0.25}] [lindex $extent(bussrc$net) 0] [expr {$x + 0.25}] [lindex $extent(bussrc$net) 1]
}
rect metal5 [lindex $bbp_line 0] -3.5 [lindex $bbp_line 1] 83.0
rect metal5 [lindex $bbn_line 0] -3.5 [lindex $bbn_line 1] 83.0

# Join the supplies
rect metal3 [expr {$vdd_line - 0.5}] [expr {$ref_top - 26.45}] [expr {$vdd_line + 0.5}] 84.0
rect metal3 [expr {$vss_line - 0.5}] [expr {$ref_top - 50.0}] [expr {$vss_line + 0.5}] 68.0
rect metal4 [expr {$vdd_bus - 0.5}] 83.0 [expr {$vdd_line + 0.5}] 84.0
stack [expr {$vdd_bus - 0.4}] 83.15 [expr {$vdd_bus + 0.4}] 83.85 3 4
stack [expr {$vdd_line - 0.4}] 83.15 [expr {$vdd_line + 0.4}] 83.85 3 4

# Label the ports
pin bbp metal5 [lindex $bbp_line 0] 82.5 [lindex $bbp_line 1] 83.0
pin bbn metal5 [lindex $bbn_line 0] 82.5 [lindex $bbn_line 1] 83.0
pin vbp metal2 [expr {$vbp_line - 0.15}] [expr {$ref_top}] [expr {$vbp_line + 0.15}] [expr {$ref_top + 1.0}]
pin vdd metal4 0.0 83.0 10.0 84.0
pin vss metal3 [expr {$vss_line - 0.5}] 0.0 [expr {$vss_line + 0.5}] 1.0

# Write the GDS
gds write offset_dac.gds
quit -noprompt
