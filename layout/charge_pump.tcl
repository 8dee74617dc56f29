# The charge pump of cells/charge_pump.sch, drawn by Magic with the kit's device generators.
# Run by make layout from build/layout; writes charge_pump.gds there.
#
# Floorplan, bottom to top: four rows of single-finger devices, N1 (n sources, bias diodes, dump buffer
# pair), N2 (n cascodes, n steering pair, switch drivers, n logic), P2 (p cascodes, p steering pair,
# switch drivers, p logic) and P1 (p sources, bias, dump buffer load and output stage). Most devices stand
# with their gate contact at the bottom: the gate drops on metal1 to a track below the row, source and
# drain rise on metal1 to tracks above it; the devices listed in turned stand the other way up. Tracks run
# on metal2. A net on tracks of more than one row has a metal3 riser: in the channel left of the rows,
# or, for the drives and the drivers' nodes, in a space before each half's drivers. The two MIM
# capacitors sit right of the two short middle rows, the dump buffer's compensation resistor left of the
# channel. Each row has its substrate or well tap under the gate contacts, strapped on metal2.
#
# Matching: the up sources, the p mirror inputs and the dn sources are split into equal units and
# placed in mirror-symmetric order about the middle of their row, so every group shares the row's
# centroid; the dump buffer's input pair is drawn ABBA. The n and p halves are drawn alike: the same
# cascode and steering order, the same unit order of sources, source (vss or vdd) on the left.

# SIZES AND PITCHES (um)
set gap 0.6            ;# between two diffusions of one row (diffusion spacing 0.27, with room for the tap via)
set gap_vt 1.2         ;# around low-threshold devices, for the lvtn implant's spacing
set track 0.5          ;# metal2 track pitch, 0.3 wide
set riser_pitch 0.7    ;# metal3 risers, 0.4 wide at their spacing of 0.3
set tap_below 0.9      ;# tap strip centre under a row's diffusion, clear of the gate contacts

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# a metal1 column onto a metal2 track: a via narrow enough for the 0.44 um column pitch of a short device
proc drop {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    dot via1 $x $y 0.13
}

# DEVICES
# one generator cell for each distinct device, made once; every device has one finger, its gate
# contact below the diffusion (or above it, up = 1) and no guard ring
proc cell_of {type w l up} {
    global cells diff
    set key $type/$w/$l/$up
    if {![info exists cells($key)]} {
        units default
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf 1 topc $up botc [expr {1 - $up}] guard 0]
        units microns
        load $cells($key)
        select top cell
        select clear
        select area [expr {[string match p* $type] ? "pdiff" : "ndiff"}]
        set diff($key) [select bbox]
        select clear
    }
    return $key
}

# DEVICE TABLE
# name type w l left gate right: left and right are the nets of the diffusion's two sides. A device split
# into equal parallel units is listed once a unit; gap and gap_vt are spaces, {space X} one of X um, and
# {align NAME} starts the rest of the row at the same x in every row that has that mark.
# n is nfet_01v8, nl nfet_01v8_lvt, p pfet_01v8, pl pfet_01v8_lvt.
array set type_of {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 pl pfet_01v8_lvt}

# n sources, W 8 L 2 each as two units of W 4: D dump sink M73, R mirror input M7, C icp1 group M65
# and M66, B icp0 group M64, A always-on group M63
set D {M73 n 4 2 vss vbn dump}
set R {M7 n 4 2 vss vbn nn_s}
set C {M65 n 4 2 vss gn_c dn_sc}
set Cx {M66 n 4 2 vss gn_c dn_sc}
set B {M64 n 4 2 vss gn_b dn_sb}
set A {M63 n 4 2 vss vbn dn_sa}
set row(N1) [list $D $R $C $B $A $Cx $Cx $A $B $C $R $D gap \
    {M9 n 2 2 vss vbn vbpc} \
    {M67 n 2 2 vss vbn buf_t} \
    {M11 n 0.42 4 vss vbnc vbnc} \
    {M12 n 0.42 4 vss vbpc vbpc} \
    gap_vt \
    {M68 nl 8 2 buf_t dump buf_d} \
    {M69 nl 8 2 buf_t out buf_o} \
    {M69 nl 8 2 buf_t out buf_o} \
    {M68 nl 8 2 buf_t dump buf_d}]

