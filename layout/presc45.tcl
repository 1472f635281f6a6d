drc off
load presc45 -silent
select top cell

# gate contacts face the channel, and each gate goes up to metal1 over its rail-side lane, so
# the other strip runs straight into the channel. Where a pmos and an nmos stub share a lane,
# the pmos one ends on the higher track.
set yn 2.30
set yp 5.78
set track(c) 5.48
set track(b) 5.00
set track(high) 4.52
set track(clk) 4.04
set track(mid) 3.56
set track(low) 3.08
set track(ab) 2.60
set vss_top 0.48
set vdd_bottom 8.40
set width 29.0

proc um {x} { return [format %.3fum $x] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# the generator's cells, one for each size, cached by name
proc device_cell {model w top} {
    global cells
    set key "$model $w $top"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l 0.15 nf 1 guard 0 topc $top botc [expr {1 - $top}] viagate 0]
    }
    return $cells($key)
}

proc place {name cell orient x y} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# nmos and pmos take the gate contact's x; the generator puts the gate contact
# 0.5 w + 0.12 above an nfet's origin and 0.5 w + 0.14 below a pfet's
proc nmos {name model w x} {
    place $name [device_cell $model $w 1] 0 $x [expr {$::yn - 0.5 * $w - 0.12}]
}

proc pmos {name w x} {
    place $name [device_cell pfet_01v8 $w 0] 0 $x [expr {$::yp + 0.5 * $w + 0.14}]
}

# gate contact at x, taken to metal1 over the lane
proc gate {x lane y} {
    rect locali [expr {min($x - 0.165, $lane - 0.085)}] [expr {$y - 0.085}] \
        [expr {max($x + 0.165, $lane + 0.085)}] [expr {$y + 0.085}]
    rect mcon [expr {$lane - 0.085}] [expr {$y - 0.085}] [expr {$lane + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$lane - 0.145}] [expr {$y - 0.115}] [expr {$lane + 0.145}] [expr {$y + 0.115}]
}

proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a metal2 track from lane x1 to lane x2
proc run {y x1 x2} {
    rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}]
}

# device centres sit on whole microns, with a lane 0.22 to each side
proc center {lane} {
    return [expr {$lane - floor($lane) < 0.5 ? $lane - 0.22 : $lane + 0.22}]
}

# stubs into the channel: from a pmos gate or an nmos gate to a track, or through
# from the pmos drain to the nmos drain
proc pstub {lane y} {
    gate [center $lane] $lane $::yp
    strip $lane [expr {$y - 0.16}] $::yp
    via $lane $y
}

proc nstub {lane y} {
    gate [center $lane] $lane $::yn
    strip $lane $::yn [expr {$y + 0.16}]
    via $lane $y
}

proc through {lane args} {
    strip $lane [expr {$::yn - 0.275}] [expr {$::yp + 0.32}]
    foreach y $args { via $lane $y }
}

# an inverter's gates, pmos gate contact to nmos gate contact
proc gates {lane args} {
    gate [center $lane] $lane $::yp
    gate [center $lane] $lane $::yn
    strip $lane $::yn $::yp
    foreach y $args { via $lane $y }
}

proc to_vss {lane w} {
    strip $lane $::vss_top [expr {$::yn - 0.275 - $w}]
}

proc to_vdd {lane w} {
    strip $lane [expr {$::yp + 0.32 + $w}] $::vdd_bottom
}

# series nodes, joined between neighbouring strips on the rail side
proc njoin {lane w} {
    rect metal1 [expr {$lane - 0.115}] [expr {$::yn - 0.275 - $w}] [expr {$lane + 0.675}] [expr {$::yn - 0.275}]
}

proc pjoin {lane w} {
    rect metal1 [expr {$lane - 0.115}] [expr {$::yp + 0.32}] [expr {$lane + 0.675}] [expr {$::yp + 0.32 + $w}]
}

# flip-flop A
pmos M1 1.5 1.0
pmos M2 1.5 2.0
nmos M3 nfet_01v8_lvt 1 2.0
pmos M4 0.5 3.0
nmos M5 nfet_01v8_lvt 1.2 3.0
pmos M6 0.84 4.0
nmos M7 nfet_01v8 1 4.0
nmos M8 nfet_01v8_lvt 1 5.0
pmos M9 1.5 6.0
nmos M10 nfet_01v8_lvt 1 6.0
nmos M11 nfet_01v8 1 7.0

# flip-flop C, with mc on M13
pmos M12 0.84 8.0
pmos M13 0.84 9.0
nmos M14 nfet_01v8_lvt 1 9.0
pmos M15 0.5 10.0
nmos M16 nfet_01v8_lvt 1.2 10.0
pmos M17 0.84 11.0
nmos M18 nfet_01v8 1 11.0
nmos M19 nfet_01v8_lvt 1 12.0
pmos M20 1.5 13.0
nmos M21 nfet_01v8_lvt 1 13.0
nmos M22 nfet_01v8 1 14.0

# flip-flop B
pmos M23 1 15.0
pmos M24 1 16.0
nmos M25 nfet_01v8 0.5 16.0
pmos M26 0.84 17.0
nmos M27 nfet_01v8_lvt 1 17.0
nmos M28 nfet_01v8_lvt 1 18.0
pmos M29 1.5 19.0
nmos M30 nfet_01v8_lvt 1 19.0
nmos M31 nfet_01v8 1 20.0

