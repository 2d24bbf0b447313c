# row pitch of the array (bit cell height)
set pitch 4.0

# driver pmos fingers
set drive_width 1.5
set drive_fingers 4

# every device hangs from one active top 0.53 um under the cell edge, which puts the gate pads
# 0.09 um inside the edge and mirrored rows exactly at the metal 1 space. The offset must not be reduced.
set s 0.51
set top [expr {$pitch - 0.53}]
set pad [expr {$top + 0.29}]
set track1 [expr {$top - 0.19}]
set track2 [expr {$top - 0.61}]
set track3 [expr {$top - 1.03}]

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# via1 (and via2 with stack 1) with metal landings, x along the track
proc via {x y {stack 0}} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$stack} {
        rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# device by left active edge and active top; pmos boxes include their well
proc device {type name x w nf} {
    global top
    set opts {l 0.13 botc 0 viasrc 0 viadrn 0 viagate 0}
    if {$type eq "nmos"} {
        box ${x}um [expr {$top - $w - 0.18}]um ${x}um [expr {$top - $w - 0.18}]um
    } else {
        box [expr {$x - 0.31}]um [expr {$top - $w - 0.31}]um [expr {$x - 0.31}]um [expr {$top - $w - 0.31}]um
    }
    magic::gencell sg13g2::sg13_lv_$type $name w $w nf $nf {*}$opts
}

# gate k and diffusion strip j of a device whose active starts at x
proc gate {x k} { global s; expr {$x + 0.405 + $k * $s} }
proc strip {x j} { global s; expr {$x + 0.15 + $j * $s} }

# strip stretched from the active top down to y
proc stretch {x j y} {
    global top
    set c [strip $x $j]
    rect metal1 [expr {$c - 0.13}] $y [expr {$c + 0.13}] [expr {$top - 0.045}]
}

# gate contact enlarged to take a via
proc gatepad {x k} {
    global top
    set c [gate $x $k]
    rect metal1 [expr {$c - 0.15}] [expr {$top + 0.14}] [expr {$c + 0.15}] [expr {$top + 0.44}]
}

proc tap {type x y1 y2} {
    rect ${type}d $x $y1 [expr {$x + 0.3}] $y2
    rect ${type}c [expr {$x + 0.07}] [expr {$y1 + 0.07}] [expr {$x + 0.23}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x + 0.07}] [expr {$y1 + 0.02}] [expr {$x + 0.23}] [expr {$y2 - 0.02}]
}

cellname rename (UNNAMED) row_driver

# columns: vdd well (tap, nand pmos), nand nmos, tap, driver nmos, vwl well (driver pmos, tap)
set xtap1 0.24
set xpn [expr {$xtap1 + 0.6}]
set well1 [expr {$xpn + 3 * $s + 0.3 + 0.31}]
set xnn [expr {$well1 + 0.31}]
set xtap2 [expr {$xnn + 3 * $s + 0.3 + 0.3}]
set xn8 [expr {$xtap2 + 0.6}]
set well2 [expr {$xn8 + $s + 0.3 + 0.31}]
set xp7 [expr {$well2 + 0.31}]
set xtap3 [expr {$xp7 + $drive_fingers * $s + 0.3 + 0.3}]
set width [expr {$xtap3 + 0.3 + 0.24}]

rect nwell 0 0 $well1 $pitch
rect nwell $well2 0 $width $pitch

device pmos nand_p $xpn 0.6 3
device nmos nand_n $xnn 1.8 3
device nmos drive_n $xn8 1.0 1
device pmos drive_p $xp7 $drive_width $drive_fingers

tap ns $xtap1 [expr {$top - 0.9}] $top
tap ps $xtap2 [expr {$top - 0.9}] $top
tap ns $xtap3 [expr {$top - 1.1}] $top

# nand pmos strips: vdd wlb vdd wlb, gates pa pb wl_en
foreach j {0 2} { stretch $xpn $j [expr {$track2 - 0.145}] }
foreach j {1 3} { stretch $xpn $j [expr {$track1 - 0.145}] }
stretch $xnn 0 [expr {$track1 - 0.145}]
foreach k {0 1 2} { gatepad $xpn $k }
foreach k {0 1 2} { gatepad $xnn $k }
gatepad $xn8 0
for {set k 0} {$k < $drive_fingers} {incr k} { gatepad $xp7 $k }

# vdd
rect metal1 [expr {$xtap1 + 0.07}] [expr {$track2 - 0.13}] [strip $xpn 0] [expr {$track2 + 0.13}]
rect metal2 [expr {[strip $xpn 0] - 0.145}] [expr {$track2 - 0.1}] [expr {[strip $xpn 2] + 0.145}] [expr {$track2 + 0.1}]
via [strip $xpn 0] $track2
via [strip $xpn 2] $track2
pin vdd metal2 [strip $xpn 0] [expr {$track2 - 0.1}] [strip $xpn 2] [expr {$track2 + 0.1}]

