.subckt srlatch VDDD VSS S R Q QB

* inverse of set
xm1 set_bar S VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2 set_bar S VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* q = not (r and not s, or qb)
* one complex gate keeps the reset path at one stage, because every stage adds vddd-dependent delay to the period
xm3 Q R q_low VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm4 q_low set_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm5 Q QB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm6 q_high R VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm7 q_high set_bar VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm8 Q QB q_high VDDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* qb = not (s or q)
xm9 QB S VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm10 QB Q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm11 qb_high S VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm12 QB Q qb_high VDDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

.ends srlatch
