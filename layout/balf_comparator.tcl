# balf_comparator, drawn from the kit's device generators (um)

units internal
snap internal
cellname rename (UNNAMED) balf_comparator
load balf_comparator
tech unlock *

set model(n) sky130_fd_pr__nfet_01v8
set model(p) sky130_fd_pr__pfet_01v8

# gate contact centre beyond the channel edge, from the kit's generator rules
set gate_reach(n) 0.275
set gate_reach(p) 0.32

set track_pitch 0.8
set diff_gap 0.8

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

# one generated cell for each kind and size, placed by its centre
proc device {name kind w l x y} {
    global model cells
    set key "$kind/$w/$l"
    if {![info exists cells($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$model($kind) gen_$name w $w l $l nf 1 m 1 guard 0
        select cell gen_$name
        set cells($key) [instance list celldef]
        delete
    }
    getcell $cells($key) child 0 0 parent [internal $x] [internal $y]
    identify $name
}

# placement list of one row: {name kind w l gate drain source ?x?}
# Single-finger devices stand in a row inside their own tap ring. Every pin
# drops on metal2 to a metal3 track of its row, and a net that leaves the row
# climbs a metal4 riser.
proc place_row {row kind y list} {
    global diff_gap gate_reach devices rows pins
    set x 0.0
    set last_half 0
    set top 0.0
    set left 1e9
    set right -1e9
    foreach entry $list {
        lassign $entry name kind w l gate drain source at
        set half [expr {$l / 2.0 + 0.29}]
        set reach [expr {$w / 2.0 + $gate_reach($kind) + 0.2}]
        if {$at ne ""} {
            set x $at
        } elseif {$last_half != 0} {
            set x [expr {$x + $last_half + $diff_gap + $half}]
        }
        set last_half $half
        device $name $kind $w $l $x $y
        set devices($name) [list $x $y $w $l $kind]

        # short gates' contacts are too small for metal1's minimum area
        if {$l < 0.4} {
            foreach side {1 -1} {
                tile m1 $x [expr {$y + $side * ($w / 2.0 + $gate_reach($kind))}] 0.5 0.26
            }
        }
        set top [expr {max($top, $reach)}]
        set left [expr {min($left, $x - $half)}]
        set right [expr {max($right, $x + $half)}]
        lappend pins($row) [list $gate g $name] [list $drain d $name] [list $source s $name]
    }
    dict set rows $row [list $kind $y $left $right $top]
}

# the list with its first device placed so that the row's middle is on x = 0
proc centred {list} {
    global diff_gap
    set width [expr {-$diff_gap}]
    foreach entry $list {
        lassign $entry name kind w l
        set width [expr {$width + $l + 0.58 + $diff_gap}]
    }
    lassign $list first
    lassign $first name kind w l
    return [lreplace $list 0 0 [concat [lrange $first 0 6] [expr {($l + 0.58 - $width) / 2.0}]]]
}

# tap ring round a row, tied to its rail from its top side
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

# metal3 tracks above (t) and below (b) the ring, one list of nets a track
proc channels {row above below} {
    global rows track_pitch track_y
    lassign [dict get $rows $row] kind y left right top y0 y1
    set k 0
    foreach nets $above {
        foreach net $nets {
            set track_y($row,t,$net) [expr {$y1 + 1.2 + $k * $track_pitch}]
        }
        incr k
    }
    set k 0
    foreach nets $below {
        foreach net $nets {
            set track_y($row,b,$net) [expr {$y0 - 1.2 - $k * $track_pitch}]
        }
        incr k
    }
    return [list [expr {$y1 + 1.2 + ([llength $above] - 1) * $track_pitch}] \
        [expr {$y0 - 1.2 - ([llength $below] - 1) * $track_pitch}]]
}

# centre of the next row, below the last track of the one above
proc row_y {bottom above w kind} {
    global track_pitch gate_reach
    return [expr {$bottom - 1.4 - ([llength $above] - 1) * $track_pitch - 1.2 \
        - ($w / 2.0 + $gate_reach($kind) + 1.0)}]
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

# drop every pin of a row to its net's track; a net with a track on both
# sides takes its gates below and its sources and drains above
proc drops {row} {
    global pins devices track_y gate_reach
    foreach pin $pins($row) {
        lassign $pin net what name
        set t [info exists track_y($row,t,$net)]
        set b [info exists track_y($row,b,$net)]
        if {!$t && !$b} {
            error "net $net of $name has no track in row $row"
        }
        set ch [expr {$t && (!$b || $what ne "g") ? "t" : "b"}]
        set ty $track_y($row,$ch,$net)
        if {$what eq "ring"} {
            lassign $name px py
            tile via1 $px $py 0.32 0.26
        } else {
            lassign $devices($name) x y w l kind
            set up [expr {$ty > $y ? 1 : -1}]
            set reach [expr {$w / 2.0 + $gate_reach($kind)}]
            set off [expr {$l / 2.0 + 0.145}]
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
        rect m2 [expr {$px - 0.08}] $py [expr {$px + 0.08}] $ty
        span $row,$ch,$net $px
        lappend landings($ch,$net) $px
    }

    # Landings of one net closer than via2's spacing allows (a dummy's three
    # pins) share the first one's via and are joined to it on metal2.
    foreach key [array names landings] {
        set ty $track_y($row,$key)
        set via {}
        foreach x [lsort -real $landings($key)] {
            if {$via ne "" && $x - $via < 0.8} {
                rect m2 $via [expr {$ty - 0.2}] $x [expr {$ty + 0.2}]
            } else {
                tile via2 $x $ty 0.32 0.4
                set via $x
            }
        }
    }
}

# metal4 riser joining a net's tracks in the rows named
proc riser {net x rows_joined} {
    global track_y risers
    set ys {}
    foreach row $rows_joined {
        foreach ch {t b} {
            if {![info exists track_y($row,$ch,$net)]} continue
            set ty $track_y($row,$ch,$net)
            lappend ys $ty
            tile via3 $x $ty 0.4 0.4
            span $row,$ch,$net $x
        }
    }
    rect m4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    lappend risers($net) [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# widen the spans of two nets' tracks (or one net's) to mirror images about x = 0
proc mirror {key_left key_right} {
    global spans
    lassign $spans($key_left) a1 b1
    lassign $spans($key_right) a2 b2
    set a [expr {min($a1, -$b2)}]
    set b [expr {max($b1, -$a2)}]
    set spans($key_left) [list $a $b]
    set spans($key_right) [list [expr {-$b}] [expr {-$a}]]
}

proc tracks {} {
    global spans track_y
    foreach key [array names spans] {
        lassign $spans($key) a b
        set ty $track_y($key)
        rect m3 [expr {$a - 0.2}] [expr {$ty - 0.2}] [expr {$b + 0.2}] [expr {$ty + 0.2}]
    }
}

# ---------------------------------------------------------------- StrongARM

# The latch is mirrored about x = 0: o1, x1 and their loads on the left, o2
# and x2 on the right. Devices of the right half list drain and source
# swapped, so their pins mirror those on the left.

# precharge switches and the cross-coupled pfets between dummies, with the
# gates' o1 and o2 tracks either side of strobe's
set y 0.0
place_row pcross p $y [centred {
    {XMR3 p 1 0.15 strobe x1 vdd}
    {XMR1 p 1 0.15 strobe o1 vdd}
    {XDP0 p 2 0.5 vdd vdd vdd}
    {XM5 p 2 0.5 o2 o1 vdd}
    {XM6 p 2 0.5 o1 vdd o2}
    {XDP1 p 2 0.5 vdd vdd vdd}
    {XMR2 p 1 0.15 strobe vdd o2}
    {XMR4 p 1 0.15 strobe vdd x2}
}]
ring pcross vdd
lassign [channels pcross {vdd {o1 o2} {x1 x2}} {o1 strobe o2}] top bottom

# cross-coupled nfets under their pfets, the gates' tracks in the other
# order so that o1 and o2 each take one track next to a ring
set above {vss {o1 o2} {x1 x2}}
set y [row_y $bottom $above 2 n]
place_row ncross n $y [centred {
    {XDN0 n 2 0.5 vss vss vss}
    {XM3 n 2 0.5 o2 o1 x1}
    {XM4 n 2 0.5 o1 x2 o2}
    {XDN1 n 2 0.5 vss vss vss}
}]
ring ncross vss
lassign [channels ncross $above {o2 o1}] top bottom

# input pair in common centroid, two 4/1 fingers a side in ABBA order
# between dummies, and the tail switch beside them. The offset follows any
# difference of wiring on x1 and x2, so every x1 diffusion faces an x2 one,
# x1 and x2 take the tracks either side of tail, and a vss shield above x2
# stands for the vss track under x1.
set above {vss x1 tail x2 shield}
set y [row_y $bottom $above 4 n]
place_row pair n $y [concat [centred {
    {XDA0 n 4 1 vss vss vss}
    {XM1a n 4 1 inp tail x1}
    {XM2a n 4 1 inn x2 tail}
    {XM2b n 4 1 inn tail x2}
    {XM1b n 4 1 inp x1 tail}
    {XDA1 n 4 1 vss vss vss}
}] {{XMT n 4 0.15 strobe tail vss}}]
ring pair vss
lassign [channels pair $above {inp {inn strobe}}] top bottom
set track_y(shield,t,vss) $track_y(pair,t,shield)

# ---------------------------------------------------------------- set-reset latch

# Buffers and NAND gates in columns 2 um apart, o1's side on the left. The
# pfet row comes first, and both rows share the column positions.
set columns {-7.0 -5.0 -3.0 -1.0 1.0 3.0 5.0 7.0}

set above {vdd {o1i setb q qb resetb o2i}}
set y [row_y $bottom $above 0.84 p]
set list {}
foreach entry {
    {XPI1 p 0.42 0.6 o1 o1i vdd}
    {XPJ1 p 0.84 0.15 o1i setb vdd}
    {XPQ1 p 0.84 0.15 setb q vdd}
    {XPQ2 p 0.84 0.15 qb vdd q}
    {XPB2 p 0.84 0.15 q qb vdd}
    {XPB1 p 0.84 0.15 resetb vdd qb}
    {XPJ2 p 0.84 0.15 o2i vdd resetb}
    {XPI2 p 0.42 0.6 o2 vdd o2i}
} x $columns {
    lappend list [concat $entry $x]
}
place_row platch p $y $list
ring platch vdd
lassign [channels platch $above {{o1 o1i setb resetb o2i o2} q qb}] top bottom

set above {vss {o1i setb q qb resetb o2i} {mq1 mb1}}
set y [row_y $bottom $above 1 n]
set list {}
foreach entry {
    {XNI1 n 1 0.15 o1 o1i vss}
    {XNJ1 n 0.42 0.15 o1i setb vss}
    {XNQ1 n 0.84 0.15 setb q mq1}
    {XNQ2 n 0.84 0.15 qb mq1 vss}
    {XNB2 n 0.84 0.15 q vss mb1}
    {XNB1 n 0.84 0.15 resetb mb1 qb}
    {XNJ2 n 0.42 0.15 o2i vss resetb}
    {XNI2 n 1 0.15 o2 vss o2i}
} x $columns {
    lappend list [concat $entry $x]
}
place_row nlatch n $y $list
ring nlatch vss
lassign [channels nlatch $above {q {o1 o1i setb resetb o2i o2} qb}] top bottom

foreach row {pcross ncross pair platch nlatch} {
    drops $row
}

# ---------------------------------------------------------------- risers

# The cross-coupled gates reach their drains through local risers beside
# the middle. Each long riser of o1 and o2 runs between those of x1 or x2
# and vdd, so both see the same neighbours, and strobe's runs outside vdd.
foreach {net x rows_joined} {
    o1 -0.75 {pcross ncross}
    o2 0.75 {pcross ncross}
    strobe 12.5 {pcross pair}
    vdd -11.5 {pcross platch}
    vdd 11.5 {pcross platch}
    o1 -10.5 {ncross platch nlatch}
    o2 10.5 {ncross platch nlatch}
    x1 -9.5 {pcross ncross pair}
    x2 9.5 {pcross ncross pair}
    o1i -6.1 {platch nlatch}
    setb -4.1 {platch nlatch}
    q -2.0 {platch nlatch}
    qb 2.0 {platch nlatch}
    resetb 4.1 {platch nlatch}
    o2i 6.1 {platch nlatch}
} {
    riser $net $x $rows_joined
}

# ---------------------------------------------------------------- capacitors

# Two rows of MIMs under the latch, XC1 and XC2 mirrored about the middle
# and XCQ and XCQB under them: {name size x row flip top_net}. Each top plate
# climbs on metal4 to its net's track under the latch, XCQ's and XCQB's past
# the outer edges of XC1 and XC2, and each bottom plate drops to a vss track
# under both rows. Tracks and the neighbouring plates keep 1.6 um from each
# bottom plate (capm.2b, capm.11).
set mim_top(1) [expr {$bottom - 0.2 - 1.6}]
set mim_top(2) [expr {$mim_top(1) - 7.4 - 1.6}]
set track_y(mim,b,vss) [expr {$mim_top(2) - 5.4 - 1.6 - 0.2}]
foreach {name size x row flip net} {
    XC1 7 -5.0 1 0 o1
    XC2 7 5.0 1 1 o2
    XCQ 5 -8.7 2 0 q
    XCQB 5 8.7 2 1 qb
} {
    if {![info exists cells(mim/$size)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 gen_$name w $size l $size nx 1 ny 1
        select cell gen_$name
        set cells(mim/$size) [instance list celldef]
        delete
    }
    set half [expr {$size / 2.0}]
    set y [expr {$mim_top($row) - $half - 0.2}]
    set side [expr {$flip ? -1 : 1}]
    if {$flip} {
        getcell $cells(mim/$size) h child 0 0 parent [internal $x] [internal $y]
    } else {
        getcell $cells(mim/$size) child 0 0 parent [internal $x] [internal $y]
    }
    identify $name

    set climb [expr {$x - $side * ($half + 0.2)}]
    set ty $track_y(nlatch,b,$net)
    rect m4 [expr {$climb - 0.3}] [expr {$y + $half - 1.0}] [expr {$climb + 0.3}] [expr {$ty + 0.2}]
    tile via3 $climb $ty 0.4 0.4
    span nlatch,b,$net $climb

    set strip [expr {$x + $side * ($half + 0.67)}]
    set ty $track_y(mim,b,vss)
    rect m4 [expr {$strip - 0.24}] [expr {$ty - 0.2}] [expr {$strip + 0.24}] [expr {$y - $half + 0.2}]
    tile via3 $strip $ty 0.4 0.4
    span mim,b,vss $strip
}
riser vss 0.0 {ncross shield pair nlatch mim}

# Tracks of the two halves are drawn as mirror images, lengthening the
# shorter of each pair, and the tracks of tail, strobe and the rails are made
# symmetric, so the latch sees no systematic difference of wiring capacitance.
foreach key [array names spans] {
    lassign [split $key ,] row side net
    foreach {left right} {o1 o2 x1 x2 o1i o2i setb resetb q qb mq1 mb1} {
        if {$net eq $left && [info exists spans($row,$side,$right)]} {
            mirror $key $row,$side,$right
        }
    }
}
foreach key {pcross,t,vdd ncross,t,vss pair,t,vss pair,t,tail pcross,b,strobe platch,t,vdd nlatch,t,vss} {
    mirror $key $key
}
set spans(shield,t,vss) $spans(pair,t,vss)

tracks

# ---------------------------------------------------------------- ports

set index 0
foreach net {vdd vss inp inn strobe q} {
    incr index
    if {[info exists risers($net)]} {
        lassign [lindex $risers($net) 0] x y0 y1
        rect m4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] [expr {$y0 + 0.4}]
        label $net c metal4
    } else {
        foreach key [lsort [array names spans *,$net]] {
            lassign $spans($key) a b
            set ty $track_y($key)
            box values [internal [expr {$a - 0.2}]] [internal [expr {$ty - 0.2}]] [internal [expr {$a + 0.2}]] [internal [expr {$ty + 0.2}]]
            label $net c metal3
            break
        }
    }
    port make $index
}

select top cell
set out build/layout
file mkdir $out
gds write $out/balf_comparator.gds
puts "wrote $out/balf_comparator.gds"
quit -noprompt
