.subckt pfb_slice13 VINP VINN GP1 GP5 GP9 GN1 GN5 GN9 P1 P2 AP AN BP BN VSS

* SAMPLING SWITCHES
* 0.5 um a unit, tap 5 split 26 and 11 between the halves. Drawn as branch 0 is, one finger a row of
* up to six units with junctions of its own: a row's sampling and sharing fingers share the top-plate
* diffusion (0.19 um x w and w + 0.38 um each), every other side has its own (0.34 um x w and
* 2 w + 0.68 um). They are modelled as branch 0's extracted devices are (pre_layout=0), since the
* wire estimates below come from that extraction. As one device of several fingers with the kit's
* pre-layout overlaps, a unit of branches 1 to 3 weighed 0.7 % more than one of branch 0.
XS1AP   VINP GP1 T1AP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p pd=4.68u as=0.38p ps=2.38u pre_layout=0
XS5AP_6 VINP GP5 T5AP VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p pd=6.68u as=0.57p ps=3.38u pre_layout=0
XS5AP_5 VINP GP5 T5AP VSS sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.85p pd=5.68u as=0.475p ps=2.88u pre_layout=0
XS5BP_6 VINP GP5 T5BP VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p pd=6.68u as=0.57p ps=3.38u pre_layout=0
XS5BP_5 VINP GP5 T5BP VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.85p pd=5.68u as=0.475p ps=2.88u pre_layout=0
XS9BP_5 VINP GP9 T9BP VSS sg13_lv_nmos w=2.5u l=0.13u m=3 ad=0.85p pd=5.68u as=0.475p ps=2.88u pre_layout=0
XS9BP_4 VINP GP9 T9BP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p pd=4.68u as=0.38p ps=2.38u pre_layout=0
XS1AN   VINN GN1 T1AN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p pd=4.68u as=0.38p ps=2.38u pre_layout=0
XS5AN_6 VINN GN5 T5AN VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p pd=6.68u as=0.57p ps=3.38u pre_layout=0
XS5AN_5 VINN GN5 T5AN VSS sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.85p pd=5.68u as=0.475p ps=2.88u pre_layout=0
XS5BN_6 VINN GN5 T5BN VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p pd=6.68u as=0.57p ps=3.38u pre_layout=0
XS5BN_5 VINN GN5 T5BN VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.85p pd=5.68u as=0.475p ps=2.88u pre_layout=0
XS9BN_5 VINN GN9 T9BN VSS sg13_lv_nmos w=2.5u l=0.13u m=3 ad=0.85p pd=5.68u as=0.475p ps=2.88u pre_layout=0
XS9BN_4 VINN GN9 T9BN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p pd=4.68u as=0.38p ps=2.38u pre_layout=0

* CROSS-COUPLED OFF FINGERS
* One a sampling switch, as wide, from the other input: a held plate then follows both inputs
* alike through its off devices and their strips, so the differential input leaves no charge on it.
XOFF1AP   VINN VSS T1AP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p pd=4.68u as=0.68p ps=4.68u pre_layout=0
XOFF5AP_6 VINN VSS T5AP VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p pd=6.68u as=1.02p ps=6.68u pre_layout=0
XOFF5AP_5 VINN VSS T5AP VSS sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.85p pd=5.68u as=0.85p ps=5.68u pre_layout=0
XOFF5BP_6 VINN VSS T5BP VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p pd=6.68u as=1.02p ps=6.68u pre_layout=0
XOFF5BP_5 VINN VSS T5BP VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.85p pd=5.68u as=0.85p ps=5.68u pre_layout=0
XOFF9BP_5 VINN VSS T9BP VSS sg13_lv_nmos w=2.5u l=0.13u m=3 ad=0.85p pd=5.68u as=0.85p ps=5.68u pre_layout=0
XOFF9BP_4 VINN VSS T9BP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p pd=4.68u as=0.68p ps=4.68u pre_layout=0
XOFF1AN   VINP VSS T1AN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p pd=4.68u as=0.68p ps=4.68u pre_layout=0
XOFF5AN_6 VINP VSS T5AN VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p pd=6.68u as=1.02p ps=6.68u pre_layout=0
XOFF5AN_5 VINP VSS T5AN VSS sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.85p pd=5.68u as=0.85p ps=5.68u pre_layout=0
XOFF5BN_6 VINP VSS T5BN VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p pd=6.68u as=1.02p ps=6.68u pre_layout=0
XOFF5BN_5 VINP VSS T5BN VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.85p pd=5.68u as=0.85p ps=5.68u pre_layout=0
XOFF9BN_5 VINP VSS T9BN VSS sg13_lv_nmos w=2.5u l=0.13u m=3 ad=0.85p pd=5.68u as=0.85p ps=5.68u pre_layout=0
XOFF9BN_4 VINP VSS T9BN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p pd=4.68u as=0.68p ps=4.68u pre_layout=0

