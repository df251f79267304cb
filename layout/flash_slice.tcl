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
proc via {level x y} {
    switch $level {
        0 {pad mcon $x $y 0.085 0.085; pad m1 $x $y 0.115 0.145}
        1 {pad via1 $x $y 0.13 0.13; pad m1 $x $y 0.13 0.18; pad m2 $x $y 0.13 0.18}
        2 {pad via2 $x $y 0.14 0.14; pad m2 $x $y 0.14 0.19; pad m3 $x $y 0.19 0.165}
        3 {pad via3 $x $y 0.16 0.16; pad m4 $x $y 0.165 0.165; pad m3 $x $y 0.21 0.16}
    }
}

# A stack through third metal gets a larger pad there to meet its minimum area.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y}
    if {$from <= 2 && $to >= 4} {pad m3 $x $y 0.25 0.25}
}

# Vertical wire on one metal between two heights
proc riser {layer x y1 y2 {half 0.14}} {rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}
proc track {layer y x1 x2 {half 0.2}} {rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}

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

# Transistor with its terminals taken out on first metal to via pads: gate on one side,
# source and drain on the other. Returns the x of source, gate and drain.
proc mos {type name x y w l gate_pad sd_pad} {
    set pmos [string equal $type pfet]
    generate sky130_fd_pr__${type}_01v8 $name $x $y \
        [list w $w l $l nf 1 guard 0 topc [expr {!$pmos}] botc $pmos]
    set sd [expr {$l / 2.0 + 0.145}]
    set gate_y [expr {$pmos ? $y - $w / 2.0 - 0.14 : $y + $w / 2.0 + 0.12}]
    foreach side [list [expr {$x - $sd}] [expr {$x + $sd}]] {
        riser m1 $side $y $sd_pad 0.115
        via 1 $side $sd_pad
    }
    riser m1 $x $gate_y $gate_pad 0.115
    via 1 $x $gate_pad
    return [list [expr {$x - $sd}] $x [expr {$x + $sd}]]
}

# Second metal from a via pad to a third-metal track
proc drop {x from to} {
    riser m2 $x $from $to
    via 2 $x $to
}

# Tap ring of one diffusion type, contacted all round on local interconnect
proc ring {diff contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
        rect $contact [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
    }
}

# TILE
# Heights in the comparator and latch tile, from the ground strap up
set tile_width 20.4
set vss_y 1.5
set vdd_y 33.7
# Each output track has its counterpart's mirror as its other neighbour, to keep the
# comparator's two output nodes loaded alike.
set lower_tracks {xl 3.6 tail 4.4 xr 5.2 n1 6.0 q 6.8 outn 7.6 outp 8.4 qb 9.2 n2 10.0}
set gate_tracks {clk 17.4 refn 18.2 inp 19.0 inn 19.8 refp 20.6 q 21.4 outn 22.2 outp 23.0 qb 23.8}
set upper_tracks {q 29.0 outn 29.8 outp 30.6 qb 31.4}
set link_x {refn 6.2 outp 8.2 clk 10.2 outn 12.2 refp 14.2 q 16.2 qb 17.2}

# Name, width, length, then the nets of the left terminal, gate and right terminal
set nmos_row {
    M5  4   0.15 {tail clk vss}
    M6  2   0.15 {outn outp xl}
    M3  2   0.6  {xl refn tail}
    M1  2   0.6  {tail inp xl}
    M2  2   0.6  {xr inn tail}
    M4  2   0.6  {tail refp xr}
    M7  2   0.15 {xr outn outp}
    N1a 1   0.15 {vss outn n1}
    N1b 1   0.15 {n1 qb q}
    N2b 1   0.15 {qb q n2}
    N2a 1   0.15 {n2 outp vss}
}
set pmos_row {
    M10 1   0.15 {outn clk vdd}
    M8  1   0.15 {vdd outp outn}
    M9  1   0.15 {outp outn vdd}
    M11 1   0.15 {vdd clk outp}
    P1a 0.7 0.15 {q outn vdd}
    P1b 0.7 0.15 {vdd qb q}
    P2b 0.7 0.15 {qb q vdd}
    P2a 0.7 0.15 {vdd outp qb}
}

proc track_y {tracks net} {
    global vss_y vdd_y
    switch $net {vss {return $vss_y} vdd {return $vdd_y}}
    return [dict get $tracks $net]
}

proc device_row {type row x0 y gate_pad sd_pad sd_tracks tile} {
    global gate_tracks
    set x $x0
    foreach {name w l nets} $row {
        set pins [mos $type ${name}_$tile $x $y $w $l $gate_pad $sd_pad]
        foreach pin_x $pins net $nets pad [list $sd_pad $gate_pad $sd_pad] \
                tracks [list $sd_tracks $gate_tracks $sd_tracks] {
            drop $pin_x $pad [track_y $tracks $net]
        }
        set x [expr {$x + 1.6}]
    }
}

# Ring tie from local interconnect to a supply strap on third metal
proc tie {x y strap_y} {
    stack $x $y 0 2
    riser m2 $x $y $strap_y
    via 2 $x $strap_y
}

