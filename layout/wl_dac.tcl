# cell names of the generated devices repeat from run to run
random seed 1
drc off

proc um {v} { format %.3fum $v }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# cuts only: every landing is drawn by the caller
proc via1 {x y} { rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc via2 {x y} { rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# via1 and via2 stacked on a metal 2 landing of minimum area
proc stack {x y} {
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    via1 $x $y
    via2 $x $y
}

# horizontal metal 2 and vertical metal 3 wires with room for end vias
proc wire2 {x1 x2 y} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    rect metal2 [expr {$x1 - 0.145}] [expr {$y - 0.1}] [expr {$x2 + 0.145}] [expr {$y + 0.1}]
}
proc wire3 {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect metal3 [expr {$x - 0.1}] [expr {$y1 - 0.145}] [expr {$x + 0.1}] [expr {$y2 + 0.145}]
}

# device by the lower left corner of its active; side is where the gate contacts are
proc device {type name x y w nf side args} {
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set below [expr {$side eq "top" ? ($type eq "pmos" ? 0.31 : 0.18) : 0.37}]
    set left [expr {$type eq "pmos" ? 0.31 : 0.0}]
    box [um [expr {$x - $left}]] [um [expr {$y - $below}]] [um [expr {$x - $left}]] [um [expr {$y - $below}]]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l 0.13 nf $nf {*}$contacts \
        viasrc 0 viadrn 0 viagate 0 {*}$args
}

# centres of diffusion strip j and gate k of a device whose active starts at x
proc strip {x j} { expr {$x + 0.15 + 0.51 * $j} }
proc gate {x k} { expr {$x + 0.405 + 0.51 * $k} }

# metal 1 over strip j, stretched to y
proc stretch {x j y1 y2} {
    set c [strip $x $j]
    rect metal1 [expr {$c - 0.13}] $y1 [expr {$c + 0.13}] $y2
}

# gate contacts of two facing devices joined by one metal 1 column
proc column {x k y1 y2} {
    set c [gate $x $k]
    rect metal1 [expr {$c - 0.13}] $y1 [expr {$c + 0.13}] $y2
}

proc tap {type x1 y1 x2 y2} {
    rect ${type}d $x1 $y1 $x2 $y2
    rect ${type}c [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

# rail of 0.3 um, tied to a spine of metal 3 by two stacks
proc spine_tie {x y} {
    rect metal2 [expr {$x - 0.355}] [expr {$y - 0.15}] [expr {$x + 0.355}] [expr {$y + 0.15}]
    foreach dx {-0.21 0.21} {
        via1 [expr {$x + $dx}] $y
        via2 [expr {$x + $dx}] $y
    }
}

cellname rename (UNNAMED) wl_dac

# floorplan: one slice a code (select and transmission gate), string on top
set slice 2.8
set xslice0 14.0
set xstring0 2.0
set pitch 1.32
set xvss 0.5
set xvdd 60.0
for {set k 0} {$k < 16} {incr k} { set xs($k) [expr {$xslice0 + $k * $slice}] }
set xleft [expr {$xs(0) - 0.6}]
set xright [expr {$xs(15) + 1.8}]

# rows, bottom up
set ycode0 0.5
set ya 5.0
set ypa 6.6
set ybus0 7.8
set yn 12.0
set yp 13.6
set yptg 15.5
set yntg 17.62
set ytrack0 19.37
set yres 30.65

# code bus: code and complement of each bit, then the predecoded lines
for {set b 0} {$b < 4} {incr b} {
    set line(code$b) [expr {$ycode0 + 1.0 * $b}]
    set line(codeb$b) [expr {$ycode0 + 1.0 * $b + 0.5}]
}
for {set j 0} {$j < 4} {incr j} {
    set line(pa$j) [expr {$ybus0 + 0.5 * $j}]
    set line(pb$j) [expr {$ybus0 + 2.0 + 0.5 * $j}]
}
foreach name [array names line] {
    set lo($name) 1e9
    set hi($name) -1e9
}
proc reach {name x} {
    global lo hi
    if {$x < $lo($name)} { set lo($name) $x }
    if {$x > $hi($name)} { set hi($name) $x }
}

# code inverters and predecoders under slices 2 to 13
set gates {inv 0 inv 1 nand pa0 nand pa1 nand pa2 nand pa3 inv 2 inv 3 nand pb0 nand pb1 nand pb2 nand pb3}
set position 2
foreach {kind what} $gates {
    set x $xs($position)
    incr position
    if {$kind eq "inv"} {
        device nmos inv_n$what $x [expr {$ya + 0.3}] 0.3 1 top
        device pmos inv_p$what $x $ypa 0.6 1 bottom
        column $x 0 [expr {$ya + 0.74}] [expr {$ypa - 0.14}]
        stretch $x 0 [expr {$ya - 0.55}] [expr {$ya + 0.53}]
        stretch $x 0 [expr {$ypa + 0.07}] [expr {$ypa + 0.95}]

        # output bypass right of the gate column, dropped to the complement line
        set out [expr {$x + 0.85}]
        rect metal1 [expr {$x + 0.53}] [expr {$ya + 0.37}] [expr {$x + 0.98}] [expr {$ya + 0.53}]
        rect metal1 [expr {$x + 0.53}] [expr {$ypa + 0.07}] [expr {$x + 0.98}] [expr {$ypa + 0.27}]
        rect metal1 [expr {$x + 0.72}] [expr {$ya + 0.05}] [expr {$x + 0.98}] [expr {$ypa + 0.27}]
        stack $out [expr {$ya + 0.2}]
        wire3 $out [expr {$ya + 0.2}] $line(codeb$what)
        via2 $out $line(codeb$what)
        reach codeb$what $out

        set in [gate $x 0]
        stack $in [expr {$ya + 1.1}]
        wire3 $in [expr {$ya + 1.1}] $line(code$what)
        via2 $in $line(code$what)
        reach code$what $in
    } else {
        # nand2: series nmos (out, n, vss), parallel pmos (out, vdd, out)
        set bus [string index $what 1]
        set j [string index $what 2]
        set bits [expr {$bus eq "a" ? {0 1} : {2 3}}]
        set inputs {}
        foreach b $bits bit [list [expr {$j & 1}] [expr {($j >> 1) & 1}]] {
            lappend inputs [expr {$bit ? "code$b" : "codeb$b"}]
        }
        device nmos nand_n$what $x $ya 0.6 2 top
        device pmos nand_p$what $x $ypa 0.3 2 bottom
        foreach k {0 1} input $inputs {
            column $x $k [expr {$ya + 0.74}] [expr {$ypa - 0.14}]
            set c [gate $x $k]
            stack $c [expr {$ya + 1.1}]
            wire3 $c [expr {$ya + 1.1}] $line($input)
            via2 $c $line($input)
            reach $input $c
        }
        stretch $x 2 [expr {$ya - 0.55}] [expr {$ya + 0.53}]
        stretch $x 1 [expr {$ypa + 0.07}] [expr {$ypa + 0.95}]

        # output: left bypass from the nmos to the pmos, both pmos outputs on metal 2
        rect metal1 [expr {$x - 0.44}] [expr {$ya + 0.07}] [expr {$x + 0.28}] [expr {$ya + 0.27}]
        rect metal1 [expr {$x - 0.44}] [expr {$ypa + 0.07}] [expr {$x + 0.28}] [expr {$ypa + 0.23}]
        rect metal1 [expr {$x - 0.44}] [expr {$ya + 0.07}] [expr {$x - 0.18}] [expr {$ypa + 0.23}]
        foreach j2 {0 2} {
            stretch $x $j2 [expr {$ypa + 0.07}] [expr {$ypa + 0.7}]
            via1 [strip $x $j2] [expr {$ypa + 0.55}]
        }
        set out [expr {$x + 1.6}]
        wire2 [strip $x 0] $out [expr {$ypa + 0.55}]
        via2 $out [expr {$ypa + 0.55}]
        wire3 $out [expr {$ypa + 0.55}] $line($what)
        via2 $out $line($what)
        reach $what $out
    }
}

# row rails of the predecoders
set xa1 [expr {$xs(2) - 0.6}]
set xa2 [expr {$xs(13) + 1.8}]
tap ps $xa1 [expr {$ya - 0.85}] $xa2 [expr {$ya - 0.55}]
rect metal1 [expr {$xvss - 0.4}] [expr {$ya - 0.85}] $xa2 [expr {$ya - 0.55}]
spine_tie $xvss [expr {$ya - 0.7}]
tap ns $xa1 [expr {$ypa + 0.95}] $xa2 [expr {$ypa + 1.25}]
rect metal1 $xa1 [expr {$ypa + 0.95}] [expr {$xvdd + 0.4}] [expr {$ypa + 1.25}]
spine_tie $xvdd [expr {$ypa + 1.1}]
rect nwell [expr {$xa1 - 0.4}] [expr {$ypa - 0.31}] [expr {$xa2 + 0.4}] [expr {$ypa + 1.55}]

# slices: nor2 and inverter as one nmos and one pmos of three fingers,
# strips (vss sel vss selb) and (sel ns vdd selb), gates (pb pa sel)
for {set k 0} {$k < 16} {incr k} {
    set x $xs($k)
    set pa pa[expr {$k & 3}]
    set pb pb[expr {$k >> 2}]
    device nmos dec_n$k $x $yn 0.3 3 top
    device pmos dec_p$k $x $yp 0.6 3 bottom
    foreach g {0 1 2} { column $x $g [expr {$yn + 0.44}] [expr {$yp - 0.14}] }
    foreach j {0 2} { stretch $x $j [expr {$yn - 0.55}] [expr {$yn + 0.23}] }
    stretch $x 2 [expr {$yp + 0.07}] [expr {$yp + 0.95}]

    # predecoded inputs
    foreach g {0 1} input [list $pb $pa] {
        set c [gate $x $g]
        stack $c [expr {$yn + 1.21}]
        wire3 $c [expr {$yn + 1.21}] $line($input)
        via2 $c $line($input)
        reach $input $c
    }

    # sel: left bypass joins the pmos strip, the nmos strip from below and the inverter gate
    set sel [expr {$x - 0.31}]
    rect metal1 [expr {$x - 0.44}] [expr {$yn - 0.345}] [expr {$x - 0.18}] [expr {$yp + 0.27}]
    rect metal1 [expr {$x - 0.44}] [expr {$yp + 0.07}] [expr {$x + 0.28}] [expr {$yp + 0.27}]
    stretch $x 1 [expr {$yn - 0.345}] [expr {$yn + 0.23}]
    wire2 $sel [strip $x 1] [expr {$yn - 0.2}]
    via1 $sel [expr {$yn - 0.2}]
    via1 [strip $x 1] [expr {$yn - 0.2}]
    wire2 $sel [gate $x 2] [expr {$yn + 0.65}]
    via1 $sel [expr {$yn + 0.65}]
    via2 $sel [expr {$yn + 0.65}]
    via1 [gate $x 2] [expr {$yn + 0.65}]

    # selb: right bypass joins both last strips
    set selb [expr {$x + 1.87}]
    rect metal1 [expr {$x + 1.55}] [expr {$yn + 0.07}] [expr {$x + 2.0}] [expr {$yn + 0.23}]
    rect metal1 [expr {$x + 1.55}] [expr {$yp + 0.07}] [expr {$x + 2.0}] [expr {$yp + 0.27}]
    rect metal1 [expr {$x + 1.74}] [expr {$yn + 0.07}] [expr {$x + 2.0}] [expr {$yp + 0.27}]
    stack $selb [expr {$yn + 1.21}]

    # transmission gate: pmos strips (t vdac t) under nmos strips (vdac t)
    set xp [expr {$x + 0.2}]
    set xn [expr {$xp + 0.51}]
    device pmos tg_p$k $xp $yptg 1.5 2 bottom conn_gates 1
    device nmos tg_n$k $xn $yntg 0.5 1 top
    rect metal1 [expr {$xp + 1.17}] [expr {$yptg - 0.30}] [expr {$x + 2.015}] [expr {$yptg - 0.14}]
    rect metal1 [expr {$x + 1.725}] [expr {$yptg - 0.44}] [expr {$x + 2.015}] [expr {$yptg - 0.14}]
    stack $selb [expr {$yptg - 0.29}]
    wire3 $selb [expr {$yn + 1.21}] [expr {$yptg - 0.29}]
    foreach j {1 2} { stretch $xp $j [expr {$yptg + 1.43}] [expr {$yntg + 0.07}] }
    set h1 [expr {$yptg + 0.35}]
    set h2 [expr {$yptg + 1.15}]
    wire2 [strip $xp 0] [strip $xp 2] $h1
    via1 [strip $xp 0] $h1
    via1 [strip $xp 2] $h1
    via2 [strip $xp 2] $h1
    via1 [strip $xp 1] $h2

    set gn [gate $xn 0]
    rect metal1 [expr {$gn - 0.15}] [expr {$yntg + 0.64}] [expr {$gn + 0.15}] [expr {$yntg + 0.95}]
    wire2 $sel $gn [expr {$yntg + 0.79}]
    via1 $gn [expr {$yntg + 0.79}]
    via2 $sel [expr {$yntg + 0.79}]
    wire3 $sel [expr {$yn + 0.65}] [expr {$yntg + 0.79}]

    set tap_x($k) [strip $xp 2]
}

# slice rails; the nwell holds the decoder and transmission gate pmos
tap ps $xleft [expr {$yn - 0.83}] $xright [expr {$yn - 0.53}]
rect metal1 [expr {$xvss - 0.4}] [expr {$yn - 0.83}] [expr {$xright + 0.2}] [expr {$yn - 0.53}]
spine_tie $xvss [expr {$yn - 0.68}]
tap ns $xleft [expr {$yp + 0.95}] $xright [expr {$yp + 1.25}]
rect metal1 $xleft [expr {$yp + 0.95}] [expr {$xvdd + 0.4}] [expr {$yp + 1.25}]
spine_tie $xvdd [expr {$yp + 1.1}]
rect nwell [expr {$xleft - 0.4}] [expr {$yp - 0.31}] [expr {$xright + 0.6}] [expr {$yptg + 1.81}]
tap ps $xleft [expr {$yntg + 1.15}] $xright [expr {$yntg + 1.45}]
rect metal1 [expr {$xvss - 0.4}] [expr {$yntg + 1.15}] [expr {$xright + 0.2}] [expr {$yntg + 1.45}]
spine_tie $xvss [expr {$yntg + 1.3}]

# vdac along the transmission gates
set yvdac [expr {$yptg + 1.15}]
wire2 [expr {$xs(0) - 0.31}] [expr {$xs(15) + 1.87}] $yvdac
pin vdac metal2 [expr {$xs(0) - 0.3}] [expr {$yvdac - 0.1}] [expr {$xs(0) + 0.2}] [expr {$yvdac + 0.1}]

# bus lines, as long as their vias need
foreach name [array names line] {
    wire2 $lo($name) $hi($name) $line($name)
}
for {set b 0} {$b < 4} {incr b} {
    pin code$b metal2 $lo(code$b) [expr {$line(code$b) - 0.1}] [expr {$lo(code$b) + 0.2}] [expr {$line(code$b) + 0.1}]
}

# string: units 1 to 42 from vss to vref, each with its top end at the higher
# tap, so every unit carries its current downwards. The metal 2 return
# beside each unit takes the tap from its top end to the bottom end of the
# next, so every tap is reached from below.
for {set u 0} {$u < 44} {incr u} {
    set xr($u) [expr {$xstring0 + $u * $pitch}]
    set xl($u) [expr {$xr($u) + $pitch / 2}]
    box [um [expr {$xr($u) - 0.25}]] [um [expr {$yres - 3.43}]] [um [expr {$xr($u) - 0.25}]] [um [expr {$yres - 3.43}]]
    magic::gencell sg13g2::rppd unit$u w 0.5 l 6 bar 0 guard 0

    # the generator's metal 2 on each end is under the minimum area
    rect metal2 [expr {$xr($u) - 0.18}] [expr {$yres + 3.025}] [expr {$xr($u) + 0.18}] [expr {$yres + 3.455}]
    rect metal2 [expr {$xr($u) - 0.18}] [expr {$yres - 3.455}] [expr {$xr($u) + 0.18}] [expr {$yres - 3.025}]
}
set ytop [expr {$yres + 3.24}]
set ybottom [expr {$yres - 3.24}]
for {set u 0} {$u < 43} {incr u} {
    rect metal2 [expr {$xl($u) - 0.1}] [expr {$ybottom - 0.145}] [expr {$xl($u) + 0.1}] [expr {$ytop + 0.145}]
    rect metal1 [expr {$xr($u) - 0.23}] [expr {$ytop - 0.145}] [expr {$xl($u) + 0.145}] [expr {$ytop + 0.145}]
    via1 $xl($u) $ytop
    if {$u < 42} {
        rect metal1 [expr {$xl($u) - 0.145}] [expr {$ybottom - 0.145}] [expr {$xr($u) + $pitch + 0.23}] [expr {$ybottom + 0.145}]
        via1 $xl($u) $ybottom
    }
}

# dummies: both ends on vss, the left one through the return to unit 1
set yrail [expr {$yres + 4.2}]
foreach u {0 43} {
    rect metal2 [expr {$xr($u) - 0.18}] [expr {$yres - 3.455}] [expr {$xr($u) + 0.18}] [expr {$yres + 3.455}]
    rect metal1 [expr {$xr($u) - 0.23}] [expr {$ytop - 0.145}] [expr {$xr($u) + 0.23}] [expr {$yrail + 0.1}]
}
tap ps [expr {$xr(0) - 0.5}] $yrail [expr {$xr(43) + 0.5}] [expr {$yrail + 0.3}]
rect metal1 [expr {$xvss - 0.4}] $yrail [expr {$xr(43) + 0.5}] [expr {$yrail + 0.3}]
spine_tie $xvss [expr {$yrail + 0.15}]

# taps to the transmission gates, one metal 2 track each. Taps whose slice
# lies farthest from their return take the highest tracks, so that no drop
# from the string crosses a rise from a slice.
set order {}
for {set k 0} {$k < 16} {incr k} {
    lappend order [list $k [expr {abs($tap_x($k) - $xl([expr {27 + $k}]))}]]
}
set track 0
foreach entry [lsort -real -index 1 $order] {
    set k [lindex $entry 0]
    set x $xl([expr {27 + $k}])
    set y [expr {$ytrack0 + 0.5 * $track}]
    incr track
    via2 $x $ybottom
    wire3 $x $ybottom $y
    via2 $x $y
    wire2 $x $tap_x($k) $y
    via2 $tap_x($k) $y
    wire3 $tap_x($k) [expr {$yptg + 0.35}] $y
}
pin vref metal3 [expr {$xl(42) - 0.1}] [expr {$yres - 4.2}] [expr {$xl(42) + 0.1}] [expr {$yres - 3.5}]

# supply spines
rect metal3 [expr {$xvss - 0.4}] [expr {$ya - 0.85}] [expr {$xvss + 0.4}] [expr {$yrail + 0.3}]
rect metal3 [expr {$xvdd - 0.4}] [expr {$ypa + 0.95}] [expr {$xvdd + 0.4}] [expr {$yp + 1.25}]
pin vss metal3 [expr {$xvss - 0.4}] [expr {$ya}] [expr {$xvss + 0.4}] [expr {$ya + 1.0}]
pin vdd metal3 [expr {$xvdd - 0.4}] [expr {$ypa + 2.0}] [expr {$xvdd + 0.4}] [expr {$ypa + 3.0}]

select top cell
gds write wl_dac
quit -noprompt
