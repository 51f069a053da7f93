# nildar core layout: the driver and the clamp array as two cells, the kit's device generators placed
# and strapped. run in build/layout (make layout); units are um, each cell's origin its transistor's centre.

proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a band of width w along the rectangle of centre (cx, cy) and half sizes a, b (to the band's centre line)
proc band {layer cx cy a b w} {
    set h [expr {$w / 2.0}]
    set x1 [expr {$cx - $a}]; set x2 [expr {$cx + $a}]
    set y1 [expr {$cy - $b}]; set y2 [expr {$cy + $b}]
    r $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    r $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    r $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    r $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# tap ring on met1: p+ in the substrate, or n+ in its own n-well; mvp and mvn are the thick-oxide
# forms, whose n-well is wider so that its edge keeps the hv well's 2.0 um from a neighbour's
proc tapring {type cx cy a b} {
    set pre [expr {[string match mv* $type] ? "mv" : ""}]
    if {$type in {p mvp}} {
        band ${pre}psd $cx $cy $a $b 1.0
        band ${pre}psc $cx $cy $a $b 0.5
    } else {
        band nwell $cx $cy $a $b [expr {$pre eq "mv" ? 2.5 : 2.0}]
        band ${pre}nsd $cx $cy $a $b 1.0
        band ${pre}nsc $cx $cy $a $b 0.5
    }
    band li $cx $cy $a $b 0.7
    band m1 $cx $cy $a $b 1.0
    band mcon $cx $cy $a $b 0.5
}

# a kit device from its generator, its origin at (x, y), turned by orient degrees
proc place {dev orient x y args} {
    set cell [magic::gencell_makecell sky130::$dev {*}$args]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

proc pin {name layer x1 y1 x2 y2 {class ""} {use ""}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
    if {$class ne ""} {port class $class; port use $use}
}

# ---- clamp: 300 fingers of 20/0.18 um in one row, strips 0.48 um apart; the even ones (ends too) are sources
load nildar_clamp
place sky130_fd_pr__nfet_01v8 0 0 0 w 20 l 0.18 nf 300 guard 0
set xe 72.6
# gate straps above and below the row, joined at both ends
r m1 -73.2 10.16 73.2 10.75
r m1 -73.2 -10.75 73.2 -10.16
r m1 -73.2 -10.75 -$xe 10.75
r m1 $xe -10.75 73.2 10.75
# vss bar (met2 to met4) over the p+ ring's lower side; vdd plate (met3) over the row, vdd bar above it
r m2 -79 -17 79 -10.25
r m3 -79 -17 79 -10.65
r m4 -79 -17 79 -10.65
r m3 -$xe -10.05 $xe 17
r m3 -79 11 79 17
r m4 -79 11 79 17
# gate lead out to the left on met2
r m2 -82 -0.5 -$xe 0.5
tapring p 0 0 74.7 12.0
tapring n 0 0 77.7 15.0
for {set k 0} {$k <= 300} {incr k} {
    set x [expr {($k - 150) * 0.48}]
    if {$k % 2 == 0} {
        # source: met2 strap down into the vss bar
        r m2 [expr {$x - 0.19}] -10.25 [expr {$x + 0.19}] 10.0
        r m1 [expr {$x - 0.13}] -10.0 [expr {$x + 0.13}] 10.0
        r via1 [expr {$x - 0.13}] -9.95 [expr {$x + 0.13}] 9.95
    } else {
        # drain: met2 and a via stack up to the vdd plate
        r m2 [expr {$x - 0.14}] -9.6 [expr {$x + 0.14}] 9.95
        r m1 [expr {$x - 0.14}] -10.0 [expr {$x + 0.14}] 10.0
        r via1 [expr {$x - 0.14}] -9.55 [expr {$x + 0.14}] 9.9
        r via2 [expr {$x - 0.14}] -9.55 [expr {$x + 0.14}] 9.9
    }
}
r via1 -73.2 -0.25 -$xe 0.25
r via1 -74.5 -12.45 74.5 -11.55
r via2 -78.7 -16.8 78.7 -10.85
r via3 -78.7 -16.8 78.7 -10.85
r via1 -77 14.55 77 15.45
r via2 -77 14.55 77 15.45
r via3 -78.7 11.2 78.7 16.8
pin VDD m4 -70 13 70 16
pin VSS m4 -70 -16 70 -13
pin GATE m2 -82 -0.5 -81 0.5

# ---- driver: m_f 8 x 10/0.15 um, strips 0.48 um apart (even: source on gate; odd: drain on vdd);
# r_pd folded in two segments of 69.51 um: 0.7 % less drawn length than one of 140 um pays for the
# second head, the same resistance within 0.04 % over process and -40 to 105 c
load nildar_driver
place sky130_fd_pr__nfet_01v8 0 0 0 w 10 l 0.15 nf 8 guard 0
# gate straps joined on the left, trig lead out on met2; vdd bar above, gate bar below
r m1 -2.7 5.16 2.4 5.75
r m1 -2.7 -5.75 2.4 -5.16
r m1 -2.7 -5.75 -2.3 5.75
r m2 -6.5 -0.3 -2.3 0.3
r m2 -2.5 6.0 2.5 8.0
r m2 -2.5 -8.0 2.5 -6.0
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {($k - 4) * 0.48}]
    if {$k % 2 == 0} {
        r m2 [expr {$x - 0.17}] -7.0 [expr {$x + 0.17}] 5.0
    } else {
        r m2 [expr {$x - 0.17}] -5.0 [expr {$x + 0.17}] 7.0
    }
    r m1 [expr {$x - 0.13}] -5.0 [expr {$x + 0.13}] 5.0
    r via1 [expr {$x - 0.13}] -4.95 [expr {$x + 0.13}] 4.95
}
r via1 -2.7 -0.25 -2.3 0.25
# r_pd below m_f, turned to run along x: upper segment from the gate bar, lower one to the ring;
# the ring follows the segment length rl
set rl 69.51
set h [expr {$rl / 2.0}]
set xr [expr {$h - 0.455}]
set yr -10.0
place sky130_fd_pr__res_high_po_0p35 90 $xr $yr l $rl nx 2 guard 0
r m1 [expr {$xr + $h - 0.055}] [expr {$yr - 0.54}] [expr {$xr + $h + 2.05}] [expr {$yr + 0.54}]
r m2 -2.0 -9.76 -0.9 -6.0
r via1 -2.0 [expr {$yr + 0.285}] -0.9 [expr {$yr + 0.545}]
r m1 -2.0 -12.0 -0.9 [expr {$yr - 0.29}]
tapring p [expr {$h - 0.505}] -1.5 [expr {$h + 3.495}] 10.5
# m_d, 2 x 10/0.15 um lvt right of m_f: middle strip drain and both gates on the gate bar, outer
# strips (source) joined on met2 above and taken to the trig lead on met3 over m_f
set xd 6.0
place sky130_fd_pr__nfet_01v8_lvt 0 $xd 0 w 10 l 0.15 nf 2 guard 0
r m1 [expr {$xd - 0.2}] -5.39 [expr {$xd + 0.13}] -5.0
r m1 [expr {$xd - 0.13}] 5.0 [expr {$xd + 0.2}] 5.39
foreach k {-1 0 1} {
    set x [expr {$xd + $k * 0.48}]
    r m1 [expr {$x - 0.13}] -5.0 [expr {$x + 0.13}] 5.0
    r via1 [expr {$x - 0.13}] -4.95 [expr {$x + 0.13}] 4.95
    if {$k == 0} {
        r m2 [expr {$x - 0.17}] -7.0 [expr {$x + 0.17}] 5.1
    } else {
        r m2 [expr {$x - 0.17}] -5.1 [expr {$x + 0.17}] 6.45
    }
}
r m2 2.0 -8.0 [expr {$xd + 0.3}] -6.0
r m2 [expr {$xd - 0.65}] 5.55 [expr {$xd + 0.65}] 6.45
r via2 [expr {$xd - 0.3}] 5.7 [expr {$xd + 0.3}] 6.3
r m3 -5.5 5.6 [expr {$xd + 0.45}] 6.4
r m3 -5.5 -0.4 -4.9 6.4
r via2 -5.45 -0.25 -4.95 0.25
pin VDD m2 -2.5 6.0 2.5 8.0
pin GATE m2 -2.5 -8.0 2.5 -6.0
pin TRIG m2 -6.5 -0.3 -6.0 0.3
pin VSS m1 0 -12.5 60 -11.5

# ---- nildar_rc_detector: the two mim units side by side on the right; the chain's 17 units and a dummy at
# each end in one row of res_high_po 0.69 x 12.15 um left of them; s0..s2 stacked at the row's left.
# row (19 units, 1.17 um pitch): d f f f f f t2 t2 t1 t0 t1 t2 t2 f f f f f d, each segment split
# about the centre so that a gradient along the row leaves r(code) / r(4) unchanged to first order.
# tracks run on met2 along x, risers on met1 along y, so any two cross.
load nildar_rc_detector
set pitch 1.17
set xrow 8.6
set yrow 2.0
set ytop [expr {$yrow + 7.07}]
set ybottom [expr {$yrow - 7.07}]
set t1 11.0
set t2 12.0
set t3 13.0
set b1 -7.0
set b2 -8.0
proc ux {k} { return [expr {$::xrow + $k * $::pitch}] }

# via1 with its met1 and met2 pads
proc via1 {x y} {
    r m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc riser {x y1 y2} { r m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }
proc track {x1 x2 y} { r m2 [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}] }

# resistor row
place sky130_fd_pr__res_high_po_0p69 0 [ux 9] $yrow l 12.15 nx 19 guard 0

# chain: trig on 17 top, five fixed units to 13, t5 below the row to 5, five more to n3 on 1 top;
# n3 to 6 top, 6-7 below, s4b over to 12, 12-11 below, n2 on 11-10 top, s2a under 9 to 8, n1 on
# 8-9 top, 9 bottom to vss
foreach {k y} [list 15 $ytop 13 $ytop 4 $ytop 2 $ytop 8 $ytop 10 $ytop 16 $ybottom 14 $ybottom 3 $ybottom 1 $ybottom 6 $ybottom 11 $ybottom] {
    r m1 [expr {[ux $k] - 0.295}] [expr {$y - 0.6}] [expr {[ux [expr {$k + 1}]] + 0.295}] [expr {$y + 0.6}]
}
foreach {k y} [list 1 $t1 6 $t1 7 $t1 12 $t1 17 $t1 8 $t2 11 $t3] {
    riser [ux $k] $ytop [expr {$y + 0.2}]
    via1 [ux $k] $y
}
foreach {k y} [list 8 $b1 10 $b1 5 $b2 13 $b2] {
    riser [ux $k] [expr {$y - 0.2}] $ybottom
    via1 [ux $k] $y
}
track [ux 7] [ux 12] $t1
track [ux 8] [ux 10] $b1
track [ux 5] [ux 13] $b2

# dummies: both heads to the ring; t0's lower head to the ring
foreach k {0 18} {
    riser [ux $k] $ytop 16.6
    riser [ux $k] -15.6 $ybottom
}
riser [ux 9] -15.6 $ybottom

# switches, trim0 lowest; each one's outer strips (source) go down to the bar below and its middle
# strip (drain) up to the bar above: vss, n1, n2, n3. gates strapped in met1, lead out to the left
set xs 3.5
set ys {-12.0 -4.6 2.8}
foreach y $ys {
    place sky130_fd_pr__nfet_01v8 0 $xs $y w 5 l 0.15 nf 2 guard 0
    r m1 [expr {$xs - 1.4}] [expr {$y + 2.66}] [expr {$xs + 0.45}] [expr {$y + 3.06}]
    r m1 [expr {$xs - 1.4}] [expr {$y - 3.06}] [expr {$xs + 0.45}] [expr {$y - 2.66}]
    r m1 [expr {$xs - 1.4}] [expr {$y - 3.06}] [expr {$xs - 1.0}] [expr {$y + 3.06}]
    r via1 [expr {$xs - 1.33}] [expr {$y - 0.13}] [expr {$xs - 1.07}] [expr {$y + 0.13}]
    foreach k {-1 0 1} {
        set x [expr {$xs + $k * 0.48}]
        r m1 [expr {$x - 0.13}] [expr {$y - 2.5}] [expr {$x + 0.13}] [expr {$y + 2.5}]
        r via1 [expr {$x - 0.13}] [expr {$y - 2.45}] [expr {$x + 0.13}] [expr {$y + 2.45}]
        if {$k == 0} {
            r m2 [expr {$x - 0.17}] [expr {$y - 2.5}] [expr {$x + 0.17}] [expr {$y + 3.3}]
        } else {
            r m2 [expr {$x - 0.17}] [expr {$y - 3.3}] [expr {$x + 0.17}] [expr {$y + 2.5}]
        }
    }
}
r m2 [expr {$xs - 0.8}] -16.5 [expr {$xs + 0.8}] -15.3

# n1, n2 and n3 bars between and above the switches, each up a riser to its track
foreach {y x t top} [list -8.3 7.1 $t2 [ux 8] -0.9 6.1 $t3 [ux 11] 6.5 5.1 $t1 [ux 6]] {
    r m2 [expr {$xs - 0.8}] [expr {$y - 0.4}] [expr {$x + 0.25}] [expr {$y + 0.4}]
    via1 $x $y
    riser $x $y [expr {$t + 0.2}]
    via1 $x $t
    track $x $top $t
}
track [ux 1] [ux 6] $t1

# mim units, the first mirrored so that both bottom-plate via strips sit outside and the top plates
# face each other; joined on met4 over the gap, down to trig's met2 through a met3 island
set xm1 47.0
set xm2 82.4
set xisland [expr {($xm1 + $xm2) / 2.0}]
set width [expr {$xm2 + 17.5}]
place sky130_fd_pr__cap_mim_m3_1 h $xm1 0 w 30 l 30
place sky130_fd_pr__cap_mim_m3_1 0 $xm2 0 w 30 l 30
r m4 [expr {$xm1 + 15.3}] 8.0 [expr {$xm2 - 15.3}] 14.0
foreach layer {m2 m3} { r $layer [expr {$xisland - 0.5}] 10.4 [expr {$xisland + 0.5}] 11.6 }
foreach layer {via2 via3} { r $layer [expr {$xisland - 0.25}] 10.75 [expr {$xisland + 0.25}] 11.25 }
track [ux 17] [expr {$width - 0.25}] $t1

# vdd: the bottom plates' met3 up to the top edge
r m3 [expr {$xm1 - 15.93}] 14.0 [expr {$xm2 + 15.93}] 17.5

# trim leads to the left edge; p+ ring with the vss bar over its lower side
foreach y $ys { r m2 0 [expr {$y - 0.25}] [expr {$xs - 1.0}] [expr {$y + 0.25}] }
tapring p [expr {$width / 2.0}] 0.5 [expr {$width / 2.0 - 0.5}] 16.5
r m2 0 -16.5 $width -15.5
r via1 0.3 -16.3 [expr {$width - 0.3}] -15.7

# ports in the schematic's order; trimN labels the lead of sN
pin VDD m3 [expr {$xm1 - 15.93}] 16.5 [expr {$xm2 + 15.93}] 17.5
pin VSS m2 0 -16.5 $width -15.5
pin TRIG m2 [expr {$width - 0.5}] [expr {$t1 - 0.25}] $width [expr {$t1 + 0.25}]
foreach {name k} {TRIM2 2 TRIM1 1 TRIM0 0} {
    set y [lindex $ys $k]
    pin $name m2 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}]
}

