# sairamp_core: the CTIA core drawn for IHP SG13G2 in Magic.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/sairamp_core.tcl        (from the project's root; make core)
#
# The script places and wires this one cell. It writes build/core/sairamp_core.mag and
# build/core/sairamp_core.gds. Nothing here is general: every row below names its devices,
# their finger order and their nets, and the wiring follows one fixed scheme:
#
#   - a row is a substrate or well tap strip, then one or more transistor strips side by side;
#   - a strip is one active area of fingers; every source and drain column carries a contact,
#     a via1 and a Metal2 column up to the row's Metal3 trunk of its net;
#   - the gates of one net meet on a Metal1 bar above or below the active (poly pads), and the
#     bar's Metal2 stub at the strip's side climbs to the trunk of that net;
#   - nets that leave a row run on vertical Metal2 bus lines at the cell's left edge; the trunks
#     (via2) and the tap strips (via1) reach them there, and the ports are labelled on them;
#   - the MIM capacitors sit above the rows inside a grounded substrate guard ring.
#
# Coordinates are in microns; the helpers below convert them to Magic's internal unit of 5 nm
# (units internal), the kit's grid.

set out_dir build/core
file mkdir $out_dir
drc off
snap internal
units internal

# ---------------------------------------------------------------------------
# DRAWING PRIMITIVES
# ---------------------------------------------------------------------------

