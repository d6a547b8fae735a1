* settling: the P2 half bridge and one F1 join on their real lines, from full-scale steps

.param vcm=0.4

* SUPPLIES
VDD  vdd  0 {vdd}
VCM  vcm0 0 {vcm}
RCM  vcm0 vcm 5
XCVCM vcm 0 cap_cmim w=40u l=40u m=4

* CLOCK
VCK ck0 0 PULSE(0 {vdd} 0.95n 100p 100p 2.4n 5n)
RCK ck0 clk 50
XCLK clk phi1 phi2 vdd 0 pfb_clkgen

* ENABLES
* P1 rises in the low phase of cycle 0 and stays up, as from cycle 12 of a frame; F1 is set in the low
* phase of cycle 2 for the high phase of cycle 3, as the sequencer registers it on the rising phi2
VP1E p1s 0 PWL(0 0 4.45n 0 4.55n {vdd})
RP1E p1s p1e 50
VF1E f1s 0 PWL(0 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0)
RF1E f1s f1e 50
* P2 is a level from the rising phi2 of cycle 1 to that of cycle 2, as the sequencer registers it
VP2E p2s 0 PWL(0 0 8.45n 0 8.55n {vdd} 13.45n {vdd} 13.55n 0)
RP2E p2s p2e 50

* LINE DRIVERS AND BOOST CAPACITORS AS IN PFB_TOP
XDP1 p1e vdd p1l p1k vcm vdd 0 pfb_boostdrv
XDF1 f1e phi1 f1l f1k vcm vdd 0 pfb_boostdrv
XDP2 p2e vdd p2l p2k vcm vdd 0 pfb_boostdrv
XCBP1 p1l p1k cap_cmim w=44.0u l=44.0u
XCBF1 f1l f1k cap_cmim w=20.5u l=20.5u
XCBP2 p2l p2k cap_cmim w=24.5u l=24.5u
CWP1L p1l 0 90f
CWF1L f1l 0 40f
CWP2L p2l 0 90f

* WINDOW SLICES
* Sampling gates held off
XS0 vcm vcm 0 0 0 0 0 0 0 0 p1l p2l z0ap z0an z0bp z0bn 0 pfb_slice0
XS1 vcm vcm 0 0 0 0 0 0 p1l p2l z1ap z1an z1bp z1bn 0 pfb_slice13
XS2 vcm vcm 0 0 0 0 0 0 p1l p2l z2ap z2an z2bp z2bn 0 pfb_slice2
XS3 vcm vcm 0 0 0 0 0 0 p1l p2l z3bp z3bn z3ap z3an 0 pfb_slice13

* FFT WITH ITS OUTPUT LOADS
XFFT z0ap z0an z0bp z0bn z1ap z1an z1bp z1bn z2ap z2an z2bp z2bn z3ap z3an z3bp z3bn
+ out0p out0n out1ip out1in out1qp out1qn out2p out2n 0 f1l 0 0 0 vcm 0 pfb_fft
XL0P out0p  0 cap_cmim w=11.5u l=11.5u
XL0N out0n  0 cap_cmim w=11.5u l=11.5u
XLIP out1ip 0 cap_cmim w=11.5u l=11.5u
XLIN out1in 0 cap_cmim w=11.5u l=11.5u
XLQP out1qp 0 cap_cmim w=11.5u l=11.5u
XLQN out1qn 0 cap_cmim w=11.5u l=11.5u
XL2P out2p  0 cap_cmim w=11.5u l=11.5u
XL2N out2n  0 cap_cmim w=11.5u l=11.5u

