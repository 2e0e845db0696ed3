package require json

namespace eval pulsegen {
    variable cells [dict create]
    variable level [dict create]
}

proc pulsegen::um {value} {
    return [expr {int(round([magic::u2i $value]))}]
}

proc pulsegen::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc pulsegen::selection_bbox {layer} {
    select clear
    box values -1000000 -1000000 1000000 1000000
    select area $layer
    set bbox [select bbox]
    select clear
    if {[llength $bbox] != 4 || [lindex $bbox 0] >= [lindex $bbox 2]} {
        error "no $layer in the generated device"
    }
    return $bbox
}

# device cells

proc pulsegen::device_cell {kind size gate {model lvt}} {
    variable cells
    set key [list $kind [dict remove $size device] $gate $model]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }

    set fingers [dict get $size nf]
    set finger_width [format %.3f [expr {[dict get $size w] / $fingers}]]
    set length [format %.3f [dict get $size l]]
    set top [expr {$gate eq "top"}]
    if {$model eq "nvt"} {
        set generator sky130::sky130_fd_pr__nfet_03v3_nvt
        set contact mvndc
        set channel nnfet
        set diffusion mvndiff
    } elseif {$kind eq "n"} {
        set generator sky130::sky130_fd_pr__nfet_01v8_lvt
        set contact ndiffc
        set channel nmoslvt
        set diffusion ndiff
    } else {
        set generator sky130::sky130_fd_pr__pfet_01v8_lvt
        set contact pdiffc
        set channel pmoslvt
        set diffusion pdiff
    }

    # measure the generated cell instead of redoing its arithmetic; it rounds half-grid sizes its own way
    set name [magic::gencell_makecell $generator w $finger_width l $length nf $fingers \
        guard 0 topc $top botc [expr {!$top}] full_metal 1 viasrc 100 viadrn 100 viagate 100]

    load $name
    set contacts [selection_bbox $contact]
    set gates [selection_bbox $channel]
    set diffusions [selection_bbox $diffusion]
    set pads [selection_bbox polycont]
    set well_low 0
    if {$kind eq "p"} {
        set well_low [lindex [selection_bbox nwell] 1]
    }
    load pulsegen

    set first [expr {[lindex $contacts 0] + [um 0.085]}]
    set span [expr {[lindex $contacts 2] - [lindex $contacts 0] - [um 0.17]}]
    if {$span % $fingers != 0} {
        error "$name: contacts are not on an even pitch"
    }
    set pitch [expr {$span / $fingers}]
    set drawn_length [expr {[lindex $gates 2] - [lindex $gates 0] - ($fingers - 1) * $pitch}]
    set drawn_width [expr {[lindex $gates 3] - [lindex $gates 1]}]
    if {$drawn_length != [um $length] || $drawn_width != [um $finger_width]} {
        puts stderr "warning: $name drawn as w [magic::i2u $drawn_width] l [magic::i2u $drawn_length],\
            asked for w $finger_width l $length"
    }
    set pad_width [expr {[lindex $pads 2] - [lindex $pads 0] - ($fingers - 1) * $pitch}]

    set cell [dict create name $name kind $kind model $model gate $gate nf $fingers pitch $pitch first $first \
        low [lindex $gates 1] high [lindex $gates 3] \
        diffusion_low [lindex $diffusions 1] diffusion_high [lindex $diffusions 3] \
        reach [expr {$first - [lindex $diffusions 0]}] \
        pad_low [expr {[lindex $pads 1] - [um 0.03]}] pad_high [expr {[lindex $pads 3] + [um 0.03]}] \
        pad_half [expr {$pad_width / 2 + [um 0.06]}] well_low $well_low]
    dict set cells $key $cell
    return $cell
}

proc pulsegen::shunt_model {delay} {
    set shunt [dict get $delay shunt]
    return [expr {[dict exists $shunt device] ? [dict get $shunt device] : "lvt"}]
}

proc pulsegen::span {cell} {
    return [expr {[dict get $cell nf] * [dict get $cell pitch]}]
}

proc pulsegen::height {cell} {
    return [expr {[dict get $cell high] - [dict get $cell low]}]
}

