# make layout runs this in magic from the project's root

# device sizes, as in cells/core.spice
# mos: total width, length and fingers (w l ng). The enable inverter is drawn in four fingers,
# where the schematic has one, to keep the inverter row low.
set mos {
    pair_n          {24   0.2  6}
    pair_p          {60   0.13 15}
    switch          {480  0.13 40}
    tail            {640  0.3  40}
    replica_switch  {24   0.13 2}
    replica_tail    {32   0.3  2}
    trickle         {0.5  1    1}
    varactor        {20   0.35 10}
    band0           {20   0.13 8}
    band1           {40   0.13 16}
    enable_n        {4    0.13 4}
    enable_p        {8    0.13 4}
    band_n          {0.5  0.13 1}
    band_p          {1    0.13 1}
    drive_n         {0.5  0.13 1}
    drive_p         {1    0.13 1}
}
# cap_cmim: w l; ctf is drawn wide and low, with the area of the schematic's 36 x 36
set mim {
    ctf             {54   24}
    coupling        {15.2 15.2}
    band0           {5.2  5.2}
    band1           {7.2  7.2}
}
# resistors: model w l
set poly {
    gate            {rppd  0.5 5.6}
    band            {rhigh 0.5 7}
}

set out build/layout
file mkdir $out
drc off
load core
units microns
snap internal

# drawing

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# the centre goes on the grid first, so that a square keeps its size where x or y lies halfway
# between grid points (a via3 that rounds below its cut and border is left out of the gds)
proc square {layer x y half} {
    set x [grid $x]
    set y [grid $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc m3 {y x1 x2} {
    set y [grid $y]
    rect m3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

proc m4 {x y1 y2} {
    set x [grid $x]
    rect m4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

array set metals {1 {m1 m2} 2 {m2 m3} 3 {m3 m4} 4 {m4 m5}}

# one cut of each via from metal low to metal high, on squares above the metals' minimum area
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        if {$level == 5} {
            square m5 $x $y 0.31
            square m6 $x $y 0.82
            square via5 $x $y 0.31
        } else {
            foreach metal $::metals($level) {square $metal $x $y 0.2}
            square via$level $x $y 0.1
        }
    }
}

# a cut on metal that is already there
proc cut {level x y} {
    square via$level $x $y 0.1
}

proc pin {name layer x y} {
    square $layer $x $y [expr {$layer eq "m6" ? 0.82 : 0.2}]
    label $name c $layer
    select area label
    port make
    select clear
}

# tap strip in the substrate (psc) or a well (nsc), contact area x1 y1 x2 y2
proc tap {type x1 y1 x2 y2} {
    set diffusion [dict get {psc psd nsc nsd} $type]
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    rect $type $x1 $y1 $x2 $y2
}

# m3 bus from y1 to y2, with vias from v1 to v2 on the columns listed
proc bus {y1 y2 x1 x2 columns {v1 ""} {v2 ""}} {
    rect m3 $x1 $y1 $x2 $y2
    if {$v1 eq ""} {set v1 [expr {$y1 + 0.05}]}
    if {$v2 eq ""} {set v2 [expr {$y2 - 0.05}]}
    foreach x $columns {
        rect via2 [expr {$x - 0.1}] $v1 [expr {$x + 0.1}] $v2
    }
}

# from a generator's 0.2 um gate bar (m2) up to m4; the m3 pad stays 0.21 um tall to clear
# the device's bus below it
proc gate_up {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m3 [expr {$x - 0.35}] [expr {$y - 0.105}] [expr {$x + 0.35}] [expr {$y + 0.105}]
    cut 2 $x $y
    cut 3 $x $y
    square m4 $x $y 0.2
}

# devices

array set made {}

# the generator leaves the box in the cell that it made, so core is loaded again
proc gen {device args} {
    set key [list $device {*}$args]
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sg13g2::$device {*}$args]
        load core
    }
    return $::made($key)
}

proc put {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}

