set gaincell_procedures_only 1
source layout/gaincell.tcl

# columns by rows of cells, every other row upside down so that neighbouring rows share a rail
proc tile {sizing_path columns rows shift} {
    cellname create tile
    load tile
    units internal
    lassign [gaincell::setup $sizing_path tile] width height
    set pitch [expr {$height - [magic::i2u [dict get $gaincell::plan rail]]}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            gaincell::cell [expr {$column * ($width + $shift)}] [expr {$row * $pitch}] [expr {$row % 2}] _${row}_$column
        }
    }
    drc style drc(full)
    drc check
    select top cell
    drc catchup
    set count [drc list count total]
    puts "tile: $columns x $rows cells, [llength [drc listall why]] kinds of error"
    puts "tile: errors $count"
}

if {[catch {tile $env(SIZING) $env(COLUMNS) $env(ROWS) $env(SHIFT)} message]} {
    puts stderr "tile: $::errorInfo"
    exit 1
}
quit -noprompt
