# env.tcl -- environment checks and common helpers for the soslice flow.
namespace eval ::soslice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Print a one-line error and exit non-zero: the flow never passes silently.
proc ::soslice::die {msg {code 2}} {
    puts stderr "soslice: error: $msg"
    exit $code
}

# Raise a Tcl error with a recognisable prefix (tests catch it; the CLI turns it into die).
proc ::soslice::fail {msg} {
    return -code error -errorcode {SOSLICE} $msg
}

proc ::soslice::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set (expected e.g. /opt/pdk with sky130A inside)"
    }
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set dir [file join $::env(PDK_ROOT) $pdk]
    if {![file isdirectory $dir]} {
        fail "PDK_ROOT=$::env(PDK_ROOT) has no $pdk folder"
    }
    return $dir
}

proc ::soslice::need_tool {name} {
    if {[auto_execok $name] eq ""} {
        fail "required tool '$name' is not on PATH (run the README set-up command)"
    }
    return [auto_execok $name]
}

# The command that runs gnuplot: gnuplot 5.4 crashes (segmentation fault) when HOME is set but
# empty, as in a CI job with an empty HOME; it then runs with the cache folder as its HOME.
proc ::soslice::gnuplot_cmd {} {
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} { return [list env HOME=[cache_dir] gnuplot] }
    return gnuplot
}

# Cache folder outside the repository for generated copies of kit files.
proc ::soslice::cache_dir {} {
    if {[info exists ::env(SOSLICE_CACHE)] && $::env(SOSLICE_CACHE) ne ""} {
        set d $::env(SOSLICE_CACHE)
    } elseif {[info exists ::env(HOME)] && $::env(HOME) ne ""} {
        set d [file join $::env(HOME) .cache soslice]
    } else {
        # no HOME (CI runs with an empty one): beside the repository, never inside it (an empty
        # HOME once made the relative path .cache/soslice in the working folder)
        set d [file join [file dirname $::soslice::root] soslice-cache]
    }
    file mkdir $d
    return [file normalize $d]
}

# A run on a scratch copy of a block (-blockdir) builds under build/scratch/<tag>/ so that it
# never overwrites the real block's results.
set ::soslice::buildtag ""
proc ::soslice::build_dir {args} {
    variable root
    variable buildtag
    if {$buildtag ne ""} {
        set d [file join $root build scratch $buildtag {*}$args]
    } else {
        set d [file join $root build {*}$args]
    }
    file mkdir $d
    return $d
}

proc ::soslice::readfile {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

proc ::soslice::writefile {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc ::soslice::nproc {} {
    if {[info exists ::env(SOSLICE_JOBS)] && [string is integer -strict $::env(SOSLICE_JOBS)]} {
        return $::env(SOSLICE_JOBS)
    }
    if {![catch {exec nproc} n] && [string is integer -strict $n]} { return $n }
    return 2
}
