* testmux: test mux and buffer on their real loads, TEST_EN and the channel select stepping

.param vcm=0.4 swing=0.2

* SUPPLIES
* Ramped from zero, VDDH after VDD, so that every shifter latches from defined inputs
VDD  vdd  0 PWL(0 0 1n {vdd})
VDDH vddh 0 PWL(0 0 1n 0 2n {vddh})

* CONTROLS
* Test path on at 15 ns with channel 0, once the buffer's reference has settled, then channels 1, 3
* and 2 for 30 ns each, off, and back to channel 0 while off
VTE  te0 0 PWL(0 0 15n 0 15.1n {vdd} 145n {vdd} 145.1n 0)
RTE  te0 test_en 50
VTC0 tc00 0 PWL(0 0 55n 0 55.1n {vdd} 115n {vdd} 115.1n 0)
RTC0 tc00 tc0 50
VTC1 tc10 0 PWL(0 0 85n 0 85.1n {vdd} 175n {vdd} 175.1n 0)
RTC1 tc10 tc1 50

* BANK OUTPUTS
* Held at the extremes of full scale through the output switch's resistance, loads as in pfb_top
VOP outp 0 {vcm+swing}
VON outn 0 {vcm-swing}
R0P  outp out0p  1k
R0N  outn out0n  1k
RIP  outp out1ip 1k
RIN  outn out1in 1k
RQP  outp out1qp 1k
RQN  outn out1qn 1k
R2P  outp out2p  1k
R2N  outn out2n  1k
XL0P out0p  0 cap_cmim w=11.5u l=11.5u
XL0N out0n  0 cap_cmim w=11.5u l=11.5u
XLIP out1ip 0 cap_cmim w=11.5u l=11.5u
XLIN out1in 0 cap_cmim w=11.5u l=11.5u
XLQP out1qp 0 cap_cmim w=11.5u l=11.5u
XLQN out1qn 0 cap_cmim w=11.5u l=11.5u
XL2P out2p  0 cap_cmim w=11.5u l=11.5u
XL2N out2n  0 cap_cmim w=11.5u l=11.5u

* DEVICES UNDER TEST
XTM out0p out0n out1ip out1in out1qp out1qn out2p out2n muxp muxn
+ test_en tc0 tc1 enh enhb vdd vddh 0 pfb_testmux
XTB muxp muxn toutp toutn enh vddh 0 pfb_testbuf
CTP toutp 0 5p
CTN toutn 0 5p

.option method=gear

.control
set num_threads=1
tran 10p 190n uic
set wr_singlescale
set wr_vecnames
wrdata testmux.dat allv
.endc
.end
