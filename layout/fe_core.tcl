# ============================================================================
# fe_core.tcl                  fe_core layout, drawn flat in Magic
# ============================================================================

set gds_out build/layout/fe_core.gds
if {[info exists env(FE_CORE_GDS)]} { set gds_out $env(FE_CORE_GDS) }

drc off
cellname rename (UNNAMED) fe_core
snap internal

# ----------------------------------------------------------------------------
# Drawing primitives (um)
# ----------------------------------------------------------------------------

proc um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

# Contacts are painted last, lowest first, because a layer painted over a
# contact later cuts it.
set contact_level [dict create ndc 1 pdc 1 psc 1 nsc 1 pc 1 xpc 1 \
                       mcon 2 via1 3 via2 4 via3 5 mimcc 5]
set contacts [dict create 1 {} 2 {} 3 {} 4 {} 5 {}]

proc rect {layer x1 y1 x2 y2} {
    global contact_level contacts
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {[dict exists $contact_level $layer]} {
        dict lappend contacts [dict get $contact_level $layer] [list $layer $x1 $y1 $x2 $y2]
        return
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc paint_contacts {} {
    global contacts
    foreach level {1 2 3 4 5} {
        foreach item [dict get $contacts $level] {
            lassign $item layer x1 y1 x2 y2
            box [um $x1] [um $y1] [um $x2] [um $y2]
            paint $layer
        }
    }
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.175}] [expr {$x + 0.145}] [expr {$y + 0.175}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------
# Every net that leaves its block has one vertical metal 3 spine in the
# channel at the left. Blocks reach it on metal 2 tracks at their own heights.

set spine_order {vss vdd pd_in vb_in rep_in vbp pd eq4 eq3 eq2 eq1 eq0
                 eqb4 eqb3 eqb2 eqb1 eqb0 pre_out rg_top rep_pre rg_top_r
                 vbpf eq_out eq_rep}
set spine_x [dict create vss 1.0 vdd 4.0]
set spine_w [dict create vss 2.0 vdd 2.0]
set next_x 7.0
foreach net [lrange $spine_order 2 end] {
    dict set spine_x $net $next_x
    dict set spine_w $net 0.5
    set next_x [expr {$next_x + 1.0}]
}
set spine_low  [dict create]
set spine_high [dict create]

proc spine_reach {net y} {
    global spine_low spine_high
    if {![dict exists $spine_low $net] || $y < [dict get $spine_low $net]} {
        dict set spine_low $net $y
    }
    if {![dict exists $spine_high $net] || $y > [dict get $spine_high $net]} {
        dict set spine_high $net $y
    }
}

# metal 2 track from a spine to x_end, with its via to the spine
proc track {net y x_end {half 0.2}} {
    global spine_x spine_w
    set x [dict get $spine_x $net]
    set centre [expr {$x + [dict get $spine_w $net] / 2.0}]
    rect m2 $x [expr {$y - $half}] $x_end [expr {$y + $half}]
    via2 $centre $y
    spine_reach $net $y
}

# ----------------------------------------------------------------------------
# MOS finger row
# ----------------------------------------------------------------------------
# nets: one net a source/drain strip. gates: one {net side} a finger, side t
# or b for a gate bar above or below, dl or dr for a dummy tied to the strip
# on its left or right. tracks: net to track height; each strip of that net
# gets a via there. Returns the metal 1 gate bars as net/side to {x1 x2 y}.

proc mos {kind x y w l nets gates tracks {sd 0.45}} {
    if {$kind eq "nlvt"} {
        set diff ndiff; set contact ndc; set channel nfetlvt
    } else {
        set diff pdiff; set contact pdc; set channel pfet
    }
    set pitch [expr {$sd + $l}]
    set fingers [llength $gates]
    set x_end [expr {$x + $fingers * $pitch + $sd}]
    set top [expr {$y + $w}]
    rect $diff $x $y $x_end $top

    # source and drain strips
    set index 0
    foreach net $nets {
        set x1 [expr {$x + $index * $pitch + ($sd - 0.17) / 2.0}]
        set x2 [expr {$x1 + 0.17}]
        rect li $x1 [expr {$y - 0.02}] $x2 [expr {$top + 0.02}]
        rect $contact $x1 [expr {$y + 0.06}] $x2 [expr {$top - 0.06}]
        rect mcon $x1 [expr {$y + 0.06}] $x2 [expr {$top - 0.06}]
        set strip_low $y
        set strip_high $top
        if {[dict exists $tracks $net]} {
            set track_y [dict get $tracks $net]
            set strip_low  [expr {min($y, $track_y - 0.2)}]
            set strip_high [expr {max($top, $track_y + 0.2)}]
        }
        rect m1 [expr {$x1 - 0.06}] $strip_low [expr {$x2 + 0.06}] $strip_high
        if {[dict exists $tracks $net]} {
            via1 [expr {($x1 + $x2) / 2.0}] [dict get $tracks $net]
        }
        incr index
    }

    # gates, poly first and channel last
    set bars [dict create]
    set index 0
    foreach gate $gates {
        lassign $gate net side
        set g1 [expr {$x + $sd + $index * $pitch}]
        set g2 [expr {$g1 + $l}]
        set centre [expr {($g1 + $g2) / 2.0}]
        switch $side {
            t {
                rect poly $g1 $top $g2 [expr {$top + 0.36}]
                rect poly $g1 [expr {$y - 0.13}] $g2 $y
                dict lappend bars $net/t $index
            }
            b {
                rect poly $g1 [expr {$y - 0.36}] $g2 $y
                rect poly $g1 $top $g2 [expr {$top + 0.13}]
                dict lappend bars $net/b $index
            }
            dl - dr {
                rect poly $g1 [expr {$y - 0.13}] $g2 $y
                set pad1 [expr {min($g1, $centre - 0.175)}]
                set pad2 [expr {max($g2, $centre + 0.175)}]
                rect poly $pad1 $top $pad2 [expr {$top + 0.6}]
                rect pc [expr {$centre - 0.095}] [expr {$top + 0.35}] \
                    [expr {$centre + 0.095}] [expr {$top + 0.52}]
                set strip [expr {$side eq "dl" ? $index : $index + 1}]
                set s1 [expr {$x + $strip * $pitch + ($sd - 0.17) / 2.0}]
                set s2 [expr {$s1 + 0.17}]
                rect li $s1 $top $s2 [expr {$top + 0.52}]
                rect li [expr {min($s1, $centre - 0.175)}] [expr {$top + 0.35}] \
                    [expr {max($s2, $centre + 0.175)}] [expr {$top + 0.52}]
            }
        }
        rect $channel $g1 $y $g2 $top
        incr index
    }

    # gate bars
    set result [dict create]
    dict for {key members} $bars {
        lassign [split $key /] net side
        set first [lindex [lsort -integer $members] 0]
        set last  [lindex [lsort -integer $members] end]
        set b1 [expr {$x + $sd + $first * $pitch - 0.1}]
        set b2 [expr {$x + $sd + $last * $pitch + $l + 0.1}]
        if {$side eq "t"} {
            set y1 [expr {$top + 0.35}]
        } else {
            set y1 [expr {$y - 0.68}]
        }
        rect poly $b1 $y1 $b2 [expr {$y1 + 0.33}]
        foreach member $members {
            set centre [expr {$x + $sd + $member * $pitch + $l / 2.0}]
            rect pc [expr {$centre - 0.095}] [expr {$y1 + 0.08}] \
                [expr {$centre + 0.095}] [expr {$y1 + 0.25}]
            rect mcon [expr {$centre - 0.095}] [expr {$y1 + 0.08}] \
                [expr {$centre + 0.095}] [expr {$y1 + 0.25}]
        }
        set c1 [expr {$x + $sd + $first * $pitch + $l / 2.0}]
        set c2 [expr {$x + $sd + $last * $pitch + $l / 2.0}]
        rect li [expr {$c1 - 0.175}] [expr {$y1 + 0.08}] [expr {$c2 + 0.175}] [expr {$y1 + 0.25}]
        rect m1 [expr {$c1 - 0.155}] [expr {$y1 + 0.02}] [expr {$c2 + 0.155}] [expr {$y1 + 0.31}]
        dict set result $key [list [expr {$c1 - 0.155}] [expr {$c2 + 0.155}] [expr {$y1 + 0.165}]]
    }
    return $result
}

# substrate or well tap strip, contacted along its length
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    if {$kind eq "p"} {
        set diff psd; set contact psc
    } else {
        set diff nsd; set contact nsc
    }
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 < $y2 - $y1} {
        set c1 [expr {($x1 + $x2) / 2.0 - 0.085}]
        set c2 [expr {$c1 + 0.17}]
        rect li $c1 [expr {$y1 + 0.04}] $c2 [expr {$y2 - 0.04}]
        rect $contact $c1 [expr {$y1 + 0.12}] $c2 [expr {$y2 - 0.12}]
        if {$metal} {
            rect mcon $c1 [expr {$y1 + 0.12}] $c2 [expr {$y2 - 0.12}]
            rect m1 [expr {$c1 - 0.06}] [expr {$y1 + 0.06}] [expr {$c2 + 0.06}] [expr {$y2 - 0.06}]
        }
    } else {
        set c1 [expr {($y1 + $y2) / 2.0 - 0.085}]
        set c2 [expr {$c1 + 0.17}]
        rect li [expr {$x1 + 0.04}] $c1 [expr {$x2 - 0.04}] $c2
        rect $contact [expr {$x1 + 0.12}] $c1 [expr {$x2 - 0.12}] $c2
        if {$metal} {
            rect mcon [expr {$x1 + 0.12}] $c1 [expr {$x2 - 0.12}] $c2
            rect m1 [expr {$x1 + 0.06}] [expr {$c1 - 0.06}] [expr {$x2 - 0.06}] [expr {$c2 + 0.06}]
        }
    }
}