# n cascodes (L 0.5, W 2 a unit) beside the n steering pair, then the n halves of the up and dn drivers,
# each after the space for its risers, and the code logic
set row(N2) [list \
    {M6 n 2 0.5 nn_s vbnc vbn} \
    {M62 n 2 0.5 dn_sa vbnc dn_k} \
    {M88 n 2 0.5 dn_sb vbnc dn_k} \
    {M89 n 2 0.5 dn_sc vbnc dn_k} \
    {M89 n 2 0.5 dn_sc vbnc dn_k} \
    {M60 n 1 0.15 out g_dn dn_k} \
    {M61 n 1 0.15 dump g_dn_b dn_k} \
    {align gates} {space 8.8} \
    {M74 n 1.5 0.15 vss up_b pre_up_b} \
    {M75 n 1.5 0.15 pre_up_b cp_off vss} \
    {M79 n 2.52 0.15 vss pre_up_b g_up_b} \
    {M85 n 2.52 0.15 g_up pre_up vss} \
    {M82 n 3 0.15 pre_up up stack_up} \
    {M83 n 3 0.15 stack_up cp_en vss} \
    {align dn} {space 8.8} \
    {M96 n 1.5 0.15 vss dn_b pre_dn_b} \
    {M97 n 1.5 0.15 pre_dn_b cp_off vss} \
    {M101 n 1.5 0.3 vss pre_dn_b g_dn_b} \
    {M95 n 1.5 0.3 g_dn pre_dn vss} \
    {M92 n 3 0.15 pre_dn dn stack_dn} \
    {M93 n 3 0.15 stack_dn cp_en vss} \
    {align logic} \
    {M14 n 0.42 0.15 vss cp_en cp_off} \
    {M18 n 0.42 0.15 vss icp0 bit0_off} \
    {M32 n 0.42 0.15 vss bit0_off b_on} \
    {M33 n 0.42 0.15 iref b_on gp_b} \
    {M36 n 0.42 0.15 vbn b_on gn_b} \
    {M38 n 0.42 0.15 vss bit0_off gn_b} \
    {M22 n 0.42 0.15 vss icp1 bit1_off} \
    {M40 n 0.42 0.15 vss bit1_off c_on} \
    {M41 n 0.42 0.15 iref c_on gp_c} \
    {M44 n 0.42 0.15 vbn c_on gn_c} \
    {M46 n 0.42 0.15 vss bit1_off gn_c}]

# p cascodes (L 0.5, W 2 a unit) and the mirror input's cascode M3 beside the p steering pair, then the
# p halves of the drivers and the code logic, each over its n half
set row(P2) [list \
    {M5 p 2 0.5 pn_s vbpc vbn} \
    {M57 p 2 0.5 up_sa vbpc up_k} \
    {M86 p 2 0.5 up_sb vbpc up_k} \
    {M87 p 2 0.5 up_sc vbpc up_k} \
    {M87 p 2 0.5 up_sc vbpc up_k} \
    gap_vt \
    {M58 pl 2 0.35 out g_up_b up_k} \
    {M59 pl 2 0.35 dump g_up up_k} \
    {align gates} {space 8.8} \
    {M77 p 3 0.15 pre_up_b up_b stack_up_b} \
    {M77 p 3 0.15 stack_up_b up_b pre_up_b} \
    {M76 p 3 0.15 vdd cp_off stack_up_b} \
    {M76 p 3 0.15 stack_up_b cp_off vdd} \
    {M78 p 3 0.3 vdd pre_up_b g_up_b} \
    {M84 p 3 0.3 g_up pre_up vdd} \
    {M80 p 3 0.15 vdd up pre_up} \
    {M81 p 3 0.15 pre_up cp_en vdd} \
    {align dn} {space 8.8} \
    {M99 p 3 0.15 pre_dn_b dn_b stack_dn_b} \
    {M99 p 3 0.15 stack_dn_b dn_b pre_dn_b} \
    {M98 p 3 0.15 vdd cp_off stack_dn_b} \
    {M98 p 3 0.15 stack_dn_b cp_off vdd} \
    {M100 p 4 0.15 vdd pre_dn_b g_dn_b} \
    {M94 p 4 0.15 g_dn pre_dn vdd} \
    {M90 p 3 0.15 vdd dn pre_dn} \
    {M91 p 3 0.15 pre_dn cp_en vdd} \
    {align logic} \
    {M13 p 0.84 0.15 vdd cp_en cp_off} \
    {M16 p 0.42 0.15 vdd icp0 bit0_off} \
    {M31 p 0.84 0.15 vdd bit0_off b_on} \
    {M34 p 0.42 0.15 iref bit0_off gp_b} \
    {M35 p 0.42 0.15 vdd b_on gp_b} \
    {M37 p 0.42 0.15 vbn bit0_off gn_b} \
    {M20 p 0.42 0.15 vdd icp1 bit1_off} \
    {M39 p 0.84 0.15 vdd bit1_off c_on} \
    {M42 p 0.42 0.15 iref bit1_off gp_c} \
    {M43 p 0.42 0.15 vdd c_on gp_c} \
    {M45 p 0.42 0.15 vbn bit1_off gn_c} \
    gap \
    {M3 p 2 0.5 pin_s vbpc iref} \
    {M3 p 2 0.5 pin_s vbpc iref}]