* GATE LOAD DUMMIES
* Every tap line carries 40 units of switch
XD1P VINP GP1 VINP VSS sg13_lv_nmos w=18u l=0.13u ng=9
XD5P VINP GP5 VINP VSS sg13_lv_nmos w=1.5u l=0.13u
XD9P VINP GP9 VINP VSS sg13_lv_nmos w=10.5u l=0.13u ng=6
XD1N VINN GN1 VINN VSS sg13_lv_nmos w=18u l=0.13u ng=9
XD5N VINN GN5 VINN VSS sg13_lv_nmos w=1.5u l=0.13u
XD9N VINN GN9 VINN VSS sg13_lv_nmos w=10.5u l=0.13u ng=6

* SHARING SWITCHES
XH1AP   T1AP P1 AP VSS sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
XH5AP_6 T5AP P1 AP VSS sg13_lv_nmos w=3u l=0.13u ad=0.57p pd=3.38u as=1.02p ps=6.68u pre_layout=0
XH5AP_5 T5AP P1 AP VSS sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.475p pd=2.88u as=0.85p ps=5.68u pre_layout=0
XH5BP_6 T5BP P1 BP VSS sg13_lv_nmos w=3u l=0.13u ad=0.57p pd=3.38u as=1.02p ps=6.68u pre_layout=0
XH5BP_5 T5BP P1 BP VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.85p ps=5.68u pre_layout=0
XH9BP_5 T9BP P1 BP VSS sg13_lv_nmos w=2.5u l=0.13u m=3 ad=0.475p pd=2.88u as=0.85p ps=5.68u pre_layout=0
XH9BP_4 T9BP P1 BP VSS sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
XH1AN   T1AN P1 AN VSS sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
XH5AN_6 T5AN P1 AN VSS sg13_lv_nmos w=3u l=0.13u ad=0.57p pd=3.38u as=1.02p ps=6.68u pre_layout=0
XH5AN_5 T5AN P1 AN VSS sg13_lv_nmos w=2.5u l=0.13u m=4 ad=0.475p pd=2.88u as=0.85p ps=5.68u pre_layout=0
XH5BN_6 T5BN P1 BN VSS sg13_lv_nmos w=3u l=0.13u ad=0.57p pd=3.38u as=1.02p ps=6.68u pre_layout=0
XH5BN_5 T5BN P1 BN VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.85p ps=5.68u pre_layout=0
XH9BN_5 T9BN P1 BN VSS sg13_lv_nmos w=2.5u l=0.13u m=3 ad=0.475p pd=2.88u as=0.85p ps=5.68u pre_layout=0
XH9BN_4 T9BN P1 BN VSS sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0

* HALF BRIDGE
* Ten 2 um fingers as drawn on branch 0, the two end fingers with a wider B strip
XBP   AP P2 BP VSS sg13_lv_nmos w=2u l=0.13u m=8 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
XBP_E AP P2 BP VSS sg13_lv_nmos w=2u l=0.13u m=2 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
XBN   AN P2 BN VSS sg13_lv_nmos w=2u l=0.13u m=8 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
XBN_E AN P2 BN VSS sg13_lv_nmos w=2u l=0.13u m=2 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0