# Magic's internal units (5 nm) of a length in microns
proc iu {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# A via of the given type centred at (x, y), with square landing pads of side pad on the
# two metals it joins (0.3 um: 0.05 um beyond the 0.2 um via type on every side). Stacks
# take 0.4 um pads, because a pad alone on its metal must hold the 0.144 um2 minimum area.
proc via {type x y {pad 0.3}} {
    switch $type {
        via1 { set lo metal1; set hi metal2 }
        via2 { set lo metal2; set hi metal3 }
        via3 { set lo metal3; set hi metal4 }
        via4 { set lo metal4; set hi metal5 }
    }
    set h [expr {$pad / 2.0}]
    rect $lo [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $hi [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_port {net layer x y idx} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    label $net FreeSans 0.2 0 0 0 c $layer
    port make $idx
}

# ---------------------------------------------------------------------------
# GEOMETRY OF A STRIP
# ---------------------------------------------------------------------------
# Column pitch is l + 0.38: a 0.16 um contact with 0.11 um to the gate on each side.
# A gate pad is 0.30 um of poly around a 0.16 um contact, 0.25 um clear of the active.
set SD      0.38     ;# contact column width between two gates
set PADGAP  0.25     ;# active edge to the nearest gate pad
set BARP    0.60     ;# pitch of gate bars (Metal1 0.26 wide, 0.34 apart)
set TRP     0.60     ;# pitch of Metal3 trunks (0.30 wide)
set BUSP    0.60     ;# pitch of Metal2 bus lines (0.26 wide)

# Matched pairs of nets: their trunks in a row and their bus lines are drawn to one length, so
# that both sides of the pair carry the same wiring capacitance.
set pairs {{c_o1 c_o2} {c_x1 c_x2} {c_set c_reset} {c_pre1 c_pre2} {c_d1 c_d2}
           {o_fold1 o_fold2} {o_boost1 o_boost2} {o_top1 o_top2}}

proc strip_nf {s} { return [llength [dict get $s gates]] }
proc strip_width {s} {
    global SD
    set nf [strip_nf $s]
    return [expr {$nf * ([dict get $s l] + $SD) + $SD}]
}
proc col_x {s i} {
    global SD
    return [expr {[dict get $s x] + $SD / 2.0 + $i * ([dict get $s l] + $SD)}]
}
proc gate_x {s i} {
    global SD
    return [expr {[dict get $s x] + $SD + $i * ([dict get $s l] + $SD) + [dict get $s l] / 2.0}]
}

# Gate nets in order of appearance; the first goes to top bar 0, the second to bottom bar 0,
# the third to top bar 1, and so on.
proc strip_bars {s} {
    set nets {}
    foreach g [dict get $s gates] {
        if {[lsearch -exact $nets $g] < 0} { lappend nets $g }
    }
    set bars {}
    set t 0; set b 0
    foreach n $nets {
        if {([llength $bars] % 2) == 0} {
            lappend bars [list $n top $t]; incr t
        } else {
            lappend bars [list $n bot $b]; incr b
        }
    }
    return $bars
}
proc strip_kt {s} {
    set k 0
    foreach b [strip_bars $s] { if {[lindex $b 1] eq "top"} { incr k } }
    return $k
}
proc strip_kb {s} {
    set k 0
    foreach b [strip_bars $s] { if {[lindex $b 1] eq "bot"} { incr k } }
    return $k
}

# ---------------------------------------------------------------------------
# ROWS
# ---------------------------------------------------------------------------
# A row: {kind tap strips ?order?}; kind n (p-substrate, p+ taps) or p (n-well, n+ taps); order
# names the first trunks from the devices up, where two nets of a pair must not run side by side
# ("-" leaves a track empty).
# A strip: dict with name, wf (finger width), l, gates (one net a finger), cols (one net a
# source/drain column, one more than the fingers).

proc row_nets {row} {
    set nets [list [lindex $row 1]]
    foreach s [lindex $row 2] {
        foreach n [concat [dict get $s gates] [dict get $s cols]] {
            if {[lsearch -exact $nets $n] < 0} { lappend nets $n }
        }
    }
    return $nets
}

# Draws one row with its lower edge at y; returns the row's upper edge. Uses and fills the
# global bus (net -> x) and records the trunks' and taps' reach to the bus.
proc draw_row {row y} {
    global SD PADGAP BARP TRP BUSP bus busy
    lassign $row kind tapnet strips

    # horizontal placement
    set x 0.0
    set placed {}
    foreach s $strips {
        set x [expr {$x + 0.6 + [strip_kt $s] * $BARP}]
        dict set s x $x
        set x [expr {$x + [strip_width $s] + 0.6 + [strip_kb $s] * $BARP + 0.4}]
        lappend placed $s
    }
    set xend $x

    # vertical placement
    set kb 0; set kt 0; set wmax 0
    foreach s $placed {
        if {[strip_kb $s] > $kb} { set kb [strip_kb $s] }
        if {[strip_kt $s] > $kt} { set kt [strip_kt $s] }
        if {[dict get $s wf] > $wmax} { set wmax [dict get $s wf] }
    }
    set ya [expr {$y + 0.75 + $kb * $BARP}]
    set yt [expr {$ya + $wmax + 0.25 + $kt * $BARP}]

    # trunks: every net of the row's strips, those the row names first in its order
    set used {}
    foreach s $placed {
        foreach n [concat [dict get $s gates] [dict get $s cols]] {
            if {[lsearch -exact $used $n] < 0} { lappend used $n }
        }
    }
    set trunk_nets {}
    foreach n [concat [lindex $row 3] $used] {
        if {$n eq "-" || ([lsearch -exact $used $n] >= 0 && [lsearch -exact $trunk_nets $n] < 0)} {
            lappend trunk_nets $n
        }
    }
    set i 0
    foreach n $trunk_nets {
        if {$n ne "-"} {
            set ty($n) [expr {$yt + 0.3 + $i * $TRP}]
            set tx0($n) 1e9; set tx1($n) -1e9
        }
        incr i
    }
    set ytop [expr {$yt + [llength $trunk_nets] * $TRP + 0.3}]
    set trunk_nets [lsearch -all -inline -not -exact $trunk_nets "-"]

    if {$kind eq "n"} {
        set dif ndiff; set difc ndiffc; set tap psd; set tapc psc
    } else {
        set dif pdiff; set difc pdiffc; set tap nsd; set tapc nsc
        rect nwell -0.4 [expr {$y - 0.4}] [expr {$xend + 0.4}] [expr {$ya + $wmax + 0.45}]
    }

    # tap strip along the row, Metal1 over it, reaching the bus line of its net
    rect $tap 0.0 $y $xend [expr {$y + 0.30}]
    rect $tapc 0.15 [expr {$y + 0.07}] [expr {$xend - 0.15}] [expr {$y + 0.23}]
    set bx [dict get $bus $tapnet]
    rect metal1 [expr {$bx - 0.15}] [expr {$y + 0.02}] [expr {$xend - 0.1}] [expr {$y + 0.28}]
    via via1 $bx [expr {$y + 0.15}]
    bus_reach $tapnet [expr {$y + 0.15}]

    foreach s $placed {
        set nf [strip_nf $s]
        set l [dict get $s l]
        set wf [dict get $s wf]
        set x0 [dict get $s x]
        set x1 [expr {$x0 + [strip_width $s]}]
        # active; poly painted over it becomes the gates
        rect $dif $x0 $ya $x1 [expr {$ya + $wf}]

        # source and drain columns
        for {set i 0} {$i <= $nf} {incr i} {
            set n [lindex [dict get $s cols] $i]
            set xc [col_x $s $i]
            rect $difc [expr {$xc - 0.08}] [expr {$ya + 0.07}] [expr {$xc + 0.08}] [expr {$ya + $wf - 0.07}]
            rect metal1 [expr {$xc - 0.13}] [expr {$ya + 0.07}] [expr {$xc + 0.13}] [expr {$ya + $wf - 0.07}]
            set vy [expr {$ya + $wf - 0.22}]
            via via1 $xc $vy
            rect metal2 [expr {$xc - 0.13}] $vy [expr {$xc + 0.13}] $ty($n)
            via via2 $xc $ty($n)
            if {$xc < $tx0($n)} { set tx0($n) $xc }
            if {$xc > $tx1($n)} { set tx1($n) $xc }
        }

        # gates, their pads and bars
        foreach b [strip_bars $s] {
            lassign $b net side j
            set xs {}
            for {set i 0} {$i < $nf} {incr i} {
                if {[lindex [dict get $s gates] $i] eq $net} { lappend xs [gate_x $s $i] }
            }
            set hw [expr {$l > 0.30 ? $l / 2.0 : 0.15}]
            if {$side eq "top"} {
                set py [expr {$ya + $wf + $PADGAP + 0.15 + $j * $BARP}]
                foreach xg $xs {
                    rect poly [expr {$xg - $l / 2.0}] [expr {$ya - 0.18}] [expr {$xg + $l / 2.0}] $py
                }
                set sx [expr {$x0 - 0.5 - $j * $BARP}]
                set bx0 $sx
                set bx1 [lindex $xs end]
            } else {
                set py [expr {$ya - $PADGAP - 0.15 - $j * $BARP}]
                foreach xg $xs {
                    rect poly [expr {$xg - $l / 2.0}] $py [expr {$xg + $l / 2.0}] [expr {$ya + $wf + 0.18}]
                }
                set sx [expr {$x1 + 0.5 + $j * $BARP}]
                set bx0 [lindex $xs 0]
                set bx1 $sx
            }
            foreach xg $xs {
                rect poly [expr {$xg - $hw}] [expr {$py - 0.15}] [expr {$xg + $hw}] [expr {$py + 0.15}]
                rect metal1 [expr {$xg - 0.13}] [expr {$py - 0.13}] [expr {$xg + 0.13}] [expr {$py + 0.13}]
                rect pc [expr {$xg - 0.08}] [expr {$py - 0.08}] [expr {$xg + 0.08}] [expr {$py + 0.08}]
            }
            rect metal1 [expr {min($bx0, $bx1) - 0.13}] [expr {$py - 0.13}] [expr {max($bx0, $bx1) + 0.13}] [expr {$py + 0.13}]
            via via1 $sx $py
            rect metal2 [expr {$sx - 0.13}] $py [expr {$sx + 0.13}] $ty($net)
            via via2 $sx $ty($net)
            if {$sx < $tx0($net)} { set tx0($net) $sx }
            if {$sx > $tx1($net)} { set tx1($net) $sx }
        }
    }

    # the two nets of a matched pair get trunks of one length
    global pairs
    foreach pr $pairs {
        lassign $pr a b
        if {[info exists tx1($a)] && [info exists tx1($b)]} {
            set m [expr {max($tx1($a), $tx1($b))}]
            set tx1($a) $m; set tx1($b) $m
        }
    }

    # trunks, from the bus line (if any) to the last column
    foreach n $trunk_nets {
        set a $tx0($n); set b $tx1($n)
        if {[dict exists $bus $n]} {
            set bx [dict get $bus $n]
            via via2 $bx $ty($n)
            bus_reach $n $ty($n)
            set a $bx
        }
        rect metal3 [expr {$a - 0.15}] [expr {$ty($n) - 0.15}] [expr {$b + 0.15}] [expr {$ty($n) + 0.15}]
    }
    return [list $ytop $xend]
}

proc bus_reach {net y} {
    global busy
    if {![info exists busy($net)]} { set busy($net) [list $y $y] }
    lassign $busy($net) a b
    set busy($net) [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
}

# ---------------------------------------------------------------------------
# STRIPS
# ---------------------------------------------------------------------------
# Helpers that spell common finger orders.

# One device of nf fingers: columns alternate source and drain.
proc dev {name wf l nf g s d} {
    set gates {}; set cols [list $s]
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates $g
        lappend cols [expr {($i % 2) == 0 ? $d : $s}]
    }
    return [dict create name $name wf $wf l $l gates $gates cols $cols]
}

# Two devices A and B that share a source, in two-finger units (source, drain, source) in the
# given order of A and B, with a dummy finger at each end whose gate and both columns are on
# the shared source, so that it is off and has no terminal of its own.
proc pair {name wf l order ga da gb db s} {
    set dg $s
    set gates [list $dg]; set cols [list $s $s]
    foreach u [split $order ""] {
        if {$u eq "A"} { set g $ga; set d $da } else { set g $gb; set d $db }
        lappend gates $g $g
        lappend cols $d $s
    }
    lappend gates $dg
    lappend cols $s
    return [dict create name $name wf $wf l $l gates $gates cols $cols]
}

# ---------------------------------------------------------------------------
# THE CELL
# ---------------------------------------------------------------------------
# Net names: ports as in spice/sairamp_core.spice; o_* inside the OTA, c_* inside the
# comparator; rst_n, hold_n and rst_fine_n inside the reset switches.

cellname create sairamp_core
load sairamp_core
select top cell

# Rows from the bottom up: the comparator's latch and output latch (farthest from ctiain), its
# preamplifier, the reset switches, the OTA, and the MIM capacitors on top.
set rows {}

# COMPARATOR, output latch: set/reset inverters and the NAND-like latch, 0.13 um logic
lappend rows [list n vss [list \
    [dev c_mna1 0.5 0.13 1 c_o1 vss c_set] \
    [dev c_mna2 0.5 0.13 1 c_o2 vss c_reset] \
    [dev c_mns1 0.5 0.13 1 c_reset vss cmp] \
    [dev c_mns2 0.5 0.13 1 c_outn vss cmp] \
    [dev c_mns3 0.5 0.13 1 c_set vss c_outn] \
    [dev c_mns4 0.5 0.13 1 cmp vss c_outn] \
    [dev c_mnc 0.5 2 1 clk vss c_lat] ] {c_set c_o1 - vss - c_o2 c_reset -}]
lappend rows [list p vdd [list \
    [dev c_mpa1 1 0.13 1 c_o1 vdd c_set] \
    [dev c_mpa2 1 0.13 1 c_o2 vdd c_reset] \
    [dev c_mps1 2 0.13 1 c_reset vdd c_s1] \
    [dev c_mps2 2 0.13 1 c_outn c_s1 cmp] \
    [dev c_mps3 2 0.13 1 c_set vdd c_s2] \
    [dev c_mps4 2 0.13 1 cmp c_s2 c_outn] ] {c_set c_o1 - vdd - c_o2 c_reset -}]
# COMPARATOR, latch: clocked cross-coupled pair on the preamplifier outputs
lappend rows [list n vss [list \
    [dev c_mnl1 2 0.5 2 c_pre2 c_lat c_x1] \
    [dev c_mnl2 2 0.5 2 c_pre1 c_lat c_x2] \
    [dev c_mnx1 1 0.3 1 c_o2 c_x1 c_o1] \
    [dev c_mnx2 1 0.3 1 c_o1 c_x2 c_o2] ] {c_pre1 c_x1 c_o1 - c_lat - c_o2 c_x2 c_pre2}]
lappend rows [list p vdd [list \
    [dev c_mpx1 1 0.3 1 c_o2 vdd c_o1] \
    [dev c_mpx2 1 0.3 1 c_o1 vdd c_o2] \
    [dev c_mpr1 0.5 0.13 1 clk vdd c_o1] \
    [dev c_mpr2 0.5 0.13 1 clk vdd c_o2] \
    [dev c_mpr3 0.5 0.13 1 clk vdd c_x1] \
    [dev c_mpr4 0.5 0.13 1 clk vdd c_x2] ] {c_x1 c_o1 - clk - c_o2 c_x2 - vdd}]
# COMPARATOR, preamplifier: the input pair in common centroid over two rows (A B B A over
# B A A B, two 5 um fingers a unit, as the schematic's eight fingers a side), dummies at both ends
lappend rows [list n vss [list \
    [pair c_pair_a 5 6 ABBA ctiaout c_d1 vth c_d2 c_tail] \
    [dev c_mnk1 5 1 4 c_vcas c_d1 c_pre1] \
    [dev c_mnk2 5 1 4 c_vcas c_d2 c_pre2] ] {c_pre1 c_d1 ctiaout c_tail c_vcas vth c_d2 c_pre2}]
lappend rows [list n vss [list \
    [pair c_pair_b 5 6 BAAB ctiaout c_d1 vth c_d2 c_tail] \
    [dev c_mnb 2 2 1 c_nbias vss c_nbias] ] {c_d1 ctiaout c_tail - vss - c_nbias vth c_d2}]
lappend rows [list n vss [list \
    [dev c_mnt 2 2 32 c_nbias vss c_tail] \
    [dev c_mncb 0.5 20 1 c_vcas c_tail c_vcas] ]]
# loads: the cross-coupled pair (twelve 1 um fingers a side) A B B A ..., the diode pair
# (thirteen a side, an odd count) as two strips side by side
lappend rows [list p vdd [list \
    [pair c_cross 1 2 ABBAABBAABBA c_pre2 c_pre1 c_pre1 c_pre2 vdd] ] {c_pre1 - vdd - c_pre2}]
lappend rows [list p vdd [list \
    [dev c_mp1 1 2 13 c_pre1 vdd c_pre1] \
    [dev c_mp2 1 2 13 c_pre2 vdd c_pre2] \
    [dev c_mpb 1 2 8 ibias_cmp vdd ibias_cmp] \
    [dev c_mpn 1 2 1 ibias_cmp vdd c_nbias] \
    [dev c_mpc 1 2 1 ibias_cmp vdd c_vcas] ] {c_pre1 - vdd - c_pre2 - ibias_cmp c_nbias c_vcas}]

# RESET SWITCHES (S_rst, S_fine with their half-size dummies, S_hold, S_ota) and their inverters
lappend rows [list n vss [list \
    [dev s_mni1 0.5 0.13 1 rst vss rst_n] \
    [dev s_mni2 1 0.13 1 hold vss hold_n] \
    [dev s_mni3 0.5 0.13 1 rst_fine vss rst_fine_n] \
    [dev s_mnr 1 0.25 1 rst vref ctiain] \
    [dev s_mnrd 0.5 0.25 1 rst_n ctiain ctiain] \
    [dev s_mnf 2 0.25 1 rst_fine vref_f ctiain] \
    [dev s_mnfd 1 0.25 1 rst_fine_n ctiain ctiain] \
    [dev s_mnh 4 0.13 1 hold vhold ctiaout] \
    [dev s_mno 2 0.13 1 hold_n otaout ctiaout] ]]
lappend rows [list p vdd [list \
    [dev s_mpi1 1 0.13 1 rst vdd rst_n] \
    [dev s_mpi2 2 0.13 1 hold vdd hold_n] \
    [dev s_mpi3 1 0.13 1 rst_fine vdd rst_fine_n] \
    [dev s_mph 4 0.13 4 hold_n vhold ctiaout] \
    [dev s_mpo 4 0.13 1 hold otaout ctiaout] ]]

# OTA: fold sinks (22 fingers of 1 um a side, as the schematic) interleaved over two rows,
# A B A B ... A over B A B A ... B, dummies at the ends; then cascodes, boosters and bias diodes
lappend rows [list n vss [list \
    [pair o_sink_a 1 4 ABABABABABA o_nbias o_fold1 o_nbias o_fold2 vss] ] {o_fold1 vss o_fold2 - o_nbias}]
lappend rows [list n vss [list \
    [pair o_sink_b 1 4 BABABABABAB o_nbias o_fold1 o_nbias o_fold2 vss] ] {o_fold1 vss o_fold2 - o_nbias}]
lappend rows [list n vss [list \
    [dev o_mn3 2 1 1 o_boost1 o_fold1 o_mirror] \
    [dev o_mn4 2 1 1 o_boost2 o_fold2 otaout] \
    [dev o_mb1 3 1 1 o_fold1 vss o_boost1] \
    [dev o_mb2 3 1 1 o_fold2 vss o_boost2] \
    [dev o_mnb 1 4 1 o_nbias vss o_nbias] \
    [dev o_mnp 1 4 1 o_nbias vss o_pcas] ] {o_boost1 o_fold1 o_mirror vss o_boost2 o_fold2 - o_nbias - otaout o_pcas}]
# OTA: top mirror (one 4 um finger a side, as the schematic) drain, A, vdd, B, drain with a
# dummy on each drain; its cascodes, bias pmos and the tail source (38 fingers of 1 um)
lappend rows [list p vdd [list \
    [dict create name o_top wf 4 l 2 gates {o_top1 o_mirror o_mirror o_top2} \
         cols {o_top1 o_top1 vdd o_top2 o_top2}] \
    [dev o_mp3 4 0.5 1 o_pcas o_top1 o_mirror] \
    [dev o_mp4 4 0.5 1 o_pcas o_top2 otaout] \
    [dev o_mpc 0.5 4 1 o_pcas vdd o_pcas] \
    [dev o_mpb 1 1 4 ibias_ota vdd ibias_ota] \
    [dev o_mpn 1 1 1 ibias_ota vdd o_nbias] \
    [dev o_mpl1 1 1 1 ibias_ota vdd o_boost1] \
    [dev o_mpl2 1 1 1 ibias_ota vdd o_boost2] ] {o_boost1 o_top1 o_mirror vdd o_top2 o_pcas otaout - o_nbias ibias_ota - o_boost2}]
lappend rows [list p vdd [list \
    [dev o_mpt 1 1 38 ibias_ota vdd o_tail] ]]
# OTA input pair (inp = vref_f, inn = ctiain): a cross quad over two rows in its own n-well on
# the tail, 5 um fingers, A B B A ... and B A A B ..., vdd dummies at both ends
lappend rows [list p o_tail [list \
    [pair o_pair_a 5 0.4 ABBAABBAABBA vref_f o_fold1 ctiain o_fold2 o_tail] ] {o_fold1 vref_f o_tail ctiain o_fold2}]
lappend rows [list p o_tail [list \
    [pair o_pair_b 5 0.4 BAABBAABBAAB vref_f o_fold1 ctiain o_fold2 o_tail] ] {o_fold1 vref_f o_tail ctiain o_fold2}]

# ---------------------------------------------------------------------------
# BUS LINES
# ---------------------------------------------------------------------------
set ports {vdd vss vref vref_f vth vhold ctiain ctiaout clk rst rst_fine hold cmp ibias_ota ibias_cmp}
set count [dict create]
foreach row $rows {
    foreach n [row_nets $row] { dict incr count $n }
}
# From the rows out: ctiain and ctiaout, vss as a shield, the quiet references and bias inputs,
# the OTA's inner nets with the two fold nodes and the two booster outputs far apart, the
# comparator's preamplifier nets and its latch nets each in mirror order about their middle, so
# that both sides of a pair see like neighbours, then vdd and the logic controls farthest out, so
# that no clock or control line runs beside ctiain or ctiaout. "-" leaves a track empty.
set order {ctiain ctiaout vss vref_f vref vhold vth ibias_ota ibias_cmp
           o_fold1 o_tail o_boost1 o_nbias o_mirror otaout o_pcas o_boost2 o_fold2 -
           c_pre1 c_d1 c_tail c_vcas c_nbias c_d2 c_pre2 -
           rst_n hold_n rst_fine_n - c_outn c_set c_o1 c_x1 c_lat c_x2 c_o2 c_reset -}
set busnets {}
foreach n $order {
    if {$n eq "-" || [lsearch -exact $ports $n] >= 0 || [dict get $count $n] > 1} { lappend busnets $n }
}
dict for {n c} $count {
    if {$c > 1 && [lsearch -exact $ports $n] < 0 && [lsearch -exact $busnets $n] < 0} { lappend busnets $n }
}
lappend busnets vdd cmp hold rst_fine rst clk
set bus [dict create]
set i 0
foreach n $busnets {
    if {$n ne "-"} { dict set bus $n [expr {-1.0 - $i * $BUSP}] }
    incr i
}
set busnets [lsearch -all -inline -not -exact $busnets "-"]
set xbus_left [expr {-1.0 - ([llength $busnets] - 1) * $BUSP - 0.5}]

# ---------------------------------------------------------------------------
# ROWS DRAWN
# ---------------------------------------------------------------------------
set y 0.0
set xmax 0.0
foreach row $rows {
    lassign [draw_row $row $y] ytop xend
    if {$xend > $xmax} { set xmax $xend }
    set y [expr {$ytop + 0.8}]
}
set y_rows_top $y

# ---------------------------------------------------------------------------
# CAPACITORS
# ---------------------------------------------------------------------------
# C_int is two 73 um x 73 um MIMs side by side, top plates (TopMetal1) on ctiain, bottom
# plates (Metal5) joined into one plate on ctiaout. C_L (56 um x 56 um) is to their right,
# top plate on ctiaout through a TopVia1 onto C_int's bottom plate, bottom plate on vss.
# A p+ substrate ring on vss surrounds the three.
set cint [magic::gencell_makecell sg13g2::cap_cmim w 73 l 73]
set cl   [magic::gencell_makecell sg13g2::cap_cmim w 56 l 56]
load sairamp_core

set ring0 [expr {$y_rows_top + 1.0}]
set gx0 0.0
set c1x [expr {$gx0 + 2.0 + 37.1}]
set c2x [expr {$c1x + 74.2 + 0.6}]
set cy  [expr {$ring0 + 2.0 + 37.1}]
# C_L's MIM starts 5 um right of C2's MIM
set clx [expr {$c2x + 36.5 + 5.0 + 28.0}]
set cly [expr {$cy - 37.1 + 28.6}]

# getcell puts the cell's lower left corner at the box
foreach {name cell cx ccy h} [list xcint1 $cint $c1x $cy 37.1 xcint2 $cint $c2x $cy 37.1 xcl $cl $clx $cly 28.6] {
    set llx [iu [expr {$cx - $h}]]
    set lly [iu [expr {$ccy - $h}]]
    box values $llx $lly $llx $lly
    getcell $cell
    identify $name
}
select clear
# the two bottom plates of C_int are one Metal5 plate
rect metal5 [expr {$c1x + 36.0}] [expr {$cy - 37.1}] [expr {$c2x - 36.0}] [expr {$cy + 37.1}]
# the two top plates of C_int joined on TopMetal1 across the gap
rect metal6 [expr {$c1x + 36.0}] [expr {$cy - 5.0}] [expr {$c2x - 36.0}] [expr {$cy + 5.0}]

# C_L's top plate to C_int's bottom plate (ctiaout): a Metal5 tab out of C2's plate, a
# TopVia1 on it, and TopMetal1 over to C_L's top plate
set tvx [expr {$c2x + 36.5 + 2.5}]
set tvy $cly
rect metal5 [expr {$c2x + 36.0}] [expr {$tvy - 0.41}] [expr {$tvx + 0.41}] [expr {$tvy + 0.41}]
rect metal6 [expr {$tvx - 0.82}] [expr {$tvy - 0.82}] [expr {$clx - 27.0}] [expr {$tvy + 0.82}]
rect via5 [expr {$tvx - 0.31}] [expr {$tvy - 0.31}] [expr {$tvx + 0.31}] [expr {$tvy + 0.31}]

# guard ring
set gx1 [expr {$clx + 28.1 + 2.0}]
set ring1 [expr {$cy + 37.1 + 2.0}]
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    if {($x2 - $x1) > ($y2 - $y1)} {
        rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.07}] [expr {$x2 - 0.15}] [expr {$y2 - 0.07}]
        rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.02}] [expr {$x2 - 0.1}] [expr {$y2 - 0.02}]
    } else {
        rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.15}] [expr {$x2 - 0.07}] [expr {$y2 - 0.15}]
        rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.1}] [expr {$x2 - 0.02}] [expr {$y2 - 0.1}]
    }
}
ring_side $gx0 $ring0 $gx1 [expr {$ring0 + 0.3}]
ring_side $gx0 [expr {$ring1 - 0.3}] $gx1 $ring1
ring_side $gx0 $ring0 [expr {$gx0 + 0.3}] $ring1
ring_side [expr {$gx1 - 0.3}] $ring0 $gx1 $ring1
# ring to the vss bus line
set bx [dict get $bus vss]
set vy [expr {$ring0 + 0.15}]
rect metal1 [expr {$bx - 0.15}] [expr {$vy - 0.13}] [expr {$gx0 + 0.2}] [expr {$vy + 0.13}]
via via1 $bx $vy
bus_reach vss $vy