# ---- nildar_3v3_rc_detector: s0..s2 stacked at the left, the chain's row of 19 res_high_po 0.69 x 5.55 um
# in the 1.8 v cell's order and routing, then c1 and c2 side by side in one n-well on trig; mv p+ ring on vss
load nildar_3v3_rc_detector
set pitch 1.17
set xrow 12.2
set yrow 2.0
set ytop [expr {$yrow + 3.77}]
set ybottom [expr {$yrow - 3.77}]
set t1 7.7
set t2 8.7
set t3 9.7
set b1 -3.7
set b2 -4.7

# resistor row
place sky130_fd_pr__res_high_po_0p69 0 [ux 9] $yrow l 5.55 nx 19 guard 0

# chain, as in rc_detector
foreach {k y} [list 15 $ytop 13 $ytop 4 $ytop 2 $ytop 8 $ytop 10 $ytop 16 $ybottom 14 $ybottom 3 $ybottom 1 $ybottom 6 $ybottom 11 $ybottom] {
    r m1 [expr {[ux $k] - 0.295}] [expr {$y - 0.6}] [expr {[ux [expr {$k + 1}]] + 0.295}] [expr {$y + 0.6}]
}
foreach {k y} [list 1 $t1 6 $t1 7 $t1 12 $t1 17 $t1 8 $t2 11 $t3] {
    riser [ux $k] $ytop [expr {$y + 0.2}]
    via1 [ux $k] $y
}
foreach {k y} [list 8 $b1 10 $b1 5 $b2 13 $b2] {
    riser [ux $k] [expr {$y - 0.2}] $ybottom
    via1 [ux $k] $y
}
track [ux 7] [ux 12] $t1
track [ux 8] [ux 10] $b1
track [ux 5] [ux 13] $b2

