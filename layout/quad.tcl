# Switching quad, loads and tail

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
device hbt npn13G2 Nx=1
device load rppd w=4u l=4.355u b=0
device tail nmos w=116u l=1u ng=29
device tap ptap1
load quad
drc off

# Place the quad in one row
# The outer pair feeds bbp and the inner pair bbn (ABBA), so a gradient along
# the row cancels in the output offset. The switching pairs interleave (ABAB).
set hbts {Q5 -10.05 Q8 -3.35 Q6 3.35 Q7 10.05}
foreach {name x} $hbts {
    place hbt $name $x 0
}

# Strap every emitter up to Metal4
foreach {name x} $hbts {
    stack [expr {$x - 0.51}] -0.51 [expr {$x + 0.51}] 0.51 2 4
}

# Strap every base up to Metal5
foreach {name x} $hbts {
    rect metal1 [expr {$x - 0.56}] -1.80 [expr {$x + 0.56}] -1.02
    stack [expr {$x - 0.51}] -1.75 [expr {$x + 0.51}] -1.55 1 5
}

# Strap every collector up to Metal3
foreach {name x} $hbts {
    rect metal1 [expr {$x - 0.56}] 1.01 [expr {$x + 0.56}] 1.75
    stack [expr {$x - 0.51}] 1.50 [expr {$x + 0.51}] 1.70 1 2
    rect metal2 [expr {$x - 0.56}] 1.45 [expr {$x + 0.56}] 2.50
    stack [expr {$x - 0.51}] 2.25 [expr {$x + 0.51}] 2.45 2 3
}

# Join the collectors on Metal3
# Every device gets the same 1.05 um jog, up to bbp or down to bbn.
foreach {name x} {Q5 -10.05 Q7 10.05} {
    rect metal3 [expr {$x - 0.56}] 2.20 [expr {$x + 0.56}] 3.25
}
foreach {name x} {Q8 -3.35 Q6 3.35} {
    rect metal3 [expr {$x - 0.56}] 1.45 [expr {$x + 0.56}] 2.50
}
rect metal3 -10.61 2.75 18.55 3.25
rect metal3 -3.91 1.45 24.05 1.95

# Join the emitters on Metal5
# en sits on the inner track and ep on the outer one, so ep is 1.3 um longer.
foreach {name x top} {Q8 -3.35 4.40 Q7 10.05 4.40 Q5 -10.05 5.70 Q6 3.35 5.70} {
    rect metal4 [expr {$x - 0.56}] -0.56 [expr {$x + 0.56}] $top
    stack [expr {$x - 0.51}] [expr {$top - 0.705}] [expr {$x + 0.51}] [expr {$top - 0.095}] 4 5
}
rect metal5 -3.91 3.60 10.61 4.40
rect metal5 -10.61 4.90 3.91 5.70
rect metal5 -7.10 4.90 -6.30 6.60
rect metal5 6.30 3.60 7.10 6.60

# Join the bases on Metal5
rect metal5 -10.61 -2.05 -2.79 -1.25
rect metal5 2.79 -2.05 10.61 -1.25
rect metal5 -7.10 -4.60 -6.30 -2.05
rect metal5 6.30 -4.60 7.10 -2.05

# Place the loads side by side
set loads {R1 15.00 R2 20.50}
foreach {name x} $loads {
    place load $name $x 3.28
    stack [expr {$x + 0.50}] 2.90 [expr {$x + 3.50}] 3.10 1 3
}
rect metal3 20.95 1.45 24.05 3.15
rect metal1 15.02 7.765 24.48 8.065

# Place the tail as two rows that share their drain bus
set tail_x 26.50
set row_a -2.50
set row_b 7.10
place tail M1a $tail_x $row_a
place tail M1b $tail_x $row_b v

