# Magic extraction of one standard cell into R+C, C-only and connectivity netlists

set cell $::env(PINCOUPLE_CELL)
set mag_dir $::env(PINCOUPLE_MAG_DIR)
set tech $::env(PINCOUPLE_TECH)
set rc_netlist $::env(PINCOUPLE_RC_NETLIST)
set conly_netlist $::env(PINCOUPLE_CONLY_NETLIST)
set connectivity_netlist $::env(PINCOUPLE_CONNECTIVITY_NETLIST)

proc fail {message} {
    puts stdout "extract.tcl failed: $message"
    quit -noprompt
}

proc step {label script} {
    if {[catch {uplevel 1 $script} message]} {
        fail "$label: $message"
    }
}

# Magic creates an empty cell when load finds no file, so the layout is checked first.
if {![file exists [file join $mag_dir $cell.mag]]} {
    fail "no layout $cell.mag in $mag_dir"
}

# The kit's magicrc loads the kit's own file and then halves the grid, so both are done again.
step "technology" {
    tech load $tech
    if {[lindex [tech lambda] 1] < 2} {
        scalegrid 1 2
    }
}

step "load" {
    addpath $mag_dir
    load $cell
    select top cell
}

# extraction
step "extract" {
    extract do local
    extract all
}
if {![file exists $cell.ext]} {
    fail "extract wrote no $cell.ext"
}

# resistance network
step "ext2sim" {
    ext2sim labels on
    ext2sim
}
step "extresist" {
    extresist tolerance 10
    extresist all
}
if {![file exists $cell.res.ext]} {
    fail "extresist wrote no $cell.res.ext"
}

# R+C netlist
step "ext2spice R+C" {
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $rc_netlist
}
if {![file exists $rc_netlist]} {
    fail "ext2spice wrote no $rc_netlist"
}

# C-only netlist, whose capacitors pincouple.netlists places on the R+C network
step "ext2spice C-only" {
    ext2spice extresist off
    ext2spice cthresh 0
    ext2spice -o $conly_netlist
}
if {![file exists $conly_netlist]} {
    fail "ext2spice wrote no $conly_netlist"
}

# connectivity netlist
step "ext2spice connectivity" {
    ext2spice extresist off
    ext2spice cthresh infinite
    ext2spice -o $connectivity_netlist
}
if {![file exists $connectivity_netlist]} {
    fail "ext2spice wrote no $connectivity_netlist"
}

puts stdout "extract.tcl done: $cell"
quit -noprompt
