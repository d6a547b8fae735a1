.subckt pfb_fft Z0AP Z0AN Z0BP Z0BN Z1AP Z1AN Z1BP Z1BN Z2AP Z2AN Z2BP Z2BN Z3AP Z3AN Z3BP Z3BN
+ OUT0P OUT0N OUT1IP OUT1IN OUT1QP OUT1QN OUT2P OUT2N R F1 F2 O RO VCM VSS

* BUS RESETS
* 8 um: with P1 on, clears a half and its units in the one phi1 window of cycle 15. At 4 um about 6 %
* stayed on the units at ss_hot, and the next frame read 1.2 % of this one.
XR0AP Z0AP R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR0AN Z0AN R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR0BP Z0BP R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR0BN Z0BN R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR1AP Z1AP R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR1AN Z1AN R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR1BP Z1BP R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR1BN Z1BN R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR2AP Z2AP R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR2AN Z2AN R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR2BP Z2BP R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR2BN Z2BN R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR3AP Z3AP R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR3AN Z3AN R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR3BP Z3BP R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR3BN Z3BN R VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4

* STAGE 1
* 16 um: the join runs through both halves' sharing switches as well. An even finger count gives the
* drain less junction than the source, so stages 1 and 2 put one drain and one source on every half.
* a = z0A + z2A, c = z1A + z3A straight
XF1AP0 Z0AP F1 Z2AP VSS sg13_lv_nmos w=16u l=0.13u ng=8
XF1AN0 Z0AN F1 Z2AN VSS sg13_lv_nmos w=16u l=0.13u ng=8
XF1AP1 Z3AP F1 Z1AP VSS sg13_lv_nmos w=16u l=0.13u ng=8
XF1AN1 Z3AN F1 Z1AN VSS sg13_lv_nmos w=16u l=0.13u ng=8
* b = z0B - z2B, d = z1B - z3B through swapped lines
XF1BP0 Z0BP F1 Z2BN VSS sg13_lv_nmos w=16u l=0.13u ng=8
XF1BN0 Z0BN F1 Z2BP VSS sg13_lv_nmos w=16u l=0.13u ng=8
XF1BP1 Z1BP F1 Z3BN VSS sg13_lv_nmos w=16u l=0.13u ng=8
XF1BN1 Z1BN F1 Z3BP VSS sg13_lv_nmos w=16u l=0.13u ng=8

* STAGE 2
* X0 = a + c straight, X2 = a - c swapped
XF2P0 Z1AP F2 Z0AP VSS sg13_lv_nmos w=16u l=0.13u ng=8
XF2N0 Z1AN F2 Z0AN VSS sg13_lv_nmos w=16u l=0.13u ng=8
XF2P2 Z2AP F2 Z3AN VSS sg13_lv_nmos w=16u l=0.13u ng=8
XF2N2 Z2AN F2 Z3AP VSS sg13_lv_nmos w=16u l=0.13u ng=8
* After F1 the B halves of a pair hold opposite values, so the F1 swap is repeated here
XF2PI Z2BN F2 Z0BP VSS sg13_lv_nmos w=16u l=0.13u ng=8
XF2NI Z2BP F2 Z0BN VSS sg13_lv_nmos w=16u l=0.13u ng=8
XF2PQ Z3BN F2 Z1BP VSS sg13_lv_nmos w=16u l=0.13u ng=8
XF2NQ Z3BP F2 Z1BN VSS sg13_lv_nmos w=16u l=0.13u ng=8

* OUTPUT SWITCHES
* 4 um: the 200 fF load settles through it well inside the phi2 window
XOP0 Z0AP O OUT0P  VSS sg13_lv_nmos w=4u l=0.13u ng=2
XON0 Z0AN O OUT0N  VSS sg13_lv_nmos w=4u l=0.13u ng=2
XOPI Z0BP O OUT1IP VSS sg13_lv_nmos w=4u l=0.13u ng=2
XONI Z0BN O OUT1IN VSS sg13_lv_nmos w=4u l=0.13u ng=2
* Q = -d, so the Q output is taken swapped
XOPQ Z1BN O OUT1QP VSS sg13_lv_nmos w=4u l=0.13u ng=2
XONQ Z1BP O OUT1QN VSS sg13_lv_nmos w=4u l=0.13u ng=2
XOP2 Z2AP O OUT2P  VSS sg13_lv_nmos w=4u l=0.13u ng=2
XON2 Z2AN O OUT2N  VSS sg13_lv_nmos w=4u l=0.13u ng=2

* DUMMY OUTPUT JUNCTIONS
* Halves 1A, 2B, 3A and 3B carry no output switch. Without these their branches weighed about 2 fF of
* bus less than the others, which alone took the side-lobe from 59.6 to 56.7 dB.
XJ1AP Z1AP VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XJ1AN Z1AN VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XJ2BP Z2BP VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XJ2BN Z2BN VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XJ3AP Z3AP VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XJ3AN Z3AN VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XJ3BP Z3BP VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XJ3BN Z3BN VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* OUTPUT RESETS
XRO0P OUT0P  RO VCM VSS sg13_lv_nmos w=2u l=0.13u
XRO0N OUT0N  RO VCM VSS sg13_lv_nmos w=2u l=0.13u
XROIP OUT1IP RO VCM VSS sg13_lv_nmos w=2u l=0.13u
XROIN OUT1IN RO VCM VSS sg13_lv_nmos w=2u l=0.13u
XROQP OUT1QP RO VCM VSS sg13_lv_nmos w=2u l=0.13u
XROQN OUT1QN RO VCM VSS sg13_lv_nmos w=2u l=0.13u
XRO2P OUT2P  RO VCM VSS sg13_lv_nmos w=2u l=0.13u
XRO2N OUT2N  RO VCM VSS sg13_lv_nmos w=2u l=0.13u

* WIRE ESTIMATES
* butterfly crossings between the slices, shielded
CW0AP Z0AP VSS 10f
CW0AN Z0AN VSS 10f
CW0BP Z0BP VSS 10f
CW0BN Z0BN VSS 10f
CW1AP Z1AP VSS 10f
CW1AN Z1AN VSS 10f
CW1BP Z1BP VSS 10f
CW1BN Z1BN VSS 10f
CW2AP Z2AP VSS 10f
CW2AN Z2AN VSS 10f
CW2BP Z2BP VSS 10f
CW2BN Z2BN VSS 10f
CW3AP Z3AP VSS 10f
CW3AN Z3AN VSS 10f
CW3BP Z3BP VSS 10f
CW3BN Z3BN VSS 10f
* output routes to the ADC
CWO0P OUT0P  VSS 15f
CWO0N OUT0N  VSS 15f
CWOIP OUT1IP VSS 15f
CWOIN OUT1IN VSS 15f
CWOQP OUT1QP VSS 15f
CWOQN OUT1QN VSS 15f
CWO2P OUT2P  VSS 15f
CWO2N OUT2N  VSS 15f
.ends pfb_fft
