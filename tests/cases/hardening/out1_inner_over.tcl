# drains of the inner nets SN and CON 1.995 um apart; must fail RH.OUT.1
set outputs {SN CON 1.995}
