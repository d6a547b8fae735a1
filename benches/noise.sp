* noise: .noise on the network of every counted switch phase, propagated to the outputs by noise_post.py
.param vcm=0.4 boot={vcm+vdd} kick={vdd+0.75*vcm}

* SUPPLIES AND INPUT
VCM  vcm 0 {vcm}
VBT  bootref 0 {boot}
VKK  kickref 0 {kick}
VIP  inp0 0 dc {vcm} ac 1
RINP inp0 vinp 50
VIN  inn0 0 dc {vcm}
RINN inn0 vinn 50

* GATE LINES
* Held at the levels their drivers give while on: the bootstrapped level at mid-range input for the
* sampling switches, VDD + 0.75 VCM for the kicked lines. Each .noise below turns one phase on.
VG0 gp0 0 0
EG0 gn0 0 gp0 0 1
VG1 gp1 0 0
EG1 gn1 0 gp1 0 1
VG2 gp2 0 0
EG2 gn2 0 gp2 0 1
VG3 gp3 0 0
EG3 gn3 0 gp3 0 1
VG4 gp4 0 0
EG4 gn4 0 gp4 0 1
VG5 gp5 0 0
EG5 gn5 0 gp5 0 1
VG6 gp6 0 0
EG6 gn6 0 gp6 0 1
VG7 gp7 0 0
EG7 gn7 0 gp7 0 1
VG8 gp8 0 0
EG8 gn8 0 gp8 0 1
VG9 gp9 0 0
EG9 gn9 0 gp9 0 1
VG10 gp10 0 0
EG10 gn10 0 gp10 0 1
VG11 gp11 0 0
EG11 gn11 0 gp11 0 1
VG12 gp12 0 0
EG12 gn12 0 gp12 0 1
Vp1l p1l 0 0
Vp2l p2l 0 0
Vrl rl 0 0
Vf1l f1l 0 0
Vf2l f2l 0 0
Vol ol 0 0
Vrol rol 0 0

* NETWORK
XS0 vinp vinn gp0 gp4 gp8 gp12 gn0 gn4 gn8 gn12 p1l p2l z0ap z0an z0bp z0bn 0 pfb_slice0
XS1 vinp vinn gp1 gp5 gp9 gn1 gn5 gn9 p1l p2l z1ap z1an z1bp z1bn 0 pfb_slice13
XS2 vinp vinn gp2 gp6 gp10 gn2 gn6 gn10 p1l p2l z2ap z2an z2bp z2bn 0 pfb_slice2
XS3 vinp vinn gp11 gp7 gp3 gn11 gn7 gn3 p1l p2l z3bp z3bn z3ap z3an 0 pfb_slice13
XFFT z0ap z0an z0bp z0bn z1ap z1an z1bp z1bn z2ap z2an z2bp z2bn z3ap z3an z3bp z3bn
+ out0p out0n out1ip out1in out1qp out1qn out2p out2n rl f1l f2l ol rol vcm 0 pfb_fft
XL0P out0p  0 cap_cmim w=11.5u l=11.5u
XL0N out0n  0 cap_cmim w=11.5u l=11.5u
XLIP out1ip 0 cap_cmim w=11.5u l=11.5u
XLIN out1in 0 cap_cmim w=11.5u l=11.5u
XLQP out1qp 0 cap_cmim w=11.5u l=11.5u
XLQN out1qn 0 cap_cmim w=11.5u l=11.5u
XL2P out2p  0 cap_cmim w=11.5u l=11.5u
XL2N out2n  0 cap_cmim w=11.5u l=11.5u