# N-tap at a PMOS row's end on its vdd track, and the gate bar to its net
proc row_ties {bars gate row_end y height vdd_y} {
    tap n [expr {$row_end + 0.6}] $y [expr {$row_end + 1.1}] [expr {$y + $height}]
    via1 [expr {$row_end + 0.85}] $vdd_y
    track vdd $vdd_y [expr {$row_end + 1.05}]
    lassign [dict get $bars $gate/t] b1 b2 bar_y
    via1 [expr {$b1 + 0.145}] $bar_y
    track $gate $bar_y [expr {$b1 + 0.3}]
}

# ----------------------------------------------------------------------------
# Poly resistor, vertical, with contact heads of 2.16 um
# ----------------------------------------------------------------------------
# The extractor adds 0.16 um to the drawn body, so the body is drawn short by
# that much. Returns the bottom of the top head.

proc res_head {x1 x2 y} {
    rect xpc $x1 $y $x2 [expr {$y + 2.16}]
    rect mcon [expr {$x1 + 0.08}] [expr {$y + 0.085}] [expr {$x2 - 0.08}] [expr {$y + 2.075}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y + 0.025}] [expr {$x2 - 0.05}] [expr {$y + 2.135}]
}

proc res {x y w l} {
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set top_head [expr {round(($y + 2.0 + $l) * 200.0) / 200.0}]
    rect xhrpoly $x1 [expr {$y + 2.16}] $x2 $top_head
    res_head $x1 $x2 $y
    res_head $x1 $x2 $top_head
    return $top_head
}

