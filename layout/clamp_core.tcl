# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/clamp_core.tcl
# coordinates are internal units (200 per um)

file delete -force build/layout
file mkdir build/layout build/gds
cd build/layout
units internal
snap internal
drc off

proc iu {um} {return [expr {int(round($um * 200.0))}]}

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# wire of a given width between two points on one axis
proc strip {layer x0 y0 x1 y1 width} {
    set h [expr {$width / 2}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $h}] $y0 [expr {$x0 + $width - $h}] $y1
    } else {
        rect $layer $x0 [expr {$y0 - $h}] $x1 [expr {$y0 + $width - $h}]
    }
}

# via centred on a point, with the kit's enclosures
proc via {n x y} {
    set size [dict get {1 52 2 56 3 64} $n]
    set h [expr {$size / 2}]
    box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::via${n}_draw
}

proc place {name x y} {
    select cell $name
    if {$x > 0} {move e $x} elseif {$x < 0} {move w [expr {-$x}]}
    if {$y > 0} {move n $y} elseif {$y < 0} {move s [expr {-$y}]}
    select clear
}

# move an instance so that the lower left of its bounding box lands on (x, y)
proc put {name x y} {
    select cell $name
    lassign [select bbox] x0 y0
    select clear
    place $name [expr {$x - $x0}] [expr {$y - $y0}]
}

# column registry: one vertical metal 3 line per net
proc column {net x} {
    global colx colpts
    set colx($net) $x
    set colpts($net) {}
}

proc tap_column {net y} {
    global colx colpts
    via 2 $colx($net) $y
    lappend colpts($net) $y
}

proc draw_columns {} {
    global colx colpts
    foreach net [array names colx] {
        if {[llength $colpts($net)] == 0} continue
        set ys [lsort -integer $colpts($net)]
        strip metal3 $colx($net) [expr {[lindex $ys 0] - 40}] $colx($net) [expr {[lindex $ys end] + 40}] 60
    }
}

# extend a column to a point on its axis and label it there as a port
proc pin {net n y} {
    global colx colpts ports
    lappend colpts($net) $y
    set x $colx($net)
    dict set ports [cellname list self] $net [list $x $y]
    box values [expr {$x - 30}] [expr {$y - 40}] [expr {$x + 30}] [expr {$y + 40}]
    paint metal3
    label $net c metal3
    select area label
    port make $n
    select clear
}

# port on a given layer over a given area
proc port_at {net n layer x0 y0 x1 y1} {
    global ports
    dict set ports [cellname list self] $net [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
    rect $layer $x0 $y0 $x1 $y1
    box values $x0 $y0 $x1 $y1
    label $net c $layer
    select area label
    port make $n
    select clear
}

# horizontal tracks: pins are {net x}, levels are handed out so that
# tracks of different nets that overlap in x never share a level
proc tracks {pins y0 pitch maxlevels} {
    global colx
    set span [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    foreach net [dict keys $span] {
        if {[info exists colx($net)]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $colx($net))}] [expr {max($b, $colx($net))}]]
        }
    }
    # in a cell drawn about an axis the tracks reaching farthest from it are
    # handed out first, so that mirrored nets get the same levels
    set order [lsort -command {apply {{p q} {
        upvar span span
        expr {[lindex [dict get $span $p] 0] - [lindex [dict get $span $q] 0]}}}} [dict keys $span]]
    global track_axis
    set level {}
    if {[info exists track_axis]} {
        set reach [lsort -integer -decreasing -index 1 [lmap net $order {
            lassign [dict get $span $net] a b
            list $net [expr {max(abs($a - $track_axis), abs($b - $track_axis))}]}]]
        set level [levels $span [lmap r $reach {lindex $r 0}] $maxlevels]
    }
    if {$level eq ""} {set level [levels $span $order $maxlevels]}
    if {$level eq ""} {error "tracks: no room for [lindex $order end]"}
    foreach net $order {
        lassign [dict get $span $net] a b
        set k [dict get $level $net]
        set y [expr {$y0 + $k * $pitch}]
        strip metal2 [expr {$a - 50}] $y [expr {$b + 50}] $y 72
        if {[info exists colx($net)]} {tap_column $net $y}
    }
    return $level
}

# each net in turn takes the lowest level where it overlaps no other;
# empty when more than maxlevels are needed
proc levels {span order maxlevels} {
    set taken {}
    set level [dict create]
    foreach net $order {
        lassign [dict get $span $net] a b
        set k 0
        foreach t [lsort -integer -index 0 $taken] {
            lassign $t tk ta tb
            if {$tk == $k && $ta < $b + 200 && $a < $tb + 200} {incr k}
        }
        if {$k >= $maxlevels} {return {}}
        lappend taken [list $k $a $b]
        dict set level $net $k
    }
    return $level
}