proc tile {index} {
    global tile_width vss_y vdd_y lower_tracks gate_tracks upper_tracks link_x nmos_row pmos_row
    set x0 [expr {$index * $tile_width}]
    set x1 [expr {$x0 + $tile_width}]

    device_row nfet $nmos_row [expr {$x0 + 2.2}] 13.8 16.5 10.8 $lower_tracks $index
    device_row pfet $pmos_row [expr {$x0 + 3.0}] 26.2 24.8 27.5 $upper_tracks $index

    # Guard rings and the well
    ring psd psc [expr {$x0 + 1.0}] 11.0 [expr {$x1 - 1.0}] 16.6
    ring nsd nsc [expr {$x0 + 1.0}] 24.9 [expr {$x1 - 1.0}] 27.9
    rect nwell $x0 24.4 $x1 28.4
    foreach x [list [expr {$x0 + 1.0}] [expr {$x1 - 1.0}]] {
        tie $x 11.0 $vss_y
        tie $x 27.9 $vdd_y
    }

    # Tracks; the input pair runs on through every tile
    foreach tracks [list $lower_tracks $gate_tracks $upper_tracks] {
        foreach {net y} $tracks {
            if {$net in {inp inn}} {
                track m3 $y $x0 $x1
            } else {
                track m3 $y [expr {$x0 + 1.5}] [expr {$x1 - 1.5}]
            }
        }
    }
    track m3 $vss_y $x0 $x1 1.5
    track m3 $vdd_y $x0 $x1 1.5

    # Outputs joined across the three channels on fourth metal
    foreach net {outp outn q qb} {
        set x [expr {$x0 + [dict get $link_x $net]}]
        set ys [list [dict get $lower_tracks $net] [dict get $gate_tracks $net] [dict get $upper_tracks $net]]
        riser m4 $x [lindex $ys 0] [lindex $ys 2] 0.15
        foreach y $ys {via 3 $x $y}
    }
}

for {set index 0} {$index < 7} {incr index} {tile $index}

# LADDER, CAPACITORS AND CLOCK TREE
set row_width [expr {7 * $tile_width}]
set tree_y {36.4 37.6 38.8}
set bus_tracks {refn 40.4 t1 41.2 t2 42.0 t3 42.8 t4 43.6 t5 44.4 t6 45.2 t7 46.0 refp 46.8}
foreach {net y} $bus_tracks {track m3 $y 0 $row_width}

# Fourth-metal drop from (x, y) to a third-metal track
proc tap {x y net} {
    global bus_tracks
    set bus_y [dict get $bus_tracks $net]
    riser m4 $x $y $bus_y 0.15
    via 3 $x $bus_y
}

# References of each comparator from the tap bus
for {set index 0} {$index < 7} {incr index} {
    set x0 [expr {$index * $tile_width}]
    foreach {net tap_net} [list refp t[expr {$index + 1}] refn t[expr {7 - $index}]] {
        set x [expr {$x0 + [dict get $link_x $net]}]
        set y [dict get $gate_tracks $net]
        via 3 $x $y
        tap $x $y $tap_net
    }
}

# Ladder: eight segments side by side with their lower ends aligned, joined alternately
# at the top and the bottom, so refn and refp both end at the bottom next to the bus.
set ladder_lengths {2 1.61 2.14 2.27 2.27 2.14 1.61 2}
set ladder_pitch 9.0
set ladder_bottom 48.0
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
set cap_y 68.7
set cap_x 23.78
foreach {top bottom} {t7 t1 t6 t2 t5 t3 refp refn} {
    set name C[incr cap_count]
    generate sky130_fd_pr__cap_mim_m3_1 $name $cap_x $cap_y [list w 25 l 25]
    tap [expr {$cap_x - 2.0}] [expr {$cap_y - 12.0}] $top
    tap [expr {$cap_x + 13.17}] [expr {$cap_y - 12.0}] $bottom
    set cap_x [expr {$cap_x + 28.0}]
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
            set below [expr {$y == [lindex $tree_y 0] ? [dict get $gate_tracks clk] : $y - 1.2}]
            riser m4 $x $below $y 0.15
            via 3 $x $below
            via 3 $x $y
        }
    }
    set level_nodes $parents
}

# PORTS
set index 0
foreach {name layer x y} [list \
        inp m3 0.5 [dict get $gate_tracks inp] \
        inn m3 0.5 [dict get $gate_tracks inn] \
        refp m3 0.5 [dict get $bus_tracks refp] \
        refn m3 0.5 [dict get $bus_tracks refn] \
        ckc m3 [lindex $level_nodes 0] [lindex $tree_y end]] {
    port_label $name [incr index] $layer $x $y
}
for {set bit 0} {$bit < 7} {incr bit} {
    port_label d$bit [incr index] m3 [expr {$bit * $tile_width + 10.0}] [dict get $upper_tracks q]
}
port_label vdd [incr index] m3 0.5 $vdd_y
port_label vss [incr index] m3 0.5 $vss_y

select top cell
writeall force
quit -noprompt
