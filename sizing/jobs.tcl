# JOBS
# Every command runs in the background, jobs_max at a time. Returns the
# exit status and the output of each command that ran. No command starts
# after one has failed, so that a broken bench ends a long sweep early.
proc run_commands {commands} {
    global jobs_max job_output job_status running job_failed
    array unset job_output
    array unset job_status
    set running 0
    set job_failed 0
    set pending [dict keys $commands]
    while {([llength $pending] && !$job_failed) || $running} {
        while {$running < $jobs_max && [llength $pending] && !$job_failed} {
            set pending [lassign $pending key]
            set command [dict get $commands $key]
            set job_output($key) ""
            if {[catch {open |$command r} channel]} {
                fail "cannot run [lindex $command 0]: $channel"
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list collect_job $channel $key]
            incr running
        }
        vwait running
    }
    set results {}
    foreach key [dict keys $commands] {
        if {[info exists job_status($key)]} {
            dict set results $key [list $job_status($key) $job_output($key)]
        }
    }
    return $results
}

proc collect_job {channel key} {
    global job_output job_status running job_failed
    append job_output($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set job_status($key) 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set job_status($key) [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        set job_failed 1
    }
    incr running -1
}

proc run_decks {decks} {
    set commands {}
    dict for {key deck} $decks {
        set path [file join $::workdir $key.spice]
        write_file $path $deck
        dict set commands $key [list {*}$::ngspice -b $path 2> $path.log]
    }
    set outputs {}
    dict for {key result} [run_commands $commands] {
        lassign $result status output
        if {$status != 0} {
            set log [file join $::workdir $key.spice.log]
            set tail [lrange [split [string trim [read_file $log]] \n] end-2 end]
            fail "ngspice failed on deck $key (exit $status): [join $tail { / }]"
        }
        dict set outputs $key $output
    }
    return $outputs
}