# sizes as doubles, since tcl divides integers as integers
proc size {table name} {
    return [lmap value [dict get $table $name] {expr {double($value)}}]
}

proc finger {name} {
    lassign [size $::mos $name] w l ng
    return [list [grid [expr {$w / $ng}]] $l [expr {int($ng)}]]
}

proc width {name} {
    return [lindex [finger $name] 0]
}

proc pitch {l} {
    return [expr {$l + 0.38}]
}

# half the length of a row of fingers, from centre to the last column
proc half {name} {
    lassign [finger $name] w l ng
    return [expr {$ng / 2.0 * [pitch $l]}]
}

# cross-coupled pair: drain a is the gate of b and drain b the gate of a.
# The fingers run a, bb, aa, ..., then b (odd ng) or a (even ng), so that no drain is shared by
# the two devices. a's gates are contacted on top and b's at the bottom, and a dummy at each end
# takes the far side's gate, which is the net of the drain next to it.
proc pair {type name y} {
    lassign [finger $name] w l ng
    set p [pitch $l]
    set count [expr {2 * $ng}]
    set order a
    for {set i 1} {$i < $count - 1} {incr i} {
        lappend order [expr {(($i - 1) / 2) % 2 ? "a" : "b"}]
    }
    lappend order [expr {$ng % 2 ? "b" : "a"}]
    set other {a b b a}
    set cells [list [dict get $other [lindex $order 0]] {*}$order [dict get $other [lindex $order end]]]

    # a single-contact finger is centred on its poly, 0.095 um off the diffusion
    set top [gen sg13_lv_$type w $w l $l nf 1 topc 1 botc 0 guard 0]
    set bottom [gen sg13_lv_$type w $w l $l nf 1 topc 0 botc 1 guard 0]
    set n [llength $cells]
    set xs {}
    foreach side $cells {
        set x [expr {([llength $xs] - ($n - 1) / 2.0) * $p}]
        lappend xs $x
        if {$side eq "a"} {put $top $x [expr {$y + 0.095}]} else {put $bottom $x [expr {$y - 0.095}]}
    }

    # gate bars
    foreach side {a b} sign {1 -1} {
        set centres {}
        foreach x $xs s $cells {if {$s eq $side} {lappend centres $x}}
        set left [tcl::mathfunc::min {*}$centres]
        set right [tcl::mathfunc::max {*}$centres]
        set edge [expr {$y + $sign * ($w / 2 + 0.22)}]
        rect m1 [expr {$left - 0.215}] [expr {$edge - 0.105}] [expr {$right + 0.215}] [expr {$edge + 0.105}]
        rect m2 [expr {$left - 0.1}] [expr {$edge - 0.145}] [expr {$right + 0.1}] [expr {$edge + 0.145}]
        rect via2 [expr {$left - 0.05}] [expr {$edge - 0.1}] [expr {$right + 0.05}] [expr {$edge + 0.1}]
    }

    # even columns are drains, odd ones the source; drain b and a's gates on the upper bus,
    # drain a and b's gates on the lower one
    set nets {}
    set columns {}
    for {set k -1} {$k <= $count + 1} {incr k} {
        lappend columns [expr {($k - $count / 2.0) * $p}]
        set j [expr {min(max($k, 0), $count)}]
        lappend nets [expr {$j % 2 ? "s" : [lindex $order [expr {min($j, $count - 1)}]]}]
    }
    # the three buses are wider than 0.39 um, so they stand 0.24 um apart (M3.e); m gives the
    # source's vias the length of each drain's
    set h [expr {$w / 2 - 0.135}]
    set m [expr {($h - 0.24) / 3}]
    set x1 [expr {[lindex $columns 0] - 0.3}]
    set x2 [expr {[lindex $columns end] + 0.3}]
    foreach net {b s a} y1 [list [expr {$m + 0.24}] [expr {-$m}] [expr {-$w / 2 - 0.37}]] \
            y2 [list [expr {$w / 2 + 0.37}] $m [expr {-$m - 0.24}]] \
            v1 [list [expr {$m + 0.29}] [expr {0.05 - $m}] [expr {0.05 - $h}]] \
            v2 [list [expr {$h - 0.05}] [expr {$m - 0.05}] [expr {-$m - 0.29}]] {
        set at {}
        foreach x $columns c $nets {if {$c eq $net} {lappend at $x}}
        bus [expr {$y + $y1}] [expr {$y + $y2}] $x1 $x2 $at [expr {$y + $v1}] [expr {$y + $v2}]
    }

    # taps at both ends: the nmos pair's on the source bus, the pmos pair's on a ring of vnw (m1
    # along the taps, m2 below and above the row), which passes under each drain bus once. The
    # line below lies between outp of this pair and outn of the nmos pair, and the one above
    # faces outn alone, so it is 0.6 um further out to couple vnw about equally to both.
    set reach [expr {[lindex $columns end] + 0.8}]
    set ring [list [expr {$y - $w / 2 - 1.0}] [expr {$y + $w / 2 + 1.6}]]
    foreach x [list -$reach $reach] {
        tap [expr {$type eq "nmos" ? "psc" : "nsc"}] [expr {$x - 0.15}] [expr {$y - $h}] [expr {$x + 0.15}] [expr {$y + $h}]
        if {$type eq "nmos"} {
            stack $x $y 1 3
        } else {
            rect m1 [expr {$x - 0.15}] [lindex $ring 0] [expr {$x + 0.15}] [lindex $ring 1]
            foreach line $ring {stack $x $line 1 2}
        }
    }
    if {$type eq "nmos"} {
        rect m3 [expr {-$reach - 0.3}] [expr {$y - $m}] [expr {$reach + 0.3}] [expr {$y + $m}]
    } else {
        foreach line $ring {
            rect m2 [expr {-$reach - 0.2}] [expr {$line - 0.2}] [expr {$reach + 0.2}] [expr {$line + 0.2}]
        }
        rect nwell [expr {-$reach - 0.7}] [expr {$y - $w / 2 - 0.6}] [expr {$reach + 0.7}] [expr {$y + $w / 2 + 0.6}]
    }
    # outer edges of the two drain buses
    return [list [expr {$y - $w / 2 - 0.37}] [expr {$y - $m - 0.24}] [expr {$y + $m + 0.24}] [expr {$y + $w / 2 + 0.37}]]
}

