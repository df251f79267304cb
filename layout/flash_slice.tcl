set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

# Start from nothing, because load would read the last run's cell and paint over it.
foreach old [glob -nocomplain *.mag] {file delete $old}
load flash_slice
snap internal
box values 0 0 0 0

# PAINT AND VIAS
proc u {um} {return [expr {int(round($um * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Drawn via sizes include the cut's minimum enclosure, so only the extra end enclosure is added.
# The first-metal via pads lie sideways so that they clear the gate contacts at a drain's end.
proc via {level x y} {
    switch $level {
        0 {pad mcon $x $y 0.085 0.085; pad m1 $x $y 0.115 0.145}
        1 {pad via1 $x $y 0.13 0.13; pad m1 $x $y 0.16 0.13; pad m2 $x $y 0.16 0.13}
        2 {pad via2 $x $y 0.14 0.14; pad m2 $x $y 0.14 0.19; pad m3 $x $y 0.19 0.165}
        3 {pad via3 $x $y 0.16 0.16; pad m4 $x $y 0.165 0.165; pad m3 $x $y 0.21 0.16}
    }
}

# A stack through third metal gets a larger pad there to meet its minimum area.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y}
    if {$from <= 2 && $to >= 4} {pad m3 $x $y 0.25 0.25}
}

# Vertical and horizontal wires, each end carried on by half the width so that corners are square
proc riser {layer x y1 y2 {half 0.14}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}
proc track {layer y x1 x2 {half 0.2}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc port_label {name index layer x y} {
    pad $layer $x $y 0.2 0.2
    label $name c $layer
    port make $index
}

# DEVICES
# Each generator cell is moved so that its own origin, the device centre, lands on (x, y).
proc place {name x y} {
    pushstack [instance list celldef $name]
    select top cell
    set own [box values]
    popstack
    select cell $name
    set here [box values]
    set dx [expr {$x - ([lindex $here 0] - [lindex $own 0]) / 200.0}]
    set dy [expr {$y - ([lindex $here 1] - [lindex $own 1]) / 200.0}]
    move [expr {$dx < 0 ? "w" : "e"}] [format %.3fum [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [format %.3fum [expr {abs($dy)}]]
    select clear
}

proc generate {device name x y params} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    place $name $x $y
}

# Transistor placed by the centre of its diffusion, gate contact above or below
proc mos {type name x y w l gate} {
    set above [string equal $gate above]
    set shift [expr {$type eq "pfet" ? 0.18 : 0.155}]
    generate sky130_fd_pr__${type}_01v8 $name $x [expr {$above ? $y + $shift : $y - $shift}] \
        [list w $w l $l nf 1 guard 0 topc $above botc [expr {!$above}]]
}

# Tap ring of one diffusion type, contacted all round on local interconnect. Each side named
# in openings (bottom or top, with a half width) is left open around the middle.
proc ring {diff contact x1 y1 x2 y2 {openings {}}} {
    set middle [expr {($x1 + $x2) / 2.0}]
    set sides [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2]
    foreach {side y} [list bottom $y1 top $y2] {
        if {[dict exists $openings $side]} {
            set gap [dict get $openings $side]
            lappend sides $x1 $y [expr {$middle - $gap}] $y  [expr {$middle + $gap}] $y $x2 $y
        } else {
            lappend sides $x1 $y $x2 $y
        }
    }
    foreach {a b c d} $sides {
        rect $diff [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
        rect $contact [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
    }
}

# Distance from the tile's axis to x on the side being drawn (-1 left, 1 right)
proc at {distance} {
    upvar side side
    global axis
    return [expr {$axis + $side * $distance}]
}

# TILE
# The tile is mirror-symmetric about its axis. Heights are from the tile's foot, and each
# device is given by its distance from the axis, left partner first.
set tile_width 20.4          ;# set by the capacitor row above; the tile itself needs 11 um
set vss_y 0.4
set vdd_y 5.3
set strap_y 17.7             ;# lower edge 2.3 um clear of inn, so that inp and inn load alike
set ref_y 13.6
set input_y {12.9 14.3}
set clock_y 4.38
set tail_gate_y 19.275

# Row heights, at the centre of each row's diffusion
set rows {latch {nfet 1.5} pmos {pfet 5.2} cross {nfet 8.3} input {nfet 10.9}}     ;# cross row 0.4 um above the n-well

set pairs {
    M1  M2  1.475 input 2   0.6  above
    M3  M4  2.975 input 2   0.6  above
    M6  M7  1.7   cross 2   0.15 below
    M8  M9  1.7   pmos  1   0.15 above
    M10 M11 0.6   pmos  1   0.15 below
    P1a P2a 2.9   pmos  0.7 0.15 below
    P1b P2b 4.0   pmos  0.7 0.15 below
    N1a N2a 2.9   latch 1   0.15 above
    N1b N2b 4.0   latch 1   0.15 above
}

proc tile {index} {
    global tile_width axis vss_y vdd_y strap_y ref_y input_y clock_y tail_gate_y rows pairs
    set x0 [expr {$index * $tile_width}]
    set x1 [expr {$x0 + $tile_width}]
    set axis [expr {$x0 + $tile_width / 2.0}]

    # Devices
    foreach {left right distance row w l gate} $pairs {
        lassign [dict get $rows $row] type y
        foreach side {-1 1} name [list $left $right] {
            mos $type ${name}_$index [at $distance] $y $w $l $gate
        }
    }
    mos nfet M5_$index $axis 17.0 4 0.15 above     ;# one finger, as two would extract as two devices

    # Dummy gates beside the reference devices; they cross no diffusion, so they are no devices
    foreach side {-1 1} {rect poly [at 4.175] 9.77 [at 4.775] 12.03}

    # Wells, rings and supply straps
    rect nwell [expr {$axis - 5.4}] 3.4 [expr {$axis + 5.4}] 6.9
    ring psd psc [expr {$axis - 5.0}] 0.4 [expr {$axis + 5.0}] 2.85 {top 4.6}     ;# no tap under the latch wiring
    ring nsd nsc [expr {$axis - 5.0}] 3.8 [expr {$axis + 5.0}] 6.5 {bottom 4.6 top 2.3}     ;# nor under the outputs
    ring psd psc [expr {$axis - 5.3}] 7.45 [expr {$axis + 5.3}] 19.9 {bottom 2.7}     ;# M6 and M7 sit in the opening
    track m3 $vss_y $x0 $x1 0.35     ;# on the ring's lower side, away from the latch crossings
    track m3 $vdd_y $x0 $x1 0.3
    track m3 $strap_y $x0 $x1 0.9
    foreach side {-1 1} {
        stack [at 5.0] $vss_y 0 3
        stack [at 5.0] $vdd_y 0 3
        stack [at 5.3] $strap_y 0 3
    }

    # The two ground straps are joined on fourth metal at the tile's edge.
    riser m4 $x0 $vss_y $strap_y 0.3
    via 3 $x0 $vss_y
    via 3 $x0 $strap_y

    # Sources to the straps
    foreach side {-1 1} {
        foreach distance {0.38 1.92} {stack [at $distance] $vdd_y 1 3}
        foreach distance {2.68 4.22} {stack [at $distance] 5.2 1 3}
        riser m1 [at 2.68] $vss_y 1.5 0.115
        stack [at 2.68] $vss_y 1 3
    }
    stack [expr {$axis + 0.22}] $strap_y 1 3

    # Inputs and references
    foreach y $input_y {track m3 $y $x0 $x1 0.15}
    foreach side {-1 1} y $input_y {
        via 1 [at 1.475] 12.175
        riser m2 [at 1.475] 12.175 $y 0.07
        via 2 [at 1.475] $y
        via 1 [at 2.975] 12.175
        riser m2 [at 2.975] 12.175 $ref_y 0.07
        via 2 [at 2.975] $ref_y
        track m3 $ref_y [at 2.975] [at 4.0] 0.15
        via 3 [at 4.0] $ref_y
    }

    # Tail: outer sources of the reference pair and inner sources of the input pair
    track m2 11.5 [expr {$axis - 3.42}] [expr {$axis + 3.42}] 0.07
    foreach side {-1 1} {
        via 1 [at 1.03] 11.5
        via 1 [at 3.42] 11.5
    }
    riser m2 $axis 11.5 15.6 0.07
    via 1 [expr {$axis - 0.22}] 15.6
    track m2 15.6 [expr {$axis - 0.22}] $axis 0.13

    # xl and xr: input and reference drains onto the source of M6 or M7
    foreach side {-1 1} {
        riser m1 [at 1.92] 9.3 9.9 0.115
        track m1 10.3 [at 1.92] [at 2.53] 0.115
    }

    # Comparator outputs. The crossings to the opposite gates sit at the heights of the two
    # gate contacts, the only departure from mirror symmetry in the comparator, and each
    # output rises 0.5 um clear of the other output's gate line.
    foreach side {-1 1} crossing_y {6.02 7.025} {
        via 1 [at 1.48] 7.45
        track m2 7.45 [at 1.48] [at 1.0] 0.13
        via 1 [at 1.0] 5.35
        riser m2 [at 1.0] 5.35 7.45 0.07
        track m1 5.35 [at 0.82] [at 1.48] 0.13
        riser m1 [at 1.7] 6.02 7.025 0.115
        via 1 [at 1.0] $crossing_y
        track m1 $crossing_y [at 1.0] [at -1.7] 0.07
    }

    # Latch: outputs in at the PMOS gates, q on the left, qb on the right, crossed over on third metal
    foreach side {-1 1} crossing_y {2.45 3.6} {
        riser m1 [at 1.48] 4.45 4.7 0.07
        track m1 4.45 [at 1.48] [at 2.9] 0.07
        foreach distance {2.9 4.0} {riser m1 [at $distance] 2.345 4.46 0.07}
        track m1 1.3 [at 3.12] [at 3.78] 0.07
        rect m1 [at 3.12] 4.85 [at 3.78] 5.11     ;# along the foot of the drains, clear of the vdd strap
        via 1 [at 4.22] 1.7
        track m2 1.7 [at 4.22] [at 3.45] 0.07
        riser m2 [at 3.45] 1.7 4.98 0.07
        via 1 [at 3.45] 4.98
        via 2 [at 3.45] $crossing_y
        track m3 $crossing_y [at 3.45] [at -4.0] 0.15
        via 2 [at -4.0] $crossing_y
        via 1 [at -4.0] $crossing_y
    }

    # Clock down the axis to M5, M10 and M11
    track m1 $clock_y [expr {$axis - 0.6}] [expr {$axis + 0.6}] 0.115
    stack $axis $clock_y 1 4
    stack $axis $tail_gate_y 1 4
    riser m4 $axis $clock_y $tail_gate_y 0.15
}

for {set index 0} {$index < 7} {incr index} {tile $index}
set row_width [expr {7 * $tile_width}]
riser m4 $row_width $vss_y $strap_y 0.3
via 3 $row_width $vss_y
via 3 $row_width $strap_y

# LADDER, CAPACITORS AND CLOCK TREE
# The clock tree runs below the row, so no reference drop crosses it.
set tree_y {-1.6 -2.8 -4.0}
# The reference bus is spaced wider than the rules need, because its capacitance to
# ground holds the references still while the inputs dip at the clock edge, and the
# outer comparators then read the difference as an offset.
set bus_tracks {refn 21.6 t1 22.8 t2 24.0 t3 25.2 t4 26.4 t5 27.6 t6 28.8 t7 30.0 refp 31.2}
set link_x {refn 6.2 clk 10.2 refp 14.2}
set bus_reach {refn 0.5 refp 0.5}

# Fourth-metal drop from (x, y) to a third-metal track
proc tap {x y net} {
    global bus_tracks bus_reach
    set bus_y [dict get $bus_tracks $net]
    riser m4 $x $y $bus_y 0.15
    via 3 $x $bus_y
    dict lappend bus_reach $net $x
}

# References of each comparator from the tap bus
for {set index 0} {$index < 7} {incr index} {
    set x0 [expr {$index * $tile_width}]
    foreach {net tap_net} [list refp t[expr {$index + 1}] refn t[expr {7 - $index}]] {
        set x [expr {$x0 + [dict get $link_x $net]}]
        tap $x $ref_y $tap_net
    }
}

# Ladder: eight segments side by side with their lower ends aligned, joined alternately
# at the top and the bottom, so refn and refp both end at the bottom next to the bus.
set ladder_lengths {2 1.61 2.14 2.27 2.27 2.14 1.61 2}
set ladder_pitch 9.0
set ladder_bottom 32.4
set ladder_x0 [expr {($row_width - 7 * $ladder_pitch - 8.0) / 2.0}]
set segment 0
foreach l $ladder_lengths {
    set x [expr {$ladder_x0 + 4.0 + $segment * $ladder_pitch}]
    set height [expr {$l + 4.16}]
    generate sky130_fd_pr__res_high_po_5p73 R$segment $x [expr {$ladder_bottom + $height / 2.0}] \
        [list w 8 l $l wmax 8 guard 0]
    lappend ladder_ends [list $x [expr {$ladder_bottom + 1.08}] [expr {$ladder_bottom + $height - 1.08}]]
    incr segment
}
for {set joint 0} {$joint < 7} {incr joint} {
    lassign [lindex $ladder_ends $joint] xa bottom_a top_a
    lassign [lindex $ladder_ends [expr {$joint + 1}]] xb bottom_b top_b
    set y [expr {$joint % 2 ? ($bottom_a + $bottom_b) / 2.0 : ($top_a + $top_b) / 2.0}]
    rect m1 $xa [expr {$y - 0.5}] $xb [expr {$y + 0.5}]
    set x [expr {($xa + $xb) / 2.0}]
    stack $x $y 1 4
    tap $x $y t[expr {$joint + 1}]
}
foreach {segment net} {0 refn 7 refp} {
    lassign [lindex $ladder_ends $segment] x bottom
    stack $x $bottom 1 4
    tap $x $bottom $net
}

# MIM capacitors above the ladder, top plate first
# The places keep every drop at least 2 um from the comparators' and the ladder's drops.
set cap_y 53.1
set cap_x 23.78
foreach {top bottom} {t7 t1 t6 t2 t5 t3 refp refn} {
    set name C[incr cap_count]
    generate sky130_fd_pr__cap_mim_m3_1 $name $cap_x $cap_y [list w 25 l 25]
    tap [expr {$cap_x - 2.0}] [expr {$cap_y - 12.0}] $top
    tap [expr {$cap_x + 13.17}] [expr {$cap_y - 12.0}] $bottom
    set cap_x [expr {$cap_x + 28.0}]
}

# Each bus track runs only between its outermost taps
foreach {net y} $bus_tracks {
    set reach [lsort -real [dict get $bus_reach $net]]
    track m3 $y [lindex $reach 0] [lindex $reach end] 0.15
}

# Clock tree: a binary tree over eight leaf places, the eighth left out, so every
# comparator sees the same length of wire from the root.
set leaves {}
for {set index 0} {$index < 8} {incr index} {
    lappend leaves [expr {$index * $tile_width + [dict get $link_x clk]}]
}
set level_nodes $leaves
foreach y $tree_y {
    set parents {}
    foreach {left right} $level_nodes {
        set middle [expr {($left + $right) / 2.0}]
        lappend parents $middle
        set right_end [expr {$right > $row_width ? $middle : $right}]
        track m3 $y [expr {$left - 0.2}] [expr {$right_end + 0.2}] 0.3
        foreach x [list $left $right] {
            if {$x > $row_width} continue
            set feed [expr {$y == [lindex $tree_y 0] ? $clock_y : $y + 1.2}]
            riser m4 $x $feed $y 0.15
            via 3 $x $feed
            via 3 $x $y
        }
    }
    set level_nodes $parents
}

# PORTS
set index 0
foreach {name layer x y} [list \
        inp m3 0.5 [lindex $input_y 0] \
        inn m3 0.5 [lindex $input_y 1] \
        refp m3 0.5 [dict get $bus_tracks refp] \
        refn m3 0.5 [dict get $bus_tracks refn] \
        ckc m3 [lindex $level_nodes 0] [lindex $tree_y end]] {
    port_label $name [incr index] $layer $x $y
}
for {set bit 0} {$bit < 7} {incr bit} {
    port_label d$bit [incr index] m3 [expr {($bit + 0.5) * $tile_width - 2.0}] 2.45
}
port_label vdd [incr index] m3 0.5 $vdd_y
port_label vss [incr index] m3 0.5 $strap_y

select top cell
writeall force
quit -noprompt
