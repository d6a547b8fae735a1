# Iwaku filter bank

Iwaku is a passive charge-domain polyphase-FFT filter bank on IHP SG13G2 for the IF path of an automotive FMCW radar receiver. It samples a differential IF input at 200 MS/s and, once every 16 clocks (a frame), delivers four differential outputs: DC (channel 0), fs/4 as I and Q (channel 1) and fs/2 (channel 2). Its window is designed for side-lobes at least 38 dB down, to shield each channel's ADC from a near-target blocker.

The window has 13 taps, a 10-tap Chebyshev window quantized to integers summing to 60 and convolved with a 4-tap rectangle:

    w = [1 4 10 19 29 37 40 37 29 19 10 4 1]     sum 240, largest 40 (tap 6)

Tap n is a group of w_n units of 25 fF cap_cmim that tracks the input through a bootstrapped switch in cycle n of the frame. Branch m holds the taps n = m (mod 4), 60 units a side, and is split into two halves of 30 units. Charge sharing sums each branch, and a passive radix-2 four-point FFT follows, in which every addition is a charge share between two equal halves and every negation is a swap of the P and N lines. Every output is then joined to its 200 fF load, the stand-in for the ADC's own sampling capacitor. Nothing between input and outputs draws static current. The design follows "A 1GHz Signal Bandwidth 4-Channel-I/Q Polyphase-FFT Filter Bank" (Sec. II and III), with one bank where the paper interleaves several.

A test path (a thick-oxide analog mux and PMOS source followers on VDDH) is off in normal use. In test mode it reads one tap at a time, so that a tester can measure the 13 coefficients of every part.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VINP, VINN | in | VCM +- 0.2 V | IF input, 0.8 Vpp differential full scale |
| VCM | in | 0.40 V +- 0.03 V | common mode and reset level |
| CLK | in | 1.2 V | sampling clock, 200 MHz |
| RST_N | in | 1.2 V | reset, active low |
| TEST_EN | in | 1.2 V | test mode |
| TEST_SEL0, TEST_SEL1, TEST_SEL2, TEST_SEL3 | in | 1.2 V | tap fired in test mode, binary, 13 to 15 fire none |
| TEST_CH0, TEST_CH1 | in | 1.2 V | output sent to TOUT (0 X0, 1 I, 2 Q, 3 X2) |
| OUT0P, OUT0N | out | VCM +- 0.2 V | channel 0 (X0) |
| OUT1IP, OUT1IN | out | VCM +- 0.2 V | channel 1, I |
| OUT1QP, OUT1QN | out | VCM +- 0.2 V | channel 1, Q |
| OUT2P, OUT2N | out | VCM +- 0.2 V | channel 2 (X2) |
| VALID | out | 1.2 V | high while the outputs hold a frame |
| TOUTP, TOUTN | out | about 2.6 V at tt | test buffer, off unless TEST_EN is high, parked at VDDH when off |
| VDD | supply | 1.2 V | core |
| VDDH | supply | 3.3 V | test path |
| VSS | supply | 0 V | ground |

The pins are listed in the order of the pfb_top subcircuit. Every output must be loaded by 200 fF, and TOUT drives the tester's 5 pF.

## Operating conditions

The design is proven from 1.08 to 1.32 V on VDD, 2.97 to 3.63 V on VDDH and -40 to 125 C, at a 200 MHz clock. No error is trimmed. The clock and VCM come from outside. The benches drive VINP and VINN through 50 ohm each and CLK through 50 ohm with 100 ps edges. Every figure below is taken at these corners:

{{corners_table}}

The sampling SFDR is also run with a 250 MHz clock as a stretch goal, on the whole-circuit configuration's sampler bench.

## Frame timing

A frame is 16 cycles (k = 0 to 15) of T = 5 ns. The clock generator splits each cycle into two non-overlapping windows, phi1 (CLK high) and phi2 (CLK low), with a gap of 0.3 to 0.6 ns. The sequencer is clocked by phi1 and phi2 themselves. Every phi1 enable is registered on the rising edge of phi2 and every phi2 enable on the rising edge of phi1, and each line driver ANDs its enable with its window, so logic delay never moves a window edge and every sample is taken on the fall of phi1.

| Line | Window | Cycles | Action |
|---|---|---|---|
| S0 to S12 | phi1 | n | tap n tracks the input and samples at the fall of phi1 |
| R | phi1 | 15, then 0 to 11, and throughout reset | half buses to VCM, and the units too while P1 is on |
| P1 | level | rises with phi2 in 12, falls with phi2 in 15, on throughout reset | sub-groups joined to their half bus |
| P2 | level | rises with phi2 in 12, falls with phi2 in 13 | half A joined to half B |
| RO | phi1 | 13 | outputs to VCM |
| F1 | phi1 | 14 | FFT stage 1 |
| F2, O | phi2 | 14 | FFT stage 2, pairs joined to the outputs |
| VALID | level | rises with phi1 in 15, falls with phi2 in 12 | outputs held for the ADC |

P2 is a level over a whole cycle rather than the phi2 window of cycle 13 alone, because the half bridge needs the extra time to settle at the slow corners. The outputs hold from the end of O until RO of the next frame, and VALID is high inside that interval.

While RST_N is low the counter holds, and R and P1 are both on, so every unit is cleared to VCM. RST_N must stay low through at least one whole phi1 window after the supplies are up. After release, the first rising phi1 latches TEST_EN and TEST_SEL, and cycle 0 opens on the second. From then on TEST_EN and TEST_SEL are latched on the rising phi1 of cycle 15, so a frame never mixes two selects.

## Results