# fingers with joined gates, even columns on the upper bus and odd ones on the lower;
# gives the gate bars' centres, the buses' centres and the buses' ends
proc device {type name x y {split 1}} {
    lassign [finger $name] w l ng
    set p [pitch $l]
    put [gen sg13_lv_$type w $w l $l nf $ng conn_gates 1 guard 0] $x $y
    # the generator's source and drain strips on m2 end 0.135 um inside the diffusion
    set h [expr {$w / 2 - 0.135}]
    set evens {}
    set odds {}
    for {set k 0} {$k <= $ng} {incr k} {
        set column [expr {$x + ($k - $ng / 2.0) * $p}]
        if {$k % 2} {lappend odds $column} else {lappend evens $column}
    }
    set x1 [expr {$x - [half $name] - 0.3}]
    set x2 [expr {$x + [half $name] + 0.3}]
    # the two buses are wider than 0.39 um, so they stand 0.24 um apart (M3.e)
    if {$split} {
        bus [expr {$y + 0.12}] [expr {$y + $h}] $x1 $x2 $evens
        bus [expr {$y - $h}] [expr {$y - 0.12}] $x1 $x2 $odds
    } else {
        bus [expr {$y - $h}] [expr {$y + $h}] $x1 $x2 [concat $evens $odds]
    }
    return [list [expr {$y + $w / 2 + 0.22}] [expr {$y - $w / 2 - 0.22}] \
                [expr {$y + ($h + 0.12) / 2}] [expr {$y - ($h + 0.12) / 2}] $x1 $x2]
}

