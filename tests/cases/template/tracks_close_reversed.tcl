# as tracks_close with the nets listed and placed the other way round
set track_vias {{Q 2 0.30} {Q 2 0.70} {P 2 1.195} {P 2 1.595}}
