# SIZES (um)
set starve_fast 11            ;# units a stage on istarve_p and on istarve_n, the input's share of the current
set starve_static 10          ;# units a stage on istatic_p and on istatic_n, the offset and trim share
set starve_p {3.5 1}          ;# L 1 for flicker
set starve_n {1.25 0.7}       ;# L 0.7 for flicker
set switch_p_width 12         ;# pull-up switch, drawn as two fingers
set switch_n_width 10         ;# pull-down switch, two fingers
set unit_cap 2.9              ;# bank unit, square
set stage_gap 2.6             ;# between two banks: band risers and well taps
set track_pitch 4.0           ;# ring node tracks, with a shield between two

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# DEVICES
# One cell of the kit's generator a device; diff() keeps where its diffusion lies in that cell. The
# generator reads bare numbers in the current units, so it runs under Magic's default ones.
proc device {name type args} {
    global cells diff
    units default
    set cells($name) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args guard 0]
    units microns
    load $cells($name)
    select top cell
    box values {*}[box values]
    select clear
    select area [expr {[string match p* $type] ? "pdiff" : "ndiff"}]
    set diff($name) [select bbox]
    select clear
}

# a device with its diffusion centred on x, from y upwards (dir 1) or mirrored, from y downwards
proc place {name x y dir} {
    global cells diff
    lassign $diff($name) x1 y1 x2 y2
    set cx [grid [expr {$x - ($x1 + $x2) / 2.0}]]
    if {$dir > 0} {
        getcell $cells($name) child 0 0 parent ${cx}um [grid [expr {$y - $y1}]]um
    } else {
        getcell $cells($name) v child 0 0 parent ${cx}um [grid [expr {$y + $y1}]]um
    }
}

# x of source or drain column k of an nf-finger device centred on x
proc column {x nf length k} {
    set half [expr {$nf > 1 ? max($length, 0.185) / 2.0 : $length / 2.0}]
    return [expr {$x + ($k - $nf / 2.0) * 2 * ($half + 0.145)}]
}

lassign $starve_p starve_p_w starve_p_l
lassign $starve_n starve_n_w starve_n_l
set swp_w [expr {$switch_p_width / 2.0}]
set swn_w [expr {$switch_n_width / 2.0}]
foreach group {fast static} {
    set units [set starve_$group]
    device starve_p_$group pfet_01v8_lvt w $starve_p_w l $starve_p_l nf $units topc 0 botc 1
    device starve_n_$group nfet_01v8 w $starve_n_w l $starve_n_l nf $units topc 1 botc 0
}
device switch_p pfet_01v8_lvt w $swp_w l 0.35 nf 2 topc 0 botc 1
# min_allc 0 keeps both gate contacts on top, facing the input; the generator alternates them otherwise
device switch_n nfet_01v8_lvt w $swn_w l 0.15 nf 2 topc 1 botc 0 min_allc 0
device bank_n nfet_01v8 w 1 l 0.15 topc 1 botc 0 viagate 0
device bank_p pfet_01v8 w 0.42 l 0.15 topc 0 botc 0 viagate 0
device tap_n nfet_01v8 w 0.75 l 0.15 topc 0 botc 1 viagate 0
device tap_p pfet_01v8 w 1.5 l 0.15 topc 1 botc 0 viagate 0
device park_n nfet_01v8 w 1 l 0.15 topc 0 botc 1 viagate 0
device park_p pfet_01v8 w 1 l 0.15 topc 1 botc 0 viagate 0
device pd_n nfet_01v8 w 0.5 l 0.15 topc 0 botc 1 viagate 0
units default
set cells(cap) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_cap l $unit_cap]
units microns

cellname create ring
load ring

# HEIGHTS
# output strip: vdd rail, pfets, their gate contacts, the node row, the nfets' gate contacts, nfets
set y_vdd_bottom 0.6
set y_p_top 2.61
set y_p_gate [expr {$y_p_top + 0.32}]
set y_middle [expr {$y_p_gate + 0.6}]
set y_n_gate [expr {$y_middle + 0.6}]
set y_n_bottom [expr {$y_n_gate + 0.275}]
set y_vss [expr {$y_n_bottom + 1.5}]