# fingers whose gates stay on metal 1; gives the gate contacts' centres and the columns
proc single {type name x y} {
    lassign [finger $name] w l ng
    put [gen sg13_lv_$type w $w l $l nf $ng viagate 0 guard 0] $x $y
    set result [list [expr {$y + $w / 2 + 0.22}] [expr {$y - $w / 2 - 0.22}]]
    for {set k 0} {$k <= $ng} {incr k} {
        lappend result [expr {$x + ($k - $ng / 2.0) * [pitch $l]}]
    }
    return $result
}

proc capacitor {name x y} {
    lassign [size $::mim $name] w l
    put [gen cap_cmim w $w l $l] $x $y
}

proc resistor {name x y {orient 0}} {
    lassign [dict get $::poly $name] model w l
    put [gen $model w $w l $l bar 0 guard 0] $x $y $orient
}

# distance from a resistor's centre to the via over each end
proc reach {name} {
    return [expr {[lindex [dict get $::poly $name] 2] / 2.0 + 0.24}]
}

# floorplan: the tank axis is x = 0, with outp on the left and outn on the right. From the
# bottom: the gate resistors, the lines of vvar, b0n and b1n, the inverters with the plate
# resistors beside them, the band switches, the varactors, the nmos pair, the pmos pair, the
# enable switch and the tail, with the replica of each at their left end. The tank capacitors
# stand at both sides, and ctf lies over the upper rows. vss and vdd rise on the left, en on
# the right.
set ground -5.4
set supply -6.05
set trickle_x [expr {[half switch] + 1.25}]
set riser 6.35
set bit0 [expr {$riser + 0.65}]
set bit1 [expr {$bit0 + 1.5}]
set gates [expr {max($bit1 + 1.5, 2 * [half varactor] + 1.2)}]
set taps [expr {2 * [half pair_p] + [pitch [lindex [finger pair_p] 1]] + 0.8}]
set trunk [expr {max($taps + 1.35, $gates + 0.9)}]
set edge [expr {$trunk + 1.2}]

set lines {-0.6 0.1 0.8}
lassign $lines vvar_y b0n_y b1n_y
foreach y $lines {m3 $y -$bit1 $bit1}

# plate resistors, standing, each end on m4
foreach x [list $bit0 $bit1] line [list $b0n_y $b1n_y] {
    set y [expr {$b1n_y + 0.71 + [reach band]}]
    set far_end($x) [expr {$y + [reach band]}]
    foreach at [list -$x $x] {
        resistor band $at $y
        stack $at [expr {$y - [reach band]}] 1 4
        stack $at $far_end($x) 1 4
        m4 $at [expr {$y - [reach band]}] $line
        cut 3 $at $line
    }
}
set resistor_top $far_end($bit1)

# gate resistors, lying below the lines. The far end rises to the coupling capacitor in the
# gap between the band capacitors, which keeps gvp and gvn off their plates.
set gate_y [expr {$vvar_y - 1.0}]
set gate_x [expr {$edge + [lindex [size $mim band0] 0] + 1.7 - [reach gate]}]
foreach sign {-1 1} {
    resistor gate [expr {$sign * $gate_x}] $gate_y 90
    set inner [expr {$sign * ($gate_x - [reach gate])}]
    stack $inner $gate_y 1 3
    rect m3 [expr {$inner - 0.2}] $gate_y [expr {$inner + 0.2}] $vvar_y
    m3 $vvar_y 0 $inner
    set far_out($sign) [expr {$sign * ($gate_x + [reach gate])}]
    stack $far_out($sign) $gate_y 1 4
}

