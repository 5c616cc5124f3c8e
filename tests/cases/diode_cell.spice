* a bias diode of two hv PMOS units in series, the upper one as the extractor may write it
.subckt biascell vdd ibias
Xtop mid ibias vdd vdd sg13_hv_pmos w=2u l=10u
Xbottom ibias__piece1 ibias mid vdd sg13_hv_pmos w=2u l=10u
Rpiece ibias ibias__piece1 10
.ends biascell
