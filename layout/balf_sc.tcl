# balf_sc, the switched-capacitor core, drawn from the kit's generators (um)

units internal
snap internal
cellname rename (UNNAMED) balf_sc
load balf_sc
tech unlock *

set model(n) sky130_fd_pr__nfet_01v8
set model(p) sky130_fd_pr__pfet_01v8

# gate contact centre beyond the channel edge, from the kit's generator rules
set gate_reach(n) 0.275
set gate_reach(p) 0.32

set track_pitch 0.8
set diff_gap 0.8

# unit MIM pitch of the kit's array generator, and the riser's place in the
# gap between two units of a row
set mim_pitch_x 7.36
set mim_pitch_y 5.9
set riser_dx 4.6

proc internal {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [internal [expr {min($x0, $x1)}]] [internal [expr {min($y0, $y1)}]] \
        [internal [expr {max($x0, $x1)}]] [internal [expr {max($y0, $y1)}]]
    paint $layer
}

proc tile {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# ---------------------------------------------------------------- devices

# one generated cell for each kind and size, placed by its centre and
# turned a quarter clockwise in rows of wide devices
proc device {name kind w l x y turn} {
    global model cells
    set key "$kind/$w/$l"
    if {![info exists cells($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$model($kind) gen_$name w $w l $l nf 1 m 1 guard 0
        select cell gen_$name
        set cells($key) [instance list celldef]
        delete
    }
    if {$turn} {
        getcell $cells($key) 90 child 0 0 parent [internal $x] [internal $y]
    } else {
        getcell $cells($key) child 0 0 parent [internal $x] [internal $y]
    }
    identify $name
}

# placement list of one row: {name kind w l gate drain source ?x?}
# Un-turned devices drop drain and source to one side and the gate to the
# other; turned ones have the drain on top and the source below.
proc place_row {row kind y list {turn 0}} {
    global diff_gap gate_reach devices rows pins turned
    set turned($row) $turn
    set x 0.0
    set last_half 0
    set top 0.0
    set left 1e9
    set right -1e9
    foreach entry $list {
        lassign $entry name kind w l gate drain source at
        set gate_half [expr {$w / 2.0 + $gate_reach($kind) + 0.2}]
        if {$turn} {
            set half $gate_half
            set reach [expr {$l / 2.0 + 0.35}]
        } else {
            set half [expr {$l / 2.0 + 0.29}]
            set reach $gate_half
        }
        if {$at ne ""} {
            set x $at
        } elseif {$last_half != 0} {
            set x [expr {$x + $last_half + $diff_gap + $half}]
        }
        set last_half $half
        device $name $kind $w $l $x $y $turn
        set devices($name) [list $x $y $w $l $kind]

        # short gates' contacts are too small for metal1's minimum area
        if {$l < 0.4} {
            foreach side {1 -1} {
                set reach_gate [expr {$w / 2.0 + $gate_reach($kind)}]
                if {$turn} {
                    tile m1 [expr {$x + $side * $reach_gate}] $y 0.26 0.5
                } else {
                    tile m1 $x [expr {$y + $side * $reach_gate}] 0.5 0.26
                }
            }
        }
        set top [expr {max($top, $reach)}]
        set left [expr {min($left, $x - $half)}]
        set right [expr {max($right, $x + $half)}]
        lappend pins($row) [list $gate g $name] [list $drain d $name] [list $source s $name]
    }
    dict set rows $row [list $kind $y $left $right $top]
}

# tap ring round a row, tied to its rail from its top side, the only one
# that the generator covers with metal1
proc ring {row rail} {
    global rows pins
    lassign [dict get $rows $row] kind y left right top
    set margin 0.8
    set gw [expr {$right - $left + 2 * $margin}]
    set gh [expr {2 * ($top + $margin)}]
    set cx [expr {($left + $right) / 2.0}]
    if {$kind eq "n"} {
        set tap {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set tap {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    box values [internal $cx] [internal $y] [internal $cx] [internal $y]
    sky130::guard_ring $gw $gh [dict merge $::sky130::ruleset $tap {viagt 100 full_metal 1}]
    set x0 [expr {$cx - $gw / 2.0}]
    set x1 [expr {$cx + $gw / 2.0}]
    set y0 [expr {$y - $gh / 2.0}]
    set y1 [expr {$y + $gh / 2.0}]
    if {$kind ne "n"} {
        rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    }
    lappend pins($row) [list $rail ring [list [expr {$x0 + 0.3}] $y1]]
    dict set rows $row [list $kind $y $left $right $top $y0 $y1]
}

# tracks of a row on one side, from y0 in steps of dy; a list entry holds the
# nets that share a track, and an empty entry leaves a track out
proc channel {row side y0 dy nets} {
    global track_y
    set k 0
    foreach entry $nets {
        foreach net $entry {
            set track_y($row,$side,$net) [expr {$y0 + $k * $dy}]
        }
        incr k
    }
}

proc span {key x} {
    global spans
    if {[info exists spans($key)]} {
        lassign $spans($key) a b
        set spans($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set spans($key) [list $x $x]
    }
}

# drop every pin of a row to its net's track. Un-turned rows take gates to
# the side named in gate_side and drains and sources to the other; turned
# rows take drains up, sources down and gates from the end in gate_end.
proc drops {row} {
    global pins devices track_y gate_reach turned gate_side gate_end
    foreach pin $pins($row) {
        lassign $pin net what name
        set t [info exists track_y($row,t,$net)]
        set b [info exists track_y($row,b,$net)]
        if {!$t && !$b} {
            error "net $net of $name has no track in row $row"
        }
        if {$t && $b} {
            if {$what eq "g"} {
                set ch $gate_side($row)
            } else {
                set ch [expr {$gate_side($row) eq "t" ? "b" : "t"}]
            }
        } else {
            set ch [expr {$t ? "t" : "b"}]
        }
        if {$turned($row) && (($what eq "d" && $ch ne "t") || ($what eq "s" && $ch ne "b"))} {
            error "pin $what of $name in turned row $row must drop the other way"
        }
        set ty $track_y($row,$ch,$net)
        if {$what in {ring at}} {
            lassign $name px py
            tile via1 $px $py 0.32 0.26
        } else {
            lassign $devices($name) x y w l kind
            set up [expr {$ty > $y ? 1 : -1}]
            set reach [expr {$w / 2.0 + $gate_reach($kind)}]
            set off [expr {$l / 2.0 + 0.145}]
            if {$turned($row)} {
                switch $what {
                    g {
                        set end [expr {[info exists gate_end($row)] ? $gate_end($row) : -1}]
                        set px [expr {$x + $end * $reach}]
                        set py $y
                        tile via1 $px $py 0.26 0.32
                    }
                    d {
                        set px [expr {$x - $w / 2.0 + 0.16}]
                        set py [expr {$y + $off}]
                        tile via1 $px $py 0.32 0.26
                    }
                    s {
                        set px [expr {$x + $w / 2.0 - 0.16}]
                        set py [expr {$y - $off}]
                        tile via1 $px $py 0.32 0.26
                    }
                }
            } else {
                switch $what {
                    g {
                        set px $x
                        set py [expr {$y + $up * $reach}]
                        tile via1 $px $py 0.32 0.26
                    }
                    d - s {
                        set px [expr {$what eq "d" ? $x - $off : $x + $off}]
                        set py [expr {$y + $up * ($w / 2.0 - 0.16)}]
                        tile via1 $px $py 0.26 0.32
                    }
                }
            }
        }

        # a ring's short drop is drawn as wide as its vias, since a narrow
        # strip between them would leave a notch under metal2's spacing
        set strip [expr {$what eq "ring" && abs($ty - $py) < 1.0 ? 0.16 : 0.08}]
        rect m2 [expr {$px - $strip}] $py [expr {$px + $strip}] $ty
        tile via2 $px $ty 0.32 0.4
        span $row,$ch,$net $px
        lappend landings($ch,$net) $px
    }

    # landings closer than metal2's spacing are joined
    foreach key [array names landings] {
        set xs [lsort -real $landings($key)]
        set ty $track_y($row,$key)
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.8} {
                rect m2 $a [expr {$ty - 0.2}] $b [expr {$ty + 0.2}]
            }
        }
    }
}

# metal4 riser joining a net's tracks and buses in the rows named; row/ch
# names one side of a row alone
proc riser {net x rows_joined} {
    global track_y risers
    set ys {}
    foreach entry $rows_joined {
        lassign [split $entry /] row only
        foreach ch [expr {$only eq "" ? {t b bus ring} : [list $only]}] {
            if {![info exists track_y($row,$ch,$net)]} continue
            set ty $track_y($row,$ch,$net)
            lappend ys $ty
            tile via3 $x $ty 0.4 0.4
            span $row,$ch,$net $x
        }
    }
    if {[llength $ys] < 2} {
        error "riser $net at $x joins fewer than two tracks"
    }
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
    lappend risers($net) [list $x $y0 $y1]
}

# Every track is checked against the others before it is drawn, since a
# short between two tracks of a channel is hard to find in an LVS report.
proc tracks {} {
    global spans track_y track_w
    set drawn {}
    foreach key [array names spans] {
        lassign $spans($key) a b
        set ty $track_y($key)
        set half [expr {[info exists track_w($key)] ? $track_w($key) / 2.0 : 0.2}]
        set net [lindex [split $key ,] end]
        lappend drawn [list $net $ty $half [expr {$a - 0.2}] [expr {$b + 0.2}] $key]
    }
    foreach one $drawn {
        lassign $one net y h a b key
        foreach other $drawn {
            lassign $other net2 y2 h2 a2 b2 key2
            if {$net eq $net2} continue
            if {abs($y - $y2) < $h + $h2 + 0.3 && $a < $b2 + 0.3 && $a2 < $b + 0.3} {
                error "track $key meets track $key2"
            }
        }
        rect m3 $a [expr {$y - $h}] $b [expr {$y + $h}]
    }
}

# risers must keep apart unless they are one net in one line, and the
# routing's risers keep off the capacitor arrays
proc check_risers {} {
    global risers mim_box
    set all {}
    foreach net [array names risers] {
        foreach r $risers($net) {
            lappend all [concat $net $r]
        }
    }
    foreach one $all {
        lassign $one net x y0 y1 array
        foreach other $all {
            lassign $other net2 x2 y2 y3
            if {abs($x - $x2) < 0.7 && $y0 < $y3 + 0.7 && $y2 < $y1 + 0.7 \
                && ($net ne $net2 || abs($x - $x2) > 0.001)} {
                error "riser $net at $x meets riser $net2 at $x2"
            }
        }
        if {$array ne ""} continue
        foreach name [array names mim_box] {
            lassign $mim_box($name) xl yb xr yt
            if {$x > $xl - 0.5 && $x < $xr + 0.5 && $y0 < $yt && $y1 > $yb} {
                error "riser $net at $x crosses array $name"
            }
        }
    }
}

# ---------------------------------------------------------------- capacitors

proc unit_cell {} {
    global unitcell
    if {![info exists unitcell]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 gen_unit w 4.3 l 4.3 nx 1 ny 1
        select cell gen_unit
        set unitcell [instance list celldef]
        delete
    }
    return $unitcell
}

# every unit of an array, its dummy ring included, as one arrayed use; x0 y0
# is the plate centre of the first real unit (the generated cell's origin
# sits 0.73 um right of its plate centre)
proc mim_units {name x0 y0 ncols nrows} {
    global mim_pitch_x mim_pitch_y
    set x [expr {$x0 - $mim_pitch_x + 0.73}]
    set y [expr {$y0 - $mim_pitch_y}]
    getcell [unit_cell] child 0 0 parent [internal $x] [internal $y]
    identify $name
    box size [internal $mim_pitch_x] [internal $mim_pitch_y]
    array [expr {$ncols + 2}] [expr {$nrows + 2}]
}

# a dummy's top plate tied to its bottom plate's via column
proc mim_dummy {x y} {
    rect m4 [expr {$x + 1.9}] [expr {$y - 0.3}] [expr {$x + 3.4}] [expr {$y + 0.3}]
}

# Array of unit MIMs by columns, each {top bottom top_exit dummy_rows}. A
# column's top plates are joined by a metal4 strip down its middle and its
# bottom plates by the strip over their via3 column. Each strip leaves at one
# end (n or s), jogs in the row gap to the gap between two units, and climbs
# between them through the dummy ring to its metal3 bus. Dummy rows sit at the
# column's north end. Bus lists run outward from the ring. The ring's bottom
# plates are joined on metal3, and every dummy's plates are tied together.
proc mim_array {name x0 y0 ncols nrows columns north south bus_w} {
    global mim_pitch_x mim_pitch_y riser_dx track_y track_w mim_box mim_geometry risers
    set X $mim_pitch_x
    set Y $mim_pitch_y
    mim_units $name $x0 $y0 $ncols $nrows

    set ytop [expr {$y0 + $nrows * $Y}]
    set ybot [expr {$y0 - $Y}]
    set xl [expr {$x0 - $X - 2.35}]
    set xr [expr {$x0 + $ncols * $X + 3.81}]
    set mim_box($name) [list $xl [expr {$ybot - 2.35}] $xr [expr {$ytop + 2.35}]]
    set mim_geometry($name) [list $x0 $y0 $ncols $nrows $ybot $ytop]

    # buses, 1.25 um clear of the ring's bottom plates (capm.2b, capm.11);
    # a - leaves a place free
    foreach nets [list $north $south] edge [list $ytop $ybot] sign {1 -1} {
        set k 0
        foreach net $nets {
            if {$net ne "-"} {
                set key $name,bus,$net
                set track_y($key) [expr {$edge + $sign * (3.6 + $bus_w / 2.0 + $k * ($bus_w + 0.4))}]
                set track_w($key) $bus_w
                span $key [expr {$x0 - $X + 0.2}]
                span $key [expr {$x0 + $ncols * $X - 0.2}]
            }
            incr k
        }
    }

    # ring
    rect m3 $xl [expr {$ybot - 2.35}] $xr [expr {$ybot + 2.35}]
    rect m3 $xl [expr {$ytop - 2.35}] $xr [expr {$ytop + 2.35}]
    foreach c [list -1 $ncols] {
        set x [expr {$x0 + $c * $X}]
        rect m3 [expr {$x - 2.35}] [expr {$ybot - 2.35}] [expr {$x + 3.81}] [expr {$ytop + 2.35}]
    }
    for {set c -1} {$c <= $ncols} {incr c} {
        mim_dummy [expr {$x0 + $c * $X}] $ybot
        mim_dummy [expr {$x0 + $c * $X}] $ytop
    }
    for {set r 0} {$r < $nrows} {incr r} {
        mim_dummy [expr {$x0 - $X}] [expr {$y0 + $r * $Y}]
        mim_dummy [expr {$x0 + $ncols * $X}] [expr {$y0 + $r * $Y}]
    }

    set c 0
    foreach column $columns {
        lassign $column top bottom exit dummies
        set x [expr {$x0 + $c * $X}]
        set rx [expr {$x + $riser_dx}]
        set ya $y0
        set yb [expr {$y0 + ($nrows - [llength $dummies] - 1) * $Y}]
        foreach r $dummies {
            mim_dummy $x [expr {$y0 + $r * $Y}]
        }
        if {[llength $dummies]} {
            rect m3 [expr {$x - 2.35}] [expr {$yb + $Y - 2.35}] [expr {$x + 3.81}] [expr {$ytop + 2.35}]
        }

        rect m4 [expr {$x - 0.26}] $ya [expr {$x + 0.26}] $yb
        rect m4 [expr {$x + 3.31}] [expr {$ya - 2.29}] [expr {$x + 3.79}] [expr {$yb + 2.29}]
        foreach net [list $top $bottom] side [list $exit [expr {$exit eq "n" ? "s" : "n"}]] \
            left [list [expr {$x - 0.26}] [expr {$x + 3.31}]] width {0.52 0.48} {
            if {$side eq "n"} {
                set jy [expr {$yb + $Y / 2.0}]
                set strip_end $yb
            } else {
                set jy [expr {$ya - $Y / 2.0}]
                set strip_end $ya
            }
            rect m4 $left $strip_end [expr {$left + $width}] $jy
            rect m4 $left [expr {$jy - 0.2}] [expr {$rx + 0.2}] [expr {$jy + 0.2}]
            set by $track_y($name,bus,$net)
            rect m4 [expr {$rx - 0.2}] $jy [expr {$rx + 0.2}] [expr {$by + ($by > $jy ? 0.2 : -0.2)}]
            tile via3 $rx $by 0.4 0.4
            lappend risers($net) [list $rx [expr {min($jy, $by)}] [expr {max($jy, $by)}] $name]
        }
        incr c
    }
}

# every column alike
proc mim_block {name x0 y0 ncols nrows top bottom exit bus_w} {
    set columns [lrepeat $ncols [list $top $bottom $exit {}]]
    if {$exit eq "n"} {
        mim_array $name $x0 $y0 $ncols $nrows $columns [list $top] [list $bottom] $bus_w
    } else {
        mim_array $name $x0 $y0 $ncols $nrows $columns [list $bottom] [list $top] $bus_w
    }
}

# metal3 stub from the dummy ring at height y out to x, for vss
proc ring_stub {name y x} {
    global mim_box track_y track_w
    lassign $mim_box($name) xl yb xr yt
    set key $name,ring,vss
    set track_y($key) $y
    set track_w($key) 1.0
    span $key [expr {$x < $xl ? $xl + 0.5 : $xr - 0.5}]
    span $key $x
}

# ---------------------------------------------------------------- ratio array

# C1, C5, C4, C6 and the range banks C4x and C6x of both sides in one array of
# 48 columns of four. The left half holds the pairs below in p, n order and
# the right half mirrors it, so each capacitor's centroid is the array's
# centre. C1 and C5 fill 16 places and C4x and C6x 24, the spares being
# dummies at a column's north end. The p columns' top plates leave north and
# the n columns' south, to the switches of their own side.
set ratio_nets {
    C1 {right1 l1} C5 {right1 l5} C4 {right2 l4} C6 {right2 l6} C4x {rx4 lx4} C6x {rx6 lx6}
}
set ratio_pairs {C4x C1 C6x C5 C4x C6 C4 C6x C1 C5 C4x C6x}
set ratio_dummies {0 1 2 3 4 5 6 7 42 43 46 47}
set columns {}
for {set k 0} {$k < 48} {incr k} {
    set half [expr {$k < 24 ? $k : 47 - $k}]
    set side [expr {$half % 2 ? "n" : "p"}]
    lassign [dict get $ratio_nets [lindex $ratio_pairs [expr {$half / 2}]]] top bottom
    lappend columns [list $top$side $bottom$side [expr {$side eq "p" ? "n" : "s"}] \
        [expr {$k in $ratio_dummies ? {3} : {}}]]
}

# A top plate's bus beside another capacitor's bottom plate bus would add a
# path from that bottom plate into the summing node, so a vss bus with a
# place left free on either side parts the two groups.
set ratio_x0 178.31
mim_array ratio $ratio_x0 -8.85 48 4 $columns \
    {l1n l5n l4n lx4n l6n lx6n - - - right1p right2p rx4p rx6p} \
    {l1p l5p l4p lx4p l6p lx6p - - - right1n right2n rx4n rx6n} 0.4
ring_stub ratio 0.0 6.0
foreach H {N S} hs {1 -1} {
    set track_y(ratio$H,bus,vss) [expr {($track_y(ratio,bus,lx6p) + $track_y(ratio,bus,right1n)) / -2.0 * $hs}]
    span ratio$H,bus,vss 6.0
    span ratio$H,bus,vss [lindex $spans(ratio,bus,rx6p) 1]
}
set ratio_edge [expr {abs($track_y(ratio,bus,rx6p))}]

# a free place for a riser down to the ratio array's buses, between the
# array's own risers of columns c and c + 1
proc ratio_gap {c} {
    global ratio_x0 mim_pitch_x riser_dx
    return [expr {$ratio_x0 + $c * $mim_pitch_x + $riser_dx + $mim_pitch_x / 2.0}]
}

# ---------------------------------------------------------------- halves

# The p integrators' arrays and OTA-side switches lie north of the ratio
# array and the n ones south, mirrored about y = 0. The signal-side switches
# of a side sit on the other half, next to the outputs they sample. Devices
# keep one orientation in both halves, so a mirrored turned row swaps drain
# and source, and its gates leave from the other end. Each drop then has the
# same neighbours in both halves. In the lists, %O is the half's own side and
# %T the other.
proc half {hs own other} {
    global track_w track_y spans rows gate_side gate_end mim_pitch_x mim_pitch_y riser_dx ratio_edge
    set H [expr {$hs > 0 ? "N" : "S"}]
    set away [expr {$hs > 0 ? "t" : "b"}]
    set toward [expr {$hs > 0 ? "b" : "t"}]
    set map [list %O $own %T $other]

    # distance d from the axis to y, on this half; the band's rows are placed
    # from L, the ratio array's outermost bus
    set Y [list apply {{hs d} {expr {$hs * $d}}} $hs]
    set L $ratio_edge

    # signal-side transmission gates of the other side, face to face across
    # the channel of their drains and sources, nfets nearer the axis
    set gates {
        {XS1a l1%T in%O p1 p1b}
        {XS1b l1%T vcm p2 p2b}
        {XS5a l5%T out%T p1 p1b}
        {XS5b l5%T vcm p2 p2b}
        {XS4a l4%T vcm p1 p1b}
        {XS4b l4%T v1%T p2 p2b}
        {XB4l lx4%T l4%T rng rngb}
        {XB4v lx4%T vcm rngb rng}
        {XS6a l6%T out%T p1 p1b}
        {XS6b l6%T vcm p2 p2b}
        {XB6l lx6%T l6%T rng rngb}
        {XB6v lx6%T vcm rngb rng}
    }
    set nlist {}
    set plist {}
    set x 228.0
    foreach entry [string map $map $gates] {
        lassign $entry name a b en enb
        lappend nlist [list ${name}n$H n 1 0.15 $en $a $b $x]
        lappend plist [list ${name}p$H p 1 0.15 $enb $a $b $x]
        set x [expr {$x + 2.5}]
    }
    set shared [string map $map {vcm in%O out%T v1%T l1%T l5%T l4%T lx4%T l6%T lx6%T}]
    place_row gn$H n [{*}$Y [expr {$L + 7.025}]] $nlist
    ring gn$H vss
    set gate_side(gn$H) $toward

    # The ratio array's outer bus (rx6) runs along this channel for 290 um,
    # and the shared channel's vcm faces it across the open field east of
    # the row, so vss tracks close the channel on both sides.
    channel gn$H $toward [{*}$Y [expr {$L + 4.85}]] [{*}$Y -0.8] {vss rngb rng p2 p1}
    set track_y(gshield$H,bus,vss) [{*}$Y [expr {$L + 0.85}]]
    channel gn$H $away [{*}$Y [expr {$L + 10.0}]] [{*}$Y 0.8] $shared
    place_row gp$H p [{*}$Y [expr {$L + 20.22}]] $plist
    ring gp$H vdd
    set gate_side(gp$H) $away
    channel gp$H $toward [{*}$Y [expr {$L + 10.0}]] [{*}$Y 0.8] $shared
    channel gp$H $away [{*}$Y [expr {$L + 23.24}]] [{*}$Y 0.8] {vdd p1b p2b rngb rng}

    # OTA-side switches of the own side, integrator 1 under CA, integrator 2
    # under CB; both XR2 of integrator 1 see the same row around them
    set list [string map $map {
        {XR1a%O n 0.42 0.15 p1e right1%O vcmi 320.0}
        {XR2a%O n 0.42 0.15 p2e right1%O s1%O}
        {XK1%O n 0.42 0.15 cal s1%O vcmi}
        {XR1b%O n 0.42 0.15 p1e right2%O vcmi 378.0}
        {XR2b%O n 0.42 0.15 p2e right2%O s2%O}
        {XK2%O n 0.42 0.15 cal s2%O vcmi}
        {XB4r%O n 0.42 0.15 rng rx4%O right2%O}
        {XB4h%O n 0.42 0.15 rngb rx4%O vcmi}
        {XB6r%O n 0.42 0.15 rng rx6%O right2%O}
        {XB6h%O n 0.42 0.15 rngb rx6%O vcmi}
    }]
    place_row t$H n [{*}$Y [expr {$L + 33.925}]] $list
    ring t$H vss
    set gate_side(t$H) $toward
    channel t$H $toward [{*}$Y [expr {$L + 31.24}]] [{*}$Y -0.8] {vss p1e p2e calb cal rngb rng}
    channel t$H $away [{*}$Y [expr {$L + 36.61}]] [{*}$Y 0.8] [string map $map {right1%O right2%O rx4%O rx6%O {} vcmi}]

    # CA's bank switches at the row's west end, turned
    if {$hs > 0} {
        set list [string map $map {
            {XBAt%O n 11 0.15 rngb s1%O tx%O 42.0}
            {XBAh%O n 11 0.15 rng vcmi tx%O}
        }]
    } else {
        set list [string map $map {
            {XBAt%O n 11 0.15 rngb tx%O s1%O 42.0}
            {XBAh%O n 11 0.15 rng tx%O vcmi}
        }]
    }
    place_row k$H n [{*}$Y [expr {$L + 33.925}]] $list 1
    ring k$H vss
    set gate_side(k$H) $toward
    set gate_end(k$H) [expr {-$hs}]
    channel k$H $toward [{*}$Y [expr {$L + 31.24}]] [{*}$Y -0.8] [string map $map {vss tx%O {} {} {} rngb rng}]
    channel k$H $away [{*}$Y [expr {$L + 40.61}]] [{*}$Y 0.8] {vcmi}

    # the t row's cal and calb tracks pass the bank's tx track on their way
    # west, so a vss track takes the free place between them
    set key kshield$H,bus,vss
    set track_y($key) [{*}$Y [expr {$L + 29.64}]]
    span $key 6.0
    span $key 70.0

    # arrays; every top plate leaves toward the axis. The outer row leaves
    # room for a vss shield between its buses and the inner row's.
    set exit [expr {$hs > 0 ? "s" : "n"}]
    set inner [expr {$L + 52.75}]
    set outer [expr {$inner + 18 * $mim_pitch_y + 18.5}]
    foreach {name x0 y0 ncols nrows top bottom} [string map [concat $map [list @i $inner @o $outer]] {
        CA%O 39.71 @i 41 18 s1%O v1%T
        CB%O 368.99 @i 41 18 s2%O out%T
        CAx%O 39.71 @o 58 35 tx%O bx%O
        Co%T 494.11 @o 25 40 out%T vss
    }] {
        if {$hs < 0} {
            set y0 [expr {-($y0 + ($nrows - 1) * $mim_pitch_y)}]
        }
        mim_block $name $x0 $y0 $ncols $nrows $top $bottom $exit 2.0
    }
    set track_y(t$H,$away,s1$own) $track_y(CA$own,bus,s1$own)
    set track_y(t$H,$away,s2$own) $track_y(CB$own,bus,s2$own)
    set track_y(k$H,$away,s1$own) $track_y(CA$own,bus,s1$own)

    # CAx's bus of the bank's top plate runs beside CB's output bus, which
    # would feed the output into the summing node in the 40 Hz range
    set key shield$H,bus,vss
    set track_y($key) [expr {($track_y(CB$own,bus,out$other) + $track_y(CAx$own,bus,tx$own)) / 2.0}]
    set track_w($key) 0.6
    span $key 355.0

    # CA's bank switches to its output, over CAx's far bus
    set bx bx$own
    set B [expr {abs($track_y(CAx$own,bus,$bx))}]
    set list [string map $map {
        {XBAbn%O n 11 0.15 calb v1%T bx%O 46.0}
        {XBAvn%O n 1 0.15 cal vcm bx%O}
    }]
    if {$hs < 0} {
        set list [lmap entry $list {lassign $entry a b c d e f g h; list $a $b $c $d $e $g $f $h}]
    }
    place_row bn$H n [{*}$Y [expr {$B + 3.225}]] $list 1
    ring bn$H vss
    set gate_side(bn$H) $away
    set gate_end(bn$H) [expr {-$hs}]
    set track_y(bn$H,$toward,$bx) $track_y(CAx$own,bus,$bx)
    channel bn$H $away [{*}$Y [expr {$B + 5.65}]] [{*}$Y 0.8] [string map $map {v1%T vcm vss calb cal}]
    set list [string map $map {
        {XBAbp%O p 11 0.15 cal bx%O v1%T 46.0}
        {XBAvp%O p 1 0.15 calb bx%O vcm}
    }]
    if {$hs < 0} {
        set list [lmap entry $list {lassign $entry a b c d e f g h; list $a $b $c $d $e $g $f $h}]
    }
    place_row bp$H p [{*}$Y [expr {$B + 11.275}]] $list 1
    ring bp$H vdd
    set gate_side(bp$H) $toward

    # the pfets' gates leave from the nfets' far end, clear of their drops
    # into the same channel
    set gate_end(bp$H) $hs
    channel bp$H $toward [{*}$Y [expr {$B + 5.65}]] [{*}$Y 0.8] [string map $map {v1%T vcm {} calb cal}]
    channel bp$H $away [{*}$Y [expr {$B + 13.7}]] [{*}$Y 0.8] [string map $map {vdd bx%O}]

    # west end of s2's port, joined to CB's bus at its west end
    set track_y(port$H,$away,s2$own) [{*}$Y [expr {$L + 39.81}]]
    span port$H,$away,s2$own 0.5

    foreach row [list gn$H gp$H t$H k$H bn$H bp$H] {
        drops $row
    }

    # the vss track parts v1 and vcm from calb and cal over their whole length
    set east 0.0
    foreach key [list bn$H,$away,calb bn$H,$away,cal bp$H,$toward,calb bp$H,$toward,cal] {
        set east [expr {max($east, [lindex $spans($key) 1])}]
    }
    span bn$H,$away,vss [expr {$east + 0.8}]

    # risers inside the half; the bank's bx riser continues the array's own
    # riser of column 2
    riser s2$own 364.0 [list port$H CB$own]
    riser right1$own [ratio_gap 19] [list t$H ratio]
    riser right2$own [ratio_gap 25] [list t$H ratio]
    riser rx4$own [ratio_gap 28] [list t$H ratio]
    riser rx6$own [ratio_gap 29] [list t$H ratio]
    foreach net {l1 l5 l4 lx4 l6 lx6} c {4 5 10 11 12 13} {
        riser $net$other [ratio_gap $c] [list gn$H gp$H ratio]
    }
    riser $bx [expr {39.71 + 2 * $mim_pitch_x + $riser_dx}] [list bp$H CAx$own]
    riser v1$other 10.0 [list gn$H gp$H CA$own bn$H bp$H]
    riser tx$own 11.0 [list k$H CAx$own]
    riser out$other 686.0 [list gn$H gp$H CB$own Co$other]
    ring_stub CA$own [{*}$Y [expr {$inner - $mim_pitch_y}]] 6.0
    ring_stub CAx$own [{*}$Y [expr {$outer - $mim_pitch_y}]] 6.0
    ring_stub CB$own [{*}$Y [expr {$inner - $mim_pitch_y}]] 684.0
    ring_stub Co$other [{*}$Y [expr {$outer - $mim_pitch_y}]] 684.0

    # west ends of the OTA side's ports
    span CA$own,bus,s1$own 0.5
    span CA$own,bus,v1$other 0.5
    span gn$H,$away,out$other 0.5
    span gn$H,$away,in$own 700.5
}

half 1 p n
half -1 n p

# ---------------------------------------------------------------- output shorts and inverters

# output shorts beside the ratio array's east end, on the axis, turned so that
# the north net drops up and the south net down
set list {
    {XO1n n 4 0.15 orst v1n v1p 552.0}
    {XO2n n 4 0.15 orst outn outp}
}
place_row xn n 0.0 $list 1
ring xn vss
set list {
    {XO1p p 4 0.15 orstb v1n v1p 566.0}
    {XO2p p 4 0.15 orstb outn outp}
}
place_row xp p 0.0 $list 1
ring xp vdd
# The gates' tracks lie north of outn, so vss tracks part them and a second
# vss track south of outp gives both outputs the same neighbours.
foreach row {xn xp} {
    set gate_side($row) t
    channel $row t 2.425 0.8 {v1n outn vss orst orstb vdd}
    channel $row b -2.425 -0.8 {v1p outp}
    drops $row
}
set track_y(xshield,bus,vss) -4.025
set spans(xshield,bus,vss) $spans(xn,t,vss)

# Each gate drops north from its west end, beside the drain's drop. A stub of
# the same length leaves its east end southward, beside the source's drop, so
# that both outputs see the gate alike.
foreach name {XO1n XO2n XO1p XO2p} track {orst orst orstb orstb} {
    lassign $devices($name) x y w l kind
    set px [expr {$x + $w / 2.0 + $gate_reach($kind)}]
    tile via1 $px 0.0 0.26 0.32
    rect m2 [expr {$px - 0.08}] 0.0 [expr {$px + 0.08}] [expr {-$track_y(xn,t,$track)}]
}
riser v1n 546.0 {xn xp gnN gpN}
riser v1p 546.0 {xn xp gnS gpS}
riser outn 580.0 {xn xp gnN gpN}
riser outp 580.0 {xn xp gnS gpS}

# the kit's inverters for rngb, calb and orstb between two taps, inputs
# dropped to tracks below and outputs to tracks above
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set inv_x 600.0
set inv_y -11.36
channel inv b -12.4 -0.8 {rng cal orst vss}
channel inv t -7.8 0.8 {rngb calb orstb vdd}
set x $inv_x
foreach {cell name} {
    sky130_fd_sc_hd__tapvpwrvgnd_1 XTAP0
    sky130_fd_sc_hd__inv_1 Xirng
    sky130_fd_sc_hd__inv_1 Xical
    sky130_fd_sc_hd__inv_1 Xiorst
    sky130_fd_sc_hd__tapvpwrvgnd_1 XTAP1
} {
    getcell $cell child 0 0 parent [internal $x] [internal $inv_y]
    identify $name
    set cell_x($name) $x
    set x [expr {$x + ($cell eq "sky130_fd_sc_hd__inv_1" ? 1.38 : 0.46)}]
}
proc inv_pin {net x y} {
    global track_y
    set ch [expr {[info exists track_y(inv,t,$net)] ? "t" : "b"}]
    set ty $track_y(inv,$ch,$net)
    tile mcon $x $y 0.17 0.17
    tile m1 $x $y 0.29 0.35
    tile via1 $x $y 0.26 0.32
    rect m2 [expr {$x - 0.08}] $y [expr {$x + 0.08}] $ty
    tile via2 $x $ty 0.32 0.4
    span inv,$ch,$net $x
}
foreach {name in out} {Xirng rng rngb Xical cal calb Xiorst orst orstb} {
    inv_pin $in [expr {$cell_x($name) + 0.485}] [expr {$inv_y + 1.195}]
    inv_pin $out [expr {$cell_x($name) + 0.935}] [expr {$inv_y + 2.0}]
}
foreach {net name y} [list vss XTAP0 $inv_y vdd XTAP1 [expr {$inv_y + 2.72}]] {
    set x [expr {$cell_x($name) + 0.23}]
    set ch [expr {$net eq "vss" ? "b" : "t"}]
    tile via1 $x $y 0.26 0.32
    rect m2 [expr {$x - 0.08}] $y [expr {$x + 0.08}] $track_y(inv,$ch,$net)
    tile via2 $x $track_y(inv,$ch,$net) 0.32 0.4
    span inv,$ch,$net $x
}

# ---------------------------------------------------------------- trunks

# west side: CA's bank controls outermost, beyond vss, then the supplies
# and the reference levels
riser cal 4.0 {tN bnN bpN tS bnS bpS}
riser calb 5.0 {tN bnN bpN tS bnS bpS}
riser vss 6.0 {gnN gshieldN tN kN kshieldN bnN ratio ratioN ratioS CAp CAxp Con/bus gnS gshieldS tS kS kshieldS bnS CAn CAxn Cop/bus}
riser vdd 7.0 {gpN bpN gpS bpS}
riser vcm 8.0 {gnN gpN bnN bpN gnS gpS bnS bpS}
riser vcmi 9.0 {tN kN tS kS}

# east side: supplies, the clocks and the inverters, vcm
riser vss 684.0 {gnN gshieldN tN kN CBp Con/ring Con/bus shieldN gnS gshieldS tS kS CBn Cop/ring Cop/bus shieldS xn xshield inv}
riser vdd 685.0 {gpN gpS xp inv}
foreach {net x rows_joined} {
    p1 687.0 {gnN gnS}
    p1b 688.0 {gpN gpS}
    p2 689.0 {gnN gnS}
    p2b 690.0 {gpN gpS}
    p1e 691.0 {tN tS}
    p2e 692.0 {tN tS}
    rng 693.0 {gnN gpN tN kN gnS gpS tS kS inv}
    rngb 694.0 {gnN gpN tN kN gnS gpS tS kS inv}
    cal 695.0 {tN tS inv}
    calb 696.0 {tN tS inv}
    orst 697.0 {xn inv}
    orstb 698.0 {xp inv}
} {
    riser $net $x $rows_joined
}

# vcm west of vss, so that no control riser runs beside it
riser vcm 683.0 {gnN gpN gnS gpS}

check_risers
tracks

# ---------------------------------------------------------------- ports

# the OTA side on the west edge, clocks, inputs and supplies on the east
proc port_label {net layer x y index} {
    box values [internal [expr {$x - 0.2}]] [internal [expr {$y - 0.2}]] \
        [internal [expr {$x + 0.2}]] [internal [expr {$y + 0.2}]]
    label $net c $layer
    port make $index
}

set index 0
foreach net {vdd vss vcm vcmi inp inn s1p s1n v1p v1n s2p s2n outp outn p1 p1b p2 p2b p1e p2e rng cal orst} {
    incr index
    switch -glob $net {
        s1? { port_label $net metal3 0.7 $track_y(CA[string index $net 2],bus,$net) $index }
        s2? { port_label $net metal3 0.7 $track_y(port[expr {$net eq "s2p" ? "N" : "S"}],[expr {$net eq "s2p" ? "t" : "b"}],$net) $index }
        v1p { port_label $net metal3 0.7 $track_y(CAn,bus,v1p) $index }
        v1n { port_label $net metal3 0.7 $track_y(CAp,bus,v1n) $index }
        outn { port_label $net metal3 0.7 $track_y(gnN,t,outn) $index }
        outp { port_label $net metal3 0.7 $track_y(gnS,b,outp) $index }
        inp { port_label $net metal3 700.3 $track_y(gnN,t,inp) $index }
        inn { port_label $net metal3 700.3 $track_y(gnS,b,inn) $index }
        vcmi { port_label $net metal4 9.0 0.0 $index }
        default {
            lassign [lindex $risers($net) end] x y0 y1
            port_label $net metal4 $x [expr {($y0 + $y1) / 2.0}] $index
        }
    }
}

select top cell
set out build/layout
file mkdir $out
gds write $out/balf_sc.gds
puts "wrote $out/balf_sc.gds"
quit -noprompt
