# RH.NW.1 with a value that is not a number; loading must fail
rule RH.NW.1 {
    space 0.6z
    kit {NW.d}
    reason {test}
}