# U-shaped resistor of width 0.35 with both heads at the bottom, from column
# x1 to column x2, its bend at bend_y
proc res_u {x1 x2 y bend_y} {
    set w 0.175
    rect xhrpoly [expr {$x1 - $w}] [expr {$y + 2.16}] [expr {$x1 + $w}] [expr {$bend_y + 0.35}]
    rect xhrpoly [expr {$x2 - $w}] [expr {$y + 2.16}] [expr {$x2 + $w}] [expr {$bend_y + 0.35}]
    rect xhrpoly [expr {$x1 - $w}] $bend_y [expr {$x2 + $w}] [expr {$bend_y + 0.35}]
    res_head [expr {$x1 - $w}] [expr {$x1 + $w}] $y
    res_head [expr {$x2 - $w}] [expr {$x2 + $w}] $y
}

# ----------------------------------------------------------------------------
# MiM capacitor, top plate on metal 4
# ----------------------------------------------------------------------------
# The top plate is contacted along its right edge only. The extractor counts
# metal 4 over metal 3 through the capacitor as wiring capacitance, so a full
# plate of metal 4 would add 5% to the capacitor in simulation.

proc mim {x y size} {
    set right [expr {$x + $size - 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $size + 0.2}] [expr {$y + $size + 0.2}]
    rect mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
    rect mimcc [expr {$right - 2.0}] [expr {$y + 0.2}] $right [expr {$y + $size - 0.2}]
    rect m4 [expr {$right - 2.005}] [expr {$y + 0.195}] [expr {$right + 0.005}] [expr {$y + $size - 0.195}]
}

