# RH.NW.1 with the smallest positive value the template could draw; reading it must pass
rule RH.NW.1 {
    space 0.005
    kit {NW.d}
    reason {test}
}