# Extend drains to the shared bus and sources to the outer buses
for {set finger 0} {$finger <= 29} {incr finger} {
    set x [expr {$tail_x + 0.07 + 1.38 * $finger}]
    if {$finger % 2} {
        rect metal1 $x [expr {$row_a + 4.00}] [expr {$x + 0.16}] [expr {$row_b - 4.00}]
    } else {
        rect metal1 $x [expr {$row_a - 1.10}] [expr {$x + 0.16}] $row_a
        rect metal1 $x $row_b [expr {$x + 0.16}] [expr {$row_b + 1.10}]
    }
}
set tail_end [expr {$tail_x + 41.60}]
rect metal1 [expr {$tail_x + 0.07}] [expr {$row_a + 4.30}] [expr {$tail_x + 40.25}] [expr {$row_a + 5.30}]
rect metal1 [expr {$tail_x + 0.07}] [expr {$row_b + 1.10}] $tail_end [expr {$row_b + 2.10}]

# Join the gates with poly bars and contact them at the west end
foreach {y side} [list $row_a -1 $row_b 1] {
    set bar [expr {$y + $side * 0.33}]
    rect poly [expr {$tail_x - 0.77}] [expr {$bar - 0.15}] [expr {$tail_x + 39.98}] [expr {$bar + 0.15}]
    rect metal1 [expr {$tail_x - 1.30}] [expr {$bar - 0.20}] [expr {$tail_x - 0.45}] [expr {$bar + 0.20}]
    rect pc [expr {$tail_x - 0.70}] [expr {$bar - 0.08}] [expr {$tail_x - 0.54}] [expr {$bar + 0.08}]
    stack [expr {$tail_x - 1.20}] [expr {$bar - 0.10}] [expr {$tail_x - 1.00}] [expr {$bar + 0.10}] 1 2
}
rect metal2 [expr {$tail_x - 1.25}] [expr {$row_a - 0.48}] [expr {$tail_x - 0.95}] [expr {$row_b + 0.48}]

# Tie the substrate and run vss along the south edge
# A tie at the middle of each tail source bus, with those at the east end and
# under the loads, keeps every part of the tail's N+ Activ within 20 um of a tie
# (LU.b): 16.9 um at worst (layout/latchup.py).
set count 0
set tail_mid [expr {$tail_x + 19.77}]
foreach {x y} [list -14.80 -4.50 -0.39 -4.50 13.60 -4.50 [expr {$tail_x + 40.70}] -4.50 [expr {$tail_x + 40.70}] [expr {$row_b + 1.21}] $tail_mid -4.50 $tail_mid [expr {$row_b + 1.21}]] {
    place tap tap[incr count] $x $y
}
rect metal1 -14.70 -4.60 $tail_end -3.60
rect metal2 [expr {$tail_end - 0.80}] -4.60 $tail_end [expr {$row_b + 2.10}]
stack [expr {$tail_end - 0.75}] -4.35 [expr {$tail_end - 0.05}] -3.85 1 2
stack [expr {$tail_end - 0.75}] [expr {$row_b + 1.35}] [expr {$tail_end - 0.05}] [expr {$row_b + 1.85}] 1 2

# Label the ports
pin ep metal5 -7.10 6.20 -6.30 6.60
pin en metal5 6.30 6.20 7.10 6.60
pin lop metal5 -7.10 -4.60 -6.30 -4.20
pin lon metal5 6.30 -4.60 7.10 -4.20
pin bbp metal3 18.00 2.75 18.55 3.25
pin bbn metal3 23.50 1.45 24.05 1.95
pin vdd metal1 15.02 7.765 24.48 8.065
pin vss metal1 -14.70 -4.60 -13.70 -3.60
pin tap metal1 [expr {$tail_x + 0.07}] [expr {$row_a + 4.30}] [expr {$tail_x + 1.07}] [expr {$row_a + 5.30}]
pin vtail metal2 [expr {$tail_x - 1.25}] 0.00 [expr {$tail_x - 0.95}] 1.00

# Write the GDS
gds write quad.gds
quit -noprompt