# ============================================================================
# Floorplan
# ============================================================================

set device_x 31.0
# signal lines alternate with the static code lines, which shield them
set bus_y [dict create vss -1.0 eq_out -2.0 eqb4 -2.8 pre_out -3.6 eqb3 -4.4 \
               rep_pre -5.2 eqb2 -6.0 eq_rep -6.8 eqb1 -7.6 eqb0 -8.4]
set bus_end [dict create]

proc bus_reach {net x} {
    global bus_end
    if {![dict exists $bus_end $net] || $x > [dict get $bus_end $net]} {
        dict set bus_end $net $x
    }
}

# ----------------------------------------------------------------------------
# Input devices M1 and M1R, common centroid
# ----------------------------------------------------------------------------
# Pairs of fingers share a drain, in the order A B A A B A (A is M1, B is
# M1R), with a dummy at each end. M1 gates are joined above, M1R gates below.

set x $device_x
set y 3.0
set pattern {D A A B B A A A A B B A A D}
set nets {vss vss pre_out vss rep_pre vss pre_out vss pre_out vss rep_pre vss pre_out vss vss}
set gates {}
foreach finger $pattern {
    switch $finger {
        A { lappend gates {pd_in t} }
        B { lappend gates {rep_in b} }
        D { lappend gates [list {} [expr {[llength $gates] == 0 ? "dl" : "dr"}]] }
    }
}
set bars [mos nlvt $x $y 6.0 0.35 $nets $gates {pre_out 4.0 vss 6.0 rep_pre 8.0}]
set row_end [expr {$x + 14 * 0.8 + 0.45}]
tap p [expr {$row_end + 0.55}] $y [expr {$row_end + 1.05}] [expr {$y + 6.0}]
via1 [expr {$row_end + 0.8}] 6.0
track vss 6.0 [expr {$row_end + 1.0}]
track pre_out 4.0 $row_end
track rep_pre 8.0 $row_end
foreach {key net} {pd_in/t pd_in rep_in/b rep_in} {
    lassign [dict get $bars $key] b1 b2 bar_y
    via1 [expr {$b1 + 0.145}] $bar_y
    track $net $bar_y [expr {$b1 + 0.3}]
}

# ----------------------------------------------------------------------------
# Code inverters
# ----------------------------------------------------------------------------
# Each gate is brought out at its own height between the two diffusions, so
# the input and output tracks of the five inverters never cross.

set n_y 12.5
set p_y 21.5
set rail_end [expr {$device_x + 15.5}]
tap p $device_x 11.2 $rail_end 11.7
via1 [expr {$device_x + 0.3}] 11.45
track vss 11.45 [expr {$device_x + 0.45}]
tap n $device_x 22.9 [expr {$device_x + 48.5}] 23.4
via1 [expr {$device_x + 0.3}] 23.15
track vdd 23.15 [expr {$device_x + 0.45}]

