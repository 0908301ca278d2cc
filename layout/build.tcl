# Run from the repository root as: BLOCK=name magic -dnull -noconsole -rcfile RC layout/build.tcl
# Magic goes on to its prompt after a script error, so an error here exits non-zero instead.
set here [file dirname [info script]]
if {[catch {
    source [file join $here draw.tcl]
    crashbackups stop
    random seed 1
    drc off
    file mkdir build/layout
    source [file join $here $env(BLOCK).tcl]
} problem]} {
    puts stderr "layout of $env(BLOCK) failed: $problem"
    exit 1
}
quit -noprompt
