# posxtal_core: gain stage, bias resistor, regulator and clock buffer, drawn from the kit's devices.
# Devices sit in rows, each device a kit generator cell with its own guard ring. Drains and sources rise on Metal2
# to horizontal Metal3 tracks in the channel above their row, gates fall to tracks in the channel below, and a net on
# more than one track joins them with a vertical Metal4 trunk near its terminals. The ports' trunks stand at the
# edges: XI, XO and CLK at the left, the supplies and IBIAS at the right.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out

drc off
snap internal

# A fixed seed gives the generated cells the same names on every run.
random seed 1
cellname rename (UNNAMED) posxtal_core
load posxtal_core

# placement and routing grid
set stub 0.2
set track_width 0.3
set track_pitch 1.0
set channel_margin 1.0
set trunk_pitch 0.8
set item_gap 3.0

set ports {VDD VDDB VSS IBIAS XI XO CLK}

# The crystal pins have wider wires, and their trunks apart at the left edge, short and away from other wires. The
# clock buffer is drawn at the left too, so its output comes out there.
set wide_nets {XI XO}
set wide_width 0.6
set left_trunks {XI -2.0 XO -5.0 CLK -8.0}

# drawing primitives
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A cut of 0.2 um gives one via with 5 nm of border; the pads give the one-direction enclosure.
proc via {level x y {width 0.3} {height 0.3}} {
    set layers {{} {metal1 metal2} {metal2 metal3} {metal3 metal4} {metal4 metal5}}
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    foreach layer [lindex $layers $level] {
        rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    }
    square via$level $x $y 0.2
}

