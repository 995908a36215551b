* ss_delay release-delay cell

.subckt ss_delay CHG FULL EMPTY IBIAS VDDL VSS

* bias copy, charging current and the CHG inverter
XNB IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=8u ng=1
XNC PD IBIAS VSS VSS sg13_hv_nmos w=5u l=8u ng=1
XPD PD PD VDDL VDDL sg13_hv_pmos w=2u l=8u ng=1
XPC CAP PD VDDL VDDL sg13_hv_pmos w=2u l=8u ng=1
XPI CHGB CHG VDDL VDDL sg13_hv_pmos w=0.5u l=0.5u ng=1
XNI CHGB CHG VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

* capacitor and its discharge switch
XC CAP VSS cap_cmim w=15u l=15u
XND CAP CHGB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* FULL from a Schmitt inverter on the capacitor
XP1 PX CAP VDDL VDDL sg13_hv_pmos w=0.5u l=0.5u ng=1
XP2 SO CAP PX VDDL sg13_hv_pmos w=0.5u l=0.5u ng=1
XP3 PX SO VSS VDDL sg13_hv_pmos w=0.5u l=0.5u ng=1
XN1 SO CAP NX VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XN2 NX CAP VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XN3 NX SO VDDL VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPF FULL SO VDDL VDDL sg13_hv_pmos w=0.5u l=0.5u ng=1
XNF FULL SO VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

* EMPTY from a ratioed inverter whose threshold sits near the NMOS threshold, buffered twice. The
* capacitor on DE spreads its edge over several time steps, because the bare node swings rail to rail
* for a few mV of CAP and the simulator stepped across it into a false state.
XNE DE CAP VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2
XPE DE CAP VDDL VDDL sg13_hv_pmos w=0.3u l=40u ng=1
XCE DE VSS cap_cmim w=6u l=6u
XPB1 EB DE VDDL VDDL sg13_hv_pmos w=0.5u l=0.5u ng=1
XNB1 EB DE VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XPB2 EMPTY EB VDDL VDDL sg13_hv_pmos w=0.5u l=0.5u ng=1
XNB2 EMPTY EB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

.ends
