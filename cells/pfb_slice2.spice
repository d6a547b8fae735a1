.subckt pfb_slice2 VINP VINN GP2 GP6 GP10 GN2 GN6 GN10 P1 P2 AP AN BP BN VSS

* SAMPLING SWITCHES
* 0.5 um a unit, tap 6 split 20 and 20 between the halves
XS2AP  VINP GP2  T2AP  VSS sg13_lv_nmos w=5u l=0.13u ng=3
XS6AP  VINP GP6  T6AP  VSS sg13_lv_nmos w=10u l=0.13u ng=5
XS6BP  VINP GP6  T6BP  VSS sg13_lv_nmos w=10u l=0.13u ng=5
XS10BP VINP GP10 T10BP VSS sg13_lv_nmos w=5u l=0.13u ng=3
XS2AN  VINN GN2  T2AN  VSS sg13_lv_nmos w=5u l=0.13u ng=3
XS6AN  VINN GN6  T6AN  VSS sg13_lv_nmos w=10u l=0.13u ng=5
XS6BN  VINN GN6  T6BN  VSS sg13_lv_nmos w=10u l=0.13u ng=5
XS10BN VINN GN10 T10BN VSS sg13_lv_nmos w=5u l=0.13u ng=3

* GATE LOAD DUMMIES
* Tap 6 is the 40-unit reference and needs none
XD2P  VINP GP2  VINP VSS sg13_lv_nmos w=15u l=0.13u ng=8
XD10P VINP GP10 VINP VSS sg13_lv_nmos w=15u l=0.13u ng=8
XD2N  VINN GN2  VINN VSS sg13_lv_nmos w=15u l=0.13u ng=8
XD10N VINN GN10 VINN VSS sg13_lv_nmos w=15u l=0.13u ng=8

* SHARING SWITCHES
* 0.5 um a unit
XH2AP  T2AP  P1 AP VSS sg13_lv_nmos w=5u l=0.13u ng=3
XH6AP  T6AP  P1 AP VSS sg13_lv_nmos w=10u l=0.13u ng=5
XH6BP  T6BP  P1 BP VSS sg13_lv_nmos w=10u l=0.13u ng=5
XH10BP T10BP P1 BP VSS sg13_lv_nmos w=5u l=0.13u ng=3
XH2AN  T2AN  P1 AN VSS sg13_lv_nmos w=5u l=0.13u ng=3
XH6AN  T6AN  P1 AN VSS sg13_lv_nmos w=10u l=0.13u ng=5
XH6BN  T6BN  P1 BN VSS sg13_lv_nmos w=10u l=0.13u ng=5
XH10BN T10BN P1 BN VSS sg13_lv_nmos w=5u l=0.13u ng=3

* HALF BRIDGE
XBP AP P2 BP VSS sg13_lv_nmos w=20u l=0.13u ng=10
XBN AN P2 BN VSS sg13_lv_nmos w=20u l=0.13u ng=10

* UNIT GROUPS
XC2AP  T2AP  VSS cap_cmim w=4.03u l=4.03u m=10
XC6AP  T6AP  VSS cap_cmim w=4.03u l=4.03u m=20
XC6BP  T6BP  VSS cap_cmim w=4.03u l=4.03u m=20
XC10BP T10BP VSS cap_cmim w=4.03u l=4.03u m=10
XC2AN  T2AN  VSS cap_cmim w=4.03u l=4.03u m=10
XC6AN  T6AN  VSS cap_cmim w=4.03u l=4.03u m=20
XC6BN  T6BN  VSS cap_cmim w=4.03u l=4.03u m=20
XC10BN T10BN VSS cap_cmim w=4.03u l=4.03u m=10

* WIRE ESTIMATES
* Drawn like branch 0, one sub-group a row of up to six units. Branch 0's extraction puts
* 1.44 fF a unit and a 1.90 fF stub a row from a top plate to ground and the gate and P1
* lines, and 0.052 fF a unit to each of the input line and the half bus. The last two hold
* no sample, so they are not lumped to ground.
CW2AP T2AP VSS 18.20f
CW6AP T6AP VSS 36.40f
CW6BP T6BP VSS 36.40f
CW10BP T10BP VSS 18.20f
CI2AP T2AP VINP 0.52f
CI6AP T6AP VINP 1.04f
CI6BP T6BP VINP 1.04f
CI10BP T10BP VINP 0.52f
CB2AP T2AP AP 0.52f
CB6AP T6AP AP 1.04f
CB6BP T6BP BP 1.04f
CB10BP T10BP BP 0.52f
CW2AN T2AN VSS 18.20f
CW6AN T6AN VSS 36.40f
CW6BN T6BN VSS 36.40f
CW10BN T10BN VSS 18.20f
CI2AN T2AN VINN 0.52f
CI6AN T6AN VINN 1.04f
CI6BN T6BN VINN 1.04f
CI10BN T10BN VINN 0.52f
CB2AN T2AN AN 0.52f
CB6AN T6AN AN 1.04f
CB6BN T6BN BN 1.04f
CB10BN T10BN BN 0.52f
* half bus, as extracted on branch 0, less the top-plate coupling above
CWAP AP VSS 25.94f
CWBP BP VSS 25.44f
CWAN AN VSS 25.94f
CWBN BN VSS 25.44f
* gate lines across the array, as the longest of branch 0
CWGP2 GP2 VSS 30f
CWGP6 GP6 VSS 30f
CWGP10 GP10 VSS 30f
CWGN2 GN2 VSS 30f
CWGN6 GN6 VSS 30f
CWGN10 GN10 VSS 30f
* P1 and P2 along the spine and their jogs to every row, as extracted on branch 0 (125.5 and 9.7 fF to
* all nets, lumped here to ground)
CWP1 P1 VSS 125.5f
CWP2 P2 VSS 9.7f
.ends pfb_slice2
