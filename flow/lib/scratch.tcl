# scratch.tcl -- scratch copies of the repository, for deliberate test bugs kept as patch files.
#
# A test never switches a fault on inside the product: it copies the repository's files as they are
# in the working tree (build/ and .git left out) into build/copies/<name>/, applies a patch file there
# with `git apply` (the copy is made a git repository of its own, so the patch's paths are read from
# the copy's top and never from the enclosing checkout) and runs the copy's own flow. Every patch says
# in its first lines, before its first diff, that it is a DELIBERATE TEST BUG; one that does not is
# refused. The model cache is the caller's (SOSLICE_CACHE), so a copy never cuts the library again.
namespace eval ::soslice::scratch {}

# The repository's files: tracked ones and untracked ones git does not ignore (as in the working
# tree; deleted ones left out). Without git (a tarball), every file but build/ and .git.
proc ::soslice::scratch::files {{root ""}} {
    if {$root eq ""} { set root $::soslice::root }
    if {![catch {exec git -C $root ls-files -z --cached --others --exclude-standard} out]} {
        set fl {}
        foreach f [lsort -unique [split [string trimright $out \0] \0]] {
            if {$f ne "" && [file isfile [file join $root $f]]} { lappend fl $f }
        }
        if {[llength $fl]} { return $fl }
    }
    set fl {}
    set todo [list ""]
    while {[llength $todo]} {
        set todo [lassign $todo d]
        foreach p [glob -nocomplain -directory [file join $root $d] -tails * .?*] {
            if {$p in {. ..} || ($d eq "" && $p in {build .git})} continue
            set rel [expr {$d eq "" ? $p : "$d/$p"}]
            if {[file isdirectory [file join $root $rel]]} { lappend todo $rel } else { lappend fl $rel }
        }
    }
    return [lsort $fl]
}

# A fresh copy named NAME; returns its folder.
proc ::soslice::scratch::copy {name {root ""}} {
    if {$root eq ""} { set root $::soslice::root }
    set dir [file join $root build copies $name]
    file delete -force $dir
    file mkdir $dir
    foreach f [files $root] {
        file mkdir [file dirname [file join $dir $f]]
        file copy -force [file join $root $f] [file join $dir $f]
    }
    exec git -C $dir init -q
    return $dir
}

# Apply PATCH (a deliberate test bug) to the copy DIR; a patch that does not say so, or does not
# apply, is an error (the test fails: a case that cannot be planted proves nothing). Returns how it
# applied.
# SAYS: what the patch's first lines must say it is (default a deliberate test bug; a stale committed
# view for tests/cases.test's c-extview, whose patches edit a committed view, not the flow).
proc ::soslice::scratch::apply {dir patch {says "deliberate test bug"}} {
    set t [::soslice::readfile $patch]
    set head [lindex [regexp -inline {^(.*?)(?:\ndiff --git |$)} $t] 1]
    if {![regexp -nocase $says $head]} {
        ::soslice::fail "[file tail $patch]: its first lines do not say it is a $says"
    }
    # a case taken from elsewhere (tests/fixtures) was made against an earlier tree: when its context
    # lines no longer match, the lines it removes must still be found (git apply -C1, then -C0)
    foreach c {{} -C1 -C0} {
        if {![catch {exec git -C $dir apply --whitespace=nowarn {*}$c [file normalize $patch] 2>@1} msg]} {
            return [expr {$c eq "" ? "applied" : "applied with reduced context ($c)"}]
        }
        if {$c eq ""} { set first $msg }
    }
    ::soslice::fail "[file tail $patch] does not apply to the copy: $first"
}

# Run a command in the copy DIR with the caller's model cache; returns {exitcode output}.
# Words of the form @/path are made paths inside the copy (@flow/soslice.tcl).
proc ::soslice::scratch::run {dir args} {
    set cmd [lmap a $args { expr {[string index $a 0] eq "@" ? [file join $dir [string range $a 1 end]] : $a} }]
    set had [info exists ::env(SOSLICE_CACHE)]
    if {$had} { set old $::env(SOSLICE_CACHE) }
    set ::env(SOSLICE_CACHE) [::soslice::cache_dir]
    set rc [catch {exec {*}$cmd 2>@1} out opts]
    if {$had} { set ::env(SOSLICE_CACHE) $old } else { unset ::env(SOSLICE_CACHE) }
    regsub {\n?child process exited abnormally$} $out {} out
    if {$rc} {
        set ec [dict get $opts -errorcode]
        return [list [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}] $out]
    }
    return [list 0 $out]
}
