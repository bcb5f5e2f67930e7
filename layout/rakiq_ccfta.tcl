# device sizes: w and l in um, w over all nf fingers. xmn1 and xmp2 stand for the schematic's
# five parallel units each (xmn1a to xmn1e, xmp2a to xmp2e), and the sensors xms and xmsn and their copies for
# the schematic's 7.5 um fingers (xms1, xms2 and so on), which lvs merges. their finger counts divide over
# the four and eight common-centroid places, so their fingers are slightly narrower than the single units'
set sizes {
    xmn1  nlvt 500   1.5  48
    xmn2  nlvt 100   1.5  10
    xmp1  p    165   1.2  12
    xmp2  p    825   1.2  64
    xmsn  nlvt 30    5    4
    xmleadn n  2     20   1
    xmleadp n  2     20   1
    xms   p    15    5    2
    xmc   p    20    0.5  2
    xmf   nlvt 15    5    2
    xmv   p    4     5    1
    xmvs  nlvt 15    5    2
    xmzp  p    15    5    2
    xmzpc p    100   0.5  10
    xmzn  nlvt 30    5    4
    xmzb  nlvt 15    5    2
    xmznc nlvt 30    1    4
    xmcp  p    15    5    2
    xmcpc p    100   0.5  10
    xmcn  nlvt 30    5    4
    xmcnc nlvt 30    1    4
    xmcb  nlvt 15    5    2
    xmb2  nlvt 75    10   8
    xmt   nlvt 60    10   6
    xmt2  nlvt 60    10   6
    xm1a  nlvt 60    1.5  8
    xm2a  nlvt 15    1.5  2
    xm1b  nlvt 15    1.5  2
    xm2b  nlvt 60    1.5  8
    xmld  p    75    1    10
    xmlo  p    75    1    10
    xmr1  nlvt 30    5    4
    xmr2  nlvt 30    5    4
    xcx   mim  44.72 44.72 1
}

# terminals: drain gate source body, and the mim's top and bottom plates
set terminals {
    xmn1  ib1  ib1  y    y
    xmn2  dn   ib1  f    f
    xmp1  vss  vss  y    y
    xmp2  tsn_drain vss f y
    xmsn  tsn_drain tsn vss vss
    xmleadn tsn_drain vdd tsn vss
    xmleadp tsp_drain vdd tsp tsp
    xms   dn   tsp  vdd  vdd
    xmc   tsp_drain vbc dn vdd
    xmf   tsp_drain r1 vss vss
    xmv   vbc  vbc  vdd  vdd
    xmvs  vbc  r1   vss  vss
    xmzp  zp   tsp  vdd  vdd
    xmzpc z    vbc  zp   vdd
    xmzn  zn   tsn  vss  vss
    xmzb  zn   r1   vss  vss
    xmznc z    vz   zn   vss
    xmcp  cp   tsp_drain vdd vdd
    xmcpc out  vbc  cp   vdd
    xmcn  cn   tsn_drain vss vss
    xmcnc out  vz   cn   vss
    xmcb  out  r1   vss  vss
    xmb2  ib2  ib2  vss  vss
    xmt   tail ib2  vss  vss
    xmt2  tail2 ib2 vss  vss
    xm1a  d1   z    tail vss
    xm2a  f    vz   tail vss
    xm1b  d1   z    tail2 vss
    xm2b  f    vz   tail2 vss
    xmld  d1   d1   vdd  vdd
    xmlo  f    d1   vdd  vdd
    xmr1  r1   r1   vss  vss
    xmr2  vz   vz   r1   vss
    xcx   z    f
}