proc vstub {x y1 y2} {
    set h [expr {$::stub / 2.0}]
    rect metal2 [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# generator cells
proc instance_def {name} {
    select cell $name
    return [lindex [lindex [lindex [what -list] 2] 0] 1]
}

# Bounding boxes of some layers in a generated cell, moved to where the instance sits.
proc measure_cell {name types} {
    select cell $name
    set outer [box values]
    set def [instance_def $name]
    load $def
    select top cell
    set inner [box values]
    set dx [expr {[lindex $outer 0] - [lindex $inner 0]}]
    set dy [expr {[lindex $outer 1] - [lindex $inner 1]}]
    set found [dict create bbox $outer]
    foreach type $types {
        select top cell
        select clear
        select area $type
        set b [select bbox]
        if {[lindex $b 2] - [lindex $b 0] > 0.01} {
            dict set found $type [list [expr {[lindex $b 0] + $dx}] [expr {[lindex $b 1] + $dy}] \
                                      [expr {[lindex $b 2] + $dx}] [expr {[lindex $b 3] + $dy}]]
        }
    }
    load posxtal_core
    select clear
    return $found
}

proc terminal {direction x y net} {
    lappend ::terminals [list $::row $direction $x $y $net]
}

# Guard ring tie at the ring's top or bottom left corner.
proc ring_tie {ring net {direction up}} {
    lassign $ring x1 y1 x2 y2
    set x [expr {$x1 + 0.08}]
    set y [expr {$direction eq "up" ? $y2 - 0.08 : $y1 + 0.08}]
    via 1 $x $y
    terminal $direction $x $y $net
}

# A MOS generator cell of len(gates) fingers with a net for every contact and every gate.
# The guard ring sits too close to the gate ends for the kit's implant rules unless both gate contact rows are drawn,
# and a short single finger then has no room for Metal1 of legal area: it is drawn bare, with its gate contact below
# only, its Metal1 stretched, and a tap of its own. A flipped device sends its drains and sources down and its gates
# up.
proc mos {name type w l contacts gates body {flip 0}} {
    set nf [llength $gates]
    if {[llength $contacts] != $nf + 1} {error "$name: [llength $contacts] contacts for $nf fingers"}
    set bare [expr {$l < 1.0 && $nf == 1}]
    if {$bare && $flip} {error "$name: a bare device cannot be flipped"}
    set sd [expr {$flip ? "down" : "up"}]
    set gd [expr {$flip ? "up" : "down"}]
    box values $::x $::y $::x $::y
    if {$bare} {
        magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 topc 0 botc 1 viagate 0
    } else {
        magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 topc 1 botc 1 viagate 0 \
            conn_gates [expr {$l < 1.0}]
    }
    set diffc [expr {$type eq "nmos" ? "ndiffc" : "pdiffc"}]
    set ringc [expr {$type eq "nmos" ? "psc" : "nsc"}]
    set m [measure_cell $name [list $diffc pc $ringc]]
    set bbox [dict get $m bbox]
    lassign [dict get $m $diffc] cx1 cy1 cx2 cy2
    set pitch [expr {($cx2 - $cx1 - 0.16) / $nf}]
    set cy [expr {($cy1 + $cy2) / 2.0}]
    lassign [dict get $m pc] gx1 gy1 gx2 gy2
    set gy [expr {$flip ? $gy2 - 0.08 : $gy1 + 0.08}]

    # drains and sources
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx1 + 0.08 + $i * $pitch}]
        if {$bare} {
            rect metal1 [expr {$x - 0.15}] [expr {$cy - 0.1}] [expr {$x + 0.15}] [expr {$cy + 0.45}]
        } elseif {$w < 0.5} {
            rect metal1 [expr {$x - 0.21}] [expr {$cy - 0.11}] [expr {$x + 0.21}] [expr {$cy + 0.11}]
        }
        terminal $sd $x $cy [lindex $contacts $i]
    }

    # gates
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$cx1 + 0.08 + ($i + 0.5) * $pitch}]
        if {$bare} {
            rect metal1 [expr {$x - 0.15}] [expr {$gy - 0.6}] [expr {$x + 0.15}] [expr {$gy + 0.08}]
            via 1 $x [expr {$gy - 0.45}]
            terminal down $x [expr {$gy - 0.45}] [lindex $gates $i]
        } else {
            via 1 $x $gy 0.3 0.21
            terminal $gd $x $gy [lindex $gates $i]
        }
    }

    # body
    if {!$bare} {
        ring_tie [dict get $m $ringc] $body $sd
    } else {
        lassign $bbox x1 y1 x2 y2
        set tx [expr {$x2 + 0.8}]
        set ty [expr {($y1 + $y2) / 2.0}]
        if {$type eq "pmos"} {
            rect nwell $x1 [expr {min($y1, $ty - 0.8)}] [expr {$tx + 1.0}] [expr {max($y2, $ty + 0.8)}]
            rect nsd [expr {$tx - 0.5}] [expr {$ty - 0.5}] [expr {$tx + 0.5}] [expr {$ty + 0.5}]
            square nsc $tx $ty 0.3
        } else {
            rect psd [expr {$tx - 0.5}] [expr {$ty - 0.5}] [expr {$tx + 0.5}] [expr {$ty + 0.5}]
            square psc $tx $ty 0.3
        }
        via 1 $tx $ty
        terminal up $tx $ty $body
        set bbox [list $x1 $y1 [expr {$tx + 1.0}] $y2]
    }
    return $bbox
}

# A resistor of equal straight segments in series, joined by Metal1 at alternate ends; both ends come out below.
proc resistor {name type length segments first last} {
    if {$segments % 2} {error "$name: an odd number of segments"}
    box values $::x $::y $::x $::y
    magic::gencell sg13g2::$type $name w 0.5 l $length nx $segments bar 0 vias 0
    set m [measure_cell $name {pc psc}]
    lassign [dict get $m pc] hx1 hy1 hx2 hy2
    set pitch [expr {($hx2 - $hx1 - 0.36) / ($segments - 1)}]
    set top [expr {$hy2 - 0.08}]
    set bottom [expr {$hy1 + 0.08}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set xa [expr {$hx1 + 0.18 + $i * $pitch}]
        set xb [expr {$xa + $pitch}]
        set y [expr {$i % 2 ? $bottom : $top}]
        rect metal1 [expr {$xa - 0.18}] [expr {$y - 0.08}] [expr {$xb + 0.18}] [expr {$y + 0.08}]
    }
    foreach i [list 0 [expr {$segments - 1}]] net [list $first $last] {
        set x [expr {$hx1 + 0.18 + $i * $pitch}]
        via 1 $x $bottom
        terminal down $x $bottom $net
    }
    ring_tie [dict get $m psc] VSS down
    return [dict get $m bbox]
}

