set root [file dirname [file dirname [file normalize [info script]]]]

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# A folder of this test file's own under TMPDIR, removed by the file when it ends
proc scratch_dir {name} {
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    return [file join $base eghv_${name}_test_[pid]]
}

# A copy of some source folders, so that a damaged input never touches the work tree
proc scratch_copy {scratch folders} {
    global root
    set dir [file join $scratch copy[incr ::scratch_copies]]
    file delete -force $dir
    file mkdir $dir
    foreach folder $folders {
        file copy [file join $root $folder] [file join $dir $folder]
    }
    return $dir
}
set scratch_copies 0

proc run_command {args} {
    set failed [catch {exec {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $failed $output]
}