# MOS group from the kit's generator, one diffusion with nf fingers; (x, y)
# is the lower left of its ring centre line, gates lists the net of every
# finger and stripes the net of every diffusion stripe, both from the left
proc mos {name type w l nf x y gates stripes} {
    # the generator's stripe ends, gate pad edges and ring line, measured from
    # its output since it shifts the device down when there is no lower gate contact
    if {$type eq "n"} {set off {19 43 1 47 162}} else {set off {24 48 5 51 167}}
    lassign $off lo hi g0 g1 ring
    set hw [expr {int(round($w * 100))}]
    set hy [expr {$hw + $ring}]

    # the ring's sides are strapped too, their contacts kept 0.45 um from the
    # corners, where they would crowd the bottom row's
    set gh [expr {$hy / 100.0}]
    set side [expr {100.0 * ($gh - 0.9) / ($gh - 0.17)}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}fet_g5v0d10v5 $name w $w l $l nf $nf \
        guard 1 topc 1 botc 0 viagb 100 viagt 0 viagl $side viagr $side full_metal 1
    place $name $x $y
    if {[llength $gates] == 1} {set gates [lrepeat $nf $gates]}
    set pitch [iu [expr {$l + 0.29}]]
    set hx [expr {$nf * $pitch / 2 + 134}]
    set cx [expr {$x + $hx}]
    set cy [expr {$y + $hy}]
    foreach sx [list $x [expr {$x + 2 * $hx}]] {
        rect metal1 [expr {$sx - 23}] $y [expr {$sx + 23}] [expr {$y + 2 * $hy - 100}]
    }
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$cx + ($k * 2 - $nf) * $pitch / 2}]
    }

    # strap each run of fingers that share a gate net, one stub a run
    set half [expr {int(round($l * 100)) - 4}]
    set gy [expr {$cy + $hw + $g0}]
    set gpins {}
    set k 0
    while {$k < $nf} {
        set net [lindex $gates $k]
        set j $k
        while {$j + 1 < $nf && [lindex $gates [expr {$j + 1}]] eq $net} {incr j}
        set a [expr {([lindex $xs $k] + [lindex $xs [expr {$k + 1}]]) / 2}]
        set b [expr {([lindex $xs $j] + [lindex $xs [expr {$j + 1}]]) / 2}]
        rect metal1 [expr {$a - $half}] $gy [expr {$b + $half}] [expr {$cy + $hw + $g1}]
        lappend gpins [list $net [expr {($a + $b) / 2}] $gy]
        set k [expr {$j + 1}]
    }
    return [dict create x1 [expr {$x + 2 * $hx}] top [expr {$y + 2 * $hy}] \
        slo [expr {$cy - $hw - $lo}] shi [expr {$cy + $hw - $hi}] \
        xs $xs stripes $stripes gpins $gpins]
}

# a row of MOS groups aligned at the bottom, ring on ring unless a gap
# {- um} stands between them; groups are {name w l nf gates stripes ?lift?}.
# A group whose stripes are too short for more than one track over them is
# marked lift: its stripes rise on metal 3 to tracks above the gate tracks
proc mos_row {type x y body units} {
    set devices {}
    foreach unit $units {
        lassign $unit name w l nf gates stripes lift
        if {$name eq "-"} {set x [expr {$x + [iu $w]}]; continue}
        set d [mos $name $type $w $l $nf $x $y $gates $stripes]
        dict set d lift [expr {$lift eq "lift"}]
        lappend devices $d
        set x [dict get $d x1]
    }
    set first [lindex $devices 0]
    set last [lindex $devices end]
    set top [tcl::mathfunc::max {*}[lmap d $devices {dict get $d top}]]

    # body along the bottom ring, or for wells of their own ("-") to the
    # outer stripes, which then carry the well's net
    global colx
    if {$body ne "-"} {
        set bx0 [expr {min([lindex [dict get $first xs] 0] - 100, $colx($body) - 60)}]
        set bx1 [expr {max([lindex [dict get $last xs] end] + 100, $colx($body) + 60)}]
        rect metal1 $bx0 [expr {$y - 23}] $bx1 [expr {$y + 23}]
        via 1 $colx($body) $y
        tap_column $body $y
    } else {
        foreach d $devices {
            set xs [dict get $d xs]
            rect metal1 [expr {[lindex $xs 0] - 100}] [expr {$y - 23}] [expr {[lindex $xs end] + 100}] [expr {$y + 23}]
            foreach sx [list [lindex $xs 0] [lindex $xs end]] {
                rect metal1 [expr {$sx - 23}] $y [expr {$sx + 23}] [expr {[dict get $d slo] + 10}]
            }
        }
    }

    # stripes on the body's net go straight down to the ring, the rest to tracks
    set pins {}
    set risers {}
    set lows {}
    set highs {}
    foreach d $devices {
        set mid [expr {([dict get $d slo] + [dict get $d shi]) / 2}]
        foreach sx [dict get $d xs] net [dict get $d stripes] {
            if {$net eq $body} {
                rect metal1 [expr {$sx - 23}] $y [expr {$sx + 23}] [expr {[dict get $d slo] + 10}]
            } elseif {[dict get $d lift]} {
                lappend risers [list $net $sx $mid]
            } else {
                lappend pins [list $net $sx]
            }
        }
        if {![dict get $d lift]} {
            lappend lows [dict get $d slo]
            lappend highs [dict get $d shi]
        }
    }

    # source and drain tracks over the diffusion
    if {[llength $pins] > 0} {
        set slo [tcl::mathfunc::max {*}$lows]
        set shi [tcl::mathfunc::min {*}$highs]
        set pitch 112
        set maxlevels [expr {($shi - $slo - 72) / $pitch + 1}]
        if {$maxlevels > 1} {
            set pitch [expr {min(240, ($shi - $slo - 72) / ($maxlevels - 1))}]
        }
        set y0 [expr {$slo + 36}]
        set level [tracks $pins $y0 $pitch $maxlevels]
        foreach pin $pins {
            lassign $pin net sx
            via 1 $sx [expr {$y0 + [dict get $level $net] * $pitch}]
        }
    }

    # gates to tracks above the row, and risers to tracks above those
    set gpins [concat {*}[lmap d $devices {dict get $d gpins}]]
    set high [stubs $gpins [expr {$top + 130}] 1]
    if {[llength $risers] == 0} {return $high}
    set y0 [expr {$high + 60}]
    set level [tracks [lmap r $risers {lrange $r 0 1}] $y0 112 8]
    foreach riser $risers {
        lassign $riser net sx my
        set ty [expr {$y0 + [dict get $level $net] * 112}]
        via 1 $sx $my
        via 2 $sx $my
        strip metal3 $sx $my $sx $ty 60
        via 2 $sx $ty
    }
    return [expr {$y0 + ([tcl::mathfunc::max {*}[dict values $level]] + 1) * 112}]
}