# p sources, W 16 L 2 each as two units of W 8: N n mirror feed M4, P mirror input M1 and M2, C icp1
# group M55 and M56, B icp0 group M54, A always-on group M53; then the n cascode bias feed, the start-up
# diode and the dump buffer's load and output stage
set N {M4 p 8 2 vdd iref pn_s}
set P {M1 p 8 2 vdd iref pin_s}
set Px {M2 p 8 2 vdd iref pin_s}
set C {M55 p 8 2 vdd gp_c up_sc}
set Cx {M56 p 8 2 vdd gp_c up_sc}
set B {M54 p 8 2 vdd gp_b up_sb}
set A {M53 p 8 2 vdd iref up_sa}
set row(P1) [list $N $P $C $B $A $Cx $Px $Px $Cx $A $B $C $P $N gap \
    {M10 p 4 2 vdd iref vbnc} \
    {M8 p 0.42 4 vdd vbpc vbpc} \
    gap_vt \
    {M70 pl 2 4 vdd buf_d buf_d} \
    {M71 pl 2 4 vdd buf_d buf_o} \
    {M72 pl 8 1 vdd buf_o dump}]

set rows {N1 N2 P2 P1}

# Devices that stand the other way up, gate contact above and source and drain down: the n cascodes and
# steering pair, and the p halves of the switch drivers. The n steering node and the n sources' drains
# then meet below row N2, and every driver output and switch gate lies in the short gap between rows N2
# and P2 (failure note on the drawn pump's switch gates).
set turned {M6 M62 M88 M89 M60 M61 M76 M77 M78 M80 M81 M84 M90 M91 M94 M98 M99 M100}

# the metal2 tracks of each row, below it (gates) and above it (sources and drains), bottom up
# Wherever out and dump have tracks they lie side by side between two supply tracks, the entries
# {shield NET}, which run as far as their neighbours and join NET's riser. Below N1 they sit furthest
# from the row, so that no gate column of the sources crosses them. The bias lines have no switching
# neighbour either: with out shielded, cp_en beside vbpc and cp_off beside vbn still left 0.8 fC of
# enable kick.
set below(N1) {{shield vss} out dump {shield vdd} gn_c gn_b {shield vss} vbn vbnc vbpc}
set above(N1) {vss dump {shield vdd} nn_s dn_sc dn_sb dn_sa vbpc buf_t vbnc buf_d buf_o}
# The steering nodes, out and dump keep the tracks next to their rows, and the drivers' nodes the next
# ones, so that their metal1 runs are short. The switch gates take the tracks across the gap between N2
# and P2, with a driver node or a stack node between two of them. The code logic and the static nets
# lie furthest out.
set below(N2) {vbn {shield vss} icp0 bit0_off b_on icp1 bit1_off c_on cp_en cp_off up dn_b up_b dn pre_up_b pre_up pre_dn_b pre_dn nn_s dn_sa dn_sb dn_sc {shield vss} dump out {shield vdd} dn_k}
set above(N2) {vss pre_up_b g_up_b stack_up g_up pre_up pre_dn_b g_dn_b stack_dn g_dn pre_dn {shield vdd} vbnc vbn iref {shield vss} cp_off bit0_off b_on gp_b gn_b bit1_off c_on gp_c gn_c}
set below(P2) {icp0 bit0_off b_on icp1 bit1_off c_on cp_en {shield vdd} vbpc {shield vss} pre_dn g_dn stack_dn_b g_dn_b pre_dn_b pre_up g_up stack_up_b g_up_b pre_up_b vdd}
set above(P2) {up_k {shield vss} out dump {shield vdd} pn_s up_sa up_sb up_sc up_b pre_up_b pre_up up dn_b pre_dn_b pre_dn dn {shield vss} vbn pin_s iref vdd cp_off cp_en bit0_off b_on gp_b gn_b bit1_off c_on gp_c gn_c}
set below(P1) {gp_c gp_b {shield vdd} iref vbpc buf_d buf_o}
set above(P1) {vdd pn_s pin_s up_sc up_sb up_sa vbnc vbpc buf_d buf_o {shield vss} dump {shield vdd}}

