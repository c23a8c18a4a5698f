# Hardening rules of the rh library. Read by rules/read.tcl, for the row
# template and the add-on DRC deck alike. Lengths are in um.

rule RH.TAP.1 {
    min_height 0.30
    kit {Most kit cells draw such a band, but no kit rule asks for one, and LU.b allows 20 um from NMOS Activ to a tie.}
    reason {A substrate tie band under VSS, continuous over the full width with Activ at least 0.30 um high everywhere, cannot be interrupted by any cell of a row, so the PWell is tied along the whole row. The value is the height of the kit's own band, because a band of any other height does not abut every kit cell.}
}

rule RH.TAP.2 {
    min_height 0.30
    kit {As for RH.TAP.1. LU.a allows 20 um from PMOS Activ to a tie.}
    reason {A well tie band under VDD, continuous over the full width with Activ at least 0.30 um high everywhere, ties the NWell along the whole row in the same way.}
}

rule RH.TAP.3 {
    contacts_per_site 1
    kit {No kit rule asks for a contact in every site.}
    reason {The bands stay low in resistance when cells of any width abut.}
}

rule RH.TAP.4 {
    nmos_distance 1.0
    pmos_distance 1.6
    kit {LU.a and LU.b allow 20 um to a tie.}
    reason {Every NMOS Activ lies within 1.0 um of the substrate tie band and every PMOS Activ within 1.6 um of the well tie band. This bounds the PWell and NWell resistance that the current of a strike sees, which keeps the well potential from collapsing under a strike.}
}

rule RH.NW.1 {
    space 0.62
    kit {NW.d asks for 0.31 um from N+ Activ to NWell.}
    reason {The wider space widens the base of the lateral npn of the parasitic thyristor, which lowers its gain and raises its holding current against single-event latch-up.}
}

rule RH.GAT.1 {
    endcap 0.18
    kit {Gat.g allows bent gates, and Gat.c asks for a 0.18 um endcap.}
    reason {Every gate is a rectangle whose GatPoly runs straight across Activ with the endcap on both sides, because a bent gate has an ill-defined width in extraction and in the models.}
}

rule RH.OUT.1 {
    space 2.0
    kit {No kit rule.}
    reason {Activ of the S-stage nets (S, SN) lies at least 2.0 um from Activ of the CO-stage nets (CO, CON), so that the charge of one strike is not collected by both output stages.}
}
