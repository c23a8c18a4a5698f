# RH.NW.1 without its reason; loading must fail
rule RH.NW.1 {space 0.62 kit {NW.d}}