* UNIT GROUPS
* A row carries a 2.32 fF stub on top of its units' wiring, so the MIMs of 5- and 4-unit rows are
* trimmed until each of their units weighs what one of a 6-unit row does (26.86 fF with its share)
XC1AP   T1AP VSS cap_cmim w=4.015u l=4.015u m=4
XC5AP_6 T5AP VSS cap_cmim w=4.03u l=4.03u m=6
XC5AP_5 T5AP VSS cap_cmim w=4.025u l=4.025u m=20
XC5BP_6 T5BP VSS cap_cmim w=4.03u l=4.03u m=6
XC5BP_5 T5BP VSS cap_cmim w=4.025u l=4.025u m=5
XC9BP_5 T9BP VSS cap_cmim w=4.025u l=4.025u m=15
XC9BP_4 T9BP VSS cap_cmim w=4.015u l=4.015u m=4
XC1AN   T1AN VSS cap_cmim w=4.015u l=4.015u m=4
XC5AN_6 T5AN VSS cap_cmim w=4.03u l=4.03u m=6
XC5AN_5 T5AN VSS cap_cmim w=4.025u l=4.025u m=20
XC5BN_6 T5BN VSS cap_cmim w=4.03u l=4.03u m=6
XC5BN_5 T5BN VSS cap_cmim w=4.025u l=4.025u m=5
XC9BN_5 T9BN VSS cap_cmim w=4.025u l=4.025u m=15
XC9BN_4 T9BN VSS cap_cmim w=4.015u l=4.015u m=4

* WIRE ESTIMATES
* Drawn like branch 0, one sub-group a row of up to six units. Branch 0's extraction puts
* 1.476 fF a unit and 2.32 fF a row from a top plate to ground and the gate and P1 lines,
* 0.051 fF a unit to each input line and 0.052 fF a unit and 0.09 fF a row to its half bus.
* The last three hold no sample, so they are not lumped to ground.
CW1AP T1AP VSS 8.22f
CW5AP T5AP VSS 49.98f
CW5BP T5BP VSS 20.88f
CW9BP T9BP VSS 37.32f
CI1AP T1AP VINP 0.204f
CX1AP T1AP VINN 0.204f
CI5AP T5AP VINP 1.326f
CX5AP T5AP VINN 1.326f
CI5BP T5BP VINP 0.561f
CX5BP T5BP VINN 0.561f
CI9BP T9BP VINP 0.969f
CX9BP T9BP VINN 0.969f
CB1AP T1AP AP 0.298f
CB5AP T5AP AP 1.802f
CB5BP T5BP BP 0.752f
CB9BP T9BP BP 1.348f
CW1AN T1AN VSS 8.22f
CW5AN T5AN VSS 49.98f
CW5BN T5BN VSS 20.88f
CW9BN T9BN VSS 37.32f
CI1AN T1AN VINN 0.204f
CX1AN T1AN VINP 0.204f
CI5AN T5AN VINN 1.326f
CX5AN T5AN VINP 1.326f
CI5BN T5BN VINN 0.561f
CX5BN T5BN VINP 0.561f
CI9BN T9BN VINN 0.969f
CX9BN T9BN VINP 0.969f
CB1AN T1AN AN 0.298f
CB5AN T5AN AN 1.802f
CB5BN T5BN BN 0.752f
CB9BN T9BN BN 1.348f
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
CWGP1 GP1 VSS 30f
CWGP5 GP5 VSS 30f
CWGP9 GP9 VSS 30f
CWGN1 GN1 VSS 30f
CWGN5 GN5 VSS 30f
CWGN9 GN9 VSS 30f
* P1 and P2 along the spine and their jogs to every row, as extracted on branch 0 (81.9 and 10.3 fF to
* all nets, lumped here to ground)
CWP1 P1 VSS 81.9f
CWP2 P2 VSS 10.3f
.ends pfb_slice13