# inverters, n below p: b0 to b0n to g0 and b1 to b1n to g1 with p sources on vsw, en to enb
set rail_n 2.6
set base_n [expr {$rail_n + 0.8}]
set tall_n [tcl::mathfunc::max [width band_n] [width drive_n] [width enable_n]]
set tall_p [tcl::mathfunc::max [width band_p] [width drive_p] [width enable_p]]
set base_p [expr {$base_n + $tall_n + 1.3}]
set rail_sw [expr {$base_p + $tall_p + 0.75}]
set rail_p [expr {$rail_sw + 0.7}]
set middle [expr {($base_n + $tall_n + $base_p) / 2}]
rect m2 [expr {$ground - 0.2}] [expr {$rail_n - 0.2}] 6.0 [expr {$rail_n + 0.2}]
rect m2 -5.0 [expr {$rail_sw - 0.2}] 3.0 [expr {$rail_sw + 0.2}]
rect m2 [expr {$supply - 0.2}] [expr {$rail_p - 0.2}] 6.0 [expr {$rail_p + 0.2}]
tap psc -5.0 [expr {$rail_n - 0.15}] 5.0 [expr {$rail_n + 0.15}]
tap nsc -5.0 [expr {$rail_p - 0.15}] 5.0 [expr {$rail_p + 0.15}]
foreach x {-4.5 -3 -1.5 0 1.5 3 4.5} {
    cut 1 $x $rail_n
    cut 1 $x $rail_p
}
rect nwell -5.4 [expr {$base_p - 0.6}] 6.3 [expr {$rail_p + 0.6}]
set ports {}
foreach x {-4 -2 0 2 4} n {band_n drive_n band_n drive_n enable_n} p {band_p drive_p band_p drive_p enable_p} \
        source [list $rail_sw $rail_sw $rail_sw $rail_sw $rail_p] {
    lassign [finger $n] - l ng
    set last [expr {$x + ($ng - 1) * [pitch $l]}]
    set centre [expr {($x + $last) / 2}]
    set columns [lassign [single nmos $n $centre [expr {$base_n + [width $n] / 2}]] top_n bottom_n]
    lassign [single pmos $p $centre [expr {$base_p + [width $p] / 2}]] top_p bottom_p
    # the unused gate contacts get more metal 1 for its minimum area
    foreach y [list $bottom_n $top_p] {
        rect m1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$last + 0.25}] [expr {$y + 0.105}]
    }
    # one gate from n to p, taken out to the right
    rect poly [expr {$x - 0.15}] $top_n [expr {$last + 0.15}] $bottom_p
    rect m1 [expr {$x - 0.215}] [expr {$top_n - 0.105}] [expr {$last + 0.215}] [expr {$bottom_p + 0.105}]
    rect m1 $last [expr {$middle - 0.105}] [expr {$last + 0.95}] [expr {$middle + 0.105}]
    stack [expr {$last + 0.8}] $middle 1 4
    # drains on every other column back from the last gate, joined on metal 3; sources to the rails
    set drains {}
    for {set k 0} {$k <= $ng} {incr k} {
        set column [lindex $columns $k]
        if {($ng - $k) % 2} {
            rect m2 [expr {$column - 0.1}] [expr {$base_n + [width $n] / 2}] [expr {$column + 0.1}] [expr {$base_p + [width $p] / 2}]
            stack $column $middle 2 4
            lappend drains $column
        } else {
            rect m2 [expr {$column - 0.1}] $rail_n [expr {$column + 0.1}] [expr {$base_n + [width $n] / 2}]
            rect m2 [expr {$column - 0.1}] [expr {$base_p + [width $p] / 2}] [expr {$column + 0.1}] $source
        }
    }
    m3 $middle [lindex $drains 0] [lindex $drains end]
    lappend ports [expr {$last + 0.8}] [lindex $drains 0]
}
lassign $ports b0_x b0n_x b0n_in g0_x b1_x b1n_x b1n_in g1_x en_x enb_x
foreach x [list $b0n_x $b0n_in $b1n_x $b1n_in] line [list $b0n_y $b0n_y $b1n_y $b1n_y] {
    m4 $x $middle $line
    cut 3 $x $line
}
foreach x [list $b0_x $b1_x] {m4 $x $middle [expr {$middle + 1.2}]}
rect m4 [expr {$en_x - 0.2}] [expr {$middle - 0.2}] [expr {$riser + 0.2}] [expr {$middle + 0.2}]
stack $ground $rail_n 2 4
stack $supply $rail_p 2 4