# A MIM capacitor with both plates brought down to Metal2 at its left-hand side.
proc capacitor {name size top_net bottom_net} {
    set x0 [expr {$::x + 6.0}]
    box values $x0 $::y $x0 $::y
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    set m [measure_cell $name {metal5 mimcc}]
    lassign [dict get $m metal5] px1 py1 px2 py2

    # bottom plate
    set bx [expr {$px1 - 1.5}]
    set by [expr {$py1 + 1.0}]
    rect metal5 [expr {$px1 - 2.0}] [expr {$py1 + 0.5}] [expr {$px1 + 0.1}] [expr {$py1 + 1.5}]
    foreach level {4 3 2} {via $level $bx $by 0.4 0.4}
    lappend ::obstacles $bx [expr {$by - 1.0}] [expr {$by + 1.0}]
    terminal down $bx $by $bottom_net

    # top plate
    set tx [expr {$px1 - 4.5}]
    set ty [expr {$py1 + 4.0}]
    rect metal6 [expr {$tx - 1.0}] [expr {$ty - 1.0}] [expr {$px1 + 3.0}] [expr {$ty + 1.0}]
    rect metal5 [expr {$tx - 1.0}] [expr {$ty - 1.0}] [expr {$tx + 1.0}] [expr {$ty + 1.0}]
    square via5 $tx $ty 0.62
    foreach level {4 3 2} {via $level $tx $ty 0.4 0.4}
    lappend ::obstacles $tx [expr {$ty - 1.0}] [expr {$ty + 1.0}]
    terminal down $tx $ty $top_net

    set b [dict get $m bbox]
    return [list [expr {$tx - 1.0}] [lindex $b 1] [lindex $b 2] [lindex $b 3]]
}

# rows and channels
proc nets_of {items direction} {
    set nets {}
    foreach item $items {
        set args [lassign $item kind name]
        switch $kind {
            mos {
                lassign $args type w l contacts gates body flip
                set flipped [expr {$flip eq "" ? 0 : $flip}]
                set found [expr {($direction eq "up") == !$flipped ? [concat $contacts [list $body]] : $gates}]
            }
            res {
                lassign $args type length segments first last
                set found [expr {$direction eq "up" ? {} : [list $first $last VSS]}]
            }
            cap {
                lassign $args size top bottom
                set found [expr {$direction eq "up" ? {} : [list $top $bottom]}]
            }
        }
        foreach net $found {if {$net ni $nets} {lappend nets $net}}
    }
    return $nets
}

# Each channel holds the rising nets of the row below, then the falling nets of the row above, each group in the
# order of first use outwards from its row.
proc channel {index below above} {
    set y [expr {$::y + $::channel_margin}]
    foreach group {up down} nets [list [nets_of $below up] [lreverse [nets_of $above down]]] {
        foreach net $nets {
            dict set ::tracks $index $group $net $y
            set y [expr {$y + $::track_pitch}]
        }
    }
    set ::y [expr {$y - $::track_pitch + $::channel_margin}]
}

proc place_rows {rows} {
    set ::y 0.0
    set ::right 0.0
    set below {}
    set ::row 0
    foreach items $rows {
        channel $::row $below $items
        set ::x 0.0
        set top $::y
        foreach item $items {
            set args [lassign $item kind name]
            switch $kind {
                mos {set b [mos $name {*}$args]}
                res {set b [resistor $name {*}$args]}
                cap {set b [capacitor $name {*}$args]}
            }
            set ::x [expr {[lindex $b 2] + $::item_gap}]
            set top [expr {max($top, [lindex $b 3])}]
        }
        set ::right [expr {max($::right, $::x)}]
        puts "row $::row: [format %.1f $::x] um wide, [format %.1f [expr {$top - $::y}]] um high"
        set ::y $top
        set below $items
        incr ::row
    }
    channel $::row $below {}
}

proc width_of {net} {
    expr {$net in $::wide_nets ? $::wide_width : $::track_width}
}

