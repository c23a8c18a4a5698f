# drains of S and CO exactly 2.0 um apart; must pass
set outputs {S CO 2.0}