# core: static and fast starve nfets, pull-down, pull-up, fast and static starve pfets, vdd rail
# Both pfet groups of a stage in one row would be 27 um wide at L 1, more than the stage pitch of 21.6 um,
# so every static group gets its own row and rail outside the fast one.
set y_sn_static [expr {$y_vss + 0.555}]
set y_istatic_n [expr {$y_sn_static + $starve_n_w + 0.32}]
set y_vss_inner [expr {$y_istatic_n + 0.555}]
set y_sn [expr {$y_vss_inner + 0.555}]
set y_istarve_n [expr {$y_sn + $starve_n_w + 0.32}]     ;# above the contact centres, clear of the source strips
set y_swn [expr {$y_istarve_n - 0.045 + 0.165 + 0.21 + 0.13}]
set y_swn_gate [expr {$y_swn + $swn_w + 0.275}]
set y_swp [expr {$y_swn_gate + 0.165 + 0.21 + 0.165 + 0.32}]
set y_swp_gate [expr {$y_swp - 0.32}]
set y_sp [expr {$y_swp + $swp_w + 0.13 + 0.21 + 0.165 + 0.32}]
set y_istarve_p [expr {$y_sp - 0.32}]
set y_vdd_inner [expr {$y_sp + $starve_p_w + 0.505}]
set y_istatic_p [expr {$y_vdd_inner + 0.555}]
set y_sp_static [expr {$y_istatic_p + 0.32}]
set y_vdd [expr {$y_sp_static + $starve_p_w + 0.505}]
set y_input [expr {($y_swn_gate + $y_swp_gate) / 2.0}]
set y_tracks [list [expr {$y_input - $track_pitch}] $y_input [expr {$y_input + $track_pitch}]]

# bank: four rows of units. Row 0 hangs its devices down towards the core's well, rows 1 and 2 face each
# other across a second well; those two wells hold the followers. Row 3 has switches only.
set unit_pitch [expr {$unit_cap + 1.86}]    ;# the kit's bottom plate contact sits right of each unit
set row_apart [expr {$unit_cap + 1.6}]      ;# plates of two groups (capm.11)
set row_joined [expr {$unit_cap + 0.84}]    ;# plates of one group, merged (capm.2a)
set y_row0 [expr {$y_vdd + 2.8}]
set y_rows [list $y_row0 [expr {$y_row0 + $row_apart}] [expr {$y_row0 + 2 * $row_apart}] \
    [expr {$y_row0 + 2 * $row_apart + $row_joined}]]
set y_wells [list [expr {$y_row0 - 2.1}] [expr {$y_row0 + 1.5 * $row_apart}]]
set y_junction [expr {$y_row0 - $unit_cap / 2.0 - 1.34 - 0.25}]
# each row's vss line and the side its devices grow to
set row_vss [list [expr {$y_row0 + 0.9}] [expr {[lindex $y_rows 1] - 0.9}] \
    [expr {[lindex $y_rows 2] + 0.9}] [expr {[lindex $y_rows 2] + 0.9}]]
set row_dir {-1 1 -1 1}

# group of each unit by row and column (- none), and where each group's follower sits
set bank_rows {{1 1 - 0} {2 2 2 2} {3 3 3 3} {3 3 3 3}}
set followers {{0 3} {0 1} {1 1} {2 1}}

# WIDTHS
set bank_width [expr {4 * $unit_pitch}]
set stage_pitch [expr {$bank_width + $stage_gap}]
set x_stages {}
for {set s 0} {$s < 3} {incr s} { lappend x_stages [expr {4.6 + $bank_width / 2.0 + $s * $stage_pitch}] }
set x_right [expr {[lindex $x_stages 2] + $bank_width / 2.0}]
set x_end [expr {$x_right + 3.5}]
array set x_rail [list vss 0.7 vdd 1.9 vss_right [expr {$x_end - 0.7}] vdd_right [expr {$x_end - 1.9}]]

# RAILS
# metal1 over a tap row, joined to the edge rails of its net on both sides
proc rail {net y {h 0.6}} {
    global x_rail
    set x1 $x_rail($net)
    set x2 $x_rail(${net}_right)
    tap $net [expr {$x1 + 0.6}] [expr {$x2 - 0.6}] $y
    hline m1 [expr {$x1 - 0.4}] [expr {$x2 + 0.4}] $y $h
    foreach x [list $x1 $x2] { rect via1 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}] }
}