# output buffer, with the last pair turned to lie along the rows
pmos M32 0.84 21.0
nmos M33 nfet_01v8 0.42 21.0
pmos M34 2 22.0
nmos M35 nfet_01v8 1 22.0
place M36 [device_cell pfet_01v8 5 0] 90 25.64 7.0
place M37 [device_cell nfet_01v8 2.5 0] 90 24.37 1.2

# supply rails and taps
rect metal1 0 0 $width $vss_top
rect psubdiff 0.3 0.05 28.7 0.43
rect psubdiffcont 0.42 0.155 28.58 0.325
rect mcon 0.42 0.155 28.58 0.325
rect locali 0.34 0.155 28.66 0.325
rect nwell 0 5.45 $width 9.28
rect metal1 0 $vdd_bottom $width 8.88
rect nsubdiff 0.3 8.45 28.7 8.83
rect nsubdiffcont 0.42 8.555 28.58 8.725
rect mcon 0.42 8.555 28.58 8.725
rect locali 0.34 8.555 28.66 8.725

# source strips to the rails
to_vdd 0.78 1.5
to_vss 1.78 1
to_vdd 2.78 0.5
to_vss 2.78 1.2
to_vdd 4.22 0.84
to_vss 5.22 1
to_vdd 6.22 1.5
to_vss 7.22 1
to_vdd 7.78 0.84
to_vdd 9.22 0.84
to_vss 9.22 1
to_vdd 9.78 0.5
to_vss 9.78 1.2
to_vdd 11.22 0.84
to_vss 12.22 1
to_vdd 13.22 1.5
to_vss 14.22 1
to_vdd 14.78 1
to_vss 15.78 0.5
to_vdd 17.22 0.84
to_vss 18.22 1
to_vdd 19.22 1.5
to_vss 20.22 1
to_vdd 20.78 0.84
to_vss 20.78 0.42
to_vdd 21.78 2
to_vss 21.78 1
rect metal1 23.32 7.105 28.32 $vdd_bottom
rect metal1 23.275 $vss_top 25.775 1.095

# series and parallel nodes
pjoin 1.22 1.5
njoin 4.22 1
njoin 6.22 1
pjoin 8.22 0.84
njoin 11.22 1
njoin 13.22 1
pjoin 15.22 1
njoin 17.22 1
njoin 19.22 1

# clk, one trunk in the channel, fed at its middle
run $track(clk) 1.78 19.22
nstub 1.78 $track(clk)
pstub 2.78 $track(clk)
pstub 4.22 $track(clk)
nstub 5.22 $track(clk)
nstub 6.22 $track(clk)
nstub 9.22 $track(clk)
pstub 9.78 $track(clk)
pstub 11.22 $track(clk)
nstub 12.22 $track(clk)
nstub 13.22 $track(clk)
pstub 15.78 $track(clk)
pstub 17.22 $track(clk)
nstub 18.22 $track(clk)
nstub 19.22 $track(clk)

# c, from flip-flop C back to M1
run $track(c) 0.78 12.78
pstub 0.78 $track(c)
through 12.78 $track(c)

# b, from flip-flop B back to M2 and M12
run $track(b) 1.78 18.78
pstub 1.78 $track(b)
pstub 7.78 $track(b)
through 18.78 $track(b)

# ab, to flip-flop B and the buffer
run $track(ab) 5.78 20.78
through 5.78 $track(ab)
pstub 14.78 $track(ab)
nstub 15.78 $track(ab)
gates 20.78 $track(ab)

# inner nodes of flip-flop A
run $track(mid) 2.22 2.78
through 2.22 $track(mid)
nstub 2.78 $track(mid)
run $track(low) 3.22 4.22
through 3.22 $track(low)
nstub 4.22 $track(low)
run $track(high) 3.78 6.78
through 3.78 $track(high)
pstub 6.22 $track(high)
nstub 6.78 $track(high)

# inner nodes of flip-flop C
run $track(high) 9.22 9.22
pstub 9.22 $track(high)
run $track(mid) 8.78 9.78
through 8.78 $track(mid)
nstub 9.78 $track(mid)
run $track(low) 10.22 11.22
through 10.22 $track(low)
nstub 11.22 $track(low)
run $track(high) 10.78 13.78
through 10.78 $track(high)
pstub 13.22 $track(high)
nstub 13.78 $track(high)

# inner nodes of flip-flop B
run $track(mid) 16.22 17.22
through 16.22 $track(mid)
nstub 17.22 $track(mid)
run $track(high) 16.78 19.78
through 16.78 $track(high)
pstub 19.22 $track(high)
nstub 19.78 $track(high)

# buffer: o1 bridged across the channel, o2 along both rows to the last pair
through 21.22
gates 21.78
rect metal1 21.09 3.95 21.91 4.21
through 22.22
rect mcon 22.915 6.915 23.085 7.085
rect metal1 22.105 6.87 23.115 7.13
rect metal1 22.885 6.855 23.115 7.145
rect mcon 22.915 1.115 23.085 1.285
rect metal1 22.105 1.07 23.115 1.33
rect metal1 22.885 1.055 23.115 1.345
strip 25.0 1.305 6.895

# ports
proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make $index
}
pin clk metal2 10.3 3.91 10.7 4.17 1
pin mc metal2 9.09 4.39 9.35 4.65 2
pin out metal1 24.87 3.9 25.13 4.2 3
pin vdd metal1 0 8.4 1.0 8.88 4
pin vss metal1 0 0 1.0 0.48 5
port vdd use power
port vss use ground

select top cell
gds write build/presc45.gds
quit -noprompt
