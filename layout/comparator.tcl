# Comparator with preamplifier and input swap

# Paint one rectangle
proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# Cut one via stack centred at x y, from metal level first up to level last
# Magic cuts a via only where its box is at least 0.2 um wide. Inner levels
# get a 0.4 um pad, because a bare 0.3 um pad is under the minimum metal area.
proc via {x y first last} {
    for {set level $first} {$level <= $last} {incr level} {
        set half [expr {$level == $first || $level == $last ? 0.15 : 0.2}]
        rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    for {set level $first} {$level < $last} {incr level} {
        paint via$level
    }
}

# Make a kit PCell into its own GDS and read it
proc device {name pcell args} {
    exec $::env(KLAYOUT_PYTHON) ../../layout/pcell.py devices/$name.gds $name $pcell {*}$args
    gds read devices/$name.gds
}

# Place one instance with its origin at x y
proc place {cell instance x y {orient ""}} {
    box $x $y $x $y
    if {$orient eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
    identify $instance
}

# Label a net on metal, as a port unless told otherwise
proc pin {name layer x0 y0 x1 y1 {port 1}} {
    box $x0 $y0 $x1 $y1
    label $name c $layer
    if {$port} {
        port make
    }
}

# Centre of column k, or of finger k, of a MOS placed at x with length l
proc column {x l k} {
    expr {$x + 0.15 + $k * ($l + 0.38)}
}
proc finger {x l k} {
    expr {$x + 0.15 + ($k + 0.5) * ($l + 0.38)}
}

# Run Metal1 between two heights, over one column or joining two that nearly line up
proc strap {xs y0 y1} {
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.08}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.08}]
    rect metal1 $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
}