Every figure in this section comes from the {{run}}. The Source column says whether a figure comes from the model, a schematic or an extracted layout. The whole-circuit benches simulate pfb_bootstrap and pfb_slice0 from their extracted layouts and every other block as a schematic with estimated wire loads. A blank corner is one that the row does not ask for, and where a row asks for mismatch seeds the worst seed is given.

### Specification rows

{{spec_table}}

{{spec_missing}}

### Project's own rows

{{own_table}}

{{own_missing}}

### Sampling configuration

The drawn cells alone, pfb_bootstrap and pfb_slice0, are simulated from their extracted layouts with five mismatch seeds at every corner.

{{sampler_table}}

{{sampler_missing}}

{{seeds_table}}

### Channel gains

Each centre gain is taken for equal real tones, fs/4 as |I + jQ| unscaled and fs/2 at the phase of its peak. Isolation is the channel-1 tone's lead over every other channel, and uses only the tone-dependent part of each output (tone minus inverted tone), which removes offsets.

{{gains_table}}

{{frames_text}}

## Window response

![Window response](plots/window_response.png)

With ideal units the window suppresses its side-lobes by 59.6 dB beyond its first null at 0.2 fs (40 MHz). The test-mode curves are drawn from the coefficients that the tester procedure computed from each corner's transistor readings (see Test mode). {{model_text}}

On the transistors the channels bench reads channel 0 at the two lobes that the model gives highest, 0.2138 and 0.4385 fs, each at two phases against a zero-input frame (row sidelobe_transistors above). That row is open: its figure moves by dBs between reltol 1e-2 and 1e-3, and the 50 ohm source adds a tracking lag that grows with each tap's weight (doc/notes/sidelobe_transistors.md).

## Channel responses

![Channel responses](plots/channel_response.png)

The responses are computed from the ideal window and the FFT's charge equations, not from a run. Each curve is a channel's output for a real tone at its worst phase, over the channel's centre gain, and channel 1 is given as |I + jQ|. The rectangle puts exact nulls at every other channel's centre. More than 0.2 fs from its own centre a channel stays at least {{channel_floors}} down. Channel 1 is worse than the window, because a real tone reaches it through both its positive and its negative image, and the two can add.

## Sampling linearity

![Sampler spectrum](plots/sampler_spectrum.png)

The plot shows the spectrum of the held samples of tap 4's group, branch 0's largest, at the worst corner and seed of the sampling configuration ({{sampler_where}}, extracted, SFDR {{sampler_sfdr}} dB). The record holds {{sampler_count}} samples with {{sampler_cycles}} tone cycles ({{sampler_tone}} MHz) at 0.8 Vpp differential, and no window is applied, since the record is coherent.

## Noise

Output noise is an estimate from .noise on each phase's network, propagated through the charge equations, since ngspice has no periodic noise analysis and its devices are silent in transient. It counts every switch opening up to and including F2 and RO, and channel 1 counts I and Q together. The opening of O onto the 200 fF load is the ADC's own sampling, which the specification's row excludes. We give the figure with it too, as an upper bound on the noise that the ADC sees. These figures are upper bounds. The bench reads each opening between two single row nodes and adds it with one sign on both sides, which overstates the noise (review_16_noise_nodes). The row is set at 125 C, so the noise bench runs at {{noise_corners}} only ({{noise_source}}).

{{noise_table}}

## Power

The power bench runs the whole circuit at tt (1.2 V, 3.3 V, 27 C) with the sequencer as kit cells, from a ramped start-up with an fs/4 tone and the test buffer off. Power is averaged over one frame ({{power_span}}) for each supply.

{{power_table}}

VCM supplies the charge of every reset. The run measures each supply as a whole and gives no breakdown by block.

## Test mode

In test mode only the tap named by TEST_SEL samples, and the other taps hold VCM from R, so X0 reads w_sel x V_in / 240 x G. A tester reads the window as follows:

- Hold RST_N low with TEST_EN high, TEST_CH at 0 (X0 onto TOUT), TEST_SEL at 0 and a full-scale DC input (0.4 V differential).
- Release RST_N. The first frame that VALID marks reads tap 0.
- Step TEST_SEL through 1 to 12, one value a frame, and then to 13, which fires no tap and gives the zero reading. A new select must be set before cycle 15 of the frame ahead of the one that uses it.
- Read TOUTP - TOUTN late in each VALID window. TOUT settles on 5 pF with a time constant of 6 to 8 ns, so the benches average it over 70 to 90 % of the window.

The tester procedure (iwaku/tester.py) subtracts the zero reading from the 13 tap readings and normalizes them to their sum, so the gain of the test path drops out. From these coefficients it computes the largest error as a share of the largest design value (40/240) and the predicted side-lobe, the peak of the 13-tap response beyond its first null. A part passes when the error is at most 3 % and the predicted side-lobe at least 38 dB. The testmode bench ({{testmode_source}}) runs 14 frames after reset at each corner and gives these coefficients, in units of 1/240:

{{testmode_table}}

## Layout

pfb_bootstrap and pfb_slice0 are drawn by a short gdstk script with the kit's own PCells. The slice places the 29-unit groups of taps 4 and 8 in a common-centroid grid on each side, with dummies at the edges and VSS shields beside every top-plate strap, gate line and half bus. One bootstrap generator is drawn and placed 26 times. Areas and wiring are from the sampling configuration of the {{run}}.

{{layout_table}}

![pfb_bootstrap](plots/layout_pfb_bootstrap.png)

![pfb_slice0](plots/layout_pfb_slice0.png)

Branches 1 to 3, the FFT, the drivers, the clock generator and the test path are not drawn. They are simulated as schematics with the wire loads extracted from branch 0.

## Open items

These items stand open in signoff/pending. The release run (`make release`) ended SIGNOFF PASS on the sampling configuration (tree of eb3f2eb) and has not been made on the main configuration yet.

{{open_table}}