# The riser channel, right to left. out and dump each run between two supply risers, and the dump
# buffer's nodes and the bias lines come next. The code logic and cp_en rise furthest out, beyond a vdd
# shield, because cp_en beside out and icp1 beside dump coupled about 8 fF each, and every enable put
# cp_en's share into the filter (failure note on the enable kick of the drawn pump). A shield riser
# {shield NET} meets only the tap straps of NET's rows.
set risers {vss out vdd dump {shield vss} buf_o buf_d iref vbn vbnc vbpc nn_s dn_sa dn_sb dn_sc pn_s pin_s up_sa up_sb up_sc {shield vdd} gn_b gn_c gp_b gp_c b_on c_on bit0_off bit1_off cp_off icp0 icp1 cp_en}
set quiet {out dump}
set bias {vbn vbnc vbpc iref}
set switching {up up_b dn dn_b icp0 icp1 cp_en cp_off bit0_off bit1_off b_on c_on gp_b gp_c gn_b gn_c
    pre_up pre_up_b pre_dn pre_dn_b g_up g_up_b g_dn g_dn_b stack_up stack_up_b stack_dn stack_dn_b}
# The drives and the driver nodes of each half rise in the space before its drivers, at twice the
# channel's pitch, because neighbouring risers this long coupled 10 fF between driver nodes. The drives
# go on up to the top edge, where the other ports are.
set riser_groups {gates {up_b pre_up_b g_up_b up pre_up g_up} dn {dn_b pre_dn_b g_dn_b dn pre_dn g_dn}}
set local_risers [concat [lindex $riser_groups 1] [lindex $riser_groups 3]]
set ports {up up_b dn dn_b icp0 icp1 cp_en iref out vdd vss}

# out and dump between supplies in the channel and on every row's tracks, and no switching net beside a
# bias line
proc beside {list net} {
    set k [lsearch -exact $list $net]
    if {$k < 0} { return {} }
    set nets {}
    foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
        if {$j >= 0 && $j < [llength $list]} { lappend nets [lindex [lindex $list $j] end] }
    }
    return $nets
}
foreach net $quiet {
    foreach other [beside $risers $net] {
        if {$other ni {vss vdd}} { error "riser $other beside $net" }
    }
    foreach r $rows {
        foreach side {below above} {
            set list [set ${side}($r)]
            if {$net ni $list} continue
            set others [beside $list $net]
            if {[llength $others] < 2} { error "$net at the end of the tracks $side row $r" }
            foreach other $others {
                if {$other ni [concat vss vdd $quiet]} { error "$other beside $net $side row $r" }
            }
        }
    }
}
foreach net $bias {
    foreach r $rows {
        foreach side {below above} {
            foreach other [beside [set ${side}($r)] $net] {
                if {$other in $switching} { error "$other beside $net $side row $r" }
            }
        }
    }
}