# dummies: both heads to the ring; t0's lower head to the ring
foreach k {0 18} {
    riser [ux $k] $ytop 16.05
    riser [ux $k] -15.55 $ybottom
}
riser [ux 9] -15.55 $ybottom

# switches, trim0 lowest, 8 fingers of 7/0.5 um; even strips (source) down to the bar below, odd
# strips (drain) up to the bar above: vss, n1, n2, n3. gates strapped in met1, lead out to the left
set xs 5.5
set ys {-10.8 -2.2 6.4}
foreach y $ys {
    place sky130_fd_pr__nfet_g5v0d10v5 0 $xs $y w 7 l 0.5 nf 8 guard 0
    r m1 [expr {$xs - 3.95}] [expr {$y + 3.66}] [expr {$xs + 3.0}] [expr {$y + 4.06}]
    r m1 [expr {$xs - 3.95}] [expr {$y - 4.06}] [expr {$xs + 3.0}] [expr {$y - 3.66}]
    r m1 [expr {$xs - 3.95}] [expr {$y - 4.06}] [expr {$xs - 3.55}] [expr {$y + 4.06}]
    r via1 [expr {$xs - 3.88}] [expr {$y - 0.13}] [expr {$xs - 3.62}] [expr {$y + 0.13}]
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$xs + ($k - 4) * 0.79}]
        r m1 [expr {$x - 0.13}] [expr {$y - 3.5}] [expr {$x + 0.13}] [expr {$y + 3.5}]
        r via1 [expr {$x - 0.13}] [expr {$y - 3.45}] [expr {$x + 0.13}] [expr {$y + 3.45}]
        if {$k % 2} {
            r m2 [expr {$x - 0.17}] [expr {$y - 3.45}] [expr {$x + 0.17}] [expr {$y + 4.3}]
        } else {
            r m2 [expr {$x - 0.17}] [expr {$y - 4.3}] [expr {$x + 0.17}] [expr {$y + 3.45}]
        }
    }
}
r m2 [expr {$xs - 3.4}] -16.55 [expr {$xs + 3.4}] [expr {[lindex $ys 0] - 3.9}]

