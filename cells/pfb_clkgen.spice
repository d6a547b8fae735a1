* Two-phase non-overlapping clock generator: PHI1 while CLK is high, PHI2 while CLK is low.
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
* Four long-channel inverters in each feedback path set the non-overlap gap. It doubles from ff_hot to
* ss_hot, which is all the 0.3 to 0.6 ns window allows, so L = 0.28 um puts it at 0.31 ns and 0.6 ns.
XG11 G1A A1  VDD VDD sg13_lv_pmos w=0.6u l=0.28u
XG12 G1A A1  VSS VSS sg13_lv_nmos w=0.3u l=0.28u
XG13 G1B G1A VDD VDD sg13_lv_pmos w=0.6u l=0.28u
XG14 G1B G1A VSS VSS sg13_lv_nmos w=0.3u l=0.28u
XG15 G1C G1B VDD VDD sg13_lv_pmos w=0.6u l=0.28u
XG16 G1C G1B VSS VSS sg13_lv_nmos w=0.3u l=0.28u
XG17 F1  G1C VDD VDD sg13_lv_pmos w=0.6u l=0.28u
XG18 F1  G1C VSS VSS sg13_lv_nmos w=0.3u l=0.28u
XG21 G2A A2  VDD VDD sg13_lv_pmos w=0.6u l=0.28u
XG22 G2A A2  VSS VSS sg13_lv_nmos w=0.3u l=0.28u
XG23 G2B G2A VDD VDD sg13_lv_pmos w=0.6u l=0.28u
XG24 G2B G2A VSS VSS sg13_lv_nmos w=0.3u l=0.28u
XG25 G2C G2B VDD VDD sg13_lv_pmos w=0.6u l=0.28u
XG26 G2C G2B VSS VSS sg13_lv_nmos w=0.3u l=0.28u
XG27 F2  G2C VDD VDD sg13_lv_pmos w=0.6u l=0.28u
XG28 F2  G2C VSS VSS sg13_lv_nmos w=0.3u l=0.28u

* OUTPUT BUFFERS
* Taper of 4 to the 26 bootstrap gates, the line drivers and the sequencer clocks (about 0.5 pF)
XB11 P1A A1  VDD VDD sg13_lv_pmos w=2u l=0.13u
XB12 P1A A1  VSS VSS sg13_lv_nmos w=1u l=0.13u
XB13 P1B P1A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XB14 P1B P1A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XB15 P1C P1B VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16
XB16 P1C P1B VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XB17 PHI1 P1C VDD VDD sg13_lv_pmos w=96u l=0.13u ng=48
XB18 PHI1 P1C VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24
XB21 P2A A2  VDD VDD sg13_lv_pmos w=2u l=0.13u
XB22 P2A A2  VSS VSS sg13_lv_nmos w=1u l=0.13u
XB23 P2B P2A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XB24 P2B P2A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XB25 P2C P2B VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16
XB26 P2C P2B VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XB27 PHI2 P2C VDD VDD sg13_lv_pmos w=96u l=0.13u ng=48
XB28 PHI2 P2C VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24
.ends pfb_clkgen
