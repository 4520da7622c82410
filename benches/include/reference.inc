* REFERENCE SINK
Vfeed feed 0 3.3
Ifeed feed nsink 10u
XMsd nsink nsink 0 0 sg13_hv_nmos w=20u l=4u ng=2 ad=3.4p as=6.8p pd=21.4u ps=42.7u
XMso sink1 nsink 0 0 sg13_hv_nmos w=20u l=4u ng=2 ad=3.4p as=6.8p pd=21.4u ps=42.7u
Vcascode cascode 0 1.5
XMsc ibias cascode sink1 0 sg13_hv_nmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=21.4u ps=42.7u
Cpad ibias 0 1p