# n1, n2 and n3 bars between and above the switches, each up a riser to its track
foreach {y x t top} [list -6.5 11.2 $t2 [ux 8] 2.1 10.4 $t3 [ux 11] 10.7 9.6 $t1 [ux 6]] {
    r m2 [expr {$xs - 3.4}] [expr {$y - 0.4}] [expr {$x + 0.25}] [expr {$y + 0.4}]
    via1 $x $y
    riser $x $y $t
    via1 $x $t
    track $x $top $t
}
track [ux 1] [ux 6] $t1

# c1 and c2, gate contacts on top only: the strips run down into the n-well ring's lower side
# (trig), the gates join in one met1 strap, up on met2 and met3 to the vdd bar
set xc1 62.755
set xc2 [expr {$xc1 + 51.61}]
foreach x [list $xc1 $xc2] {
    place sky130_fd_pr__pfet_g5v0d10v5 0 $x 0 w 24.4 l 6 nf 8 guard 0 botc 0
    for {set k 0} {$k <= 8} {incr k} {
        set xk [expr {$x + ($k - 4) * 6.29}]
        r m1 [expr {$xk - 0.13}] -13.3 [expr {$xk + 0.13}] 12.02
    }
}
r m1 [expr {$xc1 - 25.0}] 12.225 [expr {$xc2 + 25.0}] 12.72
r via1 [expr {$xc1 - 24.9}] 12.34 [expr {$xc2 + 24.9}] 12.6
r m2 [expr {$xc1 - 25.0}] 12.22 [expr {$xc2 + 25.0}] 17.05
r via2 [expr {$xc1 - 24.8}] 14.6 [expr {$xc2 + 24.8}] 16.85
r m3 [expr {$xc1 - 25.0}] 14.4 [expr {$xc2 + 25.0}] 17.05

# n-well on trig with its mv n+ ring, its edge 2.0 um inside the cell's so that no neighbour's well comes
# nearer (nwell.8); trig from the row's unit 17 on t1, out to the right edge
set xwl [expr {$xc1 - 26.405}]
set xwr [expr {$xc2 + 26.405}]
set width [expr {$xwr + 3.25}]
r nwell [expr {$xwl - 1.25}] -14.55 [expr {$xwr + 1.25}] 15.05
tapring mvn [expr {($xwl + $xwr) / 2.0}] 0.25 [expr {($xwr - $xwl) / 2.0}] 13.55
track [ux 17] $xwl $t1
via1 $xwl $t1
via1 $xwr 0
track $xwr [expr {$width - 0.25}] 0

# trim leads to the left edge; mv p+ ring with the vss bar over its lower side
foreach y $ys { r m2 0 [expr {$y - 0.25}] [expr {$xs - 3.55}] [expr {$y + 0.25}] }
tapring mvp [expr {$width / 2.0}] 0.25 [expr {$width / 2.0 - 0.5}] 16.3
r m2 0 -16.55 $width -15.55
r via1 0.3 -16.35 [expr {$width - 0.3}] -15.75

# ports in the schematic's order; trimN labels the lead of sN
pin VDD m3 [expr {$xc1 - 25.0}] 16.05 [expr {$xc2 + 25.0}] 17.05
pin VSS m2 0 -16.55 $width -15.55
pin TRIG m2 [expr {$width - 0.5}] -0.25 $width 0.25
foreach {name k} {TRIM2 2 TRIM1 1 TRIM0 0} {
    set y [lindex $ys $k]
    pin $name m2 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}]
}

# ---- nildar_3v3_clamp: 240 fingers of 50/0.5 um in one row of eight devices of 30, strips 0.79 um
# apart; the even ones (ends too) are sources. a 50 um strip's middle lies 25 um from the ring, so a
# p+ column between the devices keeps every n+ point within lu.2's 15 um of a tap
load nildar_3v3_clamp
set device_pitch 27.23
set xe 107.8
for {set g 0} {$g < 8} {incr g} {
    place sky130_fd_pr__nfet_g5v0d10v5 0 [expr {($g - 3.5) * $device_pitch}] 0 w 50 l 0.5 nf 30 guard 0
}
# gate straps above and below the row, joined at both ends
r m1 -108.4 25.16 108.4 25.75
r m1 -108.4 -25.75 108.4 -25.16
r m1 -108.4 -25.75 -$xe 25.75
r m1 $xe -25.75 108.4 25.75
# vss bar (met2 to met4) over the p+ ring's lower side; vdd plate (met3) over the row, vdd bar above it
r m2 -114 -32 114 -25.25
r m3 -114 -32 114 -25.65
r m4 -114 -32 114 -25.65
r m3 -$xe -25.05 $xe 32
r m3 -114 26 114 32
r m4 -114 26 114 32
# gate lead out to the left on met2
r m2 -117 -0.5 -$xe 0.5
tapring mvp 0 0 109.4 27.0
tapring mvn 0 0 112.4 30.0
for {set g 0} {$g < 8} {incr g} {
    for {set k 0} {$k <= 30} {incr k} {
        set x [expr {($g - 3.5) * $device_pitch + ($k - 15) * 0.79}]
        if {$k % 2 == 0} {
            # source: two via1 columns to a wide met2 strap down into the vss bar, since the far end
            # of a 50 um strip sets the vss bus
            r m2 [expr {$x - 0.46}] -25.25 [expr {$x + 0.46}] 25.0
            r m1 [expr {$x - 0.29}] -25.0 [expr {$x + 0.29}] 25.0
            r via1 [expr {$x - 0.29}] -24.95 [expr {$x + 0.29}] 24.95
        } else {
            # drain: met2 and a via stack up to the vdd plate
            r m2 [expr {$x - 0.15}] -24.6 [expr {$x + 0.15}] 24.95
            r m1 [expr {$x - 0.15}] -25.0 [expr {$x + 0.15}] 25.0
            r via1 [expr {$x - 0.15}] -24.55 [expr {$x + 0.15}] 24.9
            r via2 [expr {$x - 0.15}] -24.55 [expr {$x + 0.15}] 24.9
        }
    }
}
# p+ columns between the devices, strapped down into the vss bar like a source
for {set g 0} {$g < 7} {incr g} {
    set x [expr {($g - 3) * $device_pitch}]
    r mvpsd [expr {$x - 0.5}] -25.0 [expr {$x + 0.5}] 25.0
    r li [expr {$x - 0.35}] -24.9 [expr {$x + 0.35}] 24.9
    r m1 [expr {$x - 0.5}] -25.0 [expr {$x + 0.5}] 25.0
    r m2 [expr {$x - 0.5}] -25.25 [expr {$x + 0.5}] 25.0
    r mvpsc [expr {$x - 0.25}] -24.75 [expr {$x + 0.25}] 24.75
    r mcon [expr {$x - 0.25}] -24.75 [expr {$x + 0.25}] 24.75
    r via1 [expr {$x - 0.29}] -24.95 [expr {$x + 0.29}] 24.95
}
r via1 -108.4 -0.25 -$xe 0.25
r via1 -108.9 -27.45 108.9 -26.55
r via2 -113.7 -31.8 113.7 -25.85
r via3 -113.7 -31.8 113.7 -25.85
r via1 -111.4 29.55 111.4 30.45
r via2 -111.4 29.55 111.4 30.45
r via3 -113.7 26.2 113.7 31.8
pin VDD m4 -114 26 114 32
pin VSS m4 -114 -32 114 -25.65
pin GATE m2 -117 -0.5 -116 0.5

