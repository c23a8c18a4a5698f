# a gate that jogs by 0.05 um over the NMOS Activ; must fail RH.GAT.1
set gate_bend 1
