* Branch 0 half A on both sides, with unnamed nets and wiring capacitors as Magic writes them
.subckt slice VINP VINN GP0 GP4 GN0 GN4 P1 AP AN VSS
X0 VINP GP0 t0ap VSS sg13_lv_nmos w=0.5u l=0.13u
X1 VINP GP4 net_4_1 VSS sg13_lv_nmos w=1.5u l=0.13u
X2 net_4_2 GP4 VINP VSS sg13_lv_nmos w=1.5u l=0.13u
X3 VINN GN0 t0an VSS sg13_lv_nmos w=0.5u l=0.13u
X4 VINN GN4 net_4_3 VSS sg13_lv_nmos w=3u l=0.13u
X5 VINP GP0 VINP VSS sg13_lv_nmos w=19.5u l=0.13u
X6 t0ap P1 AP VSS sg13_lv_nmos w=0.5u l=0.13u
X7 AP P1 net_4_1 VSS sg13_lv_nmos w=1.5u l=0.13u
X8 net_4_2 P1 AP VSS sg13_lv_nmos w=1.5u l=0.13u
X9 t0an P1 AN VSS sg13_lv_nmos w=0.5u l=0.13u
X10 net_4_3 P1 AN VSS sg13_lv_nmos w=3u l=0.13u
X11 t0ap VSS cap_cmim l=4.03u w=4.03u
X12 net_4_1 VSS cap_cmim l=4.03u w=4.03u m=3
X13 net_4_2 VSS cap_cmim l=4.03u w=4.03u
X14 net_4_2 VSS cap_cmim l=4.03u w=4.03u
X15 net_4_2 VSS cap_cmim l=4.03u w=4.03u
X16 t0an VSS cap_cmim l=4.03u w=4.03u
X17 net_4_3 VSS cap_cmim l=4.03u w=4.03u m=6
X18 VSS VSS cap_cmim l=4.03u w=4.03u
Cw0 VSS t0ap 3.3e-15
Cw1 t0ap VINP 5.7e-17
Cw2 t0ap AP 5.72e-17
Cw3 GP4 net_4_1 2.35e-17
Cw4 net_4_1 VSS 4.5f
Cw5 AP VSS 2.06e-14
Cw6 AP P1 1.2e-15
Cw7 AP AN 2.5e-15
Cw8 net_4_3 t0an 1e-16
Cw9 AN VSS 2.06e-14
.ends slice

.subckt case_top VINP VINN GP0 GP4 GN0 GN4 P1L VSS
XS0 VINP VINN GP0 GP4 GN0 GN4 P1L Z0AP Z0AN VSS slice
CWP Z0AP VSS 10f
CWO OUT0P VSS 15f
.ends case_top