# rows from the bottom, fingers split evenly over a device's places, d is a dummy
set rows {
    {d xmn1 xmn2 xmn1 d}
    {d xmn1 xmn2 xmn1 d}
    {d xmp2 xmp2 xmp1 xmp2 xmp2 d}
    {d xmp2 xmp2 xmp1 xmp2 xmp2 d}
    {d xmld xmlo xmlo xmld d}
    {d xmzp xms xmcp xmv xmcp xms xmzp d}
    {d xmzpc xmcpc xmc xmcpc xmzpc d}
    {d xm1a xm2a xm2b xm1b xm1b xm2b xm2a xm1a d}
    {d xmt xmb2 d}
    {d xmb2 xmt2 d}
    {d xmt2 xmb2 d}
    {d xmb2 xmt d}
    {d xmr2 xmf xmvs xmr1 xmzb xmcb d}
    {d xmcb xmzb xmr1 xmvs xmf xmr2 d}
    {d xmzn xmsn xmcn d}
    {d xmcn xmsn xmzn d}
    {d xmleadn d}
    {d xmleadp d}
    {d xmznc xmcnc xmcnc xmznc d}
}

set ports {vdd vss f z out ib1 ib2 vz tsn tsp tsn_drain tsp_drain}
set dummy_nf 1

# spacings, in um
set unit_gap 0.8
set island_gap 4.0
set row_gap 2.4
set dnw_margin 2.0
set dnw_gap 6.5
set strap_pitch 0.8
set column_pitch 1.0

foreach {name kind w l nf} $sizes {
    set size($name) [list $kind $w $l $nf]
}
foreach line [split [string trim $terminals] \n] {
    set net([lindex $line 0]) [lrange $line 1 end]
}
set places [dict create]
foreach tokens $rows {
    foreach token $tokens {
        if {$token ne "d"} { dict incr places $token }
    }
}

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [on_grid $value]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# via stack centred on a point, levels 1 to 3
proc via {levels x y} {
    # a centre half-way between grid points would round the cut below its minimum, and the kit's helper skips it
    set x [on_grid $x]
    set y [on_grid $y]
    foreach level $levels {
        set half [dict get {1 0.13 2 0.14 3 0.16} $level]
        box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
        sky130::via${level}_draw
    }
}