* STARTING CHARGE
* Branch 1 half A at the top of the range and branch 3 half A at the bottom, both sides, so the
* straight join c = z1A + z3A sees the full-scale step; branches 1 to 3 start at VCM otherwise. Branch 3's
* slice sits on the buses with its halves swapped, so its groups t5b and t9b form half A. Each
* unit's own plate node sits behind the kit's 55 mOhm series resistor, so it is set too. Branch 0 is
* drawn, and its extracted units start at 0 V, as uic leaves them, which only loads the F1 line.
.ic v(xs1.t1ap)=0.6 v(xs1.xc1ap.1)=0.6 v(xs1.t5ap)=0.6 v(xs1.xc5ap_6.1)=0.6 v(xs1.xc5ap_5.1)=0.6
+ v(xs1.t5bp)=0.4 v(xs1.xc5bp_6.1)=0.4 v(xs1.xc5bp_5.1)=0.4 v(xs1.t9bp)=0.4 v(xs1.xc9bp_5.1)=0.4
+ v(xs1.xc9bp_4.1)=0.4 v(xs1.t1an)=0.2 v(xs1.xc1an.1)=0.2 v(xs1.t5an)=0.2 v(xs1.xc5an_6.1)=0.2
+ v(xs1.xc5an_5.1)=0.2 v(xs1.t5bn)=0.4 v(xs1.xc5bn_6.1)=0.4 v(xs1.xc5bn_5.1)=0.4 v(xs1.t9bn)=0.4
+ v(xs1.xc9bn_5.1)=0.4 v(xs1.xc9bn_4.1)=0.4 v(xs2.t2ap)=0.4 v(xs2.xc2ap.1)=0.4 v(xs2.t6ap)=0.4
+ v(xs2.xc6ap.1)=0.4 v(xs2.t6bp)=0.4 v(xs2.xc6bp.1)=0.4 v(xs2.t10bp)=0.4 v(xs2.xc10bp.1)=0.4 v(xs2.t2an)=0.4
+ v(xs2.xc2an.1)=0.4 v(xs2.t6an)=0.4 v(xs2.xc6an.1)=0.4 v(xs2.t6bn)=0.4 v(xs2.xc6bn.1)=0.4 v(xs2.t10bn)=0.4
+ v(xs2.xc10bn.1)=0.4 v(xs3.t1ap)=0.4 v(xs3.xc1ap.1)=0.4 v(xs3.t5ap)=0.4 v(xs3.xc5ap_6.1)=0.4
+ v(xs3.xc5ap_5.1)=0.4 v(xs3.t5bp)=0.2 v(xs3.xc5bp_6.1)=0.2 v(xs3.xc5bp_5.1)=0.2 v(xs3.t9bp)=0.2
+ v(xs3.xc9bp_5.1)=0.2 v(xs3.xc9bp_4.1)=0.2 v(xs3.t1an)=0.4 v(xs3.xc1an.1)=0.4 v(xs3.t5an)=0.4
+ v(xs3.xc5an_6.1)=0.4 v(xs3.xc5an_5.1)=0.4 v(xs3.t5bn)=0.6 v(xs3.xc5bn_6.1)=0.6 v(xs3.xc5bn_5.1)=0.6
+ v(xs3.t9bn)=0.6 v(xs3.xc9bn_5.1)=0.6 v(xs3.xc9bn_4.1)=0.6
.ic v(z1ap)=0.6 v(z1an)=0.2 v(z3ap)=0.2 v(z3an)=0.6 v(z1bp)=0.4 v(z1bn)=0.4 v(z3bp)=0.4 v(z3bn)=0.4
+ v(z2ap)=0.4 v(z2an)=0.4 v(z2bp)=0.4 v(z2bn)=0.4

.option method=gear
.control
set num_threads=1
tran 5p 22n uic

* RESIDUES WHERE THE JOINS OPEN
* A switch opens as its line falls through about VCM plus a threshold, 0.9 V. The bridge joins branch 1's
* half A, at the top of the range, to its half B at VCM; the F1 join then meets branch 3's half A.
meas tran bridge_up when v(p2l)=0.9 rise=1
meas tran bridge_opens when v(p2l)=0.9 fall=1
meas tran bridge_start_a find v(xs1.t5ap) at=1n
meas tran bridge_start_b find v(xs1.t9bp) at=1n
meas tran bridge_end_a find v(xs1.t5ap) when v(p2l)=0.9 fall=1
meas tran bridge_end_b find v(xs1.t9bp) when v(p2l)=0.9 fall=1
meas tran join_up when v(f1l)=0.9 rise=1
meas tran join_opens when v(f1l)=0.9 fall=1
meas tran join_start_a find v(xs1.t5ap) when v(f1l)=0.9 rise=1
meas tran join_start_b find v(xs3.t9bp) when v(f1l)=0.9 rise=1
meas tran join_end_a find v(xs1.t5ap) when v(f1l)=0.9 fall=1
meas tran join_end_b find v(xs3.t9bp) when v(f1l)=0.9 fall=1
let bridge_residue = 100*abs(bridge_end_a - bridge_end_b)/abs(bridge_start_a - bridge_start_b)
let join_residue = 100*abs(join_end_a - join_end_b)/abs(join_start_a - join_start_b)
let bridge_window = (bridge_opens - bridge_up)*1e9
let join_window = (join_opens - join_up)*1e9
echo "bridge_window_ns = $&bridge_window"
echo "join_window_ns = $&join_window"
echo "bridge_residue_pct = $&bridge_residue"
echo "join_residue_pct = $&join_residue"
.endc
.end
