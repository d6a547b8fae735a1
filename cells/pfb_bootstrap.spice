.subckt pfb_bootstrap VIN EN PHI1 GATE VDD VSS

* ENABLE GATE
* 6 um: OFF loads only the ON inverter, which keeps the turn-off chain short
XOFF_PHI_UP OFF PHI1 VDD VDD sg13_lv_pmos w=6u l=0.13u
XOFF_EN_UP OFF EN VDD VDD sg13_lv_pmos w=6u l=0.13u
XOFF_PHI_DOWN OFF PHI1 OFF_STACK VSS sg13_lv_nmos w=6u l=0.13u
XOFF_EN_DOWN OFF_STACK EN VSS VSS sg13_lv_nmos w=6u l=0.13u
* A second NAND drives the lowest pulldown, so its 20 um gate stays off the turn-off path.
* 6 um: DISCHARGE has a full stage of slack on both edges
XDISCHARGE_PHI_UP DISCHARGE PHI1 VDD VDD sg13_lv_pmos w=6u l=0.13u
XDISCHARGE_EN_UP DISCHARGE EN VDD VDD sg13_lv_pmos w=6u l=0.13u
XDISCHARGE_PHI_DOWN DISCHARGE PHI1 DISCHARGE_STACK VSS sg13_lv_nmos w=6u l=0.13u
XDISCHARGE_EN_DOWN DISCHARGE_STACK EN VSS VSS sg13_lv_nmos w=6u l=0.13u

* SEQUENCE
* The pulldown stack needs both DISCHARGE and RELEASED, so it starts only after ON has
* lifted the pass gate, and it has stopped before ON lowers the pass gate again.
* 8 um: ON drives RELEASE, START and the RELEASED inverter
XON_UP ON OFF VDD VDD sg13_lv_pmos w=8u l=0.13u
XON_DOWN ON OFF VSS VSS sg13_lv_nmos w=8u l=0.13u
* 12 um up: the rise of RELEASED starts the discharge of GATE
XRELEASED_UP RELEASED ON VDD VDD sg13_lv_pmos w=12u l=0.13u
XRELEASED_DOWN RELEASED ON VSS VSS sg13_lv_nmos w=6u l=0.13u
* RESET trails RELEASED by two stages. The bottom plate is let go only after the pass
* device is on, and pulled down only after the sampling switch is off, because the input
* device still joins it to VIN until GATE has fallen.
* 4 um: RESET_N also drives INPUT_START
XRESET_N_UP RESET_N RELEASED VDD VDD sg13_lv_pmos w=4u l=0.13u
XRESET_N_DOWN RESET_N RELEASED VSS VSS sg13_lv_nmos w=2u l=0.13u
* 6 um: drives the 8 um bottom reset
XRESET_UP RESET RESET_N VDD VDD sg13_lv_pmos w=6u l=0.13u
XRESET_DOWN RESET RESET_N VSS VSS sg13_lv_nmos w=3u l=0.13u

* BOOT CAPACITOR
* 1 pF (40 units of area): about six times the gate line with its wire and junctions,
* so VGS stays near 0.85 VDD at ss
XBOOT BOOT_TOP BOOT_BOTTOM cap_cmim w=25.8u l=25.8u
* 8 um: restores the top plate to within 3 mV of VDD in a 2.5 ns off phase at ss
XCHARGE VDD GATE BOOT_TOP BOOT_TOP sg13_lv_pmos w=8u l=0.13u
* 8 um: holds the bottom plate near VSS while GATE draws its charge at turn-on
XBOTTOM BOOT_BOTTOM RESET VSS VSS sg13_lv_nmos w=8u l=0.13u

* TRACK
* 4 um: carries only the boot charge, with VGS near VDD
XINPUT VIN GATE BOOT_BOTTOM VSS sg13_lv_nmos w=4u l=0.13u
* 4 um: holds the bottom plate on VIN from the release of RESET until GATE is high
XINPUT_START VIN RESET_N BOOT_BOTTOM VSS sg13_lv_nmos w=4u l=0.13u
* 10 um: lifts the 40-unit line to half its swing about 0.33 ns after PHI1 at ss_cold
XPASS GATE PASS_GATE BOOT_TOP BOOT_TOP sg13_lv_pmos w=10u l=0.13u
* 6 um: pulls the pass gate to the bottom plate at turn-on
XSTART PASS_GATE ON BOOT_BOTTOM VSS sg13_lv_nmos w=6u l=0.13u
* 6 um: lifts the pass gate to VDD one stage before the discharge starts
XRELEASE PASS_GATE ON VDD VDD sg13_lv_pmos w=6u l=0.13u

* TURN-OFF
* Protecting cascode: its gate on VDD keeps the two pulldowns below VDD while GATE is boosted.
* 20 um each: the 40-unit line falls in 55 ps (90 to 10%) at ss_cold
XCASCODE GATE VDD CASCODE VSS sg13_lv_nmos w=20u l=0.13u
XPULLDOWN_LATE CASCODE RELEASED PULLDOWN VSS sg13_lv_nmos w=20u l=0.13u
XPULLDOWN PULLDOWN DISCHARGE VSS VSS sg13_lv_nmos w=20u l=0.13u

.ends pfb_bootstrap
