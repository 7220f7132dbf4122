.subckt comparator VDD VDDD VSS INP INN OUT ITAIL ILOAD

* tail, x5 from the itail diode
* long l and no cascode, because the tail keeps only 0.2 v at 1.62 v and -25 c
xm1 ITAIL ITAIL VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm2 tail ITAIL VDD VDD sg13_hv_pmos w=10u l=8u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* input pair
* bulk on the common source, so the pair does not move with vdd
xm3 mirror INP tail tail sg13_hv_pmos w=8u l=1.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xm4 stage INN tail tail sg13_hv_pmos w=8u l=1.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* mirror load
* narrow mirror with a high vdsat lets the stage node rise before the crossing, which shortens the delay
* 1 um wide: the mirror output keeps 12 mV of saturation where the comparator decides at fast_hot (3 mV at
* 1.5 um, -10 mV at 3 um), and the offset, near 1/l in strong inversion, does not grow
xm5 mirror mirror VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm6 stage mirror VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* gain stage on vddd, x2 load from the iload diode
xm7 ILOAD ILOAD VDDD VDDD sg13_hv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm8 gain ILOAD VDDD VDDD sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* small gate keeps the stage node light, which sets the delay
xm9 gain stage VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u

* output inverter
xm10 OUT gain VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm11 OUT gain VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* wire loads
xcw1 ITAIL VSS cparasitic c=5f
xcw2 ILOAD VSS cparasitic c=5f
xcw3 tail VSS cparasitic c=2f
xcw4 stage VSS cparasitic c=2f

.ends comparator
