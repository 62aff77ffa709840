# balf_ota with balf_trimdac, drawn from the kit's device generators (um)

units internal
snap internal
cellname rename (UNNAMED) balf_ota
load balf_ota
tech unlock *

set model(n) sky130_fd_pr__nfet_01v8
set model(p) sky130_fd_pr__pfet_01v8
set model(ph) sky130_fd_pr__pfet_01v8_hvt

# gate contact centre beyond the channel edge, from the kit's generator rules
set gate_reach(n) 0.275
set gate_reach(p) 0.32
set gate_reach(ph) 0.32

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

# one generated cell for each kind and size, placed by its centre and
# turned a quarter clockwise in rows of long devices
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

# one generated poly resistor for each size, turned along x. The kit has
# generators only for its fixed widths, so the 0.35 um one draws every width
# with its limit lifted.
proc resistor {name w l x y} {
    global cells
    set key "res/$w/$l"
    if {![info exists cells($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 gen_$name w $w l $l wmax $w guard 0
        select cell gen_$name
        set cells($key) [instance list celldef]
        delete
    }
    getcell $cells($key) 90 child 0 0 parent [internal $x] [internal $y]
    identify $name
}

# placement list of one row: {name kind w l gate drain source ?x?}
# Single-finger devices stand in a row inside their own tap ring. Every pin
# drops on metal2 to a metal3 track of its row, and a net that leaves the row
# climbs a metal4 riser.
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
    global pins devices track_y gate_reach turned
    foreach pin $pins($row) {
        lassign $pin net what name
        set t [info exists track_y($row,t,$net)]
        set b [info exists track_y($row,b,$net)]
        if {!$t && !$b} {
            error "net $net of $name has no track in row $row"
        }
        set ch [expr {$t && (!$b || $what ne "g") ? "t" : "b"}]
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
                # turned: drain strip on top, source below, gate contacts at the sides
                switch $what {
                    g {
                        set px [expr {$x - $reach}]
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
        rect m2 [expr {$px - 0.08}] $py [expr {$px + 0.08}] $ty
        tile via2 $px $ty 0.32 0.4
        span $row,$ch,$net $px
        lappend landings($ch,$net) $px
    }

    # landings closer than metal2's spacing (a turned dummy's gate and drain) are joined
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

proc tracks {} {
    global spans track_y
    foreach key [array names spans] {
        lassign $spans($key) a b
        set ty $track_y($key)
        rect m3 [expr {$a - 0.2}] [expr {$ty - 0.2}] [expr {$b + 0.2}] [expr {$ty + 0.2}]
    }
}

proc bit_name {bit} {
    if {[string is digit $bit]} {
        return mag$bit
    }
    return [dict get {s sign h half q quarter} $bit]
}

proc centre {name} {
    global devices
    return [lindex $devices($name) 0]
}

# ---------------------------------------------------------------- OTA rows

# tail, output sources, bias diode, CMFB reference and the DAC's replica tail,
# all 8/4 and mirrored round XBP and XBR2. The reference's XGI stands beside
# XBC1 outside the dummies, since no place inside keeps the row symmetric.
set y 0.0
place_row ptop p $y {
    {XDT0 p 8 4 vdd vdd vdd}
    {XGT1 p 8 4 ibp gs vdd}
    {XT1 p 8 4 ibp cs vdd}
    {XT2 p 8 4 ibp cs vdd}
    {XBR7a p 8 4 ibp cmref vdd}
    {XSA p 8 4 cmc pa vdd}
    {XT3 p 8 4 ibp cs vdd}
    {XT4 p 8 4 ibp cs vdd}
    {XBR7b p 8 4 ibp cmref vdd}
    {XBP p 8 4 ibp ibp vdd}
    {XBR2 p 8 4 cmref cmref vdd}
    {XBR7c p 8 4 ibp cmref vdd}
    {XT5 p 8 4 ibp cs vdd}
    {XT6 p 8 4 ibp cs vdd}
    {XSB p 8 4 cmc pb vdd}
    {XBR7d p 8 4 ibp cmref vdd}
    {XT7 p 8 4 ibp cs vdd}
    {XT8 p 8 4 ibp cs vdd}
    {XGT2 p 8 4 ibp gs vdd}
    {XDT1 p 8 4 vdd vdd vdd}
    {XGI p 8 4 ibp gh vdd}
    {XBC1 p 8 8 ibp vcasn vdd}
}
ring ptop vdd
lassign [channels ptop {vdd cs {pa gh} pb vcasn gs} {ibp cmc cmref}] top bottom

# PMOS cascodes in ABBA order round the vcasp diode
set above {vdd pa pb outn outp xp}
set y [row_y $bottom $above 12 p]
place_row pcas p $y {
    {XDQ0 p 12 2 vdd vdd vdd}
    {XQA1 p 12 2 vcasp outn pa}
    {XQB1 p 12 2 vcasp outp pb}
    {XBD2 p 12 2 vcasp vcasp xp}
    {XQB2 p 12 2 vcasp outp pb}
    {XQA2 p 12 2 vcasp outn pa}
    {XDQ1 p 12 2 vdd vdd vdd}
    {XBD3 p 1 7 vcasp xp vdd}
}
ring pcas vdd
lassign [channels pcas $above {vcasp}] top bottom

# input pair in its own well on cs, six 20/3 fingers a side in ABBA order
# between dummies. Wider fingers would leave their middle too far from the
# ring's taps (LU.3).
set above {cs fa fb}
set y [row_y $bottom $above 20 p]
place_row pair p $y {
    {XDP0 p 20 3 cs cs cs}
    {XPA1 p 20 3 inp fa cs}
    {XPB1 p 20 3 inn fb cs}
    {XPB2 p 20 3 inn fb cs}
    {XPA2 p 20 3 inp fa cs}
    {XPA3 p 20 3 inp fa cs}
    {XPB3 p 20 3 inn fb cs}
    {XPB4 p 20 3 inn fb cs}
    {XPA4 p 20 3 inp fa cs}
    {XPA5 p 20 3 inp fa cs}
    {XPB5 p 20 3 inn fb cs}
    {XPB6 p 20 3 inn fb cs}
    {XPA6 p 20 3 inp fa cs}
    {XDP1 p 20 3 cs cs cs}
}
ring pair cs
lassign [channels pair $above {inp inn}] top bottom

# folding sinks and CMFB reference sinks, all 2/16, in mirror order round
# the 2/8 ibn diode
set above {vss fa fb cmref vcasp}
set y [expr {[row_y $bottom $above 0 n] - 8.35}]
place_row nsink n $y {
    {XDN0 n 2 16 vss vss vss}
    {XBR1a n 2 16 ibn cmref vss}
    {XNB1 n 2 16 ibn fb vss}
    {XNA1 n 2 16 ibn fa vss}
    {XBR1b n 2 16 ibn cmref vss}
    {XNA2 n 2 16 ibn fa vss}
    {XNB2 n 2 16 ibn fb vss}
    {XBR3a n 2 16 ibn cmref vss}
    {XNB3 n 2 16 ibn fb vss}
    {XNA3 n 2 16 ibn fa vss}
    {XBR3b n 2 16 ibn cmref vss}
    {XNA4 n 2 16 ibn fa vss}
    {XNB4 n 2 16 ibn fb vss}
    {XBR4a n 2 16 ibn cmref vss}
    {XNB5 n 2 16 ibn fb vss}
    {XNA5 n 2 16 ibn fa vss}
    {XBN n 2 8 ibn ibn vss}
    {XNA6 n 2 16 ibn fa vss}
    {XNB6 n 2 16 ibn fb vss}
    {XBR4b n 2 16 ibn cmref vss}
    {XNB7 n 2 16 ibn fb vss}
    {XNA7 n 2 16 ibn fa vss}
    {XBR5a n 2 16 ibn cmref vss}
    {XNA8 n 2 16 ibn fa vss}
    {XNB8 n 2 16 ibn fb vss}
    {XBR5b n 2 16 ibn cmref vss}
    {XNB9 n 2 16 ibn fb vss}
    {XNA9 n 2 16 ibn fa vss}
    {XBR6a n 2 16 ibn cmref vss}
    {XNA10 n 2 16 ibn fa vss}
    {XNB10 n 2 16 ibn fb vss}
    {XBR6b n 2 16 ibn cmref vss}
    {XDN1 n 2 16 vss vss vss}
    {XBD1 n 2 16 ibn vcasp vss}
} 1
ring nsink vss
lassign [channels nsink $above {ibn}] top bottom

# NMOS cascodes in ABBA order round the vcasn diode, then the DAC's dump device
set above {vss fa fb outn outp xn vdd dump}
set y [row_y $bottom $above 4 n]
place_row ncas n $y {
    {XDC0 n 4 2 vss vss vss}
    {XCA1 n 4 2 vcasn outn fa}
    {XCB1 n 4 2 vcasn outp fb}
    {XBC2 n 4 2 vcasn vcasn xn}
    {XCB2 n 4 2 vcasn outp fb}
    {XCA2 n 4 2 vcasn outn fa}
    {XDC1 n 4 2 vss vss vss}
    {XD1 n 4 2 vcasn vdd dump}
    {XD2 n 4 2 vcasn vdd dump}
    {XBC3 n 0.5 14 vcasn xn vss}
}
ring ncas vss
lassign [channels ncas $above {vcasn}] top bottom

# ---------------------------------------------------------------- trim DAC

# ladder units in ladder order, then the reference's diode and mirror, all
# between dummies (2/15.5 on vbt, XU5b at 1.91 and the mirror at 2/16)
set above {
    vss
    {b5 b4 b3 b2 b1 b0 bh bq dump}
    {m5 m4 m3 m2 m1 m0 mh mq mt}
    {n1 n3 n5 n7 da}
    {n2 n4 n6 vbt}
}
set y [expr {[row_y $bottom $above 0 n] - 8.5}]
place_row ladder n $y {
    {XDL0 n 2 15.5 vss vss vss}
    {XU5a n 2 15.5 vbt b5 m5}
    {XU5b n 1.91 15.5 vbt m5 vss}
    {XR1 n 2 15.5 vbt n1 vss}
    {XU4a n 2 15.5 vbt b4 m4}
    {XU4b n 2 15.5 vbt m4 n1}
    {XR2 n 2 15.5 vbt n2 n1}
    {XU3a n 2 15.5 vbt b3 m3}
    {XU3b n 2 15.5 vbt m3 n2}
    {XR3 n 2 15.5 vbt n3 n2}
    {XU2a n 2 15.5 vbt b2 m2}
    {XU2b n 2 15.5 vbt m2 n3}
    {XR4 n 2 15.5 vbt n4 n3}
    {XU1a n 2 15.5 vbt b1 m1}
    {XU1b n 2 15.5 vbt m1 n4}
    {XR5 n 2 15.5 vbt n5 n4}
    {XU0a n 2 15.5 vbt b0 m0}
    {XU0b n 2 15.5 vbt m0 n5}
    {XR6 n 2 15.5 vbt n6 n5}
    {XUha n 2 15.5 vbt bh mh}
    {XUhb n 2 15.5 vbt mh n6}
    {XR7 n 2 15.5 vbt n7 n6}
    {XUqa n 2 15.5 vbt bq mq}
    {XUqb n 2 15.5 vbt mq n7}
    {XUta n 2 15.5 vbt dump mt}
    {XUtb n 2 15.5 vbt mt n7}
    {XGD n 2 15.5 vbt vbt vss}
    {XGM2 n 2 16 da vbt vss}
    {XGM1 n 2 16 da da vss}
    {XDL1 n 2 15.5 vss vss vss}
} 1
ring ladder vss
lassign [channels ladder $above {vbt}] top bottom

# steering switches under their ladder stage, each bit with its inverter's nfet
set above {
    vss
    dacout
    dump
    {b5 b4 b3 b2 b1 b0 bh bq}
    fb
    fa
    {mag5b mag4b mag3b mag2b mag1b mag0b halfb quarterb signb}
}
set y [row_y $bottom $above 1 n]
set list {}
lappend list [list XSN n 1 0.5 signb fa dacout [expr {[centre XU5a] - 8.0}]]
lappend list [list XSP n 1 0.5 sign fb dacout [expr {[centre XU5a] - 6.0}]]
lappend list [list XIsn n 0.65 0.15 sign signb vss [expr {[centre XU5a] - 4.0}]]
foreach {bit unit} {5 XU5a 4 XU4a 3 XU3a 2 XU2a 1 XU1a 0 XU0a h XUha q XUqa} {
    set name [bit_name $bit]
    set b b$bit
    set x [centre $unit]
    lappend list [list XS$bit n 0.5 0.5 $name $b dacout [expr {$x - 2.0}]]
    lappend list [list XS${bit}b n 0.5 0.5 ${name}b $b dump $x]
    lappend list [list XI${bit}n n 0.65 0.15 $name ${name}b vss [expr {$x + 2.0}]]
}
place_row sw n $y $list
ring sw vss
lassign [channels sw $above {
    {mag5 mag4 mag3 mag2 mag1 mag0 half quarter sign}
    {mag5b mag4b mag3b mag2b mag1b mag0b halfb quarterb signb}
}] top bottom

# inverter pfets under their nfets, in one well on vdd
set above {vdd {mag5b mag4b mag3b mag2b mag1b mag0b halfb quarterb signb}}
set y [row_y $bottom $above 1 ph]
set list {}
foreach bit {s 5 4 3 2 1 0 h q} {
    set name [bit_name $bit]
    lappend list [list XI${bit}p ph 1 0.15 $name ${name}b vdd [centre XI${bit}n]]
}
place_row invp ph $y $list
ring invp vdd
lassign [channels invp $above {
    {mag5 mag4 mag3 mag2 mag1 mag0 half quarter sign}
}] top bottom

# replica pair in its own well on gs, three 20/6 fingers a side in ABBAAB
# order between dummies, at the bottom right
set above {gs da vbt}
set y [row_y $bottom $above 20 p]
place_row rep p $y {
    {XDG0 p 20 6 gs gs gs 68.0}
    {XGA1 p 20 6 gh da gs}
    {XGB1 p 20 6 gl vbt gs}
    {XGB2 p 20 6 gl vbt gs}
    {XGA2 p 20 6 gh da gs}
    {XGA3 p 20 6 gh da gs}
    {XGB3 p 20 6 gl vbt gs}
    {XDG1 p 20 6 gs gs gs}
}
ring rep gs
lassign [channels rep $above {gh gl}] top bottom

# reference resistors left of the pair, turned along the row with their right
# ends lined up and joined in series on metal1: {name w l right left}. The
# 2.3 um pitch keeps the RPM layers of neighbours 0.84 um apart (rpm.2).
set res_pitch 2.3
set res_right 59.0
set list {
    {XGL4 0.35 68 vss gl3}
    {XGL3 0.35 68 gl2 gl3}
    {XGL2 0.35 68 gl2 gl1}
    {XGL1 0.35 68 gl gl1}
    {XGR2 1 44.1 gl gr}
    {XGR1 1 44.1 gh gr}
}
set k 0
set last {}
foreach entry $list {
    lassign $entry name w l right left
    set ry [expr {$y + ([llength $list] - 1) / 2.0 * $res_pitch - $k * $res_pitch}]
    set ends [list [expr {$res_right - $l - 2.0}] $left $res_right $right]
    resistor $name $w $l [expr {$res_right - $l / 2.0 - 1.0}] $ry
    foreach {x net} $ends {x_last net_last} [lindex $last 1] {
        if {$net eq $net_last} {
            rect m1 [expr {$x - 0.13}] $ry [expr {$x + 0.13}] [lindex $last 0]
        }
    }
    set last [list $ry $ends]
    set res_y($name) $ry
    incr k
}

# tap ring about 0.3 um outside the RPM layer
dict set rows res [list n $y [expr {$res_right - 71.6}] [expr {$res_right + 1.6}] \
    [expr {([llength $list] - 1) / 2.0 * $res_pitch + 1.0}]]
ring res vss
channels res {vss} {}
lappend pins(res) [list vss at [list $res_right $res_y(XGL4)]]
lappend pins(rep) [list gl at [list [expr {$res_right - 0.55}] $res_y(XGR2)]]
lappend pins(rep) [list gh at [list [expr {$res_right + 0.55}] $res_y(XGR1)]]

foreach row {ptop pcas pair nsink ncas ladder sw invp rep res} {
    drops $row
}

# ---------------------------------------------------------------- risers

set k 0
foreach {net rows_joined} {
    vdd {ptop pcas ncas invp}
    vss {nsink ncas ladder sw res}
    cs {ptop pair}
    cmref {ptop nsink}
    pa {ptop pcas}
    pb {ptop pcas}
    vcasn {ptop ncas}
    vcasp {pcas nsink}
    outn {pcas ncas}
    outp {pcas ncas}
    fa {pair nsink ncas sw}
    fb {pair nsink ncas sw}
    dump {ncas sw}
} {
    riser $net [expr {-3.0 - $k * 1.0}] $rows_joined
    incr k
}

# local risers inside the DAC
foreach {bit unit} {5 XU5a 4 XU4a 3 XU3a 2 XU2a 1 XU1a 0 XU0a h XUha q XUqa} {
    riser b$bit [expr {[centre $unit] - 0.34}] {ladder sw}
}
riser dump [expr {[centre XUta] - 0.34}] {ladder sw}
riser vbt [expr {[centre XGD] - 0.34}] {ladder rep}
riser da [expr {[centre XGM1] - 0.34}] {ladder rep}
foreach bit {s 5 4 3 2 1 0 h q} {
    set name [bit_name $bit]
    riser $name [expr {[centre XI${bit}n] + 0.5}] {sw invp}
    riser ${name}b [expr {[centre XI${bit}n] - 0.9}] {sw invp}
}

# replica tail and gate level down the right side
riser gs 128.0 {ptop rep}
riser gh 129.0 {ptop rep}

# ---------------------------------------------------------------- compensation

# 12 MIM units a side in four columns (P N N P) beside the cascodes and the
# pair. The top plates climb to the cascode row's output tracks, and the
# bottom plates (vss) drop to a track of their own under the array.
set mim_pitch_x 7.4
set mim_pitch_y 6.0
set mim_x0 68.0
lassign [dict get $rows pcas] kind y left right top y0 y1
set mim_top [expr {$y1 + 1.2 - 0.2 - 1.6 - 2.35}]
set mim_y0 [expr {$mim_top - 5 * $mim_pitch_y}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 gen_mim w 4.3 l 4.3 nx 1 ny 1
select cell gen_mim
set mimcell [instance list celldef]
delete
set track_y(mim,b,vss) [expr {$mim_y0 - 2.35 - 1.6 - 0.2}]
set side 0
foreach net {outp outn outn outp} {
    set x [expr {$mim_x0 + $side * $mim_pitch_x}]
    for {set k 0} {$k < 6} {incr k} {
        getcell $mimcell child 0 0 parent [internal $x] [internal [expr {$mim_y0 + $k * $mim_pitch_y}]]
        identify XK[expr {$net eq "outp" ? "P" : "N"}]$side$k
    }
    set ty $track_y(pcas,t,$net)
    rect m4 [expr {$x - 1.5}] $mim_y0 [expr {$x - 0.5}] [expr {$ty + 0.2}]
    tile via3 [expr {$x - 1.0}] $ty 0.4 0.4
    span pcas,t,$net [expr {$x - 1.0}]
    rect m4 [expr {$x + 2.58}] [expr {$track_y(mim,b,vss) - 0.2}] [expr {$x + 3.06}] [expr {$mim_top + 2.29}]
    tile via3 [expr {$x + 2.82}] $track_y(mim,b,vss) 0.4 0.4
    span mim,b,vss [expr {$x + 2.82}]
    incr side
}
riser vss [expr {$mim_x0 + 3 * $mim_pitch_x + 4.5}] {mim nsink}

tracks

# ---------------------------------------------------------------- ports

set index 0
foreach net {vdd vss inp inn outp outn cmc cmref ibp ibn sign mag5 mag4 mag3 mag2 mag1 mag0 half quarter} {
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
gds write $out/balf_ota.gds
puts "wrote $out/balf_ota.gds"
quit -noprompt
