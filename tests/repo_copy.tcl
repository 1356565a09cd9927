# Shared by the tests that work on a copy of the repository (tests/make.test,
# tests/all_exit.test): the tracked files, as the working tree holds them, copied into dest.
# Returns the copied names, relative to the repository.
namespace eval ::kavel::test {
    proc copy_repo {root dest} {
        set files {}
        foreach f [split [string trimright [exec git -C $root ls-files -z] \0] \0] {
            if {![file exists [file join $root $f]]} {continue}
            file mkdir [file dirname [file join $dest $f]]
            file copy [file join $root $f] [file join $dest $f]
            lappend files $f
        }
        return $files
    }
}
