* Branch 0 of the window: taps 0, 4, 8, 12 (1, 29, 29, 1 units), both sides.
.subckt pfb_slice0 VINP VINN GP0 GP4 GP8 GP12 GN0 GN4 GN8 GN12 P1 P2 AP AN BP BN VSS

* SAMPLING SWITCHES
* 0.5 um a unit: the gate is only half up 0.33 ns into the window at ss, so the 29-unit group needs
* tau near 0.14 ns to reach 0.1 % in the window that is left
XS0AP  VINP GP0  T0AP  VSS sg13_lv_nmos w=0.5u l=0.13u
XS4AP  VINP GP4  T4AP  VSS sg13_lv_nmos w=14.5u l=0.13u ng=8
XS8BP  VINP GP8  T8BP  VSS sg13_lv_nmos w=14.5u l=0.13u ng=8
XS12BP VINP GP12 T12BP VSS sg13_lv_nmos w=0.5u l=0.13u
XS0AN  VINN GN0  T0AN  VSS sg13_lv_nmos w=0.5u l=0.13u
XS4AN  VINN GN4  T4AN  VSS sg13_lv_nmos w=14.5u l=0.13u ng=8
XS8BN  VINN GN8  T8BN  VSS sg13_lv_nmos w=14.5u l=0.13u ng=8
XS12BN VINN GN12 T12BN VSS sg13_lv_nmos w=0.5u l=0.13u

* GATE LOAD DUMMIES
* Every tap line carries 40 units of switch, so every tap sees the same VGS and turn-off delay
XD0P  VINP GP0  VINP VSS sg13_lv_nmos w=19.5u l=0.13u ng=10
XD4P  VINP GP4  VINP VSS sg13_lv_nmos w=5.5u l=0.13u ng=3
XD8P  VINP GP8  VINP VSS sg13_lv_nmos w=5.5u l=0.13u ng=3
XD12P VINP GP12 VINP VSS sg13_lv_nmos w=19.5u l=0.13u ng=10
XD0N  VINN GN0  VINN VSS sg13_lv_nmos w=19.5u l=0.13u ng=10
XD4N  VINN GN4  VINN VSS sg13_lv_nmos w=5.5u l=0.13u ng=3
XD8N  VINN GN8  VINN VSS sg13_lv_nmos w=5.5u l=0.13u ng=3
XD12N VINN GN12 VINN VSS sg13_lv_nmos w=19.5u l=0.13u ng=10

* SHARING SWITCHES
* 0.5 um a unit: P1 is still on in P2, F1 and F2, so it sits in every later sharing path
XH0AP  T0AP  P1 AP VSS sg13_lv_nmos w=0.5u l=0.13u
XH4AP  T4AP  P1 AP VSS sg13_lv_nmos w=14.5u l=0.13u ng=8
XH8BP  T8BP  P1 BP VSS sg13_lv_nmos w=14.5u l=0.13u ng=8
XH12BP T12BP P1 BP VSS sg13_lv_nmos w=0.5u l=0.13u
XH0AN  T0AN  P1 AN VSS sg13_lv_nmos w=0.5u l=0.13u
XH4AN  T4AN  P1 AN VSS sg13_lv_nmos w=14.5u l=0.13u ng=8
XH8BN  T8BN  P1 BN VSS sg13_lv_nmos w=14.5u l=0.13u ng=8
XH12BN T12BN P1 BN VSS sg13_lv_nmos w=0.5u l=0.13u

* HALF BRIDGE
* 20 um: the A to B join passes both halves' sharing switches too, so it takes the larger share of the 0.25 ns
XBP AP P2 BP VSS sg13_lv_nmos w=20u l=0.13u ng=10
XBN AN P2 BN VSS sg13_lv_nmos w=20u l=0.13u ng=10

* UNIT GROUPS
XC0AP  T0AP  VSS cap_cmim w=4.03u l=4.03u m=1
XC4AP  T4AP  VSS cap_cmim w=4.03u l=4.03u m=29
XC8BP  T8BP  VSS cap_cmim w=4.03u l=4.03u m=29
XC12BP T12BP VSS cap_cmim w=4.03u l=4.03u m=1
XC0AN  T0AN  VSS cap_cmim w=4.03u l=4.03u m=1
XC4AN  T4AN  VSS cap_cmim w=4.03u l=4.03u m=29
XC8BN  T8BN  VSS cap_cmim w=4.03u l=4.03u m=29
XC12BN T12BN VSS cap_cmim w=4.03u l=4.03u m=1

* WIRE ESTIMATES
* Top-plate routes: 0.5 fF at the switch plus 0.04 fF a unit, so the fixed part stays far below 2 fF
CW0AP  T0AP  VSS 0.54f
CW4AP  T4AP  VSS 1.66f
CW8BP  T8BP  VSS 1.66f
CW12BP T12BP VSS 0.54f
CW0AN  T0AN  VSS 0.54f
CW4AN  T4AN  VSS 1.66f
CW8BN  T8BN  VSS 1.66f
CW12BN T12BN VSS 0.54f
* half bus, shielded run along the branch
CWAP AP VSS 8f
CWBP BP VSS 8f
CWAN AN VSS 8f
CWBN BN VSS 8f
.ends pfb_slice0