proc tap {net x1 x2 y} {
    set p [expr {$net eq "vss"}]
    hline [expr {$p ? "psd" : "nsd"}] $x1 $x2 $y 0.41
    hline [expr {$p ? "psc" : "nsc"}] [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] $y 0.17
    hline li [expr {$x1 + 0.04}] [expr {$x2 - 0.04}] $y 0.17
    hline mcon [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] $y 0.17
    if {!$p} { hline nwell [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y 0.8 }
}

proc well_tap {x y} {
    dot nsd $x $y 0.205
    dot nsc $x $y 0.085
    stack $x $y li m2
}

# BANK UNIT
# The switch sits under the free end of its own plate and pulls that bottom plate to vss when its band
# bit is set. One unit of each group also holds the group's follower, beyond the switch, which ties the
# plates to the node otherwise, so an unused plate never floats. dir 1 grows up from the row's vss
# line, -1 down.
proc unit {x_cap y_cap y_vss dir follower} {
    global cells unit_cap
    getcell $cells(cap) child 0 0 parent [grid [expr {$x_cap + 0.73}]]um [grid $y_cap]um
    set x [expr {$x_cap + $unit_cap / 2.0 + 0.38}]
    set n_edge [expr {$y_vss + $dir * 0.55}]
    set p_edge [expr {$y_vss + $dir * 2.25}]
    place bank_n $x $n_edge $dir
    vline m1 [expr {$x - 0.22}] $y_vss $n_edge 0.23
    set y_plate [expr {$y_vss + $dir * 1.9}]
    vline m1 [expr {$x + 0.22}] [expr {$n_edge + $dir * 0.5}] $y_plate 0.23
    stack [expr {$x + 0.22}] $y_plate m1 m3
    if {$follower} {
        place bank_p $x $p_edge $dir
        vline poly $x [expr {$y_vss + $dir * 1.825}] $p_edge 0.15
        vline m1 [expr {$x - 0.22}] $p_edge [expr {$y_vss + $dir * 3.0}] 0.23
        vline m1 [expr {$x + 0.22}] $y_plate [expr {$p_edge + $dir * 0.42}] 0.23
    }
}

# BANK
# one stage's bank centred on x: its units, the node lines over the follower wells, and the top plates
# strapped on metal4 by column down to the node's junction below the bank
proc bank {x} {
    global bank_rows followers y_rows y_wells row_vss row_dir unit_pitch unit_cap y_junction bank_width
    set x_caps {}
    for {set c 0} {$c < 4} {incr c} { lappend x_caps [expr {$x + ($c - 1.5) * $unit_pitch - 0.73}] }
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 4} {incr c} {
            set group [lindex $bank_rows $r $c]
            if {$group eq "-"} continue
            set follower [expr {[lindex $followers $group] eq [list $r $c]}]
            unit [lindex $x_caps $c] [lindex $y_rows $r] [lindex $row_vss $r] [lindex $row_dir $r] $follower
        }
    }
    rect m3 [expr {$x - $bank_width / 2.0}] [expr {[lindex $y_rows 2] + $unit_cap / 2.0}] \
        [expr {$x + $bank_width / 2.0}] [expr {[lindex $y_rows 3] - $unit_cap / 2.0}]

    set x_source {}
    foreach rc $followers { lassign $rc r c; lappend x_source [expr {[lindex $x_caps $c] + $unit_cap / 2.0 + 0.16}] }
    foreach y $y_wells sources [list [lrange $x_source 0 1] [lrange $x_source 2 3]] {
        set xs [concat $x $sources]
        hline m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y 0.3
        stack $x $y m1 m2
    }
    vline m2 $x $y_junction [lindex $y_wells 1] 0.3

    foreach xc $x_caps { vline m4 $xc [expr {$y_junction - 0.15}] [lindex $y_rows 3] 0.6 }
    hline m4 [expr {[lindex $x_caps 0] - 0.3}] [expr {[lindex $x_caps 3] + 0.3}] $y_junction 0.3
    stack $x $y_junction m2 m4
}

# STARVE ROW
# one starve group of n units centred on x, its diffusion from y up: even columns to the rail at y_rail,
# odd ones to the drain bar through the middle, gates joined on the bias line at y_bias
proc starve {name x y w l n y_rail y_bias} {
    place $name $x $y 1
    set y_drain [expr {$y + $w / 2.0}]
    set y_source [expr {$y_rail < $y ? $y : $y + $w}]
    for {set k 0} {$k <= $n} {incr k} {
        set xk [column $x $n $l $k]
        if {$k % 2} { stack $xk $y_drain m1 m2 } else { vline m1 $xk $y_rail $y_source 0.23 }
    }
    # The bar is as tall as the drain pads, so a riser that ends on it beside a pad leaves no notch.
    hline m2 [column $x $n $l 1] [column $x $n $l [expr {$n - 1 + $n % 2}]] $y_drain 0.4
    hline m1 [column $x $n $l 0.5] [column $x $n $l [expr {$n - 0.5}]] $y_bias 0.23
}

