# Run folder with signoff's ngspice settings, a header of the corner and
# the extracted cells of the bench
set extractions {}
proc extracted {cells} {
    set text ""
    foreach cell $cells {
        if {![dict exists $::extractions $cell]} {
            if {[catch {exec signoff extract signoff/sram11t.toml $cell 2>@1} message]} {
                error "signoff extract: $message"
            }
            dict set ::extractions $cell [read_text [file join $::repo build extracted $cell.spice]]
        }
        append text [dict get $::extractions $cell]
    }
    return $text
}

proc corner_folder {corner cells} {
    set folder [new_folder]
    set header [read_text [file join $::repo tests cases [expr {$corner eq "tt_27" ? "write" : "periphery"}] header_$corner.spice]]
    write_text [file join $folder header.spice] [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $header]
    write_text [file join $folder cells.spice] [extracted $cells]
    write_text [file join $folder .spiceinit] [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"} \n]\n
    return $folder
}

proc run_bench {folder corner temp bench args} {
    set environment [list SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join $folder header.spice] \
        SIGNOFF_NETLIST=[file join $folder cells.spice] SIGNOFF_VDD=1.8 SIGNOFF_TEMP=$temp \
        SIGNOFF_CORNER=$corner SIGNOFF_SEED=1]
    return [exec env {*}$environment tclsh [file join $::repo benches $bench.tcl] {*}$args 2>@1]
}

proc deck_values {folder name deck names} {
    set path [file join $folder $name.sp]
    write_text $path $deck
    set log [file join $folder $name.log]
    exec sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1"
    return [parse_values [read_text $log] $names]
}

proc within {value reference band} {
    expr {abs($value / $reference - 1.0) <= $band}
}