foreach bit {4 3 2 1 0} slot {0 1 2 3 4} {
    set x0 [expr {$device_x + 1.0 + $slot * 3.0}]
    set in_y  [expr {$n_y + 1.0 + $slot * 0.8}]
    set out_y [expr {$n_y + 1.0 + (5 + $slot) * 0.8}]
    rect ndiff $x0 $n_y [expr {$x0 + 1.05}] [expr {$n_y + 0.42}]
    rect pdiff $x0 $p_y [expr {$x0 + 1.05}] [expr {$p_y + 0.84}]
    foreach {diff contact d_y d_w} [list ndiff ndc $n_y 0.42 pdiff pdc $p_y 0.84] {
        foreach strip {0 1} {
            set c1 [expr {$x0 + $strip * 0.6 + 0.14}]
            set c2 [expr {$c1 + 0.17}]
            rect li $c1 [expr {$d_y - 0.02}] $c2 [expr {$d_y + $d_w + 0.02}]
            rect $contact $c1 [expr {$d_y + 0.06}] $c2 [expr {$d_y + $d_w - 0.06}]
        }
    }
    # sources to the rails in local interconnect
    set c1 [expr {$x0 + 0.14}]
    rect li $c1 11.5 [expr {$c1 + 0.17}] $n_y
    rect li $c1 [expr {$p_y + 0.84}] [expr {$c1 + 0.17}] 23.1
    # drains joined on metal 1
    set d1 [expr {$x0 + 0.74}]
    rect mcon $d1 [expr {$n_y + 0.06}] [expr {$d1 + 0.17}] [expr {$n_y + 0.36}]
    rect mcon $d1 [expr {$p_y + 0.06}] [expr {$d1 + 0.17}] [expr {$p_y + 0.78}]
    rect m1 [expr {$d1 - 0.06}] $n_y [expr {$d1 + 0.23}] [expr {$p_y + 0.84}]
    via1 [expr {$d1 + 0.085}] $out_y
    track eqb$bit $out_y [expr {$d1 + 0.2}]
    # gate with its contact pad to the left of the source
    set g1 [expr {$x0 + 0.45}]
    rect poly $g1 [expr {$n_y - 0.13}] [expr {$g1 + 0.15}] [expr {$p_y + 0.97}]
    rect poly [expr {$g1 - 0.1}] [expr {$in_y - 0.165}] [expr {$g1 + 0.25}] [expr {$in_y + 0.165}]
    rect pc [expr {$g1 - 0.02}] [expr {$in_y - 0.085}] [expr {$g1 + 0.17}] [expr {$in_y + 0.085}]
    rect li [expr {$x0 - 0.6}] [expr {$in_y - 0.085}] [expr {$g1 + 0.25}] [expr {$in_y + 0.085}]
    rect mcon [expr {$x0 - 0.6}] [expr {$in_y - 0.085}] [expr {$x0 - 0.43}] [expr {$in_y + 0.085}]
    via1 [expr {$x0 - 0.515}] $in_y
    track eq$bit $in_y [expr {$x0 - 0.4}]
    rect nfet $g1 $n_y [expr {$g1 + 0.15}] [expr {$n_y + 0.42}]
    rect pfet $g1 $p_y [expr {$g1 + 0.15}] [expr {$p_y + 0.84}]
}

# ----------------------------------------------------------------------------
# PMOS loads MP and MPR, interleaved by finger pairs
# ----------------------------------------------------------------------------

set y 24.5
set pairs {A B A A B A A B A A B A A B A}
set nets {vdd vdd}
set gates {{{} dl}}
foreach pair $pairs {
    lappend nets [expr {$pair eq "A" ? "pre_out" : "rep_pre"}] vdd
    lappend gates {vbpf t} {vbpf t}
}
lappend nets vdd
lappend gates {{} dr}
set bars [mos p $device_x $y 4.0 1.0 $nets $gates {pre_out 25.0 vdd 26.5 rep_pre 28.0}]
set row_end [expr {$device_x + 32 * 1.45 + 0.45}]
row_ties $bars vbpf $row_end $y 4.0 26.5
track pre_out 25.0 $row_end
track rep_pre 28.0 $row_end

