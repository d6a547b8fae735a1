.subckt pfb_testmux OUT0P OUT0N OUT1IP OUT1IN OUT1QP OUT1QN OUT2P OUT2N MUXP MUXN
+ TEST_EN TEST_CH0 TEST_CH1 ENH ENHB VDD VDDH VSS

* SELECT DECODE
XC0A CH0B TEST_CH0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC0B CH0B TEST_CH0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC1A CH1B TEST_CH1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC1B CH1B TEST_CH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSEL0 TEND CH1B CH0B SN0 VDD VSS pfb_testmux_nand3
XSEL1 TEND CH1B TEST_CH0 SN1 VDD VSS pfb_testmux_nand3
XSEL2 TEND TEST_CH1 CH0B SN2 VDD VSS pfb_testmux_nand3
XSEL3 TEND TEST_CH1 TEST_CH0 SN3 VDD VSS pfb_testmux_nand3
XSL0P SL0 SN0 VDD VDD sg13_lv_pmos w=2u l=0.13u
XSL0N SL0 SN0 VSS VSS sg13_lv_nmos w=2u l=0.13u
XSL1P SL1 SN1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XSL1N SL1 SN1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XSL2P SL2 SN2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XSL2N SL2 SN2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XSL3P SL3 SN3 VDD VDD sg13_lv_pmos w=2u l=0.13u
XSL3N SL3 SN3 VSS VSS sg13_lv_nmos w=2u l=0.13u

* ENABLE
XENA ENL TEST_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XENB ENL TEST_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XE1P EN1 ENL VDD VDD sg13_lv_pmos w=1u l=0.13u
XE1N EN1 ENL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* TEND rises 1.6 ns late at ff_hot and 3 ns late at ss_hot, so a mux gate never moves MUXP or MUXN
* before ENH has started to rise and to release the buffer's parked nodes
XEDP TEND ENL VDD VDD sg13_lv_pmos w=0.5u l=1u
XEDN TEND ENL VSS VSS sg13_lv_nmos w=1u l=0.13u
XEDC TEND VSS cap_cmim w=4u l=4u
XE2P EN2 TEND VDD VDD sg13_lv_pmos w=1u l=0.13u
XE2N EN2 TEND VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* ENH is released through the source of its pull-down. ENS is lifted by a follower on the pin itself
* before XEDL lets go, so the first move of ENH at every enable is upward, never a dip below VSS.
XEFL VDD TEST_EN ENS VSS sg13_lv_nmos w=2u l=0.13u
XEDL ENS EN2 VSS VSS sg13_lv_nmos w=2u l=0.13u

* LEVEL SHIFTERS
XLS0 SL0 SL0 GH0 GH0B VDD VDDH VSS pfb_testmux_shift
XLS1 SL1 SL1 GH1 GH1B VDD VDDH VSS pfb_testmux_shift
XLS2 SL2 SL2 GH2 GH2B VDD VDDH VSS pfb_testmux_shift
XLS3 SL3 SL3 GH3 GH3B VDD VDDH VSS pfb_testmux_shift
* Twice the pull-down for the buffer's gate load
XLSE EN1 ENS ENH ENHB VDD VDDH VSS pfb_testmux_shift wpull=16u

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

.subckt pfb_testmux_shift IN SRC OUT OUTB VDD VDDH VSS params: wpull=8u
* Every thick-oxide device sits under a cascode with its gate on VDD, so none of them ever has VSS on
* one terminal and VDDH on another. OUT draws current from VDDH only while it is high.

* OUT PULL-UP
* 20 to 60 uA into the diode while IN is high (ss_hot to ff_hot), four times that out of the mirror
XNR XR IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCR G VDD XR VSS sg13_hv_nmos w=1u l=0.45u
XPD G G VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XPM Q G VDDH VDDH sg13_hv_pmos w=4u l=0.45u
* Well on its own source: no body effect, so Q never has to climb far above VDD to pass current
XKM OUT VDD Q Q sg13_hv_pmos w=4u l=0.45u

* OUT PULL-DOWN
* The source is the driver's output (SRC): OUT is held through the cascode while SRC is low and let go
* as SRC rises, so the release lifts OUT instead of coupling it below VSS
XCD OUT VDD SRC VSS sg13_hv_nmos w={wpull} l=0.45u

* OUTB
XNB X1 IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XCB OUTB VDD X1 VSS sg13_hv_nmos w=2u l=0.45u
XPB QB Q VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XKB OUTB VDD QB VDDH sg13_hv_pmos w=1u l=0.45u
.ends pfb_testmux_shift
