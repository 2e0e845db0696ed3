package require json

set gaincell_procedures_only 1
source layout/gaincell.tcl

namespace eval edram8x8 {
    variable rows 8
    variable columns 8
    variable devices [dict create]
}

proc edram8x8::um {value} {
    return [gaincell::um $value]
}

proc edram8x8::read_json {path} {
    set file [open $path]
    set document [json::json2dict [read $file]]
    close $file
    return $document
}

# periphery devices, measured from the kit's generator as the gain cell's are

proc edram8x8::device {role model size bottom_contact host} {
    variable devices
    set name [magic::gencell_makecell sky130::$model w [format %.3f [dict get $size w]] \
        l [format %.3f [dict get $size l]] nf 1 guard 0 topc [expr {!$bottom_contact}] botc $bottom_contact \
        full_metal 0 viasrc 0 viadrn 0 viagate 0]
    load $name
    set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
    lassign [gaincell::bbox_of ${kind}diff] x0 y0 x1 y1
    set contacts [gaincell::bbox_of ${kind}diffc]
    set pad [gaincell::bbox_of polycont]
    load $host
    set half [um 0.085]
    dict set devices $role [dict create name $name x0 $x0 y0 $y0 length [expr {$x1 - $x0}] width [expr {$y1 - $y0}] \
        left [expr {[lindex $contacts 0] + $half - $x0}] right [expr {[lindex $contacts 2] - $half - $x0}] \
        contact_low [expr {[lindex $contacts 1] - $y0}] contact_high [expr {[lindex $contacts 3] - $y0}] \
        gate [expr {([lindex $pad 0] + [lindex $pad 2]) / 2 - $x0}] \
        pad_low [expr {[lindex $pad 1] - $y0}] pad_high [expr {[lindex $pad 3] - $y0}]]
}

# places a device by the lower left corner of its diffusion; returns the x of its left and right contact
# columns and of its gate, and the y of its gate pad's centre
proc edram8x8::place {instance role x_left y_low} {
    variable devices
    set device [dict get $devices $role]
    box values 0 0 0 0
    set placed [getcell [dict get $device name] child 0 0 parent [expr {$x_left - [dict get $device x0]}] \
        [expr {$y_low - [dict get $device y0]}]]
    select cell $placed
    identify $instance
    select clear
    return [dict create left [expr {$x_left + [dict get $device left]}] \
        right [expr {$x_left + [dict get $device right]}] gate [expr {$x_left + [dict get $device gate]}] \
        pad [expr {$y_low + ([dict get $device pad_low] + [dict get $device pad_high]) / 2}] \
        pad_low [expr {$y_low + [dict get $device pad_low]}] pad_high [expr {$y_low + [dict get $device pad_high]}] \
        low [expr {$y_low + [dict get $device contact_low]}] high [expr {$y_low + [dict get $device contact_high]}] \
        top [expr {$y_low + [dict get $device width]}]]
}

# a rail on metal1 with its tap on local interconnect, n+ in the n-well or p+ on the substrate
proc edram8x8::rail {x1 x2 y kind} {
    set rect gaincell::rect
    $rect metal1 $x1 $y $x2 [expr {$y + [um 0.48]}]
    $rect ${kind}sd [expr {$x1 + [um 0.2]}] [expr {$y + [um 0.095]}] [expr {$x2 - [um 0.2]}] [expr {$y + [um 0.385]}]
    $rect locali [expr {$x1 + [um 0.18]}] [expr {$y + [um 0.155]}] [expr {$x2 - [um 0.18]}] [expr {$y + [um 0.325]}]
    $rect ${kind}sc [expr {$x1 + [um 0.32]}] [expr {$y + [um 0.155]}] [expr {$x2 - [um 0.32]}] [expr {$y + [um 0.325]}]
    $rect mcon [expr {$x1 + [um 0.32]}] [expr {$y + [um 0.155]}] [expr {$x2 - [um 0.32]}] [expr {$y + [um 0.325]}]
}

