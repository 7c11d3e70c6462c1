# reading and writing the package's files

# The lines of a file, or an error that says what the file was for
proc jisync::read_lines {path what} {
    if {![file readable $path]} {
        error "jisync: cannot read $what $path"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    return $lines
}

proc jisync::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}