proc wire_nets {} {
    # A net with one terminal is a contact shared inside a device; its stub only gives the via's Metal2 its area.
    set uses [dict create]
    foreach t $::terminals {dict incr uses [lindex $t 4]}

    # stubs and track extents
    set spans [dict create]
    foreach t $::terminals {
        lassign $t row direction x y net
        if {[dict get $uses $net] < 2 && $net ni $::ports} {
            vstub $x $y [expr {$y + 0.8}]
            continue
        }
        set index [expr {$direction eq "up" ? $row + 1 : $row}]
        set key [list $index $direction $net]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] lo hi
            dict set spans $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
        set ty [dict get $::tracks $index $direction $net]
        vstub $x $y $ty
        via 2 $x $ty
        dict lappend ::places $net $x
    }

    # Trunks for nets on more than one track, and for ports. Ports not placed at the left go to the right-hand edge;
    # any other trunk stands near the middle of its net's terminals, stepped aside from trunks it would meet.
    set count [dict create]
    set levels [dict create]
    dict for {key span} $spans {
        lassign $key index direction net
        dict incr count $net
        dict lappend levels $net [dict get $::tracks $index $direction $net]
    }
    set trunks [dict create {*}$::left_trunks]
    set taken $::obstacles
    set tx [expr {$::right + 2.0}]
    dict for {net n} $count {
        if {[dict exists $trunks $net] || ($n < 2 && $net ni $::ports)} continue
        if {$net in $::ports} {
            dict set trunks $net $tx
            set tx [expr {$tx + $::trunk_pitch}]
            continue
        }
        set ys [lsort -real [dict get $levels $net]]
        set y1 [expr {[lindex $ys 0] - 1.0}]
        set y2 [expr {[lindex $ys end] + 1.0}]
        set xs [lsort -real [dict get $::places $net]]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        for {set step 0} {1} {incr step} {
            set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $::trunk_pitch}]
            set free 1
            foreach {ox oy1 oy2} $taken {
                if {abs($x - $ox) < $::trunk_pitch && $y1 < $oy2 && $oy1 < $y2} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        dict set trunks $net $x
        lappend taken $x $y1 $y2
    }

    # tracks
    set reach [dict create]
    dict for {key span} $spans {
        lassign $key index direction net
        lassign $span lo hi
        set ty [dict get $::tracks $index $direction $net]
        if {[dict exists $trunks $net]} {
            set trunk [dict get $trunks $net]
            set lo [expr {min($lo, $trunk)}]
            set hi [expr {max($hi, $trunk)}]
            via 3 $trunk $ty
            dict lappend reach $net $ty
        }
        set hi [expr {max($hi, $lo + 0.5)}]
        set h [expr {[width_of $net] / 2.0}]
        rect metal3 [expr {$lo - $h}] [expr {$ty - $h}] [expr {$hi + $h}] [expr {$ty + $h}]
    }

    # trunks and port labels
    dict for {net x} $trunks {
        set ys [lsort -real [dict get $reach $net]]
        set y1 [lindex $ys 0]
        set y2 [expr {max([lindex $ys end], $y1 + 2.0)}]
        set h [expr {[width_of $net] / 2.0}]
        rect metal4 [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
        if {$net in $::ports} {
            box values [expr {$x - $h}] [expr {$y2 - 1.0}] [expr {$x + $h}] [expr {$y2 + $h}]
            label $net c metal4
            port make
        }
    }
}

# finger patterns
proc repeat {count value} {lrepeat $count $value}

# Unit fingers in pairs around their drains, sources shared, with a dummy at each end. A dummy has its gate, drain
# and source on one net, so LVS drops it.
proc pairs {source drains gate} {
    set contacts [list $source $source]
    set gates [list $source]
    foreach drain $drains {
        lappend contacts $drain $source
        lappend gates $gate $gate
    }
    lappend contacts $source
    lappend gates $source
    return [list $contacts $gates]
}

# Cascode units from VSS to VSS: MC (gate VCTL, VSS to NC) outside, two or four ML (gate NB, NC to PB) inside.
proc cascode_row {units} {
    set contacts {VSS VSS}
    set gates {VSS}
    foreach inner $units {
        lappend contacts NC
        lappend gates VCTL
        for {set i 0} {$i < $inner} {incr i 2} {
            lappend contacts PB NC
            lappend gates NB NB
        }
        lappend contacts VSS
        lappend gates VCTL
    }
    lappend contacts VSS
    lappend gates VSS
    return [list $contacts $gates]
}

# A lone dummy at the end of an array whose end contacts are not a rail.
proc dummy {name type w l rail} {
    list mos $name $type $w $l [list $rail $rail] [list $rail] $rail
}

# NB mirror: MNB and the buffer's M11 about a common centre
lassign [pairs VSS {NB pbias NB pbias NB} NB] nb_a_contacts nb_a_gates
lassign [pairs VSS {NB NB} NB] nb_b_contacts nb_b_gates
lassign [pairs VSS {VR VR VR} VR] mref_contacts mref_gates