# PLACEMENT
# x of each device along its row, and the y of each row's tracks, taps and diffusion
set x_rows 2.0
# twice: the first pass finds where each alignment mark falls in every row
array set aligned {}
foreach pass {1 2} {
set y 0.0
foreach r $rows {
    set y_below($r) [expr {$y + 0.4}]
    set y [expr {$y + 0.4 + [llength $below($r)] * $track}]
    set y_tap($r) [expr {$y + 0.3}]
    set y_diff($r) [expr {$y_tap($r) + $tap_below}]
    set height 0
    set x $x_rows
    set last ""
    set placed {}
    foreach d $row($r) {
        if {$d eq "gap"} { set x [expr {$x + 1.0}]; continue }
        if {$d eq "gap_vt"} { set x [expr {$x + $gap_vt}]; continue }
        if {[lindex $d 0] eq "space"} { set x [expr {$x + [lindex $d 1]}]; set last ""; continue }
        if {[lindex $d 0] eq "align"} {
            set mark [lindex $d 1]
            if {[info exists aligned($mark)]} { set x [expr {max($x, $aligned($mark))}] }
            set seen($mark/$r) $x
            continue
        }
        lassign $d name t w l left gate right
        set up [expr {[lsearch $turned $name] >= 0}]
        set key [cell_of $type_of($t) $w $l $up]
        set width [expr {$l + 0.58}]
        set vt [string match *l $t]
        if {$last ne "" && $vt != $last} { set x [expr {$x + $gap_vt}] }
        set xc [expr {$x + $width / 2.0}]
        lappend placed [list $key $xc $w $l $left $gate $right $up]
        set x [expr {$x + $width + $gap}]
        set last $vt
        set height [expr {max($height, $w)}]
    }
    set items($r) $placed
    set x_end($r) $x
    set y_above($r) [expr {$y_diff($r) + $height + 0.6}]
    set y [expr {$y_above($r) + [llength $above($r)] * $track}]
}
foreach k [array names seen] {
    set mark [lindex [split $k /] 0]
    set aligned($mark) [expr {[info exists aligned($mark)] ? max($aligned($mark), $seen($k)) : $seen($k)}]
}
}
set y_top $y

# track y of a net in a row's region
proc track_at {r side k} {
    global y_below y_above track
    return [expr {[set y_${side}($r)] + $k * $track + $track / 2.0}]
}
proc track_y {r side net} {
    global below above
    set k [lsearch -exact [set ${side}($r)] $net]
    if {$k < 0} { error "no $side track for $net in row $r" }
    return [track_at $r $side $k]
}

cellname create charge_pump
load charge_pump

# DRAWING THE ROWS
# the least and greatest coordinate seen so far under a key of a global array
proc widen {name key v} {
    upvar #0 $name a
    if {[info exists a($key)]} {
        lassign $a($key) lo hi
        set a($key) [list [expr {min($lo, $v)}] [expr {max($hi, $v)}]]
    } else {
        set a($key) [list $v $v]
    }
}

# how far each track of a row's side reaches along x
array set span {}
proc reach {r side net x} { widen span $r/$side/$net $x }

# a via from a track (via2) or a metal4 strap (via3) onto a net's riser, which then reaches that y
array set riser_span {}
proc land {net y cut} {
    global x_riser
    dot $cut $x_riser($net) $y [expr {$cut eq "via2" ? 0.14 : 0.16}]
    dot m3 $x_riser($net) $y 0.2
    widen riser_span $net $y
}

foreach r $rows {
    set yb $y_diff($r)
    foreach it $items($r) {
        lassign $it key xc w l left gate right up
        lassign $diff($key) x1 y1 x2 y2
        getcell $cells($key) child 0 0 parent [grid [expr {$xc - ($x1 + $x2) / 2.0}]]um [grid [expr {$yb - $y1}]]um
        set sd [expr {$up ? "below" : "above"}]
        set g [expr {$up ? "above" : "below"}]
        # source and drain to their tracks
        foreach net [list $left $right] dx [list -1 1] {
            set xs [expr {$xc + $dx * ($l / 2.0 + 0.145)}]
            set yt [track_y $r $sd $net]
            vline m1 $xs [expr {$up ? $yb + 0.1 : $yb + $w - 0.1}] $yt 0.23
            drop $xs $yt
            reach $r $sd $net $xs
        }
        # gate to its track, from the contact 0.275 beyond the diffusion
        set yt [track_y $r $g $gate]
        vline m1 $xc $yt [expr {$up ? $yb + $w + 0.275 : $yb - 0.275}] 0.23
        drop $xc $yt
        reach $r $g $gate $xc
    }
}

# RISERS
set x_channel [expr {$x_rows - 1.0}]
array set x_riser {}
set shields {}
set k 0
foreach net $risers {
    set x [expr {$x_channel - $k * $riser_pitch}]
    if {[lindex $net 0] eq "shield"} { lappend shields [list [lindex $net 1] $x] } else { set x_riser($net) $x }
    incr k
}
set x_left [expr {$x_channel - $k * $riser_pitch}]
set x_res [expr {$x_left - 1.0}]
# the drivers' risers, each half's in the space before its drivers
foreach {mark nets} $riser_groups {
    set k 0
    foreach net $nets {
        set x_riser($net) [expr {$aligned($mark) + 0.6 + $k * 2 * $riser_pitch}]
        incr k
    }
}

