# Waveform reader tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root scripts waves.tcl]
source [file join $root tests synthetic.tcl]

proc numbers {values} {
    lmap value $values {format %g $value}
}

proc write_text {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set good [write_text good.txt " time v(p1b) i(vioutp)\n 0.0 0.0 1e-6\n 1e-9 1.8 2e-6\n 2e-9 0.9 -3e-6\n"]

test waves-1.1 {columns are read by name} -body {
    set waves [waves::read $good]
    list [dict get $waves rows] [numbers [waves::column $waves time]] [numbers [waves::column $waves i(vioutp)]]
} -result {3 {0 1e-09 2e-09} {1e-06 2e-06 -3e-06}}

test waves-1.2 {a bare name finds v(NAME) and i(vNAME)} -body {
    set waves [waves::read $good]
    list [numbers [waves::column $waves p1b]] [numbers [waves::column $waves ioutp]]
} -result {{0 1.8 0.9} {1e-06 2e-06 -3e-06}}

test waves-1.3 {the synthetic writer gives a readable record} -body {
    set path [synthetic::record [file join [temporaryDirectory] record.txt] {1e-6 2e-6} {0 1e-6}]
    set waves [waves::read $path]
    dict get $waves names
} -result {time v(p1b) i(viinp) i(viinn) i(vioutp) i(vioutn) v(vddc) v(vq)}

test waves-2.1 {a missing file fails} -body {
    waves::read [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {waves: no file *absent.txt}

test waves-2.2 {a missing column fails and lists the columns} -body {
    waves::column [waves::read $good] ioutn
} -returnCodes error -match glob -result {waves: no column ioutn in * (columns: time v(p1b) i(vioutp))}

test waves-2.3 {a non-numeric field fails with its line} -body {
    waves::read [write_text garbled.txt " time v(a)\n 0.0 1.0\n 1e-9 1.O\n"]
} -returnCodes error -match glob -result {waves: * line 3, column v(a): '1.O' is not a number}

test waves-2.4 {too few rows fail} -body {
    waves::read [write_text short.txt " time v(a)\n 0.0 1.0\n"]
} -returnCodes error -match glob -result {waves: * has 1 rows, fewer than 2}

test waves-2.5 {a short row fails} -body {
    waves::read [write_text ragged.txt " time v(a) v(b)\n 0.0 1.0 2.0\n 1e-9 1.0\n"]
} -returnCodes error -match glob -result {waves: * line 3 has 2 fields, not 3}

test waves-2.6 {a record without a header fails} -body {
    waves::read [write_text bare.txt " 0.0 1.0\n 1e-9 2.0\n"]
} -returnCodes error -match glob -result {waves: * has no header line of vector names}

test waves-2.7 {an empty file fails} -body {
    waves::read [write_text empty.txt ""]
} -returnCodes error -match glob -result {waves: * is empty}

test waves-2.8 {an ambiguous bare name fails} -body {
    waves::column [waves::read [write_text twin.txt " time v(x) i(x)\n 0 1 2\n 1 1 2\n"]] x
} -returnCodes error -match glob -result {waves: column x is ambiguous *}

# Remove the records
file delete {*}[glob -nocomplain -directory [temporaryDirectory] *.txt]

cleanupTests