# the same row centred on x
proc mos_row_at {type x y body units} {
    set width 0
    foreach unit $units {
        lassign $unit name w l nf
        if {$name eq "-"} {
            incr width [iu $w]
        } else {
            incr width [expr {$nf * [iu [expr {$l + 0.29}]] + 268}]
        }
    }
    global row_half
    set row_half [expr {max($row_half, $width / 2)}]
    return [mos_row $type [expr {$x - $width / 2}] $y $body $units]
}

# metal 1 stubs from pins {net x y} to tracks starting at y0, going up (1) or down (-1)
proc stubs {pins y0 dir} {
    set level [tracks [lmap p $pins {lrange $p 0 1}] $y0 [expr {$dir * 112}] 8]
    foreach pin $pins {
        lassign $pin net x y
        set ty [expr {$y0 + $dir * [dict get $level $net] * 112}]
        strip metal1 $x $y $x [expr {$ty + $dir * 30}] 60
        via 1 $x $ty
    }
    set n [expr {[tcl::mathfunc::max {*}[dict values $level]] + 1}]
    return [expr {$y0 + $dir * $n * 112}]
}

# poly resistor arrays from the kit's generator side by side, 1.5 um apart,
# each in a ring of its own tied to VSS at its left; arrays are {name l segs},
# segs listing the {top bottom} nets of every segment from the left
proc res_row {arrays x y} {
    global colx
    set up {}
    set down {}
    set top $y
    foreach array $arrays {
        lassign $array name l segs
        set nx [llength $segs]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $nx \
            guard 1 viagb 0 viagt 0 viagl 100 viagr 100 full_metal 1
        place $name $x $y
        set hx [expr {($nx - 1) * 83 + 148}]
        set hl [expr {int(round($l * 100))}]
        set hy [expr {$hl + 529}]
        set cx [expr {$x + $hx}]
        set cy [expr {$y + $hy}]
        set k 0
        foreach seg $segs {
            lassign $seg high low
            set sx [expr {$cx + (2 * $k - $nx + 1) * 83}]
            lappend up [list $high $sx [expr {$cy + $hl + 199}]]
            lappend down [list $low $sx [expr {$cy - $hl - 199}]]
            incr k
        }
        via 1 $x $cy
        strip metal2 $colx(VSS) $cy $x $cy 72
        tap_column VSS $cy
        set top [expr {max($top, $y + 2 * $hy)}]
        set x [expr {$x + 2 * $hx + 300}]
    }
    set high [stubs $up [expr {$top + 130}] 1]
    set low [stubs $down [expr {$y - 130}] -1]
    return [list $low $high]
}

# width of such a row
proc res_width {arrays} {
    set width -300
    foreach array $arrays {
        incr width [expr {2 * (([llength [lindex $array 2]] - 1) * 83 + 148) + 300}]
    }
    return $width
}

# series chain of segments from a to b, serpentine; returns {top bottom} pairs
proc chain {a b n tag} {
    set segs {}
    for {set k 0} {$k < $n} {incr k} {
        set lower [expr {$k == 0 ? $a : "${tag}_$k"}]
        set upper [expr {$k == $n - 1 ? $b : "${tag}_[expr {$k + 1}]"}]
        if {$k % 2 == 0} {lappend segs [list $upper $lower]} else {lappend segs [list $lower $upper]}
    }
    return $segs
}

# MIM capacitor; its top plate leaves on metal 4 above it, its bottom plate
# through the generator's metal 4 strip on its right, both to their columns;
# a flipped one is the mirror image about the axis, its strip on the left
proc mim {name w l x y top bottom {flip 0}} {
    global colx colpts axis
    set cw [iu $w]
    set cl [iu $l]
    set tx [expr {$x + 40 + $cw / 2}]
    set sx [expr {$x + $cw + 320}]
    set px $x
    if {$flip} {
        set px [expr {2 * $axis - $x - $cw - 372}]
        set tx [expr {2 * $axis - $tx}]
        set sx [expr {2 * $axis - $sx}]
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx 1 ny 1
    place $name $px $y
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    set ty [expr {$y + $cl + 280}]
    strip metal4 $tx [expr {$y + $cl - 200}] $tx [expr {$ty + 100}] 400
    strip metal4 $tx $ty $colx($top) $ty 200
    via 3 $colx($top) $ty
    lappend colpts($top) $ty
    set by [expr {$y + $cl / 2 + 40}]
    strip metal4 $sx $by $colx($bottom) $by 200
    via 3 $colx($bottom) $by
    lappend colpts($bottom) $by
    return [expr {$ty + 100}]
}

# substrate tap ring on a centre line, strapped with metal 1 all round
proc tap_ring {x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        box values [expr {$a - 50}] [expr {$b - 50}] [expr {$c + 50}] [expr {$d + 50}]
        sky130::subconn_draw
        box values [expr {$a - 30}] [expr {$b - 30}] [expr {$c + 30}] [expr {$d + 30}]
        sky130::mcon_draw
    }
}

# a net name on a column, for probes; no port
proc name_net {net y} {
    global colx colpts
    lappend colpts($net) $y
    set x $colx($net)
    box values [expr {$x - 30}] [expr {$y - 40}] [expr {$x + 30}] [expr {$y + 40}]
    paint metal3
    label $net c metal3
}

