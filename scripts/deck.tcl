# Command-bench decks

namespace eval deck {}

proc deck::require {names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
}

proc deck::read {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

proc deck::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The kit's models need these settings in a .spiceinit beside the deck.
proc deck::spiceinit {dir} {
    deck::write [file join $dir .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"
}

# Run one deck in batch in its own folder and return the log's path.
proc deck::ngspice {dir deck} {
    deck::spiceinit $dir
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck >& $log}]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck, see $log"
    }
    return $log
}