# nfets hang from the top of the n row, pfets stand on the bottom of the p row
proc pulsegen::place {instance cell x_left flip {edge {}}} {
    variable level
    set fingers [dict get $cell nf]
    set pitch [dict get $cell pitch]
    set first [dict get $cell first]
    if {$flip} {
        set origin_x [expr {$x_left + $first + $fingers * $pitch}]
        set orientation h
    } else {
        set origin_x [expr {$x_left - $first}]
        set orientation {}
    }
    if {$edge eq ""} {
        set edge [dict get $level [expr {[dict get $cell kind] eq "n" ? "n_top" : "p_bottom"}]]
    }
    if {[dict get $cell kind] eq "n"} {
        set origin_y [expr {$edge - [dict get $cell high]}]
    } else {
        set origin_y [expr {$edge - [dict get $cell low]}]
    }
    box values 0 0 0 0
    set placed [getcell [dict get $cell name] {*}$orientation child 0 0 parent $origin_x $origin_y]
    select cell $placed
    identify $instance
    select clear

    set contacts {}
    set terminals {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend contacts [expr {$x_left + $i * $pitch}]
        set index [expr {$flip ? $fingers - $i : $i}]
        lappend terminals [expr {$index % 2 == 0 ? "d" : "s"}]
    }
    set fingers_x {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend fingers_x [expr {$x_left + $i * $pitch + $pitch / 2}]
    }
    return [dict create name $instance kind [dict get $cell kind] contacts $contacts terminals $terminals \
        fingers $fingers_x low [expr {$origin_y + [dict get $cell low]}] \
        high [expr {$origin_y + [dict get $cell high]}] \
        pad_low [expr {$origin_y + [dict get $cell pad_low]}] \
        pad_high [expr {$origin_y + [dict get $cell pad_high]}] \
        pad_half [dict get $cell pad_half]]
}

proc pulsegen::contacts_of {device terminal} {
    set selected {}
    foreach x [dict get $device contacts] kind [dict get $device terminals] {
        if {$terminal eq "all" || $kind eq $terminal} {
            lappend selected $x
        }
    }
    return $selected
}

proc pulsegen::right_contact {device} {
    return [lindex [dict get $device contacts] end]
}

# wiring

