package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root .ci check-tools]

# STUB TOOLS

# A folder of stand-ins whose ngspice prints the given banner file, with
# the named tools left out. The check runs with that folder as its whole
# PATH, and PYTHON_EXE names the stand-in python, which exits with
# python_code.
proc run_check {banner {absent {}} {python_code 0}} {
    global check
    set folder [makeDirectory stub_tools]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    foreach tool {ngspice magic netgen klayout xschem signoff python} {
        if {$tool in $absent} continue
        set body "#!/bin/bash\n"
        if {$tool eq "ngspice"} {
            append body "echo \"\$(<$banner)\"\n"
        }
        if {$tool eq "python"} {
            append body "exit $python_code\n"
        }
        set path [file join $folder $tool]
        set channel [open $path w]
        puts -nonewline $channel $body
        close $channel
        file attributes $path -permissions 0755
    }
    set python [list PYTHON_EXE=[file join $folder python]]
    if {"python" in $absent} {
        set python {-u PYTHON_EXE}
    }
    set code [catch {exec env {*}$python PATH=$folder /bin/bash $check 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [string trim $output]]
}

# The fixture is what the installed ngspice 45 printed for ngspice -v.
set good [file join $root tests fixtures ngspice-v.txt]
proc case {name} {
    global root
    return [file join $root tests cases $name]
}

# VERSIONS

test tools-all-there {every tool present and ngspice 45 passes} -body {
    run_check $good
} -result {0 {tools: ngspice 45, magic, netgen, klayout, xschem, signoff and the klayout module of PYTHON_EXE are there}}

test tools-ngspice-44 {one version below fails} -body {
    run_check [case ngspice-v-44.txt]
} -result {1 {ngspice reports version 44, not 45}}

test tools-ngspice-46 {one version above fails} -body {
    run_check [case ngspice-v-46.txt]
} -result {1 {ngspice reports version 46, not 45}}

test tools-ngspice-garbled {a banner with no version fails} -body {
    run_check [case ngspice-v-garbled.txt]
} -result {1 {ngspice -v printed no version}}

# MISSING TOOLS

test tools-missing-magic {a missing tool fails with its name} -body {
    run_check $good magic
} -result {1 {missing tool: magic}}

test tools-missing-xschem {a missing xschem fails with its name} -body {
    run_check $good xschem
} -result {1 {missing tool: xschem}}

test tools-missing-signoff-and-ngspice {every missing tool is named} -body {
    run_check $good {ngspice signoff}
} -result {1 {missing tool: ngspice
missing tool: signoff}}

# KLAYOUT MODULE

test tools-no-python {an unset PYTHON_EXE fails} -body {
    run_check $good python
} -result {1 {PYTHON_EXE is not set, it names the Python that holds the klayout module}}

test tools-no-klayout-module {a Python that can't import klayout.db fails} -body {
    lassign [run_check $good {} 1] code output
    list $code [regsub {^\S+/python } $output {PYTHON } ]
} -result {1 {PYTHON can't import klayout.db}}

cleanupTests