# ---- nildar_3v3_driver: m_f 20 x 20/0.5 um, strips 0.79 um apart (even: drain on vdd; odd: source on
# gate, so gate has the ten inner strips); m_d 2 x 10/0.5 um left of m_f; r_pd straight up the ring's
# right side; c_h right of the p+ ring in its own n-well ring, as two columns of 2 x 4 x 24.4/6 um
# either side of an n-tap strip that keeps every p+ strip within 15 um of a tap (lu.3)
load nildar_3v3_driver
place sky130_fd_pr__nfet_g5v0d10v5 0 0 0 w 20 l 0.5 nf 20 guard 0
# gate straps joined on the left; vdd bar above, gate bar below over the ring's lower side
r m1 -8.65 10.16 7.8 10.75
r m1 -8.65 -10.75 7.8 -10.16
r m1 -8.65 -10.75 -8.2 10.75
r m2 -8.1 11.0 8.1 13.0
r m2 -10.7 -12.3 11.85 -10.9
for {set k 0} {$k <= 20} {incr k} {
    set x [expr {($k - 10) * 0.79}]
    if {$k % 2 == 0} {
        r m2 [expr {$x - 0.2}] -10.0 [expr {$x + 0.2}] 11.5
    } else {
        r m2 [expr {$x - 0.2}] -11.0 [expr {$x + 0.2}] 10.0
    }
    r m1 [expr {$x - 0.13}] -10.0 [expr {$x + 0.13}] 10.0
    r via1 [expr {$x - 0.13}] -9.95 [expr {$x + 0.13}] 9.95
}

# m_d: outer strips and both gates joined below and dropped to the gate bar, middle strip on the
# trig lead, which runs on to m_f's gate straps
set xd -10.1
place sky130_fd_pr__nfet_g5v0d10v5 0 $xd 0 w 10 l 0.5 nf 2 guard 0
r m1 [expr {$xd - 0.92}] -6.2 [expr {$xd + 0.92}] -5.16
foreach k {-1 0 1} {
    set x [expr {$xd + $k * 0.79}]
    r m1 [expr {$x - 0.13}] [expr {$k == 0 ? -5.0 : -5.16}] [expr {$x + 0.13}] 5.0
}
r via1 [expr {$xd - 0.5}] -6.1 [expr {$xd + 0.5}] -5.7
r m2 [expr {$xd - 0.6}] -12.3 [expr {$xd + 0.6}] -5.6
r via1 [expr {$xd - 0.13}] -0.25 [expr {$xd + 0.13}] 0.25
r m2 -13.95 -0.3 -8.26 0.3
r via1 -8.58 -0.25 -8.32 0.25

# r_pd: lower head up from the gate bar, upper head to the ring
set rl 39.5
place sky130_fd_pr__res_high_po_0p35 0 9.1 [expr {12.8 - (43 - $rl) / 2.0}] l $rl guard 0
r m1 8.8 -10.75 9.4 -8.645
r via1 8.97 -10.6 9.23 -8.8
r m2 8.8 -12.3 9.4 -8.75
r m1 8.975 [expr {36.3 - (43 - $rl)}] 9.225 40.0

# c_h: each column's gates joined by a met1 bar between its two rows, the bars fed on met2 from a gate
# riser over the rings; source and drain strips up and down to the n-well ring's sides
set xc 39.15
set yc 14.3
set d 13.395
r nwell [expr {$xc - 26.95}] [expr {$yc - 26.1}] [expr {$xc + 26.95}] [expr {$yc + 26.1}]
foreach c {-1 1} {
    place sky130_fd_pr__pfet_g5v0d10v5 0 [expr {$xc + $c * $d}] $yc w 24.4 l 6 nf 4 m 2 guard 0
    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {$xc + $c * $d + ($k - 2) * 6.29}]
        foreach {y1 y2} {0.59 24.99 -24.99 -0.59} {
            r m1 [expr {$x - 0.13}] [expr {$yc + $y1}] [expr {$x + 0.13}] [expr {$yc + $y2}]
            r via1 [expr {$x - 0.13}] [expr {$yc + $y1 + 0.05}] [expr {$x + 0.13}] [expr {$yc + $y2 - 0.05}]
        }
        r m2 [expr {$x - 0.2}] [expr {$yc + 0.59}] [expr {$x + 0.2}] [expr {$yc + 26.6}]
        r m2 [expr {$x - 0.2}] [expr {$yc - 26.6}] [expr {$x + 0.2}] [expr {$yc - 0.59}]
    }
}
r m1 [expr {$xc - 25.81}] [expr {$yc - 0.385}] [expr {$xc + 25.81}] [expr {$yc + 0.385}]

# n-tap strip between the columns, into the ring's upper and lower sides; vss bars over those sides
r mvnsd [expr {$xc - 0.4}] [expr {$yc - 26.1}] [expr {$xc + 0.4}] [expr {$yc + 26.1}]
r mvnsc [expr {$xc - 0.15}] [expr {$yc - 25.3}] [expr {$xc + 0.15}] [expr {$yc + 25.3}]
r li [expr {$xc - 0.25}] [expr {$yc - 26.1}] [expr {$xc + 0.25}] [expr {$yc + 26.1}]
foreach y {-26.1 26.1} {
    r m2 [expr {$xc - 26.3}] [expr {$yc + $y - 0.5}] [expr {$xc + 26.3}] [expr {$yc + $y + 0.5}]
    r via1 [expr {$xc - 26.2}] [expr {$yc + $y - 0.3}] [expr {$xc + 26.2}] [expr {$yc + $y + 0.3}]
}
r m2 10.65 -12.3 11.85 [expr {$yc + 0.3}]
r m2 10.65 [expr {$yc - 0.3}] [expr {$xc - 24.6}] [expr {$yc + 0.3}]
r via1 [expr {$xc - 25.5}] [expr {$yc - 0.2}] [expr {$xc - 24.7}] [expr {$yc + 0.2}]

