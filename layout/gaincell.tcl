package require json

namespace eval gaincell {
    variable devices [dict create]
    variable plan [dict create]
    variable frame [dict create x 0 y 0 mirror 0]
}

proc gaincell::um {value} {
    return [expr {int(round([magic::u2i $value]))}]
}

proc gaincell::bbox_of {layer} {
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

# cell coordinates to the edit cell, upside down when mirrored
proc gaincell::rect {layer x1 y1 x2 y2} {
    variable frame
    variable plan
    set x [dict get $frame x]
    set y [dict get $frame y]
    if {[dict get $frame mirror]} {
        set height [dict get $plan height]
        lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
    }
    box values [expr {$x + min($x1, $x2)}] [expr {$y + min($y1, $y2)}] \
        [expr {$x + max($x1, $x2)}] [expr {$y + max($y1, $y2)}]
    paint $layer
}

# device cells

proc gaincell::device {role model size host} {
    variable devices
    set width [format %.3f [dict get $size w]]
    set length [format %.3f [dict get $size l]]
    set name [magic::gencell_makecell sky130::$model w $width l $length nf 1 \
        guard 0 topc 1 botc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0]

    load $name
    if {[string match *pfet* $model]} {
        set diffusion [bbox_of pdiff]
        set contacts [bbox_of pdiffc]
        set well [bbox_of nwell]
        set implant [bbox_of hvtp]
    } else {
        set diffusion [bbox_of ndiff]
        set contacts [bbox_of ndiffc]
        set well $diffusion
        set implant [bbox_of lvtn]
    }
    set pad [bbox_of polycont]
    set poly [bbox_of poly]
    load $host

    # offsets from the diffusion's lower left corner
    lassign $diffusion x0 y0 x1 y1
    set half [um 0.085]
    dict set devices $role [dict create name $name x0 $x0 y0 $y0 \
        length [expr {$x1 - $x0}] width [expr {$y1 - $y0}] \
        left [expr {[lindex $contacts 0] + $half - $x0}] right [expr {[lindex $contacts 2] - $half - $x0}] \
        contact_low [expr {[lindex $contacts 1] - $y0}] contact_high [expr {[lindex $contacts 3] - $y0}] \
        gate [expr {([lindex $pad 0] + [lindex $pad 2]) / 2 - $x0}] \
        pad_low [expr {[lindex $pad 1] - $y0}] pad_high [expr {[lindex $pad 3] - $y0}] \
        poly_low [expr {[lindex $poly 1] - $y0}] poly_high [expr {[lindex $poly 3] - $y0}] \
        well_below [expr {$y0 - [lindex $well 1]}] \
        implant_low [expr {[lindex $implant 1] - $y0}] implant_high [expr {[lindex $implant 3] - $y0}]]
}

# floor plan, in internal units from the cell's lower left corner

proc gaincell::setup {sizing_path host} {
    variable devices
    variable plan
    set file [open $sizing_path]
    set sizing [json::json2dict [read $file]]
    close $file
    if {![dict exists $sizing cell] || [dict get $sizing cell] ne "gaincell"} {
        error "$sizing_path: not a gain-cell sizing"
    }

    set devices [dict create]
    device write sky130_fd_pr__pfet_01v8_hvt [dict get $sizing write] $host
    device read sky130_fd_pr__nfet_01v8_lvt [dict get $sizing read] $host
    set capacitor [expr {[dict get $sizing cap] ne "null" && [dict get $sizing cap] ne ""}]
    if {$capacitor} {
        device cap sky130_fd_pr__nfet_01v8_lvt [dict get $sizing cap] $host
    }
    set write [dict get $devices write]
    set read [dict get $devices read]

    # the read device at the left, the capacitor at its right, both hanging from one line so that their gate
    # pads share the storage node's bar; the write device right-aligned in the n-well above
    set edge [um 0.2]
    set rail [um 0.48]
    set bottom [um 0.7]
    set tallest [dict get $read width]
    set right [expr {$edge + [dict get $read length]}]
    if {$capacitor} {
        set cap [dict get $devices cap]
        set tallest [expr {max($tallest, [dict get $cap width])}]
        set cap_x [expr {$right + [um 0.27]}]
        set right [expr {$cap_x + [dict get $cap length]}]
    }
    set n_top [expr {$bottom + $tallest}]
    set lvtn_top [expr {$n_top - [dict get $read width] + [dict get $read implant_high]}]
    set poly_top [expr {$n_top - [dict get $read width] + [dict get $read poly_high]}]
    if {$capacitor} {
        set lvtn_top [expr {max($lvtn_top, $n_top - [dict get $cap width] + [dict get $cap implant_high])}]
        set poly_top [expr {max($poly_top, $n_top - [dict get $cap width] + [dict get $cap poly_high])}]
    }
    set read_x $edge
    set rbl_x [expr {$read_x + [dict get $read left]}]
    set rwl_x [expr {$read_x + [dict get $read right]}]

    # wbl runs clear of rwl's landing, and the wwl landing over the write source clear of rbl
    set landing [um 0.455]
    set wbl_x [expr {max($rwl_x + $landing, \
        $rbl_x + $landing + [dict get $write right] - [dict get $write left])}]
    set write_x [expr {max($wbl_x - [dict get $write right], $right - [dict get $write length])}]
    set wbl_x [expr {$write_x + [dict get $write right]}]
    set width [expr {max($right, $write_x + [dict get $write length]) + $edge}]

    set well_low [expr {$n_top + [um 0.34]}]
    # hvtp keeps 0.74 um from lvtn (lvtn.9), which sets the gap between the rows
    set write_y [expr {max($well_low + max([dict get $write well_below], [um 0.18]), \
        $lvtn_top + [um 0.74] - [dict get $write implant_low], $poly_top + [um 0.21] - [dict get $write poly_low])}]
    set write_top [expr {$write_y + [dict get $write width]}]
    set wwl_y [expr {$write_y + ([dict get $write pad_low] + [dict get $write pad_high]) / 2}]
    set vdd_y [expr {$wwl_y + [um 0.16] + [um 0.14]}]
    set vdd_y [expr {max($vdd_y, $write_y + [dict get $write poly_high] + [um 0.1])}]
    set height [expr {$vdd_y + $rail}]

    set sn_y [expr {$n_top - [dict get $read width] + ([dict get $read pad_low] + [dict get $read pad_high]) / 2}]
    set rwl_y [expr {$n_top - [dict get $read width] / 2}]

    set plan [dict create width $width height $height rail $rail n_top $n_top capacitor $capacitor \
        read_x $read_x write_x $write_x write_y $write_y write_top $write_top well_low $well_low \
        rbl_x $rbl_x rwl_x $rwl_x wbl_x $wbl_x wwl_y $wwl_y rwl_y $rwl_y sn_y $sn_y vdd_y $vdd_y]
    if {$capacitor} {
        dict set plan cap_x $cap_x
    }
    return [list [magic::i2u $width] [magic::i2u $height]]
}

# wiring pieces

proc gaincell::strip {x y1 y2} {
    set half [um 0.085]
    rect mcon [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect metal1 [expr {$x - $half - [um 0.03]}] [expr {$y1 - [um 0.06]}] [expr {$x + $half + [um 0.03]}] \
        [expr {$y2 + [um 0.06]}]
}

proc gaincell::pad {device x_left y_low} {
    set x [expr {$x_left + [dict get $device gate]}]
    set half [um 0.085]
    rect mcon [expr {$x - $half}] [expr {$y_low + [dict get $device pad_low]}] [expr {$x + $half}] \
        [expr {$y_low + [dict get $device pad_high]}]
    return $x
}

proc gaincell::via1 {x y} {
    set half [um 0.13]
    rect metal1 [expr {$x - $half}] [expr {$y - $half - [um 0.03]}] [expr {$x + $half}] [expr {$y + $half + [um 0.03]}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc gaincell::via2 {x y} {
    set half [um 0.14]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set side [expr {$half + [um 0.045]}]
    rect metal2 [expr {$x - $side}] [expr {$y - $half}] [expr {$x + $side}] [expr {$y + $half}]
}

proc gaincell::place {instance role x_left y_low} {
    variable devices
    variable frame
    variable plan
    set device [dict get $devices $role]
    set origin_x [expr {[dict get $frame x] + $x_left - [dict get $device x0]}]
    if {[dict get $frame mirror]} {
        set origin_y [expr {[dict get $frame y] + [dict get $plan height] - ($y_low - [dict get $device y0])}]
        set orientation v
    } else {
        set origin_y [expr {[dict get $frame y] + $y_low - [dict get $device y0]}]
        set orientation {}
    }
    box values 0 0 0 0
    set placed [getcell [dict get $device name] {*}$orientation child 0 0 parent $origin_x $origin_y]
    select cell $placed
    identify $instance
    select clear
    return $device
}

# one cell with its lower left corner at x y (um), upside down when mirror is 1; returns the shapes that carry
# each net, in um, for labels
proc gaincell::cell {x y {mirror 0} {tag ""}} {
    variable plan
    variable frame
    variable devices
    set frame [dict create x [um $x] y [um $y] mirror $mirror]
    foreach key {width height rail n_top read_x write_x write_y well_low rbl_x rwl_x wbl_x wwl_y rwl_y sn_y \
        vdd_y} {
        set $key [dict get $plan $key]
    }
    set line [um 0.13]
    set track [um 0.165]

    # vss rail with its substrate tap, vdd rail with its well tap; both are centred so that mirrored rows that
    # share a rail draw the same shapes
    rect metal1 0 0 $width $rail
    rect psd [um 0.2] [um 0.095] [expr {$width - [um 0.2]}] [um 0.385]
    rect locali [um 0.18] [um 0.155] [expr {$width - [um 0.18]}] [um 0.325]
    rect psc [um 0.32] [um 0.155] [expr {$width - [um 0.32]}] [um 0.325]
    rect mcon [um 0.32] [um 0.155] [expr {$width - [um 0.32]}] [um 0.325]
    rect metal1 0 $vdd_y $width $height
    rect nsd [um 0.2] [expr {$vdd_y + [um 0.095]}] [expr {$width - [um 0.2]}] [expr {$vdd_y + [um 0.385]}]
    rect locali [um 0.18] [expr {$vdd_y + [um 0.155]}] [expr {$width - [um 0.18]}] [expr {$vdd_y + [um 0.325]}]
    rect nsc [um 0.32] [expr {$vdd_y + [um 0.155]}] [expr {$width - [um 0.32]}] [expr {$vdd_y + [um 0.325]}]
    rect mcon [um 0.32] [expr {$vdd_y + [um 0.155]}] [expr {$width - [um 0.32]}] [expr {$vdd_y + [um 0.325]}]
    # the well runs past the top edge to enclose the centred tap; the mirrored row above covers it
    rect nwell 0 $well_low $width [expr {$vdd_y + [um 0.565]}]

    # read device: drain to rbl, source to rwl
    set read_low [expr {$n_top - [dict get $devices read width]}]
    set read [place mread$tag read $read_x $read_low]
    set low [expr {$read_low + [dict get $read contact_low]}]
    set high [expr {$read_low + [dict get $read contact_high]}]
    strip $rbl_x $low $high
    strip $rwl_x $low $high
    via1 $rbl_x $rwl_y
    via1 $rwl_x $rwl_y
    via2 $rwl_x $rwl_y
    set read_gate [pad $read $read_x $read_low]
    set sn_left [expr {$read_gate - [um 0.145]}]
    set sn_right $read_gate

    # capacitor: source and drain down to the vss rail
    if {[dict get $plan capacitor]} {
        set cap_x [dict get $plan cap_x]
        set cap_low [expr {$n_top - [dict get $devices cap width]}]
        set cap [place mcap$tag cap $cap_x $cap_low]
        foreach side {left right} {
            set xc [expr {$cap_x + [dict get $cap $side]}]
            strip $xc [expr {$cap_low + [dict get $cap contact_low]}] [expr {$cap_low + [dict get $cap contact_high]}]
            rect metal1 [expr {$xc - [um 0.115]}] [expr {$rail - [um 0.01]}] [expr {$xc + [um 0.115]}] \
                [expr {$cap_low + [dict get $cap contact_low]}]
        }
        set sn_right [expr {max($sn_right, [pad $cap $cap_x $cap_low])}]
    }

    # write device: drain to wbl, source to the storage node, gate to wwl
    set write [place mwrite$tag write $write_x $write_y]
    set low [expr {$write_y + [dict get $write contact_low]}]
    set high [expr {$write_y + [dict get $write contact_high]}]
    set source_x [expr {$write_x + [dict get $write left]}]
    strip $wbl_x $low $high
    strip $source_x $low $high
    via1 $wbl_x [expr {($low + $high) / 2}]
    set write_gate [pad $write $write_x $write_y]
    rect metal1 [expr {$source_x - [um 0.13]}] [expr {$write_y + [dict get $write pad_low] - [um 0.03]}] \
        [expr {$write_gate + [um 0.145]}] [expr {$write_y + [dict get $write pad_high] + [um 0.03]}]
    via1 $source_x $wwl_y
    via2 $source_x $wwl_y

    # storage node: a bar over the gate pads and up to the write source
    set sn_right [expr {max($sn_right, $source_x)}]
    set half [um 0.115]
    rect metal1 [expr {$sn_left - [um 0.06]}] [expr {$sn_y - $half}] [expr {$sn_right + [um 0.145]}] \
        [expr {$sn_y + $half}]
    rect metal1 [expr {$source_x - $half}] [expr {$sn_y - $half}] [expr {$source_x + $half}] $low

    # bit lines from edge to edge on metal2, word lines from side to side on metal3
    rect metal2 [expr {$rbl_x - $line}] 0 [expr {$rbl_x + $line}] $height
    rect metal2 [expr {$wbl_x - $line}] 0 [expr {$wbl_x + $line}] $height
    rect metal3 0 [expr {$rwl_y - $track}] $width [expr {$rwl_y + $track}]
    rect metal3 0 [expr {$wwl_y - $track}] $width [expr {$wwl_y + $track}]

    set shapes [dict create \
        wwl [list metal3 0 [expr {$wwl_y - $track}] [um 0.3] [expr {$wwl_y + $track}]] \
        rwl [list metal3 0 [expr {$rwl_y - $track}] [um 0.3] [expr {$rwl_y + $track}]] \
        wbl [list metal2 [expr {$wbl_x - $line}] [expr {$rail + [um 0.05]}] [expr {$wbl_x + $line}] \
            [expr {$rail + [um 0.35]}]] \
        rbl [list metal2 [expr {$rbl_x - $line}] [expr {$rail + [um 0.05]}] [expr {$rbl_x + $line}] \
            [expr {$rail + [um 0.35]}]] \
        vdd [list metal1 [um 0.05] [expr {$vdd_y + [um 0.05]}] [um 0.35] [expr {$height - [um 0.05]}]] \
        vss [list metal1 [um 0.05] [um 0.05] [um 0.35] [expr {$rail - [um 0.05]}]] \
        sn [list metal1 [expr {$sn_left}] [expr {$sn_y - [um 0.085]}] [expr {$sn_left + [um 0.17]}] \
            [expr {$sn_y + [um 0.085]}]]]
    set placed [dict create]
    dict for {net shape} $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$mirror} {
            lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
        }
        dict set placed $net [list $layer [magic::i2u [expr {[um $x] + $x1}]] [magic::i2u [expr {[um $y] + $y1}]] \
            [magic::i2u [expr {[um $x] + $x2}]] [magic::i2u [expr {[um $y] + $y2}]]]
    }
    return $placed
}

# the lone cell, with every port and the storage node labelled

proc gaincell::build {sizing_path gds_path} {
    file delete -force $gds_path
    cellname create gaincell
    load gaincell
    units internal
    lassign [setup $sizing_path gaincell] width height
    set shapes [cell 0 0]

    units microns
    set index 0
    foreach net {wwl wbl rwl rbl vdd vss} {
        lassign [dict get $shapes $net] layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $net c $layer
        port make [incr index]
    }
    lassign [dict get $shapes sn] layer x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    label sn c $layer
    units internal

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "gaincell: pitch %.3f x %.3f um, drawn %.3f x %.3f um" $width $height \
        [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]]
    gds write $gds_path
    if {![file exists $gds_path]} {
        error "no GDS written to $gds_path"
    }
}

if {![info exists ::gaincell_procedures_only]} {
    set sizing_path [expr {[info exists env(SIZING)] ? $env(SIZING) : "build/gaincell/sizing.json"}]
    set gds_path [expr {[info exists env(GDS)] ? $env(GDS) : "build/gds/gaincell.gds"}]
    # magic reports an error in its script file and still exits 0
    if {[catch {gaincell::build $sizing_path $gds_path} message]} {
        puts stderr "gaincell: $::errorInfo"
        exit 1
    }
    quit -noprompt
}