.control
set num_threads=1
op
let boot_v = v(bootref)
set bootv = $&boot_v
let kick_v = v(kickref)
set kickv = $&kick_v
* Single-sided rms integrated to 100 GHz: on the node itself for a sample or reset, across the opening
* switch (unit node to unit node) for a join. The N side is alike and independent. Branch 0's groups of
* 29 units are drawn as rows of five and six units, each with its own switches, so their samples are read
* on one 5-unit row and scaled by noise_post.py, and their joins are read on that row.
* S0A
alter vg0 dc = $bootv
noise v(xs0.t0ap) vip dec 10 1k 100g
let rms = noise2.onoise_total
echo "noise_rms S0A $&rms"
* S1A
alter vg0 dc = 0
alter vg1 dc = $bootv
noise v(xs1.t1ap) vip dec 10 1k 100g
let rms = noise4.onoise_total
echo "noise_rms S1A $&rms"
* S2A
alter vg1 dc = 0
alter vg2 dc = $bootv
noise v(xs2.t2ap) vip dec 10 1k 100g
let rms = noise6.onoise_total
echo "noise_rms S2A $&rms"
* S3A
alter vg2 dc = 0
alter vg3 dc = $bootv
noise v(xs3.t9bp) vip dec 10 1k 100g
let rms = noise8.onoise_total
echo "noise_rms S3A $&rms"
* S4A
alter vg3 dc = 0
alter vg4 dc = $bootv
noise v(xs0.t4ap) vip dec 10 1k 100g
let rms = noise10.onoise_total
echo "noise_rms S4A $&rms"
* S5A
alter vg4 dc = 0
alter vg5 dc = $bootv
noise v(xs1.t5ap) vip dec 10 1k 100g
let rms = noise12.onoise_total
echo "noise_rms S5A $&rms"
* S5B
alter vg5 dc = $bootv
noise v(xs1.t5bp) vip dec 10 1k 100g
let rms = noise14.onoise_total
echo "noise_rms S5B $&rms"
* S6A
alter vg5 dc = 0
alter vg6 dc = $bootv
noise v(xs2.t6ap) vip dec 10 1k 100g
let rms = noise16.onoise_total
echo "noise_rms S6A $&rms"
* S6B
alter vg6 dc = $bootv
noise v(xs2.t6bp) vip dec 10 1k 100g
let rms = noise18.onoise_total
echo "noise_rms S6B $&rms"
* S7B
alter vg6 dc = 0
alter vg7 dc = $bootv
noise v(xs3.t5ap) vip dec 10 1k 100g
let rms = noise20.onoise_total
echo "noise_rms S7B $&rms"
* S7A
alter vg7 dc = $bootv
noise v(xs3.t5bp) vip dec 10 1k 100g
let rms = noise22.onoise_total
echo "noise_rms S7A $&rms"
* S8B
alter vg7 dc = 0
alter vg8 dc = $bootv
noise v(xs0.t8bp) vip dec 10 1k 100g
let rms = noise24.onoise_total
echo "noise_rms S8B $&rms"
* S9B
alter vg8 dc = 0
alter vg9 dc = $bootv
noise v(xs1.t9bp) vip dec 10 1k 100g
let rms = noise26.onoise_total
echo "noise_rms S9B $&rms"
* S10B
alter vg9 dc = 0
alter vg10 dc = $bootv
noise v(xs2.t10bp) vip dec 10 1k 100g
let rms = noise28.onoise_total
echo "noise_rms S10B $&rms"
* S11B
alter vg10 dc = 0
alter vg11 dc = $bootv
noise v(xs3.t1ap) vip dec 10 1k 100g
let rms = noise30.onoise_total
echo "noise_rms S11B $&rms"
* S12B
alter vg11 dc = 0
alter vg12 dc = $bootv
noise v(xs0.t12bp) vip dec 10 1k 100g
let rms = noise32.onoise_total
echo "noise_rms S12B $&rms"
* R0A
alter vg12 dc = 0
alter vrl dc = $kickv
noise v(z0ap) vip dec 10 1k 100g
let rms = noise34.onoise_total
echo "noise_rms R0A $&rms"
* R0B
alter vrl dc = $kickv
noise v(z0bp) vip dec 10 1k 100g
let rms = noise36.onoise_total
echo "noise_rms R0B $&rms"
* R1A
alter vrl dc = $kickv
noise v(z1ap) vip dec 10 1k 100g
let rms = noise38.onoise_total
echo "noise_rms R1A $&rms"
* R1B
alter vrl dc = $kickv
noise v(z1bp) vip dec 10 1k 100g
let rms = noise40.onoise_total
echo "noise_rms R1B $&rms"
* R2A
alter vrl dc = $kickv
noise v(z2ap) vip dec 10 1k 100g
let rms = noise42.onoise_total
echo "noise_rms R2A $&rms"
* R2B
alter vrl dc = $kickv
noise v(z2bp) vip dec 10 1k 100g
let rms = noise44.onoise_total
echo "noise_rms R2B $&rms"
* R3A
alter vrl dc = $kickv
noise v(z3ap) vip dec 10 1k 100g
let rms = noise46.onoise_total
echo "noise_rms R3A $&rms"
* R3B
alter vrl dc = $kickv
noise v(z3bp) vip dec 10 1k 100g
let rms = noise48.onoise_total
echo "noise_rms R3B $&rms"
* ROX0
alter vrl dc = 0
alter vrol dc = $kickv
noise v(out0p) vip dec 10 1k 100g
let rms = noise50.onoise_total
echo "noise_rms ROX0 $&rms"
* ROI
alter vrol dc = $kickv
noise v(out1ip) vip dec 10 1k 100g
let rms = noise52.onoise_total
echo "noise_rms ROI $&rms"
* ROQ
alter vrol dc = $kickv
noise v(out1qp) vip dec 10 1k 100g
let rms = noise54.onoise_total
echo "noise_rms ROQ $&rms"
* ROX2
alter vrol dc = $kickv
noise v(out2p) vip dec 10 1k 100g
let rms = noise56.onoise_total
echo "noise_rms ROX2 $&rms"
* P20
alter vrol dc = 0
alter vp1l dc = $kickv
alter vp2l dc = $kickv
noise v(xs0.t4ap, xs0.t8bp) vip dec 10 1k 100g
let rms = noise58.onoise_total
echo "noise_rms P20 $&rms"
* P21
alter vp1l dc = $kickv
alter vp2l dc = $kickv
noise v(xs1.t5ap, xs1.t9bp) vip dec 10 1k 100g
let rms = noise60.onoise_total
echo "noise_rms P21 $&rms"
* P22
alter vp1l dc = $kickv
alter vp2l dc = $kickv
noise v(xs2.t6ap, xs2.t6bp) vip dec 10 1k 100g
let rms = noise62.onoise_total
echo "noise_rms P22 $&rms"
* P23
alter vp1l dc = $kickv
alter vp2l dc = $kickv
noise v(xs3.t9bp, xs3.t5ap) vip dec 10 1k 100g
let rms = noise64.onoise_total
echo "noise_rms P23 $&rms"
* F10A
alter vp2l dc = 0
alter vp1l dc = $kickv
alter vf1l dc = $kickv
noise v(xs0.t4ap, xs2.t6ap) vip dec 10 1k 100g
let rms = noise66.onoise_total
echo "noise_rms F10A $&rms"
* F10B
alter vp1l dc = $kickv
alter vf1l dc = $kickv
noise v(xs0.t8bp, xs2.t6bn) vip dec 10 1k 100g
let rms = noise68.onoise_total
echo "noise_rms F10B $&rms"
* F11A
alter vp1l dc = $kickv
alter vf1l dc = $kickv
noise v(xs1.t5ap, xs3.t9bp) vip dec 10 1k 100g
let rms = noise70.onoise_total
echo "noise_rms F11A $&rms"
* F11B
alter vp1l dc = $kickv
alter vf1l dc = $kickv
noise v(xs1.t9bp, xs3.t5an) vip dec 10 1k 100g
let rms = noise72.onoise_total
echo "noise_rms F11B $&rms"
* F2X0
alter vf1l dc = 0
alter vp1l dc = $kickv
alter vf2l dc = $kickv
noise v(xs0.t4ap, xs1.t5ap) vip dec 10 1k 100g
let rms = noise74.onoise_total
echo "noise_rms F2X0 $&rms"
* F2I
alter vp1l dc = $kickv
alter vf2l dc = $kickv
noise v(xs0.t8bp, xs2.t6bn) vip dec 10 1k 100g
let rms = noise76.onoise_total
echo "noise_rms F2I $&rms"
* F2Q
alter vp1l dc = $kickv
alter vf2l dc = $kickv
noise v(xs1.t9bp, xs3.t5an) vip dec 10 1k 100g
let rms = noise78.onoise_total
echo "noise_rms F2Q $&rms"
* F2X2
alter vp1l dc = $kickv
alter vf2l dc = $kickv
noise v(xs2.t6ap, xs3.t9bn) vip dec 10 1k 100g
let rms = noise80.onoise_total
echo "noise_rms F2X2 $&rms"
* OX0
alter vp1l dc = $kickv
alter vf2l dc = $kickv
alter vol dc = $kickv
noise v(xs0.t4ap, out0p) vip dec 10 1k 100g
let rms = noise82.onoise_total
echo "noise_rms OX0 $&rms"
* OI
alter vp1l dc = $kickv
alter vf2l dc = $kickv
alter vol dc = $kickv
noise v(xs0.t8bp, out1ip) vip dec 10 1k 100g
let rms = noise84.onoise_total
echo "noise_rms OI $&rms"
* OQ
alter vp1l dc = $kickv
alter vf2l dc = $kickv
alter vol dc = $kickv
noise v(xs1.t9bn, out1qp) vip dec 10 1k 100g
let rms = noise86.onoise_total
echo "noise_rms OQ $&rms"
* OX2
alter vp1l dc = $kickv
alter vf2l dc = $kickv
alter vol dc = $kickv
noise v(xs2.t6ap, out2p) vip dec 10 1k 100g
let rms = noise88.onoise_total
echo "noise_rms OX2 $&rms"
.endc
.end
