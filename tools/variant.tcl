#!/usr/bin/env tclsh
# Recorded runs of a patched copy of the project

# Each variant: its patch, the bench and corner that it runs, and more options
# for signoff sim. A patch of a drawn cell's schematic needs --schematic,
# because the sign-off otherwise simulates the unchanged layout.
set variants {
    phase_cycles_2         {{} extract_product ff_hot {}}
    phase_cycles_4         {benches/variants/phase_cycles_4.patch extract_product ff_hot {}}
    phase_cycles_4_copier  {benches/variants/phase_cycles_4_copier.patch copier ff_hot {}}
    slowed_startup         {benches/variants/slowed_startup.patch extract_product tt --schematic}
    slowed_startup_base    {{} extract_product tt --schematic}
}

proc fail {message} {
    puts stderr "variant: $message"
    exit 1
}

proc run {args} {
    puts "variant: $args"
    if {[catch {exec {*}$args >@stdout 2>@1} message]} {
        fail "'[join $args]' failed: $message"
    }
}

if {[llength $argv] != 1 || ![dict exists $variants [lindex $argv 0]]} {
    fail "usage: tclsh tools/variant.tcl NAME, with NAME one of [join [dict keys $variants] {, }]"
}
set name [lindex $argv 0]
lassign [dict get $variants $name] patch bench corner options
if {$patch ne "" && ![file isfile $patch]} {
    fail "no patch $patch"
}
set root [pwd]
set copy [file join $root build variants $name]

# Copy the working tree, then patch the copy (an empty patch is the base run)
file delete -force $copy
file mkdir $copy
set files [split [string trim [exec git ls-files -co --exclude-standard]] \n]
foreach path $files {
    if {![file exists $path]} {
        continue
    }
    file mkdir [file join $copy [file dirname $path]]
    file copy $path [file join $copy $path]
}
cd $copy
if {$patch ne ""} {
    run patch -p1 --forward --input [file join $root $patch]
}

# Build the copy and run its bench once
run make all
run signoff sim signoff/vtmon.toml $bench --corner $corner --samples 0 {*}$options --out build/signoff/variant
puts "variant: $name done, $bench at $corner, in $copy"