proc finish {cell} {
    global colx colpts bbox track_axis
    draw_columns
    array unset colx
    array unset colpts
    unset -nocomplain track_axis
    select top cell
    set bbox($cell) [box values]
    save $cell
}

# transmission gates
load clamp_switch
# the two gates are mirror images about the axis at x = 1602
set track_axis 1602
foreach {net x} {VSS 100 OUTP 260 OAP 420 KEY 1522} {
    column $net $x
}
foreach {net x} {VDD 100 OUTN 260 OAN 420 KEYB 1522} {
    column $net [expr {3204 - $x}]
}
set top [mos_row n 560 0 VSS {
    {mnp 2.5 0.5 3 {KEYB KEY KEY} {OUTP OUTP OAP OUTP}}
    {- 3}
    {mnn 2.5 0.5 3 {KEY KEY KEYB} {OUTN OAN OUTN OUTN}}
}]
set top [mos_row p 560 [expr {$top + 600}] VDD {
    {mpp 5 0.5 3 {KEY KEYB KEYB} {OUTP OUTP OAP OUTP}}
    {- 3}
    {mpn 5 0.5 3 {KEYB KEYB KEY} {OUTN OAN OUTN OUTN}}
}]
set high [expr {$top + 500}]
pin OUTP 1 $high
pin OUTN 2 $high
pin OAP 3 -300
pin OAN 4 -300
pin KEY 5 -300
pin KEYB 6 -300
pin VDD 7 -300
pin VSS 8 -300
finish clamp_switch

# folded-cascode OTA with its auto-zero, drawn about a vertical axis: the P
# side's devices and nets on the left, the N side's mirrored on the right,
# shared ones on the axis; the column band is ordered the same way
load clamp_ota
set axis 0
set track_axis $axis
set row_half 0
set band {CAZP VTP net6 net8 INP OAP net14 net3 net11 net2
          VDD AZI AZIB IBIAS net1 net12 net13 CMC AZ AZB VSS
          net5 net10 net4 net15 OAN INN net9 net7 VTN CAZN}
set k [expr {-([llength $band] / 2)}]
foreach net $band {
    column $net [expr {$axis + $k * 160}]
    incr k
}

# sinks with the replica on one side and its dummy on the other
set y [mos_row_at n $axis 0 VSS {
    {mrsd 1.95 4 1 VSS {VSS VSS}}
    {- 1}
    {msink 12.5 4 10 {VSS CMC CMC CMC CMC CMC CMC CMC CMC VSS}
        {VSS VSS net3 VSS net3 VSS net4 VSS net4 VSS VSS}}
    {- 1}
    {mrs 1.95 4 1 net13 {VSS net13}}
}]

# NMOS cascodes between the NMOS halves of the input and sample switches,
# then the PMOS halves about the auxiliary tails; the switches stand clear
# of the band, since their stripes rise on metal 3
set y [mos_row_at n $axis [expr {$y + 500}] VSS {
    {mnip 2 0.5 2 {AZIB AZI} {INP net8 VTP} lift}
    {- 1}
    {mnzp 0.5 0.5 3 {AZB AZ AZ} {CAZP CAZP OAP CAZP} lift}
    {- 1}
    {mcp 12.5 2 8 net12 {net3 OAP net3 OAP net3 OAP net3 OAP net3}}
    {- 1}
    {mcn 12.5 2 8 net12 {net4 OAN net4 OAN net4 OAN net4 OAN net4}}
    {- 1}
    {mnzn 0.5 0.5 3 {AZ AZ AZB} {CAZN OAN CAZN CAZN} lift}
    {- 1}
    {mnin 2 0.5 2 {AZI AZIB} {VTN net9 INN} lift}
}]
set y [mos_row_at p $axis [expr {$y + 700}] VDD {
    {mpip 4 0.5 2 {AZI AZIB} {INP net8 VTP} lift}
    {- 0.8}
    {mpzp 1 0.5 3 {AZ AZB AZB} {CAZP CAZP OAP CAZP} lift}
    {- 0.8}
    {mtx 1.25 4 10 {VDD net1 net1 net1 net1 net1 net1 net1 net1 VDD}
        {VDD VDD net6 VDD net7 VDD net7 VDD net6 VDD VDD}}
    {- 0.8}
    {mpzn 1 0.5 3 {AZB AZB AZ} {CAZN OAN CAZN CAZN} lift}
    {- 0.8}
    {mpin 4 0.5 2 {AZIB AZI} {VTN net9 INN} lift}
}]

# reference, main tails and the replica's feed
set y [mos_row_at p $axis [expr {$y + 500}] VDD {
    {mref 8 4 2 net1 {net1 VDD net1}}
    {- 0.8}
    {mtail 10 4 10 {VDD net1 net1 net1 net1 net1 net1 net1 net1 VDD}
        {VDD VDD net2 VDD net5 VDD net5 VDD net2 VDD VDD}}
    {- 0.8}
    {mbn 4 4 1 net1 {net12 VDD}}
}]

# PMOS cascodes, then the top sources in two rows with the sides exchanged
set y [mos_row_at p $axis [expr {$y + 500}] VDD {
    {mkp 16 4 4 IBIAS {net11 OAP net11 OAP net11}}
    {mkn 16 4 4 IBIAS {net10 OAN net10 OAN net10}}
}]
set y [mos_row_at p $axis [expr {$y + 500}] VDD {
    {mtop1 16.25 8 10 {VDD net1 net1 net1 net1 net1 net1 net1 net1 VDD}
        {VDD VDD net11 VDD net11 VDD net10 VDD net10 VDD VDD}}
}]
set y [mos_row_at p $axis [expr {$y + 500}] VDD {
    {mtop2 16.25 8 10 {VDD net1 net1 net1 net1 net1 net1 net1 net1 VDD}
        {VDD VDD net10 VDD net10 VDD net11 VDD net11 VDD VDD}}
}]

