.subckt pfb_boostdrv EN WIN LINE KICK VCM VDD VSS

* ENABLE GATE
* ONB = NAND(EN, WIN)
XNA1 ONB EN  VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XNA2 ONB WIN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XNA3 ONB EN  NX  VSS sg13_lv_nmos w=8u l=0.13u ng=4
XNA4 NX  WIN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XON1 ON  ONB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
XON2 ON  ONB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4

* KICK TIMING
* Self-timed from the line itself: the pull-up is released once LINE has crossed about 0.7 VDD and two
* more stages have passed, whatever the line load, and only then does the kick start
XDL1 DL1 LINE VDD VDD sg13_lv_pmos w=2u l=0.13u
XDL2 DL1 LINE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDL3 DL2 DL1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XDL4 DL2 DL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDL5 DLB DL2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XDL6 DLB DL2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XDL7 DL  DLB VDD VDD sg13_lv_pmos w=2u l=0.13u
XDL8 DL  DLB VSS VSS sg13_lv_nmos w=1u l=0.13u

* PULL-UP PULSE
* PUB = NAND(ON, DLB) is low only between ON and the kick. PUD follows the pull-up's own gate PG through
* an inverter with a high threshold, so the kick waits until PG is nearly back at VDD.
XPU1 PUB ON  VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12
XPU2 PUB DLB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12
XPU3 PUB ON  PX  VSS sg13_lv_nmos w=12u l=0.13u ng=6
XPU4 PX  DLB VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XPD1 PDB PG  VDD VDD sg13_lv_pmos w=2u l=0.13u
XPD2 PDB PG  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPD3 PUD PDB VDD VDD sg13_lv_pmos w=2u l=0.13u
XPD4 PUD PDB VSS VSS sg13_lv_nmos w=1u l=0.13u

* KICK STAGE
* KG = AND(ON, DL, PUD). The foot of the stack takes ONS, a copy of ON from its own inverter: with ON
* itself there, its falling edge dumped XKA3's channel and overlap charge onto KY, KX and KGB while DL and
* PUD still held them together, and KGB dipped 27 mV below VSS under a kicked line (1.678 V on XLF at
* slow devices, 1.32 V and -40 C; doc/notes/kick_level_crossed_corners.md). ONS falls about 20 ps after
* ON, so XKA1 is already pulling KGB up when XKA3 lets go, and KGB dips 8 mV there.
* 2 um: with 1 um the phases bench's gap between lines that must not overlap fell from 19 to 3 ps at ff_hot
XOS1 ONS ONB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XOS2 ONS ONB VSS VSS sg13_lv_nmos w=2u l=0.13u
XKA1 KGB ON  VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XKA2 KGB DL  VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XKA5 KGB PUD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XKA6 KGB PUD KX  VSS sg13_lv_nmos w=24u l=0.13u ng=12
XKA4 KX  DL  KY  VSS sg13_lv_nmos w=24u l=0.13u ng=12
XKA3 KY  ONS VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XKB1 KG  KGB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12
XKB2 KG  KGB VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
* 80 um: lifts P1's 2.9 pF by VCM in under 0.3 ns at ss_cold, where its gate drive is only about 0.1 V
XKU KICK KG  VCM VSS sg13_lv_nmos w=80u l=0.13u ng=40
* 60 um: holds the bottom plate near VSS while XLU charges the line and the boost capacitor through it
XKD KICK KGB VSS VSS sg13_lv_nmos w=60u l=0.13u ng=30

* PULL-UP GATE
* While the line is kicked, PG is cut from PUB and tied to the line, so that neither XLU's channel nor
* the NAND's pull-up can drain the line into VDD. XLP's gate KZ is lifted to the line with it, because
* with its gate at VDD it would leak with VSG equal to the kick.
XLT PG  KGB PUB VSS sg13_lv_nmos w=12u l=0.13u ng=6
* 12 um: returns PG to VDD in about 0.2 ns at ss; KZ's charge comes from the line at every kick
XLP PG  KZ  PUB VDD sg13_lv_pmos w=12u l=0.13u ng=6
* 8 um: PG follows the line within the kick's rise
XLF PG  KGB LINE VDD sg13_lv_pmos w=8u l=0.13u ng=4
XZP KZ  KGB LINE VDD sg13_lv_pmos w=1u l=0.13u
XZN KZ  KGB VSS VSS sg13_lv_nmos w=1u l=0.13u

* PULL-DOWN GATE
* LDN = NOR(ON, KG): at the end of the window the pull-down waits until XKU is off, or it would pull
* the kick's charge out of VCM through the boost capacitor
XLN1 LDX ON  VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
XLN2 LDN KG  LDX VDD sg13_lv_pmos w=16u l=0.13u ng=8
XLN3 LDN ON  VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XLN4 LDN KG  VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* LINE STAGE
* 120 um: charges a line and its boost capacitor to VDD within the pulse up to about 2 pF together; P1's
* 3.9 pF starts its kick about 50 mV short of VDD at tt
XLU LINE PG  VDD VDD sg13_lv_pmos w=120u l=0.13u ng=60
XLD LINE LDN VSS VSS sg13_lv_nmos w=60u l=0.13u ng=30

* WIRE ESTIMATES
CWK KICK VSS 10f
.ends pfb_boostdrv