# ----------------------------------------------------------------------------
# Power-down switches MSW and MSWR
# ----------------------------------------------------------------------------

set y 31.0
set nets {vdd rg_top vdd rg_top vdd rg_top vdd rg_top_r vdd rg_top_r}
set gates [lrepeat 9 {pd t}]
set bars [mos p $device_x $y 10.0 0.35 $nets $gates {vdd 32.0 rg_top 34.5 rg_top_r 37.0}]
set row_end [expr {$device_x + 9 * 0.8 + 0.45}]
row_ties $bars pd $row_end $y 10.0 32.0
track rg_top 34.5 $row_end
track rg_top_r 37.0 $row_end

# ----------------------------------------------------------------------------
# Bias filter capacitor CB
# ----------------------------------------------------------------------------

set y 43.5
set bars [mos p $device_x $y 10.0 10.0 {vdd vdd vdd} {{vbpf t} {vbpf t}} {vdd 44.5}]
set row_end [expr {$device_x + 2 * 10.45 + 0.45}]
row_ties $bars vbpf $row_end $y 10.0 44.5

rect nwell [expr {$device_x - 0.5}] 20.8 [expr {$device_x + 49.0}] 55.0

# ----------------------------------------------------------------------------
# Input resistors Rr, nested and common centroid
# ----------------------------------------------------------------------------
# Each Rr is bent once into a U, RR outside (columns A) and RRR inside
# (columns B), in the order A B B A between two dummies. The outer U
# starts 2.25 um higher, since its bend is longer, so that both extract to
# L = 39.18. Two straight halves in series would add a contact head, 2% of Rr.

set y 58.0
set columns {}
foreach slot {0 1 2 3 4 5} { lappend columns [expr {$device_x + 1.0 + $slot * 1.2}] }
lassign $columns dummy_left a1 b1 b2 a2 dummy_right
set outer_y [expr {$y + 2.25}]
res_u $b1 $b2 $y [expr {$y + 21.07}]
res_u $a1 $a2 $outer_y [expr {$y + 22.12}]
foreach column [list $dummy_left $dummy_right] {
    set top_head [res $column $y 0.35 20.0]
    rect m1 [expr {$column - 0.125}] [expr {$y + 0.025}] [expr {$column + 0.125}] [expr {$top_head + 2.135}]
}
foreach column [list $a1 $a2] {
    rect m1 [expr {$column - 0.125}] [expr {$y + 0.3}] [expr {$column + 0.125}] [expr {$outer_y + 0.1}]
}
foreach {column track_y} [list $a1 58.5 $b1 58.5 $a2 59.2 $b2 59.9] {
    via1 $column $track_y
}
track vb_in 58.5 [expr {$b1 + 0.2}]
track pd_in 59.2 [expr {$a2 + 0.2}]
track rep_in 59.9 [expr {$b2 + 0.2}]

# dummies tied to vss, since a floating one leaves a singular node
via1 $dummy_left 60.6
via1 $dummy_right 60.6
track vss 60.6 [expr {$dummy_right + 0.2}]

# ----------------------------------------------------------------------------
# Bias filter and gain resistors RB, RG, RGR
# ----------------------------------------------------------------------------

set y 61.0
foreach {column width length bottom_net bottom_y top_net top_offset} {
    9.5  0.35 49.19  vbp      61.5 vbpf      1.0
    13.0 4.0  38.104 pre_out  62.1 rg_top    1.8
    18.0 2.0  38.104 rep_pre  62.7 rg_top_r  0.4
} {
    set column [expr {$device_x + $column}]
    set top_head [res $column $y $width $length]
    via1 $column $bottom_y
    track $bottom_net $bottom_y [expr {$column + 0.2}]
    via1 $column [expr {$top_head + $top_offset}]
    track $top_net [expr {$top_head + $top_offset}] [expr {$column + 0.2}]
}

