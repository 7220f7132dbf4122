.subckt ota VDD VSS INP INN OUT IBIAS
* inp non-inverting

* bias diode and tail
xm10 IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=5u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
xm5 tail IBIAS VSS VSS sg13_hv_nmos w=5u l=5u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* input pair, cross-quad
* 200 um2 a side in weak inversion for about 1 mV offset sigma
xm1a load INN tail VSS sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm1b load INN tail VSS sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm2a stage INP tail VSS sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xm2b stage INP tail VSS sg13_hv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* mirror load
* narrow and long to keep its gm, and so its share of the offset, low
xm3 load load VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm4 stage load VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* second stage
* xm6 is kept near weak inversion: a self-biased user moves IBIAS with OUT, and the high gm/id of xm6 keeps that inner loop weak
xm6 OUT stage VDD VDD sg13_hv_pmos w=16u l=4u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xm7 OUT IBIAS VSS VSS sg13_hv_nmos w=10u l=5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* miller compensation
* sized for 0.8 pF of gate load on out at unity feedback and the routing of the drawn core, which cost the ptat loop about 12 degrees
xrz stage zero VSS rppd w=0.5u l=1500u
xcc zero OUT cap_cmim w=43u l=43u

.ends ota