# the tracks, each from its riser (if any) to its last terminal, with the riser's via; dump's track above
# N1 runs on out to the compensation resistor
reach N1 above dump $x_res
array set extent {}
foreach k [array names span] {
    lassign [split $k /] r side net
    lassign $span($k) a b
    set yt [track_y $r $side $net]
    if {[info exists x_riser($net)]} {
        set a [expr {min($a, $x_riser($net))}]
        set b [expr {max($b, $x_riser($net))}]
        land $net $yt via2
    }
    hline m2 [expr {$a - 0.25}] [expr {$b + 0.25}] $yt 0.3
    set extent($k) [list $a $b]
}

# the shield tracks, as far as their neighbours reach and on to their own riser
foreach r $rows {
    foreach side {below above} {
        set list [set ${side}($r)]
        for {set k 0} {$k < [llength $list]} {incr k} {
            lassign [lindex $list $k] kind net
            if {$kind ne "shield"} continue
            set a $x_riser($net)
            set b $a
            foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
                set key $r/$side/[lindex $list $j]
                if {![info exists extent($key)]} continue
                lassign $extent($key) lo hi
                set a [expr {min($a, $lo)}]
                set b [expr {max($b, $hi)}]
            }
            set yt [track_at $r $side $k]
            hline m2 [expr {$a - 0.25}] [expr {$b + 0.25}] $yt 0.3
            land $net $yt via2
        }
    }
}

# TAPS
# a strip of tap diffusion and contacts under each row's gate contacts, with local interconnect only
# where gate columns cross it; it rises to a metal2 strap in every gap between two diffusions and joins
# its supply's riser
foreach r $rows {
    set net [expr {[string match N* $r] ? "vss" : "vdd"}]
    set yt $y_tap($r)
    set x1 [expr {$x_rows - 0.9}]
    set x2 [expr {$x_end($r) - 0.3}]
    set d [expr {$net eq "vss" ? "psd" : "nsd"}]
    set c [expr {$net eq "vss" ? "psc" : "nsc"}]
    hline $d $x1 $x2 $yt 0.41
    hline $c [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] $yt 0.17
    hline li [expr {$x1 + 0.04}] [expr {$x2 - 0.04}] $yt 0.17
    set xs [list [expr {$x1 + 0.3}]]
    set its $items($r)
    for {set i 1} {$i < [llength $its]} {incr i} {
        lassign [lindex $its [expr {$i - 1}]] - xa - la
        lassign [lindex $its $i] - xb - lb
        lappend xs [expr {(($xa + ($la + 0.58) / 2.0) + ($xb - ($lb + 0.58) / 2.0)) / 2.0}]
    }
    foreach x $xs { stack $x $yt li m2 }
    set x0 $x_riser($net)
    foreach s $shields {
        lassign $s n x
        if {$n ne $net} continue
        set x0 [expr {min($x0, $x)}]
        dot via2 $x $yt 0.14
        dot m3 $x $yt 0.2
    }
    hline m2 [expr {$x0 - 0.25}] [expr {$x2}] $yt 0.3
    land $net $yt via2
}
rect nwell [expr {$x_rows - 1.4}] [expr {$y_tap(P2) - 0.6}] [expr {max($x_end(P2), $x_end(P1))}] [expr {$y_above(P1) - 0.1}]

# PASSIVES
# The dump buffer's Miller capacitor (1 pF, buf_o over buf_z) above the dump hold capacitor (0.5 pF,
# dump over vss), both right of the short middle rows, and the 15 kOhm resistor from dump to buf_z left
# of the riser channel. Top plates, the hold capacitor's bottom plate and buf_z leave on metal4 towards
# the channel, across the middle rows; the kit's metal4 strip of each bottom plate lies on the far side.
units default
set cells(c1) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.4 l 22.4 guard 0]
set cells(c4) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 16 l 16 guard 0]
set cells(r1) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 14 guard 0]
units microns
# a capacitor's metal3 plate in its own cell, which the generator need not centre on the origin
proc plate {name} {
    global cells
    load $cells($name)
    select top cell
    select clear
    select area m3
    set b [select bbox]
    select clear
    return $b
}
set plate_c1 [plate c1]
set plate_c4 [plate c4]
load charge_pump