# STAGE
# Switches in the middle, starve devices towards their rails. The node runs on a metal3 spine at x, from
# the tap inverter up to the bank, and on its own metal4 track to the next stage.
proc stage {x} {
    global starve_fast starve_static starve_p_l starve_n_l starve_p_w starve_n_w swn_w swp_w
    global y_sn y_sn_static y_swn y_swp y_sp y_sp_static y_vss y_vss_inner y_vdd y_vdd_inner
    global y_istarve_n y_istarve_p y_istatic_n y_istatic_p y_swn_gate y_swp_gate
    global y_input y_tracks y_junction y_middle

    # starve nfets: static over the vss rail, fast over the inner one
    starve starve_n_static $x $y_sn_static $starve_n_w $starve_n_l $starve_static $y_vss $y_istatic_n
    starve starve_n_fast $x $y_sn $starve_n_w $starve_n_l $starve_fast $y_vss_inner $y_istarve_n

    # pull-down: the middle column is the node, the outer ones go down through both sn bars
    place switch_n $x $y_swn 1
    foreach k {0 2} {
        set xk [column $x 2 0.15 $k]
        stack $xk [expr {$y_swn + 0.4}] m1 m2
        vline m2 $xk [expr {$y_sn_static + $starve_n_w / 2.0}] [expr {$y_swn + 0.4}] 0.3
    }
    stack $x [expr {$y_swn + $swn_w - 0.4}] m1 m3

    # pull-up: the outer columns go up through both sp bars
    place switch_p $x $y_swp 1
    foreach k {0 2} {
        set xk [column $x 2 0.35 $k]
        stack $xk [expr {$y_swp + $swp_w - 0.4}] m1 m2
        vline m2 $xk [expr {$y_swp + $swp_w - 0.4}] [expr {$y_sp_static + $starve_p_w / 2.0}] 0.3
    }
    stack $x [expr {$y_swp + 0.4}] m1 m3

    # starve pfets: fast under the inner vdd rail, static under the vdd rail
    starve starve_p_fast $x $y_sp $starve_p_w $starve_p_l $starve_fast $y_vdd_inner $y_istarve_p
    starve starve_p_static $x $y_sp_static $starve_p_w $starve_p_l $starve_static $y_vdd $y_istatic_p

    # input: both switch gates, then up to the previous node's track
    # The pull-down's two gate pads sit 0.15 apart, so they are joined in poly and local interconnect.
    hline poly [column $x 2 0.15 0.5] [column $x 2 0.15 1.5] $y_swn_gate 0.33
    hline li [column $x 2 0.15 0.5] [column $x 2 0.15 1.5] $y_swn_gate 0.17
    rect m1 [expr {$x - 0.48}] [expr {$y_swn_gate - 0.115}] [expr {$x + 0.48}] [expr {$y_swp_gate + 0.115}]
    hline m1 [expr {$x - 2.2}] $x $y_input 0.3
    stack [expr {$x - 2.0}] $y_input m1 m3
    vline m3 [expr {$x - 2.0}] [expr {[lindex $y_tracks 0] - 0.25}] [expr {[lindex $y_tracks 2] + 0.25}] 0.3

    vline m3 $x [expr {$y_middle - 0.25}] [expr {$y_junction + 0.25}] 0.3
}

