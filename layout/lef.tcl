namespace eval lef {}

# the ports key of the cell's [[cell]] table
proc lef::ports {config cell} {
    set file [open $config]
    set lines [split [read $file] "\n"]
    close $file
    set in_cell 0
    set table [dict create name "" ports ""]
    foreach line [linsert $lines end {[end]}] {
        if {[regexp {^\s*\[} $line]} {
            if {$in_cell && [dict get $table name] eq $cell && [dict get $table ports] ne ""} {
                return [dict get $table ports]
            }
            set in_cell [expr {[string trim $line] eq "\[\[cell\]\]"}]
            set table [dict create name "" ports ""]
        } elseif {$in_cell && [regexp {^\s*(name|ports)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set table $key $value
        }
    }
    error "$config has no ports for $cell"
}

# directions as in the port tables of doc/gaincell.md and doc/array.md
proc lef::direction {port} {
    switch -regexp -- $port {
        {^(vdd|vss)$} {return inout}
        {^(out|q[0-9]+|rbl[0-9]*)$} {return output}
        {^(in|vctrl|pre|wwl[0-9]*|rwl[0-9]*|wbl[0-9]*)$} {return input}
    }
    error "no direction for port $port"
}

proc lef::build {cell gds_path config lef_path} {
    file delete -force $lef_path
    set ports [ports $config $cell]
    gds read $gds_path
    load $cell
    select top cell

    # the GDS reader makes a port of every pin label, in its own order
    while {[set index [port first]] >= 0} {
        port $index remove
    }

    set index 0
    foreach port $ports {
        port $port make [incr index]
        if {[port $port index -quiet] ne $index} {
            error "no label $port in $cell"
        }
        port $port class [direction $port]
        switch -- $port {
            vdd {port $port use power}
            vss {port $port use ground}
            default {port $port use signal}
        }
    }
    if {[port first] != 1 || [port last] != [llength $ports]} {
        error "$cell has ports [port first] to [port last], not 1 to [llength $ports]"
    }

    lef write $lef_path -hide
    if {![file exists $lef_path]} {
        error "no LEF written to $lef_path"
    }
}

# magic reports an error in its script file and still exits 0
if {[catch {
    set cell $env(CELL)
    set gds_path [expr {[info exists env(GDS)] ? $env(GDS) : "build/gds/$cell.gds"}]
    set lef_path [expr {[info exists env(LEF)] ? $env(LEF) : "build/lef/$cell.lef"}]
    lef::build $cell $gds_path $env(CONFIG) $lef_path
} message]} {
    puts stderr "lef: $::errorInfo"
    exit 1
}
quit -noprompt
