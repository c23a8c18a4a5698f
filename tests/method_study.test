package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source char/method_study.tcl

# compare on one figure each, in ns as the characteriser gives them
proc outside {reference candidate} {
    lindex [study::compare [dict create k $reference] [dict create k $candidate]] 1
}

tcltest::test method_study.inside {0.9 ps and 0.45% apart is inside} -body {
    list [outside 0.2000 0.2009] [outside 0.2009 0.2000]
} -result {0 0}

tcltest::test method_study.outside {1.1 ps and 0.55% apart is outside, in both orders} -body {
    list [outside 0.2000 0.2011] [outside 0.2011 0.2000]
} -result {1 1}

tcltest::test method_study.relative {4.5 ps on 1 ns is inside 0.5%, 5.5 ps is not} -body {
    list [outside 1.0000 1.0045] [outside 1.0000 1.0055]
} -result {0 1}

tcltest::test method_study.worst {the worst share is the largest, whatever the order} -body {
    set reference [dict create a 0.200 b 0.100]
    list [format %.3f [lindex [study::compare $reference [dict create a 0.202 b 0.1005]] 2]] \
        [format %.3f [lindex [study::compare $reference [dict create a 0.2005 b 0.101]] 2]]
} -result {0.010 0.010}

tcltest::test method_study.missing {a candidate that lacks a figure fails} -body {
    study::compare [dict create a 0.2 b 0.1] [dict create a 0.2]
} -returnCodes error -result {candidate has no figure b}

tcltest::test method_study.garbled {a garbled setting stops with its usage} -body {
    catch {exec [info nameofexecutable] char/method_study.tcl -corner ss -reference garbled rh_inv_1 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {2 {method_study: setting 'garbled' is not NAME=OPTIONS@STEPS}}

tcltest::cleanupTests
