# RH.NW.1 twice; loading must fail
rule RH.NW.1 {space 0.62 kit {NW.d} reason {first}}
rule RH.NW.1 {space 0.70 kit {NW.d} reason {second}}
