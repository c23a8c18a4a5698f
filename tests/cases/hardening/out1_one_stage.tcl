# two S-stage drains 1.995 um apart and no CO-stage net; RH.OUT.1 does not apply
set outputs {S SN 1.995}
