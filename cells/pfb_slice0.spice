.subckt pfb_slice0 VINP VINN GP0 GP4 GP8 GP12 GN0 GN4 GN8 GN12 P1 P2 AP AN BP BN VSS

* Taps 4 and 8 are five row nodes each, named by array row, which meet only at VIN and at the half bus
* through their own switches. The 5-unit row (array row 1 or 7) keeps the tap's name, because benches probe T4AP and T4AN.

* SAMPLING SWITCHES
* 0.5 um a unit, so every row settles alike: the gate is only half up 0.33 ns into the window at ss
* and a row needs tau near 0.14 ns to reach 0.1 % in the window that is left
XS0AP    VINP GP0  T0AP    VSS sg13_lv_nmos w=0.5u l=0.13u
XS4AP    VINP GP4  T4AP    VSS sg13_lv_nmos w=2.5u l=0.13u
XS4AP_R2 VINP GP4  T4AP_R2 VSS sg13_lv_nmos w=3u   l=0.13u
XS4AP_R5 VINP GP4  T4AP_R5 VSS sg13_lv_nmos w=3u   l=0.13u
XS4AP_R6 VINP GP4  T4AP_R6 VSS sg13_lv_nmos w=3u   l=0.13u
XS4AP_R8 VINP GP4  T4AP_R8 VSS sg13_lv_nmos w=3u   l=0.13u
XS8BP_R0 VINP GP8  T8BP_R0 VSS sg13_lv_nmos w=3u   l=0.13u
XS8BP_R3 VINP GP8  T8BP_R3 VSS sg13_lv_nmos w=3u   l=0.13u
XS8BP_R4 VINP GP8  T8BP_R4 VSS sg13_lv_nmos w=3u   l=0.13u
XS8BP    VINP GP8  T8BP    VSS sg13_lv_nmos w=2.5u l=0.13u
XS8BP_R9 VINP GP8  T8BP_R9 VSS sg13_lv_nmos w=3u   l=0.13u
XS12BP   VINP GP12 T12BP   VSS sg13_lv_nmos w=0.5u l=0.13u
XS0AN    VINN GN0  T0AN    VSS sg13_lv_nmos w=0.5u l=0.13u
XS4AN    VINN GN4  T4AN    VSS sg13_lv_nmos w=2.5u l=0.13u
XS4AN_R2 VINN GN4  T4AN_R2 VSS sg13_lv_nmos w=3u   l=0.13u
XS4AN_R5 VINN GN4  T4AN_R5 VSS sg13_lv_nmos w=3u   l=0.13u
XS4AN_R6 VINN GN4  T4AN_R6 VSS sg13_lv_nmos w=3u   l=0.13u
XS4AN_R8 VINN GN4  T4AN_R8 VSS sg13_lv_nmos w=3u   l=0.13u
XS8BN_R0 VINN GN8  T8BN_R0 VSS sg13_lv_nmos w=3u   l=0.13u
XS8BN_R3 VINN GN8  T8BN_R3 VSS sg13_lv_nmos w=3u   l=0.13u
XS8BN_R4 VINN GN8  T8BN_R4 VSS sg13_lv_nmos w=3u   l=0.13u
XS8BN    VINN GN8  T8BN    VSS sg13_lv_nmos w=2.5u l=0.13u
XS8BN_R9 VINN GN8  T8BN_R9 VSS sg13_lv_nmos w=3u   l=0.13u
XS12BN   VINN GN12 T12BN   VSS sg13_lv_nmos w=0.5u l=0.13u