# ----------------------------------------------------------------------------
# Equalizers, main and replica side by side
# ----------------------------------------------------------------------------
# Columns from left: R1B, R1S4 .. R1S0, R2. Each column's top returns on
# metal 2 beside it and joins the next column's bottom, so both ends of every
# segment are at the bottom, where its switch sits. The replica is mirrored,
# and its segments are half as wide, so it draws half the main one's current.

set segment_length {69.7 104.58 51.7 25.27 12.05 5.44 9.284}
set switch_width   {{} 0.7 1.0 2.0 2.0 2.0 {}}
set switch_fingers {{} 1 1 1 2 4 {}}
set res_y 10.5
set switch_y 6.0

proc equalizer {x0 dir pre_net out_net segment_width} {
    global segment_length switch_width switch_fingers res_y switch_y bus_y
    set pitch 4.0
    for {set i 0} {$i < 7} {incr i} {
        set cx [expr {$x0 + $dir * $i * $pitch}]
        set rx [expr {$cx + $dir * 1.5}]
        set top_head [res $cx $res_y $segment_width [lindex $segment_length $i]]

        # return of the top end
        rect m1 $cx [expr {$top_head + 0.75}] [expr {$rx + $dir * 0.145}] [expr {$top_head + 1.25}]
        via1 $rx [expr {$top_head + 1.0}]
        rect m2 [expr {$rx - 0.2}] [expr {$res_y - 0.45}] [expr {$rx + 0.2}] [expr {$top_head + 1.2}]
        via2 $rx [expr {$res_y - 0.25}]
        if {$i < 6} {
            via1 $rx [expr {$res_y + 0.63}]
            rect m1 $rx [expr {$res_y + 0.4}] [expr {$cx + $dir * $pitch}] [expr {$res_y + 0.86}]
        }

        # bottom end on metal 3
        via1 $cx [expr {$res_y + 1.7}]
        via2 $cx [expr {$res_y + 1.7}]

        set fingers [lindex $switch_fingers $i]
        if {$fingers ne ""} {
            set bit [expr {5 - $i}]
            set width [lindex $switch_width $i]
            set span [expr {$fingers * 0.6 + 0.45}]
            set low_x [expr {min($cx, $rx) - 0.3}]
            set nets {}
            set gates {}
            for {set f 0} {$f <= $fingers} {incr f} { lappend nets [expr {$f % 2 ? "b" : "a"}] }
            for {set f 0} {$f < $fingers} {incr f} { lappend gates [list eqb$bit b] }
            set a_y [expr {$switch_y + 3.2}]
            set b_y [expr {$switch_y + 2.4}]
            set bars [mos nlvt $low_x $switch_y $width 0.15 $nets $gates [list a $a_y b $b_y]]
            set high_x [expr {max($low_x + $span, max($cx, $rx) + 0.3)}]
            rect m2 $low_x [expr {$a_y - 0.2}] $high_x [expr {$a_y + 0.2}]
            rect m2 $low_x [expr {$b_y - 0.2}] $high_x [expr {$b_y + 0.2}]
            via2 $cx $a_y
            rect m3 [expr {$cx - 0.25}] $a_y [expr {$cx + 0.25}] [expr {$res_y + 1.7}]
            via2 $rx $b_y
            rect m3 [expr {$rx - 0.25}] $b_y [expr {$rx + 0.25}] [expr {$res_y - 0.25}]
            lassign [dict get $bars eqb$bit/b] b1 b2 bar_y
            set drop [expr {$b1 + 0.155}]
            set line_y [dict get $bus_y eqb$bit]
            rect m1 [expr {$drop - 0.145}] $line_y [expr {$drop + 0.145}] $bar_y
            via1 $drop $line_y
            bus_reach eqb$bit $drop
        }
    }

    # pre_out, the equalizer output and vss down to the bus
    set cx0 $x0
    set cx6 [expr {$x0 + $dir * 6 * $pitch}]
    set rx6 [expr {$cx6 + $dir * 1.5}]
    foreach {x net from_y} [list $cx0 $pre_net [expr {$res_y + 1.7}] \
                                $cx6 $out_net [expr {$res_y + 1.7}] \
                                $rx6 vss [expr {$res_y - 0.25}]] {
        set line_y [dict get $bus_y $net]
        rect m3 [expr {$x - 0.25}] $line_y [expr {$x + 0.25}] $from_y
        via2 $x $line_y
        bus_reach $net $x
    }
}