# C_L's bottom plate down to the ring's right side
set sx [expr {$gx1 - 0.15}]
set sy $cly
rect metal5 [expr {$clx + 28.0}] [expr {$sy - 0.5}] [expr {$sx + 0.15}] [expr {$sy + 0.5}]
via via4 $sx $sy 0.4
via via3 $sx $sy 0.4
via via2 $sx $sy 0.4
via via1 $sx $sy 0.4

# ctiaout: C_int's bottom plate out to the bus line on Metal5, then down
set bx [dict get $bus ctiaout]
set sy [expr {$cy - 30.0}]
rect metal5 [expr {$bx - 0.15}] [expr {$sy - 0.5}] [expr {$c1x - 36.0}] [expr {$sy + 0.5}]
via via4 $bx $sy 0.4
via via3 $bx $sy 0.4
via via2 $bx $sy 0.4
bus_reach ctiaout $sy

# ctiain: C_int's top plates out to the bus line on TopMetal1, then down
set bx [dict get $bus ctiain]
set sy [expr {$cy + 20.0}]
rect metal6 [expr {$bx - 0.82}] [expr {$sy - 0.82}] [expr {$c1x - 36.0}] [expr {$sy + 0.82}]
rect metal5 [expr {$bx - 0.41}] [expr {$sy - 0.41}] [expr {$bx + 0.41}] [expr {$sy + 0.41}]
rect via5 [expr {$bx - 0.31}] [expr {$sy - 0.31}] [expr {$bx + 0.31}] [expr {$sy + 0.31}]
via via4 $bx $sy 0.4
via via3 $bx $sy 0.4
via via2 $bx $sy 0.4
bus_reach ctiain $sy