# main pairs, each in two wells on a diagonal so that all four share one centroid
set pair_a {10 {net2 net8 net8 VTP VTP VTP VTP net8 net8 net2}
    {net2 net2 net3 net2 net4 net2 net4 net2 net3 net2 net2}}
set pair_b {10 {net5 net9 net9 VTN VTN VTN VTN net9 net9 net5}
    {net5 net5 net4 net5 net3 net5 net3 net5 net4 net5 net5}}
set y [mos_row_at p $axis [expr {$y + 600}] - [list \
    [list mina1 20 2.5 {*}$pair_a] {- 3} [list minb1 20 2.5 {*}$pair_b]]]
set y [mos_row_at p $axis [expr {$y + 600}] - [list \
    [list minb2 20 2.5 {*}$pair_b] {- 3} [list mina2 20 2.5 {*}$pair_a]]]

# auxiliary pairs as quads on the same axis: each well holds one unit of
# either device, and the two wells of a pair stand on a diagonal
set y [mos_row_at p $axis [expr {$y + 600}] - {
    {maxp1 8 4 6 {net6 CAZP CAZP VTP VTP net6} {net6 net6 net3 net6 net4 net6 net6}}
    {- 3}
    {maxn1 8 4 6 {net7 VTN VTN CAZN CAZN net7} {net7 net7 net3 net7 net4 net7 net7}}
}]
set y [mos_row_at p $axis [expr {$y + 600}] - {
    {maxn2 8 4 6 {net7 CAZN CAZN VTN VTN net7} {net7 net7 net4 net7 net3 net7 net7}}
    {- 3}
    {maxp2 8 4 6 {net6 VTP VTP CAZP CAZP net6} {net6 net6 net4 net6 net3 net6 net6}}
}]

# resistors in one row: the bias resistor and the compensation zeros,
# mirrored about it, in 25 um segments, between the two halves of the
# replica's step in 30 um segments
set rota [list {VSS VSS} {*}[chain net14 CMC 4 rzp] {*}[chain IBIAS net1 5 rp] \
    {*}[lreverse [chain net15 CMC 4 rzn]] {VSS VSS}]
set arrays [list \
    [list rrepp 30 [list {VSS VSS} {*}[chain net13 rnm 6 rnp] {VSS VSS}]] \
    [list rota 25 $rota] \
    [list rrepn 30 [list {VSS VSS} {*}[lreverse [chain net12 rnm 6 rnn]] {VSS VSS}]]]
set high [lindex [res_row $arrays [expr {$axis - [res_width $arrays] / 2}] [expr {$y + 1600}]] 1]

# output loads, Miller capacitors and hold capacitors beside the devices,
# the N side's the mirror image of the P side's
set cap_x [expr {$axis - $row_half - 1200 - [iu 27.24] - 372}]
set y 200
foreach {name w top bottom} {
    cazp1 22.36 CAZP VSS
    cazp2 22.36 CAZP VSS
    cop1 27.24 OAP VSS
    cop2 27.24 OAP VSS
    ccp 19 net14 OAP
} {
    set n [string map {p n P N net14 net15} $name]
    set ntop [string map {P N net14 net15} $top]
    set nbottom [string map {P N} $bottom]
    mim $n $w $w $cap_x $y $ntop $nbottom 1
    set y [expr {[mim $name $w $w $cap_x $y $top $bottom] + 400}]
}

set top [expr {max($y, $high) + 1000}]
name_net CAZP $top
name_net CAZN $top
set n 1
foreach net {OAP OAN INP INN VTP VTN CMC AZ AZB AZI AZIB IBIAS VDD VSS} {
    pin $net $n $top
    incr n
}
finish clamp_ota

# common-mode feedback
load clamp_cmfb
set x 6000
# OAP and OAN on either side of the sense midpoint, VCM away from both
foreach net {VCM IBIAS net1 net2 CMC VDD OAP net9 OAN VSS} {
    column $net $x
    incr x 160
}
set x0 [expr {$x + 300}]

set y [mos_row n $x0 0 VSS {
    {mdd1 3 10.2 1 VSS {VSS VSS}}
    {- 1}
    {mdiode 3 10.2 4 net2 {net2 VSS CMC VSS net2}}
    {- 1}
    {mdd2 3 10.2 1 VSS {VSS VSS}}
}]
set y [mos_row p $x0 [expr {$y + 700}] VDD {
    {mref 8 4 2 IBIAS {IBIAS VDD IBIAS}}
    {- 0.8}
    {mtail 4.8 4 2 IBIAS {net1 VDD net1}}
}]
set y [mos_row p $x0 [expr {$y + 700}] net1 {
    {mpd1 6 16 1 net1 {net1 net1}}
    {mpair 6 16 4 {net9 VCM VCM net9} {net2 net1 CMC net1 net2}}
    {mpd2 6 16 1 net1 {net1 net1}}
}]

# sense resistors interleaved segment by segment between dummy ends, then
# the feedback resistor; 235 um segments, twenty to a 4700 um resistor
set segs [list {VSS VSS}]
foreach p [chain OAP net9 80 rsp] n [chain OAN net9 80 rsn] {lappend segs $p $n}
lappend segs {VSS VSS} {*}[chain net2 CMC 20 rf] {VSS VSS}
set high [lindex [res_row [list [list rcmfb 235 $segs]] $x0 [expr {$y + 1600}]] 1]