# p+ ring round m_f, m_d and r_pd; n-well ring round c_h, the two joined in met1
tapring mvp -0.825 $yc 11.125 26.1
tapring mvn $xc $yc 26.95 26.1
r m1 10.3 -12.3 12.2 40.9

pin VDD m2 -8.1 11.0 8.1 13.0
pin VSS m1 -12.45 -12.3 66.6 -11.3
pin TRIG m2 -13.95 -0.3 -13.45 0.3
pin GATE m2 -10.7 -12.3 11.85 -10.9

# the reverse diode (diode_pw2nd_05v5) as n+ stripes on vdd, each between two p+ stripes on vss, both
# along y and centred on the origin; a p+ stripe's met1 and met2 run down into the vss bar (met1 to
# met4) below, an n+ stripe's stack up to a met3 plate over the stripes, which runs into the vdd bar
# (met3, met4) above; contacts stop 0.12 um short of a stripe's ends (licon.7, li.5)
proc rdiode {stripes length n_width p_width space bar} {
    set pitch [expr {$n_width + $p_width + 2 * $space}]
    set h [expr {$length / 2.0}]
    set yb [expr {-$h - 1.0}]
    set yt [expr {$h + 1.0}]
    set xw [expr {$stripes * $pitch / 2.0 + $p_width / 2.0 + 1.0}]
    for {set k 0} {$k <= $stripes} {incr k} {
        set x [expr {($k - $stripes / 2.0) * $pitch}]
        r psd [expr {$x - $p_width / 2.0}] -$h [expr {$x + $p_width / 2.0}] $h
        r li [expr {$x - $p_width / 2.0}] -$h [expr {$x + $p_width / 2.0}] $h
        r psc [expr {$x - 0.255}] [expr {0.12 - $h}] [expr {$x + 0.255}] [expr {$h - 0.12}]
        r mcon [expr {$x - 0.265}] [expr {0.12 - $h}] [expr {$x + 0.265}] [expr {$h - 0.12}]
        r m1 [expr {$x - 0.45}] $yb [expr {$x + 0.45}] $h
        r m2 [expr {$x - 0.55}] $yb [expr {$x + 0.55}] $h
        r via1 [expr {$x - 0.45}] [expr {0.05 - $h}] [expr {$x + 0.45}] [expr {$h - 0.05}]
        if {$k == $stripes} break
        set x [expr {$x + $pitch / 2.0}]
        r ndiode [expr {$x - $n_width / 2.0}] -$h [expr {$x + $n_width / 2.0}] $h
        r li [expr {$x - $n_width / 2.0}] -$h [expr {$x + $n_width / 2.0}] $h
        r ndic [expr {$x - 0.255}] [expr {0.12 - $h}] [expr {$x + 0.255}] [expr {$h - 0.12}]
        r mcon [expr {$x - 0.265}] [expr {0.12 - $h}] [expr {$x + 0.265}] [expr {$h - 0.12}]
        r m1 [expr {$x - 0.3}] -$h [expr {$x + 0.3}] $h
        r m2 [expr {$x - 0.2}] -$h [expr {$x + 0.2}] $h
        r via1 [expr {$x - 0.2}] [expr {0.05 - $h}] [expr {$x + 0.2}] [expr {$h - 0.05}]
        r via2 [expr {$x - 0.2}] [expr {0.05 - $h}] [expr {$x + 0.2}] [expr {$h - 0.05}]
    }
    r m3 -$xw -$h $xw $yt
    foreach layer {m1 m2 m3 m4} { r $layer -$xw [expr {$yb - $bar}] $xw $yb }
    foreach layer {via1 via2 via3} { r $layer [expr {0.3 - $xw}] [expr {$yb - $bar + 0.3}] [expr {$xw - 0.3}] [expr {$yb - 0.3}] }
    foreach layer {m3 m4} { r $layer -$xw $yt $xw [expr {$yt + $bar}] }
    r via3 [expr {0.3 - $xw}] [expr {$yt + 0.3}] [expr {$xw - 0.3}] [expr {$yt + $bar - 0.3}]
    pin VDD m4 -$xw $yt $xw [expr {$yt + $bar}]
    pin VSS m4 -$xw [expr {$yb - $bar}] $xw $yb
}

# ---- nildar_rdiode: the reverse diode, 6200 um of n+ stripe 0.6 um wide, p+ stripes 0.6 um wide, 0.3 um from
# n+ to p+ (diff/tap.3 asks 0.27 um); stripes 31 um long keep the cell within the macro's 46 um height
load nildar_rdiode
set stripes 200
set length 31.0
set n_width 0.6
set p_width 0.6
set space 0.3
rdiode $stripes $length $n_width $p_width $space 6.0

# ---- nildar_3v3_rdiode: the same thin-oxide diode (5.5 v, above the 3.63 v rail) with no n-well of its own, in
# stripes of 50 um for the macro's 67.5 um; the top cell sets it 2.0 um from the clamp, so that its nearest p+
# lies 3.35 um from the clamp's hv n-well
load nildar_3v3_rdiode
set stripes 124
set length 50.0
set n_width 0.6
set p_width 0.6
set space 0.3
rdiode $stripes $length $n_width $p_width $space 6.0

# ---- nildar: detector, driver, clamp and reverse diode in a row between the vss bar (bottom edge) and the
# vdd bar (top edge), each met3 and met4 6 um wide; pins only over the clamp's and the diode's length of the bars

# a label's box, or the cell's: findlabel finds nothing in a cell just loaded until something is selected there
proc extent {cell {name ""}} {
    load $cell
    select top cell
    if {$name ne ""} {findlabel $name}
    set scale [cif scale out]
    set b [lmap v [box values] {expr {round($v * $scale * 1000) / 1000.0}}]
    select clear
    return $b
}

proc via_stack {x1 y1 x2 y2} {
    foreach via {via2 via3} {r $via $x1 $y1 $x2 $y2}
}

