* two levels of subcircuits for the netlist reader

.subckt inner A B VSS
XN1 A B MID VSS sg13_hv_nmos w=1u l=1u ng=1
XR1 MID VSS VSS rppd w=2u l=10u
.ends

.subckt outer IN OUT VDD VSS
XP1 OUT IN VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
XI1 OUT IN VSS inner
XI2 IN OUT VSS inner
.ends

.subckt looped A VSS
XL A VSS looped
.ends

.subckt short A VSS
XI A VSS inner
.ends