# the generator's contact strips are narrower than a via1 landing, so each via1 brings its own metal1
proc pulsegen::via1 {x y} {
    set half [um 0.13]
    rect metal1 [expr {$x - $half}] [expr {$y - $half - [um 0.03]}] [expr {$x + $half}] [expr {$y + $half + [um 0.03]}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pulsegen::via2 {x y} {
    set half [um 0.14]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set side [expr {$half + [um 0.045]}]
    rect metal2 [expr {$x - $side}] [expr {$y - $half}] [expr {$x + $side}] [expr {$y + $half}]
    set side [expr {$half + [um 0.025]}]
    rect metal3 [expr {$x - $side}] [expr {$y - $side}] [expr {$x + $side}] [expr {$y + $side}]
}

proc pulsegen::strip {device x y} {
    set half [um 0.115]
    if {$y < [dict get $device low]} {
        rect metal1 [expr {$x - $half}] $y [expr {$x + $half}] [dict get $device low]
    } elseif {$y > [dict get $device high]} {
        rect metal1 [expr {$x - $half}] [dict get $device high] [expr {$x + $half}] $y
    }
}

proc pulsegen::vertical {layer x y1 y2} {
    set half [um 0.13]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pulsegen::horizontal {layer x1 x2 y} {
    set half [um 0.13]
    set end [um 0.16]
    rect $layer [expr {min($x1, $x2) - $end}] [expr {$y - $half}] [expr {max($x1, $x2) + $end}] [expr {$y + $half}]
}

proc pulsegen::to_rail {device terminal} {
    variable level
    if {[dict get $device kind] eq "n"} {
        set rail [dict get $level vss_top]
    } else {
        set rail [dict get $level vdd_bottom]
    }
    foreach x [contacts_of $device $terminal] {
        strip $device $x $rail
    }
}

proc pulsegen::drain_bar {devices y} {
    set xs {}
    foreach device $devices {
        foreach x [contacts_of $device d] {
            via1 $x $y
            lappend xs $x
        }
    }
    horizontal metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}

proc pulsegen::gate_bar {device x_from} {
    set half [dict get $device pad_half]
    set x1 [expr {min($x_from - [um 0.13], [lindex [dict get $device fingers] 0] - $half)}]
    set x2 [expr {[lindex [dict get $device fingers] end] + $half}]
    rect metal1 $x1 [dict get $device pad_low] $x2 [dict get $device pad_high]
}

# inverter with the n and p drains right-aligned under one strap

proc pulsegen::inverter {name x_left n_cell p_cell} {
    variable level
    set width [expr {max([span $n_cell], [span $p_cell])}]
    set x_right [expr {$x_left + $width}]

    # odd finger counts are mirrored so that the rightmost contact is a drain
    set n [place mn$name $n_cell [expr {$x_right - [span $n_cell]}] [expr {[dict get $n_cell nf] % 2}]]
    set p [place mp$name $p_cell [expr {$x_right - [span $p_cell]}] [expr {[dict get $p_cell nf] % 2}]]

    to_rail $n s
    to_rail $p s
    gate_bar $n $x_left
    gate_bar $p $x_left
    vertical metal1 $x_left [dict get $n pad_low] [dict get $p pad_high]

    drain_bar [list $n] [dict get $level n_drain]
    drain_bar [list $p] [dict get $level p_drain]
    vertical metal2 $x_right [expr {[dict get $level n_drain] - [um 0.13]}] \
        [expr {[dict get $level p_drain] + [um 0.13]}]
    return [dict create n $n p $p joiner $x_left strap $x_right right $x_right]
}

proc pulsegen::link {x_strap x_joiner} {
    variable level
    set y [dict get $level channel]
    horizontal metal2 $x_strap $x_joiner $y
    via1 $x_joiner $y
}

proc pulsegen::delay_stage {index x_left sizes} {
    variable level
    variable gap
    set n_cell [device_cell n [dict get $sizes n] top]
    set shunt_cell [device_cell n [dict get $sizes shunt] top [shunt_model $sizes]]
    set cap_cell [device_cell n [dict get $sizes cap] top]
    set inverter [inverter d$index $x_left $n_cell [device_cell p [dict get $sizes p] bottom]]
    set n [dict get $inverter n]

    # Magic writes the thick-oxide marker 0.185 um past a 3.3 V shunt's diffusion, and the inverter's diffusion
    # keeps 0.18 um from the marker (diff/tap.23), 0.005 um more than Magic's own check asks
    set shunt_gap $gap
    if {[dict get $shunt_cell model] ne "lvt"} {
        set shunt_gap [expr {max($gap, [dict get $n_cell reach] + [um 0.365] + [dict get $shunt_cell reach])}]
    }
    set shunt [place msh$index $shunt_cell [expr {[dict get $inverter right] + $shunt_gap}] 0 \
        [dict get $level shunt_top]]

    # capacitor under the shunt, right of the inverter's last source strip
    set cap_top [expr {min([dict get $level n_top] - [height $n_cell], [dict get $level shunt_top] \
        - [height $shunt_cell]) - [um 0.8]}]
    set x_cap [expr {[lindex [contacts_of $n s] end] + [um 0.4]}]
    set cap [place mcap$index $cap_cell $x_cap 0 $cap_top]
    to_rail $cap all

    # shunt drain to the stage output, at the shunt's own drain height
    set y [expr {[dict get $shunt high] - [um 0.21]}]
    drain_bar [list $shunt] $y
    horizontal metal2 [dict get $inverter strap] [lindex [contacts_of $shunt d] 0] $y
    if {$y != [dict get $level n_drain]} {
        vertical metal2 [dict get $inverter strap] $y [dict get $level n_drain]
    }

    # shunt source down to the capacitor gate
    set sources [contacts_of $shunt s]
    foreach x $sources {
        strip $shunt $x [dict get $cap pad_low]
    }
    set fingers [dict get $cap fingers]
    set half [dict get $cap pad_half]
    rect metal1 [expr {min([lindex $fingers 0] - $half, [lindex $sources 0] - [um 0.115])}] [dict get $cap pad_low] \
        [expr {max([lindex $fingers end] + $half, [lindex $sources end] + [um 0.115])}] [dict get $cap pad_high]

    # shunt gate past its last contact and down to the vctrl line, where vctrl crosses no delay node
    set x [expr {[right_contact $shunt] + [um 0.4]}]
    set y [expr {[dict get $shunt pad_low] + [um 0.16]}]
    rect metal1 [expr {[lindex [dict get $shunt fingers] 0] - [dict get $shunt pad_half]}] [dict get $shunt pad_low] \
        [expr {$x + [um 0.13]}] [dict get $shunt pad_high]
    via1 $x $y
    via2 $x $y
    rect metal3 [expr {$x - [um 0.165]}] [dict get $level vctrl_line] [expr {$x + [um 0.165]}] [expr {$y + [um 0.165]}]

    return [dict create joiner [dict get $inverter joiner] strap [dict get $inverter strap] \
        right [expr {max([right_contact $cap], $x + [um 0.2])}] vctrl $x cap $cap]
}

# the NAND's left edge past the last capacitor: where their n implants overlap by less than the implant
# spacing, Magic fills the gap between them with an L-shaped patch whose corner comes within nsdm.1 of the
# shunt's implant, so the NAND keeps a full implant spacing from the capacitor instead
proc pulsegen::clear_of_cap {x_left cap n_cell} {
    variable level
    set implant [um 0.125]
    set spacing [um 0.38]
    set reach [expr {[um 0.145] + $implant}]
    set nand_low [expr {[dict get $level n_top] - [height $n_cell]}]
    set overlap [expr {[dict get $cap high] - $nand_low + 2 * $implant}]
    if {$overlap >= $spacing} {
        return $x_left
    }
    return [expr {max($x_left, [right_contact $cap] + 2 * $reach + $spacing)}]
}

proc pulsegen::nand {x_left n_size p_size} {
    variable level
    variable gap
    set n_cell [device_cell n $n_size top]
    set p_cell [device_cell p $p_size bottom]
    set width [expr {max([span $n_cell], [span $p_cell])}]
    set n_flip [expr {[dict get $n_cell nf] % 2}]
    set p_flip [expr {[dict get $p_cell nf] % 2}]

    # b input (last delay node) on the left, a input (in) on the right
    set b_left $x_left
    set b_right [expr {$b_left + $width}]
    set mnb [place mnb $n_cell [expr {$b_right - [span $n_cell]}] $n_flip]
    set mpb [place mpb $p_cell [expr {$b_right - [span $p_cell]}] $p_flip]
    set a_left [expr {$b_right + $gap}]
    set a_right [expr {$a_left + $width}]
    set mna [place mna $n_cell [expr {$a_right - [span $n_cell]}] $n_flip]
    set mpa [place mpa $p_cell [expr {$a_right - [span $p_cell]}] $p_flip]

    foreach {n p joiner} [list $mnb $mpb $b_left $mna $mpa $a_left] {
        gate_bar $n $joiner
        gate_bar $p $joiner
        vertical metal1 $joiner [dict get $n pad_low] [dict get $p pad_high]
    }
    to_rail $mnb s
    to_rail $mpb s
    to_rail $mpa s

    # series node under the n row
    set y [dict get $level bottom]
    set xs {}
    foreach x [concat [contacts_of $mnb d] [contacts_of $mna s]] {
        set device [expr {$x < $a_left ? $mnb : $mna}]
        strip $device $x [expr {$y - [um 0.16]}]
        via1 $x $y
        lappend xs $x
    }
    horizontal metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y

    drain_bar [list $mna] [dict get $level n_drain]
    drain_bar [list $mpb $mpa] [dict get $level p_drain]
    vertical metal2 $a_right [expr {[dict get $level n_drain] - [um 0.13]}] \
        [expr {[dict get $level p_drain] + [um 0.13]}]
    return [dict create b $b_left a $a_left strap $a_right right $a_right]
}

proc pulsegen::driver {x_left size g_strap} {
    variable level
    set cell [device_cell n $size bottom]
    set device [place mdrv $cell $x_left 0]
    set top [dict get $device high]
    set bottom [dict get $device low]

    # drains into a solid vdd block; wide metal keeps 0.28 um from the sources
    set drains [contacts_of $device d]
    set block [expr {$top + [um 0.28]}]
    foreach x $drains {
        strip $device $x $block
    }
    set supply [list [expr {[lindex $drains 0] - [um 0.115]}] $block \
        [expr {[lindex $drains end] + [um 0.115]}] [dict get $level vdd_bottom]]
    rect metal1 {*}$supply

    # sources through via columns into the out plate
    set sources [contacts_of $device s]
    set half [um 0.13]
    foreach x $sources {
        rect metal1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        rect via1 [expr {$x - $half}] [expr {$bottom + [um 0.03]}] [expr {$x + $half}] [expr {$top - [um 0.03]}]
    }
    set plate [list [expr {[lindex $sources 0] - [um 0.16]}] [expr {$bottom + [um 0.03]}] \
        [expr {[lindex $sources end] + [um 0.16]}] [expr {$top - [um 0.03]}]]
    rect metal2 {*}$plate

    # gate from the last buffer strap along the bottom track
    set y [dict get $level bottom]
    set x_gate [expr {$x_left - [um 0.5]}]
    vertical metal2 $g_strap $y [dict get $level n_drain]
    horizontal metal2 $g_strap $x_gate $y
    via1 $x_gate $y
    vertical metal1 $x_gate [expr {$y - [um 0.16]}] [dict get $device pad_high]
    gate_bar $device $x_gate
    return [dict create right [right_contact $device] plate $plate supply $supply]
}

# rails with their taps

proc pulsegen::rail {kind x1 x2 y} {
    if {$kind eq "n"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    # the contact row ends 0.12 um inside the tap (licon.7)
    rect metal1 $x1 $y $x2 [expr {$y + [um 0.48]}]
    rect $diffusion [expr {$x1 + [um 0.2]}] [expr {$y + [um 0.095]}] [expr {$x2 - [um 0.2]}] [expr {$y + [um 0.385]}]
    rect locali [expr {$x1 + [um 0.18]}] [expr {$y + [um 0.155]}] [expr {$x2 - [um 0.18]}] [expr {$y + [um 0.325]}]
    rect $contact [expr {$x1 + [um 0.32]}] [expr {$y + [um 0.155]}] [expr {$x2 - [um 0.32]}] [expr {$y + [um 0.325]}]
    rect mcon [expr {$x1 + [um 0.32]}] [expr {$y + [um 0.155]}] [expr {$x2 - [um 0.32]}] [expr {$y + [um 0.325]}]
}

proc pulsegen::centre {area half} {
    lassign $area x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc pulsegen::port_label {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc pulsegen::build {sizing_path gds_path} {
    variable level
    variable gap
    set file [open $sizing_path]
    set sizing [json::json2dict [read $file]]
    close $file
    set delay [dict get $sizing delay]
    set buffers [dict get $sizing buffer]
    set driver_size [dict create w [dict get $sizing driver w] l [dict get $sizing driver l] \
        nf [dict get $sizing driver nf]]

    # a stale GDS would pass the Makefile's size check
    file delete -force $gds_path
    cellname create pulsegen
    load pulsegen
    units internal
    set gap [um 0.6]

    # row heights from the drawn devices
    set shunt_cell [device_cell n [dict get $delay shunt] top [shunt_model $delay]]
    set n_cells [list [device_cell n [dict get $delay n] top] $shunt_cell \
        [device_cell n [dict get $delay cap] top] [device_cell n [dict get $sizing nand n] top] \
        [device_cell n $driver_size bottom]]
    set p_cells [list [device_cell p [dict get $delay p] bottom] [device_cell p [dict get $sizing nand p] bottom]]
    foreach stage $buffers {
        lappend n_cells [device_cell n [dict get $stage n] top]
        lappend p_cells [device_cell p [dict get $stage p] bottom]
    }
    set p_height 0
    set well_depth [um 0.4]
    foreach cell $p_cells {
        set p_height [expr {max($p_height, [dict get $cell high] - [dict get $cell low])}]
        set well_depth [expr {max($well_depth, [dict get $cell low] - [dict get $cell well_low])}]
    }

    # the thick-oxide marker of a 3.3 V shunt keeps 0.7 um from the n-well (hvi.5), so the shunt hangs below the
    # n row's top; Magic writes the marker 0.185 um past the diffusion and at least 0.84 um across, and its own
    # check asks only 0.825 um of the diffusion
    set row_gap [um 1.2]
    set shunt_drop 0
    if {[dict get $shunt_cell model] ne "lvt"} {
        set across [expr {[dict get $shunt_cell diffusion_high] - [dict get $shunt_cell diffusion_low]}]
        set marker [expr {max([um 0.185], ([um 0.84] - $across + 1) / 2)}]
        set shunt_drop [expr {max(0, [dict get $shunt_cell diffusion_high] - [dict get $shunt_cell high] \
            + $marker + [um 0.7] - ($row_gap - $well_depth))}]
    }
    set n_depth [expr {max([height [lindex $n_cells 0]], [height $shunt_cell] + $shunt_drop) + [um 0.8] \
        + [height [lindex $n_cells 2]]}]
    foreach cell $n_cells {
        set n_depth [expr {max($n_depth, [dict get $cell high] - min([dict get $cell low], [dict get $cell pad_low]))}]
    }

    # the 1.2 um channel keeps the n and p gate contacts 0.21 um apart in poly, and its link track
    # clears both drain bars and the shunt's vctrl via stack
    dict set level vss_top [um 0.48]
    dict set level bottom [expr {[dict get $level vss_top] + [um 0.30]}]
    dict set level n_top [expr {[dict get $level bottom] + [um 0.30] + $n_depth}]
    dict set level n_drain [expr {[dict get $level n_top] - [um 0.21]}]
    dict set level shunt_top [expr {[dict get $level n_top] - $shunt_drop}]
    dict set level channel [expr {[dict get $level n_top] + [um 0.76]}]
    dict set level p_bottom [expr {[dict get $level n_top] + $row_gap}]
    dict set level p_drain [expr {[dict get $level p_bottom] + [um 0.21]}]
    dict set level vdd_bottom [expr {[dict get $level p_bottom] + $p_height + [um 0.25]}]
    dict set level vctrl_line [um 0.075]
    dict set level in_line [expr {[dict get $level vdd_bottom] + [um 0.075]}]
    set top [expr {[dict get $level vdd_bottom] + [um 0.58]}]

    # delay line
    set x [um 0.6]
    set x_in $x
    set stages [dict get $delay stages]
    for {set index 1} {$index <= $stages} {incr index} {
        set stage [delay_stage $index $x $delay]
        if {$index > 1} {
            link $strap [dict get $stage joiner]
        }
        set strap [dict get $stage strap]
        set x_vctrl [dict get $stage vctrl]
        set x [expr {[dict get $stage right] + $gap}]
    }

    set x [clear_of_cap $x [dict get $stage cap] [device_cell n [dict get $sizing nand n] top]]
    set gate [nand $x [dict get $sizing nand n] [dict get $sizing nand p]]
    link $strap [dict get $gate b]
    set strap [dict get $gate strap]
    set x_nand [dict get $gate a]
    set x [expr {[dict get $gate right] + $gap}]

    set index 0
    foreach stage $buffers {
        incr index
        set inverter [inverter b$index $x [device_cell n [dict get $stage n] top] \
            [device_cell p [dict get $stage p] bottom]]
        link $strap [dict get $inverter joiner]
        set strap [dict get $inverter strap]
        set x [expr {[dict get $inverter right] + $gap}]
    }

    set x_driver [expr {$strap + [um 1.0]}]
    set output [driver $x_driver $driver_size $strap]
    set right [expr {[dict get $output right] + [um 0.6]}]

    # in and vctrl run on metal3 over the rails, clear of the delay nodes
    set half [um 0.165]
    set y [dict get $level channel]
    set in_line [dict get $level in_line]
    foreach x_drop [list $x_in $x_nand] {
        via1 $x_drop $y
        via2 $x_drop $y
        rect metal3 [expr {$x_drop - $half}] [expr {$y - $half}] [expr {$x_drop + $half}] [expr {$in_line + [um 0.33]}]
    }
    rect metal3 0 $in_line [expr {$x_nand + $half}] [expr {$in_line + [um 0.33]}]
    set vctrl_line [dict get $level vctrl_line]
    rect metal3 0 $vctrl_line [expr {$x_vctrl + $half}] [expr {$vctrl_line + [um 0.33]}]

    # rails, taps and well
    rail n 0 $right 0
    rail p 0 $right [dict get $level vdd_bottom]
    rect nwell 0 [expr {[dict get $level p_bottom] - $well_depth}] $right $top

    # supply and output labels sit over the driver, where the extracted ports take their current
    port_label in 1 metal3 0 [expr {$in_line + [um 0.035]}] [um 0.3] [expr {$in_line + [um 0.295]}]
    port_label vctrl 2 metal3 0 [expr {$vctrl_line + [um 0.035]}] [um 0.3] [expr {$vctrl_line + [um 0.295]}]
    port_label out 3 metal2 {*}[centre [dict get $output plate] [um 0.5]]
    port_label vdd 4 metal1 {*}[centre [dict get $output supply] [um 0.5]]
    port_label vss 5 metal1 [expr {$x_driver - [um 1.0]}] 0 $x_driver [um 0.48]

    puts [format "pulsegen: %.2f x %.2f um" [magic::i2u $right] [magic::i2u $top]]
    gds write $gds_path
    if {![file exists $gds_path]} {
        error "no GDS written to $gds_path"
    }
}

set sizing_path [expr {[info exists env(SIZING)] ? $env(SIZING) : "build/pulsegen/sizing.json"}]
set gds_path [expr {[info exists env(GDS)] ? $env(GDS) : "build/gds/pulsegen.gds"}]
# magic reports an error in its script file and still exits 0
if {[catch {pulsegen::build $sizing_path $gds_path} message]} {
    puts stderr "pulsegen: $::errorInfo"
    exit 1
}
quit -noprompt