# sense bypass capacitors on the left
set y 200
foreach {name top bottom} {cbn net9 OAN cbp net9 OAP} {
    set y [expr {[mim $name 22.2 22.2 200 $y $top $bottom] + 400}]
}

set n 1
foreach net {OAP OAN VCM CMC IBIAS VDD VSS} {
    pin $net $n [expr {max($y, $high) + 1000}]
    incr n
}
finish clamp_cmfb

# coupling capacitors: 10 + 10 units of 28.15 um in four rows of five,
# ABABA, BABAB, BABAB, ABABA, A coupling CVBS to OUTP and B GSENSE to OUTN,
# so that both centroids lie at the centre; a narrow ring of dummies around
# them sits on a substrate tap ring
load coupling_cap
set unit 5630
set gap_x 320
set gap_y 760
set ring 800
set pitch_x [expr {$unit + $gap_x}]
set pitch_y [expr {$unit + $gap_y}]
set pattern {ABABA BABAB BABAB ABABA}
set right [expr {4 * $pitch_x + $unit}]
set upper [expr {3 * $pitch_y + $unit}]

# one MIM with its capacitor's lower left at (x, y), its via strip on the
# given side; units are turned so that the strip lies above or below
proc mim_unit {name w l side x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx 1 ny 1
    select cell $name
    switch $side {
        up {clockwise 270; set off {40 40}}
        down {clockwise 270; upsidedown; set off {40 332}}
        left {sideways; set off {332 40}}
        right {set off {40 40}}
    }
    select clear
    put $name [expr {$x - [lindex $off 0]}] [expr {$y - [lindex $off 1]}]
}

