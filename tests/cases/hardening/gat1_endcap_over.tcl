# a gate whose GatPoly runs 0.175 um past Activ, 0.005 um short of the endcap; must fail RH.GAT.1
set endcap 0.175
