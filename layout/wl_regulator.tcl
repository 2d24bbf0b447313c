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

proc cut {layer x y {h 0.1}} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# metal 3 down to metal 5 over a square of side 2 h, cuts filled in by Magic
proc stack5 {x y h} {
    foreach layer {metal3 via3 metal4 via4 metal5} {
        set e [expr {[string match via* $layer] ? $h - 0.2 : $h}]
        rect $layer [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
    }
}

# tracks: metal 2 along x at a fixed y, each one net; risers: metal 3 along y, one net each
proc track {key y} {
    global ty lo hi
    set ty($key) $y
    set lo($key) 1e9
    set hi($key) -1e9
}
proc reach {key x} {
    global lo hi
    if {$x < $lo($key)} { set lo($key) $x }
    if {$x > $hi($key)} { set hi($key) $x }
}
proc riser {net x} {
    global rx rlo rhi
    set rx($net) $x
    set rlo($net) 1e9
    set rhi($net) -1e9
}
proc rise {net y} {
    global rlo rhi
    if {$y < $rlo($net)} { set rlo($net) $y }
    if {$y > $rhi($net)} { set rhi($net) $y }
}

# metal 1 from y1 down or up to a track, with the via onto it
proc drop {x y1 key} {
    global ty
    set y $ty($key)
    if {$y < $y1} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] $y1
    } else {
        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y + 0.145}]
    }
    cut via1 $x $y
    reach $key $x
}