# li to m1 pad, for the deep n-well's ring
proc contact_pad {x y} {
    rect li [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# bus hook: a strap or plate reaches the net's column at height y, from x
proc hook {netname y x layer} {
    global hooks
    lappend hooks [list $netname $y $x $layer]
}

# m2 strap across a row, on to the bus
proc strap {netname y x1} {
    rect m2 -1.0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    hook $netname $y -1.0 m2
}

# one device's fingers, centred at x, diffusion centred at y
proc fingers {kind wf l nf x y instance} {
    set device [dict get {nlvt sky130_fd_pr__nfet_01v8_lvt n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8} $kind]
    set p [sky130::${device}_defaults]
    dict set p w $wf
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p botc 0
    box values 0 0 0 0
    magic::gencell sky130::$device $instance {*}$p
    set cell [instance list celldef $instance]
    select cell $instance
    delete
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# tap row under an island, with a riser to the body strap
proc tap {kind x0 x1 y strap_y} {
    if {$kind eq "p"} {
        set diff nsd
        set cut nsc
    } else {
        set diff psd
        set cut psc
    }
    rect $diff $x0 $y $x1 [expr {$y + 0.5}]
    rect $cut [expr {$x0 + 0.15}] [expr {$y + 0.165}] [expr {$x1 - 0.15}] [expr {$y + 0.335}]
    rect li [expr {$x0 + 0.1}] [expr {$y + 0.08}] [expr {$x1 - 0.1}] [expr {$y + 0.42}]
    rect mcon [expr {$x0 + 0.25}] [expr {$y + 0.165}] [expr {$x1 - 0.25}] [expr {$y + 0.335}]
    rect m1 [expr {$x0 + 0.15}] [expr {$y + 0.1}] [expr {$x1 - 0.15}] [expr {$y + 0.4}]
    set riser [expr {$x0 + 0.4}]
    rect m1 [expr {$riser - 0.2}] [expr {$y + 0.1}] [expr {$riser + 0.2}] [expr {$strap_y + 0.18}]
    via 1 $riser $strap_y
}

# one place of a device, or a dummy shorted to its body, with its vias to the straps
proc unit {name nf wf l kind body xc yc instance heights} {
    global net
    fingers $kind $wf $l $nf $xc $yc $instance
    set pitch [expr {$l + 0.29}]
    set top [expr {$yc + $wf / 2.0}]
    set left [expr {$xc - $nf / 2.0 * $pitch}]
    if {$name eq "d"} {
        rect m1 [expr {$left - 0.115}] [expr {$yc - $wf / 2.0}] [expr {$left + $nf * $pitch + 0.115}] [expr {$top + 0.435}]
        via 1 $xc [dict get $heights $body]
        return
    }

    # gate contacts joined, then up to the gate strap
    lassign $net($name) drain gate source
    set half [expr {max($l / 2.0, 0.23)}]
    set gate_y [dict get $heights gate:$gate]
    set stub [expr {$left + $pitch / 2.0}]
    rect m1 [expr {$stub - $half}] [expr {$top + 0.205}] [expr {$left + ($nf - 0.5) * $pitch + $half}] [expr {$top + 0.435}]
    rect m1 [expr {$stub - 0.18}] [expr {$top + 0.205}] [expr {$stub + 0.18}] [expr {$gate_y + 0.18}]
    via 1 $stub $gate_y

    # sources on even stripes, drains on odd
    for {set k 0} {$k <= $nf} {incr k} {
        via 1 [expr {$left + $k * $pitch}] [dict get $heights [expr {$k % 2 ? $drain : $source}]]
    }
}

# a row of places: fingers, wells, taps and straps; returns the next row's base
proc row {tokens y0} {
    global size net places dummy_nf unit_gap island_gap dnw_margin strap_pitch row_count row_gap dnw_gap row_extents
    incr row_count

    # units: device, fingers, finger width, length, kind, body
    set units {}
    set devices [lsearch -all -inline -not -exact $tokens d]
    foreach token $tokens {
        if {$token eq "d"} {
            set neighbour [lindex $devices [expr {[llength $units] ? "end" : 0}]]
            lassign $size($neighbour) kind w l nf
            lappend units [list d $dummy_nf [expr {double($w) / $nf}] $l $kind [lindex $net($neighbour) 3]]
        } else {
            lassign $size($token) kind w l nf
            set share [dict get $places $token]
            if {$nf % $share} { error "$token: $nf fingers over $share places" }
            lappend units [list $token [expr {$nf / $share}] [expr {double($w) / $nf}] $l $kind [lindex $net($token) 3]]
        }
    }

    # an nfet whose body is not vss needs isolated p-wells
    set deep 0
    set wmin 1e9
    set wmax 0
    set straps {}
    set gates {}
    set bodies {}
    foreach unit $units {
        lassign $unit name nf wf l kind body
        if {$kind ne [lindex $units 0 4]} { error "row $row_count mixes nfets and pfets" }
        if {$kind in {nlvt n} && $body ne "vss"} { set deep 1 }
        set wmin [expr {min($wmin, $wf)}]
        set wmax [expr {max($wmax, $wf)}]
        if {$name ne "d"} {
            lassign $net($name) drain gate source
            foreach n [list $source $drain] { if {$n ni $straps} { lappend straps $n } }
            if {$gate ni $gates} { lappend gates $gate }
        }
        if {$body ni $bodies} { lappend bodies $body }
    }

    # bodies take the top straps, which on a narrow finger reach the gate contact row and must carry no device contact
    foreach n $bodies { if {$n ni $straps} { lappend straps $n } }
    if {$deep && "vdd" ni $straps} { lappend straps vdd }
    if {$wmax > 14.0} {
        error "row $row_count: $wmax um fingers put diffusion over 15 um from the tap row (LU.3)"
    }
    if {[llength $straps] > int(($wmin - 0.4) / $strap_pitch) + 1} {
        error "row $row_count: [llength $straps] straps do not fit on $wmin um fingers"
    }

    # strap heights: sources, drains and bodies over the fingers, gates above them
    set tap_y [expr {$y0 + ($deep ? $dnw_margin : 0)}]
    set yc [expr {$tap_y + 1.1 + $wmax / 2.0}]
    set heights [dict create]
    foreach n $straps i [lsearch -all $straps *] {
        dict set heights $n [expr {$yc - $wmin / 2.0 + 0.4 + $i * $strap_pitch}]
    }
    set gate_low [expr {$yc + $wmax / 2.0 + 1.2}]
    foreach n $gates i [lsearch -all $gates *] {
        dict set heights gate:$n [expr {$gate_low + $i * $strap_pitch}]
    }

    # places left to right, a new island where the body changes
    set x 1.0
    set islands {}
    foreach unit $units index [lsearch -all $units *] {
        lassign $unit name nf wf l kind body
        if {$index == 0} {
            lappend islands [list $body $x]
        } elseif {$body ne [lindex $islands end 0]} {
            lset islands end end+1 [expr {$x - $unit_gap}]
            set x [expr {$x - $unit_gap + $island_gap}]
            lappend islands [list $body $x]
        }
        set width [expr {$nf * ($l + 0.29) + 0.29}]
        unit $name $nf $wf $l $kind $body [expr {$x + $width / 2.0}] $yc u${row_count}_$index $heights
        set x [expr {$x + $width + $unit_gap}]
    }
    lset islands end end+1 [expr {$x - $unit_gap}]
    set x_end [expr {$x - $unit_gap + 1.0}]

    # wells and taps
    set kind [lindex $units 0 4]
    foreach island $islands {
        lassign $island body x0 x1
        tap $kind [expr {$x0 - 1.0}] [expr {$x1 + 0.3}] $tap_y [dict get $heights $body]
        if {$kind eq "p"} {
            rect nwell [expr {$x0 - 1.4}] [expr {$tap_y - 0.4}] [expr {$x1 + 0.7}] [expr {$yc + $wmax / 2.0 + 0.8}]
        }
    }
    set top [expr {$gate_low + [llength $gates] * $strap_pitch}]
    if {$deep} {
        set x0 [expr {[lindex $islands 0 1] - 1.0 - $dnw_margin}]
        set x1 [expr {$x_end + $dnw_margin}]
        set y1 [expr {$yc + $wmax / 2.0 + 0.435 + $dnw_margin}]
        box values [um $x0] [um $y0] [um $x1] [um $y1]
        sky130::deep_nwell_draw
        foreach left [lrange $islands 0 end-1] right [lrange $islands 1 end] {
            set middle [expr {([lindex $left 2] + 0.3 + [lindex $right 1] - 1.0) / 2.0}]
            rect nwell [expr {$middle - 0.5}] $y0 [expr {$middle + 0.5}] $y1
        }
        contact_pad $x0 [dict get $heights vdd]
        via 1 $x0 [dict get $heights vdd]
        set top [expr {max($top, $y1)}]
    }

    dict for {n y} $heights {
        strap [lindex [split $n :] end] $y $x_end
    }
    puts "row $row_count: [format %.1f $x_end] um wide, [format %.1f [expr {$top - $y0}]] um high"
    lappend row_extents [list $y0 $top $x_end]
    return [expr {$top + ($deep ? $dnw_gap : $row_gap)}]
}

load rakiq_ccfta
set hooks {}
set row_extents {}
set row_count 0
set y 0.0
foreach tokens $rows {
    set y [row $tokens $y]
}

# bus columns left of the rows, f and z nearest
set columns {}
foreach h $hooks {
    if {[lindex $h 0] ni [concat $columns f z]} { lappend columns [lindex $h 0] }
}
lappend columns z f
foreach n $columns i [lsearch -all $columns *] {
    set column_x($n) [expr {-6.0 - ([llength $columns] - 1 - $i) * $column_pitch}]
}

# mim in the corner that the short top rows leave free, past the generator's 30 um limit, which no drc rule holds
lassign $size(xcx) kind w l
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w $w
dict set p l $l
dict set p wmax 0
dict set p lmax 0

# magic counts m4 over the bottom plate as wiring on top of the mim's own 2 fF/um2, so the top plate's
# contact covers a fifth of it: that cuts the false z-f wiring from 117 fF to 34 fF
dict set p ccov 20
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mim {*}$p
set mim_cell [instance list celldef mim]
select cell mim
lassign [box values] x0 y0 x1 y1
set mim_width [expr {($x1 - $x0) * 0.005}]
set mim_height [expr {($y1 - $y0) * 0.005}]
delete
set widest 0
foreach extent $row_extents { set widest [expr {max($widest, [lindex $extent 2])}] }
set mim_left [expr {max($widest - $mim_width, 30.0)}]
set mim_bottom $y
foreach extent [lreverse $row_extents] {
    lassign $extent bottom top x_end
    if {$x_end + 3.0 > $mim_left} break
    set mim_bottom $bottom
}
set mim_x [expr {$mim_left + $mim_width / 2.0}]
set mim_y [expr {$mim_bottom + $mim_height / 2.0}]
getcell $mim_cell child 0 0 parent [um $mim_x] [um $mim_y]

# bottom plate on m3 straight to f, top plate over the top on m4 to z
rect m3 [expr {$column_x(f) - 0.2}] [expr {$mim_y - 1.0}] [expr {$mim_left + 1.0}] [expr {$mim_y + 1.0}]
hook f $mim_y $column_x(f) m3
set plate_top [expr {$mim_bottom + $mim_height + 2.0}]
rect m4 [expr {$mim_x - 1.0}] $mim_y [expr {$mim_x + 1.0}] [expr {$plate_top + 0.5}]
rect m4 [expr {$column_x(z) - 0.5}] [expr {$plate_top - 0.5}] [expr {$mim_x + 1.0}] [expr {$plate_top + 0.5}]
via 3 $column_x(z) $plate_top
hook z $plate_top $column_x(z) m4

# columns and their vias
foreach n $columns {
    set low 1e9
    set high -1e9
    foreach h $hooks {
        lassign $h hook_net y_hook x_hook layer
        if {$hook_net ne $n} continue
        set low [expr {min($low, $y_hook)}]
        set high [expr {max($high, $y_hook)}]
        if {$layer eq "m2"} {
            rect m2 [expr {$column_x($n) - 0.2}] [expr {$y_hook - 0.2}] $x_hook [expr {$y_hook + 0.2}]
            via 2 $column_x($n) $y_hook
        }
    }
    rect m3 [expr {$column_x($n) - 0.2}] [expr {$low - 0.3}] [expr {$column_x($n) + 0.2}] [expr {$high + 0.3}]
}

# ports on the bus
foreach n $ports i [lsearch -all $ports *] {
    set x $column_x($n)
    foreach h $hooks {
        if {[lindex $h 0] eq $n} {
            set y_port [lindex $h 1]
            box values [um [expr {$x - 0.2}]] [um [expr {$y_port - 0.15}]] [um [expr {$x + 0.2}]] [um [expr {$y_port + 0.15}]]
            break
        }
    }
    label $n c metal3
    port make [expr {$i + 1}]
}

# inner nets get labels too, so benches can probe them by their schematic names
foreach n [lsort [array names column_x]] {
    if {[lsearch -exact $ports $n] >= 0} continue
    foreach h $hooks {
        if {[lindex $h 0] eq $n} {
            set y_label [lindex $h 1]
            box values [um [expr {$column_x($n) - 0.2}]] [um [expr {$y_label - 0.15}]] [um [expr {$column_x($n) + 0.2}]] [um [expr {$y_label + 0.15}]]
            label $n c metal3
            break
        }
    }
}

select top cell
file mkdir build/layout
gds write build/layout/rakiq_ccfta.gds
quit -noprompt
