.subckt pfb_testmux OUT0P OUT0N OUT1IP OUT1IN OUT1QP OUT1QN OUT2P OUT2N MUXP MUXN
+ TEST_EN TEST_CH0 TEST_CH1 ENH ENHB VDD VDDH VSS

* SELECT DECODE
XC0A CH0B TEST_CH0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC0B CH0B TEST_CH0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC1A CH1B TEST_CH1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC1B CH1B TEST_CH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSEL0 TEST_EN CH1B CH0B SN0 VDD VSS pfb_testmux_nand3
XSEL1 TEST_EN CH1B TEST_CH0 SN1 VDD VSS pfb_testmux_nand3
XSEL2 TEST_EN TEST_CH1 CH0B SN2 VDD VSS pfb_testmux_nand3
XSEL3 TEST_EN TEST_CH1 TEST_CH0 SN3 VDD VSS pfb_testmux_nand3
XENA ENL TEST_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XENB ENL TEST_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* OVERLAPPED SHIFTER DRIVE
* Both pull-downs of a shifter are on for about a nanosecond at every edge, so neither output floats
* while the other one swings 3.6 V
XOV0 SN0 SL0 SL0B VDD VSS pfb_testmux_overlap
XOV1 SN1 SL1 SL1B VDD VSS pfb_testmux_overlap
XOV2 SN2 SL2 SL2B VDD VSS pfb_testmux_overlap
XOV3 SN3 SL3 SL3B VDD VSS pfb_testmux_overlap
XOVE ENL ENS ENSB VDD VSS pfb_testmux_overlap

* LEVEL SHIFTERS
XLS0 SL0 SL0B GH0 GH0B VDD VDDH VSS pfb_testmux_shift
XLS1 SL1 SL1B GH1 GH1B VDD VDDH VSS pfb_testmux_shift
XLS2 SL2 SL2B GH2 GH2B VDD VDDH VSS pfb_testmux_shift
XLS3 SL3 SL3B GH3 GH3B VDD VDDH VSS pfb_testmux_shift
* Twice the pull-down, so that ENH still falls within about 15 ns at ss_cold with its extra capacitor
XLSE ENS ENSB ENH ENHB VDD VDDH VSS pfb_testmux_shift wswitch=8u wcascode=16u
* ENH must rise slower than about 0.4 V/ns at ff_hot: faster, its edge couples through the gate-drain
* capacitance of the buffer's reference switch (XNE) and lifts that switch's floating drain above VDDH
XCEN ENH VSS cap_cmim w=20u l=20u

* PASS GATES
* Thick oxide: the gate swings to VDDH (up to 3.63 V). 2 um keeps the load on each output under 3 fF.
XM0P OUT0P  GH0 MUXP VSS sg13_hv_nmos w=2u l=0.45u
XM1P OUT1IP GH1 MUXP VSS sg13_hv_nmos w=2u l=0.45u
XM2P OUT1QP GH2 MUXP VSS sg13_hv_nmos w=2u l=0.45u
XM3P OUT2P  GH3 MUXP VSS sg13_hv_nmos w=2u l=0.45u
XM0N OUT0N  GH0 MUXN VSS sg13_hv_nmos w=2u l=0.45u
XM1N OUT1IN GH1 MUXN VSS sg13_hv_nmos w=2u l=0.45u
XM2N OUT1QN GH2 MUXN VSS sg13_hv_nmos w=2u l=0.45u
XM3N OUT2N  GH3 MUXN VSS sg13_hv_nmos w=2u l=0.45u

* WIRE ESTIMATES
CWMP MUXP VSS 20f
CWMN MUXN VSS 20f
.ends pfb_testmux

.subckt pfb_testmux_nand3 A B C YB VDD VSS
XP1 YB A VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 YB B VDD VDD sg13_lv_pmos w=1u l=0.13u
XP3 YB C VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 YB A N1  VSS sg13_lv_nmos w=1.5u l=0.13u
XN2 N1 B N2  VSS sg13_lv_nmos w=1.5u l=0.13u
XN3 N2 C VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends pfb_testmux_nand3

.subckt pfb_testmux_overlap AB Y YB VDD VSS
* Y and YB rise fast and fall slowly, so the rising one always leads. Each fall is limited by a long
* NMOS whose gate sits on VDD, so the slow edge does not couple its own large gate onto Y or YB.
XP1 Y  AB VDD VDD sg13_lv_pmos w=2u l=0.13u
XN1 Y  AB N1  VSS sg13_lv_nmos w=0.3u l=0.13u
XL1 N1 VDD VSS VSS sg13_lv_nmos w=0.3u l=3u
XP2 A  AB VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 A  AB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP3 YB A  VDD VDD sg13_lv_pmos w=2u l=0.13u
XN3 YB A  N3  VSS sg13_lv_nmos w=0.3u l=0.13u
XL3 N3 VDD VSS VSS sg13_lv_nmos w=0.3u l=3u
.ends pfb_testmux_overlap

.subckt pfb_testmux_shift IN INB OUT OUTB VDD VDDH VSS params: wswitch=4u wcascode=8u
* Thin-oxide switches under thick-oxide cascodes with their gates on VDD: the switches' fast gate edges
* land on X1 and X2, never more than VDD, and only static gates touch the outputs
XN1 X1   IN  VSS VSS sg13_lv_nmos w={wswitch} l=0.13u ng=2
XN2 X2   INB VSS VSS sg13_lv_nmos w={wswitch} l=0.13u ng=2
XC1 OUTB VDD X1  VSS sg13_hv_nmos w={wcascode} l=0.45u ng=2
XC2 OUT  VDD X2  VSS sg13_hv_nmos w={wcascode} l=0.45u ng=2

* CROSS-COUPLED PAIRS
* The NMOS pair holds the low output at VGS up to VDDH until the other output has fallen below a
* threshold, so the low output is never left to float while the other one swings
XP1 OUTB OUT  VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XP2 OUT  OUTB VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XH1 OUTB OUT  VSS  VSS  sg13_hv_nmos w=1u l=0.45u
XH2 OUT  OUTB VSS  VSS  sg13_hv_nmos w=1u l=0.45u

* EDGE CAPACITORS
* About 200 fF on each output slows its edges and dilutes the gate-drain coupling from the other one
* to under 4 mV beyond the rails at ff_hot
XCO  OUT  VSS cap_cmim w=11.5u l=11.5u
XCOB OUTB VSS cap_cmim w=11.5u l=11.5u
.ends pfb_testmux_shift