# OUTPUTS
# Under the vss rail: park devices left of the spine, the tap inverter right of it. Gate contacts face
# the middle row, where the node joins the tap's gate to the park drains; p runs down on metal3.
proc outputs {s x} {
    global y_p_top y_p_gate y_middle y_n_gate y_n_bottom y_vss y_vdd_bottom
    set xk [expr {$x - 0.9}]
    set xt [expr {$x + 0.9}]
    place park_p $xk [expr {$y_p_top - 1}] 1
    place park_n $xk $y_n_bottom 1
    place tap_p $xt [expr {$y_p_top - 1.5}] 1
    place tap_n $xt $y_n_bottom 1
    foreach xd [list $xk $xt] w {1 1.5} {
        vline m1 [expr {$xd - 0.22}] $y_n_bottom $y_vss 0.23
        vline m1 [expr {$xd - 0.22}] $y_vdd_bottom [expr {$y_p_top - $w}] 0.23
        vline m1 [expr {$xd + 0.22}] [expr {$y_p_top - 0.3}] [expr {$y_n_bottom + 0.3}] 0.23
    }
    rect li [expr {$xt - 0.165}] [expr {$y_p_gate - 0.085}] [expr {$xt + 0.165}] [expr {$y_n_gate + 0.085}]
    hline li [expr {$xt - 0.82}] $xt $y_middle 0.17
    stack [expr {$xt - 0.65}] $y_middle li m1
    hline m1 [expr {$xk + 0.105}] [expr {$xt - 0.5}] $y_middle 0.3
    stack $x $y_middle m1 m3
    stack [expr {$xt + 0.22}] $y_middle m1 m3
    vline m3 [expr {$xt + 0.22}] 0 $y_middle 0.3

    # park gates: stages 1 and 3 park low on pd, stage 2 parks high on pd_b
    foreach y [list $y_n_gate $y_p_gate] {
        hline li [expr {$xk - 0.87}] $xk $y 0.17
        stack [expr {$xk - 0.7}] $y li m1
    }
    if {$s == 1} {
        vline m1 [expr {$xk - 0.7}] $y_n_gate $y_vss 0.3
        stack [expr {$xk - 0.7}] $y_p_gate m1 m2
    } else {
        stack [expr {$xk - 0.7}] $y_n_gate m1 m2
        vline m1 [expr {$xk - 0.7}] $y_vdd_bottom $y_p_gate 0.3
    }
}

proc pd_inverter {x} {
    global y_p_top y_p_gate y_middle y_n_gate y_n_bottom y_vss y_vdd_bottom
    place park_p $x [expr {$y_p_top - 1}] 1
    place pd_n $x $y_n_bottom 1
    vline m1 [expr {$x - 0.22}] $y_n_bottom $y_vss 0.23
    vline m1 [expr {$x - 0.22}] $y_vdd_bottom [expr {$y_p_top - 1}] 0.23
    vline m1 [expr {$x + 0.22}] [expr {$y_p_top - 0.3}] [expr {$y_n_bottom + 0.3}] 0.23
    stack [expr {$x + 0.22}] $y_p_gate m1 m2
    rect li [expr {$x - 0.165}] [expr {$y_p_gate - 0.085}] [expr {$x + 0.165}] [expr {$y_n_gate + 0.085}]
    hline li [expr {$x - 0.92}] $x $y_middle 0.17
    stack [expr {$x - 0.75}] $y_middle li m1
    vline m1 [expr {$x - 0.75}] $y_middle $y_n_gate 0.3
    stack [expr {$x - 0.75}] $y_n_gate m1 m2
}

# DRAWING
for {set s 0} {$s < 3} {incr s} {
    set x [lindex $x_stages $s]
    stage $x
    outputs $s $x
    bank $x
}
set x_pd 5.2
pd_inverter $x_pd

# supplies: rails, wells and their taps, edge rails
rail vdd $y_vdd_bottom
rail vss $y_vss
rail vss $y_vss_inner
rail vdd $y_vdd_inner
rail vdd $y_vdd
foreach y [lrange $row_vss 0 2] { rail vss $y 0.34 }
rect nwell 1.1 0 [expr {$x_end - 1.1}] [expr {$y_p_top + 0.7}]
rect nwell 1.1 [expr {$y_swn + $swn_w + 0.45}] [expr {$x_end - 1.1}] [expr {[lindex $y_wells 0] + 1.05}]
hline nwell 1.1 [expr {$x_end - 1.1}] [lindex $y_wells 1] 2.1
set x_gaps {}
for {set s 0} {$s < 2} {incr s} { lappend x_gaps [expr {[lindex $x_stages $s] + $stage_pitch / 2.0}] }
foreach x [list $x_rail(vdd) {*}$x_gaps $x_rail(vdd_right)] { well_tap $x [lindex $y_wells 1] }
foreach x $x_gaps {
    stack $x $y_vdd m1 m2
    vline m2 $x $y_vdd [lindex $y_wells 1] 0.3
}
foreach x [list $x_rail(vss) $x_rail(vss_right)] { vline m2 $x [expr {$y_vss - 0.3}] [expr {[lindex $row_vss 2] + 0.2}] 0.8 }
foreach x [list $x_rail(vdd) $x_rail(vdd_right)] { vline m2 $x [expr {$y_vdd_bottom - 0.3}] [expr {[lindex $y_wells 1] + 0.3}] 0.8 }

