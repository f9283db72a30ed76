# setup.tcl -- the set-up (scripts/setup.sh, make setup) and the job count,
# sourced by tests/run.tcl.
#   setup/ok            the set-up passes on this machine
#   setup/packages      a package list of installed packages: each found, none
#                       installed (the install step exercised without network)
#   setup/missing-tool  a tool list naming nokit-ngspice: stops naming it
#   setup/old-tool      magic 8.3.628 first on PATH (one below the minimum
#                       8.3.629; setup/ok is the case at it): stops naming it
#   setup/nokit         PDK_ROOT pointing at a folder without the kit: stops
#                       naming PDK_ROOT
#   setup/jobs          make's JOBS is the number of cores this process may
#                       run on (Cpus_allowed_list), with OMP_NUM_THREADS=1 as
#                       make exports it

set su_sh [file join $root scripts setup.sh]
set su_dir [file join $root build test setup]
file delete -force $su_dir
file mkdir $su_dir [file join $su_dir bin] [file join $su_dir nokit]

proc su_expect {want rc text} {
    # must fail (exit 1) with a line matching $want
    set line [lindex [lsearch -all -inline -regexp [split $text \n] $want] 0]
    set ok [expr {$rc == 1 && $line ne ""}]
    return [list $ok "[expr {$ok ? "stopped" : "NOT stopped (exit $rc)"}]: [expr {$line ne "" ? $line : [lindex [split [string trim $text] \n] end]}]"]
}
proc su_ok {want rc text} {
    set hits [lsearch -all -inline -regexp [split $text \n] $want]
    set ok [expr {$rc == 0 && [llength $hits]}]
    return [list $ok "[expr {$ok ? "" : "exit $rc, "}][join $hits {; }]"]
}

add "setup/ok" [list bash $su_sh] [list su_ok {^setup: ok}]
add "setup/packages" [list bash $su_sh] [list su_ok {^setup: (apt|pip) \S+: installed$}] \
    [dict create ANVIL_PACKAGES [file join $root tests cases packages_present.txt]]
set t [chk::readfile [file join $root scripts tools.txt]]
regsub -line {^ngspice(\s*\|\s*)ngspice } $t {ngspice\1nokit-ngspice } t
chk::writefile [file join $su_dir tools_nokit.txt] $t
add "setup/missing-tool" [list bash $su_sh] [list su_expect {^setup: ngspice: MISSING \(nokit-ngspice not on PATH}] \
    [dict create ANVIL_TOOLS [file join $su_dir tools_nokit.txt]]
chk::writefile [file join $su_dir bin magic] "#!/bin/sh\necho 8.3.628\n"
file attributes [file join $su_dir bin magic] -permissions 0755
add "setup/old-tool" [list bash $su_sh] [list su_expect {^setup: magic: TOO OLD \(8\.3\.628; need >= 8\.3\.629\)}] \
    [dict create PATH [file join $su_dir bin]:$::env(PATH)]
add "setup/nokit" [list bash $su_sh] [list su_expect "^setup: PDK_ROOT=[file join $su_dir nokit]: MISSING"] \
    [dict create PDK_ROOT [file join $su_dir nokit]]

proc su_jobs {rc text} {
    set f [chk::readfile /proc/self/status]
    if {![regexp -line {^Cpus_allowed_list:\s*(\S+)} $f -> list]} { return [list 0 "no Cpus_allowed_list"] }
    set n 0
    foreach r [split $list ,] {
        if {[regexp {^(\d+)-(\d+)$} $r -> a b]} { incr n [expr {$b - $a + 1}] } else { incr n }
    }
    set jobs [string trim $text]
    return [list [expr {$rc == 0 && $jobs eq $n}] "make JOBS $jobs, cores allowed $n ($list)"]
}
add "setup/jobs" [list make -s -C $root print-jobs] su_jobs [dict create OMP_NUM_THREADS 1]
