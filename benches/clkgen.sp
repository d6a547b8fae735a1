* clkgen: pfb_clkgen on its own loads for six clock cycles, one enable pattern of the frame a cycle
.param vcm=0.4

* SUPPLIES
VDD  vdd  0 {vdd}
VCM  vcm0 0 {vcm}
RCM  vcm0 vcm 5

* CLOCK
VCK  ck0 0 PULSE(0 {vdd} 0.95n 100p 100p 2.4n 5n)
RCK  ck0 clk 50

* ENABLES
* Cycle k opens its phi1 window near 1 ns + 5 ns k, and cycles 0 to 5 stand for cycles 11 to 15 and 0 of a
* frame. A phi1 enable moves 0.6 ns after phi2 rises and a phi2 enable 0.6 ns after phi1 rises, where
* the sequencer's registers move them. Taps 11 and 0 take turns on one pair of bootstraps, tap 12 on another.
.param p1=4.5n p2=1.6n e=0.1n
VSA  sa   0 PWL(0 0 {p1} 0 {p1+e} {vdd} {p1+5n} {vdd} {p1+5n+e} 0)
VSB  sb   0 PWL(0 {vdd} {p1} {vdd} {p1+e} 0 {p1+20n} 0 {p1+20n+e} {vdd})
VRE  re   0 PWL(0 {vdd} {p1} {vdd} {p1+e} 0 {p1+15n} 0 {p1+15n+e} {vdd})
VROE roe  0 PWL(0 0 {p1+5n} 0 {p1+5n+e} {vdd} {p1+10n} {vdd} {p1+10n+e} 0)
VF1E f1e  0 PWL(0 0 {p1+10n} 0 {p1+10n+e} {vdd} {p1+15n} {vdd} {p1+15n+e} 0)
VP2E p2e  0 PWL(0 0 {p2+10n} 0 {p2+10n+e} {vdd} {p2+15n} {vdd} {p2+15n+e} 0)
VF2E f2e  0 PWL(0 0 {p2+15n} 0 {p2+15n+e} {vdd} {p2+20n} {vdd} {p2+20n+e} 0)
VLOW low  0 0

* CLOCK GENERATOR
XCLK clk phi1 phi2 vdd 0 pfb_clkgen

* SAMPLING GATE GENERATORS
* The 22 bootstraps that stay disabled are two instances of eleven. With EN low their enable gates hold
* OFF and DISCHARGE at VDD, so each copy loads PHI1 as the others do.
XBPA vcm sa  phi1 gpa vdd 0 pfb_bootstrap
XBNA vcm sa  phi1 gna vdd 0 pfb_bootstrap
XBPB vcm sb  phi1 gpb vdd 0 pfb_bootstrap
XBNB vcm sb  phi1 gnb vdd 0 pfb_bootstrap
XBPX vcm low phi1 gpx vdd 0 pfb_bootstrap m=11
XBNX vcm low phi1 gnx vdd 0 pfb_bootstrap m=11

* sampling switch and dummies of a 40-unit line, and its wire
.subckt tapload gate vin
XSW vin gate vin 0 sg13_lv_nmos w=20u l=0.13u ng=11
CW gate 0 15f
.ends tapload
XGPA gpa vcm tapload
XGNA gna vcm tapload
XGPB gpb vcm tapload
XGNB gnb vcm tapload
XGPX gpx vcm tapload m=11
XGNX gnx vcm tapload m=11

* SEQUENCER REGISTERS
* A register's clock pin drives one inverter in every state, so each phase gets its count of the kit
* register, held in reset: 12 on phi1 and 18 on phi2 in the synthesized sequencer.
XQ1 q1 phi1 low low vdd 0 sg13g2_dfrbpq_1 m=12
XQ2 q2 phi2 low low vdd 0 sg13g2_dfrbpq_1 m=18

* LINE DRIVERS
* As pfb_top wires them, with its boost capacitors. The clock sees only their enable gates, so the
* lines' switch gates, junctions and wire are lumped.
XDR  re  phi1 rl  rk  vcm vdd 0 pfb_boostdrv
XDRO roe phi1 rol rok vcm vdd 0 pfb_boostdrv
XDF1 f1e phi1 f1l f1k vcm vdd 0 pfb_boostdrv
XDP2 p2e phi2 p2l p2k vcm vdd 0 pfb_boostdrv
XDF2 f2e phi2 f2l f2k vcm vdd 0 pfb_boostdrv
XDO  f2e phi2 ol  ok  vcm vdd 0 pfb_boostdrv
XCBR  rl  rk  cap_cmim w=20.5u l=20.5u
XCBRO rol rok cap_cmim w=15.0u l=15.0u
XCBF1 f1l f1k cap_cmim w=20.5u l=20.5u
XCBP2 p2l p2k cap_cmim w=24.5u l=24.5u
XCBF2 f2l f2k cap_cmim w=20.5u l=20.5u
XCBO  ol  ok  cap_cmim w=15.8u l=15.8u
CLR  rl  0 180f
CLRO rol 0 105f
CLF1 f1l 0 276f
CLP2 p2l 0 312f
CLF2 f2l 0 276f
CLO  ol  0 128f

.option method=gear klu
.control
set num_threads=1
save v(clk) v(phi1) v(phi2) v(vdd)
tran 20p 31n
set wr_singlescale
set wr_vecnames
wrdata clkgen.dat v(clk) v(phi1) v(phi2) v(vdd)
.endc
.end