# wlb: nand output along track 1, up to the driver gates beside the nmos driver
set g8 [gate $xn8 0]
rect metal2 [expr {[strip $xpn 1] - 0.145}] [expr {$track1 - 0.1}] [expr {$g8 + 0.1}] [expr {$track1 + 0.1}]
rect metal2 [expr {$g8 - 0.1}] [expr {$track1 - 0.1}] [expr {$g8 + 0.1}] [expr {$pad + 0.1}]
via [strip $xpn 1] $track1
via [strip $xpn 3] $track1
via [strip $xnn 0] $track1
via $g8 $pad
rect metal1 [expr {$g8 - 0.15}] [expr {$top + 0.14}] [expr {[gate $xp7 [expr {$drive_fingers - 1}]] + 0.15}] [expr {$top + 0.44}]

# named for probes in the benches, not a port
box [expr {$g8 - 0.1}]um [expr {$track1 - 0.1}]um [expr {$g8 + 0.1}]um [expr {$track1 + 0.1}]um
label wlb c metal2

# wl_en on metal 1 between the inner gates
rect metal1 [expr {[gate $xpn 2] - 0.15}] [expr {$top + 0.14}] [expr {[gate $xnn 0] + 0.15}] [expr {$top + 0.44}]
pin wl_en metal1 [expr {[gate $xpn 2] + 0.15}] [expr {$top + 0.14}] [expr {[gate $xnn 0] - 0.15}] [expr {$top + 0.44}]

# pb on metal 2 over the wl_en gates
rect metal2 [expr {[gate $xpn 1] - 0.145}] [expr {$pad - 0.1}] [expr {[gate $xnn 1] + 0.145}] [expr {$pad + 0.1}]
via [gate $xpn 1] $pad
via [gate $xnn 1] $pad
pin pb metal2 [expr {[gate $xnn 1] - 0.4}] [expr {$pad - 0.1}] [gate $xnn 1] [expr {$pad + 0.1}]

# pa on metal 3; the via landings are widened to the metal 2 minimum area
set ga1 [gate $xpn 0]
set ga2 [gate $xnn 2]
rect metal2 [expr {$ga1 - 0.45}] [expr {$pad - 0.125}] [expr {$ga1 + 0.13}] [expr {$pad + 0.125}]
rect metal2 [expr {$ga2 - 0.13}] [expr {$pad - 0.125}] [expr {$ga2 + 0.45}] [expr {$pad + 0.125}]
rect metal3 [expr {$ga1 - 0.145}] [expr {$pad - 0.1}] [expr {$ga2 + 0.145}] [expr {$pad + 0.1}]
via $ga1 $pad 1
via $ga2 $pad 1
pin pa metal3 $ga1 [expr {$pad - 0.1}] [expr {$ga1 + 0.4}] [expr {$pad + 0.1}]

# vss: nand source, substrate tap and driver source
rect metal1 [expr {[strip $xnn 3] - 0.13}] [expr {$top - 0.6}] [expr {[strip $xn8 0] + 0.13}] [expr {$top - 0.3}]
pin vss metal1 [expr {$xtap2 + 0.07}] [expr {$top - 0.6}] [expr {$xtap2 + 0.23}] [expr {$top - 0.3}]

# driver strips: wl on the odd ones, all inner for an even finger count, vwl on the even ones
for {set j 0} {$j <= $drive_fingers} {incr j} {
    if {$j % 2} { set y $track2 } else { set y $track3 }
    stretch $xp7 $j [expr {$y - 0.145}]
    via [strip $xp7 $j] $y
}
via [expr {$xtap3 + 0.15}] $track3

# wl on metal 2 out to the array side
rect metal2 [expr {[strip $xn8 1] - 0.145}] [expr {$track2 - 0.1}] $width [expr {$track2 + 0.1}]
via [strip $xn8 1] $track2
pin wl metal2 [expr {$width - 0.4}] [expr {$track2 - 0.1}] $width [expr {$track2 + 0.1}]

# vwl on metal 2 under the word line
rect metal2 [expr {[strip $xp7 0] - 0.145}] [expr {$track3 - 0.1}] $width [expr {$track3 + 0.1}]
pin vwl metal2 [expr {$width - 0.4}] [expr {$track3 - 0.1}] $width [expr {$track3 + 0.1}]

select top cell
gds write row_driver
quit -noprompt
