Iwaku sampler bench, bootstrapped tap 4 of branch 0 with a tone near fs/2

.param fclk=200e6
.param vcm=0.4 amplitude=0.2 records=64 cycles=31 settle=8
.param tper={1/fclk} fin={fclk*cycles/records}
.param tfirst={1.5*tper} tedge=100p
.param step_time={tfirst+0.75*tper} step_end={tfirst+2.75*tper} tone_start={tfirst+3*tper}

.csparam tper={tper}
.csparam tfirst={tfirst}
.csparam records={records}
.csparam cycles={cycles}
.csparam settle={settle}
.csparam amplitude={amplitude}

.option method=gear reltol=1e-4

* SUPPLIES
* Ramped from zero with every node at 0 V, a defined start in place of an operating point, which these
* switches leave undetermined; the boot capacitors charge in the cycle before the first window
VDD vdd 0 PWL(0 0 0.5n {vdd})
VCM vcm 0 PWL(0 0 0.5n {vcm})

* CLOCK AND ENABLE
VPHI clock 0 PULSE(0 {vdd} {tfirst-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
RPHI clock phi1 50
REN vdd en 10k

* INPUT
* full-scale step for the residue, then the tone
VTONE_P tone_p 0 SIN({vcm} {amplitude} {fin} {tone_start})
VSTEP_P source_p tone_p PWL(0 {-amplitude} {step_time} {-amplitude} {step_time+tedge} {amplitude}
+ {step_end} {amplitude} {step_end+tedge} 0)
RSOURCE_P source_p inp 50
VTONE_N tone_n 0 SIN({vcm} {-amplitude} {fin} {tone_start})
VSTEP_N source_n tone_n PWL(0 {amplitude} {step_time} {amplitude} {step_time+tedge} {-amplitude}
+ {step_end} {-amplitude} {step_end+tedge} 0)
RSOURCE_N source_n inn 50

* DEVICE UNDER TEST
XBP inp en phi1 gp4 vdd 0 pfb_bootstrap
XBN inn en phi1 gn4 vdd 0 pfb_bootstrap
XSLICE inp inn 0 gp4 0 0 0 gn4 0 0 0 0 vcm vcm vcm vcm 0 pfb_slice0
* gate route between the two cells, as estimated in pfb_top
CWGP4 gp4 0 20f
CWGN4 gn4 0 20f

.control
set num_threads=1
let tstep = tper/400
let tstop = tfirst + (settle + records + 1)*tper
tran $&tstep $&tstop uic

* STRESS WAVEFORMS
set wr_singlescale
set wr_vecnames
wrdata sampler_nodes.txt v(inp) v(inn) v(en) v(phi1) v(vdd) v(gp4) v(gn4) v(xslice.t4ap) v(xslice.t4an) v(xbp.boot_bottom) v(xbp.boot_top) v(xbp.cascode) v(xbp.discharge) v(xbp.discharge_stack) v(xbp.off) v(xbp.off_stack) v(xbp.on) v(xbp.pass_gate) v(xbp.pulldown) v(xbp.released) v(xbp.reset) v(xbp.reset_n) v(xbn.boot_bottom) v(xbn.boot_top) v(xbn.cascode) v(xbn.discharge) v(xbn.discharge_stack) v(xbn.off) v(xbn.off_stack) v(xbn.on) v(xbn.pass_gate) v(xbn.pulldown) v(xbn.released) v(xbn.reset) v(xbn.reset_n)

* HELD SAMPLES
linearize v(xslice.t4ap) v(xslice.t4an) v(source_p) v(source_n)
set linear = $curplot
let held_wave = v(xslice.t4ap) - v(xslice.t4an)
let source_wave = v(source_p) - v(source_n)

* residue at 1.9 ns after the second rise, when a 0.6 ns gap would close the window
let position = (tfirst + tper + 1.9e-9)/tstep
let lower = floor(position)
let fraction = position - lower
let tracked = held_wave[lower]*(1 - fraction) + held_wave[lower + 1]*fraction
let target = source_wave[lower]
let residue = 100*abs(target - tracked)/(4*amplitude)
echo "track_residue_pct = $&residue"

setplot new
let sample = vector(records)
setscale sample
let held = 0*sample
let tone_cycles = 0*sample + cycles
let k = 0
while k < records
  let index = floor((tfirst + (settle + k + 0.75)*tper)/tstep + 0.5)
  let held[k] = {$linear}.held_wave[index]
  let k = k + 1
end
wrdata sampler_held.txt held tone_cycles
.endc

.end
