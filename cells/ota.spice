.subckt ota VDD VSS INP INN OUT IBIAS
* inp is the non-inverting input

* bias diode and tail
xm10 IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=5u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
xm5 tail IBIAS VSS VSS sg13_hv_nmos w=5u l=5u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* input pair, cross-quad
* 400 um2 of gate for about 0.7 mV sigma, in weak inversion
xm1a load INN tail VSS sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm1b load INN tail VSS sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm2a stage INP tail VSS sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm2b stage INP tail VSS sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* mirror load
* narrow and long to keep its gm, and so its share of the offset, low
xm3 load load VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm4 stage load VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* second stage
xm6 OUT stage VDD VDD sg13_hv_pmos w=8u l=10u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xm7 OUT IBIAS VSS VSS sg13_hv_nmos w=10u l=5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* miller compensation
xrz stage zero VSS rppd w=0.5u l=500u
xcc zero OUT cap_cmim w=20u l=20u

xcw1 IBIAS VSS cparasitic c=3f
xcw2 stage VSS cparasitic c=2f
.ends ota