# pin lines run on metal 3 in the gaps between rows, CVBS in even gaps and
# GSENSE in odd ones, each unit's bottom plate taken on its strip side to the
# gap of its own pin: that puts half of either capacitor's units upside down
proc pin_y {k} {
    global pitch_y gap_y
    return [expr {$k * $pitch_y - $gap_y + 280}]
}
set n 0
for {set row 0} {$row < 4} {incr row} {
    for {set col 0} {$col < 5} {incr col} {
        set kind [string index [lindex $pattern $row] $col]
        set even [expr {$kind eq "A"}]
        set x [expr {$col * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        if {($row % 2 == 0) == $even} {set side down} else {set side up}
        mim_unit cu[incr n] 28.15 28.15 $side $x $y

        # top plate to the node line in the gap beside it, OUTP in even gaps
        set mid [expr {$y + $unit / 2}]
        if {($col % 2 == 0) == $even} {
            rect metal4 [expr {$x - $gap_x / 2 - 60}] [expr {$mid - 200}] [expr {$x + 140}] [expr {$mid + 200}]
        } else {
            rect metal4 [expr {$x + $unit - 140}] [expr {$mid - 200}] [expr {$x + $unit + $gap_x / 2 + 60}] [expr {$mid + 200}]
        }
    }
}
for {set k 0} {$k <= 4} {incr k} {
    set y [pin_y $k]
    if {$k % 2 == 0} {
        rect metal3 -2000 $y [expr {$right + 40}] [expr {$y + $gap_y - 560}]
    } else {
        rect metal3 -40 $y [expr {$right + $gap_x + $ring + 880}] [expr {$y + $gap_y - 560}]
    }
}
set spine_a -2000
set spine_b [expr {$right + $gap_x + $ring + 580}]
rect metal3 $spine_a [pin_y 0] [expr {$spine_a + 300}] [expr {[pin_y 4] + $gap_y - 560}]
rect metal3 $spine_b [pin_y 1] [expr {$spine_b + 300}] [expr {[pin_y 3] + $gap_y - 560}]

# node lines on metal 4 in the gaps between columns, down through the
# dummy ring to two spines below it; OUTN's cross under OUTP's on metal 3
set low [expr {-$gap_y - $ring}]
set outp_y [expr {$low - 940}]
set outn_y [expr {$low - 1640}]
for {set k 0} {$k <= 5} {incr k} {
    set x [expr {$k * $pitch_x - $gap_x / 2}]
    set top [expr {3 * $pitch_y + $unit / 2 + 200}]
    if {$k % 2 == 0} {
        strip metal4 $x [expr {$outp_y - 100}] $x $top 120
    } else {
        set turn [expr {$low - 500}]
        strip metal4 $x $turn $x $top 120
        via 3 $x $turn
        strip metal3 $x $turn $x $outn_y 120
        via 3 $x $outn_y
    }
}
set p0 [expr {-$gap_x / 2 - 60}]
set p1 [expr {4 * $pitch_x - $gap_x / 2 + 60}]
set n0 [expr {$pitch_x - $gap_x / 2 - 60}]
set n1 [expr {5 * $pitch_x - $gap_x / 2 + 60}]
rect metal4 $p0 [expr {$outp_y - 100}] $p1 [expr {$outp_y + 100}]
rect metal4 $n0 [expr {$outn_y - 100}] $n1 [expr {$outn_y + 100}]

# dummy ring: one narrow piece beside every row and column and one at every
# corner, its via strip outwards, its plates joined, on the tap ring
set xs [list [expr {-$gap_x - $ring}]]
set ws [list $ring]
for {set col 0} {$col < 5} {incr col} {lappend xs [expr {$col * $pitch_x}]; lappend ws $unit}
lappend xs [expr {$right + $gap_x}]; lappend ws $ring
set ys [list $low]
set hs [list $ring]
for {set row 0} {$row < 4} {incr row} {lappend ys [expr {$row * $pitch_y}]; lappend hs $unit}
lappend ys [expr {$upper + $gap_y}]; lappend hs $ring

set tx0 [expr {[lindex $xs 0] - 100}]
set tx1 [expr {[lindex $xs end] + $ring + 100}]
set ty0 [expr {$low - 100}]
set ty1 [expr {[lindex $ys end] + $ring + 100}]
tap_ring $tx0 $ty0 $tx1 $ty1

set n 0
foreach j {0 1 2 3 4 5} y $ys h $hs {
    foreach i {0 1 2 3 4 5 6} x $xs w $ws {
        set edge_x [expr {$i == 0 || $i == 6}]
        set edge_y [expr {$j == 0 || $j == 5}]
        if {!$edge_x && !$edge_y} continue
        if {$edge_x} {
            set side [expr {$i == 0 ? "left" : "right"}]
            set gw [expr {$w / 200.0}]
            set gl [expr {$h / 200.0}]
        } else {
            set side [expr {$j == 0 ? "down" : "up"}]
            set gw [expr {$h / 200.0}]
            set gl [expr {$w / 200.0}]
        }
        mim_unit du[incr n] $gw $gl $side $x $y

        # plates joined across the strip side, and vias down to the tap ring
        set cx [expr {$x + $w / 2}]
        set cy [expr {$y + $h / 2}]
        switch $side {
            left {
                rect metal4 [expr {$x - 300}] [expr {$cy - 200}] [expr {$x + 100}] [expr {$cy + 200}]
                set vias [list $tx0 $y $tx0 [expr {$y + $h}]]
            }
            right {
                rect metal4 [expr {$x + $w - 100}] [expr {$cy - 200}] [expr {$x + $w + 300}] [expr {$cy + 200}]
                set vias [list $tx1 $y $tx1 [expr {$y + $h}]]
            }
            down {
                rect metal4 [expr {$cx - 200}] [expr {$y - 300}] [expr {$cx + 200}] [expr {$y + 100}]
                set vias [list $x $ty0 [expr {$x + $w}] $ty0]
            }
            up {
                rect metal4 [expr {$cx - 200}] [expr {$y + $h - 100}] [expr {$cx + 200}] [expr {$y + $h + 300}]
                set vias [list $x $ty1 [expr {$x + $w}] $ty1]
            }
        }
        lassign $vias ax ay bx by
        set steps [expr {max(1, max($bx - $ax, $by - $ay) / 400)}]
        for {set s 0} {$s <= $steps} {incr s} {
            set vx [expr {$ax + ($bx - $ax) * $s / $steps}]
            set vy [expr {$ay + ($by - $ay) * $s / $steps}]
            if {$s == 0} {set vx [expr {$vx + ($bx - $ax > 0 ? 100 : 0)}]; set vy [expr {$vy + ($by - $ay > 0 ? 100 : 0)}]}
            if {$s == $steps} {set vx [expr {$vx - ($bx - $ax > 0 ? 100 : 0)}]; set vy [expr {$vy - ($by - $ay > 0 ? 100 : 0)}]}
            via 1 $vx $vy
            via 2 $vx $vy
        }
    }
}

# VSS taken from the tap ring's corner to a metal 3 pad clear of the capacitors
set vx [expr {$tx0 - 500}]
set vy [expr {$ty0 - 600}]
rect metal1 [expr {$tx0 - 30}] [expr {$vy - 30}] [expr {$tx0 + 30}] $ty0
rect metal1 $vx [expr {$vy - 30}] $tx0 [expr {$vy + 30}]
via 1 $vx $vy
via 2 $vx $vy

set mid_a [expr {([pin_y 0] + [pin_y 4]) / 2}]
set mid_b [expr {([pin_y 1] + [pin_y 3]) / 2}]
port_at CVBS 1 metal3 $spine_a [expr {$mid_a - 200}] [expr {$spine_a + 300}] [expr {$mid_a + 200}]
port_at GSENSE 2 metal3 $spine_b [expr {$mid_b - 200}] [expr {$spine_b + 300}] [expr {$mid_b + 200}]
set x [expr {2 * $pitch_x - $gap_x / 2}]
port_at OUTP 3 metal4 [expr {$x - 100}] [expr {$outp_y - 100}] [expr {$x + 100}] [expr {$outp_y + 100}]
set x [expr {3 * $pitch_x - $gap_x / 2}]
port_at OUTN 4 metal4 [expr {$x - 100}] [expr {$outn_y - 100}] [expr {$x + 100}] [expr {$outn_y + 100}]
port_at VSS 5 metal3 [expr {$vx - 200}] [expr {$vy - 200}] [expr {$vx + 200}] [expr {$vy + 200}]
finish coupling_cap

# the core: OTA and CMFB side by side, the supply and loop buses above them,
# the switches above the buses on the OTA's axis, the capacitors on top, and
# a substrate tap ring around it all
load clamp_core

proc instance {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    select cell ${cell}_0
    identify $name
    select clear
}

# a port of an instance, in core coordinates
proc at {cell net} {
    global ports origin
    lassign [dict get $ports $cell $net] x y
    lassign $origin($cell) ox oy
    return [list [expr {$x + $ox}] [expr {$y + $oy}]]
}

# a cell's port carried on metal 3 to a bus line and joined there
proc drop {cell net bus} {
    global busy
    lassign [at $cell $net] x y
    set b [dict get $busy $bus]
    strip metal3 $x $y $x $b 60
    via 3 $x $b
    return $x
}

lassign $bbox(clamp_ota) ax0 ay0 ax1 ay1
lassign $bbox(clamp_cmfb) bx0 by0 bx1 by1
set origin(clamp_ota) {0 0}
set ota_top [lindex [dict get $ports clamp_ota OAP] 1]
set cmfb_top [lindex [dict get $ports clamp_cmfb OAP] 1]
set origin(clamp_cmfb) [list [expr {$ax1 + 3000 - $bx0}] [expr {$ota_top - $cmfb_top}]]
instance clamp_ota xota 0 0
instance clamp_cmfb xcmfb {*}$origin(clamp_cmfb)

# buses, the loop's lowest so that the switches' supply drops stay above
# the OTA's output drops
set busy [dict create]
set y [expr {$ota_top + 1500}]
foreach bus {OAP OAN CMC VDD VSS} {
    dict set busy $bus $y
    incr y 800
}
set span [dict create]
foreach {cell net bus} {
    clamp_ota OAP OAP  clamp_ota INP OAP  clamp_cmfb OAP OAP
    clamp_ota OAN OAN  clamp_ota INN OAN  clamp_cmfb OAN OAN
    clamp_ota CMC CMC  clamp_cmfb CMC CMC
    clamp_ota VDD VDD  clamp_cmfb VDD VDD
    clamp_ota VSS VSS  clamp_cmfb VSS VSS
} {
    dict lappend span $bus [drop $cell $net $bus]
}

# switches on the axis
lassign $bbox(clamp_switch) sx0 sy0 sx1 sy1
set origin(clamp_switch) [list [expr {$axis - 1602}] [expr {$y + 1500 - $sy0}]]
instance clamp_switch xswitch {*}$origin(clamp_switch)
foreach net {OAP OAN VDD VSS} {
    dict lappend span $net [drop clamp_switch $net $net]
}

# capacitors above, their nodes brought down as mirror images to the switches
lassign $bbox(coupling_cap) cx0 cy0 cx1 cy1
set cap_axis [expr {([lindex [dict get $ports coupling_cap OUTP] 0] + [lindex [dict get $ports coupling_cap OUTN] 0]) / 2}]
set switch_top [lindex [at clamp_switch OUTP] 1]
set origin(coupling_cap) [list [expr {$axis - $cap_axis}] [expr {$switch_top + 2500 - $cy0}]]
instance coupling_cap xcap {*}$origin(coupling_cap)
set wire_y [expr {$switch_top + 1000}]
foreach net {OUTP OUTN} {
    lassign [at coupling_cap $net] x y
    lassign [at clamp_switch $net] sx sy
    via 3 $x $y
    strip metal3 $x $y $x $wire_y 300
    via 3 $x $wire_y
    strip metal4 $x $wire_y $sx $wire_y 400
    via 3 $sx $wire_y
    strip metal3 $sx $sy $sx $wire_y 300
}

# the capacitor ring's ground to the VSS bus
lassign [at coupling_cap VSS] x y
set b [dict get $busy VSS]
strip metal3 $x $y $x $b 300
via 3 $x $b
dict lappend span VSS $x

dict for {bus xs} $span {
    set b [dict get $busy $bus]
    strip metal4 [expr {[tcl::mathfunc::min {*}$xs] - 200}] $b [expr {[tcl::mathfunc::max {*}$xs] + 200}] $b 300
}

# substrate tap ring 4 um outside everything, joined to the VSS bus at its left
select top cell
lassign [box values] x0 y0 x1 y1
select clear
set x0 [expr {$x0 - 800}]
set y0 [expr {$y0 - 800}]
set x1 [expr {$x1 + 800}]
set y1 [expr {$y1 + 800}]
tap_ring $x0 $y0 $x1 $y1
set b [dict get $busy VSS]
strip metal4 $x0 $b [expr {[tcl::mathfunc::min {*}[dict get $span VSS]] - 200}] $b 300
via 1 $x0 $b
via 2 $x0 $b
via 3 $x0 $b
rect metal3 [expr {$x0 - 150}] [expr {$b - 150}] [expr {$x0 + 150}] [expr {$b + 150}]

# ports of the core
set n 1
foreach {net cell pin layer} {
    CVBS coupling_cap CVBS metal3  GSENSE coupling_cap GSENSE metal3
    OUTP coupling_cap OUTP metal4  OUTN coupling_cap OUTN metal4
    VTP clamp_ota VTP metal3  VTN clamp_ota VTN metal3  VCM clamp_cmfb VCM metal3
    KEY clamp_switch KEY metal3  KEYB clamp_switch KEYB metal3
    AZ clamp_ota AZ metal3  AZB clamp_ota AZB metal3  AZI clamp_ota AZI metal3  AZIB clamp_ota AZIB metal3
    IB_OTA clamp_ota IBIAS metal3  IB_CMFB clamp_cmfb IBIAS metal3
} {
    lassign [at $cell $pin] x y
    port_at $net $n $layer [expr {$x - 30}] [expr {$y - 100}] [expr {$x + 30}] [expr {$y + 100}]
    incr n
}
foreach net {VDD VSS} {
    set b [dict get $busy $net]
    set x [expr {[tcl::mathfunc::min {*}[dict get $span $net]] - 100}]
    port_at $net $n metal4 $x [expr {$b - 100}] [expr {$x + 200}] [expr {$b + 100}]
    incr n
}
finish clamp_core

# Magic drops the resistors' RPM implant from every GDS write of a cell after
# its first, so the GDS is written once, from the top, and layout/split.py
# copies the parts out of it
load clamp_core
gds write ../gds/clamp_core.gds
quit -noprompt
