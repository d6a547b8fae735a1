.subckt pfb_clkgen CLK PHI1 PHI2 VDD VSS

* INPUT BUFFER
XI1 CB  CLK VDD VDD sg13_lv_pmos w=4u l=0.13u
XI2 CB  CLK VSS VSS sg13_lv_nmos w=2u l=0.13u
XI3 CT  CB  VDD VDD sg13_lv_pmos w=4u l=0.13u
XI4 CT  CB  VSS VSS sg13_lv_nmos w=2u l=0.13u

* CROSS-COUPLED NOR PAIR
* A1 = NOR(CB, F2), A2 = NOR(CT, F1)
* The feedback input sits at the supply end: at the output end the clock edge coupled into F1 and F2
* and took them 0.4 V below ground at ff_hot
XA11 A1M F2  VDD VDD sg13_lv_pmos w=4u l=0.13u
XA12 A1  CB  A1M VDD sg13_lv_pmos w=4u l=0.13u
XA13 A1  CB  VSS VSS sg13_lv_nmos w=1u l=0.13u
XA14 A1  F2  VSS VSS sg13_lv_nmos w=1u l=0.13u
XA21 A2M F1  VDD VDD sg13_lv_pmos w=4u l=0.13u
XA22 A2  CT  A2M VDD sg13_lv_pmos w=4u l=0.13u
XA23 A2  CT  VSS VSS sg13_lv_nmos w=1u l=0.13u
XA24 A2  F1  VSS VSS sg13_lv_nmos w=1u l=0.13u

* GAP DELAY
* Most of the gap is an rppd and MOS-gate RC, because gate delay alone doubles from ff_hot to the slow
* corners. Rppd moves 10 % with the passives, and the gate capacitance moves against the devices (thicker
* oxide at ss), so the gap spreads by about 1.65 over every corner.
* 4 um up: the driver resistance stays small against the 5 kohm resistor
XD11 D1 A1 VDD VDD sg13_lv_pmos w=4u l=0.13u
XD12 D1 A1 VSS VSS sg13_lv_nmos w=2u l=0.13u
* about 5 kohm, for a gap of 0.4 ns at tt
XR1  D1 X1 VSS rppd w=0.5u l=9.5u
* both polarities, so the capacitance stays up across the swing
XC11 VSS X1 VSS VSS sg13_lv_nmos w=2u l=1u
XC12 VDD X1 VDD VDD sg13_lv_pmos w=2u l=1u
XE11 F1 X1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XE12 F1 X1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XD21 D2 A2 VDD VDD sg13_lv_pmos w=4u l=0.13u
XD22 D2 A2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XR2  D2 X2 VSS rppd w=0.5u l=9.5u
XC21 VSS X2 VSS VSS sg13_lv_nmos w=2u l=1u
XC22 VDD X2 VDD VDD sg13_lv_pmos w=2u l=1u
XE21 F2 X2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XE22 F2 X2 VSS VSS sg13_lv_nmos w=1u l=0.13u

* OUTPUT BUFFERS
* The delay chains start ahead of the buffers, so the two buffers must have equal delay on unequal loads.
* PHI1 carries about 0.92 pF (26 bootstrap enable gates, three line drivers, 12 registers) and tapers by 4.
XB11 P1A A1  VDD VDD sg13_lv_pmos w=2u l=0.13u
XB12 P1A A1  VSS VSS sg13_lv_nmos w=1u l=0.13u
XB13 P1B P1A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XB14 P1B P1A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XB15 P1C P1B VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16
XB16 P1C P1B VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XB17 PHI1 P1C VDD VDD sg13_lv_pmos w=96u l=0.13u ng=48
XB18 PHI1 P1C VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24
* PHI2 carries about 0.13 pF (three line drivers, 18 registers). The third stage is small, so its fanout
* of 12 into the last stage makes up the delay of the PHI1 buffer, and PHI2 keeps a sharp edge.
XB21 P2A A2  VDD VDD sg13_lv_pmos w=2u l=0.13u
XB22 P2A A2  VSS VSS sg13_lv_nmos w=1u l=0.13u
XB23 P2B P2A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XB24 P2B P2A VSS VSS sg13_lv_nmos w=2u l=0.13u
XB25 P2C P2B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XB26 P2C P2B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XB27 PHI2 P2C VDD VDD sg13_lv_pmos w=96u l=0.13u ng=48
XB28 PHI2 P2C VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24
.ends pfb_clkgen