# Contact poly that spans xa to xb at height y, through a contact at x
proc gate {xa xb x y} {
    rect poly [expr {min($xa, $x - 0.15)}] [expr {$y - 0.15}] [expr {max($xb, $x + 0.15)}] [expr {$y + 0.15}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Run a 0.3 um track
proc track {layer x0 x1 y} {
    rect $layer $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# Join two track levels on Metal3 at x
proc jumper {x y0 y1} {
    via $x $y0 2 3
    via $x $y1 2 3
    rect metal3 [expr {$x - 0.15}] [expr {min($y0, $y1)}] [expr {$x + 0.15}] [expr {max($y0, $y1)}]
}

# Generate the devices
file mkdir devices
gds readonly true
gds flatten false
device switch pmos w=12u l=0.13u ng=4
device pair nmos w=96u l=0.2u ng=32
device cascode nmos w=24u l=0.13u ng=6
device bias nmos w=8u l=1u ng=2
device load rppd w=1u l=19u b=0
device input nmos w=12u l=0.15u ng=2
device clocked nmos w=6u l=0.13u ng=2
device latch nmos w=4u l=0.2u ng=1
device pmos2 pmos w=2u l=0.13u ng=1
device reset pmos w=1.5u l=0.13u ng=1
device nmos2 nmos w=2u l=0.13u ng=1
device clockp pmos w=8u l=0.13u ng=4
device clockn nmos w=4u l=0.13u ng=2
device swapn nmos w=1u l=0.13u ng=1
device dummyp pmos w=0.84u l=0.13u ng=1
device dummyn nmos w=0.55u l=0.13u ng=1
device ntap ntap1 w=1u l=1u
device ptap ptap1
load comparator
drc off

# Rows, as the bottom edge of their active area
set row_switch 0.00
set row_pair 5.60
set row_cascode 10.90
set row_input 22.00
set row_latch 31.00
set row_top 39.20

# Tracks between the rows
# Tracks named low and high carry one net of a pair west of the axis and its
# partner east of it, so the pair sees the same wiring. Crossing tracks carry
# each net of the pair over the axis.
set track_swap -1.10
set track_swapn -1.70
set track_inp 1.00
set track_inn 2.00
set track_split 3.60
set track_ln 4.20
set track_lp 4.80
set track_src 7.00
set track_casn 9.20
set track_casp 9.80
set track_cas 10.40
set track_amp 15.90
set amp_low 20.00
set amp_cross_p 20.60
set amp_cross_n 21.20
set track_vss 23.00
set track_tail 24.00
set d_low 28.60
set d_cross_p 29.20
set d_cross_n 29.80
set d_high 30.40
set latch_low 36.00
set latch_cross_n 36.60
set track_clkn 37.20
set latch_cross_p 37.80
set latch_high 38.40

# Supply rails and spines
set left -13.40
set right 13.40
set vdd_left -13.10
set vss_left -12.10
set vss_right 12.10
set vdd_right 13.10
set rail_low -2.45
set rail_high 42.15

#
# Input swap
#

# Place the switches in one row
# inp and inn each feed one switch on either side of the axis, so both swap
# states see the same straps. lp is drawn on the left and ln on the right.
set switches {MS1 -5.73 inp lp swap MS4 -2.69 inn lp swap_n MS3 0.35 inp ln swap_n MS2 3.39 inn ln swap}
foreach {name x source drain control} $switches {
    place switch $name $x $row_switch
}

# Take the sources to inp and inn over the devices
foreach {name x source drain control} $switches {
    set y [expr {$source eq "inp" ? $track_inp : $track_inn}]
    foreach k {0 2 4} {
        via [column $x 0.13 $k] $y 1 2
    }
}
track metal2 -5.725 2.685 $track_inp
track metal2 -2.685 5.725 $track_inn

# Take the drains up to the split lp and ln bus
foreach {name x source drain control} $switches {
    foreach k {1 3} {
        set c [column $x 0.13 $k]
        strap $c [expr {$row_switch + 3.0}] $track_split
        via $c $track_split 1 2
    }
}
track metal2 -5.215 -0.865 $track_split
track metal2 0.865 5.215 $track_split

# Contact the gates under each drain column and take them to swap or swap_n
foreach {name x source drain control} $switches {
    foreach k {1 3} {
        set c [column $x 0.13 $k]
        gate [expr {[finger $x 0.13 [expr {$k - 1}]] - 0.065}] [expr {[finger $x 0.13 $k] + 0.065}] $c -0.33
    }
    rect metal1 [expr {[column $x 0.13 1] - 0.13}] -0.46 [expr {[column $x 0.13 3] + 0.13}] -0.20
    set k [expr {$x < 0 ? 1 : 3}]
    set y [expr {$control eq "swap" ? $track_swap : $track_swapn}]
    strap [column $x 0.13 $k] -0.33 $y
    via [column $x 0.13 $k] $y 1 2
}

# Place the swap inverter
place pmos2 MSWP 6.43 $row_switch
place swapn MSWN 10.20 $row_switch
foreach x {6.43 10.20} {
    gate [expr {[finger $x 0.13 0] - 0.065}] [expr {[finger $x 0.13 0] + 0.065}] [column $x 0.13 1] -0.33
    strap [column $x 0.13 1] -0.33 $track_swap
    via [column $x 0.13 1] $track_swap 1 2
    strap [column $x 0.13 0] $row_switch $track_swapn
    via [column $x 0.13 0] $track_swapn 1 2
}
track metal2 -5.215 11.005 $track_swap
track metal2 -2.175 10.495 $track_swapn

# Tie the well to vdd and the inverter's source to the well tie
place ntap ntap1 -7.60 0.50
place ntap ntap2 7.90 0.50
strap -7.10 0.53 $rail_low
strap 8.40 0.53 $rail_low
rect metal1 7.01 0.80 8.00 1.20
rect nwell -7.90 -0.80 9.20 3.35

# Tie the inverter's pull-down to vss
place ptap ptap1 10.47 1.60
strap [column 10.20 0.13 1] 1.00 1.80
rect metal1 10.61 1.85 12.40 2.15
via $vss_right 2.00 1 3

#
# Preamplifier
#

# Place the pair as one row of 32 fingers
# Drain columns take the pattern ABBA BAAB ABBA BAAB: common centroid, and a
# mirror image of itself with A and B exchanged. A is MPAP, B is MPAN.
set pair_x -9.43
place pair MPA $pair_x $row_pair
set pattern {A B B A B A A B A B B A B A A B}

# Take every source to pa_src over the devices
for {set k 0} {$k <= 32} {incr k 2} {
    via [column $pair_x 0.2 $k] $track_src 1 2
}
track metal2 -9.43 9.43 $track_src

# Contact each pair of gates under its drain and take it to lp or ln
# Take each drain up to cas_n or cas_p
set j 0
foreach device $pattern {
    set k [expr {2 * $j + 1}]
    set c [column $pair_x 0.2 $k]
    gate [expr {[finger $pair_x 0.2 [expr {$k - 1}]] - 0.1}] [expr {[finger $pair_x 0.2 $k] + 0.1}] $c [expr {$row_pair - 0.33}]
    set input [expr {$device eq "A" ? $track_lp : $track_ln}]
    strap $c [expr {$row_pair - 0.33}] $input
    via $c $input 1 2
    set output [expr {$device eq "A" ? $track_casn : $track_casp}]
    strap $c [expr {$row_pair + 3.0}] $output
    via $c $output 1 2
    incr j
}
track metal2 -8.845 7.685 $track_lp
track metal2 -7.685 8.845 $track_ln
track metal2 -8.845 7.685 $track_casn
track metal2 -7.685 8.845 $track_casp

# Join the split bus to lp and ln
jumper -2.50 $track_split $track_lp
jumper 2.50 $track_split $track_ln

# Tie the substrate at both ends of the pair
place ptap ptap2 -10.75 6.61
place ptap ptap3 9.97 6.61
rect metal1 -12.40 6.85 -10.11 7.15
rect metal1 10.11 6.85 12.40 7.15
via $vss_left $track_src 1 3
via $vss_right $track_src 1 3

# Place the cascodes side by side, mirrored
# MPCN feeds amp_p on the left and MPCP feeds amp_n on the right.
foreach {name x} {MPCN -3.56 MPCP 0.20} {
    place cascode $name $x $row_cascode
    foreach k {0 2 4 6} {
        set c [column $x 0.13 $k]
        strap $c $row_cascode $track_cas
        via $c $track_cas 1 2
    }
    foreach k {1 3 5} {
        set c [column $x 0.13 $k]
        strap $c [expr {$row_cascode + 4.0}] $track_amp
        via $c $track_amp 1 2
    }
}

# Join the cascode gates with poly bars, contacted at the outer ends and tied to vdd
set bar [expr {$row_cascode + 4.33}]
gate -4.16 -0.54 -4.01 $bar
gate 0.54 4.16 4.01 $bar
rect metal1 $left [expr {$bar - 0.13}] -4.01 [expr {$bar + 0.13}]
rect metal1 4.01 [expr {$bar - 0.13}] $right [expr {$bar + 0.13}]
via $vdd_left $bar 1 3
via $vdd_right $bar 1 3

# Join the cascode buses to the cas and amp tracks
track metal2 -3.555 -0.205 $track_cas
track metal2 0.205 3.555 $track_cas
track metal2 -3.045 -0.715 $track_amp
track metal2 0.715 3.045 $track_amp
jumper -2.90 $track_cas $track_casp
jumper 2.90 $track_cas $track_casn
jumper -2.40 $track_amp $amp_low
jumper 2.40 $track_amp $amp_low

# Place the tail beside the cascodes and contact its gates under pa_src
set tail_x 5.50
place bias MPAT $tail_x $row_cascode
gate [expr {[finger $tail_x 1.0 0] - 0.5}] [expr {[finger $tail_x 1.0 1] + 0.5}] [column $tail_x 1.0 1] [expr {$row_cascode - 0.33}]
rect metal1 6.90 10.10 7.16 10.70
via [column $tail_x 1.0 1] 12.90 1 3
rect metal3 6.88 $track_src 7.18 12.90
via [column $tail_x 1.0 1] $track_src 2 3
foreach k {0 2} {
    set c [column $tail_x 1.0 $k]
    strap $c $row_cascode $track_cas
    via $c $track_cas 1 2
}
track metal2 5.50 12.40 $track_cas
via $vss_right $track_cas 2 3
place ptap ptap4 9.10 11.50
strap 9.49 11.60 $track_cas
via 9.49 $track_cas 1 2

# Place the loads side by side across the cell
# RLN takes vdd at its west end and amp_n at its east end; RLP the reverse.
place load RLN -9.50 17.40 90
place load RLP -9.50 19.20 90
rect metal1 $left 16.77 -9.63 17.03
via $vdd_left 16.90 1 3
rect metal1 9.63 18.57 $right 18.83
via $vdd_right 18.70 1 3
via 9.78 16.90 1 3
rect metal3 9.63 16.90 9.93 $amp_low
via 9.78 $amp_low 2 3
strap -9.78 18.70 $amp_low
via -9.78 $amp_low 1 2
track metal2 -9.93 -2.055 $amp_low
track metal2 2.055 9.93 $amp_low

#
# StrongARM latch
#

# Place the input pair as two cells A-B, A-B around the clocked tail
# Each cell holds a finger of MINP (A) and of MINN (B) on a shared tail source.
set pad_input [expr {$row_input - 0.33}]
foreach {name x} {MIN1 -2.62 MIN2 1.26} {
    place input $name $x $row_input
    foreach k {0 1} {
        set f [finger $x 0.15 $k]
        gate [expr {$f - 0.075}] [expr {$f + 0.075}] $f $pad_input
    }
    via [column $x 0.15 1] $track_tail 1 2
}

# Take the input gates to amp_p and amp_n
# Each strap stops at the crossing track of its net or runs on to the low
# track, and the east cell is the mirror image of the west one.
foreach {x levels} [list -2.205 [list $amp_cross_p $amp_low] -1.675 [list $amp_cross_n] \
                         1.675 [list $amp_cross_p] 2.205 [list $amp_cross_n $amp_low]] {
    strap $x $pad_input [lindex $levels end]
    foreach level $levels {
        via $x $level 1 2
    }
}
track metal2 -2.355 1.825 $amp_cross_p
track metal2 -1.825 2.355 $amp_cross_n

# Take the input drains to dp and dn
foreach {x levels} [list -2.47 [list $d_low] -1.41 [list $d_cross_n $d_high] \
                         1.41 [list $d_cross_p $d_high] 2.47 [list $d_low]] {
    strap $x [expr {$row_input + 6.0}] [lindex $levels end]
    foreach level $levels {
        via $x $level 1 2
    }
}

# Place the clocked tail on the axis
# clk_n reaches its gate on Metal3 up the axis. The Metal3 runs past the
# clk_n track to the latch_p crossing, so that it crosses one track of each
# latch node.
place clocked MTAIL -0.66 $row_input
set clock_gate [expr {$row_input + 3.33}]
gate -0.32 0.32 0 $clock_gate
strap 0 $clock_gate [expr {$row_input + 5.90}]
via 0 [expr {$row_input + 5.90}] 1 3
rect metal3 -0.15 [expr {$row_input + 5.90}] 0.15 [expr {$latch_cross_p + 0.30}]
via 0 $track_clkn 2 3
via 0 $track_tail 1 2
via -0.51 $track_vss 1 2
via 0.51 $track_vss 1 2
track metal2 -2.085 2.085 $track_tail
track metal2 -12.40 12.40 $track_vss
via $vss_left $track_vss 2 3
via $vss_right $track_vss 2 3

# Place the latch as four units A B A B in two rows
# Units west of the axis have the source on their west column, units east of
# it on their east column, so the pattern is its own mirror image with A and B
# exchanged. A is MLNP under MLPP (latch_p), B is MLNN under MLPN (latch_n).
set pad_low [expr {$row_latch + 4.33}]
set pad_high [expr {$row_top - 0.33}]
set units [list -2.09 -2.055 A west [list $d_cross_p $d_low] [list $latch_high] [list $latch_low] \
                -0.99 -0.955 B west [list $d_high] [list $latch_cross_n $latch_low] [list $latch_cross_p $latch_high] \
                0.11 0.145 A east [list $d_high] [list $latch_cross_p $latch_low] [list $latch_cross_n $latch_high] \
                1.21 1.245 B east [list $d_cross_n $d_low] [list $latch_high] [list $latch_low]]
set count 0
foreach {xn xp device side sources drains gates} $units {
    incr count
    place latch MLN$count $xn $row_latch
    place pmos2 MLP$count $xp $row_top
    set source [expr {$side eq "west" ? 0 : 1}]
    set drain [expr {1 - $source}]
    set fn [finger $xn 0.2 0]
    set fp [finger $xp 0.13 0]
    gate [expr {$fn - 0.1}] [expr {$fn + 0.1}] [column $xn 0.2 $source] $pad_low
    gate [expr {$fp - 0.065}] [expr {$fp + 0.065}] [column $xp 0.13 $source] $pad_high
    strap [list [column $xn 0.2 $drain] [column $xp 0.13 $drain]] [expr {$row_latch + 4.0}] $row_top
    strap [list [column $xn 0.2 $source] [column $xp 0.13 $source]] $pad_low $pad_high
    foreach level $drains {
        via [expr {([column $xn 0.2 $drain] + [column $xp 0.13 $drain]) / 2}] $level 1 2
    }
    foreach level $gates {
        via [expr {([column $xn 0.2 $source] + [column $xp 0.13 $source]) / 2}] $level 1 2
    }

    # Take the NMOS source down to dp or dn and the PMOS source up to vdd
    set c [column $xn 0.2 $source]
    strap $c $row_latch [lindex $sources end]
    foreach level $sources {
        via $c $level 1 2
    }
    strap [column $xp 0.13 $source] [expr {$row_top + 2.0}] $rail_high
}
track metal2 -0.9725 0.4275 $latch_cross_p
track metal2 -0.4275 0.9725 $latch_cross_n
track metal2 -2.0725 -0.1275 $latch_low
track metal2 0.1275 2.0725 $latch_low
track metal2 -2.09 1.56 $d_cross_p
track metal2 -1.56 2.09 $d_cross_n
track metal2 -1.56 -0.69 $d_high
track metal2 0.69 1.56 $d_high

# Place the resets beside the latch, mirrored
# Each has its source on the outer column and its gate contacted over it.
set resets [list MRSN -3.155 reset -2.495 $latch_high MRDP -4.255 pmos2 -3.595 $d_low \
                 MRRN 2.345 reset 2.495 $latch_high MRDN 3.445 pmos2 3.595 $d_low]
foreach {name x cell drain_x level} $resets {
    place $cell $name $x $row_top
    set source [expr {$x < 0 ? 0 : 1}]
    set c [column $x 0.13 $source]
    set f [finger $x 0.13 0]
    gate [expr {$f - 0.065}] [expr {$f + 0.065}] $c $pad_high
    strap $c $pad_high $track_clkn
    via $c $track_clkn 1 2
    strap $c [expr {$row_top + 1.5}] $rail_high
    strap $drain_x $row_top $level
    via $drain_x $level 1 2
}
track metal2 -3.74 -1.79 $d_low
track metal2 1.79 3.74 $d_low

# Place the output inverters and the dummy load
# comp is the west inverter's drain strap and reset the east one's. The
# dummy load sits 2.4 um clear of the latch_n strap, and a stub on comp
# mirrors the reset jumper to it.
set outputs [list MOPP MOPN -5.355 pmos2 nmos2 2.0 2.0 $latch_high \
                  MONP MONN 4.545 pmos2 nmos2 2.0 2.0 $latch_high \
                  MDLP MDLN 7.60 dummyp dummyn 0.84 0.55 $latch_low]
foreach {upper lower x cell_p cell_n width_p width_n level} $outputs {
    set y [expr {$row_latch + 4.0 - $width_n}]
    place $cell_p $upper $x $row_top
    place $cell_n $lower $x $y
    set source [expr {$x < 0 ? 0 : 1}]
    set drain [expr {1 - $source}]
    set c [column $x 0.13 $source]
    set f [finger $x 0.13 0]
    gate [expr {$f - 0.065}] [expr {$f + 0.065}] $c $pad_low
    gate [expr {$f - 0.065}] [expr {$f + 0.065}] $c $pad_high
    strap $c $pad_low $pad_high
    strap [column $x 0.13 $drain] [expr {$row_latch + 4.0}] $row_top
    via $c $level 1 2
    strap $c [expr {$row_top + $width_p}] $rail_high
    strap $c $y $d_low
    via $c $d_low 1 2
}
foreach x {-4.695 4.695} {
    via $x $latch_low 1 2
}
track metal2 -5.355 -0.6725 $latch_high
track metal2 0.6725 5.355 $latch_high
track metal2 -8.41 -4.545 $latch_low
track metal2 4.545 8.41 $latch_low

# Place the clock inverter west of comp
# Its fingers share poly bars on the source side, joined by the clk strap.
set clock_x -8.985
place clockp MCKP $clock_x $row_top
place clockn MCKN $clock_x [expr {$row_latch + 2.0}]
set bar_high [expr {$row_top + 2.33}]
set bar_low [expr {$row_latch + 1.67}]
set clock_pad [expr {$clock_x - 0.45}]
gate [expr {$clock_x - 0.60}] [expr {[finger $clock_x 0.13 3] + 0.065}] $clock_pad $bar_high
gate [expr {$clock_x - 0.60}] [expr {[finger $clock_x 0.13 1] + 0.065}] $clock_pad $bar_low
strap $clock_pad $bar_low $bar_high
strap [column $clock_x 0.13 1] [expr {$row_latch + 4.0}] $row_top
via [column $clock_x 0.13 1] $track_clkn 1 2
strap [column $clock_x 0.13 3] $row_top $track_clkn
via [column $clock_x 0.13 3] $track_clkn 1 2
foreach k {0 2 4} {
    strap [column $clock_x 0.13 $k] [expr {$row_top + 2.0}] $rail_high
}
foreach k {0 2} {
    strap [column $clock_x 0.13 $k] [expr {$row_latch + 2.0}] $d_low
    via [column $clock_x 0.13 $k] $d_low 1 2
}
track metal2 -8.475 8.475 $track_clkn

# Tie the substrate and the well, and run vss and vdd to the spines
place ptap ptap5 -10.60 [expr {$row_latch + 1.0}]
place ptap ptap6 9.10 [expr {$row_latch + 1.0}]
strap -10.21 [expr {$row_latch + 1.09}] $d_low
via -10.21 $d_low 1 2
strap 9.49 [expr {$row_latch + 1.09}] $d_low
via 9.49 $d_low 1 2
track metal2 -12.40 -5.06 $d_low
track metal2 5.06 12.40 $d_low
via $vss_left $d_low 2 3
via $vss_right $d_low 2 3
place ntap ntap3 -11.00 [expr {$row_top + 0.5}]
place ntap ntap4 9.10 [expr {$row_top + 0.5}]
strap -10.50 [expr {$row_top + 0.53}] $rail_high
strap 9.60 [expr {$row_top + 0.53}] $rail_high
rect nwell -11.30 [expr {$row_top - 0.60}] 10.40 [expr {$rail_high + 0.55}]

#
# Supplies
#

# Run vdd along the bottom and top edges and up both sides, vss up both sides
rect metal1 $left [expr {$rail_low - 0.25}] $right [expr {$rail_low + 0.25}]
rect metal1 $left [expr {$rail_high - 0.25}] $right [expr {$rail_high + 0.25}]
foreach x [list $vdd_left $vdd_right] {
    via $x $rail_low 1 3
    via $x $rail_high 1 3
    rect metal3 [expr {$x - 0.30}] [expr {$rail_low - 0.25}] [expr {$x + 0.30}] [expr {$rail_high + 0.25}]
}
foreach x [list $vss_left $vss_right] {
    rect metal3 [expr {$x - 0.30}] 1.70 [expr {$x + 0.30}] [expr {$d_low + 0.30}]
}

# Label the ports and the probed inner nets
pin inp metal2 -5.725 0.85 -5.20 1.15
pin inn metal2 5.20 1.85 5.725 2.15
pin swap metal2 10.50 -1.25 11.005 -0.95
pin clk metal1 [expr {$clock_pad - 0.08}] [expr {$row_latch + 4.6}] [expr {$clock_pad + 0.08}] [expr {$row_latch + 5.4}]
pin comp metal1 -4.775 [expr {$row_latch + 4.6}] -4.615 [expr {$row_latch + 5.4}]
pin vtail metal1 6.90 10.10 7.16 10.70
pin vdd metal1 -1.00 [expr {$rail_high - 0.25}] 1.00 [expr {$rail_high + 0.25}]
pin vss metal2 -1.00 [expr {$track_vss - 0.15}] -0.60 [expr {$track_vss + 0.15}]
pin latch_p metal2 -5.355 [expr {$latch_high - 0.15}] -4.90 [expr {$latch_high + 0.15}] 0
pin latch_n metal2 4.90 [expr {$latch_high - 0.15}] 5.355 [expr {$latch_high + 0.15}] 0

# Write the GDS
gds write comparator.gds
quit -noprompt