# band switches between the plates a (left) and c (right)
set y [expr {$rail_p + 1.41 + [width band1] / 2}]
foreach name {band1 band0} plate [list $bit1 $bit0] gate [list $g1_x $g0_x] {
    lassign [device nmos $name 0 $y] - bottom upper lower x1 x2
    m3 $upper -$plate $x1
    m3 $lower $x2 $plate
    foreach sign {-1 1} centre [list $upper $lower] {
        cut 3 [expr {$sign * $plate}] $centre
        m4 [expr {$sign * $plate}] $far_end($plate) $centre
    }
    rect m2 [expr {min($gate, $x1) - 0.2}] [expr {$bottom - 0.1}] [expr {max($gate, $x2) + 0.2}] [expr {$bottom + 0.1}]
    gate_up $gate $bottom
    m4 $gate $middle $bottom
    set band($name) $y
    set y [expr {$y + [width band1] / 2 + [width band0] / 2 + 1.0}]
}

# varactors, with gates to the coupling capacitors
set varactor_y [expr {max($band(band0) + [width band0] / 2, $resistor_top + 0.13) + [width varactor] / 2 + 1.0}]
foreach sign {-1 1} {
    set x [expr {$sign * ([half varactor] + 0.95)}]
    lassign [device nmos varactor $x $varactor_y 0] top
    set outer [expr {$sign * $gates}]
    rect m2 [expr {min($outer, $x) - 0.2}] [expr {$top - 0.1}] [expr {max($outer, $x) + 0.2}] [expr {$top + 0.1}]
    gate_up $outer $top
}
set varactor_top $top
set h [expr {[width varactor] / 2 - 0.135}]
rect m3 -1.5 [expr {$varactor_y - $h}] 1.5 [expr {$varactor_y + $h}]

# cross-coupled pairs with drains out to the trunks, outp on the left and outn on the right
set pair_n_y [expr {$varactor_y + [width varactor] / 2 + [width pair_n] / 2 + 1.2}]
set pair_p_y [expr {$pair_n_y + [width pair_n] / 2 + [width pair_p] / 2 + 2.0}]
foreach type {nmos pmos} name {pair_n pair_p} y [list $pair_n_y $pair_p_y] {
    lassign [pair $type $name $y] low_a high_a low_b high_b
    rect m3 -[expr {$trunk + 0.3}] $low_a 0 $high_a
    rect m3 0 $low_b [expr {$trunk + 0.3}] $high_b
    cut 3 -$trunk [expr {($low_a + $high_a) / 2}]
    cut 3 $trunk [expr {($low_b + $high_b) / 2}]
}
foreach x [list -$trunk $trunk] {m4 $x [expr {$pair_n_y - 1.7}] [expr {$pair_p_y + 1.7}]}
rect m3 [expr {$ground - 0.2}] [expr {$pair_n_y - 0.2}] 0 [expr {$pair_n_y + 0.2}]
cut 3 $ground $pair_n_y
m4 $ground $rail_n $pair_n_y

# enable switch and trickle, then the tail source, in one vdd well with the replicas. The 3 um
# above the pmos pair keeps this well 1.8 um from the pair's vnw well (NW.b1).
set switch_y [expr {$pair_p_y + [width pair_p] / 2 + [width switch] / 2 + 3.0}]
set tail_y [expr {$switch_y + [width switch] / 2 + [width tail] / 2 + 1.4}]
lassign [device pmos switch 0 $switch_y] - bottom tail_bus td_bus x1 x2
rect m2 [expr {$x2 - 0.3}] [expr {$bottom - 0.1}] [expr {$enb_x + 0.2}] [expr {$bottom + 0.1}]
gate_up $enb_x $bottom
m4 $enb_x $middle $bottom
lassign [single pmos trickle $trickle_x $switch_y] top - left right
stack $trickle_x $top 1 4
# en crosses to the trickle between the two wells, clear of the trunk
set crossing [expr {$pair_p_y + [width pair_p] / 2 + 2.3}]
m4 $riser $middle $crossing
rect m4 [expr {$riser - 0.2}] [expr {$crossing - 0.2}] [expr {$trickle_x + 0.2}] [expr {$crossing + 0.2}]
m4 $trickle_x $crossing $top
rect m2 [expr {$left - 0.1}] $switch_y [expr {$left + 0.1}] [expr {$tail_bus + 0.15}]
cut 2 $left $tail_bus
m3 $tail_bus $x2 $left
rect m2 [expr {$right - 0.1}] [expr {$switch_y - 0.6}] [expr {$right + 0.1}] $switch_y
stack $right [expr {$switch_y - 0.6}] 2 4

