.subckt pfb_slice13 VINP VINN GP1 GP5 GP9 GN1 GN5 GN9 P1 P2 AP AN BP BN VSS

* SAMPLING SWITCHES
* 0.5 um a unit, tap 5 split 26 and 11 between the halves
XS1AP VINP GP1 T1AP VSS sg13_lv_nmos w=2u l=0.13u
XS5AP VINP GP5 T5AP VSS sg13_lv_nmos w=13u l=0.13u ng=7
XS5BP VINP GP5 T5BP VSS sg13_lv_nmos w=5.5u l=0.13u ng=3
XS9BP VINP GP9 T9BP VSS sg13_lv_nmos w=9.5u l=0.13u ng=5
XS1AN VINN GN1 T1AN VSS sg13_lv_nmos w=2u l=0.13u
XS5AN VINN GN5 T5AN VSS sg13_lv_nmos w=13u l=0.13u ng=7
XS5BN VINN GN5 T5BN VSS sg13_lv_nmos w=5.5u l=0.13u ng=3
XS9BN VINN GN9 T9BN VSS sg13_lv_nmos w=9.5u l=0.13u ng=5

* GATE LOAD DUMMIES
* Every tap line carries 40 units of switch
XD1P VINP GP1 VINP VSS sg13_lv_nmos w=18u l=0.13u ng=9
XD5P VINP GP5 VINP VSS sg13_lv_nmos w=1.5u l=0.13u
XD9P VINP GP9 VINP VSS sg13_lv_nmos w=10.5u l=0.13u ng=6
XD1N VINN GN1 VINN VSS sg13_lv_nmos w=18u l=0.13u ng=9
XD5N VINN GN5 VINN VSS sg13_lv_nmos w=1.5u l=0.13u
XD9N VINN GN9 VINN VSS sg13_lv_nmos w=10.5u l=0.13u ng=6

* SHARING SWITCHES
* 0.5 um a unit
XH1AP T1AP P1 AP VSS sg13_lv_nmos w=2u l=0.13u
XH5AP T5AP P1 AP VSS sg13_lv_nmos w=13u l=0.13u ng=7
XH5BP T5BP P1 BP VSS sg13_lv_nmos w=5.5u l=0.13u ng=3
XH9BP T9BP P1 BP VSS sg13_lv_nmos w=9.5u l=0.13u ng=5
XH1AN T1AN P1 AN VSS sg13_lv_nmos w=2u l=0.13u
XH5AN T5AN P1 AN VSS sg13_lv_nmos w=13u l=0.13u ng=7
XH5BN T5BN P1 BN VSS sg13_lv_nmos w=5.5u l=0.13u ng=3
XH9BN T9BN P1 BN VSS sg13_lv_nmos w=9.5u l=0.13u ng=5

* HALF BRIDGE
XBP AP P2 BP VSS sg13_lv_nmos w=20u l=0.13u ng=10
XBN AN P2 BN VSS sg13_lv_nmos w=20u l=0.13u ng=10

* UNIT GROUPS
XC1AP T1AP VSS cap_cmim w=4.03u l=4.03u m=4
XC5AP T5AP VSS cap_cmim w=4.03u l=4.03u m=26
XC5BP T5BP VSS cap_cmim w=4.03u l=4.03u m=11
XC9BP T9BP VSS cap_cmim w=4.03u l=4.03u m=19
XC1AN T1AN VSS cap_cmim w=4.03u l=4.03u m=4
XC5AN T5AN VSS cap_cmim w=4.03u l=4.03u m=26
XC5BN T5BN VSS cap_cmim w=4.03u l=4.03u m=11
XC9BN T9BN VSS cap_cmim w=4.03u l=4.03u m=19

* WIRE ESTIMATES
* Drawn like branch 0, one sub-group a row of up to six units. Branch 0's extraction puts
* 1.44 fF a unit and a 1.90 fF stub a row from a top plate to ground and the gate and P1
* lines, and 0.052 fF a unit to each of the input line and the half bus. The last two hold
* no sample, so they are not lumped to ground.
CW1AP T1AP VSS 7.66f
CW5AP T5AP VSS 46.94f
CW5BP T5BP VSS 19.64f
CW9BP T9BP VSS 34.96f
CI1AP T1AP VINP 0.21f
CI5AP T5AP VINP 1.35f
CI5BP T5BP VINP 0.57f
CI9BP T9BP VINP 0.99f
CB1AP T1AP AP 0.21f
CB5AP T5AP AP 1.35f
CB5BP T5BP BP 0.57f
CB9BP T9BP BP 0.99f
CW1AN T1AN VSS 7.66f
CW5AN T5AN VSS 46.94f
CW5BN T5BN VSS 19.64f
CW9BN T9BN VSS 34.96f
CI1AN T1AN VINN 0.21f
CI5AN T5AN VINN 1.35f
CI5BN T5BN VINN 0.57f
CI9BN T9BN VINN 0.99f
CB1AN T1AN AN 0.21f
CB5AN T5AN AN 1.35f
CB5BN T5BN BN 0.57f
CB9BN T9BN BN 0.99f
* half bus, as extracted on branch 0, less the top-plate coupling above
CWAP AP VSS 25.94f
CWBP BP VSS 25.44f
CWAN AN VSS 25.94f
CWBN BN VSS 25.44f
* gate lines across the array, as the longest of branch 0
CWGP1 GP1 VSS 30f
CWGP5 GP5 VSS 30f
CWGP9 GP9 VSS 30f
CWGN1 GN1 VSS 30f
CWGN5 GN5 VSS 30f
CWGN9 GN9 VSS 30f
* P1 and P2 along the spine and their jogs to every row, as extracted on branch 0 (125.5 and 9.7 fF to
* all nets, lumped here to ground)
CWP1 P1 VSS 125.5f
CWP2 P2 VSS 9.7f
.ends pfb_slice13
