# drains of S and CO 1.995 um apart; must fail RH.OUT.1
set outputs {S CO 1.995}
