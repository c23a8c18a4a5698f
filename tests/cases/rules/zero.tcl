# RH.NW.1 with a value of zero, just past the positive limit; reading it must fail
rule RH.NW.1 {
    space 0
    kit {NW.d}
    reason {test}
}