proc tap {type x1 y1 x2 y2} {
    rect ${type}d $x1 $y1 $x2 $y2
    rect ${type}c [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

# one row of single-finger devices, active tops at y0, gate contacts on top; each unit is
# {name w l drain source gate}, "-" makes a dummy tied to the rail and "tap" a well or substrate tie
# drains and sources drop to the tracks row,net,b under the row, gates rise to row,net,a above
proc row {rowname type x y0 units} {
    set rail [expr {$type eq "nmos" ? "vss" : "vdd"}]
    set tie [expr {$type eq "nmos" ? "ps" : "ns"}]
    set wmax 0
    foreach unit $units { if {[lindex $unit 0] ne "tap"} { set wmax [expr {max($wmax, [lindex $unit 1])}] } }
    set k 0
    foreach unit $units {
        lassign $unit name w l drain source gate
        if {$name eq "tap"} {
            tap $tie $x [expr {$y0 - $wmax}] [expr {$x + 0.3}] $y0
            drop [expr {$x + 0.15}] [expr {$y0 - $wmax}] $rowname,$rail,b
            set x [expr {$x + 0.9}]
            continue
        }
        if {$name eq "-"} {
            set name ${rowname}_dummy$k
            incr k
            lassign [list $rail $rail $rail] drain source gate
        }
        if {$type eq "nmos"} {
            box [um $x] [um [expr {$y0 - $w - 0.18}]] [um $x] [um [expr {$y0 - $w - 0.18}]]
        } else {
            box [um [expr {$x - 0.31}]] [um [expr {$y0 - $w - 0.31}]] [um [expr {$x - 0.31}]] [um [expr {$y0 - $w - 0.31}]]
        }
        magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 guard 0 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0
        set left [expr {$x + 0.15}]
        set right [expr {$x + $l + 0.53}]
        set middle [expr {$x + 0.34 + $l / 2.0}]
        if {[string match *_dummy* $name]} {
            # strips and gate contact shorted over the device
            rect metal1 [expr {$left - 0.13}] [expr {$y0 - 0.3}] [expr {$right + 0.13}] [expr {$y0 + 0.3}]
            drop $left [expr {$y0 - $w + 0.07}] $rowname,$rail,b
        } else {
            drop $left [expr {$y0 - 0.07}] $rowname,$drain,b
            drop $right [expr {$y0 - 0.07}] $rowname,$source,b
            drop $middle [expr {$y0 + 0.14}] $rowname,$gate,a
        }
        set x [expr {$x + $l + 0.68 + 0.6}]
    }
}

# tracks of the next row down, under the lowest track so far: nets over the row from the bottom
# up, then nets under it from the top down; returns the row's active top
proc tracks {rowname wmax above below} {
    global ybottom
    set y0 [expr {$ybottom - 0.6 * [llength $above] - 0.75}]
    set y [expr {$y0 + 0.75}]
    foreach net $above {
        track $rowname,$net,a $y
        set y [expr {$y + 0.6}]
    }
    set y [expr {$y0 - $wmax - 0.6}]
    foreach net $below {
        track $rowname,$net,b $y
        set y [expr {$y - 0.6}]
    }
    set ybottom $y
    return $y0
}

# series rppd units of length l at a pitch of 1.4 um, tops at ytop, joined head to head; the
# first unit's top is net1 and the last unit's free end net2, each dropped to a track of the bank
proc resistor {name x ytop l n net1 net2} {
    for {set k 0} {$k < $n} {incr k} {
        set cx [expr {$x + 1.4 * $k}]
        box [um [expr {$cx - 0.25}]] [um [expr {$ytop - $l - 0.71}]] [um [expr {$cx - 0.25}]] [um [expr {$ytop - $l - 0.71}]]
        magic::gencell sg13g2::rppd ${name}_$k w 0.5 l $l bar 0 guard 0 vias 0
        foreach y [list $ytop [expr {$ytop - $l - 0.56}]] {
            rect metal1 [expr {$cx - 0.23}] [expr {$y - 0.145}] [expr {$cx + 0.23}] [expr {$y + 0.145}]
        }
        set head [expr {$k % 2 ? $ytop - $l - 0.56 : $ytop}]
        if {$k > 0} { rect metal1 [expr {$cx - 1.63}] [expr {$head - 0.145}] [expr {$cx + 0.23}] [expr {$head + 0.145}] }
    }
    drop $x [expr {$ytop + 0.145}] bank,$net1,a
    set end [expr {$n % 2 ? $ytop - $l - 0.56 : $ytop}]
    if {$n % 2} {
        drop $cx [expr {$end - 0.145}] bank,$net2,b
    } else {
        drop $cx [expr {$end + 0.145}] bank,$net2,a
    }
}

# 2 x 2 cmim units centred at cx, cy; both columns are joined above the array, the bottom plates
# on metal 5 to a stack at the left and the top plates through TopVia1 to a metal 3 strap
proc caparray {name w cx cy} {
    box [um [expr {$cx + 0.3}]] [um [expr {$cy + 0.3}]] [um [expr {$cx + 0.3}]] [um [expr {$cy + 0.3}]]
    magic::gencell sg13g2::cap_cmim $name w $w l $w nx 2 ny 2
    set h [expr {$cy + $w + 1.5}]
    set t [expr {$w / 2.0 + 0.9}]
    rect metal5 [expr {$cx - $t - 4.0}] $h [expr {$cx + $t + 0.5}] [expr {$h + 0.75}]
    stack5 [expr {$cx - $t - 3.0}] [expr {$h + 0.6}] 0.6
    foreach side {-1 1} {
        set xt [expr {$cx + $side * $t}]
        rect metal6 [expr {$xt - 0.82}] [expr {$h + 0.3}] [expr {$xt + 0.82}] [expr {$h + 3.6}]
        rect metal5 [expr {$xt - 0.8}] [expr {$h + 1.2}] [expr {$xt + 0.8}] [expr {$h + 3.2}]
        rect via5 [expr {$xt - 0.5}] [expr {$h + 1.7}] [expr {$xt + 0.5}] [expr {$h + 2.7}]
        stack5 $xt [expr {$h + 2.2}] 0.6
    }
    rect metal3 [expr {$cx - $t - 0.6}] [expr {$h + 1.6}] [expr {$cx + $t + 0.6}] [expr {$h + 2.8}]
    return [list [expr {$cx - $t - 3.0}] [expr {$h + 0.6}] [expr {$cx + $t}] [expr {$h + 2.2}]]
}

cellname rename (UNNAMED) wl_regulator

# rows from the top: pmos on pbias, pmos cascodes, nmos mirror and sink, input pair and bias, tails
set xrow 1.5
set ybottom 150.0

# folding sources ABBA, the core's pmos mirror, second-stage load in two halves, sink reference
set yp1 [tracks p1 9 {pbias} {f1 vdd f2 pbias nbias gate sinkg}]
row p1 pmos $xrow $yp1 {
    {tap}
    {- 9 3} {m5a 9 3 f1 vdd pbias} {m6a 9 3 f2 vdd pbias} {m6b 9 3 f2 vdd pbias} {m5b 9 3 f1 vdd pbias} {- 9 3}
    {tap}
    {mb2 2.67 2 pbias vdd pbias} {mb4 2.67 2 nbias vdd pbias} {m12a 8 2 gate vdd pbias} {m12b 8 2 gate vdd pbias} {m17 2 2 sinkg vdd pbias}
    {tap}
}

# cascodes ABBA, the replica of the pass device, start-up
set yp2 [tracks p2 5 {pcasc gate st stb vss} {o1 f1 vdd f2 o2 rep stb gate st}]
row p2 pmos $xrow $yp2 {
    {tap}
    {- 4 0.35} {m7a 4 0.35 o1 f1 pcasc} {m8a 4 0.35 o2 f2 pcasc} {m8b 4 0.35 o2 f2 pcasc} {m7b 4 0.35 o1 f1 pcasc} {- 4 0.35}
    {tap}
    {m14 3 0.13 rep vdd gate} {ms4 2 0.13 gate vdd stb}
    {tap}
    {ms5 0.5 0.13 stb vdd st} {ms8 2 2 vdd vdd st} {ms1 0.15 10 st vdd vss}
    {tap}
}
set ywell [expr {$ybottom + 0.3}]

# mirror ABBA, second stage, sink mirror and sink, start-up
set ybottom [expr {$ybottom - 1.0}]
set yn1 [tracks n1 2 {o1 o2 rep sinkg st} {o1 vss o2 gate rep sinkg vwl pbias stb}]
row n1 nmos $xrow $yn1 {
    {tap}
    {- 0.5 1} {m9a 0.5 1 o1 vss o1} {m10a 0.5 1 o2 vss o1} {m10b 0.5 1 o2 vss o1} {m9b 0.5 1 o1 vss o1} {- 0.5 1}
    {tap}
    {m11 2.5 0.5 gate vss o2} {ms7 1 0.13 o2 vss st} {m15 1 1 rep vss rep} {m16 1 1 sinkg vss rep} {m18 1 0.5 vwl vss sinkg}
    {tap}
    {ms3 0.3 1 pbias vss st} {ms6 0.5 0.13 stb vss st}
    {tap}
}

# input pair ABBA, the constant-gm core in units of the tails (one against four, the one in the middle), start-up sense
set yn2 [tracks n2 6 {vdac nbias vfb} {f1 s1 vss f2 s2 nbias pcasc nrs st}]
row n2 nmos $xrow $yn2 {
    {tap}
    {- 6 1} {m1a 6 1 f1 s1 vdac} {m2a 6 1 f2 s2 vfb} {m2b 6 1 f2 s2 vfb} {m1b 6 1 f1 s1 vdac} {- 6 1}
    {tap}
    {mn2a 4.5 6 pcasc nrs nbias} {mn2b 4.5 6 pcasc nrs nbias} {mb1a 4.5 6 nbias vss nbias}
    {mn2c 4.5 6 pcasc nrs nbias} {mn2d 4.5 6 pcasc nrs nbias} {ms2 4.5 6 st vss nbias}
    {tap}
}

# split tails ABBA
set yn3 [tracks n3 6 {nbias} {s1 vss s2}]
row n3 nmos $xrow $yn3 {
    {tap}
    {- 4.5 6} {m3a 4.5 6 s1 vss nbias} {m4a 4.5 6 s2 vss nbias} {m4b 4.5 6 s2 vss nbias} {m3b 4.5 6 s1 vss nbias} {- 4.5 6}
    {tap}
}

# wells of the pmos rows
rect nwell 0.5 $ywell 60.0 [expr {$yp1 + 2.0}]

# resistor bank under the rows: cascode drop, core resistor, degeneration, zero and bleed
set ybank 76.0
set y [expr {$ybank + 5.0}]
foreach net {vwl o2 nz s2 s1 pbias nrs} {
    track bank,$net,a $y
    set y [expr {$y - 0.6}]
}
track bank,pcasc,b [expr {$ybank - 23.0}]
track bank,vss,b [expr {$ybank - 23.6}]
set xbank 2.0
resistor rc $xbank $ybank 20 3 pbias pcasc
resistor rs [expr {$xbank + 1.4 * 3}] $ybank 15 3 nrs vss
resistor rd [expr {$xbank + 1.4 * 6}] $ybank 9.4 2 s1 s2
resistor rz [expr {$xbank + 1.4 * 8}] $ybank 12.55 2 nz o2
resistor rl [expr {$xbank + 1.4 * 10}] $ybank 13 3 vwl vss

# compensation and load capacitors, top plates to gate and vwl
lassign [caparray cc 20.6 22.3 21.0] xcc ycc xcct ycct
lassign [caparray cl 18.25 67.5 21.0] xcl ycl xclt yclt

# pass device beside the bank, close to the gate riser: fingers in one row, gate fed from both
# ends, 0.8 um straps that drop well under 1 mV at 60 uA
set xmp 40.0
set ymp 62.0
set wmp 3.0
track mp,gate,a [expr {$ymp + 0.75}]
track mp,vdd,b [expr {$ymp - $wmp - 1.0}]
track mp,vwl,b [expr {$ymp - $wmp - 2.2}]
set tw(mp,vdd,b) 0.8
set tw(mp,vwl,b) 0.8
box [um [expr {$xmp - 0.31}]] [um [expr {$ymp - $wmp - 0.31}]] [um [expr {$xmp - 0.31}]] [um [expr {$ymp - $wmp - 0.31}]]
magic::gencell sg13g2::sg13_lv_pmos mp w $wmp l 0.13 nf 8 guard 0 topc 1 botc 0 conn_gates 1 \
    viasrc 0 viadrn 0 viagate 0
for {set j 0} {$j <= 8} {incr j} {
    set xs [expr {$xmp + 0.15 + 0.51 * $j}]
    drop $xs [expr {$ymp - 0.07}] mp,[expr {$j % 2 ? "vdd" : "vwl"}],b
}
foreach j {0 8} { drop [expr {$xmp + 0.15 + 0.51 * $j}] [expr {$ymp + 0.14}] mp,gate,a }
tap ns [expr {$xmp + 5.0}] [expr {$ymp - $wmp}] [expr {$xmp + 5.3}] $ymp
drop [expr {$xmp + 5.15}] [expr {$ymp - $wmp}] mp,vdd,b
rect nwell [expr {$xmp - 0.6}] [expr {$ymp - $wmp - 0.5}] [expr {$xmp + 5.9}] [expr {$ymp + 0.5}]

# risers: the amplifier's own nets just right of the matched groups, 1.2 um apart against
# coupling, then bias, supply and the inputs in a channel on the right
set k 0
foreach net {f1 o1 s1 gate s2 o2 f2 rep sinkg} {
    riser $net [expr {29.0 + 1.2 * $k}]
    incr k
}
set k 0
foreach net {vdd vdac pbias pcasc vfb nbias nrs st stb} {
    riser $net [expr {62.0 + 0.9 * $k}]
    incr k
}
riser nz $xcc
rise nz $ycc
rise gate $ycct
riser vss $xcl
rise vss $ycl
riser vwl $xclt
rise vwl $yclt

# tracks run out to their net's riser
foreach key [array names ty] {
    set net [lindex [split $key ,] 1]
    if {$lo($key) > $hi($key)} { continue }
    if {[info exists rx($net)]} {
        reach $key $rx($net)
        cut via2 $rx($net) $ty($key)
        rise $net $ty($key)
    }
    set half [expr {[info exists tw($key)] ? $tw($key) / 2.0 : 0.15}]
    rect metal2 [expr {$lo($key) - 0.145}] [expr {$ty($key) - $half}] [expr {$hi($key) + 0.145}] [expr {$ty($key) + $half}]
}
foreach net [array names rx] {
    if {$rlo($net) > $rhi($net)} { continue }
    rect metal3 [expr {$rx($net) - 0.15}] [expr {$rlo($net) - 0.25}] [expr {$rx($net) + 0.15}] [expr {$rhi($net) + 0.25}]
}

# vwl from the pass device down to the load capacitor on wide metal 3
rect metal3 [expr {$rx(vwl) - 0.6}] $yclt [expr {$rx(vwl) + 0.6}] $ty(mp,vwl,b)

# ports at the top ends of their risers
foreach net {vdd vss vdac vfb vwl} {
    pin $net metal3 [expr {$rx($net) - 0.15}] [expr {$rhi($net) - 0.25}] [expr {$rx($net) + 0.15}] [expr {$rhi($net) + 0.25}]
}

select top cell
gds write wl_regulator
quit -noprompt