proc edram8x8::gate_contact {x y} {
    set half [um 0.085]
    gaincell::rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc edram8x8::label_on {name shape {port 0}} {
    lassign $shape layer x1 y1 x2 y2
    units microns
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {
        port make $port
    }
    units internal
}

proc edram8x8::shape {layer x1 y1 x2 y2} {
    return [list $layer [magic::i2u $x1] [magic::i2u $y1] [magic::i2u $x2] [magic::i2u $y2]]
}

proc edram8x8::build {sizing_path periphery_path gds_path} {
    variable rows
    variable columns
    file delete -force $gds_path
    cellname create edram8x8
    load edram8x8
    units internal
    lassign [gaincell::setup $sizing_path edram8x8] width height
    set plan $gaincell::plan
    set cell_width [dict get $plan width]
    set cell_height [dict get $plan height]
    set rail [dict get $plan rail]
    set pitch [expr {$cell_height - $rail}]
    set rbl_x [dict get $plan rbl_x]
    set array_width [expr {$columns * $cell_width}]
    set array_height [expr {($rows - 1) * $pitch + $cell_height}]

    # cells, every other row upside down
    set shapes [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            dict set shapes $row $column [gaincell::cell [magic::i2u [expr {$column * $cell_width}]] \
                [magic::i2u [expr {$row * $pitch}]] [expr {$row % 2}] _r${row}c$column]
        }
    }
    set gaincell::frame [dict create x 0 y 0 mirror 0]

    # vdd rails of the cells out to a metal2 strap at the left, vss rails to one at the right
    set strap [um 1.2]
    set left_strap [expr {-$strap}]
    set right_strap [expr {$array_width + $strap}]
    for {set index 0} {$index <= $rows} {incr index} {
        set y [expr {$index * $pitch}]
        if {$index % 2} {
            gaincell::rect metal1 [expr {$left_strap - [um 0.3]}] $y 0 [expr {$y + $rail}]
            gaincell::via1 $left_strap [expr {$y + $rail / 2}]
        } else {
            gaincell::rect metal1 $array_width $y [expr {$right_strap + [um 0.3]}] [expr {$y + $rail}]
            gaincell::via1 $right_strap [expr {$y + $rail / 2}]
        }
    }

    # periphery: precharge in the upper row, the sense inverter's pull-up and pull-down below it, with the n-well
    # over both pfet rows and the vdd rail between them
    set sizes [read_json $periphery_path]
    device precharge sky130_fd_pr__pfet_01v8_lvt [dict get $sizes precharge] 0 edram8x8
    device pull_up sky130_fd_pr__pfet_01v8_lvt [dict get $sizes pull_up] 1 edram8x8
    device pull_down sky130_fd_pr__nfet_01v8_lvt [dict get $sizes pull_down] 0 edram8x8
    variable devices
    set precharge [dict get $devices precharge]
    set pull_up [dict get $devices pull_up]
    set pull_down [dict get $devices pull_down]

    set precharge_top [um -2.0]
    set precharge_low [expr {$precharge_top - [dict get $precharge width]}]
    set vdd_y [expr {$precharge_low - [um 1.0]}]
    set pull_up_top [expr {$vdd_y - [um 0.6]}]
    set pull_up_low [expr {$pull_up_top - [dict get $pull_up width]}]
    set pull_down_top [expr {$pull_up_low - [um 1.6]}]
    set pull_down_low [expr {$pull_down_top - [dict get $pull_down width]}]
    set vss_y [expr {$pull_down_low - [um 1.0]}]
    set bottom [expr {$vss_y - [um 0.2]}]

    gaincell::rect nwell [expr {$left_strap - [um 0.5]}] [expr {$pull_up_low - [um 0.5]}] \
        [expr {$array_width + [um 0.6]}] [expr {$precharge_top + [um 1.0]}]
    rail [expr {$left_strap - [um 0.3]}] [expr {$array_width + [um 0.2]}] $vdd_y n
    gaincell::via1 $left_strap [expr {$vdd_y + $rail / 2}]
    rail [expr {-[um 0.2]}] [expr {$right_strap + [um 0.3]}] $vss_y p
    gaincell::via1 $right_strap [expr {$vss_y + $rail / 2}]
    gaincell::rect metal2 [expr {$left_strap - [um 0.15]}] $vdd_y [expr {$left_strap + [um 0.15]}] \
        [expr {($rows - 1) * $pitch + $rail}]
    gaincell::rect metal2 [expr {$right_strap - [um 0.15]}] $vss_y [expr {$right_strap + [um 0.15]}] \
        [expr {$rows * $pitch + $rail}]

    set pre_left [expr {$left_strap + [um 0.6]}]
    set outputs [dict create]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $cell_width}]
        set bitline [expr {$x + $rbl_x}]

        # precharge: drain under the bit line, source down to the vdd rail
        set left [expr {$bitline - [dict get $precharge right]}]
        set device [place mpre$column precharge $left $precharge_low]
        gaincell::strip [dict get $device right] [dict get $device low] [dict get $device high]
        gaincell::via1 [dict get $device right] [expr {([dict get $device low] + [dict get $device high]) / 2}]
        gaincell::strip [dict get $device left] [dict get $device low] [dict get $device high]
        gaincell::rect metal1 [expr {[dict get $device left] - [um 0.115]}] [expr {$vdd_y + [um 0.1]}] \
            [expr {[dict get $device left] + [um 0.115]}] [dict get $device low]
        if {$column == 0} {
            set pre_y [dict get $device pad]
            set pre_low [dict get $device pad_low]
            set pre_high [dict get $device pad_high]
        }

        # pull-up and pull-down, gates joined between them and to the bit line
        set left [expr {$x + [um 1.6] - [dict get $pull_up gate]}]
        set up [place msp$column pull_up $left $pull_up_low]
        set left [expr {$x + [um 1.6] - [dict get $pull_down gate]}]
        set down [place msn$column pull_down $left $pull_down_low]
        gaincell::strip [dict get $up left] [dict get $up low] [dict get $up high]
        gaincell::rect metal1 [expr {[dict get $up left] - [um 0.115]}] [dict get $up high] \
            [expr {[dict get $up left] + [um 0.115]}] [expr {$vdd_y + [um 0.38]}]
        gaincell::strip [dict get $up right] [dict get $up low] [dict get $up high]
        gaincell::strip [dict get $down left] [dict get $down low] [dict get $down high]
        gaincell::rect metal1 [expr {[dict get $down left] - [um 0.115]}] [expr {$vss_y + [um 0.1]}] \
            [expr {[dict get $down left] + [um 0.115]}] [dict get $down low]
        gaincell::strip [dict get $down right] [dict get $down low] [dict get $down high]

        set gate_x [dict get $up gate]
        gate_contact $gate_x [dict get $up pad]
        gate_contact $gate_x [dict get $down pad]
        gaincell::rect metal1 [expr {$gate_x - [um 0.115]}] [expr {[dict get $down pad] - [um 0.145]}] \
            [expr {$gate_x + [um 0.115]}] [expr {[dict get $up pad] + [um 0.145]}]
        set joint [expr {([dict get $up pad] + [dict get $down pad]) / 2}]
        gaincell::rect metal1 [expr {$bitline - [um 0.13]}] [expr {$joint - [um 0.115]}] $gate_x \
            [expr {$joint + [um 0.115]}]
        gaincell::via1 $bitline $joint
        gaincell::rect metal2 [expr {$bitline - [um 0.13]}] [expr {$joint - [um 0.25]}] [expr {$bitline + [um 0.13]}] 0

        # q on metal2 from the pull-up's drain to the pull-down's and on to the bottom edge
        set drain_x [dict get $up right]
        set up_mid [expr {([dict get $up low] + [dict get $up high]) / 2}]
        set down_mid [expr {([dict get $down low] + [dict get $down high]) / 2}]
        gaincell::via1 $drain_x $up_mid
        gaincell::via1 $drain_x $down_mid
        gaincell::rect metal2 [expr {$drain_x - [um 0.13]}] $bottom [expr {$drain_x + [um 0.13]}] \
            [expr {$up_mid + [um 0.25]}]
        dict set outputs $column [shape metal2 [expr {$drain_x - [um 0.13]}] $bottom [expr {$drain_x + [um 0.13]}] \
            [expr {$bottom + [um 0.3]}]]
    }

    # pre on local interconnect over every precharge gate, out to a pad at the left and up to metal3 there
    gaincell::rect locali $pre_left $pre_low [expr {($columns - 1) * $cell_width + $rbl_x}] $pre_high
    set pre_x [expr {$pre_left + [um 0.1]}]
    gate_contact $pre_x $pre_y
    gaincell::rect metal1 [expr {$pre_left - [um 0.05]}] [expr {$pre_y - [um 0.16]}] [expr {$pre_left + [um 0.25]}] \
        [expr {$pre_y + [um 0.16]}]
    gaincell::via1 $pre_x $pre_y
    gaincell::via2 $pre_x $pre_y
    # the metal3 runs on over the precharge row for its minimum area (met3.6), and all of it is labelled:
    # lef write -hide obstructs the bounding box of unlabelled metal3, which would then wall off the word lines' pins
    set track [um 0.165]
    gaincell::rect metal3 [expr {$pre_x - [um 0.25]}] [expr {$pre_y - $track}] [expr {$pre_x + [um 0.5]}] \
        [expr {$pre_y + $track}]
    set pre_shape [shape metal3 [expr {$pre_x - [um 0.25]}] [expr {$pre_y - $track}] [expr {$pre_x + [um 0.5]}] \
        [expr {$pre_y + $track}]]

    # ports in the schematic's order, and the two probed storage nodes
    set index 0
    for {set row 0} {$row < $rows} {incr row} {
        label_on wwl$row [dict get $shapes $row 0 wwl] [incr index]
    }
    for {set row 0} {$row < $rows} {incr row} {
        label_on rwl$row [dict get $shapes $row 0 rwl] [incr index]
    }
    for {set column 0} {$column < $columns} {incr column} {
        label_on wbl$column [dict get $shapes [expr {$rows - 1}] $column wbl] [incr index]
    }
    label_on pre $pre_shape [incr index]
    for {set column 0} {$column < $columns} {incr column} {
        label_on q$column [dict get $outputs $column] [incr index]
    }
    for {set column 0} {$column < $columns} {incr column} {
        label_on rbl$column [dict get $shapes [expr {$rows - 1}] $column rbl] [incr index]
    }
    label_on vdd [shape metal2 [expr {$left_strap - [um 0.15]}] [expr {$vdd_y + [um 1]}] \
        [expr {$left_strap + [um 0.15]}] [expr {$vdd_y + [um 1.3]}]] [incr index]
    label_on vss [shape metal2 [expr {$right_strap - [um 0.15]}] [expr {$vss_y + [um 1]}] \
        [expr {$right_strap + [um 0.15]}] [expr {$vss_y + [um 1.3]}]] [incr index]
    label_on xr7c0_sn [dict get $shapes [expr {$rows - 1}] 0 sn]
    label_on xr7c1_sn [dict get $shapes [expr {$rows - 1}] 1 sn]

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "edram8x8: drawn %.3f x %.3f um" [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]]
    gds write $gds_path
    if {![file exists $gds_path]} {
        error "no GDS written to $gds_path"
    }
}

set sizing_path [expr {[info exists env(SIZING)] ? $env(SIZING) : "build/gaincell/sizing.json"}]
set periphery_path [expr {[info exists env(PERIPHERY)] ? $env(PERIPHERY) : "build/edram8x8/periphery.json"}]
set gds_path [expr {[info exists env(GDS)] ? $env(GDS) : "build/gds/edram8x8.gds"}]
# magic reports an error in its script file and still exits 0
if {[catch {edram8x8::build $sizing_path $periphery_path $gds_path} message]} {
    puts stderr "edram8x8: $::errorInfo"
    exit 1
}
quit -noprompt