lassign [device pmos tail 0 $tail_y] top - vdd_bus td_tail x1 x2
foreach x {-8 -2 2 8} {
    cut 3 $x $td_bus
    cut 3 $x $td_tail
    m4 $x $td_bus $td_tail
}

# replicas beyond the left tap, with each column 0.8 um from a tap as at the tail's ends
set well [expr {$x2 + 0.5}]
set replica_x [expr {-$well - 0.8 - [half replica_tail]}]
set outer [expr {$replica_x - [half replica_tail] - 0.8}]
lassign [device pmos replica_switch $replica_x $switch_y] - replica_gate rep_y rd_switch
lassign [device pmos replica_tail $replica_x $tail_y] vbr_y - - rd_tail
cut 3 $replica_x $rd_switch
cut 3 $replica_x $rd_tail
m4 $replica_x $rd_switch $rd_tail
gate_up $replica_x $vbr_y

# replica switch gate to vss
rect m3 [expr {$replica_x - 0.35}] [expr {$replica_gate - 0.105}] [expr {$ground + 0.35}] [expr {$replica_gate + 0.105}]
cut 2 $replica_x $replica_gate
cut 3 $ground $replica_gate
m4 $ground $pair_n_y $replica_gate

# taps, vdd and the well
foreach x [list $outer -$well $well] {
    tap nsc [expr {$x - 0.15}] [expr {$tail_y - [width tail] / 2 + 1}] [expr {$x + 0.15}] [expr {$tail_y + [width tail] / 2 - 1}]
    stack $x $vdd_bus 1 3
}
m3 $vdd_bus $outer $well
cut 3 $supply $vdd_bus
m4 $right [expr {$switch_y - 0.6}] $vdd_bus
cut 3 $right $vdd_bus
rect nwell [expr {$outer - 0.7}] [expr {$switch_y - [width switch] / 2 - 0.6}] \
    [expr {max($well, $right + 0.15) + 0.7}] [expr {$tail_y + [width tail] / 2 + 0.6}]
rect m2 [expr {$x1 - 0.7}] [expr {$top - 0.1}] [expr {$x1 + 0.4}] [expr {$top + 0.1}]
set vbp_x [expr {$x1 - 0.5}]
gate_up $vbp_x $top
set vbp_y $top

