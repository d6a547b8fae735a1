.subckt pfb_slice2 VINP VINN GP2 GP6 GP10 GN2 GN6 GN10 P1 P2 AP AN BP BN VSS

* SAMPLING SWITCHES
* 0.5 um a unit, tap 6 split 20 and 20 between the halves. Drawn as branch 0 is, one finger a row of
* up to six units with junctions of its own: a row's sampling and sharing fingers share the top-plate
* diffusion (0.19 um x w and w + 0.38 um each), every other side has its own (0.34 um x w and
* 2 w + 0.68 um). They are modelled as branch 0's extracted devices are (pre_layout=0), since the
* wire estimates below come from that extraction. As one device of several fingers with the kit's
* pre-layout overlaps, a unit of branches 1 to 3 weighed 0.7 % more than one of branch 0.
XS2AP  VINP GP2 T2AP VSS   sg13_lv_nmos w=2.5u l=0.13u m=2 ad=0.85p pd=5.68u as=0.475p ps=2.88u pre_layout=0
XS6AP  VINP GP6 T6AP VSS   sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.85p pd=5.68u as=0.475p ps=2.88u pre_layout=0
XS6BP  VINP GP6 T6BP VSS   sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.85p pd=5.68u as=0.475p ps=2.88u pre_layout=0
XS10BP VINP GP10 T10BP VSS sg13_lv_nmos w=2.5u l=0.13u m=2 ad=0.85p pd=5.68u as=0.475p ps=2.88u pre_layout=0
XS2AN  VINN GN2 T2AN VSS   sg13_lv_nmos w=2.5u l=0.13u m=2 ad=0.85p pd=5.68u as=0.475p ps=2.88u pre_layout=0
XS6AN  VINN GN6 T6AN VSS   sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.85p pd=5.68u as=0.475p ps=2.88u pre_layout=0
XS6BN  VINN GN6 T6BN VSS   sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.85p pd=5.68u as=0.475p ps=2.88u pre_layout=0
XS10BN VINN GN10 T10BN VSS sg13_lv_nmos w=2.5u l=0.13u m=2 ad=0.85p pd=5.68u as=0.475p ps=2.88u pre_layout=0

* CROSS-COUPLED OFF FINGERS
* One a sampling switch, as wide, from the other input: a held plate then follows both inputs
* alike through its off devices and their strips, so the differential input leaves no charge on it.
XOFF2AP  VINN VSS T2AP VSS  sg13_lv_nmos w=2.5u l=0.13u m=2 ad=0.85p pd=5.68u as=0.85p ps=5.68u pre_layout=0
XOFF6AP  VINN VSS T6AP VSS  sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.85p pd=5.68u as=0.85p ps=5.68u pre_layout=0
XOFF6BP  VINN VSS T6BP VSS  sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.85p pd=5.68u as=0.85p ps=5.68u pre_layout=0
XOFF10BP VINN VSS T10BP VSS sg13_lv_nmos w=2.5u l=0.13u m=2 ad=0.85p pd=5.68u as=0.85p ps=5.68u pre_layout=0
XOFF2AN  VINP VSS T2AN VSS  sg13_lv_nmos w=2.5u l=0.13u m=2 ad=0.85p pd=5.68u as=0.85p ps=5.68u pre_layout=0
XOFF6AN  VINP VSS T6AN VSS  sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.85p pd=5.68u as=0.85p ps=5.68u pre_layout=0
XOFF6BN  VINP VSS T6BN VSS  sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.85p pd=5.68u as=0.85p ps=5.68u pre_layout=0
XOFF10BN VINP VSS T10BN VSS sg13_lv_nmos w=2.5u l=0.13u m=2 ad=0.85p pd=5.68u as=0.85p ps=5.68u pre_layout=0

* GATE LOAD DUMMIES
* Tap 6 is the 40-unit reference and needs none
XD2P  VINP GP2  VINP VSS sg13_lv_nmos w=15u l=0.13u ng=8
XD10P VINP GP10 VINP VSS sg13_lv_nmos w=15u l=0.13u ng=8
XD2N  VINN GN2  VINN VSS sg13_lv_nmos w=15u l=0.13u ng=8
XD10N VINN GN10 VINN VSS sg13_lv_nmos w=15u l=0.13u ng=8

* SHARING SWITCHES
XH2AP  T2AP P1 AP VSS  sg13_lv_nmos w=2.5u l=0.13u m=2 ad=0.475p pd=2.88u as=0.85p ps=5.68u pre_layout=0
XH6AP  T6AP P1 AP VSS  sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.475p pd=2.88u as=0.85p ps=5.68u pre_layout=0
XH6BP  T6BP P1 BP VSS  sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.475p pd=2.88u as=0.85p ps=5.68u pre_layout=0
XH10BP T10BP P1 BP VSS sg13_lv_nmos w=2.5u l=0.13u m=2 ad=0.475p pd=2.88u as=0.85p ps=5.68u pre_layout=0
XH2AN  T2AN P1 AN VSS  sg13_lv_nmos w=2.5u l=0.13u m=2 ad=0.475p pd=2.88u as=0.85p ps=5.68u pre_layout=0
XH6AN  T6AN P1 AN VSS  sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.475p pd=2.88u as=0.85p ps=5.68u pre_layout=0
XH6BN  T6BN P1 BN VSS  sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.475p pd=2.88u as=0.85p ps=5.68u pre_layout=0
XH10BN T10BN P1 BN VSS sg13_lv_nmos w=2.5u l=0.13u m=2 ad=0.475p pd=2.88u as=0.85p ps=5.68u pre_layout=0