set bar 6.0
lassign [extent nildar_rc_detector] dx1 dy1 dx2 dy2
lassign [extent nildar_rdiode] ax1 ay1 ax2 ay2
foreach name {VSS VDD TRIG TRIM2 TRIM1 TRIM0} {set lead($name) [extent nildar_rc_detector $name]}
set height [expr {max(2 * $bar + $dy2 - $dy1, 34.0, $ay2 - $ay1)}]
set ytop [expr {$height - $bar}]

# cell origins: detector at the left edge on the vss bar, clamp's vss bar on the macro's; the detector
# keeps 0.3 um from the edge because the implants that magic grows on output reach past its box
set det_x [expr {0.3 - $dx1}]
set det_y [expr {$bar - $dy1}]
set drv_x [expr {$det_x + $dx2 + 4.0 + 6.5}]
set drv_y 20.0
set cl_x [expr {$drv_x + 73.13 + 4.0 + 82.0}]
set cl_y 17.0
set cl_left [expr {$cl_x - 79.0}]
set rd_x [expr {$cl_x + 79.0 - $ax1}]
set rd_y [expr {-$ay1}]
set width [expr {$rd_x + $ax2}]

load nildar
foreach {cell x y} [list nildar_rc_detector $det_x $det_y nildar_driver $drv_x $drv_y nildar_clamp $cl_x $cl_y nildar_rdiode $rd_x $rd_y] {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell 0 child 0 0
}

# vss bar, and its joins to the detector's ring and the driver's
r m2 0 0 $width $bar
r m3 0 0 $width $bar
r m4 0 0 $width $bar
# the clamp's own bars carry their cuts: the macro's stop short of them
via_stack 0.3 0.3 [expr {$cl_left - 0.3}] [expr {$bar - 0.3}]
lassign $lead(VSS) x1 y1 x2 y2
r m2 [expr {$det_x + $x1}] [expr {$bar - 0.5}] [expr {$det_x + $x2}] [expr {$det_y + $y2}]
r m1 $drv_x [expr {$bar - 1.5}] [expr {$drv_x + 60.0}] [expr {$drv_y - 11.5}]
r via1 [expr {$drv_x + 0.3}] [expr {$bar - 1.3}] [expr {$drv_x + 59.7}] [expr {$bar - 0.3}]

# vdd bar, widened over the clamp down to its own vdd bar; the detector's met3 and the driver's vdd
# strap up into it
r m3 0 $ytop $width $height
r m4 0 $ytop $width $height
r via3 0.3 [expr {$ytop + 0.3}] [expr {$cl_left - 0.3}] [expr {$height - 0.3}]
r m3 $cl_left [expr {$cl_y + 11.0}] [expr {$cl_x + 79.0}] $height
r m4 $cl_left [expr {$cl_y + 11.0}] [expr {$cl_x + 79.0}] $height
r via3 [expr {$cl_left + 0.3}] [expr {$cl_y + 17.3}] [expr {$cl_x + 78.7}] [expr {$height - 0.3}]
lassign $lead(VDD) x1 y1 x2 y2
r m3 [expr {$det_x + $x1}] [expr {$det_y + $y1}] [expr {$det_x + $x2}] $ytop
r m2 [expr {$drv_x - 2.5}] [expr {$drv_y + 6.0}] [expr {$drv_x + 2.5}] [expr {$height - 0.3}]
r via2 [expr {$drv_x - 2.2}] [expr {$ytop + 0.3}] [expr {$drv_x + 2.2}] [expr {$height - 0.6}]

# trig: detector's lead to the driver's, on met2 with one jog in the gap
lassign $lead(TRIG) x1 y1 x2 y2
set yt [expr {$det_y + ($y1 + $y2) / 2.0}]
set xr [expr {$det_x + $x2}]
set xj [expr {$xr + 2.0}]
r m2 [expr {$xr - 0.3}] [expr {$yt - 0.3}] [expr {$xj + 0.3}] [expr {$yt + 0.3}]
r m2 [expr {$xj - 0.3}] [expr {min($yt, $drv_y) - 0.3}] [expr {$xj + 0.3}] [expr {max($yt, $drv_y) + 0.3}]
r m2 [expr {$xj - 0.3}] [expr {$drv_y - 0.3}] [expr {$drv_x - 6.0}] [expr {$drv_y + 0.3}]
box values ${xj}um ${drv_y}um ${xj}um ${drv_y}um
label TRIG c metal2

# gate: the driver's gate bar up on met3, then along the driver to the clamp's gate lead
r via2 [expr {$drv_x - 2.2}] [expr {$drv_y - 7.7}] [expr {$drv_x + 2.2}] [expr {$drv_y - 6.3}]
r m3 [expr {$drv_x - 2.5}] [expr {$drv_y - 8.0}] [expr {$drv_x + 2.5}] [expr {$cl_y + 1.0}]
r m3 [expr {$drv_x - 2.5}] [expr {$cl_y - 1.0}] [expr {$cl_x - 81.0}] [expr {$cl_y + 1.0}]
r via2 [expr {$cl_x - 81.9}] [expr {$cl_y - 0.4}] [expr {$cl_x - 81.1}] [expr {$cl_y + 0.4}]
box values [expr {$cl_x - 90.0}]um ${cl_y}um [expr {$cl_x - 90.0}]um ${cl_y}um
label GATE c metal3

# pins: vdd and vss over the clamp's and the diode's length of the bars, the straps at the detector's edge
pin VDD m4 $cl_left $ytop $width $height inout power
pin VSS m4 $cl_left 0 $width $bar inout ground
foreach name {TRIM2 TRIM1 TRIM0} {
    lassign $lead($name) x1 y1 x2 y2
    r m2 0 [expr {$det_y + $y1}] [expr {$det_x + $x2}] [expr {$det_y + $y2}]
    pin $name m2 0 [expr {$det_y + $y1}] [expr {$det_x + $x2}] [expr {$det_y + $y2}] input signal
}

# ---- nildar_3v3: the variant's detector, driver, clamp and reverse diode in a row between its vss and vdd
# bars, as nildar's; the clamp's n-well keeps 2.5 um from c_h's (nwell.8), and its bars join the macro's
lassign [extent nildar_3v3_rc_detector] dx1 dy1 dx2 dy2
lassign [extent nildar_3v3_driver] rx1 ry1 rx2 ry2
lassign [extent nildar_3v3_clamp] cx1 cy1 cx2 cy2
lassign [extent nildar_3v3_rdiode] ax1 ay1 ax2 ay2
foreach name {VSS VDD TRIG TRIM2 TRIM1 TRIM0} {set lead($name) [extent nildar_3v3_rc_detector $name]}
foreach name {VDD GATE} {set drv($name) [extent nildar_3v3_driver $name]}

