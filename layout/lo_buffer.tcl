# LO buffer pair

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

# Label a net on metal, as a port unless told otherwise
proc pin {name layer x0 y0 x1 y1 {port 1}} {
    box $x0 $y0 $x1 $y1
    label $name c $layer
    if {$port} {
        port make
    }
}

# Generate the devices
file mkdir devices
gds readonly true
gds flatten false
device pair npn13G2 Nx=2
device coupling cmim w=10u l=10u
device bias rppd w=2u l=7.45u b=0
device tail nmos w=48u l=1u ng=12
device tap ptap1
load lo_buffer
drc off

# Mirror every device about x = 0
# The Nx=2 HBT, the rppd and the MIM are symmetric about their own centre,
# so each mirror image is drawn as a plain shift.
set hbt_y 11.60
set cap_y 14.00
set bias_y 16.00
set tail_y 2.10
foreach {side hbt cap res} {-1 Q9 C1 R1 1 Q10 C2 R2} {
    place pair $hbt [expr {$side * 10.60 - 0.925}] $hbt_y v
    place coupling $cap [expr {$side * 5.90 - 5.00}] $cap_y
    place bias $res [expr {$side * 13.00 - 1.00}] $bias_y
}
place tail M1 -8.43 $tail_y

foreach side {-1 1} {
    set x [expr {$side * 10.60}]

    # Strap the emitter pair up to Metal3
    stack [expr {$x - 1.60}] [expr {$hbt_y - 0.50}] [expr {$x + 1.60}] [expr {$hbt_y + 0.50}] 2 3

    # Take the collector down to Metal5 and out at the south edge
    rect metal1 [expr {$x - 1.65}] [expr {$hbt_y - 2.66}] [expr {$x + 1.65}] [expr {$hbt_y - 1.02}]
    stack [expr {$x - 1.60}] [expr {$hbt_y - 2.61}] [expr {$x + 1.60}] [expr {$hbt_y - 2.00}] 1 5
    rect metal5 [expr {$x - 0.60}] 0.00 [expr {$x + 0.60}] [expr {$hbt_y - 2.00}]

    # Stack the base up to the bottom plate of its MIM
    rect metal1 [expr {$x - 0.56}] [expr {$hbt_y + 1.02}] [expr {$x + 0.56}] [expr {$hbt_y + 1.80}]
    stack [expr {$x - 0.51}] [expr {$hbt_y + 1.55}] [expr {$x + 0.51}] [expr {$hbt_y + 1.75}] 1 5
    rect metal5 [expr {$x - 0.56}] [expr {$hbt_y + 1.50}] [expr {$x + 0.56}] [expr {$cap_y - 0.40}]

    # Join the bias resistor to the MIM plate and to vdd
    set middle [expr {$side * 13.00}]
    stack [expr {$middle - 0.50}] [expr {$bias_y - 0.38}] [expr {$middle + 0.50}] [expr {$bias_y - 0.18}] 1 5
    rect metal5 [expr {$side * 13.55}] [expr {$bias_y - 0.43}] [expr {$side * 11.40}] [expr {$bias_y - 0.13}]
    rect metal1 [expr {$middle - 0.98}] [expr {$bias_y + 7.58}] [expr {$middle + 0.98}] 25.40

    # Contact the tail gate bar at this end
    rect metal1 [expr {$side * 9.73}] [expr {$tail_y - 0.53}] [expr {$side * 8.88}] [expr {$tail_y - 0.13}]
    rect pc [expr {$side * 9.13}] [expr {$tail_y - 0.41}] [expr {$side * 8.97}] [expr {$tail_y - 0.25}]
}

# Join the emitters on the axis and run vdd along the north edge
rect metal3 -12.25 [expr {$hbt_y - 0.55}] 12.25 [expr {$hbt_y + 0.55}]
rect metal3 -0.56 6.60 0.56 $hbt_y
rect metal1 -14.90 24.90 14.90 25.40

# Extend the tail drains to the emitter bus and the sources to vss
for {set finger 0} {$finger <= 12} {incr finger} {
    set x [expr {-8.43 + 0.07 + 1.38 * $finger}]
    if {$finger % 2} {
        rect metal1 $x [expr {$tail_y + 4.00}] [expr {$x + 0.16}] 6.40
    } else {
        rect metal1 $x 1.00 [expr {$x + 0.16}] $tail_y
    }
}
rect metal1 -6.98 6.40 6.98 7.40
stack -0.51 6.65 0.51 7.15 1 3
rect poly -9.20 [expr {$tail_y - 0.48}] 9.20 [expr {$tail_y - 0.18}]

# Tie the substrate along the vss bus
set count 0
foreach x {-14.50 -10.30 9.52 13.72} {
    place tap tap[incr count] $x 0.11
}
rect metal1 -14.90 0.00 14.90 1.00

# Label the ports and the probed inner nets
pin lop_in metal6 -6.00 18.00 -5.00 19.00
pin lon_in metal6 5.00 18.00 6.00 19.00
pin outn metal5 -11.20 0.00 -10.00 0.50
pin outp metal5 10.00 0.00 11.20 0.50
pin vtail metal1 -9.73 [expr {$tail_y - 0.53}] -8.88 [expr {$tail_y - 0.13}]
pin vdd metal1 -1.00 24.90 1.00 25.40
pin vss metal1 -1.00 0.00 1.00 1.00
pin emit metal3 -0.56 8.00 0.56 9.00 0
pin basep metal5 -11.16 13.10 -10.04 13.60 0
pin basen metal5 10.04 13.10 11.16 13.60 0

# Write the GDS
gds write lo_buffer.gds
quit -noprompt
