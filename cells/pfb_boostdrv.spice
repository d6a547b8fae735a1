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
* PUB = NAND(ON, DLB) is low only between ON and the kick, so the pull-up is off while the line sits above VDD
XPU1 PUB ON  VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12
XPU2 PUB DLB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12
XPU3 PUB ON  PX  VSS sg13_lv_nmos w=12u l=0.13u ng=6
XPU4 PX  DLB VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XPD1 PDB PUB VDD VDD sg13_lv_pmos w=2u l=0.13u
XPD2 PDB PUB VSS VSS sg13_lv_nmos w=1u l=0.13u
XPD3 PUD PDB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XPD4 PUD PDB VSS VSS sg13_lv_nmos w=2u l=0.13u

* KICK STAGE
* KG = AND(ON, DL, PUD): the kick waits until the pull-up gate is back at VDD, or the pull-up would drain it
XKA1 KGB ON  VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XKA2 KGB DL  VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XKA5 KGB PUD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XKA3 KGB ON  KX  VSS sg13_lv_nmos w=12u l=0.13u ng=6
XKA4 KX  DL  KY  VSS sg13_lv_nmos w=12u l=0.13u ng=6
XKA6 KY  PUD VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XKB1 KG  KGB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
XKB2 KG  KGB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* 40 um: lifts up to 1 pF of boost capacitor by VCM in about 0.1 ns with 0.8 V of gate drive
XKU KICK KG  VCM VSS sg13_lv_nmos w=40u l=0.13u ng=20
XKD KICK KGB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10

* LINE STAGE
* 120 um: charges line and boost capacitor (up to 1 pF) to VDD within the pulse
XLU LINE PUB VDD VDD sg13_lv_pmos w=120u l=0.13u ng=60
* Pull-down on ONB: it releases the line as soon as the window opens and clamps the undershoot when KICK falls
XLD LINE ONB VSS VSS sg13_lv_nmos w=60u l=0.13u ng=30

* WIRE ESTIMATES
CWK KICK VSS 10f
.ends pfb_boostdrv