# cell origins: as nildar's, the detector 0.3 um from the edge, the driver 0.5 um over the vss bar
set det_x [expr {0.3 - $dx1}]
set det_y [expr {$bar - $dy1}]
set drv_x [expr {$det_x + $dx2 + 3.0 - $rx1}]
set drv_y [expr {$bar + 0.5 - $ry1}]
set cl_x [expr {$drv_x + $rx2 + 2.5 + 113.65}]
set cl_y [expr {-$cy1}]
set height [expr {max($drv_y + $ry2 + 0.3 + $bar, $cy2 - $cy1, $ay2 - $ay1)}]
set ytop [expr {$height - $bar}]
set cl_left [expr {$cl_x - 114.0}]
set rd_x [expr {$cl_x + $cx2 + 2.0 - $ax1}]
set rd_y [expr {-$ay1}]
set width [expr {$rd_x + $ax2}]

load nildar_3v3
foreach {cell x y} [list nildar_3v3_rc_detector $det_x $det_y nildar_3v3_driver $drv_x $drv_y nildar_3v3_clamp $cl_x $cl_y nildar_3v3_rdiode $rd_x $rd_y] {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell 0 child 0 0
}

# vss bar, and its joins to the detector's ring and the driver's
r m2 0 0 $cl_left $bar
r m3 0 0 $width $bar
r m4 0 0 $width $bar
via_stack 0.3 0.3 [expr {$cl_left - 0.3}] [expr {$bar - 0.3}]
lassign $lead(VSS) x1 y1 x2 y2
r m2 [expr {$det_x + $x1}] [expr {$bar - 0.5}] [expr {$det_x + $x2}] [expr {$det_y + $y2}]
# the driver's vss strap joins the bar in 2 um fingers: a strap over 3 um wide takes met1.3b's wide spacing
for {set x [expr {$drv_x - 12.45}]} {$x + 2.0 <= $drv_x + 66.6} {set x [expr {$x + 4.0}]} {
    r m1 $x [expr {$bar - 1.2}] [expr {$x + 2.0}] [expr {$drv_y - 12.0}]
    r via1 [expr {$x + 0.3}] [expr {$bar - 1.0}] [expr {$x + 1.7}] [expr {$bar - 0.3}]
}

# vdd bar, widened over the clamp and the diode down to their own vdd bars; the detector's met3 and the
# driver's vdd strap up into it
r m3 0 $ytop $width $height
r m4 0 $ytop $width $height
r via3 0.3 [expr {$ytop + 0.3}] [expr {$cl_left - 0.3}] [expr {$height - 0.3}]
r m3 $cl_left [expr {$cl_y + 26.0}] $width $height
r m4 $cl_left [expr {$cl_y + 26.0}] $width $height
r via3 [expr {$cl_left + 0.3}] [expr {$cl_y + 32.3}] [expr {$width - 0.3}] [expr {$height - 0.3}]
lassign $lead(VDD) x1 y1 x2 y2
r m3 [expr {$det_x + $x1}] [expr {$det_y + $y1}] [expr {$det_x + $x2}] $ytop
lassign $drv(VDD) x1 y1 x2 y2
r m2 [expr {$drv_x + $x1}] [expr {$drv_y + $y1}] [expr {$drv_x + $x1 + 5.0}] [expr {$height - 0.3}]
r via2 [expr {$drv_x + $x1 + 0.3}] [expr {$ytop + 0.3}] [expr {$drv_x + $x1 + 4.7}] [expr {$height - 0.6}]

# trig: detector's lead to the driver's, on met2 with one jog in the gap
lassign $lead(TRIG) x1 y1 x2 y2
set yt [expr {$det_y + ($y1 + $y2) / 2.0}]
set xr [expr {$det_x + $x2}]
set xj [expr {$xr + 1.5}]
r m2 [expr {$xr - 0.3}] [expr {$yt - 0.3}] [expr {$xj + 0.3}] [expr {$yt + 0.3}]
r m2 [expr {$xj - 0.3}] [expr {min($yt, $drv_y) - 0.3}] [expr {$xj + 0.3}] [expr {max($yt, $drv_y) + 0.3}]
r m2 [expr {$xj - 0.3}] [expr {$drv_y - 0.3}] [expr {$drv_x + $rx1 + 0.5}] [expr {$drv_y + 0.3}]
box values ${xj}um ${drv_y}um ${xj}um ${drv_y}um
label TRIG c metal2

# gate: the driver's gate bar up on met3 at its right end, then over c_h to the clamp's gate lead
lassign $drv(GATE) x1 y1 x2 y2
set xg [expr {$drv_x + $x2 - 2.0}]
r via2 [expr {$xg + 0.3}] [expr {$drv_y + $y1 + 0.3}] [expr {$xg + 1.7}] [expr {$drv_y + $y2 - 0.3}]
r m3 $xg [expr {$drv_y + $y1}] [expr {$xg + 2.0}] [expr {$cl_y + 1.0}]
r m3 $xg [expr {$cl_y - 1.0}] [expr {$cl_x - 115.5}] [expr {$cl_y + 1.0}]
r via2 [expr {$cl_x - 116.9}] [expr {$cl_y - 0.4}] [expr {$cl_x - 116.1}] [expr {$cl_y + 0.4}]
box values [expr {$xg + 1.0}]um ${cl_y}um [expr {$xg + 1.0}]um ${cl_y}um
label GATE c metal3

# pins: vdd and vss over the clamp's and the diode's length of the bars, the straps at the detector's edge
pin VDD m4 $cl_left $ytop $width $height inout power
pin VSS m4 $cl_left 0 $width $bar inout ground
foreach name {TRIM2 TRIM1 TRIM0} {
    lassign $lead($name) x1 y1 x2 y2
    r m2 0 [expr {$det_y + $y1}] [expr {$det_x + $x2}] [expr {$det_y + $y2}]
    pin $name m2 0 [expr {$det_y + $y1}] [expr {$det_x + $x2}] [expr {$det_y + $y2}] input signal
}

# one cell a run (make layout sets CELL): magic writes the kit's rpm marker only the first time a
# resistor's cell is written in a session, so a second gds of the same resistor would lose it
load $::env(CELL)
gds write $::env(CELL).gds
if {$::env(CELL) in {nildar nildar_3v3}} {lef write $::env(CELL).lef -pinonly}
quit -noprompt
