* ss_cmp comparator

.subckt ss_cmp INP INN OUT EN IBIAS VCAS VDD VDDL VSS

* bias input and tail leg
XNB IBIAS IBIAS VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XNTT XA IBIAS VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XNTM XM IBIAS VSS VSS sg13_hv_nmos w=20u l=10u ng=8
XNTS XA EN XM VSS sg13_hv_nmos w=1u l=0.6u ng=1
XNTC PB VCAS XA VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPB PB PB VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XPT S PB VDD VDD sg13_hv_pmos w=16u l=2u ng=8

* input pair and loads
XM1 D1 INP S VDD sg13_hv_pmos w=40u l=1u ng=8
XM2 D2 INN S VDD sg13_hv_pmos w=40u l=1u ng=8
XN1 D1 D1 VSS VSS sg13_hv_nmos w=4u l=8u ng=2
XN2 D2 D1 VSS VSS sg13_hv_nmos w=4u l=8u ng=2

* second stage on VDDL
XNLM XL IBIAS VSS VSS sg13_hv_nmos w=10u l=10u ng=4
XNLS PL EN XL VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPL PL PL VDDL VDDL sg13_hv_pmos w=1u l=2u ng=1
XP2 O2 PL VDDL VDDL sg13_hv_pmos w=1u l=2u ng=1
XN5 O2 D2 XC VSS sg13_hv_nmos w=1u l=1u ng=1
XN5S XC EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPU O2 EN VDDL VDDL sg13_hv_pmos w=0.5u l=0.5u ng=1

* output inverter
XPO OUT O2 VDDL VDDL sg13_hv_pmos w=1u l=0.5u ng=1
XNO OUT O2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

.ends