equalizer 84.0 1 pre_out eq_out 1.0
equalizer 138.0 -1 rep_pre eq_rep 0.5

# substrate tap under the switches, tied to the vss line between them
tap p 82.0 3.6 140.0 4.1 0
foreach x {86.0 90.0 94.0 98.0 102.0 106.0 116.0 120.0 124.0 128.0 132.0 136.0} {
    rect mcon [expr {$x - 0.085}] 3.765 [expr {$x + 0.085}] 3.935
    rect m1 [expr {$x - 0.145}] -1.0 [expr {$x + 0.145}] 4.0
    via1 $x -1.0
    bus_reach vss $x
}

# ----------------------------------------------------------------------------
# Equalizer capacitors C1 and C1R
# ----------------------------------------------------------------------------
# Both sit above the short columns, C1 below C1R. Their straps drop on metal 3
# through free lanes between the bank's own metal 3, and every strap of
# another net stays 1.34 um from a capacitor. C1R's bottom plate leaves on an
# arm to the left of C1.

set cap_size 21.53
set replica_size 15.22
set cap_x 99.0

proc strap {x y_top net} {
    global bus_y
    set line_y [dict get $bus_y $net]
    rect m3 [expr {$x - 0.25}] [expr {$line_y - 0.25}] [expr {$x + 0.25}] $y_top
    via2 $x $line_y
    bus_reach $net $x
}

proc top_plate_strap {cap_y size x net} {
    global cap_x
    set mid_y [expr {$cap_y + $size / 2.0}]
    rect m4 [expr {$cap_x + $size - 2.2}] [expr {$mid_y - 1.0}] [expr {$x + 0.3}] [expr {$mid_y + 1.0}]
    via3 $x $mid_y
    strap $x [expr {$mid_y + 0.3}] $net
}

set main_y 44.0
mim $cap_x $main_y $cap_size
strap 102.75 [expr {$main_y - 0.1}] pre_out
top_plate_strap $main_y $cap_size 123.25 eq_out

set replica_y 68.0
mim $cap_x $replica_y $replica_size
rect m3 94.75 67.0 [expr {$cap_x + 1.0}] [expr {$replica_y - 0.1}]
strap 95.0 67.5 rep_pre
top_plate_strap $replica_y $replica_size 127.25 eq_rep

# ----------------------------------------------------------------------------
# Bus lines and spines
# ----------------------------------------------------------------------------

dict for {net x_end} $bus_end {
    set line_y [dict get $bus_y $net]
    track $net $line_y [expr {$x_end + 0.2}] [expr {$net eq "vss" ? 0.3 : 0.2}]
}

dict for {net x} $spine_x {
    set width [dict get $spine_w $net]
    rect m3 $x [expr {[dict get $spine_low $net] - 0.25}] [expr {$x + $width}] \
        [expr {[dict get $spine_high $net] + 0.25}]
}

paint_contacts

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set ports {vdd vss pd_in rep_in vb_in vbp pd eq4 eq3 eq2 eq1 eq0 eq_out eq_rep}
set index 1
foreach net $ports {
    set x [dict get $spine_x $net]
    set y [dict get $spine_low $net]
    box [um $x] [um [expr {$y - 0.25}]] [um [expr {$x + 0.5}]] [um [expr {$y + 0.25}]]
    label $net c metal3
    port make $index
    incr index
}

# inner nodes that benches probe
foreach net {pre_out rep_pre} {
    set x [dict get $spine_x $net]
    set y [dict get $spine_low $net]
    box [um $x] [um [expr {$y - 0.25}]] [um [expr {$x + 0.5}]] [um [expr {$y + 0.25}]]
    label $net c metal3
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
set errors [drc listall count total]
puts "fe_core: magic drc errors [expr {$errors eq {} ? 0 : $errors}]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