# tank capacitors: band bits side by side below the coupling capacitor, tops joined on top metal 1
set ys [expr {($pair_n_y + $pair_p_y) / 2}]
lassign [size $mim band0] w0 l0
lassign [size $mim band1] w1 l1
lassign [size $mim coupling] wc lc
set y1 [expr {2.0 + $l1 / 2 + 0.6}]
set y0 [expr {2.0 + $l1 + 1.2 - $l0 / 2 - 0.6}]
set yc [expr {max(2.0 + $l1 + 2.6, $varactor_top - $lc - 0.6) + $lc / 2 + 0.6}]
foreach sign {-1 1} {
    set x0 [expr {$sign * ($edge + $w0 / 2 + 0.6)}]
    set x1 [expr {$sign * ($edge + $w0 + 2.2 + $w1 / 2 + 0.6)}]
    set xc [expr {$sign * ($edge + $wc / 2 + 0.6)}]
    capacitor band1 $x1 $y1
    capacitor band0 $x0 $y0
    capacitor coupling $xc $yc

    # bottom plates out to the m4 of the switches and varactors
    rect m5 [expr {min($x1, $sign * $bit1) - 0.3}] 2.2 [expr {max($x1, $sign * $bit1) + 0.3}] 3.2
    cut 4 [expr {$sign * $bit1}] 2.7
    m4 [expr {$sign * $bit1}] 2.7 $far_end($bit1)
    rect m5 [expr {min($x0, $sign * $bit0) - 0.3}] [expr {$y0 - 0.5}] [expr {max($x0, $sign * $bit0) + 0.3}] [expr {$y0 + 0.5}]
    cut 4 [expr {$sign * $bit0}] $y0
    m4 [expr {$sign * $bit0}] $y0 $far_end($bit0)
    rect m5 [expr {min($xc, $sign * $gates) - 0.3}] [expr {$varactor_top - 0.5}] [expr {max($xc, $sign * $gates) + 0.3}] [expr {$varactor_top + 0.5}]
    cut 4 [expr {$sign * $gates}] $varactor_top
    set under [expr {$yc - $lc / 2 - 0.3}]
    m4 $far_out($sign) $gate_y $under
    cut 4 $far_out($sign) $under

    # tops and the trunk
    stack [expr {$sign * $trunk}] $ys 4 6
    set inner [expr {$sign * ($trunk - 0.82)}]
    set outer [expr {$sign * ($edge + $w0 + 2.2 + $w1 + 0.6)}]
    rect m6 [expr {min($inner, $outer)}] [expr {$y0 - $l0 / 2 + 0.2}] [expr {max($inner, $outer)}] [expr {$yc - $lc / 2 + 1.0}]
    rect m6 [expr {min($inner, $xc)}] [expr {$ys - 0.82}] [expr {max($inner, $xc)}] [expr {$ys + 0.82}]
}

# ctf on the axis, its top level with the vdd well's: tail on top metal 1, vdd on the metal 5 plate
lassign [size $mim ctf] w l
set plate [expr {max($yc + $lc / 2 + 1.2, $ys + 3.3, $tail_y + [width tail] / 2 - $l - 0.6)}]
capacitor ctf 0 [expr {$plate + $l / 2 + 0.6}]
set drop [expr {$plate - 0.9}]
cut 3 0 $tail_bus
m4 0 $tail_bus $drop
stack 0 $drop 4 6
rect m6 -2 [expr {$drop - 0.82}] 2 [expr {$plate + 1.5}]
m4 $supply $rail_p [expr {max($vdd_bus, $plate + 0.3)}]
cut 4 $supply [expr {$plate + 0.3}]

# ports
pin vss m4 $ground [expr {$rail_n + 1.2}]
pin vdd m4 $supply [expr {$rail_p + 1.2}]
pin b0 m4 $b0_x [expr {$middle + 1.2}]
pin b1 m4 $b1_x [expr {$middle + 1.2}]
pin en m4 $riser [expr {$middle + 1.2}]
pin vvar m3 0 $vvar_y
pin vtune m3 0 $varactor_y
pin vsw m2 -4.6 $rail_sw
pin com m3 [expr {$taps - 0.5}] $pair_p_y
pin vnw m2 0 [expr {$pair_p_y + [width pair_p] / 2 + 1.6}]
pin vbp m4 $vbp_x $vbp_y
pin vbr m4 $replica_x $vbr_y
pin rep m3 $replica_x $rep_y
pin tail m6 0 $drop
pin outp m6 [expr {-$trunk - 1.7}] $ys
pin outn m6 [expr {$trunk + 1.7}] $ys

select top cell
puts "core: [box values] um"
gds write $out/core.gds

# magic leaves extblock out of its rppd and rhigh resistors, and nsd out of rhigh
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
if {[catch {exec $python layout/marks.py $out/core.gds} problem]} {
    file delete $out/core.gds
    puts stderr $problem
    exit 1
}
quit -noprompt
