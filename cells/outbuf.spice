.subckt outbuf VDDD VSS IN OUT

* small first stage to keep the latch load light
xm1 middle IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2 middle IN VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* output stage for one stdcell input and 50 ff of route
xm3 OUT middle VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm4 OUT middle VDDD VDDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

.ends outbuf
