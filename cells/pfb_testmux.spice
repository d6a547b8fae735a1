* Test-path channel select: one of the four outputs per side onto MUXP and MUXN, thick-oxide pass gates on VDDH.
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
* Both pull-downs of a shifter are on for a moment at every edge, so neither output floats while the
* other one swings 3.6 V; a floating output was coupled 0.4 V below ground at ff_hot
XOV0 SN0 SL0 SL0B VDD VSS pfb_testmux_overlap
XOV1 SN1 SL1 SL1B VDD VSS pfb_testmux_overlap
XOV2 SN2 SL2 SL2B VDD VSS pfb_testmux_overlap
XOV3 SN3 SL3 SL3B VDD VSS pfb_testmux_overlap
XOVE ENL ENS ENSB VDD VSS pfb_testmux_overlap

* LEVEL SHIFTERS
XLS0 SL0 SL0B GH0 GH0B VDDH VSS pfb_testmux_shift
XLS1 SL1 SL1B GH1 GH1B VDDH VSS pfb_testmux_shift
XLS2 SL2 SL2B GH2 GH2B VDDH VSS pfb_testmux_shift
XLS3 SL3 SL3B GH3 GH3B VDDH VSS pfb_testmux_shift
XLSE ENS ENSB ENH ENHB VDDH VSS pfb_testmux_shift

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
* Y and YB rise fast and fall slowly (weak long NMOS), so the rising one always leads
XP1 Y  AB VDD VDD sg13_lv_pmos w=2u l=0.13u
XN1 Y  AB VSS VSS sg13_lv_nmos w=0.3u l=1u
XP2 A  AB VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 A  AB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP3 YB A  VDD VDD sg13_lv_pmos w=2u l=0.13u
XN3 YB A  VSS VSS sg13_lv_nmos w=0.3u l=1u
.ends pfb_testmux_overlap

.subckt pfb_testmux_shift IN INB OUT OUTB VDDH VSS
* Pull-downs driven from 1.2 V logic must beat the cross-coupled pair at ss_cold and hold the low output
* against the coupling of the other one, so they are 8 times wider
XN1 OUTB IN  VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XN2 OUT  INB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XP1 OUTB OUT  VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XP2 OUT  OUTB VDDH VDDH sg13_hv_pmos w=1u l=0.45u
.ends pfb_testmux_shift