# band lines: local interconnect through each row's gate contacts, metal2 risers to the port lines
set y_ports {}
for {set k 0} {$k < 4} {incr k} { lappend y_ports [expr {[lindex $y_rows 3] + $unit_cap / 2.0 + 0.65 + 0.6 * $k}] }
foreach y $y_ports { hline m1 2.7 [expr {$x_right + 0.8}] $y 0.3 }
proc band_line {band r x1 x2 x_riser} {
    global row_vss row_dir y_ports
    set y [expr {[lindex $row_vss $r] + [lindex $row_dir $r] * 1.825}]
    hline li $x1 $x2 $y 0.17
    stack $x_riser $y li m2
    vline m2 $x_riser $y [lindex $y_ports $band] 0.3
    stack $x_riser [lindex $y_ports $band] m1 m2
}
set x_gate [expr {$unit_cap / 2.0 + 0.38 - 0.73}]
set x_last [expr {[lindex $x_stages 2] + 1.5 * $unit_pitch + $x_gate + 0.165}]
band_line 2 1 2.8 $x_last 2.9
band_line 3 2 3.4 $x_last 3.5
band_line 3 3 3.4 $x_last 3.5
for {set s 0} {$s < 3} {incr s} {
    set x [lindex $x_stages $s]
    set x_band1 [expr {$s == 0 ? 4.1 : $x - $bank_width / 2.0 - 0.45}]
    set x_band0 [expr {$s == 2 ? $x_right + 0.5 : $x + $bank_width / 2.0 + 0.45}]
    band_line 1 0 [expr {$x_band1 - 0.1}] [expr {$x - 0.5 * $unit_pitch + $x_gate + 0.165}] $x_band1
    band_line 0 0 [expr {$x + 1.5 * $unit_pitch + $x_gate - 0.165}] [expr {$x_band0 + 0.1}] $x_band0
}

# ring node tracks, all of one length, with vss shields between them so each node couples to the same
set x_track [list [expr {[lindex $x_stages 0] - 2.3}] [expr {[lindex $x_stages 2] + 0.3}]]
foreach k {-1.5 -0.5 0.5 1.5} {
    set y [expr {$y_input + $k * $track_pitch}]
    hline m4 $x_rail(vss) $x_rail(vss_right) $y 0.3
    foreach x [list $x_rail(vss) $x_rail(vss_right)] { stack $x $y m2 m4 }
}
for {set s 0} {$s < 3} {incr s} {
    set y [lindex $y_tracks $s]
    hline m4 {*}$x_track $y 0.3
    stack [lindex $x_stages $s] $y m3 m4
    stack [expr {[lindex $x_stages [expr {($s + 1) % 3}]] - 2.0}] $y m3 m4
}

# bias and power-down lines
foreach y [list $y_istarve_n $y_istarve_p $y_istatic_n $y_istatic_p] { hline m1 2.7 [expr {[lindex $x_stages 2] + 1}] $y 0.23 }
hline m2 [expr {$x_pd - 1.2}] [expr {[lindex $x_stages 2] - 1.4}] $y_n_gate 0.3
hline m2 [expr {$x_pd + 0.1}] [expr {[lindex $x_stages 1] - 1.4}] $y_p_gate 0.3

# PORTS
foreach k {0 1 2 3} { pin band$k m1 3.0 [lindex $y_ports $k] }
pin istarve_n m1 3.0 $y_istarve_n
pin istarve_p m1 3.0 $y_istarve_p
pin istatic_n m1 3.0 $y_istatic_n
pin istatic_p m1 3.0 $y_istatic_p
pin pd m2 [expr {$x_pd - 1.0}] $y_n_gate
for {set s 0} {$s < 3} {incr s} {
    set x [lindex $x_stages $s]
    pin p[expr {$s + 1}] m3 [expr {$x + 1.12}] 0.2
    pin n[expr {$s + 1}] m3 $x [expr {$y_middle + 1.0}]
}
pin vdd m2 $x_rail(vdd) 1.0
pin vss m2 $x_rail(vss) [expr {$y_vss + 1.0}]

gds write ring.gds
quit -noprompt
