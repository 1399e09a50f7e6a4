package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas centroid.tcl]
set cases [file join $root tests cases]

# KNOWN ANSWERS
# The cases are written by hand in the format of Magic's .ext files.
# Each case holds two pair rows of one A and one B finger between dummies (0.79 um pitch) and two
# mirror rows (4.29 um pitch), in the 5 nm unit of the scale line.
test centroid-1 {rows crossed as A B over B A share their centroids} -body {
    centroid::check [file join $cases centroid_match.txt]
} -result {}

test centroid-2 {the centroids in nm, from the scale line} -body {
    lassign [centroid::parse [file join $cases centroid_match.txt]] unit devices
    set pair [centroid::measure $devices $unit pair]
    set mirror [centroid::measure $devices $unit mirror]
    list $unit [dict get $pair a_x] [dict get $pair b_x] [dict get $pair a_y] \
        [dict get $mirror a_x] [dict get $mirror fingers_a] [dict get $mirror rows]
} -result {5.0 1185.0 1185.0 -3230.0 6435.0 2 2}

test centroid-3 {the lower pair row in the upper row's order puts A one finger from B} -body {
    centroid::check [file join $cases centroid_off.txt]
} -result {{pair: centroids 790.0 nm apart in x}}

test centroid-4 {a row that ends in an active finger} -body {
    centroid::check [file join $cases centroid_bare.txt]
} -result {{pair: 1 of 2 rows lack a dummy at an end}}

test centroid-5 {a missing extraction fails} -body {
    centroid::check [file join $cases centroid_none.txt]
} -returnCodes error -match glob -result {*no extraction file*}

test centroid-6 {a garbled device line fails} -body {
    centroid::check [file join $cases centroid_garbled.txt]
} -returnCodes error -match glob -result {*line 5: garbled device position*}

# DRAWN OP-AMP
# The op-amp is drawn afresh by batch Magic in a temporary folder, flattened and extracted.
test centroid-7 {the drawn pair and mirror share their centroids and end in dummies} -setup {
    set folder [makeDirectory centroid_drawn]
} -body {
    centroid::check [centroid::extract [file join $root layout] $folder]
} -cleanup {
    removeDirectory centroid_drawn
} -result {}

test centroid-8 {the planted finger swap moves the pair's centroids apart} -setup {
    set folder [makeDirectory centroid_swapped]
    file copy [file join $root layout] [file join $folder layout]
    exec patch -s -p1 -d $folder -i [file join $root tests faults pair_fingers_swapped.patch]
} -body {
    centroid::check [centroid::extract [file join $folder layout] $folder]
} -cleanup {
    removeDirectory centroid_swapped
} -match glob -result {{pair: centroids * nm apart in x}}

cleanupTests
