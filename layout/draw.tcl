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

# tap ring on met1: p+ in the substrate, or n+ in its own n-well
proc tapring {type cx cy a b} {
    if {$type eq "p"} {
        band psd $cx $cy $a $b 1.0
        band psc $cx $cy $a $b 0.5
    } else {
        band nwell $cx $cy $a $b 2.0
        band nsd $cx $cy $a $b 1.0
        band nsc $cx $cy $a $b 0.5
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

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ---- clamp: 300 fingers of 20/0.18 um in one row, strips 0.48 um apart; the even ones (ends too) are sources
load clamp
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
gds write clamp.gds

# ---- driver: m_f 8 x 10/0.15 um, strips 0.48 um apart (even: source on gate; odd: drain on vdd);
# r_pd folded in two segments of 69.51 um: 0.7 % less drawn length than one of 140 um pays for the
# second head, the same resistance within 0.04 % over process and -40 to 105 c
load driver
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
gds write driver.gds
quit -noprompt
