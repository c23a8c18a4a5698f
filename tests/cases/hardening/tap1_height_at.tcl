# substrate band exactly 0.30 um high; must pass
set band_vss {-0.15 0.15}