* CROSS-COUPLED OFF FINGERS
* The sampling finger's width, from the other side's input with the gate on VSS: a held top plate then
* couples to VINP and VINN alike, and the input it would follow through its off switch cancels
XOFF0AP    VINN VSS  T0AP    VSS sg13_lv_nmos w=0.5u l=0.13u
XOFF4AP    VINN VSS  T4AP    VSS sg13_lv_nmos w=2.5u l=0.13u
XOFF4AP_R2 VINN VSS  T4AP_R2 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF4AP_R5 VINN VSS  T4AP_R5 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF4AP_R6 VINN VSS  T4AP_R6 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF4AP_R8 VINN VSS  T4AP_R8 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF8BP_R0 VINN VSS  T8BP_R0 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF8BP_R3 VINN VSS  T8BP_R3 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF8BP_R4 VINN VSS  T8BP_R4 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF8BP    VINN VSS  T8BP    VSS sg13_lv_nmos w=2.5u l=0.13u
XOFF8BP_R9 VINN VSS  T8BP_R9 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF12BP   VINN VSS  T12BP   VSS sg13_lv_nmos w=0.5u l=0.13u
XOFF0AN    VINP VSS  T0AN    VSS sg13_lv_nmos w=0.5u l=0.13u
XOFF4AN    VINP VSS  T4AN    VSS sg13_lv_nmos w=2.5u l=0.13u
XOFF4AN_R2 VINP VSS  T4AN_R2 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF4AN_R5 VINP VSS  T4AN_R5 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF4AN_R6 VINP VSS  T4AN_R6 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF4AN_R8 VINP VSS  T4AN_R8 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF8BN_R0 VINP VSS  T8BN_R0 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF8BN_R3 VINP VSS  T8BN_R3 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF8BN_R4 VINP VSS  T8BN_R4 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF8BN    VINP VSS  T8BN    VSS sg13_lv_nmos w=2.5u l=0.13u
XOFF8BN_R9 VINP VSS  T8BN_R9 VSS sg13_lv_nmos w=3u   l=0.13u
XOFF12BN   VINP VSS  T12BN   VSS sg13_lv_nmos w=0.5u l=0.13u

* GATE LOAD DUMMIES
* Every tap line carries 20 um of gate (40 units), so every tap sees the same VGS and turn-off delay
XD0P  VINP GP0  VINP VSS sg13_lv_nmos w=19.5u l=0.13u ng=10
XD4P  VINP GP4  VINP VSS sg13_lv_nmos w=5.5u l=0.13u ng=3
XD8P  VINP GP8  VINP VSS sg13_lv_nmos w=5.5u l=0.13u ng=3
XD12P VINP GP12 VINP VSS sg13_lv_nmos w=19.5u l=0.13u ng=10
XD0N  VINN GN0  VINN VSS sg13_lv_nmos w=19.5u l=0.13u ng=10
XD4N  VINN GN4  VINN VSS sg13_lv_nmos w=5.5u l=0.13u ng=3
XD8N  VINN GN8  VINN VSS sg13_lv_nmos w=5.5u l=0.13u ng=3
XD12N VINN GN12 VINN VSS sg13_lv_nmos w=19.5u l=0.13u ng=10

* SHARING SWITCHES
* 0.5 um a unit: P1 stays on through P2, F1 and F2, so it sits in every later sharing path
XH0AP    T0AP    P1 AP VSS sg13_lv_nmos w=0.5u l=0.13u
XH4AP    T4AP    P1 AP VSS sg13_lv_nmos w=2.5u l=0.13u
XH4AP_R2 T4AP_R2 P1 AP VSS sg13_lv_nmos w=3u   l=0.13u
XH4AP_R5 T4AP_R5 P1 AP VSS sg13_lv_nmos w=3u   l=0.13u
XH4AP_R6 T4AP_R6 P1 AP VSS sg13_lv_nmos w=3u   l=0.13u
XH4AP_R8 T4AP_R8 P1 AP VSS sg13_lv_nmos w=3u   l=0.13u
XH8BP_R0 T8BP_R0 P1 BP VSS sg13_lv_nmos w=3u   l=0.13u
XH8BP_R3 T8BP_R3 P1 BP VSS sg13_lv_nmos w=3u   l=0.13u
XH8BP_R4 T8BP_R4 P1 BP VSS sg13_lv_nmos w=3u   l=0.13u
XH8BP    T8BP    P1 BP VSS sg13_lv_nmos w=2.5u l=0.13u
XH8BP_R9 T8BP_R9 P1 BP VSS sg13_lv_nmos w=3u   l=0.13u
XH12BP   T12BP   P1 BP VSS sg13_lv_nmos w=0.5u l=0.13u
XH0AN    T0AN    P1 AN VSS sg13_lv_nmos w=0.5u l=0.13u
XH4AN    T4AN    P1 AN VSS sg13_lv_nmos w=2.5u l=0.13u
XH4AN_R2 T4AN_R2 P1 AN VSS sg13_lv_nmos w=3u   l=0.13u
XH4AN_R5 T4AN_R5 P1 AN VSS sg13_lv_nmos w=3u   l=0.13u
XH4AN_R6 T4AN_R6 P1 AN VSS sg13_lv_nmos w=3u   l=0.13u
XH4AN_R8 T4AN_R8 P1 AN VSS sg13_lv_nmos w=3u   l=0.13u
XH8BN_R0 T8BN_R0 P1 BN VSS sg13_lv_nmos w=3u   l=0.13u
XH8BN_R3 T8BN_R3 P1 BN VSS sg13_lv_nmos w=3u   l=0.13u
XH8BN_R4 T8BN_R4 P1 BN VSS sg13_lv_nmos w=3u   l=0.13u
XH8BN    T8BN    P1 BN VSS sg13_lv_nmos w=2.5u l=0.13u
XH8BN_R9 T8BN_R9 P1 BN VSS sg13_lv_nmos w=3u   l=0.13u
XH12BN   T12BN   P1 BN VSS sg13_lv_nmos w=0.5u l=0.13u

