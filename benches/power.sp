* power: whole circuit at typical, normal mode, sequencer as kit cells, test buffer off
.include $ROOT/cells/pfb_top.spice
.include $ROOT/build/rtl/pfb_sequencer_cells.spice

.param fs=200e6 amp=0.2 vcm=0.4

* SUPPLIES
VDD  vdd  0 {vdd}
VDDH vddh 0 {vddh}
VCM  vcm0 0 {vcm}
RCM  vcm0 vcm 5

* CLOCK AND CONTROLS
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
* Half-scale fs/4 tone, so every switch moves charge
BST stim 0 V = amp*cos(2*pi*fs/4*time)
EP inp0 vcm stim 0 0.5
EN inn0 vcm stim 0 -0.5
RINP inp0 vinp 50
RINN inn0 vinn 50

* DEVICE UNDER TEST
XDUT vinp vinn vcm clk rst_n test_en ts0 ts1 ts2 ts3 tc0 tc1
+ out0p out0n out1ip out1in out1qp out1qn out2p out2n valid toutp toutn vdd vddh 0 pfb_top

* LOADS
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
save i(vdd) i(vddh) i(vcm) v(vdd) v(vddh) v(vcm0) v(stim) v(valid)
+ v(out0p) v(out0n) v(out1ip) v(out1in) v(out1qp) v(out1qn) v(out2p) v(out2n)
tran 0.1n 171n uic
* supply powers in mW over frame 1, after the start-up frame
let pvdd_t = -v(vdd)*i(vdd)*1e3
let pvddh_t = -v(vddh)*i(vddh)*1e3
let pvcm_t = -v(vcm0)*i(vcm)*1e3
meas tran pvdd avg pvdd_t from=91n to=171n
meas tran pvddh avg pvddh_t from=91n to=171n
meas tran pvcm avg pvcm_t from=91n to=171n
* VCM counts only where it delivers power
let pvcm_counted = pvcm*(pvcm gt 0)
let ptotal = pvdd + pvddh + pvcm_counted
echo "power_vdd_mw = $&pvdd"
echo "power_vddh_mw = $&pvddh"
echo "power_vcm_mw = $&pvcm"
echo "power_mw = $&ptotal"
* outputs for make demo
set wr_singlescale
set wr_vecnames
wrdata outputs.dat v(stim) v(valid) v(out0p) v(out0n) v(out1ip) v(out1in) v(out1qp) v(out1qn) v(out2p) v(out2n)
.endc
.end
