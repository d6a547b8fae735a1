* channels: whole circuit from a ramped start-up, centre tones and channel 0's highest lobes, one tone a frame
.include $ROOT/cells/pfb_top.spice
.include $ROOT/build/rtl/pfb_sequencer_cells.spice

.param fs=200e6 amp=0.2 vcm=0.4
* the two lobes beyond the first null that the model gives highest for channel 0, in fs
.param lobea=0.2138 lobeb=0.4385
.func edge(x) {min(max(x/1n, 0), 1)}
.func frame(t0) {edge(time-t0+0.5n) - edge(time-t0-79.5n)}

* SUPPLIES
* Ramped from zero, with the unit groups at their power-up levels
VDD  vdd  0 PWL(0 0 1.5n {vdd})
VDDH vddh 0 PWL(0 0 1.5n {vddh})
VCM  vcm0 0 PWL(0 0 1.5n {vcm})
RCM  vcm0 vcm 5
.include $ROOT/benches/unit_levels.inc

* CLOCK AND CONTROLS
* First rising edge at 1 ns; reset released in the low phase, so cycle 0 of frame 0 opens at 11 ns
VCK  ck0 0 PULSE(0 {vdd} 0.95n 100p 100p 2.4n 5n)
RCK  ck0 clk 50
VRST rst0 0 PWL(0 0 3.45n 0 3.55n {vdd})
RRST rst0 rst_n 50
VTL  tlow 0 0
RTE  tlow test_en 50
RTS0 tlow ts0 50
RTS1 tlow ts1 50
RTS2 tlow ts2 50
RTS3 tlow ts3 50
RTC0 tlow tc0 50
RTC1 tlow tc1 50

* INPUT
* Frame j opens its cycle 0 at 11 ns + 80 ns j. Its tone runs from the middle of phi2 in the cycle 15
* before it to the same point of its own cycle 15, so that no edge falls inside an opening of O, the
* release of R or a tracking window, and the buses, the held plates and the outputs all see the tone
* until their own opening. Frame 0 is the first that VALID marks after start-up and frame 1 the
* zero-input reference in steady state. Frame 2 carries DC and fs/2 together, whose leakage into each
* other is far below the figures' resolution, frames 3 and 4 fs/4 at 0 and 90 degrees, and frames 5 to 8
* the two lobes at 0 and 90 degrees. Phases count from the nominal sampling of tap 0, the clock fall
* 2.5 ns into cycle 0.
BST stim 0 V = amp*frame(169.75n)*(1 + cos(2*pi*fs/2*(time-173.5n)))
+ + amp*frame(249.75n)*cos(2*pi*fs/4*(time-253.5n))
+ + amp*frame(329.75n)*cos(2*pi*fs/4*(time-333.5n)+pi/2)
+ + amp*frame(409.75n)*cos(2*pi*lobea*fs*(time-413.5n))
+ + amp*frame(489.75n)*cos(2*pi*lobea*fs*(time-493.5n)+pi/2)
+ + amp*frame(569.75n)*cos(2*pi*lobeb*fs*(time-573.5n))
+ + amp*frame(649.75n)*cos(2*pi*lobeb*fs*(time-653.5n)+pi/2)
EP inp0 vcm stim 0 0.5
EN inn0 vcm stim 0 -0.5
RINP inp0 vinp 50
RINN inn0 vinn 50

* DEVICE UNDER TEST
XDUT vinp vinn vcm clk rst_n test_en ts0 ts1 ts2 ts3 tc0 tc1
+ out0p out0n out1ip out1in out1qp out1qn out2p out2n valid toutp toutn vdd vddh 0 pfb_top

* LOADS
* ADC stand-ins, 200 fF each
XL0P out0p  0 cap_cmim w=11.5u l=11.5u
XL0N out0n  0 cap_cmim w=11.5u l=11.5u
XLIP out1ip 0 cap_cmim w=11.5u l=11.5u
XLIN out1in 0 cap_cmim w=11.5u l=11.5u
XLQP out1qp 0 cap_cmim w=11.5u l=11.5u
XLQN out1qn 0 cap_cmim w=11.5u l=11.5u
XL2P out2p  0 cap_cmim w=11.5u l=11.5u
XL2N out2n  0 cap_cmim w=11.5u l=11.5u
CTP toutp 0 5p
CTN toutn 0 5p

.option method=gear klu reltol=1e-2
.control
set num_threads=1
save v(out0p) v(out0n) v(out1ip) v(out1in) v(out1qp) v(out1qn) v(out2p) v(out2n) v(valid) v(xdut.gp0) v(stim)
tran 0.1n 770n uic
set wr_singlescale
set wr_vecnames
wrdata channels.dat v(out0p) v(out0n) v(out1ip) v(out1in) v(out1qp) v(out1qn) v(out2p) v(out2n) v(valid) v(xdut.gp0) v(stim)
.endc
.end