# buffer limits M3 and M6 interleaved about their diode M14, and the P mirror M12 and M13
lassign [pairs VSS {input_low replica_low input_low replica_low nbias replica_low input_low replica_low input_low} nbias] \
    limit_contacts limit_gates
lassign [pairs VDDB {pbias nbias} pbias] pmirror_contacts pmirror_gates

# MC and ML in mirrored halves
lassign [cascode_row {2 4 4 2}] cascode_a_contacts cascode_a_gates
lassign [cascode_row {4 2 2 4}] cascode_b_contacts cascode_b_gates

# MPL, and MP0 with MSI at its end
set mpl_contacts {}
for {set i 0} {$i <= 25} {incr i} {lappend mpl_contacts [expr {$i % 2 ? "VDD" : "XO"}]}
set mp0_contacts {}
for {set i 0} {$i <= 20} {incr i} {lappend mp0_contacts [expr {$i % 2 ? "PG" : "VDD"}]}
lappend mp0_contacts SD

# Rows from the bottom. Whatever touches XI or XO starts its row, next to the trunks of those two at the left edge.
# The clock buffer sits under its capacitors and resistor.
set rows [list \
    [list [list mos cascode_a nmos 1 20 $cascode_a_contacts $cascode_a_gates VSS]] \
    [list [list mos cascode_b nmos 1 20 $cascode_b_contacts $cascode_b_gates VSS]] \
    [list \
        [list mos nb_a nmos 1 20 $nb_a_contacts $nb_a_gates VSS] \
        [dummy nb_chain_left nmos 1 20 VSS] \
        [list mos nb_chain nmos 1 20 {PR VSS n1 n2 n3 PG} {NB NB NB NB NB} VSS] \
        [dummy nb_chain_right nmos 1 20 VSS] \
    ] \
    [list \
        [list mos nb_b nmos 1 20 $nb_b_contacts $nb_b_gates VSS] \
        [list mos mref nmos 1 20 $mref_contacts $mref_gates VSS] \
        [list mos ramp_sink nmos 0.3 10 {SD VSS RH} {SD SD} VSS] \
        [list mos mnn nmos 0.3 4 {SWN VSS} {SW} VSS] \
    ] \
    [list \
        [list mos m1 nmos 5 0.5 {XO VSS XO VSS XO} [repeat 4 XI] VSS] \
        [list mos msw nmos 0.3 0.13 {XI XF} {SW} VSS] \
        [list mos ma nmos 0.3 10 {XI mma1 XS} [repeat 2 GA] VSS] \
        [list mos replica_a nmos 0.3 10 {XF mra3 mra2 mra1 GA} [repeat 4 GA] VSS] \
        [list mos mni nmos 0.3 0.5 {SW VSS} {OS} VSS] \
        [list mos mf nmos 0.3 10 {XF VDD} {XOF} VSS] \
        [list mos moff nmos 1 20 {XOF mos1 VSS} {NB NB} VSS] \
        [list mos mfs nmos 1 20 {XF VSS VSS} {NB VSS} VSS] \
        [dummy ota_load_left nmos 1 20 VSS] \
        [list mos ota_load nmos 1 20 {MIR VSS VCTL VSS MIR VSS VCTL VSS MIR VSS VCTL} [repeat 10 MIR] VSS] \
        [dummy ota_load_right nmos 1 20 VSS] \
    ] \
    [list \
        [list mos mpl pmos 2 1 $mpl_contacts [repeat 25 PB] VDD 1] \
        [list mos mb nmos 0.3 10 {XS mmb1 XI} [repeat 2 GB] VSS 1] \
        [list mos replica_b nmos 0.3 10 {XIF mrb3 mrb2 mrb1 GB} [repeat 4 GB] VSS 1] \
        [list mos cpb pmos 10 10 {VDD VDD} {PB} VDD] \
        [list mos mpd pmos 2 1 {PB VDD} {PB} VDD] \
        [dummy mirror_left pmos 2 10 VDD] \
        [list mos mirror_a pmos 2 10 {CS VDD PR} {PR PR} VDD] \
        [list mos mirror_b pmos 2 10 {DETP VDD CS} {PR PR} VDD] \
        [list mos mirror_c pmos 2 10 {CS VDD TW} {PR PR} VDD] \
        [list mos mirror_d pmos 2 10 {VR VDD CS} {PR PR} VDD] \
        [dummy mirror_right pmos 2 10 VDD] \
        [dummy pair_left pmos 4 4 VDD] \
        [list mos ota_pair pmos 4 4 {MIR CS VCTL CS MIR} {DETP TW TW DETP} VDD] \
        [dummy pair_right pmos 4 4 VDD] \
        [list mos mp0 pmos 1 2 $mp0_contacts [repeat 21 PG] VDD] \
        [list mos mpa pmos 1 10 {VDD sa1 sa2 sa3 GA} [repeat 4 PG] VDD] \
        [list mos msa pmos 0.3 20 {GA BA} {SWN} VDD] \
        [list mos boost pmos 1 0.5 {BA VDD BB VDD BA} {PG PG PG PG} VDD] \
        [list mos msb pmos 0.3 20 {BB GB} {SWN} VDD] \
        [list mos mpb pmos 1 10 {VDD sb1 sb2 sb3 GB} [repeat 4 PG] VDD] \
        [list mos mpi pmos 0.3 4 {SW VDD} {OS} VDD] \
        [list mos cv pmos 4 8 {VSS VSS} {VCTL} VSS] \
    ] \
    [list \
        [list mos limits nmos 1 1 $limit_contacts $limit_gates VSS] \
        [list mos m5 nmos 0.5 0.5 {first input_low} {sense} VSS] \
        [list mos m2 nmos 0.5 0.5 {trip replica_low} {trip} VSS] \
        [list mos m4 pmos 4 0.5 {first VDDB} {sense} VDDB] \
        [list mos replica_pmos pmos 4 0.5 {trip VDDB} {trip} VDDB] \
        [list mos pmirror pmos 1 1 $pmirror_contacts $pmirror_gates VDDB] \
        [list mos m7 nmos 0.3 0.13 {second VSS} {first} VSS] \
        [list mos m8 pmos 0.3 0.13 {second VDDB} {first} VDDB] \
        [list mos m9 nmos 0.3 0.13 {CLK VSS} {second} VSS] \
        [list mos m10 pmos 0.6 0.13 {CLK VDDB} {second} VDDB] \
        [dummy detector_left nmos 2 8 VSS] \
        [list mos detector nmos 2 8 {DET VSS TW VSS DET} {DET TW TW DET} VSS] \
        [dummy detector_right nmos 2 8 VSS] \
        [list mos ramp_mirror pmos 1 10 {RD VDD RH VDD} {RD RD RD} VDD] \
        [list mos mpw pmos 1 2 {VDD PW} {NB} VDD] \
        [list mos mpg pmos 0.3 10 {PW PS} {RH} VDD] \
        [list mos mpos pmos 1 2 {OS PS OS} {PG PG} VDD] \
        [list mos mof pmos 1 0.5 {OS VSS} {VDD} VDD] \
        [list mos mrf pmos 1 0.5 {RD VSS} {VDD} VDD] \
        [list mos mpn pmos 0.3 20 {VDD SWN} {SW} VDD] \
    ] \
    [list \
        [list res roff rppd 45 120 XO XOF] \
        [list cap clp 18 XOF VSS] \
        [list cap cx 18 XI XS] \
        [list res rbx rhigh 42.25 40 XI XIF] \
        [list cap cb 14 XIF VSS] \
        [list cap c2 8 XO sense] \
        [list cap cc 25.8 XI DET] \
        [list res r1 rhigh 42.5 8 trip sense] \
        [list cap c1 10 trip VSS] \
        [list cap cdp 18.3 DETP VSS] \
        [list res rth rppd 33.8 44 DETP DET] \
        [list cap cos 8.9 OS VSS] \
        [list res rx rhigh 42.25 8 XF XS] \
        [list cap cf 18 XF VSS] \
        [list cap cba 18 XF GA] \
        [list cap cbb 18 XIF GB] \
        [list res rin rppd 19 2 IBIAS NB] \
        [list res rl rhigh 47.5 120 VCTL VR] \
        [list cap cr 30 RD VSS] \
    ] \
]

set terminals {}
set tracks [dict create]
set places [dict create]
set obstacles {}
place_rows $rows
wire_nets

select top cell
gds write [file join $out posxtal_core.gds]
quit -noprompt