# ---------------------------------------------------------------------------
# BUS LINES DRAWN, PORTS LABELLED
# ---------------------------------------------------------------------------
set ybot -1.0
set idx 1
foreach pr $pairs {
    lassign $pr a b
    if {[info exists busy($a)] && [info exists busy($b)]} {
        lassign $busy($a) a0 a1
        lassign $busy($b) b0 b1
        set busy($a) [list [expr {min($a0, $b0)}] [expr {max($a1, $b1)}]]
        set busy($b) $busy($a)
    }
}
foreach n $busnets {
    set bx [dict get $bus $n]
    lassign $busy($n) a b
    if {[lsearch -exact $ports $n] >= 0} { set a $ybot }
    rect metal2 [expr {$bx - 0.13}] [expr {$a - 0.15}] [expr {$bx + 0.13}] [expr {$b + 0.15}]
}
foreach n $ports {
    label_port $n metal2 [dict get $bus $n] [expr {$ybot - 0.05}] $idx
    incr idx
}

select top cell
puts "sairamp_core: bbox [box values] (5 nm units), bus lines from the rows out: $busnets"
gds write $out_dir/sairamp_core.gds
cellname filepath sairamp_core $out_dir
cellname filepath $cint $out_dir
cellname filepath $cl $out_dir
writeall force
if {![info exists keep_open]} { quit -noprompt }