* HALF BRIDGE
* Ten 2 um fingers as drawn on branch 0, the two end fingers with a wider B strip
XBP   AP P2 BP VSS sg13_lv_nmos w=2u l=0.13u m=8 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
XBP_E AP P2 BP VSS sg13_lv_nmos w=2u l=0.13u m=2 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
XBN   AN P2 BN VSS sg13_lv_nmos w=2u l=0.13u m=8 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
XBN_E AN P2 BN VSS sg13_lv_nmos w=2u l=0.13u m=2 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0

* UNIT GROUPS
* A row carries a 2.32 fF stub on top of its units' wiring, so the MIMs of 5- and 4-unit rows are
* trimmed until each of their units weighs what one of a 6-unit row does (26.86 fF with its share)
XC2AP  T2AP  VSS cap_cmim w=4.025u l=4.025u m=10
XC6AP  T6AP  VSS cap_cmim w=4.025u l=4.025u m=20
XC6BP  T6BP  VSS cap_cmim w=4.025u l=4.025u m=20
XC10BP T10BP VSS cap_cmim w=4.025u l=4.025u m=10
XC2AN  T2AN  VSS cap_cmim w=4.025u l=4.025u m=10
XC6AN  T6AN  VSS cap_cmim w=4.025u l=4.025u m=20
XC6BN  T6BN  VSS cap_cmim w=4.025u l=4.025u m=20
XC10BN T10BN VSS cap_cmim w=4.025u l=4.025u m=10

* WIRE ESTIMATES
* Drawn like branch 0, one sub-group a row of up to six units. Branch 0's extraction puts
* 1.476 fF a unit and 2.32 fF a row from a top plate to ground and the gate and P1 lines,
* 0.051 fF a unit to each input line and 0.052 fF a unit and 0.09 fF a row to its half bus.
* The last three hold no sample, so they are not lumped to ground.
CW2AP T2AP VSS 19.40f
CW6AP T6AP VSS 38.80f
CW6BP T6BP VSS 38.80f
CW10BP T10BP VSS 19.40f
CI2AP T2AP VINP 0.510f
CX2AP T2AP VINN 0.510f
CI6AP T6AP VINP 1.020f
CX6AP T6AP VINN 1.020f
CI6BP T6BP VINP 1.020f
CX6BP T6BP VINN 1.020f
CI10BP T10BP VINP 0.510f
CX10BP T10BP VINN 0.510f
CB2AP T2AP AP 0.700f
CB6AP T6AP AP 1.400f
CB6BP T6BP BP 1.400f
CB10BP T10BP BP 0.700f
CW2AN T2AN VSS 19.40f
CW6AN T6AN VSS 38.80f
CW6BN T6BN VSS 38.80f
CW10BN T10BN VSS 19.40f
CI2AN T2AN VINN 0.510f
CX2AN T2AN VINP 0.510f
CI6AN T6AN VINN 1.020f
CX6AN T6AN VINP 1.020f
CI6BN T6BN VINN 1.020f
CX6BN T6BN VINP 1.020f
CI10BN T10BN VINN 0.510f
CX10BN T10BN VINP 0.510f
CB2AN T2AN AN 0.700f
CB6AN T6AN AN 1.400f
CB6BN T6BN BN 1.400f
CB10BN T10BN BN 0.700f
* half bus, 28.0 fF (A) and 27.1 fF (B) in all on branch 0, less its top plates' coupling to it there
* (2.38 fF a half), which cancels once P1 joins them, and less the coupling to the inputs
CWAP AP VSS 25.38f
CIAP AP VINP 0.119f
CXAP AP VINN 0.119f
CWBP BP VSS 24.44f
CIBP BP VINP 0.119f
CXBP BP VINN 0.119f
CWAN AN VSS 25.38f
CIAN AN VINN 0.119f
CXAN AN VINP 0.119f
CWBN BN VSS 24.44f
CIBN BN VINN 0.119f
CXBN BN VINP 0.119f
* gate lines across the array, as the longest of branch 0
CWGP2 GP2 VSS 30f
CWGP6 GP6 VSS 30f
CWGP10 GP10 VSS 30f
CWGN2 GN2 VSS 30f
CWGN6 GN6 VSS 30f
CWGN10 GN10 VSS 30f
* P1 and P2 along the spine and their jogs to every row, as extracted on branch 0 (81.9 and 10.3 fF to
* all nets, lumped here to ground)
CWP1 P1 VSS 81.9f
CWP2 P2 VSS 10.3f
.ends pfb_slice2