# lower left corners of the plates, which are 0.93 beyond W / 2 on metal3
set x_caps [expr {max($x_end(N2), $x_end(P2)) + 1.0}]
set y_c4b [expr {$y_above(N1) + [llength $above(N1)] * $track + 1.5}]
set y_c1b [expr {$y_c4b + 17.86 + 1.6}]
if {$y_c1b + 24.26 > $y_below(P1) - 0.3} { error "the capacitors do not fit under row P1" }
puts "capacitors end at [expr {$x_caps + 24.26}], row N1 at $x_end(N1)"
set x_c4 [expr {$x_caps + 8.93}]
set x_c1 [expr {$x_caps + 12.13}]
lassign $plate_c4 x1 y1
getcell $cells(c4) child 0 0 parent [grid [expr {$x_caps - $x1}]]um [grid [expr {$y_c4b - $y1}]]um
lassign $plate_c1 x1 y1
getcell $cells(c1) child 0 0 parent [grid [expr {$x_caps - $x1}]]um [grid [expr {$y_c1b - $y1}]]um

# vss: a metal3 tab under the hold capacitor's bottom plate
set y_vss4 [expr {$y_c4b - 0.7}]
vline m3 $x_c4 $y_vss4 [expr {$y_c4b + 0.5}] 0.5
stack $x_c4 $y_vss4 m3 m4
hline m4 [expr {$x_riser(vss) - 0.25}] $x_c4 $y_vss4 0.5
# buf_z: a metal3 tab under the Miller capacitor's bottom plate, to the resistor's top end
set y_bufz [expr {$y_c1b - 0.8}]
vline m3 $x_c1 $y_bufz [expr {$y_c1b + 0.5}] 0.5
stack $x_c1 $y_bufz m3 m4
getcell $cells(r1) child 0 0 parent [grid $x_res]um [grid [expr {$y_bufz - 8.0}]]um
stack $x_res $y_bufz m1 m4
hline m4 [expr {$x_res - 0.25}] $x_c1 $y_bufz 0.5
# dump: the resistor's bottom end drops on metal1 to dump's track above row N1. The hold capacitor's top
# plate is reached on metal4 along that track and up past the vss tab, which keeps the strap off row
# N2's gate columns and the drivers' risers.
set y_rbot [expr {$y_bufz - 16.0}]
set y_dump [track_y N1 above dump]
dot m1 $x_res $y_rbot 0.19
vline m1 $x_res $y_dump $y_rbot 0.26
drop $x_res $y_dump
set x_dump [expr {$x_c4 + 1.0}]
set y_c4top [expr {$y_c4b + 5.0}]
hline m4 [expr {$x_riser(dump) - 0.25}] [expr {$x_dump + 0.25}] $y_dump 0.5
vline m4 $x_dump $y_dump [expr {$y_c4top + 0.25}] 0.5
# buf_o: the Miller capacitor's top plate
set y_c1top [expr {$y_c1b + 12.0}]
hline m4 [expr {$x_riser(buf_o) - 0.25}] [expr {$x_c1 - 9.0}] $y_c1top 0.5
foreach {net y} [list dump $y_dump buf_o $y_c1top vss $y_vss4] { land $net $y via3 }

# the risers themselves; every port runs to the top edge and is labelled there
set y_quiet $y_top
foreach net $quiet { set y_quiet [expr {min($y_quiet, [lindex $riser_span($net) 0])}] }
foreach net [concat $risers $local_risers] {
    if {[lindex $net 0] eq "shield"} continue
    if {![info exists riser_span($net)]} { error "riser $net joins nothing" }
    lassign $riser_span($net) lo hi
    if {$lo == $hi && [lsearch $ports $net] < 0} { error "riser $net joins one track only" }
    if {[lsearch $ports $net] >= 0} { set hi $y_top }
    # the supplies reach down as far as out and dump, to screen them over their whole length
    if {$net in {vss vdd}} { set lo [expr {min($lo, $y_quiet)}] }
    vline m3 $x_riser($net) [expr {$lo - 0.2}] [expr {$hi + 0.2}] 0.4
    set y_pin($net) $hi
}
foreach s $shields { vline m3 [lindex $s 1] [expr {$y_quiet - 0.2}] [expr {$y_top + 0.2}] 0.4 }

# PORTS
foreach net $ports { pin $net m3 $x_riser($net) $y_pin($net) }

gds write charge_pump.gds
quit -noprompt
