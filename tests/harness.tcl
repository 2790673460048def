# Shared by the Tcl test files: tcltest cases whose failures can be listed
# as known misses, scratch folders, and the closing summary.
package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set known_misses {}
set failed_cases {}
set folders {}

proc case {name description args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list test $name $description {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed_cases $name
    }
}

proc new_folder {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set prefix [file rootname [file tail $::argv0]]
    set folder [file join $base $prefix.[pid].[llength $::folders]]
    file mkdir $folder
    lappend ::folders $folder
    return $folder
}

# Prints "N passed, N failed" and exits non-zero on a failure that is not
# a listed known miss.
proc finish {} {
    set passed $::tcltest::numTests(Passed)
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    foreach folder $::folders {
        file delete -force $folder
    }
    set unexpected {}
    set missed {}
    foreach name $::failed_cases {
        if {$name in $::known_misses} {
            lappend missed $name
        } else {
            lappend unexpected $name
        }
    }
    if {[llength $missed]} {
        puts "known misses: [join $missed {, }]"
    }
    puts "$passed passed, $failed failed"
    exit [expr {[llength $unexpected] > 0}]
}