* HALF BRIDGE
* 20 um: the A to B join also passes both halves' sharing switches, so it takes the larger share of the 0.25 ns
XBP AP P2 BP VSS sg13_lv_nmos w=20u l=0.13u ng=10
XBN AN P2 BN VSS sg13_lv_nmos w=20u l=0.13u ng=10

* UNIT GROUPS
* Taps 0 and 12 are trimmed to 3.875 um, so that the unit with its row's stub weighs what a unit of taps 4 and 8
* weighs with its share of wiring
XC0AP    T0AP    VSS cap_cmim w=3.875u l=3.875u m=1
XC4AP    T4AP    VSS cap_cmim w=4.03u l=4.03u m=5
XC4AP_R2 T4AP_R2 VSS cap_cmim w=4.03u l=4.03u m=6
XC4AP_R5 T4AP_R5 VSS cap_cmim w=4.03u l=4.03u m=6
XC4AP_R6 T4AP_R6 VSS cap_cmim w=4.03u l=4.03u m=6
XC4AP_R8 T4AP_R8 VSS cap_cmim w=4.03u l=4.03u m=6
XC8BP_R0 T8BP_R0 VSS cap_cmim w=4.03u l=4.03u m=6
XC8BP_R3 T8BP_R3 VSS cap_cmim w=4.03u l=4.03u m=6
XC8BP_R4 T8BP_R4 VSS cap_cmim w=4.03u l=4.03u m=6
XC8BP    T8BP    VSS cap_cmim w=4.03u l=4.03u m=5
XC8BP_R9 T8BP_R9 VSS cap_cmim w=4.03u l=4.03u m=6
XC12BP   T12BP   VSS cap_cmim w=3.875u l=3.875u m=1
XC0AN    T0AN    VSS cap_cmim w=3.875u l=3.875u m=1
XC4AN    T4AN    VSS cap_cmim w=4.03u l=4.03u m=5
XC4AN_R2 T4AN_R2 VSS cap_cmim w=4.03u l=4.03u m=6
XC4AN_R5 T4AN_R5 VSS cap_cmim w=4.03u l=4.03u m=6
XC4AN_R6 T4AN_R6 VSS cap_cmim w=4.03u l=4.03u m=6
XC4AN_R8 T4AN_R8 VSS cap_cmim w=4.03u l=4.03u m=6
XC8BN_R0 T8BN_R0 VSS cap_cmim w=4.03u l=4.03u m=6
XC8BN_R3 T8BN_R3 VSS cap_cmim w=4.03u l=4.03u m=6
XC8BN_R4 T8BN_R4 VSS cap_cmim w=4.03u l=4.03u m=6
XC8BN    T8BN    VSS cap_cmim w=4.03u l=4.03u m=5
XC8BN_R9 T8BN_R9 VSS cap_cmim w=4.03u l=4.03u m=6
XC12BN   T12BN   VSS cap_cmim w=3.875u l=3.875u m=1

.ends pfb_slice0
