* rated sizes at and just past each limit

.subckt at_limit A B VSS VDD
XN1 A B VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
XP1 A B VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
.ends

.subckt short_nmos A B VSS VDD
XN1 A B VSS VSS sg13_hv_nmos w=1u l=0.59u ng=1
.ends

.subckt short_pmos A B VSS VDD
XP1 A B VDD VDD sg13_hv_pmos w=1u l=0.49u ng=1
.ends

.subckt wide_finger A B VSS VDD
XP1 A B VDD VDD sg13_hv_pmos w=20.2u l=1u ng=2
.ends

.subckt narrow_finger A B VSS VDD
XN1 A B VSS VSS sg13_hv_nmos w=0.58u l=1u ng=2
.ends

.subckt with_m A B VSS VDD
XN1 A B VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=2
.ends

.subckt garbled A B VSS VDD
XN1 A B VSS VSS sg13_hv_nmos w=1q l=1u ng=1
.ends

.subckt no_length A B VSS VDD
XN1 A B VSS VSS sg13_hv_nmos w=1u ng=1
.ends

.subckt ideal A B VSS VDD
R1 A B 1k
.ends
