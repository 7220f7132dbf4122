azotick core loop gain, the core loaded by the inputs of the oscillator and comparators

rsupply supply vdd 10
xdut vdd 0 vh vl ichg idis itailh itaill iloadh iloadl core

* next-stage inputs: charge, tail and load bias diodes, and the sink reference leg
xcharge ichg ichg vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtailh itailh itailh vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtaill itaill itaill vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsink idis idis 0 0 sg13_hv_nmos w=10u l=20u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xloadh iloadh iloadh vddd vddd sg13_hv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xloadl iloadl iloadl vddd vddd sg13_hv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* threshold loads: comparator and ready-detector gates with their routes
xvh vh 0 cparasitic c=0.2p
xvl vl 0 cparasitic c=0.1p
.options method=gear reltol=5e-5 abstol=1e-13 chgtol=1e-16
.end
